v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* balun_pair.sym
* Balun 1 pair M3 and M4, a diff_pair
* --------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** balun_pair is read from cells/diff_pair/balun_pair.spice"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 77.5 -22.5 82.5 -17.5 {name=D1 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=D2 dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=G1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=G2 dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=S dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {@name} -60 -62.5 0 0 0.2 0.2 {}
T {@symname} 0 -6.25 0 0 0.2 0.2 {hcenter=true}
T {D1} 55 -26.25 0 1 0.2 0.2 {}
T {D2} 55 13.75 0 1 0.2 0.2 {}
T {G1} -55 -26.25 0 0 0.2 0.2 {}
T {G2} -55 13.75 0 0 0.2 0.2 {}
T {S} -20 22.5 0 0 0.2 0.2 {hcenter=true}
T {VSS} 20 22.5 0 0 0.2 0.2 {hcenter=true}
