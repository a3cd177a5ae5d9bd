v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* mirror.sch
* Ratio error and output margin of the cascode_mirror demo
* --------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {VOUT holds OUT at VDD/2, and VSTEP raises it by 10 mV for the second operating point.} 100 -110 0 0 0.2 0.2 {}
T {XPROBE copies the bias of one output cascode finger, so that its Vdsat can be read after extraction.} 100 -80 0 0 0.2 0.2 {}
T {XPROBEUNIT copies the bias of one mirror unit, so that its gm/Id can be read after extraction.} 100 -50 0 0 0.2 0.2 {}
N 260 -370 260 -320 {lab=IREF}
N 260 -320 320 -320 {lab=IREF}
N 480 -320 600 -320 {lab=OUT}
N 600 -260 600 -230 {lab=STEP}
N 400 -240 400 -220 {lab=GND}
C {cells/cascode_mirror/cascode_mirror.sym} 400 -300 0 0 {name=x1}
C {isource.sym} 260 -400 0 0 {name=IREF value=\{ibias\}}
C {vsource.sym} 140 -380 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {vsource.sym} 600 -290 0 0 {name=VOUT value=\{vdd/2\} savecurrent=false}
C {vsource.sym} 600 -200 0 0 {name=VSTEP value=0 savecurrent=false}
C {gnd.sym} 140 -350 0 0 {name=l1 lab=GND}
C {gnd.sym} 400 -220 0 0 {name=l2 lab=GND}
C {gnd.sym} 600 -170 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 260 -430 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -410 0 0 {name=p2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -320 0 0 {name=p3 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 600 -320 0 1 {name=p4 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 -245 0 1 {name=p5 sig_type=std_logic lab=STEP}
C {code_shown.sym} -560 -620 0 0 {name=MODELS only_toplevel=true
value="* standalone models and cell
* A standalone run needs ROOT set to the project root,
* which ngspice reads from the environment. signoff drops
* these three lines and loads its own models and cells.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include $ROOT/cells/cascode_mirror/cascode_mirror.spice
"}
C {code_shown.sym} -560 -460 0 0 {name=PROBE only_toplevel=true
value="* output cascode probe, one finger of the demo cascode
* The sources copy the drain, gate and source of the
* output cascode of unit SO1 and draw no current from it.
EPROBED PD 0 OUT 0 1
EPROBEG PG 0 IREF 0 1
EPROBES PS 0 x1.so1 0 1
XPROBE PD PG PS 0 sg13_lv_nmos w=5u l=0.5u ng=1

* mirror unit probe, one unit of the demo mirror
* The sources copy the gate line and the drain SR1 of the
* reference unit and draw no current from them. The
* probe's w, l and ng must follow the demo's mirror unit.
EPROBEUD UD 0 x1.sr1 0 1
EPROBEUG UG 0 x1.gate 0 1
XPROBEUNIT UD UG 0 0 sg13_lv_nmos w=8u l=3u ng=2
"}
C {code_shown.sym} -560 -180 0 0 {name=CONTROL only_toplevel=true
value="* defaults for a standalone run
* signoff sets both again after these lines for each
* corner, and the last .param wins.
.param vdd=1.2
.param ibias=50u

* A ratio error near 0.01 % and a 10 mV output step
* need tolerances far below the defaults.
.option reltol=1e-9 abstol=1e-15 vntol=1e-12

* The solver can settle on a false point with the gate line
* at 0 V and IREF far below ground. The nodeset starts it
* near the true one.
.nodeset v(iref)=0.7 v(x1.gate)=0.55

.control
set num_threads=1
op
let output = -i(vout)
let reference = -i(vdd)
let ratio_deviation_pct = (output / (4 * reference) - 1) * 100
let ratio_error_pct = abs(ratio_deviation_pct)
let margin_v = v(out) - v(x1.so1) - @n.xprobe.nsg13_lv_nmos[vdss]
let vds_difference_v = v(out) - v(x1.gate)
let out_current_ua = output * 1e6
print ratio_error_pct ratio_deviation_pct margin_v vds_difference_v out_current_ua
let unit_gm_id = @n.xprobeunit.nsg13_lv_nmos[gm] / @n.xprobeunit.nsg13_lv_nmos[ids]
let unit_probe_ratio = @n.xprobeunit.nsg13_lv_nmos[ids] / reference
print unit_gm_id unit_probe_ratio
echo \\"operating point in V: gate line $&v(x1.gate), IREF $&v(iref), reference link $&v(x1.sr1), output link $&v(x1.so1)\\"
alter vstep dc = 0.01
op
let out_conductance_us = (-i(vout) - op1.output) / 0.01 * 1e6
print out_conductance_us
.endc
"}
