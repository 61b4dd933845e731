Crossings
=========

The five sign-off corners tie the passives to the transistors (slow with wcs,
fast with bcs) and the supply to the process. The specification's ranges also
allow the crossings below, so each block's shortest bench was run once at each
of them, outside CI, on the extracted SP4T and banks. You can repeat a run
with the command given for it; ``benches/crossings.py`` copies the project to
``build/crossings/CASE/tree``, applies the case, builds the copy and runs
``signoff sim`` there with the corners of ``benches/crossings.toml`` added to
the configuration, without mismatch samples. Every figure here comes from
those runs, on the tree of commit 8527dd0, with the SP4T and both banks
extracted from their layout and the gate drivers and logic as schematic.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Case
     - Conditions
     - Command
   * - ss_fastpass_hot
     - slow transistors, fast passives (res, cap bcs), 85 C, 1.08 V
     - ``python3 benches/crossings.py ss_fastpass_hot sp4t trim_bank
       trim_bank_fine sparams trim walk``
   * - ff_slowpass_cold
     - fast transistors, slow passives (res, cap wcs), -40 C, 1.32 V
     - ``python3 benches/crossings.py ff_slowpass_cold sp4t trim_bank
       trim_bank_fine sparams trim walk``
   * - ff_hot_low
     - fast transistors and passives, 85 C, 1.08 V
     - ``python3 benches/crossings.py ff_hot_low sp4t trim_bank
       trim_bank_fine sparams trim walk``
   * - coil_q_top_ss_hot
     - every coil at Q = 15 held at 43.5 GHz (about 10 at 30 GHz), ss_hot
     - ``python3 benches/crossings.py coil_q_top_ss_hot sp4t sparams trim``
   * - coil_q_top_tt
     - the same coils at tt
     - ``python3 benches/crossings.py coil_q_top_tt sparams``
   * - coil_spread_p45, coil_spread_0, coil_spread_m45
     - +3 % on every coil of apn_p45, apn_0 or apn_m45 and -3 % on every coil
       of the reference network apn_p90, tt
     - ``python3 benches/crossings.py coil_spread_p45 sparams trim`` (and
       ``_0``, ``_m45``)

Figures
-------

Phase error is before trim over 24.25 to 43.5 GHz. Loss, S11 and S22 are the
worst over codes 0, 4 and 7. The trimmed error is the trim bench's RMS error
over both trim bands at the codes its solver chose.

.. list-table::
   :header-rows: 1
   :widths: 16 7 7 7 7 7 7 8 7 7 8 8

   * - Case
     - SP4T S11 dB
     - SP4T S22 dB
     - SP4T loss dB
     - phase error deg
     - loss dB
     - loss 28 GHz dB
     - S11 / S22 dB
     - gain error dB
     - trimmed deg
     - walk error deg
     - settle ns
   * - ss_fastpass_hot
     - -12.17
     - -13.01
     - 3.37
     - 5.51
     - 9.69
     - 7.97
     - -9.89 / -9.35
     - 0.43
     - 2.67
     - 1.93
     - 1.06
   * - ff_slowpass_cold
     - -16.91
     - -16.90
     - 2.41
     - 2.48
     - 7.73
     - 6.49
     - -12.51 / -12.92
     - 0.33
     - 1.42
     - 1.00
     - 1.08
   * - ff_hot_low
     - -14.12
     - -13.31
     - 3.07
     - 4.83
     - 8.99
     - 7.49
     - -11.13 / -10.84
     - 0.42
     - 2.21
     - 1.44
     - 0.79
   * - coil_q_top_ss_hot
     - -15.09
     - -14.34
     - 3.78
     - 5.22
     - 11.56
     - 9.65
     - -11.80 / -11.88
     - 0.52
     - 1.70
     - not run
     - not run
   * - coil_q_top_tt
     - not run
     - not run
     - not run
     - 2.99
     - 9.76
     - 8.16
     - -13.90 / -13.58
     - 0.43
     - not run
     - not run
     - not run
   * - coil_spread_p45
     - not run
     - not run
     - not run
     - 8.50
     - 8.25
     - 6.92
     - -12.80 / -12.44
     - 0.37
     - 2.04
     - not run
     - not run
   * - coil_spread_0
     - not run
     - not run
     - not run
     - 7.31
     - 8.23
     - 6.93
     - -12.80 / -12.44
     - 0.36
     - 1.57
     - not run
     - not run
   * - coil_spread_m45
     - not run
     - not run
     - not run
     - 9.44
     - 8.24
     - 6.92
     - -12.78 / -12.53
     - 0.34
     - 1.52
     - not run
     - not run

Both bank sizes kept their code-step non-linearity at 0.02 to 0.04 LSB at the
three corner crossings (limit 0.5 LSB). Their static current per bank at
code 0 was 14 nA and 8.6 nA at ss_fastpass_hot, 2.9 nA and 1.8 nA at
ff_slowpass_cold, and 645 nA and 395 nA at ff_hot_low, where the fast
transistors leak at 85 C. The static-current row is stated at tt and 27 C
only, so the last figure is no miss, but four banks at code 0 draw about
2 uA there. Trim reach stayed between 4.2 and 5.2 deg, as at the corners, and
the largest trim step, with the bank bits on ideal sources, at 2.4 deg.

