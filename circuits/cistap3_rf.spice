* CISTAP 3-bit RF path

* The 2-bit path sets states 0 to 3 and the 180-degree stage adds 180 deg for
* phase[2]. The leaf cells come from their own netlists, as in cistap_rf.
.include cistap_rf.spice
.include stage180_rf.spice

.subckt cistap3_rf rf_in rf_out sel0 sel1 sel2 sel3 sel180_0 sel180_1
+ t0_0 t0_1 t0_2 t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 t3_0 t3_1 t3_2
+ t4_0 t4_1 t4_2 t5_0 t5_1 t5_2 vdd vss

* 2-bit path, states 0 to 3
Xfine rf_in mid_a sel0 sel1 sel2 sel3
+ t0_0 t0_1 t0_2 t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 t3_0 t3_1 t3_2 vdd vss cistap_rf

* interstage line
* 500 um sets the phase at which the 2-bit path's and the stage's
* reflections meet. At ss_hot 250 um gave S11 -9.97 dB on the cascade, 400 um
* -10.22 dB and 550 um -10.49 dB, each 100 um costing about 0.05 dB of loss.
Xline_mid mid_a mid_b vss rf_line len=500

* 180-degree stage, path 0 (+135 deg) for phase[2] low
Xstage mid_b rf_out sel180_0 sel180_1 t4_0 t4_1 t4_2 t5_0 t5_1 t5_2 vdd vss stage180_rf
.ends cistap3_rf
