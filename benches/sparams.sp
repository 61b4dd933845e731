* CISTAP S-parameters of every state at codes 0, 4 and 7

.include ../build/xschem/sp4t.spice
.include ../build/xschem/trim_bank.spice
.include ../build/xschem/trim_bank_fine.spice
.include ../build/xschem/gate_driver.spice
.include ../models/passives.spice
.include ../circuits/cistap_rf.spice

.param vdd=1.2
.param state=0
.param code=4

* supply and static control levels, as the logic holds them
Vdd vdd 0 {vdd}
Vsel0 sel0 0 {state == 0 ? vdd : 0}
Vsel1 sel1 0 {state == 1 ? vdd : 0}
Vsel2 sel2 0 {state == 2 ? vdd : 0}
Vsel3 sel3 0 {state == 3 ? vdd : 0}
Vbit0 bit0 0 {floor(code / 1) - 2 * floor(code / 2) > 0.5 ? vdd : 0}
Vbit1 bit1 0 {floor(code / 2) - 2 * floor(code / 4) > 0.5 ? vdd : 0}
Vbit2 bit2 0 {floor(code / 4) - 2 * floor(code / 8) > 0.5 ? vdd : 0}

* ports
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

Xdut rf_in rf_out sel0 sel1 sel2 sel3
+ bit0 bit1 bit2 bit0 bit1 bit2 bit0 bit1 bit2 bit0 bit1 bit2 vdd 0 cistap_rf

.control
foreach code 0 4 7
  foreach state 0 1 2 3
    alterparam code = $code
    alterparam state = $state
    reset
    sp lin 201 10e9 60e9
    let Rbase = 50
    let S11 = S_1_1
    let S12 = S_1_2
    let S21 = S_2_1
    let S22 = S_2_2
    wrs2p sp_c{$code}_s{$state}.s2p
    destroy all
  end
end
.endc
