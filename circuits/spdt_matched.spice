* SPDT with its external match

.subckt spdt_matched port t0 t1 on0 on1 off0 off1 vss
Xcell cport hub c0 c1 on0 on1 off0 off1 vss spdt

* hub match, two low-pass sections
* The on resistance (about 19 Ohm at ss_hot) and the coils' loss set a
* resistive floor near -16 dB at ss_hot, so L0, C1 and L1 lift the hub level
* in band, where the series resistance counts for less. The values are set at
* all five corners on the schematic cell with the wire loads below, for the
* stage's return loss first and this switch's own second.
* 116 pH: first section, into C1 (77 fF, in the cell)
XL0 port cport coil l=116p q=15 fq=30e9
* 292 pH: second section, into the hub
XL1 cport hub coil l=292p q=15 fq=30e9

* throw match
* 170 pH: series coil into the throw node, the same low-pass step up as at
* the hub
XLT0 c0 t0 coil l=170p q=15 fq=30e9
XLT1 c1 t1 coil l=170p q=15 fq=30e9

* estimated wire loads, scaled from the extracted SP4T (about 0.28 fF per um
* of series device on the hub, 0.27 fF per um of both devices on a throw)
* until this cell is drawn
Xwire_hub hub vss cparasitic c=27f
Xwire_t0 c0 vss cparasitic c=16f
Xwire_t1 c1 vss cparasitic c=16f
Xwire_port cport vss cparasitic c=5f
.ends spdt_matched
