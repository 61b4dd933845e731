* SPDT stand-in of plain elements

* Each throw's series branch holds coff alone, and its on branch (ron beside
* con - coff) is switched in by its on gate. The shunt resistor is switched
* in by its off gate. Each switch is a B source of 1 mOhm with its gate at
* 1.2 V and open at 0 V, because ngspice's own switch keeps its initial
* state in an .ac run.
.subckt spdt port hub t0 t1 on0 on1 off0 off1 vss
* port C1 and bleed, hub wiring
C1 port vss 65f
R1 port vss 27k
Chub hub vss 32f

* throw 0: ron 12, con 22f, coff 20f, rsh 50, csh 25f
Coff0 hub t0 20f
Bon0 hub y0 i = v(hub, y0) * v(on0, vss) / 1.2m
Ron0 y0 t0 12
Cx0 y0 t0 2f
Csh0 t0 vss 25f
Bsh0 t0 z0 i = v(t0, z0) * v(off0, vss) / 1.2m
Rsh0 z0 vss 50

* throw 1: ron 15, con 24f, coff 21f, rsh 55, csh 27f
Coff1 hub t1 21f
Bon1 hub y1 i = v(hub, y1) * v(on1, vss) / 1.2m
Ron1 y1 t1 15
Cx1 y1 t1 3f
Csh1 t1 vss 27f
Bsh1 t1 z1 i = v(t1, z1) * v(off1, vss) / 1.2m
Rsh1 z1 vss 55
.ends spdt
