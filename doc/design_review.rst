Design review
=============

The plan was reviewed before design work by reading the requirements and the
plan, with hand calculations on the reference networks and the kit's device
cards; no circuit was simulated in that review. A second reading of the plan
added the cases S1 and S2. The table keeps each finding, its severity, the fix
and the test or run that covers it. R19 to R26 come from a reading of the
3-bit mode's plan, again by hand and with no circuit simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bank on the first-section shunt capacitor barely moves the +90 and
       +45 networks, whose first pole lies below the band, so a die with
       14 deg on states 1 to 3 trims only to 7.5 deg RMS.
     - serious
     - Each bank sits on the shunt capacitor with in-band leverage (Cb2 for
       +90 and +45, Cb1 for 0 and -45), sized for at least 10 deg of reach
       at 28 and 39 GHz and a step of at most 3 deg.
     - trim bench figures ``reach_deg`` and ``step_deg`` (rows ``trim_reach``,
       unmet after three recorded attempts and listed in ``signoff/pending``,
       and ``trim_step``, met); solver test with 15 deg on the reference
       state (``tests/test_trim.py``)
   * - R2
     - Capacitor-only nodes make the operating point singular, and the
       transient fallback leaves the trim register metastable.
     - serious
     - A rhigh bleed of about 100 kOhm on every such node of the generated
       networks; walk and idle hold reset low until the supply is up and read
       the trim bits before any figure is taken.
     - ``tests/test_dc_path.py``; ``rfdeck`` refuses a transient-operating-point
       fallback; walk prints ``reset_code_errors`` and takes no figure
       otherwise
   * - R3
     - Bank drains biased to vdd draw vdd/R through every on unit, 1.9 mA at
       reset code.
     - serious
     - Each unit's drain is biased to the complement of its own bit.
     - idle bench, worst of the windows after reset, all zeros, all ones and
       the solver's word (row ``static_current``)
   * - R4
     - A Touchstone file cut at a line boundary reads as a shorter valid file,
       and a look-up at 39 GHz silently takes the last point.
     - serious
     - ``make trim`` requires points within 1 MHz of 28 and 39 GHz, one grid in
       all four files, two ports and finite values, and names the file and
       what is missing.
     - ``tests/test_touchstone.py`` with the cases in
       ``tests/cases/touchstone``
   * - R5
     - Loss and match judged only at reset code miss the -45 network at code 0,
       which reflects -7.5 dB with the switch.
     - serious
     - sparams runs every state at codes 0, 4 and 7 and reports the worst; trim
       reports loss, gain error and match at its chosen codes.
     - sparams rows ``insertion_loss``, ``s11``, ``s22``; trim figures
       ``*_trimmed_*``
   * - R6
     - The wire from the shunt capacitor to its bank resonates with the bank
       inside the band.
     - serious
     - The bank is placed at its capacitor, the wire is a ``tap_wire`` model in
       every bench, and synthesis absorbs it.
     - ``tests/test_synth.py`` checks the generated networks contain it;
       sparams runs with it
   * - R7
     - The hub pi and unmatched throws give -7 dB return loss, and the standing
       wave between the switches adds a state-dependent error that trim cannot
       remove.
     - serious
     - Each SP4T port reaches -14 dB standalone at the worst corner, with series
       match coils on the throws.
     - ``benches/sp4t.sp`` return loss and on-path loss; sparams ``s11``,
       ``s22``, ``phase_error``
   * - R8
     - A synthesis ripple limit of 0.05 rad gives 5.7 deg, and the realised
       ripple exceeds delta.
     - serious
     - delta at most 0.015 rad, and a realised relative ripple of at most 3 deg
       with every capacitor at 0.9 and 1.1 times its value.
     - ``tests/test_synth.py``
   * - R9
     - Sign-off runs faults last, so the critical path of CI is longer than CPU
       time over eight cores.
     - minor
     - Circuit faults aim at short benches; the walk's length, step and CPU time
       are measured and written in the README.
     - README results section
   * - S1
     - The scan order was undefined: a solver word printed state 0 first lands
       reversed in the register, 11 deg RMS off, while every row passes.
     - serious
     - The order is stated once: trim3[2] is shifted in first and trim0[0]
       last, in the RTL, the solver and the scan bench.
     - scan bench loads the solver's word for codes 1, 6, 3, 5 and checks all
       twelve bits at the banks and at scan_out (row ``scan_word_order``);
       ``tests/test_trim.py`` scan-word test
   * - S2
     - RMS gain error held only at reset code passes while a trimmed part with
       other codes misses 1.0 dB.
     - serious
     - ``rms_gain_error_db`` is the worst at each frequency over all 81 choices
       of codes 0, 4 and 7 across the four states.
     - sparams row ``rms_gain_error``; ``tests/test_figures.py``
   * - R10
     - One bank cell serves taps whose phase per fF differs about four to one,
       so apn_m45 at codes 0 and 7 sets the worst S11 and S22 (-9.10 and
       -9.15 dB at ss_hot) and the largest step.
     - serious
     - A second, smaller bank (``trim_bank_fine``) on the Cb1 taps, sized on
       the extracted SP4T, with the -10 dB budget as project rows.
     - sparams rows ``s11_budget`` and ``s22_budget`` at codes 0, 4 and 7 on
       the extracted core; each bank size's own row in its kind-analog
       configuration
   * - R11
     - Drawing the SP4T adds hub and throw capacitance (about 17 fF a dB on
       S22) and strap coupling across the off series devices, so a budget
       restored on the schematic would be undone.
     - serious
     - The SP4T is drawn and extracted first and L0, L1 and LT are retuned on
       it, then the banks are sized and the budget and crossings are judged on
       the extracted netlists.
     - ``signoff/sp4t.toml`` row ``sp4t_return_loss`` with its ``wiring_fF``;
       sparams ``s11``, ``s22`` on the extracted core
   * - R12
     - Power handling is never checked, and the off series devices sit at
       Vgs = 0 on 0 V RF nodes.
     - minor
     - ``make compression``, a 28 GHz power sweep at tt and ss_hot, recorded
       in the datasheet.
     - ``make compression`` on the extracted SP4T and banks: input 1 dB
       compression at +9.25 dBm available at tt and +7.57 dBm at ss_hot
       (datasheet, section Compression); ``tests/test_compression.py``
   * - R13
     - Nothing follows the chain from the solver's scan word through the
       register and trim buses to the bank bits, so two swapped buses pass
       every row.
     - serious
     - The scan bench (scan3 at three bits) loads the word that ``make trim``
       prints for a die of unequal codes, reads every bit inside each bank
       instance and shifts the word back out at scan_out.
     - row ``scan_word_order``; planted fault
       ``tests/faults/trim_buses_swapped.patch``; ``tests/test_trim_chain.py``
   * - R14
     - The kit's global statistics exist only at typical, so a global draw at
       an outer corner counts the spread twice.
     - serious
     - Global draws at tt only; outer corners draw local mismatch and the coil
       tolerance.
     - yield bench at every corner and ``make yield``, which print the draws
       they used (``global_cap_sigma_pct`` is 0 away from tt);
       ``tests/test_yield.py`` holds the global factor at exactly 1 at the
       four outer corners
   * - R15
     - A bank modelled without its tap wire moves 37 to 58 % less per code at
       39 GHz than on the transistors, while agreement is held at code 4 only.
     - serious
     - The bank's block run includes its tap wire, and agreement is the worst
       over codes 0, 4 and 7.
     - row ``model_agreement`` of both configurations (worst over states,
       codes 0, 4 and 7 and both frequencies, eight states at three bits);
       row ``bank_code4_error`` on the bank at each network's tap, in both;
       planted faults ``tests/faults/fine_bank_unit_enlarged.patch`` and,
       at three bits, ``tests/faults/stage_bank_sizes_swapped.patch``
   * - R16
     - The walk, the extracted SP4T and the other benches put CI past its
       30-minute aim and near its limit on two cores.
     - serious against the aim
     - walk opens with state 0 from reset and takes four dwells, a larger
       step is compared once at tt, and CI is timed on two cores.
     - README results section: the step comparison, and CI with the model,
       yield, logic and flow benches in 21.6 minutes on six cores and
       50.5 minutes on two
   * - R17
     - ``make sparams CORNER=ss TEMP=-40`` was refused, and its files landed in
       a folder that the next run emptied.
     - serious
     - CORNER takes tt, ss, ff or a named corner, TEMP is bounded to -40 to
       85 C and taken only from the command line, files go to
       ``build/sparams/CORNER_TEMP/`` with one PNG.
     - ``tests/test_sparams_command.py``; the command as typed in CI's log
   * - R18
     - The coil's fixed series resistance lets Q rise to 22 at 43.5 GHz, so the
       top-of-band loss is optimistic.
     - minor
     - A crossing with every coil at Q = 15 held at 43.5 GHz.
     - ``doc/crossings.rst``
   * - R19
     - A walk of 0, 4, 7 and 3 never flips all three bits at once, so the
       edges 011 to 100 and 111 to 000, which can pass through 000 or 111 on
       input skew, had no settling run.
     - serious
     - walk3 runs state 0 from reset, then 4 (phase[2] alone) and 3 (all three
       bits), and settle_ns is the worse of both edge kinds. The 2-bit's own
       edges stay with walk at every corner.
     - walk3 figures ``settle_ns`` at all five corners (locked row
       ``phase_settling`` of the 3-bit table); the 3-bit logic bench checks
       sel and sel180 across 011 to 100 and 111 to 000
   * - R20
     - The loss budget of the cascade did not close against its own 18 dB row
       once the interstage standing wave was counted (18.2 to 18.5 dB).
     - serious
     - SPDT on-path loss of at most 2.1 dB, the stage at 7.3 dB, and the
       standing wave carried: 9.9 + 7.3 + 0.2 + 0.56 = 17.96 dB.
     - rows ``insertion_loss_budget`` and ``insertion_loss_28ghz_budget`` at
       codes 0, 4, 7 and the mixed codes; stage180 ``stage_loss_43g5_db``;
       row ``spdt_loss`` (2.1 dB) of ``signoff/spdt.toml`` on the drawn SPDT
   * - R21
     - A -14 dB stage input against a -10 dB stage output is not credible for a
       symmetric stage, and the interstage wave of two states then takes the
       error before trim to 22.6 deg. Equal codes in both blocks miss the
       worst product of their reflections.
     - serious
     - Both stage ports at -13.3 dB over both paths and codes 0, 4, 7, the
       SPDT alone at -17 dB, and sparams3 also runs mixed codes (the 2-bit's
       banks at 0 with the stage's at 7, and the reverse).
     - row ``stage_return_loss`` (stage180 bench) on the extracted SPDT;
       sparams3 rows ``phase_error``, ``s11`` and ``s22`` over the mixed
       codes; the SPDT's own -17 dB, judged by ``benches/spdt.sp`` on the
       extracted cell, is unmet and listed in ``signoff/pending`` with three
       recorded attempts
   * - R22
     - The 3-bit configuration at five corners would take CI past 120 minutes
       on two cores.
     - serious
     - sparams3, trim3 and stage180 at five corners, walk3 at tt, ss_cold and
       ff_hot, idle3 at tt, each row giving its reason; walk3's dwell and step
       compared once at tt; CI timed on two cores. Once the 3-bit rows were
       locked, walk3 runs at all five corners, and CI is held to 30 minutes
       on its eight cores: the word order is read by the short scan and
       scan3 benches, and the 2-bit walk takes walk3's step and dwells,
       compared once at tt.
     - README, section Run time (CI run of b744401, 23.6 minutes on eight
       cores with the 3-bit model and yield; 78.4 minutes held to two cores
       on the same code)
   * - R23
     - A bit-count parameter on ``cistap_ctrl`` would add ports to the 2-bit
       netlist, so its hand-written instance and the 2-bit walk and idle
       benches would stop.
     - minor
     - ``cistap3_ctrl`` is a top of its own that shares the decoder and
       register code, and ``cistap_ctrl`` keeps its ports.
     - the 2-bit rows ``logic_failures``, ``function`` and
       ``scan_word_order`` and the 2-bit flow rows; the 3-bit logic bench and
       flow
   * - R24
     - ``make trim`` without BITS=3 on a die of eight files trims states 0 to
       3 only and prints a 12-bit word that the 18-bit chain misplaces.
     - serious
     - Without BITS=3 the command stops where ``die_s4.s2p`` exists, with
       BITS=3 where any of the eight files is missing, and it prints the
       word's length.
     - ``tests/test_trim.py``: eight files without BITS, seven and four files
       with BITS=3, each refused with the files named
   * - R25
     - Setting the 3-bit loss rows at 18 and 13 dB in place of 12 and 9 dB
       would ease a limit of the specification for the eight states.
     - serious
     - ``signoff/cistap3.toml`` holds the specification's 12 dB and 9 dB rows
       beside the 18 and 13 dB budget rows.
     - rows ``insertion_loss`` and ``insertion_loss_28ghz`` of
       ``signoff/cistap3.toml`` and their line in ``signoff/pending``
   * - R26
     - Swapping the stage's two states changes no phase error's size, so every
       RF row passes while the solver moves the wrong stage bank.
     - serious
     - The 3-bit logic bench checks a reference model taken from the state
       table, and the planted logic fault is this swap. trim3 drives the
       stage's selects in their documented order.
     - row ``logic_failures`` of ``signoff/cistap3.toml`` and the fault
       ``tests/faults/stage_states_swapped.patch``
   * - R27
     - The trim tables and the trim-step row hold the bank bits on ideal
       sources; driven by the logic, each code moves the phase further.
     - minor
     - The documents say so; step 6 of the trim procedure measures the part
       again.
     - README and datasheet, sections Trim
