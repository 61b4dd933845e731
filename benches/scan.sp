* CISTAP trim word order: the solver's word loaded through the scan chain,
* read at every bank's own inverters, then shifted back out at scan_out

.include ../build/xschem/sp4t.spice
.include ../build/xschem/trim_bank.spice
.include ../build/xschem/trim_bank_fine.spice
.include ../build/xschem/gate_driver.spice
.include ../models/passives.spice
.include ../circuits/cistap.spice

.param vdd=1.2

* supplies, reset, the digital inputs' buffers and the RF terminations
.include macro_inputs.inc

* The word that make trim prints for tests/cases/touchstone/die_unequal
* (codes 1, 6, 3, 5 of banks 0 to 3), 101011110001 with trim3[2] first, is
* loaded from 15 ns. Data changes while the clock is low, every 20 ns from
* 20 ns; the clock rises 10 ns into each bit. The banks are read at 295 ns,
* 35 ns after the load, against half the supply: at tt every level then
* stands within 13 mV of its rail (the inverters still charge the unit
* bleeds), where the word's order, not the settling, is judged. From 300 ns
* twelve more clocks shift the word back out at scan_out, with scan_in low.
* The two clock bursts are two pulse trains in series.
Vclk_load clk_src clk_mid PULSE(0 {vdd} 30n 0.1n 0.1n 4.9n 20n 12)
Vclk_read clk_mid 0 PULSE(0 {vdd} 320n 0.1n 0.1n 4.9n 20n 12)
Ven en_src 0 PWL(0n 0 15n 0 15.1n {vdd} 260n {vdd} 260.1n 0 300n 0 300.1n {vdd} 545n {vdd} 545.1n 0)
Vdata data_src 0 PWL(0n 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd}
+ 80.1n 0 100n 0 100.1n {vdd} 180n {vdd} 180.1n 0 240n 0 240.1n {vdd} 260n {vdd} 260.1n 0)

Xdut rf_in rf_out phase0 phase1 rst_n scan_clk scan_en scan_in scan_out vdd 0 cistap

* reltol 1e-3: the bits are read against half the supply, and at tt every
* level read within 15 uV of its value at 1e-4, in 72 s of analysis
* against 135 s
.options method=gear reltol=1e-3 klu
.tran 0.1n 550n 0 0.5n

* every bit at its bank's own inverters after the load, as the complement
* that drives the unit bleeds (b0_n, b1_n, b2_n)
.meas tran bank0_b0_n find v(xdut.xrf.xbank0.b0_n) at=295n
.meas tran bank0_b1_n find v(xdut.xrf.xbank0.b1_n) at=295n
.meas tran bank0_b2_n find v(xdut.xrf.xbank0.b2_n) at=295n
.meas tran bank1_b0_n find v(xdut.xrf.xbank1.b0_n) at=295n
.meas tran bank1_b1_n find v(xdut.xrf.xbank1.b1_n) at=295n
.meas tran bank1_b2_n find v(xdut.xrf.xbank1.b2_n) at=295n
.meas tran bank2_b0_n find v(xdut.xrf.xbank2.b0_n) at=295n
.meas tran bank2_b1_n find v(xdut.xrf.xbank2.b1_n) at=295n
.meas tran bank2_b2_n find v(xdut.xrf.xbank2.b2_n) at=295n
.meas tran bank3_b0_n find v(xdut.xrf.xbank3.b0_n) at=295n
.meas tran bank3_b1_n find v(xdut.xrf.xbank3.b1_n) at=295n
.meas tran bank3_b2_n find v(xdut.xrf.xbank3.b2_n) at=295n

* the word shifted back out, sampled 1 ns before each rising clock edge
.meas tran scan_out_01 find v(scan_out) at=319n
.meas tran scan_out_02 find v(scan_out) at=339n
.meas tran scan_out_03 find v(scan_out) at=359n
.meas tran scan_out_04 find v(scan_out) at=379n
.meas tran scan_out_05 find v(scan_out) at=399n
.meas tran scan_out_06 find v(scan_out) at=419n
.meas tran scan_out_07 find v(scan_out) at=439n
.meas tran scan_out_08 find v(scan_out) at=459n
.meas tran scan_out_09 find v(scan_out) at=479n
.meas tran scan_out_10 find v(scan_out) at=499n
.meas tran scan_out_11 find v(scan_out) at=519n
.meas tran scan_out_12 find v(scan_out) at=539n
