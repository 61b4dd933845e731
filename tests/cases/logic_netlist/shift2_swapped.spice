* Deliberate test bug: CLK and D of X_6_ are swapped, as a writer that took
* the Liberty pin order instead of the kit's cell SPICE would leave them.
* The pin-order check of the logic netlist must reject this file.

.subckt shift2 d en clk rst_n q0 q1 vdd vss
X_3_ _0_ q0 d en vdd vss sg13g2_mux2_1
X_4_ _1_ en q0 vdd vss sg13g2_nor2b_1
X_5_ q1 _2_ en _1_ vdd vss sg13g2_a21oi_1
X_6_ q0 _0_ clk rst_n vdd vss sg13g2_dfrbpq_1
X_7_ _2_ clk q1 rst_n vdd vss sg13g2_dfrbpq_1
.ends shift2
