* CISTAP 3-bit macro

* The logic netlist is written by make logic from rtl/cistap3_ctrl.sv.
.include cistap3_rf.spice
.include ../build/logic/cistap3_ctrl.spice

.subckt cistap3 rf_in rf_out phase0 phase1 phase2 rst_n scan_clk scan_en scan_in scan_out vdd vss

* decoder and trim register
Xctrl phase0 phase1 phase2 rst_n scan_clk scan_en scan_in scan_out sel0 sel1 sel2 sel3 sel180_0 sel180_1
+ t0_0 t0_1 t0_2 t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 t3_0 t3_1 t3_2
+ t4_0 t4_1 t4_2 t5_0 t5_1 t5_2 vdd vss cistap3_ctrl

* RF path with drivers and banks
Xrf rf_in rf_out sel0 sel1 sel2 sel3 sel180_0 sel180_1
+ t0_0 t0_1 t0_2 t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 t3_0 t3_1 t3_2
+ t4_0 t4_1 t4_2 t5_0 t5_1 t5_2 vdd vss cistap3_rf

* estimated wire loads from the logic to the banks, 150 um at 0.1 fF/um,
* and 250 um more to the stage's banks
Xwt0_0 t0_0 vss cparasitic c=15f
Xwt0_1 t0_1 vss cparasitic c=15f
Xwt0_2 t0_2 vss cparasitic c=15f
Xwt1_0 t1_0 vss cparasitic c=15f
Xwt1_1 t1_1 vss cparasitic c=15f
Xwt1_2 t1_2 vss cparasitic c=15f
Xwt2_0 t2_0 vss cparasitic c=15f
Xwt2_1 t2_1 vss cparasitic c=15f
Xwt2_2 t2_2 vss cparasitic c=15f
Xwt3_0 t3_0 vss cparasitic c=15f
Xwt3_1 t3_1 vss cparasitic c=15f
Xwt3_2 t3_2 vss cparasitic c=15f
Xwt4_0 t4_0 vss cparasitic c=40f
Xwt4_1 t4_1 vss cparasitic c=40f
Xwt4_2 t4_2 vss cparasitic c=40f
Xwt5_0 t5_0 vss cparasitic c=40f
Xwt5_1 t5_1 vss cparasitic c=40f
Xwt5_2 t5_2 vss cparasitic c=40f

* stage select nets run 250 um further than the 2-bit's
Xws0 sel180_0 vss cparasitic c=25f
Xws1 sel180_1 vss cparasitic c=25f
.ends cistap3
