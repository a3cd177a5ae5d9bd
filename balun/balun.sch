v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* balun.sch
* Current-steered active balun for 0.95 to 1.45 GHz
* --------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -620 -2520 0 0 0.4 0.4 {}
T {Each rppd body is tied to VSS by its body attribute.} -620 -2120 0 0 0.2 0.2 {}
T {input stage} -60 -2520 0 0 0.4 0.4 {}
T {balun 1} 1240 -2520 0 0 0.4 0.4 {}
T {tail} 2740 -2520 0 0 0.4 0.4 {}
T {balun 2} -60 -1680 0 0 0.4 0.4 {}
T {outputs} 2540 -1680 0 0 0.4 0.4 {}
T {OUTP (net DP through COP) collects M9 and M6.} 2540 -1048 0 0 0.2 0.2 {}
T {OUTN (net DN through CON) collects M7 and M8.} 2540 -1028 0 0 0.2 0.2 {}
T {bias distribution} -60 -680 0 0 0.4 0.4 {}
T {VB1 replica} 1040 -680 0 0 0.4 0.4 {}
T {VB2 replica} 1440 -680 0 0 0.4 0.4 {}
T {VB3 replica} 1940 -680 0 0 0.4 0.4 {}
T {M6 and M8 replica} 2540 -680 0 0 0.4 0.4 {}
T {The replica holds its drain D6R at the output level.} 2540 -144 0 0 0.2 0.2 {}
N 0 -1950 0 -1970 {lab=RFIN}
N 0 -1890 0 -1870 {lab=S1}
N 20 -2270 20 -2290 {lab=N1}
N 20 -2210 20 -2190 {lab=S1}
N 20 -2110 20 -2130 {lab=S1}
N 20 -2050 20 -2030 {lab=VSS}
N 20 -2080 20 -2050 {lab=VSS}
N 20 -2430 20 -2450 {lab=VDD}
N 20 -2370 20 -2350 {lab=N1}
N 640 -1950 640 -1970 {lab=VB1}
N 640 -1890 640 -1870 {lab=VSS}
N 1300 -1950 1300 -1970 {lab=N1}
N 1300 -1890 1300 -1870 {lab=G3}
N 1300 -2430 1300 -2450 {lab=G3}
N 1300 -2370 1300 -2350 {lab=VB2}
N 1500 -2430 1500 -2450 {lab=G4}
N 1500 -2370 1500 -2350 {lab=VB2}
N 1940 -1950 1940 -1970 {lab=G4}
N 1940 -1890 1940 -1870 {lab=VDD}
N 1780 -2100 1780 -2080 {lab=T}
N 1820 -2100 1820 -2060 {lab=VSS}
N 1900 -2430 1900 -2450 {lab=VDD}
N 1900 -2370 1900 -2350 {lab=D3}
N 2100 -2430 2100 -2450 {lab=VDD}
N 2100 -2370 2100 -2350 {lab=D4}
N 2900 -2300 2900 -2320 {lab=VDD}
N 2900 -2180 2900 -2160 {lab=VSS}
N 2800 -1950 2800 -1970 {lab=BASE}
N 2800 -1890 2800 -1870 {lab=VSS}
N 0 -950 0 -970 {lab=D3}
N 0 -890 0 -870 {lab=S7}
N 20 -1590 20 -1610 {lab=DN}
N 20 -1530 20 -1510 {lab=S7}
N 20 -1430 20 -1450 {lab=S7}
N 20 -1370 20 -1350 {lab=VSS}
N 20 -1400 20 -1370 {lab=VSS}
N 640 -950 640 -970 {lab=D3}
N 640 -890 640 -870 {lab=G6}
N 400 -1430 400 -1450 {lab=G6}
N 400 -1370 400 -1350 {lab=VCS}
N 20 -1270 20 -1290 {lab=DP}
N 20 -1210 20 -1190 {lab=VSS}
N 20 -1240 20 -1210 {lab=VSS}
N 220 -1270 220 -1290 {lab=DP}
N 220 -1210 220 -1190 {lab=VSS}
N 220 -1240 220 -1210 {lab=VSS}
N 420 -1270 420 -1290 {lab=DP}
N 420 -1210 420 -1190 {lab=VSS}
N 420 -1240 420 -1210 {lab=VSS}
N 620 -1270 620 -1290 {lab=DP}
N 620 -1210 620 -1190 {lab=VSS}
N 620 -1240 620 -1210 {lab=VSS}
N 1280 -950 1280 -970 {lab=D4}
N 1280 -890 1280 -870 {lab=S9}
N 220 -1590 220 -1610 {lab=DP}
N 220 -1530 220 -1510 {lab=S9}
N 220 -1430 220 -1450 {lab=S9}
N 220 -1370 220 -1350 {lab=VSS}
N 220 -1400 220 -1370 {lab=VSS}
N 1920 -950 1920 -970 {lab=D4}
N 1920 -890 1920 -870 {lab=G8}
N 600 -1430 600 -1450 {lab=G8}
N 600 -1370 600 -1350 {lab=VCS}
N 20 -1110 20 -1130 {lab=DN}
N 20 -1050 20 -1030 {lab=VSS}
N 20 -1080 20 -1050 {lab=VSS}
N 220 -1110 220 -1130 {lab=DN}
N 220 -1050 220 -1030 {lab=VSS}
N 220 -1080 220 -1050 {lab=VSS}
N 420 -1110 420 -1130 {lab=DN}
N 420 -1050 420 -1030 {lab=VSS}
N 420 -1080 420 -1050 {lab=VSS}
N 620 -1110 620 -1130 {lab=DN}
N 620 -1050 620 -1030 {lab=VSS}
N 620 -1080 620 -1050 {lab=VSS}
N 2600 -1590 2600 -1610 {lab=VDD}
N 2600 -1530 2600 -1510 {lab=DP}
N 2800 -1590 2800 -1610 {lab=VDD}
N 2800 -1530 2800 -1510 {lab=DN}
N 2600 -1350 2600 -1370 {lab=DP}
N 2600 -1290 2600 -1270 {lab=OUTP}
N 2600 -1190 2600 -1210 {lab=DN}
N 2600 -1130 2600 -1110 {lab=OUTN}
N 60 -308 60 -288 {lab=VSS}
N 320 -590 320 -610 {lab=VDD}
N 320 -530 320 -510 {lab=GP}
N 320 -560 320 -590 {lab=VDD}
N 520 -590 520 -610 {lab=VDD}
N 520 -530 520 -510 {lab=QREF}
N 520 -560 520 -590 {lab=VDD}
N 720 -590 720 -610 {lab=VDD}
N 720 -530 720 -510 {lab=GB}
N 720 -560 720 -590 {lab=VDD}
N 720 -430 720 -450 {lab=GB}
N 720 -370 720 -350 {lab=VSS}
N 720 -400 720 -370 {lab=VSS}
N 1120 -590 1120 -610 {lab=VDD}
N 1120 -530 1120 -510 {lab=VB1}
N 1120 -560 1120 -590 {lab=VDD}
N 1120 -430 1120 -450 {lab=VB1}
N 1120 -370 1120 -350 {lab=S1R}
N 1120 -270 1120 -290 {lab=S1R}
N 1120 -210 1120 -190 {lab=VSS}
N 1520 -590 1520 -610 {lab=VDD}
N 1520 -530 1520 -510 {lab=VB2}
N 1520 -560 1520 -590 {lab=VDD}
N 1520 -430 1520 -450 {lab=VB2}
N 1520 -370 1520 -350 {lab=TR}
N 1520 -270 1520 -290 {lab=TR}
N 1520 -210 1520 -190 {lab=TRD}
N 1520 -110 1520 -130 {lab=TRD}
N 1520 -50 1520 -30 {lab=VSS}
N 1520 50 1520 30 {lab=VB2}
N 1520 110 1520 130 {lab=VSS}
N 2020 -590 2020 -610 {lab=VDD}
N 2020 -530 2020 -510 {lab=VB3}
N 2020 -560 2020 -590 {lab=VDD}
N 2020 -430 2020 -450 {lab=VB3}
N 2020 -370 2020 -350 {lab=S7R}
N 2020 -270 2020 -290 {lab=S7R}
N 2020 -210 2020 -190 {lab=VSS}
N 2020 -110 2020 -130 {lab=VB3}
N 2020 -50 2020 -30 {lab=VSS}
N 2620 -590 2620 -610 {lab=VDD}
N 2620 -530 2620 -510 {lab=D6R}
N 2620 -560 2620 -590 {lab=VDD}
N 2620 -430 2620 -450 {lab=D6R}
N 2620 -370 2620 -350 {lab=VSS}
N 2620 -400 2620 -370 {lab=VSS}
N 2820 -430 2820 -450 {lab=D6R}
N 2820 -370 2820 -350 {lab=VSS}
N 2820 -400 2820 -370 {lab=VSS}
N 3020 -430 3020 -450 {lab=D6R}
N 3020 -370 3020 -350 {lab=VSS}
N 3020 -400 3020 -370 {lab=VSS}
N 3220 -430 3220 -450 {lab=D6R}
N 3220 -370 3220 -350 {lab=VSS}
N 3220 -400 3220 -370 {lab=VSS}
N 2820 -590 2820 -610 {lab=D6R}
N 2820 -530 2820 -510 {lab=VCS}
N 3420 -430 3420 -450 {lab=VCS}
N 3420 -370 3420 -350 {lab=VSS}
N 3420 -400 3420 -370 {lab=VSS}
N 2620 -270 2620 -290 {lab=VCS}
N 2620 -210 2620 -190 {lab=VSS}
C {ipin.sym} -560 -2400 0 0 {name=p1 lab=RFIN}
C {opin.sym} -480 -2360 0 0 {name=p2 lab=OUTP}
C {opin.sym} -480 -2320 0 0 {name=p3 lab=OUTN}
C {ipin.sym} -560 -2280 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -480 -2240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -480 -2200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -1920 0 1 {name=CIN
model=cap_cmim
w=22.305u
l=22.305u
m=20
spiceprefix=X
}
C {lab_pin.sym} 0 -1970 0 1 {name=p7 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 0 -1870 0 1 {name=p8 sig_type=std_logic lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -2240 0 0 {name=M1
l=0.13u
w=210u
ng=42
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -2290 0 1 {name=p9 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 -2240 0 0 {name=p10 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 20 -2190 0 1 {name=p11 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 -2240 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -2080 0 0 {name=M2
l=0.5u
w=182u
ng=26
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -2130 0 1 {name=p13 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 -2080 0 0 {name=p14 sig_type=std_logic lab=GB}
C {lab_pin.sym} 20 -2030 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 20 -2400 0 0 {name=RL1
w=4u
l=4.815u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 -2450 0 0 {name=p16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -2350 0 0 {name=p17 sig_type=std_logic lab=N1}
C {sg13g2_pr/cap_cmim.sym} 640 -1920 0 1 {name=CB1
model=cap_cmim
w=22.59u
l=22.59u
m=13
spiceprefix=X
}
C {lab_pin.sym} 640 -1970 0 1 {name=p18 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 640 -1870 0 1 {name=p19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -1920 0 1 {name=CC1
model=cap_cmim
w=25.765u
l=25.765u
m=4
spiceprefix=X
}
C {lab_pin.sym} 1300 -1970 0 1 {name=p20 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1300 -1870 0 1 {name=p21 sig_type=std_logic lab=G3}
C {sg13g2_pr/rppd.sym} 1300 -2400 0 0 {name=RB3
w=1u
l=7.47u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 -2450 0 0 {name=p22 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1300 -2350 0 0 {name=p23 sig_type=std_logic lab=VB2}
C {sg13g2_pr/rppd.sym} 1500 -2400 0 0 {name=RB4
w=1u
l=7.47u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -2450 0 0 {name=p24 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1500 -2350 0 0 {name=p25 sig_type=std_logic lab=VB2}
C {sg13g2_pr/cap_cmim.sym} 1940 -1920 0 1 {name=CB4
model=cap_cmim
w=25.765u
l=25.765u
m=4
spiceprefix=X
}
C {lab_pin.sym} 1940 -1970 0 1 {name=p26 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1940 -1870 0 1 {name=p27 sig_type=std_logic lab=VDD}
C {cells/diff_pair/balun_pair.sym} 1800 -2160 0 0 {name=XPAIR}
C {lab_pin.sym} 1880 -2180 0 1 {name=p28 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1880 -2140 0 1 {name=p29 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1720 -2180 0 0 {name=p30 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1720 -2140 0 0 {name=p31 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1780 -2080 0 0 {name=p32 sig_type=std_logic lab=T}
C {lab_pin.sym} 1820 -2060 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1900 -2400 0 0 {name=RLB3
w=4u
l=8.205u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 1900 -2450 0 0 {name=p34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -2350 0 0 {name=p35 sig_type=std_logic lab=D3}
C {sg13g2_pr/rppd.sym} 2100 -2400 0 0 {name=RLB4
w=4u
l=8.205u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 -2450 0 0 {name=p36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -2350 0 0 {name=p37 sig_type=std_logic lab=D4}
C {cells/emitter_array/emitter_tail.sym} 2900 -2240 0 0 {name=XTAIL}
C {lab_pin.sym} 2820 -2260 0 0 {name=p38 sig_type=std_logic lab=QREF}
C {lab_pin.sym} 2980 -2260 0 1 {name=p39 sig_type=std_logic lab=T}
C {lab_pin.sym} 2980 -2220 0 1 {name=p40 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 2820 -2220 0 0 {name=p41 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2900 -2320 0 1 {name=p42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2900 -2160 0 1 {name=p43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 -1920 0 1 {name=CBASE
model=cap_cmim
w=25.765u
l=25.765u
m=2
spiceprefix=X
}
C {lab_pin.sym} 2800 -1970 0 1 {name=p44 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 2800 -1870 0 1 {name=p45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -920 0 1 {name=CCA
model=cap_cmim
w=25.765u
l=25.765u
m=4
spiceprefix=X
}
C {lab_pin.sym} 0 -970 0 1 {name=p46 sig_type=std_logic lab=D3}
C {lab_pin.sym} 0 -870 0 1 {name=p47 sig_type=std_logic lab=S7}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1560 0 0 {name=M7
l=0.13u
w=67.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -1610 0 1 {name=p48 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20 -1560 0 0 {name=p49 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 20 -1510 0 1 {name=p50 sig_type=std_logic lab=S7}
C {lab_pin.sym} 20 -1560 0 1 {name=p51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1400 0 0 {name=M7S
l=0.5u
w=35u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -1450 0 1 {name=p52 sig_type=std_logic lab=S7}
C {lab_pin.sym} -20 -1400 0 0 {name=p53 sig_type=std_logic lab=GB}
C {lab_pin.sym} 20 -1350 0 1 {name=p54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 -920 0 1 {name=CCB
model=cap_cmim
w=25.765u
l=25.765u
m=4
spiceprefix=X
}
C {lab_pin.sym} 640 -970 0 1 {name=p55 sig_type=std_logic lab=D3}
C {lab_pin.sym} 640 -870 0 1 {name=p56 sig_type=std_logic lab=G6}
C {sg13g2_pr/rppd.sym} 400 -1400 0 0 {name=RB6
w=1u
l=19.075u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -1450 0 0 {name=p57 sig_type=std_logic lab=G6}
C {lab_pin.sym} 400 -1350 0 0 {name=p58 sig_type=std_logic lab=VCS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1240 0 0 {name=M6A
l=0.13u
w=34u
ng=17
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -1290 0 1 {name=p59 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 -1240 0 0 {name=p60 sig_type=std_logic lab=G6}
C {lab_pin.sym} 20 -1190 0 1 {name=p61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1240 0 0 {name=M6B
l=0.13u
w=34u
ng=17
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -1290 0 1 {name=p62 sig_type=std_logic lab=DP}
C {lab_pin.sym} 180 -1240 0 0 {name=p63 sig_type=std_logic lab=G6}
C {lab_pin.sym} 220 -1190 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1240 0 0 {name=M6C
l=0.13u
w=34u
ng=17
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -1290 0 1 {name=p65 sig_type=std_logic lab=DP}
C {lab_pin.sym} 380 -1240 0 0 {name=p66 sig_type=std_logic lab=G6}
C {lab_pin.sym} 420 -1190 0 1 {name=p67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1240 0 0 {name=M6D
l=0.13u
w=34u
ng=17
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -1290 0 1 {name=p68 sig_type=std_logic lab=DP}
C {lab_pin.sym} 580 -1240 0 0 {name=p69 sig_type=std_logic lab=G6}
C {lab_pin.sym} 620 -1190 0 1 {name=p70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 -920 0 1 {name=CCC
model=cap_cmim
w=25.765u
l=25.765u
m=4
spiceprefix=X
}
C {lab_pin.sym} 1280 -970 0 1 {name=p71 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1280 -870 0 1 {name=p72 sig_type=std_logic lab=S9}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1560 0 0 {name=M9
l=0.13u
w=67.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -1610 0 1 {name=p73 sig_type=std_logic lab=DP}
C {lab_pin.sym} 180 -1560 0 0 {name=p74 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 220 -1510 0 1 {name=p75 sig_type=std_logic lab=S9}
C {lab_pin.sym} 220 -1560 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1400 0 0 {name=M9S
l=0.5u
w=35u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -1450 0 1 {name=p77 sig_type=std_logic lab=S9}
C {lab_pin.sym} 180 -1400 0 0 {name=p78 sig_type=std_logic lab=GB}
C {lab_pin.sym} 220 -1350 0 1 {name=p79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1920 -920 0 1 {name=CCD
model=cap_cmim
w=25.765u
l=25.765u
m=4
spiceprefix=X
}
C {lab_pin.sym} 1920 -970 0 1 {name=p80 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1920 -870 0 1 {name=p81 sig_type=std_logic lab=G8}
C {sg13g2_pr/rppd.sym} 600 -1400 0 0 {name=RB8
w=1u
l=19.075u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -1450 0 0 {name=p82 sig_type=std_logic lab=G8}
C {lab_pin.sym} 600 -1350 0 0 {name=p83 sig_type=std_logic lab=VCS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1080 0 0 {name=M8A
l=0.13u
w=34u
ng=17
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -1130 0 1 {name=p84 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20 -1080 0 0 {name=p85 sig_type=std_logic lab=G8}
C {lab_pin.sym} 20 -1030 0 1 {name=p86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1080 0 0 {name=M8B
l=0.13u
w=34u
ng=17
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -1130 0 1 {name=p87 sig_type=std_logic lab=DN}
C {lab_pin.sym} 180 -1080 0 0 {name=p88 sig_type=std_logic lab=G8}
C {lab_pin.sym} 220 -1030 0 1 {name=p89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1080 0 0 {name=M8C
l=0.13u
w=34u
ng=17
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -1130 0 1 {name=p90 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 -1080 0 0 {name=p91 sig_type=std_logic lab=G8}
C {lab_pin.sym} 420 -1030 0 1 {name=p92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1080 0 0 {name=M8D
l=0.13u
w=34u
ng=17
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -1130 0 1 {name=p93 sig_type=std_logic lab=DN}
C {lab_pin.sym} 580 -1080 0 0 {name=p94 sig_type=std_logic lab=G8}
C {lab_pin.sym} 620 -1030 0 1 {name=p95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2600 -1560 0 0 {name=RLP
w=4u
l=6.57u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 2600 -1610 0 0 {name=p96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 -1510 0 0 {name=p97 sig_type=std_logic lab=DP}
C {sg13g2_pr/rppd.sym} 2800 -1560 0 0 {name=RLN
w=4u
l=6.57u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 2800 -1610 0 0 {name=p98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 -1510 0 0 {name=p99 sig_type=std_logic lab=DN}
C {sg13g2_pr/cap_cmim.sym} 2600 -1320 0 1 {name=COP
model=cap_cmim
w=22.59u
l=22.59u
m=13
spiceprefix=X
}
C {lab_pin.sym} 2600 -1370 0 1 {name=p100 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2600 -1270 0 1 {name=p101 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 2600 -1160 0 1 {name=CON
model=cap_cmim
w=22.59u
l=22.59u
m=13
spiceprefix=X
}
C {lab_pin.sym} 2600 -1210 0 1 {name=p102 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2600 -1110 0 1 {name=p103 sig_type=std_logic lab=OUTN}
C {cells/cascode_mirror/balun_mirror.sym} 60 -368 0 0 {name=XMIRROR}
C {lab_pin.sym} -20 -388 0 0 {name=p104 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 140 -388 0 1 {name=p105 sig_type=std_logic lab=GP}
C {lab_pin.sym} 60 -288 0 1 {name=p106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 0 {name=MP0
l=0.5u
w=40u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -610 0 1 {name=p107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -560 0 0 {name=p108 sig_type=std_logic lab=GP}
C {lab_pin.sym} 320 -510 0 1 {name=p109 sig_type=std_logic lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -560 0 0 {name=MPQ
l=0.5u
w=128u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -610 0 1 {name=p110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -560 0 0 {name=p111 sig_type=std_logic lab=GP}
C {lab_pin.sym} 520 -510 0 1 {name=p112 sig_type=std_logic lab=QREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -560 0 0 {name=MPB
l=0.5u
w=40u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -610 0 1 {name=p113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -560 0 0 {name=p114 sig_type=std_logic lab=GP}
C {lab_pin.sym} 720 -510 0 1 {name=p115 sig_type=std_logic lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=MB0
l=0.5u
w=7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -450 0 1 {name=p116 sig_type=std_logic lab=GB}
C {lab_pin.sym} 680 -400 0 0 {name=p117 sig_type=std_logic lab=GB}
C {lab_pin.sym} 720 -350 0 1 {name=p118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -560 0 0 {name=MPR1
l=0.5u
w=6.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -610 0 1 {name=p119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -560 0 0 {name=p120 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1120 -510 0 1 {name=p121 sig_type=std_logic lab=VB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=M1R
l=0.13u
w=1.31u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -450 0 1 {name=p122 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1080 -400 0 0 {name=p123 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1120 -350 0 1 {name=p124 sig_type=std_logic lab=S1R}
C {lab_pin.sym} 1120 -400 0 1 {name=p125 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1120 -240 0 0 {name=RS1
w=0.5u
l=72.71u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 1120 -290 0 0 {name=p126 sig_type=std_logic lab=S1R}
C {lab_pin.sym} 1120 -190 0 0 {name=p127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -560 0 0 {name=MPR2
l=0.5u
w=6.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -610 0 1 {name=p128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -560 0 0 {name=p129 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1520 -510 0 1 {name=p130 sig_type=std_logic lab=VB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=M3R
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -450 0 1 {name=p131 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1480 -400 0 0 {name=p132 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1520 -350 0 1 {name=p133 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1520 -400 0 1 {name=p134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -240 0 0 {name=MTD
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -290 0 1 {name=p135 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1480 -240 0 0 {name=p136 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1520 -190 0 1 {name=p137 sig_type=std_logic lab=TRD}
C {lab_pin.sym} 1520 -240 0 1 {name=p138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1520 -80 0 0 {name=RS2
w=0.5u
l=38.65u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 1520 -130 0 0 {name=p139 sig_type=std_logic lab=TRD}
C {lab_pin.sym} 1520 -30 0 0 {name=p140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1520 80 0 1 {name=CB2
model=cap_cmim
w=25.765u
l=25.765u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1520 30 0 1 {name=p141 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1520 130 0 1 {name=p142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -560 0 0 {name=MPR3
l=0.5u
w=6.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -610 0 1 {name=p143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -560 0 0 {name=p144 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2020 -510 0 1 {name=p145 sig_type=std_logic lab=VB3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=M7R
l=0.13u
w=2.21u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -450 0 1 {name=p146 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 1980 -400 0 0 {name=p147 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 2020 -350 0 1 {name=p148 sig_type=std_logic lab=S7R}
C {lab_pin.sym} 2020 -400 0 1 {name=p149 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2020 -240 0 0 {name=RS3
w=0.5u
l=72.71u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 2020 -290 0 0 {name=p150 sig_type=std_logic lab=S7R}
C {lab_pin.sym} 2020 -190 0 0 {name=p151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2020 -80 0 1 {name=CB3
model=cap_cmim
w=25.765u
l=25.765u
m=5
spiceprefix=X
}
C {lab_pin.sym} 2020 -130 0 1 {name=p152 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 2020 -30 0 1 {name=p153 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -560 0 0 {name=MPR6
l=0.5u
w=28.8u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -610 0 1 {name=p154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 -560 0 0 {name=p155 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2620 -510 0 1 {name=p156 sig_type=std_logic lab=D6R}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -400 0 0 {name=M6R1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -450 0 1 {name=p157 sig_type=std_logic lab=D6R}
C {lab_pin.sym} 2580 -400 0 0 {name=p158 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 2620 -350 0 1 {name=p159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -400 0 0 {name=M6R2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 -450 0 1 {name=p160 sig_type=std_logic lab=D6R}
C {lab_pin.sym} 2780 -400 0 0 {name=p161 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 2820 -350 0 1 {name=p162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -400 0 0 {name=M6R3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -450 0 1 {name=p163 sig_type=std_logic lab=D6R}
C {lab_pin.sym} 2980 -400 0 0 {name=p164 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 3020 -350 0 1 {name=p165 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -400 0 0 {name=M6R4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 -450 0 1 {name=p166 sig_type=std_logic lab=D6R}
C {lab_pin.sym} 3180 -400 0 0 {name=p167 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 3220 -350 0 1 {name=p168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2820 -560 0 0 {name=RS6
w=0.5u
l=145.69u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {lab_pin.sym} 2820 -610 0 0 {name=p169 sig_type=std_logic lab=D6R}
C {lab_pin.sym} 2820 -510 0 0 {name=p170 sig_type=std_logic lab=VCS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -400 0 0 {name=M6S
l=0.5u
w=0.56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 -450 0 1 {name=p171 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 3380 -400 0 0 {name=p172 sig_type=std_logic lab=GB}
C {lab_pin.sym} 3420 -350 0 1 {name=p173 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2620 -240 0 1 {name=CVCS
model=cap_cmim
w=25.765u
l=25.765u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2620 -290 0 1 {name=p174 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 2620 -190 0 1 {name=p175 sig_type=std_logic lab=VSS}
