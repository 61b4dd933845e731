* CISTAP static supply current, RF off

.include ../build/xschem/sp4t.spice
.include ../build/xschem/trim_bank.spice
.include ../build/xschem/trim_bank_fine.spice
.include ../build/xschem/gate_driver.spice
.include ../circuits/cistap.spice

.param vdd=1.2

* macro supply, with reset held low until it is up
Vdd vdd 0 PWL(0 0 1n {vdd})
Vdrive vdrive 0 PWL(0 0 1n {vdd})
Vrst rst_src 0 PWL(0 0 5n 0 5.1n {vdd})
Vphase ph_src 0 0

* scan loads: all zeros at 1000 ns, all ones at 2240 ns, then the word that
* make trim prints for tests/cases/touchstone/die_unequal (codes 1, 6, 3, 5 of
* states 0 to 3) at 3480 ns, 101011110001 with trim3[2] first. Data changes
* while the clock is low; the clock rises 10 ns into each bit. Each window
* lasts 1 us, because the tap nodes settle through their 100 kOhm bleeds with
* a time constant near 40 ns. From 4725 ns twelve more clocks shift the word
* back out at scan_out, with scan_in low.
Vclk clk_src 0 PWL(0n 0 1010n 0 1010.1n {vdd} 1015n {vdd} 1015.1n 0 1030n 0 1030.1n {vdd}
+ 1035n {vdd} 1035.1n 0 1050n 0 1050.1n {vdd} 1055n {vdd} 1055.1n 0 1070n 0 1070.1n {vdd}
+ 1075n {vdd} 1075.1n 0 1090n 0 1090.1n {vdd} 1095n {vdd} 1095.1n 0 1110n 0 1110.1n {vdd}
+ 1115n {vdd} 1115.1n 0 1130n 0 1130.1n {vdd} 1135n {vdd} 1135.1n 0 1150n 0 1150.1n {vdd}
+ 1155n {vdd} 1155.1n 0 1170n 0 1170.1n {vdd} 1175n {vdd} 1175.1n 0 1190n 0 1190.1n {vdd}
+ 1195n {vdd} 1195.1n 0 1210n 0 1210.1n {vdd} 1215n {vdd} 1215.1n 0 1230n 0 1230.1n {vdd}
+ 1235n {vdd} 1235.1n 0 2250n 0 2250.1n {vdd} 2255n {vdd} 2255.1n 0 2270n 0 2270.1n {vdd}
+ 2275n {vdd} 2275.1n 0 2290n 0 2290.1n {vdd} 2295n {vdd} 2295.1n 0 2310n 0 2310.1n {vdd}
+ 2315n {vdd} 2315.1n 0 2330n 0 2330.1n {vdd} 2335n {vdd} 2335.1n 0 2350n 0 2350.1n {vdd}
+ 2355n {vdd} 2355.1n 0 2370n 0 2370.1n {vdd} 2375n {vdd} 2375.1n 0 2390n 0 2390.1n {vdd}
+ 2395n {vdd} 2395.1n 0 2410n 0 2410.1n {vdd} 2415n {vdd} 2415.1n 0 2430n 0 2430.1n {vdd}
+ 2435n {vdd} 2435.1n 0 2450n 0 2450.1n {vdd} 2455n {vdd} 2455.1n 0 2470n 0 2470.1n {vdd}
+ 2475n {vdd} 2475.1n 0 3490n 0 3490.1n {vdd} 3495n {vdd} 3495.1n 0 3510n 0 3510.1n {vdd}
+ 3515n {vdd} 3515.1n 0 3530n 0 3530.1n {vdd} 3535n {vdd} 3535.1n 0 3550n 0 3550.1n {vdd}
+ 3555n {vdd} 3555.1n 0 3570n 0 3570.1n {vdd} 3575n {vdd} 3575.1n 0 3590n 0 3590.1n {vdd}
+ 3595n {vdd} 3595.1n 0 3610n 0 3610.1n {vdd} 3615n {vdd} 3615.1n 0 3630n 0 3630.1n {vdd}
+ 3635n {vdd} 3635.1n 0 3650n 0 3650.1n {vdd} 3655n {vdd} 3655.1n 0 3670n 0 3670.1n {vdd}
+ 3675n {vdd} 3675.1n 0 3690n 0 3690.1n {vdd} 3695n {vdd} 3695.1n 0 3710n 0 3710.1n {vdd}
+ 3715n {vdd} 3715.1n 0
+ 4740n 0 4740.1n {vdd} 4745n {vdd} 4745.1n 0 4760n 0 4760.1n {vdd} 4765n {vdd} 4765.1n 0
+ 4780n 0 4780.1n {vdd} 4785n {vdd} 4785.1n 0 4800n 0 4800.1n {vdd} 4805n {vdd} 4805.1n 0
+ 4820n 0 4820.1n {vdd} 4825n {vdd} 4825.1n 0 4840n 0 4840.1n {vdd} 4845n {vdd} 4845.1n 0
+ 4860n 0 4860.1n {vdd} 4865n {vdd} 4865.1n 0 4880n 0 4880.1n {vdd} 4885n {vdd} 4885.1n 0
+ 4900n 0 4900.1n {vdd} 4905n {vdd} 4905.1n 0 4920n 0 4920.1n {vdd} 4925n {vdd} 4925.1n 0
+ 4940n 0 4940.1n {vdd} 4945n {vdd} 4945.1n 0 4960n 0 4960.1n {vdd} 4965n {vdd} 4965.1n 0)
Ven en_src 0 PWL(0n 0 995n 0 995.1n {vdd} 1240n {vdd} 1240.1n 0 2235n 0 2235.1n {vdd} 2480n {vdd}
+ 2480.1n 0 3475n 0 3475.1n {vdd} 3720n {vdd} 3720.1n 0 4725n 0 4725.1n {vdd} 4970n {vdd} 4970.1n 0)
Vdata data_src 0 PWL(0n 0 2240n 0 2240.1n {vdd} 3500n {vdd} 3500.1n 0 3520n 0 3520.1n {vdd}
+ 3540n {vdd} 3540.1n 0 3560n 0 3560.1n {vdd} 3640n {vdd} 3640.1n 0 3700n 0 3700.1n {vdd}
+ 3720n {vdd} 3720.1n 0)

