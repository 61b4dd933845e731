* CISTAP RF path

* The leaf cells sp4t, trim_bank, trim_bank_fine and gate_driver come from
* their xschem netlists, which the deck includes, so that sign-off can put its
* own in. The deck also includes models/passives.spice, and only once,
* because the 3-bit path holds this file beside stage180_rf.
.include sp4t_matched.spice
.include apn_p90.spice
.include apn_p45.spice
.include apn_0.spice
.include apn_m45.spice

.subckt cistap_rf rf_in rf_out sel0 sel1 sel2 sel3
+ t0_0 t0_1 t0_2 t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 t3_0 t3_1 t3_2 vdd vss

* gate drivers, one per path, each driving both switches
Xdrv0 sel0 on0 off0 vdd vss gate_driver
Xdrv1 sel1 on1 off1 vdd vss gate_driver
Xdrv2 sel2 on2 off2 vdd vss gate_driver
Xdrv3 sel3 on3 off3 vdd vss gate_driver

* input and output switches, mirrored
Xsw_in rf_in a0 a1 a2 a3 on0 on1 on2 on3 off0 off1 off2 off3 vss sp4t_matched
Xsw_out rf_out b0 b1 b2 b3 on0 on1 on2 on3 off0 off1 off2 off3 vss sp4t_matched

* equal lines on every path, so the paths differ only by their networks
Xline_in0 a0 n0i vss rf_line len=150
Xline_in1 a1 n1i vss rf_line len=150
Xline_in2 a2 n2i vss rf_line len=150
Xline_in3 a3 n3i vss rf_line len=150
Xline_out0 n0o b0 vss rf_line len=150
Xline_out1 n1o b1 vss rf_line len=150
Xline_out2 n2o b2 vss rf_line len=150
Xline_out3 n3o b3 vss rf_line len=150

* networks, phase states 0 to 3
Xapn0 n0i n0o tap0 vss apn_p90
Xapn1 n1i n1o tap1 vss apn_p45
Xapn2 n2i n2o tap2 vss apn_0
Xapn3 n3i n3o tap3 vss apn_m45

* trim banks at their shunt capacitors, the fine size on the Cb1 taps
Xbank0 tap0 t0_0 t0_1 t0_2 vdd vss trim_bank
Xbank1 tap1 t1_0 t1_1 t1_2 vdd vss trim_bank
Xbank2 tap2 t2_0 t2_1 t2_2 vdd vss trim_bank_fine
Xbank3 tap3 t3_0 t3_1 t3_2 vdd vss trim_bank_fine

* estimated wire loads of the drive nets, 60 um of Metal2 at 0.1 fF/um
Xwon0 on0 vss cparasitic c=6f
Xwon1 on1 vss cparasitic c=6f
Xwon2 on2 vss cparasitic c=6f
Xwon3 on3 vss cparasitic c=6f
Xwoff0 off0 vss cparasitic c=6f
Xwoff1 off1 vss cparasitic c=6f
Xwoff2 off2 vss cparasitic c=6f
Xwoff3 off3 vss cparasitic c=6f
.ends cistap_rf
