* CISTAP 3-bit trim word order: the solver's 18-bit word loaded through the
* scan chain, read at every bank's own inverters, then shifted back out

.include ../build/xschem/sp4t.spice
.include ../build/xschem/trim_bank.spice
.include ../build/xschem/trim_bank_fine.spice
.include ../build/xschem/gate_driver.spice
.include ../build/xschem/gate_driver_stage.spice
.include ../build/xschem/spdt.spice
.include ../models/passives.spice
.include ../circuits/cistap3.spice

.param vdd=1.2

* supplies, reset, the digital inputs' buffers and the RF terminations
.include macro_inputs.inc

* The word that make trim BITS=3 prints for tests/cases/touchstone/die3_unequal
* (codes 1, 6, 3, 5, 2, 7 of banks 0 to 5), 111010101011110001 with trim5[2]
* first, is loaded from 15 ns. Data changes while the clock is low, every
* 20 ns from 20 ns; the clock rises 10 ns into each bit. The banks are read
* at 415 ns, 35 ns after the load, against half the supply: at tt every
* level then stands within 28 mV of its rail. From 420 ns eighteen more clocks
* shift the word back out at scan_out, with scan_in low. The two clock bursts
* are two pulse trains in series.
Vclk_load clk_src clk_mid PULSE(0 {vdd} 30n 0.1n 0.1n 4.9n 20n 18)
Vclk_read clk_mid 0 PULSE(0 {vdd} 440n 0.1n 0.1n 4.9n 20n 18)
Ven en_src 0 PWL(0n 0 15n 0 15.1n {vdd} 380n {vdd} 380.1n 0 420n 0 420.1n {vdd} 785n {vdd} 785.1n 0)
Vdata data_src 0 PWL(0n 0 20n 0 20.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 120n {vdd}
+ 120.1n 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0 180n 0 180.1n {vdd} 200n {vdd} 200.1n 0
+ 220n 0 220.1n {vdd} 300n {vdd} 300.1n 0 360n 0 360.1n {vdd} 380n {vdd} 380.1n 0)

* phase[2] through the kit's buffer, as phase[1:0] in macro_inputs.inc
Xbph2 phase2 ph_src vdrive 0 sg13g2_buf_2

Xdut rf_in rf_out phase0 phase1 phase2 rst_n scan_clk scan_en scan_in scan_out vdd 0 cistap3

* reltol 1e-3, as in the scan bench: at tt the 30 levels that the summary of
* a run at 1e-4 prints agree within 0.12 mV, that summary's rounding
.options method=gear reltol=1e-3 klu
.tran 0.1n 790n 0 0.5n

* every bit at its bank's own inverters after the load, as the complement
* that drives the unit bleeds (b0_n, b1_n, b2_n). Banks 0 to 3 sit in the
* 2-bit path and banks 4 and 5 in the stage.
.meas tran bank0_b0_n find v(xdut.xrf.xfine.xbank0.b0_n) at=415n
.meas tran bank0_b1_n find v(xdut.xrf.xfine.xbank0.b1_n) at=415n
.meas tran bank0_b2_n find v(xdut.xrf.xfine.xbank0.b2_n) at=415n
.meas tran bank1_b0_n find v(xdut.xrf.xfine.xbank1.b0_n) at=415n
.meas tran bank1_b1_n find v(xdut.xrf.xfine.xbank1.b1_n) at=415n
.meas tran bank1_b2_n find v(xdut.xrf.xfine.xbank1.b2_n) at=415n
.meas tran bank2_b0_n find v(xdut.xrf.xfine.xbank2.b0_n) at=415n
.meas tran bank2_b1_n find v(xdut.xrf.xfine.xbank2.b1_n) at=415n
.meas tran bank2_b2_n find v(xdut.xrf.xfine.xbank2.b2_n) at=415n
.meas tran bank3_b0_n find v(xdut.xrf.xfine.xbank3.b0_n) at=415n
.meas tran bank3_b1_n find v(xdut.xrf.xfine.xbank3.b1_n) at=415n
.meas tran bank3_b2_n find v(xdut.xrf.xfine.xbank3.b2_n) at=415n
.meas tran bank4_b0_n find v(xdut.xrf.xstage.xbank0.b0_n) at=415n
.meas tran bank4_b1_n find v(xdut.xrf.xstage.xbank0.b1_n) at=415n
.meas tran bank4_b2_n find v(xdut.xrf.xstage.xbank0.b2_n) at=415n
.meas tran bank5_b0_n find v(xdut.xrf.xstage.xbank1.b0_n) at=415n
.meas tran bank5_b1_n find v(xdut.xrf.xstage.xbank1.b1_n) at=415n
.meas tran bank5_b2_n find v(xdut.xrf.xstage.xbank1.b2_n) at=415n

* the word shifted back out, sampled 1 ns before each rising clock edge
.meas tran scan_out_01 find v(scan_out) at=439n
.meas tran scan_out_02 find v(scan_out) at=459n
.meas tran scan_out_03 find v(scan_out) at=479n
.meas tran scan_out_04 find v(scan_out) at=499n
.meas tran scan_out_05 find v(scan_out) at=519n
.meas tran scan_out_06 find v(scan_out) at=539n
.meas tran scan_out_07 find v(scan_out) at=559n
.meas tran scan_out_08 find v(scan_out) at=579n
.meas tran scan_out_09 find v(scan_out) at=599n
.meas tran scan_out_10 find v(scan_out) at=619n
.meas tran scan_out_11 find v(scan_out) at=639n
.meas tran scan_out_12 find v(scan_out) at=659n
.meas tran scan_out_13 find v(scan_out) at=679n
.meas tran scan_out_14 find v(scan_out) at=699n
.meas tran scan_out_15 find v(scan_out) at=719n
.meas tran scan_out_16 find v(scan_out) at=739n
.meas tran scan_out_17 find v(scan_out) at=759n
.meas tran scan_out_18 find v(scan_out) at=779n
