* cistap_ctrl gate-level scan and decode

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/logic/cistap_ctrl.spice

* ramp supply, hold reset low until vdd is up
Vdd vdd 0 pwl(0 0 0.2n 0 1.2n {vdd})
Vrst rst_src 0 pwl(0 0 3n 0 3.1n {vdd})

* clock scan at 4 ns, first rising edge near 6 ns
Vclk clk_src 0 pulse(0 {vdd} 5.9n 75p 75p 1.925n 4n)

* enable scan for twelve edges (6 to 50 ns), then hold
Ven en_src 0 pwl(0 0 4n 0 4.075n {vdd} 52n {vdd} 52.075n 0)

* shift word 101 011 110 001, trim3[2] first, each bit valid 2 ns around its edge
Vsin sin_src 0 pwl(0 0 4n 0 4.075n {vdd} 8n {vdd} 8.075n 0 12n 0 12.075n {vdd}
+ 16n {vdd} 16.075n 0 20n 0 20.075n {vdd} 36n {vdd} 36.075n 0 48n 0 48.075n {vdd}
+ 52n {vdd} 52.075n 0)

* step phase word 0, 1, 2, 3 from 60 ns, 2 ns each
Vph0 ph0_src 0 pwl(0 0 60n 0 60.075n {vdd} 62n {vdd} 62.075n 0 64n 0 64.075n {vdd})
Vph1 ph1_src 0 pwl(0 0 62n 0 62.075n {vdd})

* drive pins through 50 Ohm
Rrst rst_src rst_n 50
Rclk clk_src scan_clk 50
Ren en_src scan_en 50
Rsin sin_src scan_in 50
Rph0 ph0_src phase0 50
Rph1 ph1_src phase1 50

Xctrl phase0 phase1 rst_n scan_clk scan_en scan_in scan_out sel0 sel1 sel2 sel3
+ trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2
+ trim3_0 trim3_1 trim3_2 vdd 0 cistap_ctrl

* load outputs with their next stage
* A trim bit drives the switch gates of its units in one bank, about 70 fF
* per unit. A select line drives one gate driver input.
XLs0 sel0 0 cparasitic c=10f
XLs1 sel1 0 cparasitic c=10f
XLs2 sel2 0 cparasitic c=10f
XLs3 sel3 0 cparasitic c=10f
XL00 trim0_0 0 cparasitic c=70f
XL01 trim0_1 0 cparasitic c=140f
XL02 trim0_2 0 cparasitic c=280f
XL10 trim1_0 0 cparasitic c=70f
XL11 trim1_1 0 cparasitic c=140f
XL12 trim1_2 0 cparasitic c=280f
XL20 trim2_0 0 cparasitic c=70f
XL21 trim2_1 0 cparasitic c=140f
XL22 trim2_2 0 cparasitic c=280f
XL30 trim3_0 0 cparasitic c=70f
XL31 trim3_1 0 cparasitic c=140f
XL32 trim3_2 0 cparasitic c=280f
XLso scan_out 0 cparasitic c=10f

.options method=gear reltol=1e-4
.tran 10p 68n

.control
set num_threads=1
save vdd scan_out sel0 sel1 sel2 sel3 trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2
+ trim2_0 trim2_1 trim2_2 trim3_0 trim3_1 trim3_2
run

* set threshold at half supply
meas tran vdd_final find v(vdd) at=5n
let half = vdd_final / 2

* check code 4 after reset, before the first edge
let reset_errors = 0
foreach node trim0_2 trim1_2 trim2_2 trim3_2 scan_out
  meas tran level find v($node) at=5.5n
  if level lt half
    let reset_errors = reset_errors + 1
  end
end
foreach node trim0_0 trim0_1 trim1_0 trim1_1 trim2_0 trim2_1 trim3_0 trim3_1
  meas tran level find v($node) at=5.5n
  if level gt half
    let reset_errors = reset_errors + 1
  end
end

* check the loaded word after two held edges
let scan_errors = 0
foreach node trim3_2 trim3_0 trim2_1 trim2_0 trim1_2 trim1_1 trim0_0 scan_out
  meas tran level find v($node) at=59.5n
  if level lt half
    let scan_errors = scan_errors + 1
  end
end
foreach node trim3_1 trim2_2 trim1_0 trim0_2 trim0_1
  meas tran level find v($node) at=59.5n
  if level gt half
    let scan_errors = scan_errors + 1
  end
end

* read the codes back at the end of the run
foreach node trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 trim3_0 trim3_1 trim3_2
  meas tran l_$node find v($node) at=67.9n
end
let code0 = (l_trim0_0 gt half) + 2 * (l_trim0_1 gt half) + 4 * (l_trim0_2 gt half)
let code1 = (l_trim1_0 gt half) + 2 * (l_trim1_1 gt half) + 4 * (l_trim1_2 gt half)
let code2 = (l_trim2_0 gt half) + 2 * (l_trim2_1 gt half) + 4 * (l_trim2_2 gt half)
let code3 = (l_trim3_0 gt half) + 2 * (l_trim3_1 gt half) + 4 * (l_trim3_2 gt half)
let hold_errors = (code0 ne 1) + (code1 ne 6) + (code2 ne 3) + (code3 ne 5)

* check the one-hot decode of phase 0 to 3
let decode_errors = 0
let state = 0
foreach at 59.5n 61.5n 63.5n 65.5n
  let line = 0
  foreach node sel0 sel1 sel2 sel3
    meas tran level find v($node) at=$at
    if (level gt half) ne (line eq state)
      let decode_errors = decode_errors + 1
    end
    let line = line + 1
  end
  let state = state + 1
end

* sum and print figures
let ctrl_errors = reset_errors + scan_errors + hold_errors + decode_errors
echo "ctrl_reset_errors = $&reset_errors"
echo "ctrl_scan_errors = $&scan_errors"
echo "ctrl_hold_errors = $&hold_errors"
echo "ctrl_decode_errors = $&decode_errors"
echo "ctrl_code0 = $&code0"
echo "ctrl_code1 = $&code1"
echo "ctrl_code2 = $&code2"
echo "ctrl_code3 = $&code3"
echo "ctrl_errors = $&ctrl_errors"
* quit here, or batch mode runs the .tran line a second time
quit
.endc

.end
