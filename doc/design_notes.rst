Design notes
============

Each entry is a failure met while designing, with its cause and the fix.

Trim register set bits
  The code-4 reset needs bit 2 of every code set, and the only flop with an
  asynchronous set in sg13g2_stdcell (sg13g2_sdfbbp_1) is marked dont_use, so
  mapping stopped short of a set flop. Yosys's flop mapping now stores those
  bits inverted in reset flops, with an inverter at each output.

scan_out and trim3[2] on one net
  The last bit of the chain drives both ports, and the SPICE netlist could not
  give one net two port names. The synthesis script inserts a sg13g2_buf_1 so
  the two ports stay apart.

Complex frequency in the bank bench
  In the plot of a ``.sp`` run the frequency vector is complex, so the
  capacitance vectors came out complex and ngspice refused to store them in a
  real vector. The bench takes ``real(frequency)``.

Bank bench wrapped its own cell
  The first bank bench wrapped the xschem netlist in a subcircuit of its own.
  Sign-off drops a deck's copies of the listed cells, so every figure read 0.
  The bench places ``trim_bank`` by name.

xschem leaf with a commented subcircuit line
  xschem writes the top cell's ``.subckt`` line as a comment by default, and
  the bench then found no ``trim_bank``. The netlist rule sets
  ``top_is_subckt``, so every leaf is a real subcircuit in its port order.

Type II bands narrower than the reference
  With delta at 0.015 rad, matching each Type II centre to the Type I centre
  needed Q_pole 0.82 for +90 and 0.65 for +45 and left band ratios of 2.05 and
  2.25, under the 2.4 the cap corners need. The 0 deg network's error is odd,
  so its band reaches DC and has no centre. Alignment now matches band edges:
  +90 and +45 take the Q_pole at which their lower edge meets the reference's,
  and 0 deg takes the lowest Q_pole whose upper edge covers the aligned band.
  The aligned ratio is 2.43 around 32 GHz.

Bank seen through its wire
  With the tap capacitor split at the network's end of the tap wire, the
  168.7 fF bank looked 7 % larger at 24 GHz and 29 % larger at 43.5 GHz behind
  18 pH, and the realised relative ripple reached 3.35 deg against 3 deg. The
  whole tap capacitor now sits at the bank's end of the wire, and the wire's
  inductance is taken off Lb2 (Cb2 taps) or moved into M1 (Cb1 taps), which is
  exact at every frequency. apn_0's coupling then reached 0.684, so its Q_pole
  was raised to 0.5775 to keep k at 0.6.

Gauss-Newton stepped into NaN
  The step-halving accepted a NaN residual, because a comparison with NaN is
  always false. A NaN now counts as a rise.

Single hub section short of -14 dB
  A single C1-L1 pi at the hub reached only -14.1 dB at ss_hot, because the
  26 Ohm on resistance limits the match at the low band edge. A second hub
  section (L0, 93 pH) lifts the hub to about 70 Ohm in band.

Deck temperature over the corner's
  A ``.temp`` line in a block bench overrode the temperature that sign-off sets
  for the corner. The benches carry no ``.temp``.

Two-point S-parameter sweep
  ``sp lin 2 28e9 39e9`` returned one point, so the first trim table held the
  28 GHz phase in both columns. The table and trim runs sweep 28 to 39 GHz in
  1 GHz steps and pick both points, which must lie within 1 MHz.

Idle window over a scan edge
  The static-current windows ended at the next load's scan-enable edge, so the
  first idle run read 0.76 uA where the operating point gives 0.08 uA. Every
  window now ends 5 ns before the next edge, and the tap nodes get 1 us to
  settle through their bleeds.

Bank sized for 10 deg of reach
  A bank of 45 fF units with 24 um switches gave 12 deg of reach at tt but
  broke S11 (-5.7 dB), S22 (-6.0 dB) and the RMS gain error (1.83 dB), with a
  6.9 deg step. The same cell sits on apn_m45, which moves about four times as
  far per fF at 28 GHz; at code 0 it lost 57 % of its Cb1, reflected strongly
  and lost 3 dB more than the other states. The bank went back to 31 fF units,
  with the switch cut from 56 um to 40 um for a larger step.

Reach limited by the step
  apn_p90 and apn_p45 move about twice as far per fF at 39 GHz as at 28 GHz,
  so with a 3 deg step at 39 GHz their reach at 28 GHz stays near 6 deg. No
  fix exists within one bank cell of three bits. More bits on those two
  networks, or a bank sized for each network, would be needed.

