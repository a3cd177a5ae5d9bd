v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* cap_bank.sym
* Common-centroid bank of cap_cmim units
* --------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** cap_bank is read from cells/cap_bank/cap_bank.spice"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=MINUS dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} -60 -62.5 0 0 0.2 0.2 {}
T {@symname} 0 -6.25 0 0 0.2 0.2 {hcenter=true}
T {A} -55 -26.25 0 0 0.2 0.2 {}
T {B} -55 13.75 0 0 0.2 0.2 {}
T {MINUS} 55 -6.25 0 1 0.2 0.2 {}
T {VSS} 0 22.5 0 0 0.2 0.2 {hcenter=true}
