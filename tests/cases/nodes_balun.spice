* nodes_balun.spice
* Extraction of balun/balun.spice written by hand in Magic's form, with every MIM unit of the schematic and made-up wiring
.subckt balun RFIN OUTP OUTN IBIAS VDD VSS
X0 S1 RFIN cap_cmim l=70.66u w=70.66u
X1 S1 RFIN cap_cmim l=70.66u w=70.66u
X2 S1 RFIN cap_cmim l=70.66u w=70.66u
X3 VB1 VSS cap_cmim l=57.59u w=57.59u
X4 VB1 VSS cap_cmim l=57.59u w=57.59u
X5 GM2 VSS cap_cmim l=36.44u w=36.44u
X6 G3 N1 cap_cmim l=51.59u w=51.59u
X7 G4 VDD cap_cmim l=51.59u w=51.59u
X8 BASE VSS cap_cmim l=36.44u w=36.44u
X9 D3 S7 cap_cmim l=51.59u w=51.59u
X10 G6 D3 cap_cmim l=51.59u w=51.59u
X11 D4 S9 cap_cmim l=51.59u w=51.59u
X12 G8 D4 cap_cmim l=51.59u w=51.59u
X13 DP OUTP cap_cmim l=57.7u w=57.7u
X14 DP OUTP cap_cmim l=57.7u w=57.7u
X15 DN OUTN cap_cmim l=57.7u w=57.7u
X16 DN OUTN cap_cmim l=57.7u w=57.7u
X17 VB2 VSS cap_cmim l=25.77u w=25.77u
X18 VB3 VSS cap_cmim l=57.62u w=57.62u
X19 VCS VSS cap_cmim l=25.77u w=25.77u
X20 N1 VB1 S1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=6u l=0.13u pre_layout=0
Cw0 RFIN VSS 1.5e-13
Cw1 RFIN S1 2e-14
Cw2 S1 VSS 7e-14
Cw3 S1 N1 1.7e-14
Cw4 N1 VSS 5e-14
Cw5 G3 VSS 4e-14
Cw6 G3 D3 6e-15
Cw7 G4 VSS 1.1e-13
Cw8 G4 D4 6e-15
Cw9 D3 VSS 7e-14
Cw10 D4 VSS 7e-14
Cw11 D3 T 2.5e-14
Cw12 D4 T 2.5e-14
Cw13 T VSS 1e-13
Cw14 S7 VSS 1.2e-13
Cw15 S9 VSS 1.2e-13
Cw16 G6 VSS 3.5e-14
Cw17 G8 VSS 3.5e-14
Cw18 DP VSS 1.3e-13
Cw19 DN VSS 1.3e-13
Cw20 OUTP VSS 1.5e-13
Cw21 OUTN VSS 1.5e-13
.ends balun
