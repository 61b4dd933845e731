v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

P 4 5 -120 -60 120 -60 120 60 -120 60 -120 -60 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=port dir=inout}
L 4 -120 -40 -140 -40 {}
T {port} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=hub dir=inout}
L 4 -120 -20 -140 -20 {}
T {hub} -115 -26 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=t0 dir=inout}
L 4 120 -40 140 -40 {}
T {t0} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=t1 dir=inout}
L 4 120 -20 140 -20 {}
T {t1} 115 -26 0 1 0.2 0.2 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=on0 dir=in}
L 4 -40 -60 -40 -80 {}
T {on0} -48 -56 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=on1 dir=in}
L 4 0 -60 0 -80 {}
T {on1} -8 -56 0 0 0.2 0.2 {}
B 5 -42.5 77.5 -37.5 82.5 {name=off0 dir=in}
L 4 -40 60 -40 80 {}
T {off0} -48 44 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=off1 dir=in}
L 4 0 60 0 80 {}
T {off1} -8 44 0 0 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
L 4 80 60 80 80 {}
T {vss} 72 44 0 0 0.2 0.2 {}
T {@symname} -30 85 0 0 0.3 0.3 {}
T {@name} -30 -105 0 0 0.2 0.2 {}
