Gate driver bench on the 180-degree stage's load

.include build/xschem/gate_driver_stage.spice
.include build/extracted/spdt.spice
.include sg13g2_stdcell.spice

* set the corner for hand runs
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

* decode the select as the 3-bit logic does for sel180, with an inv_1
* The stage's selects come from an inv_1 and a buf_1, which share one output
* stage.
Xdecoder sel phase vdd 0 sg13g2_inv_1

Xdut sel on off vdd_drv 0 gate_driver_stage

* load with both SPDTs of path 0, RF nodes at 0 V, path 1 off
Xsw_in 0 0 0 0 on 0 off vdd 0 spdt
Xsw_out 0 0 0 0 on 0 off vdd 0 spdt

* add the wire loads of the drive nets, 1 mm of Metal2 past the lines
Xwire_on on 0 cparasitic c=100f
Xwire_off off 0 cparasitic c=100f

* supplies, select edge and figures shared with the 2-bit load
.include benches/gate_driver.inc

.end
