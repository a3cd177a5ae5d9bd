v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* op.sch
* Operating point, supply current and headroom of the balun
* --------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {RFIN, OUTP and OUTN end in 50 ohm, as the ports of the sparam bench do.} 100 -480 0 0 0.2 0.2 {}
T {VIBIAS reads the reference current. IIBIAS sources the reference current into the IBIAS pin from VSS, so VDD carries none of it.} 100 -460 0 0 0.2 0.2 {}
C {balun/balun.sym} 400 -300 0 0 {name=x1}
C {res.sym} 160 -220 0 0 {name=R1 value=50 m=1}
C {res.sym} 640 -220 0 0 {name=R2 value=50 m=1}
C {res.sym} 760 -220 0 0 {name=R3 value=50 m=1}
C {vsource.sym} 820 -400 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {isource.sym} 240 -140 0 0 {name=IIBIAS value=\{ibias\}}
C {ammeter.sym} 240 -60 0 0 {name=VIBIAS savecurrent=false}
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
C {lab_pin.sym} 240 -110 0 0 {name=p10 sig_type=std_logic lab=IBIAS_SOURCE}
C {lab_pin.sym} 240 -90 0 0 {name=p11 sig_type=std_logic lab=IBIAS_SOURCE}
C {lab_pin.sym} 240 -30 0 0 {name=p12 sig_type=std_logic lab=IBIAS}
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

* The post script sunweave.checks.op reads op.txt. Every
* current that leaves VDD flows through one of the branches
* printed here, so their sum checks the supply figure.
.control
set num_threads=1
op
print i(vdd) i(vibias) > op.txt
print @n.x1.xm1.nsg13_lv_nmos[ids] @n.x1.xm1.nsg13_lv_nmos[vds] @n.x1.xm1.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xm2.nsg13_lv_nmos[ids] @n.x1.xm2.nsg13_lv_nmos[vds] @n.x1.xm2.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xm7.nsg13_lv_nmos[ids] @n.x1.xm7.nsg13_lv_nmos[vds] @n.x1.xm7.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xm9.nsg13_lv_nmos[ids] @n.x1.xm9.nsg13_lv_nmos[vds] @n.x1.xm9.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xm7s.nsg13_lv_nmos[ids] @n.x1.xm7s.nsg13_lv_nmos[vds] @n.x1.xm7s.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xm9s.nsg13_lv_nmos[ids] @n.x1.xm9s.nsg13_lv_nmos[vds] @n.x1.xm9s.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xm6a.nsg13_lv_nmos[ids] @n.x1.xm6a.nsg13_lv_nmos[vds] @n.x1.xm6a.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xm6b.nsg13_lv_nmos[ids] @n.x1.xm6b.nsg13_lv_nmos[vds] @n.x1.xm6b.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xm6c.nsg13_lv_nmos[ids] @n.x1.xm6c.nsg13_lv_nmos[vds] @n.x1.xm6c.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xm6d.nsg13_lv_nmos[ids] @n.x1.xm6d.nsg13_lv_nmos[vds] @n.x1.xm6d.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xm8a.nsg13_lv_nmos[ids] @n.x1.xm8a.nsg13_lv_nmos[vds] @n.x1.xm8a.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xm8b.nsg13_lv_nmos[ids] @n.x1.xm8b.nsg13_lv_nmos[vds] @n.x1.xm8b.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xm8c.nsg13_lv_nmos[ids] @n.x1.xm8c.nsg13_lv_nmos[vds] @n.x1.xm8c.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xm8d.nsg13_lv_nmos[ids] @n.x1.xm8d.nsg13_lv_nmos[vds] @n.x1.xm8d.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xpair.xa1.nsg13_lv_nmos[ids] @n.x1.xpair.xa1.nsg13_lv_nmos[vds] @n.x1.xpair.xa1.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xpair.xb1.nsg13_lv_nmos[ids] @n.x1.xpair.xb1.nsg13_lv_nmos[vds] @n.x1.xpair.xb1.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xmirror.xmo1_1.nsg13_lv_nmos[ids] @n.x1.xmirror.xmo1_1.nsg13_lv_nmos[vds] @n.x1.xmirror.xmo1_1.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xmirror.xco1_1.nsg13_lv_nmos[ids] @n.x1.xmirror.xco1_1.nsg13_lv_nmos[vds] @n.x1.xmirror.xco1_1.nsg13_lv_nmos[vdss] >> op.txt
print @n.x1.xmp0.nsg13_lv_pmos[ids] @n.x1.xmp0.nsg13_lv_pmos[vds] @n.x1.xmp0.nsg13_lv_pmos[vdss] >> op.txt
print @n.x1.xmpq.nsg13_lv_pmos[ids] @n.x1.xmpq.nsg13_lv_pmos[vds] @n.x1.xmpq.nsg13_lv_pmos[vdss] >> op.txt
print @n.x1.xmpb.nsg13_lv_pmos[ids] @n.x1.xmpb.nsg13_lv_pmos[vds] @n.x1.xmpb.nsg13_lv_pmos[vdss] >> op.txt
print @n.x1.xmpr1.nsg13_lv_pmos[ids] @n.x1.xmpr1.nsg13_lv_pmos[vds] @n.x1.xmpr1.nsg13_lv_pmos[vdss] >> op.txt
print @n.x1.xmpr2.nsg13_lv_pmos[ids] @n.x1.xmpr2.nsg13_lv_pmos[vds] @n.x1.xmpr2.nsg13_lv_pmos[vdss] >> op.txt
print @n.x1.xmpr3.nsg13_lv_pmos[ids] @n.x1.xmpr3.nsg13_lv_pmos[vds] @n.x1.xmpr3.nsg13_lv_pmos[vdss] >> op.txt
print @n.x1.xmpr6.nsg13_lv_pmos[ids] @n.x1.xmpr6.nsg13_lv_pmos[vds] @n.x1.xmpr6.nsg13_lv_pmos[vdss] >> op.txt
print @n.x1.xtail.xsource.nsg13_lv_pmos[ids] @n.x1.xtail.xsource.nsg13_lv_pmos[vds] @n.x1.xtail.xsource.nsg13_lv_pmos[vdss] >> op.txt
print @q.x1.xtail.xqout1.qnpn13g2[ic] v(x1.xtail.eout1) >> op.txt
print @q.x1.xtail.xqout2.qnpn13g2[ic] v(x1.xtail.eout2) >> op.txt
print @q.x1.xtail.xqout3.qnpn13g2[ic] v(x1.xtail.eout3) >> op.txt
print @q.x1.xtail.xqout4.qnpn13g2[ic] v(x1.xtail.eout4) >> op.txt
print @q.x1.xtail.xqout5.qnpn13g2[ic] v(x1.xtail.eout5) >> op.txt
print @q.x1.xtail.xqout6.qnpn13g2[ic] v(x1.xtail.eout6) >> op.txt
print @q.x1.xtail.xqout7.qnpn13g2[ic] v(x1.xtail.eout7) >> op.txt
print @q.x1.xtail.xqout8.qnpn13g2[ic] v(x1.xtail.eout8) >> op.txt
print v(x1.t) v(x1.qref) v(x1.xtail.eref1) >> op.txt
.endc
"}
