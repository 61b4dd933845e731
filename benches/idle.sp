* CISTAP static supply current, RF off

.include ../build/xschem/sp4t.spice
.include ../build/xschem/trim_bank.spice
.include ../build/xschem/gate_driver.spice
.include ../circuits/cistap.spice

.param vdd=1.2

* macro supply, with reset held low until it is up
Vdd vdd 0 PWL(0 0 1n {vdd})
Vdrive vdrive 0 PWL(0 0 1n {vdd})
Vrst rst_src 0 PWL(0 0 5n 0 5.1n {vdd})
Vphase ph_src 0 0

* scan loads: all zeros at 200 ns, all ones at 660 ns, then the solver's word for
* codes 1, 6, 3, 5 (states 0 to 3) at 1120 ns, 101011110001 with trim3[2] first.
* Data changes while the clock is low; the clock rises 10 ns into each bit.
Vclk clk_src 0 PWL(0n 0 210n 0 210.1n {vdd} 215n {vdd} 215.1n 0 230n 0 230.1n {vdd} 235n {vdd}
+ 235.1n 0 250n 0 250.1n {vdd} 255n {vdd} 255.1n 0 270n 0 270.1n {vdd} 275n {vdd} 275.1n 0 290n 0
+ 290.1n {vdd} 295n {vdd} 295.1n 0 310n 0 310.1n {vdd} 315n {vdd} 315.1n 0 330n 0 330.1n {vdd}
+ 335n {vdd} 335.1n 0 350n 0 350.1n {vdd} 355n {vdd} 355.1n 0 370n 0 370.1n {vdd} 375n {vdd}
+ 375.1n 0 390n 0 390.1n {vdd} 395n {vdd} 395.1n 0 410n 0 410.1n {vdd} 415n {vdd} 415.1n 0 430n 0
+ 430.1n {vdd} 435n {vdd} 435.1n 0 670n 0 670.1n {vdd} 675n {vdd} 675.1n 0 690n 0 690.1n {vdd}
+ 695n {vdd} 695.1n 0 710n 0 710.1n {vdd} 715n {vdd} 715.1n 0 730n 0 730.1n {vdd} 735n {vdd}
+ 735.1n 0 750n 0 750.1n {vdd} 755n {vdd} 755.1n 0 770n 0 770.1n {vdd} 775n {vdd} 775.1n 0 790n 0
+ 790.1n {vdd} 795n {vdd} 795.1n 0 810n 0 810.1n {vdd} 815n {vdd} 815.1n 0 830n 0 830.1n {vdd}
+ 835n {vdd} 835.1n 0 850n 0 850.1n {vdd} 855n {vdd} 855.1n 0 870n 0 870.1n {vdd} 875n {vdd}
+ 875.1n 0 890n 0 890.1n {vdd} 895n {vdd} 895.1n 0 1130n 0 1130.1n {vdd} 1135n {vdd} 1135.1n 0
+ 1150n 0 1150.1n {vdd} 1155n {vdd} 1155.1n 0 1170n 0 1170.1n {vdd} 1175n {vdd} 1175.1n 0 1190n 0
+ 1190.1n {vdd} 1195n {vdd} 1195.1n 0 1210n 0 1210.1n {vdd} 1215n {vdd} 1215.1n 0 1230n 0
+ 1230.1n {vdd} 1235n {vdd} 1235.1n 0 1250n 0 1250.1n {vdd} 1255n {vdd} 1255.1n 0 1270n 0
+ 1270.1n {vdd} 1275n {vdd} 1275.1n 0 1290n 0 1290.1n {vdd} 1295n {vdd} 1295.1n 0 1310n 0
+ 1310.1n {vdd} 1315n {vdd} 1315.1n 0 1330n 0 1330.1n {vdd} 1335n {vdd} 1335.1n 0 1350n 0
+ 1350.1n {vdd} 1355n {vdd} 1355.1n 0)
Ven en_src 0 PWL(0n 0 195n 0 195.1n {vdd} 440n {vdd} 440.1n 0 655n 0 655.1n {vdd} 900n {vdd}
+ 900.1n 0 1115n 0 1115.1n {vdd} 1360n {vdd} 1360.1n 0)
Vdata data_src 0 PWL(0n 0 660n 0 660.1n {vdd} 1140n {vdd} 1140.1n 0 1160n 0 1160.1n {vdd}
+ 1180n {vdd} 1180.1n 0 1200n 0 1200.1n {vdd} 1280n {vdd} 1280.1n 0 1340n 0 1340.1n {vdd}
+ 1360n {vdd} 1360.1n 0)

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
.tran 0.1n 1580n 0 0.5n

* mean supply current over the last 100 ns of each window
.meas tran current_reset avg i(Vdd) from=100n to=200n
.meas tran current_zeros avg i(Vdd) from=560n to=660n
.meas tran current_ones avg i(Vdd) from=1020n to=1120n
.meas tran current_word avg i(Vdd) from=1480n to=1580n
.meas tran supply_current_ua param='-1e6 * min(min(current_reset, current_zeros), min(current_ones, current_word))'

* every trim bit at the banks after the last load
.meas tran word_t0_0 find v(xdut.t0_0) at=1570n
.meas tran word_t0_1 find v(xdut.t0_1) at=1570n
.meas tran word_t0_2 find v(xdut.t0_2) at=1570n
.meas tran word_t1_0 find v(xdut.t1_0) at=1570n
.meas tran word_t1_1 find v(xdut.t1_1) at=1570n
.meas tran word_t1_2 find v(xdut.t1_2) at=1570n
.meas tran word_t2_0 find v(xdut.t2_0) at=1570n
.meas tran word_t2_1 find v(xdut.t2_1) at=1570n
.meas tran word_t2_2 find v(xdut.t2_2) at=1570n
.meas tran word_t3_0 find v(xdut.t3_0) at=1570n
.meas tran word_t3_1 find v(xdut.t3_1) at=1570n
.meas tran word_t3_2 find v(xdut.t3_2) at=1570n
