* Test input: an SP4T, an SPDT and both banks in the extracted form, with
* planted sizes. SP4T: series fingers 2 um by 0.15 um, three a throw, shunt
* fingers 1.5 um, two a throw, C1 6 um square. SPDT: series fingers 2.5 um by
* 0.13 um, four a throw, shunt fingers 2 um, two a throw, C1 5 um square.
* trim_bank: units 3 um square with two 5 um switch fingers. trim_bank_fine:
* units 2 um square with two 3 um switch fingers.
.subckt sp4t port hub t0 t1 t2 t3 on0 on1 on2 on3 off0 off1 off2 off3 vss
X0 t0 gs0 hub vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.15u
X1 hub gs0 t0 vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.15u
X2 t0 gs0 hub vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.15u
X3 t0 gh0 vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.15u
X4 vss gh0 t0 vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.15u
X5 gs0 on0 vss rhigh l=3u w=0.5u
X6 t1 gs1 hub vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.15u
X7 hub gs1 t1 vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.15u
X8 t1 gs1 hub vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.15u
X9 t1 gh1 vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.15u
X10 vss gh1 t1 vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.15u
X11 gs1 on1 vss rhigh l=3u w=0.5u
X12 t2 gs2 hub vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.15u
X13 hub gs2 t2 vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.15u
X14 t2 gs2 hub vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.15u
X15 t2 gh2 vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.15u
X16 vss gh2 t2 vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.15u
X17 gs2 on2 vss rhigh l=3u w=0.5u
X18 t3 gs3 hub vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.15u
X19 hub gs3 t3 vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.15u
X20 t3 gs3 hub vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.15u
X21 t3 gh3 vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.15u
X22 vss gh3 t3 vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.15u
X23 gs3 on3 vss rhigh l=3u w=0.5u
X24 port vss cap_cmim l=6u w=6u
X25 vss port vss rhigh l=31u w=0.5u
.ends

.subckt trim_bank tap b0 b1 b2 vdd vss
X0 tap net_u0 cap_cmim l=3u w=3u
X1 net_u0 b0 vss vss sg13_lv_nmos w=5u l=0.13u
X2 vss b0 net_u0 vss sg13_lv_nmos w=5u l=0.13u
X3 tap net_u1 cap_cmim l=3u w=3u
X4 net_u1 b0 vss vss sg13_lv_nmos w=5u l=0.13u
X5 vss b0 net_u1 vss sg13_lv_nmos w=5u l=0.13u
X6 tap net_u2 cap_cmim l=3u w=3u
X7 net_u2 b1 vss vss sg13_lv_nmos w=5u l=0.13u
X8 vss b0 net_u2 vss sg13_lv_nmos w=5u l=0.13u
X9 tap net_u3 cap_cmim l=3u w=3u
X10 net_u3 b1 vss vss sg13_lv_nmos w=5u l=0.13u
X11 vss b0 net_u3 vss sg13_lv_nmos w=5u l=0.13u
X12 tap net_u4 cap_cmim l=3u w=3u
X13 net_u4 b2 vss vss sg13_lv_nmos w=5u l=0.13u
X14 vss b0 net_u4 vss sg13_lv_nmos w=5u l=0.13u
X15 tap net_u5 cap_cmim l=3u w=3u
X16 net_u5 b2 vss vss sg13_lv_nmos w=5u l=0.13u
X17 vss b0 net_u5 vss sg13_lv_nmos w=5u l=0.13u
X18 tap net_u6 cap_cmim l=3u w=3u
X19 net_u6 b2 vss vss sg13_lv_nmos w=5u l=0.13u
X20 vss b0 net_u6 vss sg13_lv_nmos w=5u l=0.13u
X21 vss vss vss vss sg13_lv_nmos w=5u l=0.13u
X22 b0_n b0 vss vss sg13_lv_nmos w=0.3u l=0.5u
.ends

.subckt spdt port hub t0 t1 on0 on1 off0 off1 vss
X0 t0 gs0 hub vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
X1 hub gs0 t0 vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
X2 t0 gs0 hub vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
X3 hub gs0 t0 vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
X4 t0 gh0 vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u
X5 vss gh0 t0 vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u
X6 gs0 on0 vss rhigh l=3u w=0.5u
X7 t1 gs1 hub vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
X8 hub gs1 t1 vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
X9 t1 gs1 hub vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
X10 hub gs1 t1 vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
X11 t1 gh1 vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u
X12 vss gh1 t1 vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u
X13 gs1 on1 vss rhigh l=3u w=0.5u
X14 port vss cap_cmim l=5u w=5u
X15 port vss vss rhigh l=31u w=0.5u
.ends

.subckt trim_bank_fine tap b0 b1 b2 vdd vss
X0 tap net_u0 cap_cmim l=2u w=2u
X1 net_u0 b0 vss vss sg13_lv_nmos w=3u l=0.13u
X2 vss b0 net_u0 vss sg13_lv_nmos w=3u l=0.13u
X3 tap net_u1 cap_cmim l=2u w=2u
X4 net_u1 b1 vss vss sg13_lv_nmos w=3u l=0.13u
X5 vss b1 net_u1 vss sg13_lv_nmos w=3u l=0.13u
X6 tap net_u2 cap_cmim l=2u w=2u
X7 net_u2 b1 vss vss sg13_lv_nmos w=3u l=0.13u
X8 vss b1 net_u2 vss sg13_lv_nmos w=3u l=0.13u
X9 tap net_u3 cap_cmim l=2u w=2u
X10 net_u3 b2 vss vss sg13_lv_nmos w=3u l=0.13u
X11 vss b2 net_u3 vss sg13_lv_nmos w=3u l=0.13u
X12 tap net_u4 cap_cmim l=2u w=2u
X13 net_u4 b2 vss vss sg13_lv_nmos w=3u l=0.13u
X14 vss b2 net_u4 vss sg13_lv_nmos w=3u l=0.13u
X15 tap net_u5 cap_cmim l=2u w=2u
X16 net_u5 b2 vss vss sg13_lv_nmos w=3u l=0.13u
X17 vss b2 net_u5 vss sg13_lv_nmos w=3u l=0.13u
X18 tap net_u6 cap_cmim l=2u w=2u
X19 net_u6 b2 vss vss sg13_lv_nmos w=3u l=0.13u
X20 vss b2 net_u6 vss sg13_lv_nmos w=3u l=0.13u
.ends
