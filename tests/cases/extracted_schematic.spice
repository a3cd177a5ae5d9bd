* extracted_schematic.spice
* Hand-written schematic of a small balun for the probe tests of sunweave.extracted
.subckt balun RFIN OUTP OUTN IBIAS VDD VSS
XM1 OUTP RFIN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM6A OUTN IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XM6B OUTN IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XR1 VDD OUTP VSS rppd w=1u l=10u m=1 b=0
XR2 VDD OUTN VSS rppd w=1u l=10u m=1 b=0
XSTACK OUTN RFIN VSS stack
XTAIL OUTP IBIAS VSS tail
.ends

.subckt stack D G S
XA1 D G MID S sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XA2 MID G S S sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt tail C BASE VSS
XQOUT1 C BASE EOUT1 VSS npn13G2 Nx=1
XQOUT2 C BASE EOUT2 VSS npn13G2 Nx=1
XR1 EOUT1 VSS VSS rppd w=2u l=2u m=1 b=0
XR2 EOUT2 VSS VSS rppd w=2u l=2u m=1 b=0
.ends
