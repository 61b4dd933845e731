v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate driver of the 180-degree stage, two inverters} -420 -260 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -170 0 0 {name=p2 lab=on}
C {opin.sym} -400 -140 0 0 {name=p3 lab=off}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vss}
T {shunt gates, inverted} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MP1 w=12u l=0.13u ng=8 model=sg13_lv_pmos spiceprefix=X m=1}
N 120 -150 120 -170 {lab=vdd}
C {lab_pin.sym} 120 -170 1 0 {name=l1 sig_type=std_logic lab=vdd}
N 80 -120 60 -120 {lab=in}
C {lab_pin.sym} 60 -120 0 0 {name=l2 sig_type=std_logic lab=in}
N 120 -90 120 -70 {lab=off}
C {lab_pin.sym} 120 -70 3 0 {name=l3 sig_type=std_logic lab=off}
N 120 -120 140 -120 {lab=vdd}
C {lab_pin.sym} 140 -120 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {12 um, 1.33 times MN1: off rises
0.16 ns after in (ss_cold). A wider
pMOS loads the inv_1 that drives in
and slows its rising edge, the
worst path} 140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MN1 w=9u l=0.13u ng=6 model=sg13_lv_nmos spiceprefix=X m=1}
N 120 30 120 10 {lab=off}
C {lab_pin.sym} 120 10 1 0 {name=l5 sig_type=std_logic lab=off}
N 80 60 60 60 {lab=in}
C {lab_pin.sym} 60 60 0 0 {name=l6 sig_type=std_logic lab=in}
N 120 90 120 110 {lab=vss}
C {lab_pin.sym} 120 110 3 0 {name=l7 sig_type=std_logic lab=vss}
N 120 60 140 60 {lab=vss}
C {lab_pin.sym} 140 60 2 0 {name=l8 sig_type=std_logic lab=vss}
T {9 um: off falls 0.16 ns after an
in edge that the inv_1 takes
0.35 ns to make (10-90 %, ss_cold),
into 100 fF of drive net} 140 100 0 0 0.2 0.2 {}
T {series gates, same sense as in} 320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -120 0 0 {name=MP2 w=16u l=0.13u ng=8 model=sg13_lv_pmos spiceprefix=X m=1}
N 440 -150 440 -170 {lab=vdd}
C {lab_pin.sym} 440 -170 1 0 {name=l9 sig_type=std_logic lab=vdd}
N 400 -120 380 -120 {lab=off}
C {lab_pin.sym} 380 -120 0 0 {name=l10 sig_type=std_logic lab=off}
N 440 -90 440 -70 {lab=on}
C {lab_pin.sym} 440 -70 3 0 {name=l11 sig_type=std_logic lab=on}
N 440 -120 460 -120 {lab=vdd}
C {lab_pin.sym} 460 -120 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {16 um, 1.6 times MN2: on rises
0.27 ns after in (ss_cold), within
5 ps of its fall} 460 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=MN2 w=10u l=0.13u ng=5 model=sg13_lv_nmos spiceprefix=X m=1}
N 440 30 440 10 {lab=on}
C {lab_pin.sym} 440 10 1 0 {name=l13 sig_type=std_logic lab=on}
N 400 60 380 60 {lab=off}
C {lab_pin.sym} 380 60 0 0 {name=l14 sig_type=std_logic lab=off}
N 440 90 440 110 {lab=vss}
C {lab_pin.sym} 440 110 3 0 {name=l15 sig_type=std_logic lab=vss}
N 440 60 460 60 {lab=vss}
C {lab_pin.sym} 460 60 2 0 {name=l16 sig_type=std_logic lab=vss}
T {10 um: with the sizes beside it,
the smallest driver of the sweep
(benches/gate_driver_sweep.py)
within 0.27 ns at ss_hot and ss_cold} 460 100 0 0 0.2 0.2 {}
