* CISTAP 3-bit walk through states 0, 4 and 3 at 28 GHz, logic acting

.include ../build/xschem/sp4t.spice
.include ../build/xschem/trim_bank.spice
.include ../build/xschem/trim_bank_fine.spice
.include ../build/xschem/gate_driver.spice
.include ../build/xschem/gate_driver_stage.spice
.include ../build/xschem/spdt.spice
.include ../models/passives.spice
.include ../circuits/cistap3.spice

.param vdd=1.2
.param edge=100p
.param dwell=8n
.param first=14n
.param maxstep=1.8p

* supply up first, reset held low until it is
Vdd vdd 0 PWL(0 0 1n {vdd})
Vrst rst_src 0 PWL(0 0 2n 0 {2n + edge} {vdd})

* phase word 0 from reset, then 4 (phase[2] alone) and 3 (all three bits)
* State 0's reference is read at the end of its own dwell, which runs about
* 12 ns from reset. A return to 0 would cost a third dwell for an edge of
* phase[1:0] alone, which the 2-bit walk runs at every corner.
Vph0 ph0_src 0 PWL(0 0 {first + dwell} 0 {first + dwell + edge} {vdd})
Vph1 ph1_src 0 PWL(0 0 {first + dwell} 0 {first + dwell + edge} {vdd})
Vph2 ph2_src 0 PWL(0 0 {first} 0 {first + edge} {vdd} {first + dwell} {vdd} {first + dwell + edge} 0)
Vlow low_src 0 0

* digital inputs through the kit's buffers, as the neighbouring logic drives them
Xbph0 phase0 ph0_src vdd 0 sg13g2_buf_2
Xbph1 phase1 ph1_src vdd 0 sg13g2_buf_2
Xbph2 phase2 ph2_src vdd 0 sg13g2_buf_2
Xbrst rst_n rst_src vdd 0 sg13g2_buf_2
Xbclk scan_clk low_src vdd 0 sg13g2_buf_2
Xben scan_en low_src vdd 0 sg13g2_buf_2
Xbin scan_in low_src vdd 0 sg13g2_buf_2

* 28 GHz from a 50 Ohm source into a 50 Ohm load, 0 dBm available
Vrf rf_src 0 SIN(0 0.632 28e9)
Rsource rf_src rf_in 50
Rload rf_out 0 50

Xdut rf_in rf_out phase0 phase1 phase2 rst_n scan_clk scan_en scan_in scan_out vdd 0 cistap3
Xbout scan_load scan_out vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-3 klu
* 1.8 ps is 20 steps a carrier period. Against 1.2 ps at tt, Gear integration
* then delayed the carrier by 17 deg and damped it by 1 dB in every state
* alike, moved the state errors by 0.22 deg and the settling by 0.02 ns, and
* took 10.3 CPU minutes instead of 15.4. With the 500 um interstage line an
* 8 ns dwell against 12 ns at tt moved the state errors by at most 0.01 deg
* and neither settling time, and took 394 s of CPU instead of 482. A state
* still moving at the end of its dwell reads as never settled and fails.
.tran 1p {first + 2 * dwell} 0 {maxstep}

* trim bits read back after reset and at the end
.meas tran reset_t0_0 find v(xdut.t0_0) at={first - 0.1n}
.meas tran final_t0_0 find v(xdut.t0_0) at={first + 2 * dwell - 0.1n}
.meas tran reset_t0_1 find v(xdut.t0_1) at={first - 0.1n}
.meas tran final_t0_1 find v(xdut.t0_1) at={first + 2 * dwell - 0.1n}
.meas tran reset_t0_2 find v(xdut.t0_2) at={first - 0.1n}
.meas tran final_t0_2 find v(xdut.t0_2) at={first + 2 * dwell - 0.1n}
.meas tran reset_t1_0 find v(xdut.t1_0) at={first - 0.1n}
.meas tran final_t1_0 find v(xdut.t1_0) at={first + 2 * dwell - 0.1n}
.meas tran reset_t1_1 find v(xdut.t1_1) at={first - 0.1n}
.meas tran final_t1_1 find v(xdut.t1_1) at={first + 2 * dwell - 0.1n}
.meas tran reset_t1_2 find v(xdut.t1_2) at={first - 0.1n}
.meas tran final_t1_2 find v(xdut.t1_2) at={first + 2 * dwell - 0.1n}
.meas tran reset_t2_0 find v(xdut.t2_0) at={first - 0.1n}
.meas tran final_t2_0 find v(xdut.t2_0) at={first + 2 * dwell - 0.1n}
.meas tran reset_t2_1 find v(xdut.t2_1) at={first - 0.1n}
.meas tran final_t2_1 find v(xdut.t2_1) at={first + 2 * dwell - 0.1n}
.meas tran reset_t2_2 find v(xdut.t2_2) at={first - 0.1n}
.meas tran final_t2_2 find v(xdut.t2_2) at={first + 2 * dwell - 0.1n}
.meas tran reset_t3_0 find v(xdut.t3_0) at={first - 0.1n}
.meas tran final_t3_0 find v(xdut.t3_0) at={first + 2 * dwell - 0.1n}
.meas tran reset_t3_1 find v(xdut.t3_1) at={first - 0.1n}
.meas tran final_t3_1 find v(xdut.t3_1) at={first + 2 * dwell - 0.1n}
.meas tran reset_t3_2 find v(xdut.t3_2) at={first - 0.1n}
.meas tran final_t3_2 find v(xdut.t3_2) at={first + 2 * dwell - 0.1n}
.meas tran reset_t4_0 find v(xdut.t4_0) at={first - 0.1n}
.meas tran final_t4_0 find v(xdut.t4_0) at={first + 2 * dwell - 0.1n}
.meas tran reset_t4_1 find v(xdut.t4_1) at={first - 0.1n}
.meas tran final_t4_1 find v(xdut.t4_1) at={first + 2 * dwell - 0.1n}
.meas tran reset_t4_2 find v(xdut.t4_2) at={first - 0.1n}
.meas tran final_t4_2 find v(xdut.t4_2) at={first + 2 * dwell - 0.1n}
.meas tran reset_t5_0 find v(xdut.t5_0) at={first - 0.1n}
.meas tran final_t5_0 find v(xdut.t5_0) at={first + 2 * dwell - 0.1n}
.meas tran reset_t5_1 find v(xdut.t5_1) at={first - 0.1n}
.meas tran final_t5_1 find v(xdut.t5_1) at={first + 2 * dwell - 0.1n}
.meas tran reset_t5_2 find v(xdut.t5_2) at={first - 0.1n}
.meas tran final_t5_2 find v(xdut.t5_2) at={first + 2 * dwell - 0.1n}

.control
save v(rf_out) v(phase0) v(phase1) v(phase2)
+ v(xdut.t0_0) v(xdut.t0_1) v(xdut.t0_2) v(xdut.t1_0) v(xdut.t1_1) v(xdut.t1_2) v(xdut.t2_0) v(xdut.t2_1)
+ v(xdut.t2_2) v(xdut.t3_0) v(xdut.t3_1) v(xdut.t3_2) v(xdut.t4_0) v(xdut.t4_1) v(xdut.t4_2) v(xdut.t5_0)
+ v(xdut.t5_1) v(xdut.t5_2)
run
wrdata walk_rf.txt v(rf_out) v(phase0) v(phase1) v(phase2)
* quit here, or batch mode runs the .tran line a second time
quit
.endc
