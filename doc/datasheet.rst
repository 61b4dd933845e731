CISTAP datasheet
================

CISTAP is a 2-bit, 45-degree switched-type phase shifter hard macro on IHP
SG13G2 for 24.25 to 43.5 GHz. It supplies the two fine bits of the phase
control in the element channel of a 5G phased-array transceiver. Four
linear-phase 4th-order all-pass networks sit in parallel between two SP4T
switches, so the signal passes two switches and one network in every state.
Each network carries a 3-bit capacitor bank, which production trim sets
once per die to take out the phase offsets of process and assembly. Control
logic on the 1.08 to 1.32 V supply decodes the phase word to the switch
gates and holds the four trim codes in a scan register. The RF path is
passive and bidirectional, sits at 0 V DC and draws no supply current.
The 3-bit macro ``cistap3`` places a 180-degree stage after the same path,
so its phase word covers the full circle (section 3-bit macro).

.. code-block:: text

                vdd, vss, rst_n, scan_clk, scan_en, scan_in -> scan_out
                                      |
      phase[1:0] ------------> cistap_ctrl (sg13g2_stdcell)
                                | sel[3:0]          | trim0..trim3 [2:0]
                                v                   |
                          gate_driver x4            |
                           | on[3:0] off[3:0]       |
              +------------+------------------+     |
              v                               v     v
    rf_in ---- sp4t_in ==line== apn_p90 (+trim_bank)      ==line== sp4t_out ---- rf_out
                       ==line== apn_p45 (+trim_bank)      ==line==
                       ==line== apn_0   (+trim_bank_fine) ==line==
                       ==line== apn_m45 (+trim_bank_fine) ==line==

.. list-table:: Phase states
   :header-rows: 1

   * - phase[1:0]
     - network
     - phase of S21 against state 0
   * - 0
     - apn_p90
     - 0 deg (reference)
   * - 1
     - apn_p45
     - +45 deg
   * - 2
     - apn_0
     - +90 deg
   * - 3
     - apn_m45
     - +135 deg

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function and levels
   * - rf_in, rf_out
     - RF, either way
     - 50 Ohm, 24.25 to 43.5 GHz, held at 0 V DC by the macro. AC-couple a
       neighbour that has a DC level.
   * - phase[1:0]
     - input
     - Phase word (table above), CMOS levels of vdd. Asynchronous to
       scan_clk.
   * - rst_n
     - input
     - Asynchronous reset, active low. Sets every trim code to 4.
   * - scan_clk
     - input
     - Scan clock, up to 50 MHz. The register shifts on its rising edge.
   * - scan_en
     - input
     - Shift enable, active high. Hold it low outside a scan load.
   * - scan_in
     - input
     - Serial trim data, first bit to trim3[2].
   * - scan_out
     - output
     - Last bit of the chain (trim3[2]), for read-back.
   * - vdd
     - supply
     - 1.08 to 1.32 V, logic and gate drivers.
   * - vss
     - supply
     - Ground, also the RF ground and the substrate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply vdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - RF band
     - 24.25 to 43.5 GHz
   * - source and load impedance
     - 50 Ohm
   * - RF input power
     - below the input 1 dB compression point (+7.6 dBm at ss_hot)

Characteristics
---------------

