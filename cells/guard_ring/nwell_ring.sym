v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* nwell_ring.sym
* ntap well ring inside a ptap ring
* --------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** nwell_ring is read from cells/guard_ring/nwell_ring.spice"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=WELL dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} -60 -62.5 0 0 0.2 0.2 {}
T {@symname} 0 -6.25 0 0 0.2 0.2 {hcenter=true}
T {WELL} 0 -37.5 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 22.5 0 0 0.2 0.2 {hcenter=true}