What the crossings found
------------------------

Every row of the specification holds at every crossing. The misses are
against the project's own budgets:

- At ss_fastpass_hot the whole path's S11 and S22 are -9.89 and -9.35 dB
  against the -10 dB budget (the specification's -8 dB is met), and the SP4T
  alone reaches -12.17 dB against its -14 dB. The slow transistors' on
  resistance with the smaller fast-corner C1 and wiring capacitance pulls the
  hub match low. This case stands in ``signoff/pending`` as
  ``crossing_ss_fastpass_hot``.
- At ff_hot_low the SP4T alone reaches -13.31 dB at the on throw against its
  -14 dB, while the whole path holds the budget (-10.84 dB). It stands in
  ``signoff/pending`` as ``crossing_ff_hot_low``.
- With every coil at Q = 15 held at 43.5 GHz, the loss at ss_hot rises from
  9.9 to 11.56 dB (limit 12 dB) and the 28 GHz loss to 9.65 dB, over the
  9 dB stretch row, which gates nothing.
- A 3 % coil spread between one network and the reference moves the phase
  error before trim to at most 9.44 deg, and trim takes it back to at most
  2.04 deg RMS.

The idle bench was not run at the crossings, and neither were the block
benches of the networks and gate drivers, which no sign-off configuration
holds.

Mending the SP4T match
----------------------

Three attempts to bring the SP4T back to -14 dB at the two crossings are
recorded in ``signoff/attempts/crossing_match_1.txt`` to ``_3.txt``.
``benches/sp4t_match_grid.py`` runs the extracted SP4T alone at the five
sign-off corners and the three crossings for every L0, L1 and LT on a grid,
optionally with the series fingers scaled, and prints the best sets.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Design
     - coil sets
     - best over every corner dB
     - ss_fastpass_hot dB, sign-off held
     - ff_hot_low dB, sign-off held
   * - product (30 um, L0 150, L1 316, LT 163 pH)
     - 1
     - -12.17
     - -12.17
     - -13.31
   * - attempt 1, coils retuned
     - 378
     - -12.73
     - -12.43
     - -13.04
   * - attempt 2, series 35 um
     - 288
     - -11.77
     - no set
     - no set
   * - attempt 3, series 25 um
     - 441
     - -12.24
     - no set
     - no set

"Sign-off held" means the coil sets that keep -14 dB at all five sign-off
corners, and "no set" that none of the grid does. The crossing
ss_fastpass_hot pairs the highest on resistance with the smallest C1 and
hub capacitance, which the sign-off corners never combine, so the match
cannot hold both. The product keeps its coils and devices, and both cases
stay in ``signoff/pending`` with these figures.

The 180-degree stage
--------------------

The 3-bit stage was run at the three corner crossings with the drawn SPDT,
the drawn stage driver and the drawn 2-bit core, all extracted, on the tree
of commit e176371 (SPDT match L0 95 pH, L1 250 pH, LT 140 pH, C1 59 fF).
Each case ran the SPDT's own bench, the stage driver's bench, the stage
alone and the whole 3-bit path:

.. code-block:: none

   python3 benches/crossings.py CASE spdt gate_driver_stage stage180 sparams3

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Case
     - SPDT return loss dB
     - SPDT loss dB
     - driver delay ns
     - stage S11 / S22 dB
     - stage loss dB
     - phase error deg
     - loss dB
     - S11 / S22 dB
   * - ss_fastpass_hot
     - -13.83
     - 2.16
     - 0.258
     - -12.49 / -12.50
     - 6.78
     - 8.92
     - 16.48
     - -9.07 / -10.74
   * - ff_slowpass_cold
     - -16.69
     - 1.53
     - 0.103
     - -14.69 / -12.98
     - 5.66
     - 6.65
     - 13.84
     - -11.69 / -12.67
   * - ff_hot_low
     - -13.86
     - 2.00
     - 0.149
     - -13.68 / -13.69
     - 6.41
     - 7.89
     - 15.49
     - -10.20 / -11.99

The last three columns are the whole 3-bit path over the eight states at
codes 0, 4, 7 and the mixed codes. Every row of the 3-bit specification that
the path can meet holds at the three crossings (phase error 22.5 deg, gain
error 0.65 dB at most against 1.0 dB, S11 and S22 -8 dB), and the loss stays
within the 18 dB budget. The misses are against the stage's own rows and
budgets:

- At ss_fastpass_hot the SPDT loses 2.16 dB against its 2.1 dB row, the
  stage reflects -12.49 dB against -13.3 dB, and the cascade's S11 reaches
  -9.07 dB against the -10 dB budget. As in the 2-bit path, the slow
  transistors' on resistance meets the smaller fast-corner C1 and wiring
  capacitance, which the sign-off corners never combine. The case stands in
  ``signoff/pending`` as ``crossing3_ss_fastpass_hot``.
- At ff_slowpass_cold the stage's S22 reaches -12.98 dB against -13.3 dB.
  It stands in ``signoff/pending`` as ``crossing3_ff_slowpass_cold``.
- The SPDT alone stays between -13.8 and -16.7 dB, short of its -17 dB
  budget as at the sign-off corners.

The stage driver holds its 0.3 ns row at every crossing. Walk3, idle3 and
trim3 were not run at the crossings, and no mend of the two stage cases was
tried.
