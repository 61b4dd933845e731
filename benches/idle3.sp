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

* macro supply, with reset held low until it is up
Vdd vdd 0 PWL(0 0 1n {vdd})
Vdrive vdrive 0 PWL(0 0 1n {vdd})
Vrst rst_src 0 PWL(0 0 5n 0 5.1n {vdd})
Vphase ph_src 0 0

* scan loads of 18 bits: all zeros at 500 ns, all ones at 1360 ns, then the
* word that make trim BITS=3 prints for tests/cases/touchstone/die3_unequal
* (codes 1, 6, 3, 5, 2, 7 of banks 0 to 5) at 2220 ns, 111010101011110001 with
* trim5[2] first, so that the current is read with mixed bits too. Data
* changes while the clock is low, and the clock rises 10 ns into each bit. Each
* load is followed by a 500 ns window, because the tap nodes settle through
* their 100 kOhm bleeds with a time constant near 40 ns and the current is read
* after ten of them. The scan3 bench checks the word's order.
Vclk clk_src 0 PWL(0n 0 510n 0 510.1n {vdd} 515n {vdd} 515.1n 0 530n 0 530.1n {vdd} 535n {vdd}
+ 535.1n 0 550n 0 550.1n {vdd} 555n {vdd} 555.1n 0 570n 0 570.1n {vdd} 575n {vdd} 575.1n 0
+ 590n 0 590.1n {vdd} 595n {vdd} 595.1n 0 610n 0 610.1n {vdd} 615n {vdd} 615.1n 0 630n 0
+ 630.1n {vdd} 635n {vdd} 635.1n 0 650n 0 650.1n {vdd} 655n {vdd} 655.1n 0 670n 0 670.1n {vdd}
+ 675n {vdd} 675.1n 0 690n 0 690.1n {vdd} 695n {vdd} 695.1n 0 710n 0 710.1n {vdd} 715n {vdd}
+ 715.1n 0 730n 0 730.1n {vdd} 735n {vdd} 735.1n 0 750n 0 750.1n {vdd} 755n {vdd} 755.1n 0
+ 770n 0 770.1n {vdd} 775n {vdd} 775.1n 0 790n 0 790.1n {vdd} 795n {vdd} 795.1n 0 810n 0
+ 810.1n {vdd} 815n {vdd} 815.1n 0 830n 0 830.1n {vdd} 835n {vdd} 835.1n 0 850n 0 850.1n {vdd}
+ 855n {vdd} 855.1n 0 1370n 0 1370.1n {vdd} 1375n {vdd} 1375.1n 0 1390n 0 1390.1n {vdd}
+ 1395n {vdd} 1395.1n 0 1410n 0 1410.1n {vdd} 1415n {vdd} 1415.1n 0 1430n 0 1430.1n {vdd}
+ 1435n {vdd} 1435.1n 0 1450n 0 1450.1n {vdd} 1455n {vdd} 1455.1n 0 1470n 0 1470.1n {vdd}
+ 1475n {vdd} 1475.1n 0 1490n 0 1490.1n {vdd} 1495n {vdd} 1495.1n 0 1510n 0 1510.1n {vdd}
+ 1515n {vdd} 1515.1n 0 1530n 0 1530.1n {vdd} 1535n {vdd} 1535.1n 0 1550n 0 1550.1n {vdd}
+ 1555n {vdd} 1555.1n 0 1570n 0 1570.1n {vdd} 1575n {vdd} 1575.1n 0 1590n 0 1590.1n {vdd}
+ 1595n {vdd} 1595.1n 0 1610n 0 1610.1n {vdd} 1615n {vdd} 1615.1n 0 1630n 0 1630.1n {vdd}
+ 1635n {vdd} 1635.1n 0 1650n 0 1650.1n {vdd} 1655n {vdd} 1655.1n 0 1670n 0 1670.1n {vdd}
+ 1675n {vdd} 1675.1n 0 1690n 0 1690.1n {vdd} 1695n {vdd} 1695.1n 0 1710n 0 1710.1n {vdd}
+ 1715n {vdd} 1715.1n 0 2230n 0 2230.1n {vdd} 2235n {vdd} 2235.1n 0 2250n 0 2250.1n {vdd}
+ 2255n {vdd} 2255.1n 0 2270n 0 2270.1n {vdd} 2275n {vdd} 2275.1n 0 2290n 0 2290.1n {vdd}
+ 2295n {vdd} 2295.1n 0 2310n 0 2310.1n {vdd} 2315n {vdd} 2315.1n 0 2330n 0 2330.1n {vdd}
+ 2335n {vdd} 2335.1n 0 2350n 0 2350.1n {vdd} 2355n {vdd} 2355.1n 0 2370n 0 2370.1n {vdd}
+ 2375n {vdd} 2375.1n 0 2390n 0 2390.1n {vdd} 2395n {vdd} 2395.1n 0 2410n 0 2410.1n {vdd}
+ 2415n {vdd} 2415.1n 0 2430n 0 2430.1n {vdd} 2435n {vdd} 2435.1n 0 2450n 0 2450.1n {vdd}
+ 2455n {vdd} 2455.1n 0 2470n 0 2470.1n {vdd} 2475n {vdd} 2475.1n 0 2490n 0 2490.1n {vdd}
+ 2495n {vdd} 2495.1n 0 2510n 0 2510.1n {vdd} 2515n {vdd} 2515.1n 0 2530n 0 2530.1n {vdd}
+ 2535n {vdd} 2535.1n 0 2550n 0 2550.1n {vdd} 2555n {vdd} 2555.1n 0 2570n 0 2570.1n {vdd}
+ 2575n {vdd} 2575.1n 0)
Ven en_src 0 PWL(0n 0 495n 0 495.1n {vdd} 860n {vdd} 860.1n 0 1355n 0 1355.1n {vdd}
+ 1720n {vdd} 1720.1n 0 2215n 0 2215.1n {vdd} 2580n {vdd} 2580.1n 0)
Vdata data_src 0 PWL(0n 0 1360n 0 1360.1n {vdd} 2280n {vdd} 2280.1n 0 2300n 0 2300.1n {vdd}
+ 2320n {vdd} 2320.1n 0 2340n 0 2340.1n {vdd} 2360n {vdd} 2360.1n 0 2380n 0 2380.1n {vdd}
+ 2400n {vdd} 2400.1n 0 2420n 0 2420.1n {vdd} 2500n {vdd} 2500.1n 0 2560n 0 2560.1n {vdd}
+ 2580n {vdd} 2580.1n 0)

