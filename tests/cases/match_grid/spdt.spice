* spdt, cut down from its extraction for the grid script's tests
.subckt spdt port hub t0 t1 on0 on1 off0 off1 vss
X0 hub gs0 t0 vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X1 t1 gs1 hub vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X2 t0 gh0 vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X3 port vss cap_cmim l=6u w=6u
X4 port vss vss rhigh l=31u w=0.5u
Cw0 hub t0 8.86175e-15
.ends spdt
