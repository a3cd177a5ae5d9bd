* budgets_small.spice
* Balun fragment for the budget file tests, written for them.
.subckt balun RFIN OUTP OUTN IBIAS VDD VSS
XCIN RFIN S1 cap_cmim w=70.655u l=70.655u m=2
XM1 N1 VB1 S1 VSS sg13_lv_nmos w=210u l=0.13u ng=42 m=1
XCC1 G3 N1 cap_cmim w=25.765u l=25.765u m=4
XCB1 VB1 VSS cap_cmim w=22.59u l=22.59u m=13
.ends