* digital inputs through the kit's buffers on their own supply
Xbph0 phase0 ph_src vdrive 0 sg13g2_buf_2
Xbph1 phase1 ph_src vdrive 0 sg13g2_buf_2
Xbph2 phase2 ph_src vdrive 0 sg13g2_buf_2
Xbrst rst_n rst_src vdrive 0 sg13g2_buf_2
Xbclk scan_clk clk_src vdrive 0 sg13g2_buf_2
Xben scan_en en_src vdrive 0 sg13g2_buf_2
Xbin scan_in data_src vdrive 0 sg13g2_buf_2
Xbout scan_load scan_out vdrive 0 sg13g2_buf_1

* RF ports terminated, no drive
Rsource rf_in 0 50
Rload rf_out 0 50

Xdut rf_in rf_out phase0 phase1 phase2 rst_n scan_clk scan_en scan_in scan_out vdd 0 cistap3

* reltol 1e-3, as in walk3: at tt the current read 0.08312 uA against
* 0.08322 uA at 1e-4, in about a third less CPU time
.options method=gear reltol=1e-3 klu
.tran 0.1n 3080n 0 0.5n

* mean supply current over the last 100 ns of each window, ending before the
* next scan enable edge or the end of the run
.meas tran current_reset avg i(Vdd) from=390n to=490n
.meas tran current_zeros avg i(Vdd) from=1250n to=1350n
.meas tran current_ones avg i(Vdd) from=2110n to=2210n
.meas tran current_word avg i(Vdd) from=2970n to=3070n
.meas tran supply_current_ua param='-1e6 * min(min(current_reset, current_zeros), min(current_ones, current_word))'
