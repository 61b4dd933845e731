v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=tap}
C {ipin.sym} -300 -470 0 0 {name=p2 lab=b0}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=b1}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=b2}
C {iopin.sym} -300 -380 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=vss}
T {trim_bank_fine} -300 -660 0 0 0.5 0.5 {}
T {Seven equal units switched 1, 2, 4 by b0, b1, b2. Each drain is biased through its rhigh} -300 -610 0 0 0.25 0.25 {}
T {to the complement of its own bit, which leaves no code with a DC path from vdd.} -300 -585 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MP0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=MN0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -480 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 -450 20 -410 {lab=b0_n}
C {lab_pin.sym} 20 -410 0 1 {name=l3 sig_type=std_logic lab=b0_n}
C {lab_pin.sym} 20 -380 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -350 0 1 {name=l5 sig_type=std_logic lab=vss}
N -20 -480 -20 -380 {lab=b0}
C {lab_pin.sym} -20 -480 0 0 {name=l6 sig_type=std_logic lab=b0}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -480 0 0 {name=MP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -380 0 0 {name=MN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -510 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -480 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 240 -450 240 -410 {lab=b1_n}
C {lab_pin.sym} 240 -410 0 1 {name=l9 sig_type=std_logic lab=b1_n}
C {lab_pin.sym} 240 -380 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -350 0 1 {name=l11 sig_type=std_logic lab=vss}
N 200 -480 200 -380 {lab=b1}
C {lab_pin.sym} 200 -480 0 0 {name=l12 sig_type=std_logic lab=b1}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -480 0 0 {name=MP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -380 0 0 {name=MN2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -510 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -480 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 460 -450 460 -410 {lab=b2_n}
C {lab_pin.sym} 460 -410 0 1 {name=l15 sig_type=std_logic lab=b2_n}
C {lab_pin.sym} 460 -380 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -350 0 1 {name=l17 sig_type=std_logic lab=vss}
N 420 -480 420 -380 {lab=b2}
C {lab_pin.sym} 420 -480 0 0 {name=l18 sig_type=std_logic lab=b2}
T {MP0 to MN2: one bias inverter per bit. They drive the rhigh ends at DC} 0 -580 0 0 0.2 0.2 {}
T {only, so minimum width and L = 0.5 um keep their leakage down.} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -160 0 0 {name=C0 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -190 0 0 {name=l19 sig_type=std_logic lab=tap}
N 0 -130 0 -30 {lab=d0}
C {lab_pin.sym} 0 -30 0 1 {name=l20 sig_type=std_logic lab=d0}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=M0 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l21 sig_type=std_logic lab=b0}
C {lab_pin.sym} 0 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 80 -100 0 0 {name=R0 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -130 0 1 {name=l24 sig_type=std_logic lab=d0}
C {lab_pin.sym} 80 -70 0 1 {name=l25 sig_type=std_logic lab=b0_n}
T {unit 0, bit b0} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 -160 0 0 {name=C1 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -190 0 0 {name=l26 sig_type=std_logic lab=tap}
N 240 -130 240 -30 {lab=d1}
C {lab_pin.sym} 240 -30 0 1 {name=l27 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=M1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 0 0 0 {name=l28 sig_type=std_logic lab=b1}
C {lab_pin.sym} 240 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 320 -100 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -130 0 1 {name=l31 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 -70 0 1 {name=l32 sig_type=std_logic lab=b1_n}
T {unit 1, bit b1} 200 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -160 0 0 {name=C2 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -190 0 0 {name=l33 sig_type=std_logic lab=tap}
N 480 -130 480 -30 {lab=d2}
C {lab_pin.sym} 480 -30 0 1 {name=l34 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l35 sig_type=std_logic lab=b1}
C {lab_pin.sym} 480 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 30 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 560 -100 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -130 0 1 {name=l38 sig_type=std_logic lab=d2}
C {lab_pin.sym} 560 -70 0 1 {name=l39 sig_type=std_logic lab=b1_n}
T {unit 2, bit b1} 440 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 -160 0 0 {name=C3 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -190 0 0 {name=l40 sig_type=std_logic lab=tap}
N 720 -130 720 -30 {lab=d3}
C {lab_pin.sym} 720 -30 0 1 {name=l41 sig_type=std_logic lab=d3}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l42 sig_type=std_logic lab=b2}
C {lab_pin.sym} 720 0 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 30 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 800 -100 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 1 {name=l45 sig_type=std_logic lab=d3}
C {lab_pin.sym} 800 -70 0 1 {name=l46 sig_type=std_logic lab=b2_n}
T {unit 3, bit b2} 680 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 -160 0 0 {name=C4 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -190 0 0 {name=l47 sig_type=std_logic lab=tap}
N 960 -130 960 -30 {lab=d4}
C {lab_pin.sym} 960 -30 0 1 {name=l48 sig_type=std_logic lab=d4}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=M4 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=l49 sig_type=std_logic lab=b2}
C {lab_pin.sym} 960 0 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1040 -100 0 0 {name=R4 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -130 0 1 {name=l52 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1040 -70 0 1 {name=l53 sig_type=std_logic lab=b2_n}
T {unit 4, bit b2} 920 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -160 0 0 {name=C5 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -190 0 0 {name=l54 sig_type=std_logic lab=tap}
N 1200 -130 1200 -30 {lab=d5}
C {lab_pin.sym} 1200 -30 0 1 {name=l55 sig_type=std_logic lab=d5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=M5 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 0 0 0 {name=l56 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1200 0 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 30 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1280 -100 0 0 {name=R5 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -130 0 1 {name=l59 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1280 -70 0 1 {name=l60 sig_type=std_logic lab=b2_n}
T {unit 5, bit b2} 1160 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 -160 0 0 {name=C6 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -190 0 0 {name=l61 sig_type=std_logic lab=tap}
N 1440 -130 1440 -30 {lab=d6}
C {lab_pin.sym} 1440 -30 0 1 {name=l62 sig_type=std_logic lab=d6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 0 0 0 {name=M6 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 0 0 0 {name=l63 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1440 0 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 30 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1520 -100 0 0 {name=R6 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -130 0 1 {name=l66 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1520 -70 0 1 {name=l67 sig_type=std_logic lab=b2_n}
T {unit 6, bit b2} 1400 70 0 0 0.2 0.2 {}
T {C0 to C6: cap_cmim 3.2 x 3.2 um, about 17 fF. With the off switch in series one code moves the tap} 0 120 0 0 0.2 0.2 {}
T {by about 8 fF (6.8 fF drawn at tt), half the step of trim_bank, so apn_0 and apn_m45 keep their match at codes 0 and 7.} 0 140 0 0 0.2 0.2 {}
T {M0 to M6: 24 um in 6 fingers of 4 um (even count, shared drains). The switch shrinks with the unit, so a code} 0 170 0 0 0.2 0.2 {}
T {keeps the same share of the unit, and Q stays near 10 at 39 GHz at code 7.} 0 190 0 0 0.2 0.2 {}
T {R0 to R6: rhigh 0.5 x 40 um, about 119 kOhm, as in trim_bank.} 0 240 0 0 0.2 0.2 {}
