* CISTAP macro benches with the RF off (idle, idle3, scan, scan3): supplies,
* reset, and the digital inputs as the neighbouring logic drives them. Each
* deck adds its clock, scan enable and scan data sources, and the 3-bit
* decks their phase2 buffer.

* macro supply, with reset held low until it is up
Vdd vdd 0 PWL(0 0 1n {vdd})
Vdrive vdrive 0 PWL(0 0 1n {vdd})
Vrst rst_src 0 PWL(0 0 5n 0 5.1n {vdd})
Vphase ph_src 0 0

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
