Design review
=============

The plan was reviewed before design work by reading the requirements and the
plan, with hand calculations on the reference networks and the kit's device
cards; no circuit was simulated in that review. A second reading of the plan
added the cases S1 and S2. The table keeps each finding, its severity, the fix
and the test or run that covers it.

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
     - trim bench figures ``reach_deg`` and ``step_deg`` (rows ``trim_reach``
       and ``trim_step``, both unmet after three recorded attempts and listed
       in ``signoff/pending``); solver test with 15 deg on the reference state
       (``tests/test_trim.py``)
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
     - idle bench, worst of the windows after reset, all zeros and all ones
       (row ``static_current``)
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
       last, in the RTL, the solver and the idle bench.
     - idle bench loads the solver's word for codes 1, 6, 3, 5 and checks all
       twelve bits at the banks (row ``scan_word_order``);
       ``tests/test_trim.py`` scan-word test
   * - S2
     - RMS gain error held only at reset code passes while a trimmed part with
       other codes misses 1.0 dB.
     - serious
     - ``rms_gain_error_db`` is the worst at each frequency over all 81 choices
       of codes 0, 4 and 7 across the four states.
     - sparams row ``rms_gain_error``; ``tests/test_figures.py``
