* SP4T with its external match

.subckt sp4t_matched port t0 t1 t2 t3 on0 on1 on2 on3 off0 off1 off2 off3 vss
Xcell cport hub c0 c1 c2 c3 on0 on1 on2 on3 off0 off1 off2 off3 vss sp4t

* hub match, two low-pass sections
* The on resistance (26 Ohm at ss_hot) alone would set the return loss at
* both ends to -13.7 dB at low frequency. L0, C1 and L1 lift the hub to
* about 70 Ohm in band, where the series resistance counts for less.
* 93 pH: first section, into C1 (65 fF, in the cell)
XL0 port cport coil l=93p q=15 fq=30e9
* 238 pH: second section, into the 47 fF hub (devices and wire)
XL1 cport hub coil l=238p q=15 fq=30e9

* throw match
* 131 pH: series coil into the 24 fF throw node (devices and wire), the
* same low-pass step up as at the hub
XLT0 c0 t0 coil l=131p q=15 fq=30e9
XLT1 c1 t1 coil l=131p q=15 fq=30e9
XLT2 c2 t2 coil l=131p q=15 fq=30e9
XLT3 c3 t3 coil l=131p q=15 fq=30e9

* estimated wire loads
* hub: four 20 um TopMetal1 arms at 0.12 fF/um and the coil landing
* throw: 15 um strap from series source to shunt drain, and the coil landing
* cport: strap from C1 to the coil landings
Xwire_hub hub vss cparasitic c=6f
Xwire_t0 c0 vss cparasitic c=3f
Xwire_t1 c1 vss cparasitic c=3f
Xwire_t2 c2 vss cparasitic c=3f
Xwire_t3 c3 vss cparasitic c=3f
Xwire_port cport vss cparasitic c=2f
.ends sp4t_matched
