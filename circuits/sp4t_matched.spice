* SP4T with its external match

.subckt sp4t_matched port t0 t1 t2 t3 on0 on1 on2 on3 off0 off1 off2 off3 vss
Xcell cport hub c0 c1 c2 c3 on0 on1 on2 on3 off0 off1 off2 off3 vss sp4t

* hub match, two low-pass sections
* The on resistance (about 30 Ohm at ss_hot) alone would set the return loss
* at both ends to -12.7 dB at low frequency. L0, C1 and L1 lift the hub
* level in band, where the series resistance counts for less. The values
* are set on the extracted cell at all five corners, whose hub holds 90 fF
* with every path off.
* 150 pH: first section, into C1 (95 fF, in the cell)
XL0 port cport coil l=150p q=15 fq=30e9
* 316 pH: second section, into the hub
XL1 cport hub coil l=316p q=15 fq=30e9

* throw match
* 163 pH: series coil into the throw node (40 fF on the extracted cell with
* its path on), the same low-pass step up as at the hub
XLT0 c0 t0 coil l=163p q=15 fq=30e9
XLT1 c1 t1 coil l=163p q=15 fq=30e9
XLT2 c2 t2 coil l=163p q=15 fq=30e9
XLT3 c3 t3 coil l=163p q=15 fq=30e9

.ends sp4t_matched
