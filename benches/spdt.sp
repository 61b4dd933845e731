SPDT block bench, path 0 on

.include models/passives.spice
.include build/xschem/spdt.spice
.include circuits/spdt_matched.spice

* set the corner for hand runs
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

* turn path 0 on and path 1 off
Vdd vdd 0 {vdd}
Xdut port t0 t1 vdd 0 0 vdd 0 spdt_matched

* terminate both throws in a 50 Ohm port
Vport port 0 dc 0 ac 1 portnum 1 z0 50
Vthrow0 t0 0 dc 0 ac 1 portnum 2 z0 50
Vthrow1 t1 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1

* sweep the band on a 0.25 GHz grid, last point at 43.5 GHz
sp lin 78 24.25e9 43.5e9
let last = length(frequency) - 1
let spdt_s11_db = vecmax(db(S_1_1))
let spdt_s22_db = vecmax(db(S_2_2))
let spdt_loss_db = -db(S_2_1[last])
let spdt_isolation_db = -db(S_3_1[last])
let spdt_return_loss_db = max(spdt_s11_db, spdt_s22_db)
echo "spdt_s11_db = $&spdt_s11_db"
echo "spdt_s22_db = $&spdt_s22_db"
echo "spdt_loss_db = $&spdt_loss_db"
echo "spdt_isolation_db = $&spdt_isolation_db"
echo "spdt_return_loss_db = $&spdt_return_loss_db"
.endc

.end
