* Test input in the layout of the kit's capacitor mismatch library, with a
* planted coefficient.
.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param mm_ok=1
R1 PLUS 1 r=55m
.param cap_carea_mm='agauss(1, 0.025, (mm_ok != 1 ? 0 : 1))'
C1 1 MINUS cmim_core l=l w=w scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
