* cornerCAP.lib
* Capacitor corners with a typical cap_carea that is no number and no
* worst-case section
.LIB cap_typ
.param cap_carea = 1.5E-15*
.ENDL cap_typ

.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.ENDL cap_bcs
