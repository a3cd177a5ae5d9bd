* nodes_mim_high_past.spice
* Extraction of nodes_schematic.spice written by hand in Magic's form, with one CIN unit 20.55 um long, 1.1 % more MIM than the schematic
.subckt balun RFIN OUTP OUTN IBIAS VDD VSS
X0 S1 RFIN cap_cmim l=20.55u w=20u
X1 S1 RFIN cap_cmim l=20u w=20u
X2 N1 VB1 S1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 S1 VB1 N1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 VDD D3 VSS rppd l=7.71u w=4u b=0
X5 VDD D4 VSS rppd l=7.71u w=4u b=0
X6 OUTP DP cap_cmim l=10u w=10u
X7 OUTN DN cap_cmim l=10u w=10u
Cw0 RFIN S1 2e-15
Cw1 RFIN VSS 2e-14
Cw2 S1 VSS 1.245e-14
Cw3 N1 S1 3e-15
Cw4 D3 VSS 2.1e-14
Cw5 D3 x1_n 1e-15
Cw6 D4 VSS 2.2e-14
Cw7 DP VSS 8.5e-14
Cw8 DP OUTP 5e-15
Cw9 DN VSS 8.5e-14
Cw10 DN OUTN 5e-15
Cw11 OUTP VSS 3e-15
Cw12 OUTN VSS 3e-15
Cw13 VSS net_0_0 1e-16
Rfloat0 net_0_0 0 1e15
.ends balun