Every figure below comes from the CI run of commit 712c8b8 on a clean clone
(``signoff run signoff/cistap.toml``), in which the trim solver's table was
simulated on the extracted cells. Corner figures are the worst, typical
(tt) and best over the five sign-off corners: tt (1.2 V, 27 C), ss_hot and
ss_cold (1.08 V, 85 and -40 C, slow passives) and ff_hot and ff_cold
(1.32 V, 85 and -40 C, fast passives). The SP4Ts, the four banks and the
gate drivers are simulated as extracted from their layout, and the logic
from its synthesised netlist, with the networks, coils and
lines as lumped models. The source column says which.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 10 20

   * - Parameter
     - Limit
     - Worst
     - Typical
     - Best
     - Unit
     - Source
   * - Phase error before trim, 24.25 to 43.5 GHz, code 4
     - 22.5
     - 5.08
     - 3.01
     - 2.90
     - deg
     - extracted core
   * - Phase error before trim, 8 mismatch samples at tt
     - 22.5
     - 3.33
     - 
     - 3.01
     - deg
     - extracted core
   * - Insertion loss, codes 0, 4 and 7
     - 12
     - 9.90
     - 8.22
     - 7.37
     - dB
     - extracted core
   * - Insertion loss at 28 GHz (stretch)
     - 9
     - 8.43
     - 6.92
     - 6.06
     - dB
     - extracted core
   * - RMS gain error over the four states, codes 0, 4 and 7
     - 1.0
     - 0.48
     - 0.36
     - 0.32
     - dB
     - extracted core
   * - S11, codes 0, 4 and 7
     - -8
     - -10.81
     - -12.81
     - -12.81
     - dB
     - extracted core
   * - S22, codes 0, 4 and 7
     - -8
     - -10.84
     - -12.46
     - -12.46
     - dB
     - extracted core
   * - RMS phase error after trim, 24.25 to 29.5 and 37 to 43.5 GHz
     - 7
     - 1.54
     - 1.41
     - 0.99
     - deg
     - extracted core
   * - RMS phase error after trim, 8 mismatch samples at tt
     - 7
     - 1.49
     - 
     - 1.03
     - deg
     - extracted core
   * - Phase error after trim, 16 to 48 GHz (stretch)
     - 22.5
     - 14.32
     - 9.00
     - 4.43
     - deg
     - extracted core
   * - Phase error at 28 GHz, whole circuit with the logic acting
     - 22.5
     - 1.86
     - 0.84
     - 0.83
     - deg
     - extracted core
   * - Settling within 2 deg after a phase-word edge
     - 10
     - 1.73
     - 0.94
     - 0.65
     - ns
     - extracted core
   * - Static supply current, tt and 27 C
     - 1
     - 0.053
     - 0.053
     - 
     - uA
     - extracted core
   * - Largest trim step between neighbouring codes, bank bits on ideal sources
     - 3
     - 2.29
     - 2.07
     - 1.83
     - deg
     - extracted core
   * - Trim reach of states 1 to 3 against state 0 (unmet)
     - at least 10
     - 4.47
     - 4.77
     - 4.96
     - deg
     - extracted core
   * - SP4T return loss alone, port and on throw
     - -14
     - -14.47
     - -15.60
     - -15.60
     - dB
     - extracted SP4T
   * - Model against transistors, phase difference at 28 and 39 GHz
     - 3
     - 0.24
     - 0.17
     - 0.14
     - deg
     - model and extracted core
   * - Dice of 200 within 7 deg RMS after trim
     - at least 95
     - 100
     - 100
     - 100
     - %
     - model
   * - Worst die of 200 after trim
     - 
     - 3.02
     - 2.22
     - 2.22
     - deg
     - model

Limits are upper bounds unless marked. The mismatch rows come from 8
fixed-seed samples of the kit's local mismatch at tt, so their worst and
best are over the samples. The yield rows trim 200 model dice at each corner
(section Trim).

Every row of the specification is met. One row of the project's own is not:
the trim reach of states 1 to 3 against state 0 is 4.47 deg at ff_hot,
where the design aimed at 10 deg, and it stays on the open list after three
recorded attempts. Trim still brings every corner, every mismatch sample and
every model die within 7 deg.

The control logic is judged in its own runs of the same CI run.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Result
     - Source
   * - failed checks of the self-checking bench (every phase word, scan
       loads in shift order, reset in mid-shift, read-back)
     - 0
     - 0
     - RTL in Icarus
   * - outputs unknown after the first reset edge
     - 0
     - 0
     - RTL in Icarus
   * - worst setup slack, slow and fast corners with 5 % derate
     - at least 0 ns
     - 1.47 ns
     - routed logic, stock OpenROAD flow
   * - worst hold slack, same corners
     - at least 0 ns
     - 0.13 ns
     - routed logic, stock OpenROAD flow
   * - routing, antenna, electrical and DRC violations
     - 0
     - 0
     - routed logic and the kit's KLayout DRC

