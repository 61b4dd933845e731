* SPDT with its external match

.subckt spdt_matched port t0 t1 on0 on1 off0 off1 vss l0=95p l1=250p lt=140p
Xcell cport hub c0 c1 on0 on1 off0 off1 vss spdt

* hub match, two low-pass sections
* The on resistance (about 19 Ohm at ss_hot) and the coils' loss set a
* resistive floor near -16 dB at ss_hot, so L0, C1 and L1 lift the hub level
* in band, where the series resistance counts for less. The coils are set on
* the extracted cell at all five corners, for the stage's return loss first,
* then the cascade's S11 at ss_hot, within the 2.1 dB on-path loss. Each
* coil is a parameter, so that a tuning run can alter it.
* 95 pH: first section, into C1 (59 fF, in the cell)
XL0 port cport coil l={l0} q=15 fq=30e9
* 250 pH: second section, into the hub
XL1 cport hub coil l={l1} q=15 fq=30e9

* throw match
* 140 pH: series coil into the throw node, the same low-pass step up as at
* the hub
XLT0 c0 t0 coil l={lt} q=15 fq=30e9
XLT1 c1 t1 coil l={lt} q=15 fq=30e9

.ends spdt_matched
