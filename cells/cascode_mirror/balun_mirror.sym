v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* balun_mirror.sym
* IBIAS distribution mirror of the balun, a cascode_mirror
* --------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** balun_mirror is read from cells/cascode_mirror/balun_mirror.spice"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IREF dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} -60 -62.5 0 0 0.2 0.2 {}
T {@symname} 0 -6.25 0 0 0.2 0.2 {hcenter=true}
T {IREF} -55 -26.25 0 0 0.2 0.2 {}
T {OUT} 55 -26.25 0 1 0.2 0.2 {}
T {VSS} 0 22.5 0 0 0.2 0.2 {hcenter=true}