Curves
------

The curves are drawn by ``python3 -m cistap.datasheet_plots
build/signoff/cistap`` from the same CI run.

.. figure:: datasheet_phase_error.png

   Phase error of states 1 to 3 at reset code 4 at tt, ss_hot and ff_cold,
   before trim. The band is shaded.

.. figure:: datasheet_sparams.png

   \|S21\|, S11 and S22 of the four states at code 4, at tt, ss_hot and
   ff_cold.

.. figure:: datasheet_trimmed.png

   RMS phase error after trim at the five corners, each die of the corner
   trimmed by the solver from its own code-4 S21. The trim bands are shaded.

.. figure:: datasheet_walk.png

   Output phase at 28 GHz while the logic walks the phase word through 1, 2,
   3 and back to 0 at tt (the walk bench).

.. figure:: datasheet_yield.png

   Worst RMS phase error after trim of 200 model dice at tt.

Phase control
-------------

The phase word selects one path through a one-hot decoder and four gate
drivers, which switch both SP4Ts together. The decoder is combinational, so
a new word takes effect without a clock. The routed logic takes at most
0.53 ns from phase to the gate-driver inputs at its slow corner (2 ns
allowed), and the output phase settles within 2 deg of its final value
1.73 ns after the word's edge at the worst corner.

Trim
----

Each network's bank has eight codes. Code 4 is the reset value, and synthesis
absorbed each bank at code 4, so an untrimmed die already meets the phase
error row. Trim takes out what process and assembly leave. You need a
measurement of S21 of the four states at 28 and 39 GHz on each die, and
the project's ``make trim``, which uses the committed sensitivity table
``cistap/trim_table.csv``.

The table is simulated with each bank's bit nets on ideal sources. In the
macro, where the logic drives them, each code moves the phase somewhat
further, so the solver over-corrects a little.

1. Power the die, then pull rst_n low and release it. Every code is now 4.
2. Measure the four states (phase words 0 to 3) at 28 and 39 GHz and write
   one Touchstone file per state, ``die_s0.s2p`` to ``die_s3.s2p``. Every
   file must hold two ports, finite values, points within 1 MHz of 28 and
   39 GHz, and the same frequency grid as the others.
3. Run the solver:

   .. code-block:: text

      make trim DUT=die.s2p

   It prints the code of each state, the scan word and the predicted RMS
   phase error at 28 and 39 GHz. A file that breaks a rule of step 2 stops
   the command with the file's name and what is missing. When a predicted
   residual exceeds 7 deg, the command exits non-zero with "out of trim
   range", and the die is a reject.
4. Load the word. Set scan_en high, then present the word's bits on scan_in
   in the printed order, one per rising edge of scan_clk, twelve edges in
   all, and set scan_en low. The first bit lands in trim3[2] and the last in
   trim0[0]. At 50 MHz, scan_in and scan_en must be stable from 6 ns before
   each rising edge until 4 ns after it (the constraints of the routed
   logic).
5. Read the word back. scan_out already shows the first bit after the load.
   Shift twelve more edges with scan_en high and scan_in carrying the same
   word again, sampling scan_out before each edge. You read the word as
   printed, and the register holds it again at the end.
6. Check the trimmed part. Measure S21 of the four states again at 28 and
   39 GHz, or over the bands, and hold the RMS phase error to 7 deg.

The register loses the word at every reset and power-down, so the system
must keep the word and load it after each reset.

For example, the die in ``tests/cases/touchstone/die_unequal`` gives:

.. code-block:: text

   state  code
       0     1
       1     6
       2     3
       3     5
   scan word (trim3[2] first): 101011110001

The scan bench loads exactly this word into the whole circuit, reads each
bit inside its bank, at the inverter that biases the bank's units from the
same bit that drives their switches, and shifts it back out at scan_out
(row ``scan_word_order``, no wrong bit).

