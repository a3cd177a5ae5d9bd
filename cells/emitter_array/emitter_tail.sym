v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* emitter_tail.sym
* Balun 1 tail, an emitter_array of 1:8 at 50 mV
* --------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** emitter_tail is read from cells/emitter_array/emitter_tail.spice"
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
B 5 -82.5 -22.5 -77.5 -17.5 {name=IREF dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=C dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=BASE dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VBP dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} -60 -62.5 0 0 0.2 0.2 {}
T {@symname} 0 -6.25 0 0 0.2 0.2 {hcenter=true}
T {IREF} -55 -26.25 0 0 0.2 0.2 {}
T {VBP} -55 13.75 0 0 0.2 0.2 {}
T {C} 55 -26.25 0 1 0.2 0.2 {}
T {BASE} 55 13.75 0 1 0.2 0.2 {}
T {VDD} 5 -38.75 0 0 0.2 0.2 {}
T {VSS} 5 23.75 0 0 0.2 0.2 {}
