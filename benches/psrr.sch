v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* psrr.sch
* Supply rejection of the balun, 1 to 100 MHz
* --------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {RFIN, OUTP and OUTN end in 50 ohm, as the ports of the sparam bench do. OUTP and OUTN are read after the output DC blocks.} 100 -480 0 0 0.2 0.2 {}
T {VRIPPLE puts 1 V of AC in series with the supply. IIBIAS sources the reference current into the IBIAS pin from VSS, so it carries no ripple.} 100 -460 0 0 0.2 0.2 {}
C {balun/balun.sym} 400 -300 0 0 {name=x1}
C {res.sym} 160 -220 0 0 {name=R1 value=50 m=1}
C {res.sym} 640 -220 0 0 {name=R2 value=50 m=1}
C {res.sym} 760 -220 0 0 {name=R3 value=50 m=1}
C {vsource.sym} 820 -340 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {vsource.sym} 820 -440 0 0 {name=VRIPPLE value="dc 0 ac 1" savecurrent=false}
C {isource.sym} 240 -140 0 0 {name=IIBIAS value=\{ibias\}}
C {lab_pin.sym} 320 -320 0 0 {name=p1 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 320 -280 0 0 {name=p2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 480 -320 0 1 {name=p3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 480 -280 0 1 {name=p4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 -360 0 0 {name=p5 sig_type=std_logic lab=VDD}
C {gnd.sym} 400 -240 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 160 -250 0 0 {name=p6 sig_type=std_logic lab=RFIN}
C {gnd.sym} 160 -190 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 640 -250 0 0 {name=p7 sig_type=std_logic lab=OUTP}
C {gnd.sym} 640 -190 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 760 -250 0 0 {name=p8 sig_type=std_logic lab=OUTN}
C {gnd.sym} 760 -190 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 820 -470 0 0 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -410 0 0 {name=p11 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 820 -370 0 0 {name=p12 sig_type=std_logic lab=SUPPLY}
C {gnd.sym} 820 -310 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 240 -110 0 0 {name=p10 sig_type=std_logic lab=IBIAS}
C {gnd.sym} 240 -170 2 0 {name=l6 lab=GND}
C {code_shown.sym} -560 -500 0 0 {name=MODELS only_toplevel=true
value="* standalone models and cells
* A standalone run needs ROOT set to the project root,
* which ngspice reads from the environment. signoff drops
* the kit's libraries and loads its own models and cells.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $ROOT/balun/balun.spice
.include $ROOT/cells/diff_pair/balun_pair.spice
.include $ROOT/cells/cascode_mirror/balun_mirror.spice
.include $ROOT/cells/emitter_array/emitter_tail.spice
"}
C {code_shown.sym} -560 -260 0 0 {name=CONTROL only_toplevel=true
value="* defaults for a standalone run
* signoff sets both again after these lines for each
* corner, and the last .param wins.
.param vdd=1.2
.param ibias=50u

* The post script sunweave.checks.psrr reads psrr_op.txt and
* psrr.txt. The M2 sink's ripple current is its gm and gds
* times the ripple on its gate and drain, because ngspice
* gives no device current in an ac analysis. Its source and
* bulk sit on VSS. The hand check sunweave.checks.psrr_path
* also reads the gm of one M3 unit and of M6A.
.control
set num_threads=1
op
let sink_current = @n.x1.xm2.nsg13_lv_nmos[ids]
let sink_gm = @n.x1.xm2.nsg13_lv_nmos[gm]
let sink_gds = @n.x1.xm2.nsg13_lv_nmos[gds]
let pair_unit_gm = @n.x1.xpair.xa1.nsg13_lv_nmos[gm]
let source_unit_gm = @n.x1.xm6a.nsg13_lv_nmos[gm]
print sink_current sink_gm sink_gds pair_unit_gm source_unit_gm > psrr_op.txt
ac dec 20 1e6 1e8
let sink_gate = v(x1.gm2)
let sink_drain = v(x1.s1)
wrdata psrr.txt v(vdd) v(outp) v(outn) sink_gate sink_drain
.endc
"}