The yield bench runs this procedure on 200 Verilog-A model dice at each
corner. At tt a die draws a global cap_cmim factor (3.3 %, from the kit's
statistical library), the MOS spread from eight block runs under the kit's
statistical corner, local mismatch of every capacitor and switch, and an
independent +-3 % on each of the 24 coils. At the outer corners, which
already hold the global shift, a die draws local mismatch and the coil
tolerance only. ``make yield`` runs the same procedure at tt (or at
``CORNER``) and draws the histogram above into ``build/yield/CORNER/``.

Compression
-----------

``make compression`` drives state 0 at code 4 with a 28 GHz carrier through
50 Ohm, from -10 to +14 dBm available in 2 dB steps, and reads the
fundamental at the 50 Ohm load over the last 10 of 30 carrier periods. The
run below was made on commit cc03a1b with the extracted SP4T and banks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at -10 dBm
     - Input 1 dB compression point (available power)
   * - tt
     - -6.87 dB
     - +9.25 dBm
   * - ss_hot
     - -8.21 dB
     - +7.57 dBm

The off series devices sit at Vgs = 0 with the RF nodes at 0 V, so a large
swing turns them on during the negative half-cycle. Keep the input below
about +7 dBm where the path must stay linear at the slow corner.

Area
----

The drawn core is the SP4T (placed twice), both bank sizes (each placed
twice) and the gate driver (placed four times). Its area comes from the
sign-off runs of the drawn cells in the CI run of commit 0ace21d. The
coils, lines, network capacitors and logic are not drawn, and
``python3 -m cistap.area`` estimates them.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - How it was found
   * - sp4t, two placed
     - 2888
     - sign-off area figure, 1444 um2 each
   * - trim_bank, two placed
     - 13350
     - sign-off area figure, 6675 um2 each
   * - trim_bank_fine, two placed
     - 10824
     - sign-off area figure, 5412 um2 each
   * - gate_driver, four placed
     - 205
     - sign-off area figure, 51 um2 each
   * - drawn core
     - 27266
     - sum of the above
   * - 24 coils
     - 245459
     - estimate
   * - network capacitors (20 cap_cmim)
     - 2693
     - estimate
   * - eight 150 um lines
     - 36000
     - estimate
   * - logic, routed core
     - 3375
     - core area of the stock flow's run
   * - macro, sum of footprints
     - 314794
     - sum of the above

The coil estimate sizes each of the 24 coils (12 in the networks, 6 at each
SP4T) as an octagonal spiral on TopMetal2 with 6 um traces and 2 um gaps
from the modified Wheeler formula, two turns from 200 pH and one below,
and adds 15 um of clearance on every side. The lines take 10 um of width
and 10 um of ground gap on each side over 150 um, eight times. The network
capacitors take their drawn size plus 1 um on every side. The logic takes
Yosys's cell area at 60 % utilisation. The
total is the sum of these footprints, not a floorplan, so a placed macro
will need more for spacing between the networks and for the pads.

3-bit macro
-----------

The 3-bit macro ``cistap3`` places the 2-bit path ahead of a 180-degree
stage, so the phase word phase[2:0] steps the full circle in 45-degree
steps. The stage holds two SPDT switches and an aligned pair of all-pass
networks of its own, apn180_p135 (Type II) and apn180_ref (Type I), each
with a trim bank. A 500 um line joins the two stages. The 2-bit path inside
it is the 2-bit macro unchanged.

.. code-block:: text

             vdd, vss, rst_n, scan_clk, scan_en, scan_in -> scan_out
                                   |
   phase[2:0] -----------> cistap3_ctrl (sg13g2_stdcell)
                  | sel[3:0]   | sel180[1:0]      | trim0..trim5 [2:0]
                  v            v                  |
 rf_in -- cistap_rf (2-bit) ==line== spdt ==line== apn180_p135 (+trim_bank)      ==line== spdt -- rf_out
                                          ==line== apn180_ref  (+trim_bank_fine) ==line==

