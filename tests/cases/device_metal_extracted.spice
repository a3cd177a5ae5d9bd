* nmos_w2_l0p13_ng2, extracted by Magic
.subckt nmos_w2_l0p13_ng2 D G S VSS
X0 S G D VSS sg13_lv_nmos ad=0.19p pd=2.38u as=0.19p ps=2.38u w=1u l=0.13u pre_layout=0
X1 D G S VSS sg13_lv_nmos ad=0.19p pd=2.38u as=0.19p ps=2.38u w=1u l=0.13u pre_layout=0
Rfloat0 net_0_0 0 1e15
Cw0 D S 1.5e-15
Cw1 D S 0.25e-15
Cw2 D VSS 3e-16
Cw3 G VSS 4.99e-17
Cw4 S VSS 2e-15
Cw5 D G 5.01e-17
Cw6 S net_0_0 1e-16
.ends nmos_w2_l0p13_ng2
