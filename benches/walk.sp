* CISTAP walk through the phase states at 28 GHz, logic acting

.include ../build/xschem/sp4t.spice
.include ../build/xschem/trim_bank.spice
.include ../build/xschem/trim_bank_fine.spice
.include ../build/xschem/gate_driver.spice
.include ../models/passives.spice
.include ../circuits/cistap.spice

.param vdd=1.2
.param edge=100p
.param dwell=8n
.param start=5n
.param maxstep=1.8p

* supply up first, reset held low until it is
Vdd vdd 0 PWL(0 0 1n {vdd})
Vrst rst_src 0 PWL(0 0 2n 0 {2n + edge} {vdd})

* phase word 0 from reset, then dwells of 1 2 3 0
* State 0 is held only 3 ns past reset, since its reference phase is read at
* the end of the last dwell.
Vph0 ph0_src 0 PWL(0 0 {start} 0 {start + edge} {vdd} {start + dwell} {vdd}
+ {start + dwell + edge} 0 {start + 2 * dwell} 0 {start + 2 * dwell + edge} {vdd}
+ {start + 3 * dwell} {vdd} {start + 3 * dwell + edge} 0)
Vph1 ph1_src 0 PWL(0 0 {start + dwell} 0 {start + dwell + edge} {vdd}
+ {start + 3 * dwell} {vdd} {start + 3 * dwell + edge} 0)
Vlow low_src 0 0

* digital inputs through the kit's buffers, as the neighbouring logic drives them
Xbph0 phase0 ph0_src vdd 0 sg13g2_buf_2
Xbph1 phase1 ph1_src vdd 0 sg13g2_buf_2
Xbrst rst_n rst_src vdd 0 sg13g2_buf_2
Xbclk scan_clk low_src vdd 0 sg13g2_buf_2
Xben scan_en low_src vdd 0 sg13g2_buf_2
Xbin scan_in low_src vdd 0 sg13g2_buf_2

* 28 GHz from a 50 Ohm source into a 50 Ohm load, 0 dBm available
Vrf rf_src 0 SIN(0 0.632 28e9)
Rsource rf_src rf_in 50
Rload rf_out 0 50

Xdut rf_in rf_out phase0 phase1 rst_n scan_clk scan_en scan_in scan_out vdd 0 cistap
Xbout scan_load scan_out vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-3 klu
* 1.8 ps is 20 steps a carrier period, as in walk3. Against 1.2 ps and 12 ns
* dwells at tt on the extracted core, 1.8 ps and 8 ns moved the state errors
* by at most 0.16 deg, the settling of every edge by at most 0.02 ns and the
* output level by 5 %. With 8 ns dwells, 1.8 ps took 400 s of CPU where
* 1.2 ps took 590 s beside it; 1.2 ps with 12 ns dwells had taken 702 s. The
* dwell alone moved no error by more than 0.011 deg and no settling time by
* more than 0.001 ns. A state still moving at the end of its dwell reads as
* never settled and fails.
* The step is held there, not by reltol. A 2.4 ps step moved state 2 by
* 0.6 deg and one settle time by 0.26 ns at tt.
.tran 1p {start + 4 * dwell} 0 {maxstep}

* trim bits read back after reset and at the end
.meas tran reset_t0_0 find v(xdut.t0_0) at={start - 0.1n}
.meas tran final_t0_0 find v(xdut.t0_0) at={start + 4 * dwell - 0.1n}
.meas tran reset_t0_1 find v(xdut.t0_1) at={start - 0.1n}
.meas tran final_t0_1 find v(xdut.t0_1) at={start + 4 * dwell - 0.1n}
.meas tran reset_t0_2 find v(xdut.t0_2) at={start - 0.1n}
.meas tran final_t0_2 find v(xdut.t0_2) at={start + 4 * dwell - 0.1n}
.meas tran reset_t1_0 find v(xdut.t1_0) at={start - 0.1n}
.meas tran final_t1_0 find v(xdut.t1_0) at={start + 4 * dwell - 0.1n}
.meas tran reset_t1_1 find v(xdut.t1_1) at={start - 0.1n}
.meas tran final_t1_1 find v(xdut.t1_1) at={start + 4 * dwell - 0.1n}
.meas tran reset_t1_2 find v(xdut.t1_2) at={start - 0.1n}
.meas tran final_t1_2 find v(xdut.t1_2) at={start + 4 * dwell - 0.1n}
.meas tran reset_t2_0 find v(xdut.t2_0) at={start - 0.1n}
.meas tran final_t2_0 find v(xdut.t2_0) at={start + 4 * dwell - 0.1n}
.meas tran reset_t2_1 find v(xdut.t2_1) at={start - 0.1n}
.meas tran final_t2_1 find v(xdut.t2_1) at={start + 4 * dwell - 0.1n}
.meas tran reset_t2_2 find v(xdut.t2_2) at={start - 0.1n}
.meas tran final_t2_2 find v(xdut.t2_2) at={start + 4 * dwell - 0.1n}
.meas tran reset_t3_0 find v(xdut.t3_0) at={start - 0.1n}
.meas tran final_t3_0 find v(xdut.t3_0) at={start + 4 * dwell - 0.1n}
.meas tran reset_t3_1 find v(xdut.t3_1) at={start - 0.1n}
.meas tran final_t3_1 find v(xdut.t3_1) at={start + 4 * dwell - 0.1n}
.meas tran reset_t3_2 find v(xdut.t3_2) at={start - 0.1n}
.meas tran final_t3_2 find v(xdut.t3_2) at={start + 4 * dwell - 0.1n}

.control
save v(rf_out) v(phase0) v(phase1) v(xdut.t0_0) v(xdut.t0_1) v(xdut.t0_2) v(xdut.t1_0) v(xdut.t1_1)
+ v(xdut.t1_2) v(xdut.t2_0) v(xdut.t2_1) v(xdut.t2_2) v(xdut.t3_0) v(xdut.t3_1) v(xdut.t3_2)
run
wrdata walk_rf.txt v(rf_out) v(phase0) v(phase1)
* quit here, or batch mode runs the .tran line a second time
quit
.endc
