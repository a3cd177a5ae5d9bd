v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* sparam.sch
* Three-port S-parameters of the balun
* --------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Port 1 drives RFIN, port 2 reads OUTP and port 3 reads OUTN, each 50 ohm.} 100 -480 0 0 0.2 0.2 {}
T {IIBIAS sources the reference current into the IBIAS pin from VSS, so VDD carries none of it.} 100 -460 0 0 0.2 0.2 {}
C {balun/balun.sym} 400 -300 0 0 {name=x1}
C {vsource.sym} 160 -220 0 0 {name=V1 value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
C {vsource.sym} 640 -220 0 0 {name=V2 value="dc 0 ac 0 portnum 2 z0 50" savecurrent=false}
C {vsource.sym} 760 -220 0 0 {name=V3 value="dc 0 ac 0 portnum 3 z0 50" savecurrent=false}
C {vsource.sym} 820 -400 0 0 {name=VDD value=\{vdd\} savecurrent=false}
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
C {lab_pin.sym} 820 -430 0 0 {name=p9 sig_type=std_logic lab=VDD}
C {gnd.sym} 820 -370 0 0 {name=l5 lab=GND}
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

* The post script sunweave.checks.sparam reads sparam.txt, in which
* wrdata gives every vector its own frequency column.
.control
set num_threads=1
sp lin 11 0.95e9 1.45e9
wrdata sparam.txt s_1_1 s_2_1 s_3_1 s_1_2 s_2_2 s_3_2 s_1_3 s_2_3 s_3_3
.endc
"}
