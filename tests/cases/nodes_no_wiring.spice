* nodes_no_wiring.spice
* Extraction of nodes_schematic.spice written by hand in Magic's form, with no wiring capacitor
.subckt balun RFIN OUTP OUTN IBIAS VDD VSS
X0 S1 RFIN cap_cmim l=20u w=20u
X1 S1 RFIN cap_cmim l=20u w=20u
X2 N1 VB1 S1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 S1 VB1 N1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 VDD D3 VSS rppd l=7.71u w=4u b=0
X5 VDD D4 VSS rppd l=7.71u w=4u b=0
X6 OUTP DP cap_cmim l=10u w=10u
X7 OUTN DN cap_cmim l=10u w=10u
Rfloat0 net_0_0 0 1e15
.ends balun
