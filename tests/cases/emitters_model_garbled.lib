* emitters_model_garbled.lib
* An npn13G2 model whose thermal resistance is no arithmetic
.subckt npn13G2 c b e bn
.model npn13G2_NX_vbic npn
+ vef = 189
+ xis = 2.30
+ ea = 1.056
+ nf = 1.018
+ re = '7.13E+00*(4/Nx)**1*vbic_re'
+ rth = 'heat_sink(3.26E+03)'
.ends npn13G2
