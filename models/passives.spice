* CISTAP passive models outside the drawn core

* Coils and lines are outside the drawn core, and the kit has no inductor
* model, so they are lumped here. Series resistance gives Q = 15 at 30 GHz.
* Shunt capacitances are the kit's cparasitic, so they follow the cap corner.

* single coil
.subckt coil a b l=100p q=15 fq=30e9
L1 a m {l}
R1 m b {2*3.14159265*fq*l/q}
.ends coil

* coupled pair, one winding a1-a2 and one b1-b2, mutual k
.subckt coil_pair a1 a2 b1 b2 l=100p k=0.5 q=15 fq=30e9
L1 a1 ma {l}
R1 ma a2 {2*3.14159265*fq*l/q}
L2 b1 mb {l}
R2 mb b2 {2*3.14159265*fq*l/q}
K1 L1 L2 {k}
.ends coil_pair

* 50 Ohm microstrip, TopMetal2 over Metal1, three-section ladder
* About 0.33 pH/um and 0.133 fF/um (eps_eff near 4); loss about 0.8 dB/mm at
* 40 GHz is put in as series resistance per um.
.subckt rf_line a b vss len=150 lpu=0.333p cpu=0.133f rpu=9.2m
L1 a n1 {lpu*len/3}
R1 n1 m1 {rpu*len/3}
XC1 m1 vss cparasitic c={cpu*len/3}
L2 m1 n2 {lpu*len/3}
R2 n2 m2 {rpu*len/3}
XC2 m2 vss cparasitic c={cpu*len/3}
L3 m2 n3 {lpu*len/3}
R3 n3 b {rpu*len/3}
XC4 a vss cparasitic c={cpu*len/6}
XC5 b vss cparasitic c={cpu*len/6}
.ends rf_line

* wire from a shunt capacitor to its trim bank
* A 2 um Metal5 strap is about 0.6 pH/um and 60 mOhm/um, with 0.05 fF/um to
* the substrate.
.subckt tap_wire a b vss len=30 lpu=0.6p rpu=60m cpu=0.05f
L1 a m {lpu*len}
R1 m b {rpu*len}
XC1 a vss cparasitic c={cpu*len/2}
XC2 b vss cparasitic c={cpu*len/2}
.ends tap_wire
