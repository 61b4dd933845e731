* CISTAP 3-bit static supply current, RF off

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

* scan loads of 18 bits: all zeros at 500 ns, all ones at 1360 ns, then the
* word that make trim BITS=3 prints for tests/cases/touchstone/die3_unequal
* (codes 1, 6, 3, 5, 2, 7 of banks 0 to 5) at 2220 ns, 111010101011110001 with
* trim5[2] first, so that the current is read with mixed bits too. Data
* changes while the clock is low, and the clock rises 10 ns into each bit. Each
* load is followed by a 500 ns window, because the tap nodes settle through
* their 100 kOhm bleeds with a time constant near 40 ns and the current is read
* after ten of them. The scan3 bench checks the word's order.
* The three clock bursts are pulse trains in series.
Vclk_zeros clk_src clk_ones PULSE(0 {vdd} 510n 0.1n 0.1n 4.9n 20n 18)
Vclk_ones clk_ones clk_word PULSE(0 {vdd} 1370n 0.1n 0.1n 4.9n 20n 18)
Vclk_word clk_word 0 PULSE(0 {vdd} 2230n 0.1n 0.1n 4.9n 20n 18)
Ven en_src 0 PWL(0n 0 495n 0 495.1n {vdd} 860n {vdd} 860.1n 0 1355n 0 1355.1n {vdd}
+ 1720n {vdd} 1720.1n 0 2215n 0 2215.1n {vdd} 2580n {vdd} 2580.1n 0)
Vdata data_src 0 PWL(0n 0 1360n 0 1360.1n {vdd} 2280n {vdd} 2280.1n 0 2300n 0 2300.1n {vdd}
+ 2320n {vdd} 2320.1n 0 2340n 0 2340.1n {vdd} 2360n {vdd} 2360.1n 0 2380n 0 2380.1n {vdd}
+ 2400n {vdd} 2400.1n 0 2420n 0 2420.1n {vdd} 2500n {vdd} 2500.1n 0 2560n 0 2560.1n {vdd}
+ 2580n {vdd} 2580.1n 0)

* phase[2] through the kit's buffer, as phase[1:0] in macro_inputs.inc
Xbph2 phase2 ph_src vdrive 0 sg13g2_buf_2

Xdut rf_in rf_out phase0 phase1 phase2 rst_n scan_clk scan_en scan_in scan_out vdd 0 cistap3

* reltol 1e-3, as in walk3: at tt the current read 0.08312 uA against
* 0.08322 uA at 1e-4, in 351 s of CPU against 534 s (one run each)
.options method=gear reltol=1e-3 klu
.tran 0.1n 3080n 0 0.5n

* mean supply current over the last 100 ns of each window, ending before the
* next scan enable edge or the end of the run
.meas tran current_reset avg i(Vdd) from=390n to=490n
.meas tran current_zeros avg i(Vdd) from=1250n to=1350n
.meas tran current_ones avg i(Vdd) from=2110n to=2210n
.meas tran current_word avg i(Vdd) from=2970n to=3070n
.meas tran supply_current_ua param='-1e6 * min(min(current_reset, current_zeros), min(current_ones, current_word))'
