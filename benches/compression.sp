* CISTAP input compression at 28 GHz, state 0 at code 4

.include ../build/xschem/sp4t.spice
.include ../build/xschem/trim_bank.spice
.include ../build/xschem/trim_bank_fine.spice
.include ../build/xschem/gate_driver.spice
.include ../models/passives.spice
.include ../circuits/cistap_rf.spice

.param vdd=1.2
.param pavail=-10
.param period={1 / 28e9}
.param maxstep=1.2p

* supply, state 0 selected, every bank at reset code 4
Vdd vdd 0 {vdd}
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 {vdd}

* available power through 50 Ohm, amplitude sqrt(8 R P)
Vrf rf_src 0 SIN(0 {sqrt(8 * 50 * 1e-3 * pwr(10, pavail / 10))} 28e9)
Rsource rf_src rf_in 50
Rload rf_out 0 50

Xdut rf_in rf_out sel0 sel1 sel2 sel3
+ bit0 bit1 bit2 bit0 bit1 bit2 bit0 bit1 bit2 bit0 bit1 bit2 vdd 0 cistap_rf

.options method=gear reltol=1e-3 klu
.save v(rf_src) v(rf_out)

* 30 carrier periods a level; the post reads the last 10
.control
foreach level -10 -8 -6 -4 -2 0 2 4 6 8 10 12 14
  alterparam pavail = $level
  reset
  tran 0.2p 1.0714n 0 1.2p
  linearize v(rf_src) v(rf_out)
  wrdata level_{$level}.txt v(rf_src) v(rf_out)
  destroy all
end
.endc
.end
