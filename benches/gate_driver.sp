Gate driver bench on the 2-bit load

.include build/xschem/gate_driver.spice
.include build/extracted/sp4t.spice
.include sg13g2_stdcell.spice

* set the corner for hand runs
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

* decode the select with the 2-bit logic's weakest cell
* The 2-bit selects come from nor2, nor2b and and2 cells of the logic, whose
* nor2 has the weakest pull-up.
Xdecoder sel phase 0 vdd 0 sg13g2_nor2_1

Xdut sel on off vdd_drv 0 gate_driver

* load with both SP4Ts of path 0, RF nodes at 0 V as in the macro
Xsw_in 0 0 0 0 0 0 on 0 0 0 off vdd vdd vdd 0 sp4t
Xsw_out 0 0 0 0 0 0 on 0 0 0 off vdd vdd vdd 0 sp4t

* add the wire loads of the drive nets, 60 um of Metal2
Xwire_on on 0 cparasitic c=6f
Xwire_off off 0 cparasitic c=6f

* supplies, select edge and figures shared with the stage's load
.include benches/gate_driver.inc

.end
