v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* balun.sym
* Current-steered active balun for 0.95 to 1.45 GHz
* --------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** balun is read from balun/balun.spice"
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
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RFIN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=IBIAS dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} -60 -62.5 0 0 0.2 0.2 {}
T {@symname} 0 -6.25 0 0 0.2 0.2 {hcenter=true}
T {RFIN} -55 -26.25 0 0 0.2 0.2 {}
T {IBIAS} -55 13.75 0 0 0.2 0.2 {}
T {OUTP} 55 -26.25 0 1 0.2 0.2 {}
T {OUTN} 55 13.75 0 1 0.2 0.2 {}
T {VDD} 5 -38.75 0 0 0.2 0.2 {}
T {VSS} 5 23.75 0 0 0.2 0.2 {}
