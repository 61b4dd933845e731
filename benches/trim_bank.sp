* trim_bank capacitance, Q and static current per code

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.include build/xschem/trim_bank.spice

* place one bank per code, bits tied to its own supply or to ground
Xcode0 tap0 0 0 0 vdd0 0 trim_bank
Xcode1 tap1 vdd1 0 0 vdd1 0 trim_bank
Xcode2 tap2 0 vdd2 0 vdd2 0 trim_bank
Xcode3 tap3 vdd3 vdd3 0 vdd3 0 trim_bank
Xcode4 tap4 0 0 vdd4 vdd4 0 trim_bank
Xcode5 tap5 vdd5 0 vdd5 vdd5 0 trim_bank
Xcode6 tap6 0 vdd6 vdd6 vdd6 0 trim_bank
Xcode7 tap7 vdd7 vdd7 vdd7 vdd7 0 trim_bank

* supplies, ports and figures shared by every bank size
.include benches/bank_codes.inc

.end
