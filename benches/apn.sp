* APN testbench, four networks between 50 Ohm ports

* Run from the project root after `make synth`, with the kit's .spiceinit:
*   SPICE_USERINIT_DIR=$PDK_ROOT/$PDK/libs.tech/ngspice ngspice -b benches/apn.sp
* Swap the cap_typ line for cap_wcs (x1.1) or cap_bcs (x0.9) to run a corner.
.lib cornerCAP.lib cap_typ
*.lib cornerCAP.lib cap_wcs
*.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_typ
*.lib cornerRES.lib res_wcs
*.lib cornerRES.lib res_bcs

.include ../models/passives.spice
.include ../circuits/apn_p90.spice
.include ../circuits/apn_p45.spice
.include ../circuits/apn_0.spice
.include ../circuits/apn_m45.spice

* state 0, +90 deg (reference)
V1 in0 0 dc 0 ac 1 portnum 1 z0 50
V2 out0 0 dc 0 ac 0 portnum 2 z0 50
X0 in0 out0 tap0 0 apn_p90

* state 1, +45 deg
V3 in1 0 dc 0 ac 0 portnum 3 z0 50
V4 out1 0 dc 0 ac 0 portnum 4 z0 50
X1 in1 out1 tap1 0 apn_p45

* state 2, 0 deg
V5 in2 0 dc 0 ac 0 portnum 5 z0 50
V6 out2 0 dc 0 ac 0 portnum 6 z0 50
X2 in2 out2 tap2 0 apn_0

* state 3, -45 deg
V7 in3 0 dc 0 ac 0 portnum 7 z0 50
V8 out3 0 dc 0 ac 0 portnum 8 z0 50
X3 in3 out3 tap3 0 apn_m45

* Load each tap with its own trim bank at reset code 4 (BANK_CODE4_FF in
* cistap/design.py), trim_bank on Cb2 and trim_bank_fine on Cb1. apn_m45
* absorbs 7 fF less, so state 3 shows the offset at reset that trim takes out.
XB0 tap0 0 cap_cmim w=10.88u l=10.88u $ 179.3 fF
XB1 tap1 0 cap_cmim w=10.88u l=10.88u $ 179.3 fF
XB2 tap2 0 cap_cmim w=7.97u l=7.97u $ 96.5 fF
XB3 tap3 0 cap_cmim w=7.97u l=7.97u $ 96.5 fF

.control
set num_threads=1

* sweep the band in 0.25 GHz steps, so 28 GHz is point 15 and 39 GHz is point 59
sp lin 78 24.25g 43.5g

* phase error of each state against state 0, deg
let e1 = 180/pi*ph(S_4_3/S_2_1*exp(j(-pi/4)))
let e2 = 180/pi*ph(S_6_5/S_2_1*exp(j(-pi/2)))
let e3 = 180/pi*ph(S_8_7/S_2_1*exp(j(-3*pi/4)))

let e1_28ghz_deg = e1[15]
let e2_28ghz_deg = e2[15]
let e3_28ghz_deg = e3[15]
let e1_39ghz_deg = e1[59]
let e2_39ghz_deg = e2[59]
let e3_39ghz_deg = e3[59]
let e1_worst_deg = vecmax(abs(e1))
let e2_worst_deg = vecmax(abs(e2))
let e3_worst_deg = vecmax(abs(e3))
let e1_ripple_deg = (vecmax(e1) - vecmin(e1))/2
let e2_ripple_deg = (vecmax(e2) - vecmin(e2))/2
let e3_ripple_deg = (vecmax(e3) - vecmin(e3))/2

* worst match and loss of each network
let s11_p90_db = vecmax(db(S_1_1))
let s11_p45_db = vecmax(db(S_3_3))
let s11_0_db = vecmax(db(S_5_5))
let s11_m45_db = vecmax(db(S_7_7))
let loss_p90_db = -vecmin(db(S_2_1))
let loss_p45_db = -vecmin(db(S_4_3))
let loss_0_db = -vecmin(db(S_6_5))
let loss_m45_db = -vecmin(db(S_8_7))

let f28_ghz = real(frequency[15])/1e9
let f39_ghz = real(frequency[59])/1e9
print f28_ghz f39_ghz
print e1_28ghz_deg e2_28ghz_deg e3_28ghz_deg
print e1_39ghz_deg e2_39ghz_deg e3_39ghz_deg
print e1_worst_deg e2_worst_deg e3_worst_deg
print e1_ripple_deg e2_ripple_deg e3_ripple_deg
print s11_p90_db s11_p45_db s11_0_db s11_m45_db
print loss_p90_db loss_p45_db loss_0_db loss_m45_db
.endc

.end
