* capacitors_mod.lib
* A cmim_core model without its edge capacitance
.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea)

.subckt cap_cmim PLUS MINUS
.param sf=1E-6
C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale=1
.ends cap_cmim
