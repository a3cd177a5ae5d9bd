* nmos_w2_l0p13_ng2, extracted by Magic
.subckt nmos_w2_l0p13_ng2 D G S VSS
X0 S G D VSS sg13_lv_nmos w=1u l=0.13u
Cw0 D S 1.5e-15
Cw1 D S one
.ends nmos_w2_l0p13_ng2
