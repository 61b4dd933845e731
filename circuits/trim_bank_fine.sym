v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 20 -80 20 {}
L 4 -100 50 -80 50 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=tap dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=b0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=b1 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=b2 dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {tap} -75 -50 0 0 0.2 0.2 {}
T {b0} -75 -20 0 0 0.2 0.2 {}
T {b1} -75 10 0 0 0.2 0.2 {}
T {b2} -75 40 0 0 0.2 0.2 {}
T {vdd} 5 -65 0 0 0.2 0.2 {}
T {vss} 5 50 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
