v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* resistor_string.sym
* Tapped string of matched rppd segments
* --------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** resistor_string is read from cells/resistor_string/resistor_string.spice"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 40 -60 40 {}
L 4 -80 20 -60 20 {}
L 4 -80 0 -60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 -40 -60 -40 {}
L 4 0 60 0 80 {}
B 5 -82.5 37.5 -77.5 42.5 {name=T0 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=T1 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=T2 dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=T3 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=T4 dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@name} -60 -82.5 0 0 0.2 0.2 {}
T {@symname} 10 -6.25 0 0 0.2 0.2 {hcenter=true}
T {T0} -55 33.75 0 0 0.2 0.2 {}
T {T1} -55 13.75 0 0 0.2 0.2 {}
T {T2} -55 -6.25 0 0 0.2 0.2 {}
T {T3} -55 -26.25 0 0 0.2 0.2 {}
T {T4} -55 -46.25 0 0 0.2 0.2 {}
T {VSS} 0 42.5 0 0 0.2 0.2 {hcenter=true}
