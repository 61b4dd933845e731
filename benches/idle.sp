* CISTAP static supply current, RF off

.include ../build/xschem/sp4t.spice
.include ../build/xschem/trim_bank.spice
.include ../build/xschem/trim_bank_fine.spice
.include ../build/xschem/gate_driver.spice
.include ../models/passives.spice
.include ../circuits/cistap.spice

.param vdd=1.2

* macro supply, with reset held low until it is up
Vdd vdd 0 PWL(0 0 1n {vdd})
Vdrive vdrive 0 PWL(0 0 1n {vdd})
Vrst rst_src 0 PWL(0 0 5n 0 5.1n {vdd})
Vphase ph_src 0 0

* scan loads: all zeros at 500 ns, all ones at 1240 ns, then the word that
* make trim prints for tests/cases/touchstone/die_unequal (codes 1, 6, 3, 5 of
* states 0 to 3) at 1980 ns, 101011110001 with trim3[2] first, so that the
* current is read with mixed bits too. Data changes while the clock is low;
* the clock rises 10 ns into each bit. Each window lasts 500 ns, because the
* tap nodes settle through their 100 kOhm bleeds with a time constant near
* 40 ns and the current is read after ten of them. The scan bench checks the
* word's order at the banks and at scan_out.
Vclk clk_src 0 PWL(0n 0 510n 0 510.1n {vdd} 515n {vdd} 515.1n 0 530n 0 530.1n {vdd}
+ 535n {vdd} 535.1n 0 550n 0 550.1n {vdd} 555n {vdd} 555.1n 0 570n 0 570.1n {vdd}
+ 575n {vdd} 575.1n 0 590n 0 590.1n {vdd} 595n {vdd} 595.1n 0 610n 0 610.1n {vdd}
+ 615n {vdd} 615.1n 0 630n 0 630.1n {vdd} 635n {vdd} 635.1n 0 650n 0 650.1n {vdd}
+ 655n {vdd} 655.1n 0 670n 0 670.1n {vdd} 675n {vdd} 675.1n 0 690n 0 690.1n {vdd}
+ 695n {vdd} 695.1n 0 710n 0 710.1n {vdd} 715n {vdd} 715.1n 0 730n 0 730.1n {vdd}
+ 735n {vdd} 735.1n 0 1250n 0 1250.1n {vdd} 1255n {vdd} 1255.1n 0 1270n 0 1270.1n {vdd}
+ 1275n {vdd} 1275.1n 0 1290n 0 1290.1n {vdd} 1295n {vdd} 1295.1n 0 1310n 0 1310.1n {vdd}
+ 1315n {vdd} 1315.1n 0 1330n 0 1330.1n {vdd} 1335n {vdd} 1335.1n 0 1350n 0 1350.1n {vdd}
+ 1355n {vdd} 1355.1n 0 1370n 0 1370.1n {vdd} 1375n {vdd} 1375.1n 0 1390n 0 1390.1n {vdd}
+ 1395n {vdd} 1395.1n 0 1410n 0 1410.1n {vdd} 1415n {vdd} 1415.1n 0 1430n 0 1430.1n {vdd}
+ 1435n {vdd} 1435.1n 0 1450n 0 1450.1n {vdd} 1455n {vdd} 1455.1n 0 1470n 0 1470.1n {vdd}
+ 1475n {vdd} 1475.1n 0 1990n 0 1990.1n {vdd} 1995n {vdd} 1995.1n 0 2010n 0 2010.1n {vdd}
+ 2015n {vdd} 2015.1n 0 2030n 0 2030.1n {vdd} 2035n {vdd} 2035.1n 0 2050n 0 2050.1n {vdd}
+ 2055n {vdd} 2055.1n 0 2070n 0 2070.1n {vdd} 2075n {vdd} 2075.1n 0 2090n 0 2090.1n {vdd}
+ 2095n {vdd} 2095.1n 0 2110n 0 2110.1n {vdd} 2115n {vdd} 2115.1n 0 2130n 0 2130.1n {vdd}
+ 2135n {vdd} 2135.1n 0 2150n 0 2150.1n {vdd} 2155n {vdd} 2155.1n 0 2170n 0 2170.1n {vdd}
+ 2175n {vdd} 2175.1n 0 2190n 0 2190.1n {vdd} 2195n {vdd} 2195.1n 0 2210n 0 2210.1n {vdd}
+ 2215n {vdd} 2215.1n 0)
Ven en_src 0 PWL(0n 0 495n 0 495.1n {vdd} 740n {vdd} 740.1n 0 1235n 0 1235.1n {vdd} 1480n {vdd}
+ 1480.1n 0 1975n 0 1975.1n {vdd} 2220n {vdd} 2220.1n 0)
Vdata data_src 0 PWL(0n 0 1240n 0 1240.1n {vdd} 2000n {vdd} 2000.1n 0 2020n 0 2020.1n {vdd}
+ 2040n {vdd} 2040.1n 0 2060n 0 2060.1n {vdd} 2140n {vdd} 2140.1n 0 2200n 0 2200.1n {vdd}
+ 2220n {vdd} 2220.1n 0)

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

* reltol 1e-3, as in the walk: at tt the current read 0.05342 uA against
* 0.05348 uA at 1e-4, in about 27 % less CPU time
.options method=gear reltol=1e-3 klu
.tran 0.1n 2730n 0 0.5n

* mean supply current over the last 100 ns of each window, ending before the
* next scan enable edge or the end of the run
.meas tran current_reset avg i(Vdd) from=390n to=490n
.meas tran current_zeros avg i(Vdd) from=1130n to=1230n
.meas tran current_ones avg i(Vdd) from=1870n to=1970n
.meas tran current_word avg i(Vdd) from=2620n to=2720n
.meas tran supply_current_ua param='-1e6 * min(min(current_reset, current_zeros), min(current_ones, current_word))'
