* CISTAP 3-bit S-parameters of every state at codes 0, 4, 7 and at mixed codes

.include ../build/xschem/sp4t.spice
.include ../build/xschem/trim_bank.spice
.include ../build/xschem/trim_bank_fine.spice
.include ../build/xschem/gate_driver.spice
.include ../build/xschem/gate_driver_stage.spice
.include ../build/xschem/spdt.spice
.include ../models/passives.spice
.include ../circuits/cistap3_rf.spice

.param vdd=1.2
.param state=0
.param code=4
.param stage_code=4

* supply and static control levels, as the logic holds them
Vdd vdd 0 {vdd}
Vsel0 sel0 0 {state - 4 * floor(state / 4) == 0 ? vdd : 0}
Vsel1 sel1 0 {state - 4 * floor(state / 4) == 1 ? vdd : 0}
Vsel2 sel2 0 {state - 4 * floor(state / 4) == 2 ? vdd : 0}
Vsel3 sel3 0 {state - 4 * floor(state / 4) == 3 ? vdd : 0}
Vsel180_0 sel180_0 0 {state < 4 ? vdd : 0}
Vsel180_1 sel180_1 0 {state >= 4 ? vdd : 0}

* one code on the 2-bit path's four banks, another on the stage's two
Vbit0 bit0 0 {floor(code / 1) - 2 * floor(code / 2) > 0.5 ? vdd : 0}
Vbit1 bit1 0 {floor(code / 2) - 2 * floor(code / 4) > 0.5 ? vdd : 0}
Vbit2 bit2 0 {floor(code / 4) - 2 * floor(code / 8) > 0.5 ? vdd : 0}
Vsbit0 sbit0 0 {floor(stage_code / 1) - 2 * floor(stage_code / 2) > 0.5 ? vdd : 0}
Vsbit1 sbit1 0 {floor(stage_code / 2) - 2 * floor(stage_code / 4) > 0.5 ? vdd : 0}
Vsbit2 sbit2 0 {floor(stage_code / 4) - 2 * floor(stage_code / 8) > 0.5 ? vdd : 0}

* ports
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

Xdut rf_in rf_out sel0 sel1 sel2 sel3 sel180_0 sel180_1
+ bit0 bit1 bit2 bit0 bit1 bit2 bit0 bit1 bit2 bit0 bit1 bit2
+ sbit0 sbit1 sbit2 sbit0 sbit1 sbit2 vdd 0 cistap3_rf

.control
set num_threads=1

* equal codes everywhere; the band on a 0.25 GHz grid holds 28 GHz
foreach code 0 4 7
  foreach state 0 1 2 3 4 5 6 7
    alterparam code = $code
    alterparam stage_code = $code
    alterparam state = $state
    reset
    sp lin 78 24.25e9 43.5e9
    let Rbase = 50
    let S11 = S_1_1
    let S12 = S_1_2
    let S21 = S_2_1
    let S22 = S_2_2
    wrs2p sp_c{$code}_s{$state}.s2p
    destroy all
  end
end

* Mixed codes put each block at its own worst match: the 2-bit banks at 0
* with the stage's at 7, then the reverse. Files are sp_mA_B_sS, A the 2-bit
* code and B the stage's.
foreach code 0 7
  if $code = 0
    set other = 7
  else
    set other = 0
  end
  foreach state 0 1 2 3 4 5 6 7
    alterparam code = $code
    alterparam stage_code = $other
    alterparam state = $state
    reset
    sp lin 78 24.25e9 43.5e9
    let Rbase = 50
    let S11 = S_1_1
    let S12 = S_1_2
    let S21 = S_2_1
    let S22 = S_2_2
    wrs2p sp_m{$code}_{$other}_s{$state}.s2p
    destroy all
  end
end
.endc
