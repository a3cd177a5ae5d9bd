v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* tail.sch
* Ratio and collector node of the balun 1 tail
* --------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {The tail collectors are held at the tail window's floor, 0.469 V.} 440 -460 0 0 0.2 0.2 {}
T {VC also drives the collector node for the capacitance at 1.45 GHz.} 440 -440 0 0 0.2 0.2 {}
T {MBIAS copies the current source, so VBP sets 0.4 ibias in it.} 100 -40 0 0 0.2 0.2 {}
T {DCLAMP holds IREFS below VDD while ngspice looks for the operating point.} -120 -580 0 0 0.2 0.2 {}
T {CHOLD holds the base line at AC ground in the second ac analysis, and bypasses it with 2 pF in the third.} 520 -200 0 0 0.2 0.2 {}
C {cells/emitter_array/emitter_tail.sym} 400 -300 0 0 {name=x1}
C {vsource.sym} 820 -380 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {isource.sym} 100 -500 0 0 {name=IREF value=\{3.2*ibias\}}
C {ammeter.sym} 100 -400 0 0 {name=VIREF savecurrent=false spice_ignore=0}
C {diode.sym} 20 -400 0 0 {name=DCLAMP model=dclamp area=1}
C {vsource.sym} 600 -300 0 0 {name=VC value="dc 0.469 ac 1" savecurrent=false}
C {capa.sym} 560 -150 0 0 {name=CHOLD
m=1
value=1e-18
footprint=1206
device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MBIAS
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {isource.sym} 300 -100 0 0 {name=IBP value=\{0.4*ibias\}}
C {lab_pin.sym} 320 -320 0 0 {name=p1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 -280 0 0 {name=p2 sig_type=std_logic lab=VBP}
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
C {lab_pin.sym} 20 -430 0 0 {name=p11 sig_type=std_logic lab=IREFS}
C {lab_pin.sym} 20 -370 0 0 {name=p12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -330 0 1 {name=p13 sig_type=std_logic lab=C}
C {gnd.sym} 600 -270 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 560 -180 0 1 {name=p19 sig_type=std_logic lab=BASE}
C {gnd.sym} 560 -120 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 220 -120 0 1 {name=p14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 -150 0 0 {name=p15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -180 0 1 {name=p16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -150 0 1 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -130 0 1 {name=p18 sig_type=std_logic lab=VBP}
C {gnd.sym} 300 -70 0 0 {name=l4 lab=GND}
C {code_shown.sym} -560 -500 0 0 {name=MODELS only_toplevel=true
value="* standalone models and cell
* A standalone run needs ROOT set to the project root,
* which ngspice reads from the environment. signoff drops
* the kit's libraries and loads its own models and cells.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include $ROOT/cells/emitter_array/emitter_tail.spice

* clamp of the ideal reference current, reverse biased by
* about 0.7 V at the operating point
.model dclamp D(is=1e-15)
"}
C {code_shown.sym} -560 -260 0 0 {name=CONTROL only_toplevel=true
value="* defaults for a standalone run
* signoff sets both again after these lines for each
* corner, and the last .param wins.
.param vdd=1.2
.param ibias=50u

* The collector sits at the floor of the tail window of the
* Sunweave architecture, section 2.2: 0.4 V of Vce, where the
* kit's npn13G2 model starts, plus the 49.9 mV emitter drop
* at tt, plus the 19 mV worst-sample VB2 spread, 0.469 V.
*
* Every emitter strap of the layout is labelled, so the
* extracted netlist keeps EREF1 and EOUT1 by name.
*
* MBIAS has the current source's size, gate, source and
* bulk, and carries its current, so its saturation voltage
* vdss is the current source's. MBIAS lies in the bench, so
* extraction does not rename it.
*
* The collector admittance at 1.45 GHz is read through VC.
* With the base line free, Cbc also moves the base line,
* which the 20 uA follower holds poorly at this frequency,
* so the tail current answers and adds capacitance and a
* negative conductance. CHOLD of 1 nF then holds the base
* line, which leaves the devices and the wiring alone. CHOLD
* of 2 pF stands for a base line bypass in the balun.
.control
set num_threads=1
op
let ratio = 8
let reference = i(viref)
let tail = -i(vc)
let ratio_deviation_pct = (tail / (ratio * reference) - 1) * 100
let ratio_error_pct = abs(ratio_deviation_pct)
let vce_tail_v = v(c) - v(x1.eout1)
let vce_ref_v = v(iref) - v(x1.eref1)
let source_margin_v = v(vdd) - v(base) - @n.xmbias.nsg13_lv_pmos[vdss]
print ratio_error_pct
print ratio_deviation_pct
print vce_tail_v
print vce_ref_v
print source_margin_v
echo \\"operating point in A and V, reference current $&reference, base $&v(base), reference emitter $&v(x1.eref1)\\"

* collector admittance at 1.45 GHz
ac lin 1 1.45e9 1.45e9
let tail_capacitance_ff = -imag(i(vc)) / (2 * pi * 1.45e9) * 1e15
let tail_conductance_ms = -real(i(vc)) * 1e3
print tail_capacitance_ff
print tail_conductance_ms
alter chold = 1e-9
ac lin 1 1.45e9 1.45e9
let held_capacitance_ff = -imag(i(vc)) / (2 * pi * 1.45e9) * 1e15
print held_capacitance_ff
alter chold = 2e-12
ac lin 1 1.45e9 1.45e9
let bypassed_capacitance_ff = -imag(i(vc)) / (2 * pi * 1.45e9) * 1e15
print bypassed_capacitance_ff
.endc
"}
