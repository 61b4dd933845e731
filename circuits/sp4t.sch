v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SP4T, series-shunt, 0 V RF
path} -420 -420 0 0 0.2 0.2 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=port}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=hub}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=t0}
C {iopin.sym} -400 -250 0 0 {name=p4 lab=t1}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=t2}
C {iopin.sym} -400 -190 0 0 {name=p6 lab=t3}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=on0}
C {ipin.sym} -400 -130 0 0 {name=p8 lab=on1}
C {ipin.sym} -400 -100 0 0 {name=p9 lab=on2}
C {ipin.sym} -400 -70 0 0 {name=p10 lab=on3}
C {ipin.sym} -400 -40 0 0 {name=p11 lab=off0}
C {ipin.sym} -400 -10 0 0 {name=p12 lab=off1}
C {ipin.sym} -400 20 0 0 {name=p13 lab=off2}
C {ipin.sym} -400 50 0 0 {name=p14 lab=off3}
C {iopin.sym} -400 80 0 0 {name=p15 lab=vss}
T {hub match and DC return} 80 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 -300 0 0 {name=C1 model=cap_cmim w=7.7e-6 l=7.7e-6 m=1 spiceprefix=X}
N 120 -330 120 -350 {lab=port}
C {lab_pin.sym} 120 -350 1 0 {name=l1 sig_type=std_logic lab=port}
N 120 -270 120 -250 {lab=vss}
C {lab_pin.sym} 120 -250 3 0 {name=l2 sig_type=std_logic lab=vss}
T {95 fF: middle shunt of the
two-section hub match, set with
L0 and L1 on the drawn hub} 140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 -300 0 0 {name=RB w=0.5e-6 l=31e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 420 -330 420 -350 {lab=port}
C {lab_pin.sym} 420 -350 1 0 {name=l3 sig_type=std_logic lab=port}
N 420 -270 420 -250 {lab=vss}
C {lab_pin.sym} 420 -250 3 0 {name=l4 sig_type=std_logic lab=vss}
T {100 kOhm: holds the RF path at
0 V} 440 -260 0 0 0.2 0.2 {}
T {path 0} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MS0 w=30u l=0.13u ng=12 model=sg13_lv_nmos spiceprefix=X m=1}
N 220 -90 220 -110 {lab=hub}
C {lab_pin.sym} 220 -110 1 0 {name=l5 sig_type=std_logic lab=hub}
N 180 -60 160 -60 {lab=gs0}
C {lab_pin.sym} 160 -60 0 0 {name=l6 sig_type=std_logic lab=gs0}
N 220 -30 220 -10 {lab=t0}
C {lab_pin.sym} 220 -10 3 0 {name=l7 sig_type=std_logic lab=t0}
N 220 -60 240 -60 {lab=vss}
C {lab_pin.sym} 240 -60 2 0 {name=l8 sig_type=std_logic lab=vss}
T {30 um in 2.5 um fingers: about
30 Ohm at ss_hot. The drawn cell's
finger straps add hub capacitance
in step with the width, and 30 um
gave the best return loss} 240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 80 -60 0 0 {name=RS0 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 80 -90 80 -110 {lab=on0}
C {lab_pin.sym} 80 -110 1 0 {name=l9 sig_type=std_logic lab=on0}
N 80 -30 80 -10 {lab=gs0}
C {lab_pin.sym} 80 -10 3 0 {name=l10 sig_type=std_logic lab=gs0}
T {10 kOhm: the gate floats at RF} 100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MH0 w=20u l=0.13u ng=8 model=sg13_lv_nmos spiceprefix=X m=1}
N 220 110 220 90 {lab=t0}
C {lab_pin.sym} 220 90 1 0 {name=l11 sig_type=std_logic lab=t0}
N 180 140 160 140 {lab=gh0}
C {lab_pin.sym} 160 140 0 0 {name=l12 sig_type=std_logic lab=gh0}
N 220 170 220 190 {lab=vss}
C {lab_pin.sym} 220 190 3 0 {name=l13 sig_type=std_logic lab=vss}
N 220 140 240 140 {lab=vss}
C {lab_pin.sym} 240 140 2 0 {name=l14 sig_type=std_logic lab=vss}
T {20 um: 20.6 dB isolation at
43.5 GHz and ss_hot, extracted
(budget 20 dB). Its off capacitance
is part of the throw match} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 80 140 0 0 {name=RH0 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 80 110 80 90 {lab=off0}
C {lab_pin.sym} 80 90 1 0 {name=l15 sig_type=std_logic lab=off0}
N 80 170 80 190 {lab=gh0}
C {lab_pin.sym} 80 190 3 0 {name=l16 sig_type=std_logic lab=gh0}
T {path 1} 560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -60 0 0 {name=MS1 w=30u l=0.13u ng=12 model=sg13_lv_nmos spiceprefix=X m=1}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 720 140 0 0 {name=MH1 w=20u l=0.13u ng=8 model=sg13_lv_nmos spiceprefix=X m=1}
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
T {path 2} 1080 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -60 0 0 {name=MS2 w=30u l=0.13u ng=12 model=sg13_lv_nmos spiceprefix=X m=1}
N 1260 -90 1260 -110 {lab=hub}
C {lab_pin.sym} 1260 -110 1 0 {name=l29 sig_type=std_logic lab=hub}
N 1220 -60 1200 -60 {lab=gs2}
C {lab_pin.sym} 1200 -60 0 0 {name=l30 sig_type=std_logic lab=gs2}
N 1260 -30 1260 -10 {lab=t2}
C {lab_pin.sym} 1260 -10 3 0 {name=l31 sig_type=std_logic lab=t2}
N 1260 -60 1280 -60 {lab=vss}
C {lab_pin.sym} 1280 -60 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1120 -60 0 0 {name=RS2 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1120 -90 1120 -110 {lab=on2}
C {lab_pin.sym} 1120 -110 1 0 {name=l33 sig_type=std_logic lab=on2}
N 1120 -30 1120 -10 {lab=gs2}
C {lab_pin.sym} 1120 -10 3 0 {name=l34 sig_type=std_logic lab=gs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 140 0 0 {name=MH2 w=20u l=0.13u ng=8 model=sg13_lv_nmos spiceprefix=X m=1}
N 1260 110 1260 90 {lab=t2}
C {lab_pin.sym} 1260 90 1 0 {name=l35 sig_type=std_logic lab=t2}
N 1220 140 1200 140 {lab=gh2}
C {lab_pin.sym} 1200 140 0 0 {name=l36 sig_type=std_logic lab=gh2}
N 1260 170 1260 190 {lab=vss}
C {lab_pin.sym} 1260 190 3 0 {name=l37 sig_type=std_logic lab=vss}
N 1260 140 1280 140 {lab=vss}
C {lab_pin.sym} 1280 140 2 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1120 140 0 0 {name=RH2 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1120 110 1120 90 {lab=off2}
C {lab_pin.sym} 1120 90 1 0 {name=l39 sig_type=std_logic lab=off2}
N 1120 170 1120 190 {lab=gh2}
C {lab_pin.sym} 1120 190 3 0 {name=l40 sig_type=std_logic lab=gh2}
T {path 3} 1600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -60 0 0 {name=MS3 w=30u l=0.13u ng=12 model=sg13_lv_nmos spiceprefix=X m=1}
N 1780 -90 1780 -110 {lab=hub}
C {lab_pin.sym} 1780 -110 1 0 {name=l41 sig_type=std_logic lab=hub}
N 1740 -60 1720 -60 {lab=gs3}
C {lab_pin.sym} 1720 -60 0 0 {name=l42 sig_type=std_logic lab=gs3}
N 1780 -30 1780 -10 {lab=t3}
C {lab_pin.sym} 1780 -10 3 0 {name=l43 sig_type=std_logic lab=t3}
N 1780 -60 1800 -60 {lab=vss}
C {lab_pin.sym} 1800 -60 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1640 -60 0 0 {name=RS3 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1640 -90 1640 -110 {lab=on3}
C {lab_pin.sym} 1640 -110 1 0 {name=l45 sig_type=std_logic lab=on3}
N 1640 -30 1640 -10 {lab=gs3}
C {lab_pin.sym} 1640 -10 3 0 {name=l46 sig_type=std_logic lab=gs3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 140 0 0 {name=MH3 w=20u l=0.13u ng=8 model=sg13_lv_nmos spiceprefix=X m=1}
N 1780 110 1780 90 {lab=t3}
C {lab_pin.sym} 1780 90 1 0 {name=l47 sig_type=std_logic lab=t3}
N 1740 140 1720 140 {lab=gh3}
C {lab_pin.sym} 1720 140 0 0 {name=l48 sig_type=std_logic lab=gh3}
N 1780 170 1780 190 {lab=vss}
C {lab_pin.sym} 1780 190 3 0 {name=l49 sig_type=std_logic lab=vss}
N 1780 140 1800 140 {lab=vss}
C {lab_pin.sym} 1800 140 2 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1640 140 0 0 {name=RH3 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1640 110 1640 90 {lab=off3}
C {lab_pin.sym} 1640 90 1 0 {name=l51 sig_type=std_logic lab=off3}
N 1640 170 1640 190 {lab=gh3}
C {lab_pin.sym} 1640 190 3 0 {name=l52 sig_type=std_logic lab=gh3}
