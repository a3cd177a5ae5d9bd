v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* bank.sch
* Group capacitances and ratio of the cap_bank demo
* --------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {VA drives the top plates of group A and VB holds those of group B, then the two swap.} 100 -110 0 0 0.2 0.2 {}
T {The current in VMINUS gives the driven group's capacitance to MINUS alone, without its strays to VSS and to the other group.} 100 -80 0 0 0.2 0.2 {}
T {Both top plates sit at VDD over MINUS at 0 V, the largest DC voltage that the balun puts across a bank.} 100 -50 0 0 0.2 0.2 {}
N 400 -240 400 -220 {lab=GND}
C {cells/cap_bank/cap_bank.sym} 400 -300 0 0 {name=x1}
C {vsource.sym} 140 -380 0 0 {name=VA value="dc \{vdd\} ac 1" savecurrent=false}
C {vsource.sym} 40 -380 0 0 {name=VB value="dc \{vdd\} ac 0" savecurrent=false}
C {vsource.sym} 600 -290 0 0 {name=VMINUS value="dc 0 ac 0" savecurrent=false}
C {gnd.sym} 140 -350 0 0 {name=l1 lab=GND}
C {gnd.sym} 40 -350 0 0 {name=l2 lab=GND}
C {gnd.sym} 400 -220 0 0 {name=l3 lab=GND}
C {gnd.sym} 600 -260 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 140 -410 0 0 {name=p1 sig_type=std_logic lab=A}
C {lab_pin.sym} 40 -410 0 0 {name=p2 sig_type=std_logic lab=B}
C {lab_pin.sym} 320 -320 0 0 {name=p3 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -280 0 0 {name=p4 sig_type=std_logic lab=B}
C {lab_pin.sym} 480 -300 0 1 {name=p5 sig_type=std_logic lab=MINUS}
C {lab_pin.sym} 600 -320 0 1 {name=p6 sig_type=std_logic lab=MINUS}
C {code_shown.sym} -560 -620 0 0 {name=MODELS only_toplevel=true
value="* standalone models and cell
* A standalone run needs ROOT set to the project root,
* which ngspice reads from the environment. signoff drops
* these two lines and loads its own models and cells.
.lib cornerCAP.lib cap_typ
.include $ROOT/cells/cap_bank/cap_bank.spice
"}
C {code_shown.sym} -560 -440 0 0 {name=CONTROL only_toplevel=true
value="* default for a standalone run
* signoff sets it again after these lines for each corner,
* and the last .param wins.
.param vdd=1.2

.control
set num_threads=1
ac lin 1 1e6 1e6
let cap_a = imag(i(vminus)) / (2 * pi * 1e6)
alter va acmag = 0
alter vb acmag = 1
ac lin 1 1e6 1e6
let cap_b = imag(i(vminus)) / (2 * pi * 1e6)
let cap_a = ac1.cap_a

* The demo bank holds 1 unit of A and 4 of B.
let units_a = 1
let units_b = 4
let unit = (cap_a + cap_b) / (units_a + units_b)
let error_a = abs(cap_a / units_a / unit - 1)
let error_b = abs(cap_b / units_b / unit - 1)
let ratio_error_pct = (error_a + error_b + abs(error_a - error_b)) / 2 * 100
let ratio_deviation_pct = ((cap_b / cap_a) / (units_b / units_a) - 1) * 100
let cap_a_ff = cap_a * 1e15
let cap_b_ff = cap_b * 1e15
print ratio_error_pct ratio_deviation_pct cap_a_ff cap_b_ff
.endc
"}
