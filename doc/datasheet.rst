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

Every figure below comes from the CI run of commit 75be05a on a clean clone
(``signoff run signoff/cistap.toml``), in which the trim solver's table was
simulated on the extracted cells. Corner figures are the worst, typical
(tt) and best over the five sign-off corners: tt (1.2 V, 27 C), ss_hot and
ss_cold (1.08 V, 85 and -40 C, slow passives) and ff_hot and ff_cold
(1.32 V, 85 and -40 C, fast passives). The SP4Ts and the four banks are
simulated as extracted from their layout, and the gate drivers and logic
from their schematic and synthesised netlists, with the networks, coils and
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
     - 2.91
     - deg
     - extracted core
   * - Phase error before trim, 8 mismatch samples at tt
     - 22.5
     - 3.29
     - 
     - 2.88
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
     - -10.80
     - -12.80
     - -12.80
     - dB
     - extracted core
   * - S22, codes 0, 4 and 7
     - -8
     - -10.83
     - -12.44
     - -12.44
     - dB
     - extracted core
   * - RMS phase error after trim, 24.25 to 29.5 and 37 to 43.5 GHz
     - 7
     - 1.55
     - 1.41
     - 0.99
     - deg
     - extracted core
   * - RMS phase error after trim, 8 mismatch samples at tt
     - 7
     - 1.42
     - 
     - 1.06
     - deg
     - extracted core
   * - Phase error after trim, 16 to 48 GHz (stretch)
     - 22.5
     - 14.33
     - 9.00
     - 4.45
     - deg
     - extracted core
   * - Phase error at 28 GHz, whole circuit with the logic acting
     - 22.5
     - 1.85
     - 0.82
     - 0.68
     - deg
     - extracted core
   * - Settling within 2 deg after a phase-word edge
     - 10
     - 1.78
     - 0.95
     - 0.65
     - ns
     - extracted core
   * - Static supply current, tt and 27 C
     - 1
     - 0.054
     - 0.054
     - 
     - uA
     - extracted core
   * - Largest trim step between neighbouring codes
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
     - 4.95
     - deg
     - extracted core
   * - SP4T return loss alone, port and on throw
     - -14
     - -14.46
     - -15.62
     - -15.62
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
     - 3.03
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
1.78 ns after the word's edge at the worst corner.

Trim
----

Each network's bank has eight codes. Code 4 is the reset value, and synthesis
absorbed each bank at code 4, so an untrimmed die already meets the phase
error row. Trim takes out what process and assembly leave. You need a
measurement of S21 of the four states at 28 and 39 GHz on each die, and
the project's ``make trim``, which uses the committed sensitivity table
``cistap/trim_table.csv``.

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
