v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SPDT, series-shunt, 0 V RF
path} -420 -420 0 0 0.2 0.2 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=port}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=hub}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=t0}
C {iopin.sym} -400 -250 0 0 {name=p4 lab=t1}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=on0}
C {ipin.sym} -400 -190 0 0 {name=p6 lab=on1}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=off0}
C {ipin.sym} -400 -130 0 0 {name=p8 lab=off1}
C {iopin.sym} -400 -100 0 0 {name=p9 lab=vss}
T {hub match and DC return} 80 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 -300 0 0 {name=C1 model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
N 120 -330 120 -350 {lab=port}
C {lab_pin.sym} 120 -350 1 0 {name=l1 sig_type=std_logic lab=port}
N 120 -270 120 -250 {lab=vss}
C {lab_pin.sym} 120 -250 3 0 {name=l2 sig_type=std_logic lab=vss}
T {59 fF: middle shunt of the
two-section hub match, set with
L0 and L1 on the extracted cell
at all five corners} 140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 -300 0 0 {name=RB w=0.5e-6 l=31e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 420 -330 420 -350 {lab=port}
C {lab_pin.sym} 420 -350 1 0 {name=l3 sig_type=std_logic lab=port}
N 420 -270 420 -250 {lab=vss}
C {lab_pin.sym} 420 -250 3 0 {name=l4 sig_type=std_logic lab=vss}
T {100 kOhm: holds the RF path at
0 V} 440 -260 0 0 0.2 0.2 {}
T {path 0} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MS0 w=47.5u l=0.13u ng=19 model=sg13_lv_nmos spiceprefix=X m=1}
N 220 -90 220 -110 {lab=hub}
C {lab_pin.sym} 220 -110 1 0 {name=l5 sig_type=std_logic lab=hub}
N 180 -60 160 -60 {lab=gs0}
C {lab_pin.sym} 160 -60 0 0 {name=l6 sig_type=std_logic lab=gs0}
N 220 -30 220 -10 {lab=t0}
C {lab_pin.sym} 220 -10 3 0 {name=l7 sig_type=std_logic lab=t0}
N 220 -60 240 -60 {lab=vss}
C {lab_pin.sym} 240 -60 2 0 {name=l8 sig_type=std_logic lab=vss}
T {47.5 um in 2.5 um fingers: 19 Ohm
at ss_hot, wider than the SP4T's
30 um as only one off throw loads
the hub. Return loss is best near 48 um} 240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 80 -60 0 0 {name=RS0 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 80 -90 80 -110 {lab=on0}
C {lab_pin.sym} 80 -110 1 0 {name=l9 sig_type=std_logic lab=on0}
N 80 -30 80 -10 {lab=gs0}
C {lab_pin.sym} 80 -10 3 0 {name=l10 sig_type=std_logic lab=gs0}
T {10 kOhm: the gate floats at RF} 100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MH0 w=12.5u l=0.13u ng=5 model=sg13_lv_nmos spiceprefix=X m=1}
N 220 110 220 90 {lab=t0}
C {lab_pin.sym} 220 90 1 0 {name=l11 sig_type=std_logic lab=t0}
N 180 140 160 140 {lab=gh0}
C {lab_pin.sym} 160 140 0 0 {name=l12 sig_type=std_logic lab=gh0}
N 220 170 220 190 {lab=vss}
C {lab_pin.sym} 220 190 3 0 {name=l13 sig_type=std_logic lab=vss}
N 220 140 240 140 {lab=vss}
C {lab_pin.sym} 240 140 2 0 {name=l14 sig_type=std_logic lab=vss}
T {12.5 um: 21 dB isolation at
43.5 GHz and ss_hot. Its off
capacitance is part of the
throw match} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 80 140 0 0 {name=RH0 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 80 110 80 90 {lab=off0}
C {lab_pin.sym} 80 90 1 0 {name=l15 sig_type=std_logic lab=off0}
N 80 170 80 190 {lab=gh0}
C {lab_pin.sym} 80 190 3 0 {name=l16 sig_type=std_logic lab=gh0}
T {path 1} 560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -60 0 0 {name=MS1 w=47.5u l=0.13u ng=19 model=sg13_lv_nmos spiceprefix=X m=1}
N 740 -90 740 -110 {lab=hub}
C {lab_pin.sym} 740 -110 1 0 {name=l17 sig_type=std_logic lab=hub}
N 700 -60 680 -60 {lab=gs1}
C {lab_pin.sym} 680 -60 0 0 {name=l18 sig_type=std_logic lab=gs1}
N 740 -30 740 -10 {lab=t1}
C {lab_pin.sym} 740 -10 3 0 {name=l19 sig_type=std_logic lab=t1}
N 740 -60 760 -60 {lab=vss}
C {lab_pin.sym} 760 -60 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 600 -60 0 0 {name=RS1 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 600 -90 600 -110 {lab=on1}
C {lab_pin.sym} 600 -110 1 0 {name=l21 sig_type=std_logic lab=on1}
N 600 -30 600 -10 {lab=gs1}
C {lab_pin.sym} 600 -10 3 0 {name=l22 sig_type=std_logic lab=gs1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 140 0 0 {name=MH1 w=12.5u l=0.13u ng=5 model=sg13_lv_nmos spiceprefix=X m=1}
N 740 110 740 90 {lab=t1}
C {lab_pin.sym} 740 90 1 0 {name=l23 sig_type=std_logic lab=t1}
N 700 140 680 140 {lab=gh1}
C {lab_pin.sym} 680 140 0 0 {name=l24 sig_type=std_logic lab=gh1}
N 740 170 740 190 {lab=vss}
C {lab_pin.sym} 740 190 3 0 {name=l25 sig_type=std_logic lab=vss}
N 740 140 760 140 {lab=vss}
C {lab_pin.sym} 760 140 2 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 600 140 0 0 {name=RH1 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 600 110 600 90 {lab=off1}
C {lab_pin.sym} 600 90 1 0 {name=l27 sig_type=std_logic lab=off1}
N 600 170 600 190 {lab=gh1}
C {lab_pin.sym} 600 190 3 0 {name=l28 sig_type=std_logic lab=gh1}
