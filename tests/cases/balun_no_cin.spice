* balun_no_cin.spice
* The committed balun schematic, without CIN, for the layout tests.
.subckt balun RFIN OUTP OUTN IBIAS VDD VSS
*.PININFO RFIN:I OUTP:O OUTN:O IBIAS:I VDD:B VSS:B
XM1 N1 VB1 S1 VSS sg13_lv_nmos w=168u l=0.13u ng=28 m=1
XM2 S1 GM2 VSS VSS sg13_lv_nmos w=154u l=0.5u ng=22 m=1
XRL1 VDD N1 VSS rppd w=4u l=4.7u m=1 b=0
XCB1 VB1 VSS cap_cmim w=57.59u l=57.59u m=2
XRM2 GB GM2 VSS rppd w=0.5u l=145.69u m=1 b=0
XCM2 GM2 VSS cap_cmim w=36.44u l=36.44u m=1
XCC1 G3 N1 cap_cmim w=51.59u l=51.59u m=1
XRB3 G3 VB2 VSS rppd w=1u l=60u m=1 b=0
XRB4 G4 VB2 VSS rppd w=1u l=60u m=1 b=0
XCB4 G4 VDD cap_cmim w=51.59u l=51.59u m=1
XPAIR D3 D4 G3 G4 T VSS balun_pair
XRLB3 VDD D3 VSS rppd w=4u l=7.71u m=1 b=0
XRLB4 VDD D4 VSS rppd w=4u l=7.71u m=1 b=0
XTAIL QREF T BASE GP VDD VSS emitter_tail
XCBASE BASE VSS cap_cmim w=36.44u l=36.44u m=1
XCCA D3 S7 cap_cmim w=51.59u l=51.59u m=1
XM7 DN VB3 S7 VSS sg13_lv_nmos w=67.2u l=0.13u ng=8 m=1
XM7S S7 GB VSS VSS sg13_lv_nmos w=24u l=0.5u ng=5 m=1
XCCB G6 D3 cap_cmim w=51.59u l=51.59u m=1
XRB6 G6 VCS VSS rppd w=1u l=76u m=1 b=0
XM6A DP G6 VSS VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1
XM6B DP G6 VSS VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1
XM6C DP G6 VSS VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1
XM6D DP G6 VSS VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1
XCCC D4 S9 cap_cmim w=51.59u l=51.59u m=1
XM9 DP VB3 S9 VSS sg13_lv_nmos w=67.2u l=0.13u ng=8 m=1
XM9S S9 GB VSS VSS sg13_lv_nmos w=24u l=0.5u ng=5 m=1
XCCD G8 D4 cap_cmim w=51.59u l=51.59u m=1
XRB8 G8 VCS VSS rppd w=1u l=76u m=1 b=0
XM8A DN G8 VSS VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1
XM8B DN G8 VSS VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1
XM8C DN G8 VSS VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1
XM8D DN G8 VSS VSS sg13_lv_nmos w=34u l=0.13u ng=17 m=1
XRLP VDD DP VSS rppd w=4u l=6.57u m=1 b=0
XRLN VDD DN VSS rppd w=4u l=6.57u m=1 b=0
XCOP DP OUTP cap_cmim w=57.7u l=57.7u m=2
XCON DN OUTN cap_cmim w=57.7u l=57.7u m=2
XMIRROR IBIAS GP VSS balun_mirror
XMP0 GP GP VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10 m=1
XMPQ QREF GP VDD VDD sg13_lv_pmos w=136u l=0.5u ng=34 m=1
XMPB GB GP VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10 m=1
XMB0 GB GB VSS VSS sg13_lv_nmos w=7u l=0.5u ng=1 m=1
XMPR1 VB1 GP VDD VDD sg13_lv_pmos w=6.4u l=0.5u ng=2 m=1
XM1R VB1 VB1 S1R VSS sg13_lv_nmos w=1.05u l=0.13u ng=1 m=1
XRS1 S1R VSS VSS rppd w=0.5u l=72.71u m=1 b=0
XMPR2 VB2 GP VDD VDD sg13_lv_pmos w=6.4u l=0.5u ng=2 m=1
XM3R VB2 VB2 TR VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XMTD TR TR TRD VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XRS2 TRD VSS VSS rppd w=0.5u l=38.65u m=1 b=0
XCB2 VB2 VSS cap_cmim w=25.77u l=25.77u m=1
XMPR3 VB3 GP VDD VDD sg13_lv_pmos w=6.4u l=0.5u ng=2 m=1
XM7R VB3 VB3 S7R VSS sg13_lv_nmos w=2.21u l=0.13u ng=1 m=1
XRS3 S7R VSS VSS rppd w=0.5u l=72.71u m=1 b=0
XCB3 VB3 VSS cap_cmim w=57.62u l=57.62u m=1
XMPR6 D6R GP VDD VDD sg13_lv_pmos w=35.2u l=0.5u ng=10 m=1
XM6R1 D6R VCS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM6R2 D6R VCS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM6R3 D6R VCS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM6R4 D6R VCS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRS6 D6R VCS VSS rppd w=0.5u l=145.69u m=1 b=0
XM6S VCS GB VSS VSS sg13_lv_nmos w=0.56u l=0.5u ng=1 m=1
XCVCS VCS VSS cap_cmim w=25.77u l=25.77u m=1
.ends

* expanding   symbol:  cells/diff_pair/balun_pair.sym # of pins=6
** balun_pair is read from cells/diff_pair/balun_pair.spice

* expanding   symbol:  cells/emitter_array/emitter_tail.sym # of pins=6
** emitter_tail is read from cells/emitter_array/emitter_tail.spice

* expanding   symbol:  cells/cascode_mirror/balun_mirror.sym # of pins=3
** balun_mirror is read from cells/cascode_mirror/balun_mirror.spice
