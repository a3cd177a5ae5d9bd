v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* pair.sch
* Input offset of the diff_pair demo at balun 1 bias
* --------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {VB2 puts the tail near 0.36 V at tt.} 220 -100 0 0 0.2 0.2 {}
T {Efeedback holds D1 and D2 level, so the offset is V(G1) - V(G2).} 100 -70 0 0 0.2 0.2 {}
N 600 -490 700 -490 {lab=VDD}
N 600 -490 600 -470 {lab=VDD}
N 700 -490 700 -470 {lab=VDD}
N 480 -320 600 -320 {lab=D1}
N 600 -410 600 -320 {lab=D1}
N 480 -280 700 -280 {lab=D2}
N 700 -410 700 -280 {lab=D2}
N 200 -320 320 -320 {lab=G1}
N 200 -320 200 -260 {lab=G1}
N 260 -280 320 -280 {lab=G2}
N 260 -280 260 -180 {lab=G2}
N 200 -200 200 -180 {lab=G2}
N 200 -180 260 -180 {lab=G2}
N 380 -240 380 -220 {lab=S}
N 380 -220 380 -200 {lab=S}
N 420 -240 420 -220 {lab=GND}
N 420 -220 520 -220 {lab=GND}
N 520 -220 520 -140 {lab=GND}
C {cells/diff_pair/diff_pair.sym} 400 -300 0 0 {name=x1}
C {res.sym} 600 -440 0 0 {name=RLB3
value=700
footprint=1206
device=resistor
m=1}
C {res.sym} 700 -440 0 0 {name=RLB4
value=700
footprint=1206
device=resistor
m=1}
C {vsource.sym} 820 -380 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {isource.sym} 380 -170 0 0 {name=ITAIL value=\{24*ibias\}}
C {vsource.sym} 260 -150 0 0 {name=VB2 value=0.91 savecurrent=false}
C {vcvs.sym} 200 -230 0 0 {name=Efeedback value=1000}
C {gnd.sym} 820 -350 0 0 {name=l1 lab=GND}
C {gnd.sym} 380 -140 0 0 {name=l2 lab=GND}
C {gnd.sym} 260 -120 0 0 {name=l3 lab=GND}
C {gnd.sym} 520 -140 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 600 -490 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -410 0 0 {name=p2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -320 0 1 {name=p3 sig_type=std_logic lab=D1}
C {lab_pin.sym} 700 -280 0 1 {name=p4 sig_type=std_logic lab=D2}
C {lab_pin.sym} 200 -320 0 0 {name=p5 sig_type=std_logic lab=G1}
C {lab_pin.sym} 260 -280 0 0 {name=p6 sig_type=std_logic lab=G2}
C {lab_pin.sym} 380 -220 0 0 {name=p7 sig_type=std_logic lab=S}
C {lab_pin.sym} 160 -250 0 0 {name=p8 sig_type=std_logic lab=D1}
C {lab_pin.sym} 160 -210 0 0 {name=p9 sig_type=std_logic lab=D2}
C {code_shown.sym} -560 -500 0 0 {name=MODELS only_toplevel=true
value="* standalone models and cell
* A standalone run needs ROOT set to the project root,
* which ngspice reads from the environment. signoff drops
* these two lines and loads its own models and cells.
.lib cornerMOSlv.lib mos_tt
.include $ROOT/cells/diff_pair/diff_pair.spice
"}
C {code_shown.sym} -560 -320 0 0 {name=CONTROL only_toplevel=true
value="* defaults for a standalone run
* signoff sets both again after these lines for each
* corner, and the last .param wins.
.param vdd=1.2
.param ibias=50u

.control
set num_threads=1
op
let offset_mv = (v(g1) - v(g2)) * 1000
print offset_mv
echo \\"operating point in V: tail $&v(s), drains $&v(d1) $&v(d2)\\"
.endc
"}
