* CISTAP 180-degree stage

* The leaf cells spdt, trim_bank, trim_bank_fine and gate_driver_stage come
* from their netlists, and the coils, lines and tap wires from
* models/passives.spice, which the deck includes, as in cistap_rf.
.include spdt_matched.spice
.include apn180_p135.spice
.include apn180_ref.spice

.subckt stage180_rf rf_in rf_out sel0 sel1 t4_0 t4_1 t4_2 t5_0 t5_1 t5_2 vdd vss

* gate drivers, one per path, each driving both switches
* Each drive net runs about 1 mm past the lines to both SPDTs, so the stage
* takes the larger driver size.
Xdrv0 sel0 on0 off0 vdd vss gate_driver_stage
Xdrv1 sel1 on1 off1 vdd vss gate_driver_stage

* input and output switches, mirrored
Xsw_in rf_in a0 a1 on0 on1 off0 off1 vss spdt_matched
Xsw_out rf_out b0 b1 on0 on1 off0 off1 vss spdt_matched

* equal lines on both paths
* 400 um: the line length sets the phase at which the switches' and the
* networks' reflections meet. With 150 um and the match retuned, the worst
* S11 of the stage was -12.2 dB at ss_hot. 400 um holds it to -14.1 dB at
* the worst corner for 0.4 dB more loss.
Xline_in0 a0 n0i vss rf_line len=400
Xline_in1 a1 n1i vss rf_line len=400
Xline_out0 n0o b0 vss rf_line len=400
Xline_out1 n1o b1 vss rf_line len=400

* networks: path 0 for phase[2] low, path 1 for phase[2] high
Xapn0 n0i n0o tap0 vss apn180_p135
Xapn1 n1i n1o tap1 vss apn180_ref

* trim banks at their shunt capacitors, the fine size on the reference's Cb1
Xbank0 tap0 t4_0 t4_1 t4_2 vdd vss trim_bank
Xbank1 tap1 t5_0 t5_1 t5_2 vdd vss trim_bank_fine

* estimated wire loads of the drive nets, 1 mm of Metal2 at 0.1 fF/um,
* since each net runs from the drivers to both switches past the lines
Xwon0 on0 vss cparasitic c=100f
Xwon1 on1 vss cparasitic c=100f
Xwoff0 off0 vss cparasitic c=100f
Xwoff1 off1 vss cparasitic c=100f
.ends stage180_rf
