* nodes_schematic.spice
* Balun fragment for the node check tests, written for them.
.subckt balun RFIN OUTP OUTN IBIAS VDD VSS
XCIN S1 RFIN cap_cmim w=20u l=20u m=2
XM1 N1 VB1 S1 VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XRLB3 VDD D3 VSS rppd w=4u l=7.71u m=1 b=0
XRLB4 VDD D4 VSS rppd w=4u l=7.71u m=1 b=0
XCOP OUTP DP cap_cmim w=10u l=10u m=1
XCON OUTN DN cap_cmim w=10u l=10u m=1
.ends
