SP4T block bench, path 0 on

.include models/passives.spice
.include build/xschem/sp4t.spice
.include circuits/sp4t_matched.spice

* set the corner for hand runs
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

* turn path 0 on and paths 1 to 3 off
Vdd vdd 0 {vdd}
Xdut port t0 t1 t2 t3 vdd 0 0 0 0 vdd vdd vdd 0 sp4t_matched

* terminate every throw in a 50 Ohm port, t2 and t3 included
Vport port 0 dc 0 ac 1 portnum 1 z0 50
Vthrow0 t0 0 dc 0 ac 1 portnum 2 z0 50
Vthrow1 t1 0 dc 0 ac 1 portnum 3 z0 50
Vthrow2 t2 0 dc 0 ac 1 portnum 4 z0 50
Vthrow3 t3 0 dc 0 ac 1 portnum 5 z0 50

.control
set num_threads=1

* sweep the band on a 0.25 GHz grid, last point at 43.5 GHz
sp lin 78 24.25e9 43.5e9
let last = length(frequency) - 1
let sp4t_s11_db = vecmax(db(S_1_1))
let sp4t_s22_db = vecmax(db(S_2_2))
let sp4t_loss_db = -db(S_2_1[last])
let sp4t_isolation_db = -db(S_3_1[last])
let sp4t_return_loss_db = max(sp4t_s11_db, sp4t_s22_db)
echo "sp4t_s11_db = $&sp4t_s11_db"
echo "sp4t_s22_db = $&sp4t_s22_db"
echo "sp4t_loss_db = $&sp4t_loss_db"
echo "sp4t_isolation_db = $&sp4t_isolation_db"
echo "sp4t_return_loss_db = $&sp4t_return_loss_db"
.endc

.end
