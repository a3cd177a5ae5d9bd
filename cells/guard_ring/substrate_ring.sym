v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* substrate_ring.sym
* Closed ptap guard ring
* --------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** substrate_ring is read from cells/guard_ring/substrate_ring.spice"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} -60 -62.5 0 0 0.2 0.2 {}
T {@symname} 0 -6.25 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 22.5 0 0 0.2 0.2 {hcenter=true}
