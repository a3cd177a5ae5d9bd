v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* sink.sch
* nmos sink in place of the balun 1 tail
* --------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {For the record: an nmos mirror of 1:8 that carries the tail current of the emitter_tail bench.} 100 -460 0 0 0.2 0.2 {}
T {The sink drains are held at the tail window's floor, 0.469 V, as the tail collectors are.} 100 -440 0 0 0.2 0.2 {}
C {vsource.sym} 820 -380 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {isource.sym} 100 -380 0 0 {name=IREF value=\{3.2*ibias\}}
C {ammeter.sym} 100 -300 0 0 {name=VIREF savecurrent=false spice_ignore=0}
C {vsource.sym} 1120 -300 0 0 {name=VD value="dc 0.469 ac 1" savecurrent=false}
C {lab_pin.sym} 820 -410 0 0 {name=p40 sig_type=std_logic lab=VDD}
C {gnd.sym} 820 -350 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 100 -410 0 0 {name=p41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -350 0 0 {name=p42 sig_type=std_logic lab=IREFS}
C {lab_pin.sym} 100 -330 0 0 {name=p43 sig_type=std_logic lab=IREFS}
C {lab_pin.sym} 100 -270 0 0 {name=p44 sig_type=std_logic lab=G}
C {lab_pin.sym} 1120 -330 0 1 {name=p45 sig_type=std_logic lab=D}
C {gnd.sym} 1120 -270 0 0 {name=l2 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MREF
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -230 0 1 {name=p1 sig_type=std_logic lab=G}
C {lab_pin.sym} 80 -200 0 0 {name=p2 sig_type=std_logic lab=G}
C {lab_pin.sym} 120 -170 0 1 {name=p3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 120 -200 0 1 {name=p4 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=MOUT1
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -230 0 1 {name=p5 sig_type=std_logic lab=D}
C {lab_pin.sym} 240 -200 0 0 {name=p6 sig_type=std_logic lab=G}
C {lab_pin.sym} 280 -170 0 1 {name=p7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 280 -200 0 1 {name=p8 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -200 0 0 {name=MOUT2
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -230 0 1 {name=p9 sig_type=std_logic lab=D}
C {lab_pin.sym} 340 -200 0 0 {name=p10 sig_type=std_logic lab=G}
C {lab_pin.sym} 380 -170 0 1 {name=p11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 380 -200 0 1 {name=p12 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 0 {name=MOUT3
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -230 0 1 {name=p13 sig_type=std_logic lab=D}
C {lab_pin.sym} 440 -200 0 0 {name=p14 sig_type=std_logic lab=G}
C {lab_pin.sym} 480 -170 0 1 {name=p15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 -200 0 1 {name=p16 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=MOUT4
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -230 0 1 {name=p17 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 -200 0 0 {name=p18 sig_type=std_logic lab=G}
C {lab_pin.sym} 580 -170 0 1 {name=p19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 580 -200 0 1 {name=p20 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -200 0 0 {name=MOUT5
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -230 0 1 {name=p21 sig_type=std_logic lab=D}
C {lab_pin.sym} 640 -200 0 0 {name=p22 sig_type=std_logic lab=G}
C {lab_pin.sym} 680 -170 0 1 {name=p23 sig_type=std_logic lab=GND}
C {lab_pin.sym} 680 -200 0 1 {name=p24 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -200 0 0 {name=MOUT6
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -230 0 1 {name=p25 sig_type=std_logic lab=D}
C {lab_pin.sym} 740 -200 0 0 {name=p26 sig_type=std_logic lab=G}
C {lab_pin.sym} 780 -170 0 1 {name=p27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 780 -200 0 1 {name=p28 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -200 0 0 {name=MOUT7
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -230 0 1 {name=p29 sig_type=std_logic lab=D}
C {lab_pin.sym} 840 -200 0 0 {name=p30 sig_type=std_logic lab=G}
C {lab_pin.sym} 880 -170 0 1 {name=p31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 880 -200 0 1 {name=p32 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -200 0 0 {name=MOUT8
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -230 0 1 {name=p33 sig_type=std_logic lab=D}
C {lab_pin.sym} 940 -200 0 0 {name=p34 sig_type=std_logic lab=G}
C {lab_pin.sym} 980 -170 0 1 {name=p35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 980 -200 0 1 {name=p36 sig_type=std_logic lab=GND}
C {code_shown.sym} -560 -500 0 0 {name=MODELS only_toplevel=true
value="* standalone models
* signoff drops the kit's library and loads its own models.
.lib cornerMOSlv.lib mos_tt
"}
C {code_shown.sym} -560 -380 0 0 {name=CONTROL only_toplevel=true
value="* defaults for a standalone run
* signoff sets both again after these lines for each
* corner, and the last .param wins.
.param vdd=1.2
.param ibias=50u

* Each unit is 8/1 um in two fingers, so that its vdss of
* about 0.3 V at tt stays under the 0.469 V floor with the
* margin printed below. MOUT1 stands for all eight outputs.
.control
set num_threads=1
op
let ratio = 8
let reference = i(viref)
let sink = -i(vd)
let sink_deviation_pct = (sink / (ratio * reference) - 1) * 100
let sink_margin_v = v(d) - @n.xmout1.nsg13_lv_nmos[vdss]
let unit_gm_id = @n.xmref.nsg13_lv_nmos[gm] / @n.xmref.nsg13_lv_nmos[ids]
print sink_deviation_pct
print sink_margin_v
print unit_gm_id
echo \\"operating point in A and V, reference current $&reference, gate $&v(g)\\"

* drain admittance at 1.45 GHz
ac lin 1 1.45e9 1.45e9
let sink_capacitance_ff = -imag(i(vd)) / (2 * pi * 1.45e9) * 1e15
print sink_capacitance_ff
.endc
"}
