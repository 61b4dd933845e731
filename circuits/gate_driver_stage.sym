v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
L 4 -80 -20 -100 -20 {}
T {in} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=on dir=out}
L 4 80 -20 100 -20 {}
T {on} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=off dir=out}
L 4 80 0 100 0 {}
T {off} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -40 0 -60 {}
T {vdd} -8 -36 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} -8 24 0 0 0.2 0.2 {}
T {@symname} -30 65 0 0 0.3 0.3 {}
T {@name} -30 -85 0 0 0.2 0.2 {}