apn_m45 match at code 0
  apn_m45's S11 at code 0 limited any wider swing. apn_m45 now absorbs the
  bank 20 fF (about one code) below its code-4 value, which gains 0.6 dB of
  S11 and lowers its step, at the cost of about 3 deg of state-3 offset at
  reset that trim removes.

Kit name from the environment
  The machine's environment sets PDK to another kit, and the trim-table run
  kept it, so ngspice looked for its start-up file under the wrong kit. The
  Makefile and the RF deck runner now set PDK to ihp-sg13g2 themselves.

Generated files could go stale
  A build rewrote the committed networks in place, and nothing rebuilt the
  committed trim table, so either could differ from its generator without a
  failure. The build now writes fresh copies under build/, and sign-off's
  rebuilt check holds the committed files equal to them.

Walk bench too slow for CI
  The walk bench ran reltol 1e-4, at which the truncation-error control held
  the accepted step near 0.76 ps, well inside the 1.2 ps limit, and rejected
  one step in four (29,234 of 112,240 time points for 63 ns at tt, counted
  with ngspice's rusage on the networks before their last resizing). In one CI
  run, walk at tt had not finished after its 40 minutes. Its control section also ended without ``quit``,
  so batch mode ran the ``.tran`` line a second time after the figures had
  been written. The deck now runs reltol 1e-3 with the 1.2 ps limit (30 steps
  a carrier period), which then sets the step (52,631 points, 60 rejected,
  same count), and ends with ``quit``. At tt, on the present netlist, the
  phase error went from 3.066 to 3.135 deg, the settling time from 0.892 to
  0.873 ns and the ngspice CPU time from 613 s to 178 s. On the earlier
  networks a 2 ps limit moved state 3 by 0.33 deg and a 3 ps limit by 1 deg,
  so the limit stays at 1.2 ps. The design-only scan deck had the same
  missing ``quit``.

SP4T resistor pads against DRC
  The kit's rhigh generator puts small Metal2 pads on each resistor end, and
  next to the port's via stack they broke M2.d and V1.b. The resistors are
  drawn with ``vias 0`` and get a Metal1 pad on each control end, which M1.d
  then needs.

SP4T gate joint over the end finger
  The Metal1 joint from the gate bar to its resistor passed 0.09 um over the
  end finger's strap (M1.b). The joint is narrower than the bar and starts
  0.18 um clear of the strap.

Hub coupled to the throws across the series devices
  In the first extraction the source and drain straps of each series device
  ran side by side over the whole device and coupled 15 fF from the hub to
  each throw. Via1 now covers only the end of each finger that its net leaves
  by, the hub leaves downward and the throw upward on Metal3, and the
  coupling fell to 5.6 fF an arm with the 30 um device.

SP4T match on the extracted cell
  The drawn hub holds 90 fF with every path off, where the schematic's
  estimate was 47 fF, and the SP4T's return loss with the old coils fell to
  -8.4 dB. Retuning L0, L1 and LT alone reached -11.3 dB, and -12.0 dB with
  C1 free as well. The series devices went from 35 to 30 um (12 fingers of
  2.5 um) and C1 from 6.55 to 7.7 um square, and the retune (L0 150 pH, L1
  316 pH, LT 163 pH) then reached -14.46 dB at ss_hot on the extracted cell.
  A 15 um shunt device gained only 0.2 dB and took the isolation at ss_hot
  to 19.1 dB, under its 20 dB budget, so the shunt stays at 20 um.

C1 against the hub landing
  The larger C1 broke TopMetal1 spacing and MIM.e against the hub and the
  port landing. C1 moved to the north-east corner and the landing's
  TopMetal1 was trimmed.

Stale Magic cells
  On a second run Magic's ``load`` reused the ``.mag`` files of the first, so
  a changed device size did not reach the GDS. Each layout script deletes its
  own saved cells before drawing.

Bank layouts named before they were built
  Once the banks had layout keys in the sign-off configuration, the sparams
  command stopped on a missing bank GDS, because ``make all`` built no
  layout. ``make all`` now includes ``make layout``.

Walk step of 2.4 ps
  A 2.4 ps step limit halved the walk's CPU time at tt but moved state 2 by
  0.62 deg, two settle times by 0.26 and 0.22 ns and the output amplitude by
  12 %, past the 0.5 deg and 0.2 ns allowed. The step stays at 1.2 ps.

Unequal die after a new trim table
  With the fine banks in the trim table, the die written for codes 1, 6, 3, 5
  solved to 2, 7, 4, 7. The die files are written from the committed table by
  their generator, and a test holds the solved word to the one that the scan
  and idle benches load.

Bank dummy plate tie
  The via that ties a dummy unit's plate sat where TopMetal1 enclosed it by
  only 0.09 um (TV1.d) and left a Metal5 notch (M5.b). The via now sits on the
  plate's Metal5 extension under a larger TopMetal1 patch.

Resistor layers over a guard ring
  The GDS finishing step copies a resistor cell's pSD onto nSD and EXTBlock,
  and with the generator's guard ring in that cell it gave 2,250 Rhi.d
  errors. The bank's resistors are drawn without a guard ring, and the bank's
  own ring taps the substrate. The finishing step finds the resistors by a
  device cell name that holds rhigh or rppd, and stops on any other.

Conditional in a control section
  In the bank bench, ``let a = b > c ? ...`` was read by ngspice as output
  redirection and wrote a file named after the vector into the project root.
  The maximum is written as (a + b + abs(a - b)) / 2.

Extracted banks larger than the schematic
  Each unit's drain node carries about 7.5 fF of resistor body and strap in
  the drawn bank, so code 4 rose from 160.9 to 179.3 fF and the step fell from
  17.6 to 15 fF. Synthesis now absorbs each tap's own code-4 capacitance as
  measured on the extracted bank.

apn_m45 offset with the fine bank
  With the fine bank, the 20 fF offset that apn_m45 absorbed below its code-4
  value left S22 at -9.99 dB at ss_hot. An offset of 7 fF, about one fine
  code, gives -10.83 dB on the extracted core.

Return loss before the SP4T retune
  With the extracted SP4T and the old coils, the whole path reached only
  -8.51 dB (S11) and -7.59 dB (S22) at ss_hot and -5.92 dB (S22) at ff_hot,
  past the specification's -8 dB. The cause was the SP4T's own match, which
  its coil retune mended, not the banks.

Walk and idle time on the extracted core
  The SP4T's extracted netlist holds every finger as a device (80 a cell), so
  the walk bench, which runs the whole circuit for 53 ns in steps of at most
  1.2 ps, took about 17 minutes per corner in a first sign-off run on a fully
  loaded machine, and 31 minutes at ss_cold. A short run of its first 8 ns
  showed the same count of time points and iterations at ss_cold as at tt
  (6,694 points, 20,108 iterations) at 2.2 times the CPU time. The walk and
  idle decks now use ngspice's KLU solver, which ran the whole walk at tt in
  10 % less CPU time with every figure equal to four digits, and in the CI
  run every walk corner, ss_cold included, took 797 to 831 s. Idle's
  static-current windows are 500 ns in place of 1 us, still more than ten
  time constants of the tap bleeds, which cut idle from 7.5 to 5.2 minutes
  with the same current (0.0535 uA) and no wrong bit.

Bank block run through S-parameter ports
  The first bank block run put a ``.sp`` port on each of the ten nodes, and
  ngspice's S-parameter analysis slows steeply with the port count: one run
  took 113 s. Every block run now drives each node from a source in one
  ``.ac`` analysis and reads the currents, in about 2 s. The whole path on
  the model still runs ``.sp``, as on the transistors.

Second analysis in one model deck
  The first dice decks ran a second ``.ac`` after moving the sources to
  rf_out for S22, and every later analysis in that ngspice run took about 8 s
  against 0.35 s for the first. Each dice deck now runs exactly one ``.ac``
  on an even grid that holds every wanted frequency, with a second copy of
  each die driven from rf_out. 200 dice at 28 and 39 GHz fell from about
  120 s to 15 s.

SP4T model driven at its port
  The first test of the SP4T model drove its port node and read no
  transmission, because the model keeps C1 and the port bleed apart from the
  hub, as the drawn cell does. The test drives the hub.

Yield sweep on an uneven grid
  The first yield sweep asked for the two trim bands as separate grids, and
  the model ran one ngspice analysis per frequency point, so 20 dice took
  115 s. One even 0.25 GHz grid from 24.25 to 43.5 GHz with the bands masked
  afterwards runs 200 dice in about 70 s at tt.

Scan clock period for ABC
  The stock flow passed ABC a clock period of 0 ps, because it reads the
  period from the SDC only where it is a literal number, and the SDC sets it
  from a variable. ``ABC_CLOCK_PERIOD_IN_PS`` is now set in
  ``flow/config.mk``.

Reset test counted every check as unknown
  Icarus 13 took ``$isunknown`` of a concatenation as true with every bit
  known, so the first reset test failed every check. The test now compares
  the XOR of all output bits with x, which Icarus 12 and 13 both read
  correctly.

Unknown shifted in at reset release
  The first logic bench released rst_n with scan_en high and scan_in still
  unknown, which shifted x into the register. Reset is now released with
  scan_en low, at the tester's setup point.

make yield on the schematic leaves
  In a fresh clone ``make yield`` found no extracted netlists, since
  ``make all`` draws the layout but does not extract it, and ran the dice on
  the schematic SP4T and banks. There the banks hold about 18 fF less at
  code 4 than synthesis absorbed, and the result was 98.5 % with the worst
  die at 8.10 deg and the median at 4.08 deg, against 100 %, 3.75 and
  1.52 deg in sign-off. ``make yield`` now runs ``make pex`` first, and the
  command prints the netlist it takes for every cell.

Trim table on the schematic leaves
  The sensitivity table was simulated on the schematic SP4T and banks, where
  the full-size bank moves state 0 by 4.41 deg at code 0 and 28 GHz against
  3.39 deg as extracted. The solver therefore under-corrected every drawn
  part. The table is now simulated on the extracted cells, and its build
  rule depends on the extracted netlists. At tt the 2-bit trimmed error went
  from 1.46 to 1.41 deg, and the yield bench's worst die from 3.75 to
  2.22 deg.

SPDT tuned alone made the stage worse
  The SPDT's coils were first set for its own return loss, and that took the
  stage from -14.36 to -13.75 dB at tt and to -11.78 dB at ff_hot, because
  the stage's match depends on how the switches' and the networks'
  reflections add along the lines. The coils and the stage's line length
  were then tuned together on the stage at all five corners. With 150 um
  lines the best was -12.2 dB, and 400 um lines reach -14.09 dB for 0.4 dB
  more loss.

SPDT short of its -17 dB budget
  At ss_hot the SPDT's port S11 is flat near -16 dB over the band. Its 19 Ohm
  on resistance and the coils' loss at Q 15 set a resistive floor that no
  reactive match removes within the 2.1 dB loss budget, and a wider device
  gives back in off capacitance what it gains in resistance. Three recorded
  attempts reached -16.05 dB, and the stage it serves meets its own -13.3 dB
  row at every corner.

Stage tuned on the schematic banks
  The first tuning decks of the stage used the schematic banks, whose
  capacitance is lower than the extracted value that synthesis absorbs.
  They differed from the sign-off bench by up to 1.4 dB in S11 and 1.4 deg.
  The stage is tuned on the extracted banks.

Cascade S11 over its budget
  With a 250 um interstage line the cascade's S11 was -9.97 dB at ss_hot
  against the -10 dB budget, because the stage's input reflection returns
  through the 2-bit path and adds to its own -10.8 dB. The line length sets
  the phase at which the two meet, and 500 um gives -10.39 dB at ss_hot for
  0.35 dB more loss (17.75 dB against the 18 dB budget).

Carrier damped by the walk3 step
  Gear integration with a 1.8 ps step delays the 28 GHz carrier by about
  17 deg and damps it by about 1 dB in walk3. Every state is affected
  alike, so the state errors moved by 0.2 deg and the settling by 0.02 ns
  against 1.2 ps. The walk's output amplitude is no loss figure.

Logic netlist removed as an intermediate
  make took ``build/logic/cistap3_ctrl.v`` for an intermediate file of its
  pattern rule and deleted it after writing the SPICE netlist, which left the
  netlist test without its input. The file is now marked secondary.

Passive models defined twice in the 3-bit decks
  ``cistap_rf`` and ``stage180_rf`` each included ``models/passives.spice``,
  so every deck of the 3-bit path defined the coil, line and tap-wire models
  twice and ngspice warned on each. ngspice kept the first copy, so no
  figure moved. The decks now include the models once, beside the leaf
  netlists, and a test counts each model's definitions in every deck.

Trimmed error below the stage's band
  From 16 to about 17.75 GHz the 3-bit error after trim passes 22.5 deg at
  the fast corners (38.4 deg at ff_cold, state 7, 16 GHz). The stage's
  aligned band begins at 21.5 GHz and moves about 5 % up with the bcs
  capacitors, so the stage adds about 24 deg at 16 GHz to the 2-bit path's
  15 deg. From 20 to 48 GHz the worst is 7.8 deg. The 16 to 48 GHz row is a
  stretch row, and the binding bands are not traded for it.

2-bit gate driver too slow on the stage's load
  Drawn and extracted, the 2-bit gate driver took 0.653 ns at ss_hot from
  its input to the drive nets of the 180-degree stage, against its 0.3 ns
  share of the settling budget. It was sized for the 2-bit macro's 6 fF
  drive nets, and each stage net carries about 100 fF of wire to both SPDTs.
  A larger driver would slow the 2-bit decoder's nor2 and leak more, and a
  driver beside each switch left the 1 mm run to the logic's inv_1 and gave
  0.44 to 0.48 ns. The stage has its own size, ``gate_driver_stage``, drawn
  by the same script, and the 2-bit macro keeps its driver.

Stage driver scaled at 2 to 1
  Scaling both inverters of the stage driver at a p to n ratio of 2 stopped
  improving at 0.28 ns, because the worst edge is the select's rise from the
  inv_1's weak pull-up, which a wider first inverter slows further. Ratios
  of 1.33 in the first inverter and 1.6 in the second balance the on edges
  at 0.269 ns on the schematic with less gate width.

Driver script deleted the other size's cells
  The driver script removed ``gate_driver_*.mag`` before drawing, which also
  matched the stage size's cells in the shared layout folder. Each file is
  now deleted by name.

Hub-to-throw coupling of the drawn SPDT
  Extraction adds 8.9 fF from the hub to each throw across the off series
  device, which costs about 5 dB of isolation and 0.25 dB of loss. With the
  schematic's 77 fF C1 no coil set held the 2.1 dB loss row (best 2.16 dB at
  ss_hot). C1 was cut to 59 fF and L0, L1 and LT retuned on the extracted
  cell, the stage's return loss first and the cascade's S11 second.

