* capacitors_mod_mismatch.lib
* A cap_cmim mismatch parameter with no mismatch switch
.subckt cap_cmim PLUS MINUS
.param mm_ok=1
.param sf=1E-6
.param cap_carea_mm='agauss(1, 0.01)'
C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