.. list-table:: Phase states of the 3-bit macro
   :header-rows: 1

   * - phase[2:0]
     - 2-bit network
     - stage network
     - phase of S21 against state 0
   * - 0
     - apn_p90
     - apn180_p135
     - 0 deg (reference)
   * - 1
     - apn_p45
     - apn180_p135
     - +45 deg
   * - 2
     - apn_0
     - apn180_p135
     - +90 deg
   * - 3
     - apn_m45
     - apn180_p135
     - +135 deg
   * - 4
     - apn_p90
     - apn180_ref
     - +180 deg
   * - 5
     - apn_p45
     - apn180_ref
     - +225 deg
   * - 6
     - apn_0
     - apn180_ref
     - +270 deg
   * - 7
     - apn_m45
     - apn180_ref
     - +315 deg

Pins at three bits
~~~~~~~~~~~~~~~~~~

The 3-bit macro has the pins of the 2-bit macro with these changes.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function and levels
   * - phase[2:0]
     - input
     - Phase word (table above), CMOS levels of vdd. phase[2] switches the
       stage, phase[1:0] the 2-bit path. Asynchronous to scan_clk.
   * - rst_n
     - input
     - Asynchronous reset, active low. Sets all six trim codes to 4.
   * - scan_in
     - input
     - Serial trim data of the 18-bit chain, first bit to trim5[2].
   * - scan_out
     - output
     - Last bit of the chain (trim5[2]), for read-back.

.. list-table:: The 18-bit trim chain
   :header-rows: 1

   * - Bits of the word
     - Register
     - Bank
     - Network (states)
   * - 1 to 3
     - trim5[2:0]
     - trim_bank_fine
     - apn180_ref (4 to 7)
   * - 4 to 6
     - trim4[2:0]
     - trim_bank
     - apn180_p135 (0 to 3)
   * - 7 to 9
     - trim3[2:0]
     - trim_bank_fine
     - apn_m45 (3 and 7)
   * - 10 to 12
     - trim2[2:0]
     - trim_bank_fine
     - apn_0 (2 and 6)
   * - 13 to 15
     - trim1[2:0]
     - trim_bank
     - apn_p45 (1 and 5)
   * - 16 to 18
     - trim0[2:0]
     - trim_bank
     - apn_p90 (0 and 4)

Each register's bits go in from bit 2 to bit 0. The last twelve bits of a
3-bit word are the 2-bit word of the same four codes.