TopVia1 enclosure at the SPDT's hub
  The first hub's TopMetal1 ended 0.1 um past the bars' TopVia1, where
  TV1.d asks for 0.42 um. The hub metal now reaches past the bars.

Sign-off past 30 minutes on eight cores
  With every leaf drawn and walk3 at five corners, CI took 31.7 minutes and,
  with the first split of the word-order check, 36.3 minutes (244.6 CPU
  minutes). The ten walk runs held about 56 % of the summed times of the bench
  runs; the 2-bit walks, started after the S-parameter and trim runs, ended
  last, and the planted trim-bus fault then reran the whole idle bench (about
  5 minutes) alone. Eight copies of one sparams3 deck side by side each took
  12 % longer than two side by side, and sixteen side by side finished 9 %
  less work a minute than eight, so the time is set by the work more than by
  the order of the runs. The word order is now read by short scan and scan3
  decks (550 and 790 ns in place of 2980 and 3450 ns), which the fault reruns
  in 90 to 105 s; idle, idle3 and the scan decks run reltol 1e-3 as the walks
  do, with the same currents to 0.2 %; the 2-bit walk takes walk3's 1.8 ps
  step and 8 ns dwells; the trim tables run their eight codes side by side;
  and the tests run beside sign-off. CI then took 25.5 minutes and 187.8 CPU
  minutes (run of e1e1505).

3-bit yield bench at four minutes a corner
  The first yield3 run took 227 s of CPU at tt. The 3-bit solver predicted
  every state for all 8^6 code sets, about 0.6 s a die, so 125 s went to 200
  trims, and 50 dice a deck took ngspice about twice as long as ten decks of
  five, because its matrix ordering grows faster than the deck. The solver
  now sums each state's squared error over the codes of its own banks and
  state 0's only and spreads it over the rest, 0.054 s a die with the same
  codes and residuals on 61 test dice at each bit count, and the 3-bit dice
  run five to a deck. yield3 then took 128 s at tt, with the same dice file
  to the byte, and the 2-bit yield's dice file did not change. Every deck
  now holds 40 state copies at either bit count, so the 2-bit dice run ten
  to a deck. The 2-bit yield's two dice passes at tt then took 11 s of CPU
  where they had taken 14 s beside another run, with the same dice file.
