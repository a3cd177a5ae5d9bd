* extracted_flat.spice
* Hand-written flat extraction of extracted_schematic.spice in Magic's form,
* with XM1's second finger drawn with drain and source swapped, and the net
* MID of XSTACK and the tail's emitters left unnamed, as LVS leaves nets
* that it matched among equals
.subckt balun RFIN OUTP OUTN IBIAS VDD VSS
X0 outp RFIN VSS VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
X1 VSS RFIN outp VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
X2 OUTN IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u pre_layout=0
X3 OUTN IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u pre_layout=0
X4 VDD outp VSS rppd l=10u w=1u b=0
X5 VDD outn VSS rppd l=10u w=1u b=0
X6 outn RFIN net_12_34 VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X7 net_12_34 RFIN VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X8 outp IBIAS emitter_ VSS npn13g2 nx=1
X9 outp IBIAS emitter VSS npn13g2 nx=1
X10 emitter_ VSS VSS rppd l=2u w=2u b=0
X11 emitter VSS VSS rppd l=2u w=2u b=0
Cw0 outp VSS 2e-15
.ends balun