Characteristics at three bits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure below comes from the CI run of commit 712c8b8 on a clean clone
(``signoff run signoff/cistap3.toml``), with the same five corners as the
2-bit table. Every leaf of the 3-bit macro, the SPDT and the stage's gate
driver included, is simulated as extracted from its layout, and the logic
from its synthesised netlist, with the networks, coils and lines as lumped
models. Mixed codes put the 2-bit banks at 0 and the stage's at 7, and the
reverse.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 10 20

   * - Parameter
     - Limit
     - Worst
     - Typical
     - Best
     - Unit
     - Source
   * - Phase error before trim, 24.25 to 43.5 GHz, code 4 and mixed codes
     - 22.5
     - 8.74
     - 6.28
     - 6.15
     - deg
     - extracted core
   * - Phase error before trim, 8 mismatch samples at tt
     - 22.5
     - 6.65
     - 
     - 5.81
     - deg
     - extracted core
   * - Insertion loss, codes 0, 4, 7 and mixed (unmet)
     - 12
     - 17.14
     - 14.63
     - 13.14
     - dB
     - extracted core
   * - Insertion loss, same, against the cascade's budget
     - 18
     - 17.14
     - 14.63
     - 13.14
     - dB
     - extracted core
   * - Insertion loss at 28 GHz (stretch, unmet)
     - 9
     - 15.25
     - 12.72
     - 11.29
     - dB
     - extracted core
   * - RMS gain error over the eight states
     - 1.0
     - 0.60
     - 0.53
     - 0.53
     - dB
     - extracted core
   * - S11, codes 0, 4, 7 and mixed
     - -8
     - -10.05
     - -11.68
     - -11.68
     - dB
     - extracted core
   * - S22, codes 0, 4, 7 and mixed
     - -8
     - -12.31
     - -14.10
     - -14.10
     - dB
     - extracted core
   * - S11 and S22 of the stage alone, both paths
     - -13.3
     - -14.12
     - -14.91
     - -14.91
     - dB
     - extracted stage
   * - RMS phase error after trim over the eight states, 24.25 to 29.5 and 37 to 43.5 GHz
     - 7
     - 3.43
     - 2.64
     - 2.46
     - deg
     - extracted core
   * - RMS phase error after trim, 8 mismatch samples at tt
     - 7
     - 2.80
     - 
     - 2.46
     - deg
     - extracted core
   * - Phase error after trim, 16 to 48 GHz (stretch, unmet)
     - 22.5
     - 38.08
     - 27.59
     - 17.97
     - deg
     - extracted core
   * - Phase error at 28 GHz, whole circuit with the logic acting
     - 22.5
     - 1.59
     - 0.47
     - 0.47
     - deg
     - extracted core
   * - Settling within 2 deg after a phase-word edge
     - 10
     - 2.19
     - 1.15
     - 0.93
     - ns
     - extracted core
   * - Static supply current, tt and 27 C
     - 1
     - 0.083
     - 0.083
     - 
     - uA
     - extracted core
   * - Model against transistors, phase difference of the eight states at 28 and 39 GHz
     - 3
     - 0.31
     - 0.24
     - 0.15
     - deg
     - model and extracted core
   * - Dice of 200 within 7 deg RMS after trim
     - at least 95
     - 100
     - 100
     - 100
     - %
     - model
   * - Worst die of 200 after trim
     - 
     - 4.45
     - 3.75
     - 3.05
     - deg
     - model

The specification's 12 dB loss row is not met. The 2-bit path alone loses
9.90 dB at ss_hot and the stage 6.76 dB there, so the cascade of two passive
stages holds its own 18 dB budget but not 12 dB. The row stands as unmet
after three recorded attempts. Below the stage's aligned band, which begins
near 21.5 GHz, the fast corners take the trimmed error past the 16 to 48 GHz
stretch row (state 7 at 16 GHz). From 20.25 to 48 GHz the worst state is
7.45 deg off. Every other row of the specification is met at three bits.

The 3-bit logic is judged in its own runs of the same CI run.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Result
     - Source
   * - failed checks of the self-checking bench (36246 checks: every phase
       word, the 18-bit loads, reset in mid-shift, read-back)
     - 0
     - 0
     - RTL in Icarus
   * - outputs unknown after the first reset edge (9403 checks)
     - 0
     - 0
     - RTL in Icarus
   * - worst setup slack, slow and fast corners with 5 % derate
     - at least 0 ns
     - 1.46 ns
     - routed logic, stock OpenROAD flow
   * - worst hold slack, same corners
     - at least 0 ns
     - 0.11 ns
     - routed logic, stock OpenROAD flow
   * - routing, antenna, electrical and DRC violations
     - 0
     - 0
     - routed logic and the kit's KLayout DRC

Curves at three bits
~~~~~~~~~~~~~~~~~~~~

The curves are drawn by ``python3 -m cistap.datasheet_plots
build/signoff/cistap3 --bits 3`` from the same CI run. The S-parameters come
from the model3 bench's transistor runs at code 4, which sweep the extracted
core from 10 to 60 GHz.

.. figure:: datasheet3_states.png

   Phase error of states 1 to 7 against their 45-degree steps, and \|S21\|
   of the eight states, at code 4 before trim, at tt, ss_hot and ff_cold.
   The band is shaded.

.. figure:: datasheet3_yield.png

   Worst RMS phase error after trim over the eight states of 200 model dice
   at tt.

Trim at three bits
~~~~~~~~~~~~~~~~~~

