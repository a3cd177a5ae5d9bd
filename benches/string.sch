v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* string.sch
* Tap division and middle tap error of the resistor_string demo
* --------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {VDD drives the top end T4. T0 and the substrate ring sit on ground.} 100 -110 0 0 0.2 0.2 {}
T {Tap k of the four equal sections sits at k/4 of the supply.} 100 -80 0 0 0.2 0.2 {}
N 320 -260 280 -260 {lab=GND}
N 280 -260 280 -240 {lab=GND}
N 400 -220 400 -200 {lab=GND}
C {cells/resistor_string/resistor_string.sym} 400 -300 0 0 {name=x1}
C {vsource.sym} 160 -380 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {gnd.sym} 160 -350 0 0 {name=l1 lab=GND}
C {gnd.sym} 280 -240 0 0 {name=l2 lab=GND}
C {gnd.sym} 400 -200 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 160 -410 0 0 {name=p1 sig_type=std_logic lab=T4}
C {lab_pin.sym} 320 -340 0 0 {name=p2 sig_type=std_logic lab=T4}
C {lab_pin.sym} 320 -320 0 0 {name=p3 sig_type=std_logic lab=T3}
C {lab_pin.sym} 320 -300 0 0 {name=p4 sig_type=std_logic lab=T2}
C {lab_pin.sym} 320 -280 0 0 {name=p5 sig_type=std_logic lab=T1}
C {code_shown.sym} -560 -620 0 0 {name=MODELS only_toplevel=true
value="* standalone models and cell
* A standalone run needs ROOT set to the project root,
* which ngspice reads from the environment. signoff drops
* these two lines and loads its own models and cells.
.lib cornerRES.lib res_typ
.include $ROOT/cells/resistor_string/resistor_string.spice
"}
C {code_shown.sym} -560 -460 0 0 {name=CONTROL only_toplevel=true
value="* default for a standalone run
* signoff sets it again after these lines for each
* corner, and the last .param wins.
.param vdd=1.2

* The sampled middle tap error is near 0.1 % and the
* nominal one far smaller, so the tolerances lie far
* below the defaults.
.option reltol=1e-9 abstol=1e-15 vntol=1e-12

.control
set num_threads=1
op
let tap1_v = v(t1)
let tap2_v = v(t2)
let tap3_v = v(t3)
let tap4_v = v(t4)
compose taps values tap1_v tap2_v tap3_v
compose division values 0.25 0.5 0.75
let ratio_error_pct = vecmax(abs(taps / tap4_v - division)) * 100
let tap_deviation_pct = (tap2_v / tap4_v - 0.5) * 100
let string_current_ua = -i(vdd) * 1e6
print ratio_error_pct tap_deviation_pct
print tap1_v tap2_v tap3_v tap4_v
print string_current_ua
.endc
"}
