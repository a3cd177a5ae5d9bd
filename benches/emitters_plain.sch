v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* emitters_plain.sch
* Tail ratio of the emitter_array demo, uncompensated
* --------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {VBASE shorts the QREF collector to the base line and carries every base current.} 60 -600 0 0 0.2 0.2 {}
T {ECOPY holds the tail collectors at the QREF collector, so both see the same Vce.} 440 -460 0 0 0.2 0.2 {}
T {VBP at VDD turns the current source off.} 100 -200 0 0 0.2 0.2 {}
C {cells/emitter_array/emitter_array.sym} 400 -300 0 0 {name=x1}
C {vsource.sym} 820 -380 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {isource.sym} 100 -500 0 0 {name=IREF value=\{3.5*ibias\}}
C {ammeter.sym} 100 -400 0 0 {name=VIREF savecurrent=false spice_ignore=0}
C {ammeter.sym} 240 -400 0 0 {name=VBASE savecurrent=false spice_ignore=0}
C {vcvs.sym} 640 -300 0 0 {name=ECOPY value=1}
C {ammeter.sym} 640 -400 0 1 {name=VTAIL savecurrent=false spice_ignore=0}
C {lab_pin.sym} 320 -320 0 0 {name=p1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 -280 0 0 {name=p2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -320 0 1 {name=p3 sig_type=std_logic lab=C}
C {lab_pin.sym} 480 -280 0 1 {name=p4 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 400 -360 0 0 {name=p5 sig_type=std_logic lab=VDD}
C {gnd.sym} 400 -240 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 820 -410 0 0 {name=p6 sig_type=std_logic lab=VDD}
C {gnd.sym} 820 -350 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 100 -530 0 0 {name=p7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -470 0 0 {name=p8 sig_type=std_logic lab=IREFS}
C {lab_pin.sym} 100 -430 0 0 {name=p9 sig_type=std_logic lab=IREFS}
C {lab_pin.sym} 100 -370 0 0 {name=p10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 240 -430 0 0 {name=p11 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 240 -370 0 0 {name=p12 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 640 -330 0 1 {name=p13 sig_type=std_logic lab=CCOPY}
C {gnd.sym} 640 -270 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 600 -320 0 0 {name=p14 sig_type=std_logic lab=IREF}
C {gnd.sym} 600 -280 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 640 -430 0 1 {name=p15 sig_type=std_logic lab=CCOPY}
C {lab_pin.sym} 640 -370 0 1 {name=p16 sig_type=std_logic lab=C}
C {code_shown.sym} -560 -500 0 0 {name=MODELS only_toplevel=true
value="* standalone models and cell
* A standalone run needs ROOT set to the project root,
* which ngspice reads from the environment. signoff drops
* the kit's libraries and loads its own models and cells.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include $ROOT/cells/emitter_array/emitter_array.spice
"}
C {code_shown.sym} -560 -300 0 0 {name=CONTROL only_toplevel=true
value="* defaults for a standalone run
* signoff sets both again after these lines for each
* corner, and the last .param wins.
.param vdd=1.2
.param ibias=50u

* VBASE carries the base currents of every reference and
* output unit, so the collector currents of both over it give
* their mean beta. No device is probed by name, because the
* extracted netlist renames the units.
.control
set num_threads=1
op
let ratio = 8
let reference = i(viref)
let tail = i(vtail)
let ratio_deviation_pct = (tail / (ratio * reference) - 1) * 100
let ratio_error_pct = abs(ratio_deviation_pct)
let beta_mean = (tail + reference - i(vbase)) / i(vbase)
print ratio_error_pct
print ratio_deviation_pct
print beta_mean
.endc
"}
