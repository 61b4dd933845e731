* CISTAP static supply current, RF off

.include ../build/xschem/sp4t.spice
.include ../build/xschem/trim_bank.spice
.include ../build/xschem/trim_bank_fine.spice
.include ../build/xschem/gate_driver.spice
.include ../models/passives.spice
.include ../circuits/cistap.spice

.param vdd=1.2

* supplies, reset, the digital inputs' buffers and the RF terminations
.include macro_inputs.inc

* scan loads: all zeros at 500 ns, all ones at 1240 ns, then the word that
* make trim prints for tests/cases/touchstone/die_unequal (codes 1, 6, 3, 5 of
* states 0 to 3) at 1980 ns, 101011110001 with trim3[2] first, so that the
* current is read with mixed bits too. Data changes while the clock is low;
* the clock rises 10 ns into each bit. Each window lasts 500 ns, because the
* tap nodes settle through their 100 kOhm bleeds with a time constant near
* 40 ns and the current is read after ten of them. The scan bench checks the
* word's order at the banks and at scan_out.
* The three clock bursts are pulse trains in series.
Vclk_zeros clk_src clk_ones PULSE(0 {vdd} 510n 0.1n 0.1n 4.9n 20n 12)
Vclk_ones clk_ones clk_word PULSE(0 {vdd} 1250n 0.1n 0.1n 4.9n 20n 12)
Vclk_word clk_word 0 PULSE(0 {vdd} 1990n 0.1n 0.1n 4.9n 20n 12)
Ven en_src 0 PWL(0n 0 495n 0 495.1n {vdd} 740n {vdd} 740.1n 0 1235n 0 1235.1n {vdd} 1480n {vdd}
+ 1480.1n 0 1975n 0 1975.1n {vdd} 2220n {vdd} 2220.1n 0)
Vdata data_src 0 PWL(0n 0 1240n 0 1240.1n {vdd} 2000n {vdd} 2000.1n 0 2020n 0 2020.1n {vdd}
+ 2040n {vdd} 2040.1n 0 2060n 0 2060.1n {vdd} 2140n {vdd} 2140.1n 0 2200n 0 2200.1n {vdd}
+ 2220n {vdd} 2220.1n 0)

Xdut rf_in rf_out phase0 phase1 rst_n scan_clk scan_en scan_in scan_out vdd 0 cistap

* reltol 1e-3, as in the walk: at tt the current read 0.05342 uA against
* 0.05348 uA at 1e-4, in 162 s of CPU against 222 s (one run each)
.options method=gear reltol=1e-3 klu
.tran 0.1n 2730n 0 0.5n

* mean supply current over the last 100 ns of each window, ending before the
* next scan enable edge or the end of the run
.meas tran current_reset avg i(Vdd) from=390n to=490n
.meas tran current_zeros avg i(Vdd) from=1130n to=1230n
.meas tran current_ones avg i(Vdd) from=1870n to=1970n
.meas tran current_word avg i(Vdd) from=2620n to=2720n
.meas tran supply_current_ua param='-1e6 * min(min(current_reset, current_zeros), min(current_ones, current_word))'