Every state takes one bank of the 2-bit path and one of the stage, so the
solver predicts each state from both banks. It uses the committed tables
``cistap/trim_table.csv`` and ``cistap/trim_table_stage.csv``, both
simulated as section Trim says, and searches all 8^6 code sets. Among sets
within 0.1 deg of the best residual, the one whose stage codes lie nearest 4
is chosen, because it keeps the stage's two paths at equal loss.

1. Power the die, then pull rst_n low and release it. Every code is now 4.
2. Measure the eight states (phase words 0 to 7) at 28 and 39 GHz and write
   one Touchstone file per state, ``die_s0.s2p`` to ``die_s7.s2p``, under
   the rules of the 2-bit procedure.
3. Run the solver:

   .. code-block:: text

      make trim DUT=die.s2p BITS=3

   It prints the six codes, the 18-bit scan word with its length and the
   predicted RMS phase error at 28 and 39 GHz. It stops naming the files
   when any of the eight is missing, and exits non-zero with "out of trim
   range" when a predicted residual exceeds 7 deg.
4. Load the word. Set scan_en high, present the word's bits on scan_in in
   the printed order, one per rising edge of scan_clk, eighteen edges in
   all, and set scan_en low. The first bit lands in trim5[2] and the last
   in trim0[0]. The set-up and hold times are those of the 2-bit macro.
5. Read the word back. Shift eighteen more edges with scan_en high and the
   same word on scan_in, sampling scan_out before each edge. You read the
   word as printed, and the register holds it again at the end.
6. Check the trimmed part. Measure S21 of the eight states again and hold
   the RMS phase error over the eight states to 7 deg.

For example, the die in ``tests/cases/touchstone/die3_unequal`` gives:

.. code-block:: text

    bank  code
       0     1
       1     6
       2     3
       3     5
       4     2
       5     7
   scan word (trim5[2] first): 111010101011110001 (18 bits)

The scan3 bench loads exactly this word into the whole 3-bit circuit, reads
every bit inside its bank and shifts it back out at scan_out.

The yield3 bench runs this procedure on 200 Verilog-A model dice of the
3-bit macro at each corner, drawn as at two bits. The SPDT's devices draw
local mismatch for their own finger sizes and a global MOS spread from
their own block runs under the kit's statistical corner, as the SP4T's do,
and each of the 38 coils takes its own +-3 %. ``make yield BITS=3`` runs it at tt (or
at ``CORNER``, with the seed ``YIELD_SEED``) and draws the histogram above
into ``build/yield3/CORNER/``. In the CI run every die at every corner
trimmed within 7 deg, the worst to 4.45 deg at ss_cold, and none ended out
of range.

Area at three bits
~~~~~~~~~~~~~~~~~~

The drawn core of the 3-bit macro adds two SPDTs, one bank of each size and
two stage gate drivers to the 2-bit core. The stage's lines are set by the
match, not by the floorplan, and take most of the added line area. The
figures come from the CI run of commit b744401 (``python3 -m cistap.area
--bits 3``), estimated as at two bits.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - How it was found
   * - sp4t, two placed
     - 2888
     - sign-off area figure, 1444 um2 each
   * - spdt, two placed
     - 2202
     - sign-off area figure, 1101 um2 each
   * - trim_bank, three placed
     - 20025
     - sign-off area figure, 6675 um2 each
   * - trim_bank_fine, three placed
     - 16236
     - sign-off area figure, 5412 um2 each
   * - gate_driver, four placed
     - 205
     - sign-off area figure, 51 um2 each
   * - gate_driver_stage, two placed
     - 206
     - sign-off area figure, 103 um2 each
   * - drawn core
     - 41761
     - sum of the above
   * - 38 coils
     - 376016
     - estimate
   * - network capacitors (30 cap_cmim)
     - 4065
     - estimate
   * - eight 150 um lines of the 2-bit path
     - 36000
     - estimate
   * - four 400 um lines of the stage
     - 48000
     - estimate
   * - 500 um interstage line
     - 15000
     - estimate
   * - 3-bit logic, routed core
     - 4834
     - core area of the stock flow's run
   * - macro, sum of footprints
     - 525675
     - sum of the above