* digital inputs through the kit's buffers on their own supply
Xbph0 phase0 ph_src vdrive 0 sg13g2_buf_2
Xbph1 phase1 ph_src vdrive 0 sg13g2_buf_2
Xbrst rst_n rst_src vdrive 0 sg13g2_buf_2
Xbclk scan_clk clk_src vdrive 0 sg13g2_buf_2
Xben scan_en en_src vdrive 0 sg13g2_buf_2
Xbin scan_in data_src vdrive 0 sg13g2_buf_2
Xbout scan_load scan_out vdrive 0 sg13g2_buf_1

* RF ports terminated, no drive
Rsource rf_in 0 50
Rload rf_out 0 50

Xdut rf_in rf_out phase0 phase1 rst_n scan_clk scan_en scan_in scan_out vdd 0 cistap

.options method=gear reltol=1e-4
.tran 0.1n 4980n 0 0.5n

* mean supply current over the last 100 ns of each window, ending before the
* next scan enable edge
.meas tran current_reset avg i(Vdd) from=890n to=990n
.meas tran current_zeros avg i(Vdd) from=2130n to=2230n
.meas tran current_ones avg i(Vdd) from=3370n to=3470n
.meas tran current_word avg i(Vdd) from=4620n to=4720n
.meas tran supply_current_ua param='-1e6 * min(min(current_reset, current_zeros), min(current_ones, current_word))'

* every bit at its bank's own inverters after the word load, as the
* complement that drives the unit bleeds (b0_n, b1_n, b2_n)
.meas tran bank0_b0_n find v(xdut.xrf.xbank0.b0_n) at=4710n
.meas tran bank0_b1_n find v(xdut.xrf.xbank0.b1_n) at=4710n
.meas tran bank0_b2_n find v(xdut.xrf.xbank0.b2_n) at=4710n
.meas tran bank1_b0_n find v(xdut.xrf.xbank1.b0_n) at=4710n
.meas tran bank1_b1_n find v(xdut.xrf.xbank1.b1_n) at=4710n
.meas tran bank1_b2_n find v(xdut.xrf.xbank1.b2_n) at=4710n
.meas tran bank2_b0_n find v(xdut.xrf.xbank2.b0_n) at=4710n
.meas tran bank2_b1_n find v(xdut.xrf.xbank2.b1_n) at=4710n
.meas tran bank2_b2_n find v(xdut.xrf.xbank2.b2_n) at=4710n
.meas tran bank3_b0_n find v(xdut.xrf.xbank3.b0_n) at=4710n
.meas tran bank3_b1_n find v(xdut.xrf.xbank3.b1_n) at=4710n
.meas tran bank3_b2_n find v(xdut.xrf.xbank3.b2_n) at=4710n

* the word shifted back out, sampled 1 ns before each rising clock edge
.meas tran scan_out_01 find v(scan_out) at=4739n
.meas tran scan_out_02 find v(scan_out) at=4759n
.meas tran scan_out_03 find v(scan_out) at=4779n
.meas tran scan_out_04 find v(scan_out) at=4799n
.meas tran scan_out_05 find v(scan_out) at=4819n
.meas tran scan_out_06 find v(scan_out) at=4839n
.meas tran scan_out_07 find v(scan_out) at=4859n
.meas tran scan_out_08 find v(scan_out) at=4879n
.meas tran scan_out_09 find v(scan_out) at=4899n
.meas tran scan_out_10 find v(scan_out) at=4919n
.meas tran scan_out_11 find v(scan_out) at=4939n
.meas tran scan_out_12 find v(scan_out) at=4959n
