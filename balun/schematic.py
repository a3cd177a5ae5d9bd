# --------------------------------------------------------------------------
# schematic.py
# Writes the balun's xschem schematic
# --------------------------------------------------------------------------

# Every instance is drawn with its pins on labels, group by group, so the
# sizes of the design are edited here and balun.sch is written again with
# `python3 balun/schematic.py > balun/balun.sch`.

import itertools
import sys

ROW_PITCH        = 160
COLUMN_PITCH     = 200
CAPACITOR_OFFSET = 640

components = []
wires      = []
texts      = []

# p1 to p6 are the port pins
label_numbers = itertools.count(7)


def label(x, y, net, flip):
    number = next(label_numbers)
    components.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 {flip} {{name=p{number} sig_type=std_logic lab={net}}}")


def wire(x1, y1, x2, y2, net):
    wires.append(f"N {x1:g} {y1:g} {x2:g} {y2:g} {{lab={net}}}")


def mos(kind, name, x, y, d, g, s, b, w, l, ng):
    components.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x:g} {y:g} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\n"
               f"model=sg13_lv_{kind}\nspiceprefix=X\n}}")
    top, bottom = (d, s) if kind == "nmos" else (s, d)
    wire(x + 20, y - 30, x + 20, y - 50, top)
    wire(x + 20, y + 30, x + 20, y + 50, bottom)
    if b == s:
        wire(x + 20, y, x + 20, y + (30 if kind == "nmos" else -30), b)
    label(x + 20, y - 50, top, 1)
    label(x - 20, y, g, 0)
    label(x + 20, y + 50, bottom, 1)
    if b != s:
        label(x + 20, y, b, 1)


def nmos(*arguments):
    mos("nmos", *arguments)


def pmos(*arguments):
    mos("pmos", *arguments)


def resistor(name, x, y, p, m, w, l):
    components.append(f"C {{sg13g2_pr/rppd.sym}} {x:g} {y:g} 0 0 {{name={name}\nw={w}\nl={l}\nmodel=rppd\nbody=VSS\n"
               f"b=0\nm=1\nspiceprefix=X\n}}")
    wire(x, y - 30, x, y - 50, p)
    wire(x, y + 30, x, y + 50, m)
    label(x, y - 50, p, 0)
    label(x, y + 50, m, 0)


def capacitor(name, x, y, c0, c1, w, l, m):
    # flipped, so that the kit's capacitance text runs to the right
    components.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x:g} {y:g} 0 1 {{name={name}\nmodel=cap_cmim\nw={w}\nl={l}\n"
               f"m={m}\nspiceprefix=X\n}}")
    wire(x, y - 30, x, y - 50, c0)
    wire(x, y + 30, x, y + 50, c1)
    label(x, y - 50, c0, 1)
    label(x, y + 50, c1, 1)


def pair(name, x, y, d1, d2, g1, g2, s, vss):
    components.append(f"C {{cells/diff_pair/balun_pair.sym}} {x:g} {y:g} 0 0 {{name={name}}}")
    wire(x - 20, y + 60, x - 20, y + 80, s)
    wire(x + 20, y + 60, x + 20, y + 100, vss)
    label(x + 80, y - 20, d1, 1)
    label(x + 80, y + 20, d2, 1)
    label(x - 80, y - 20, g1, 0)
    label(x - 80, y + 20, g2, 0)
    label(x - 20, y + 80, s, 0)
    label(x + 20, y + 100, vss, 1)


def tail(name, x, y, iref, c, base, vbp, vdd, vss):
    components.append(f"C {{cells/emitter_array/emitter_tail.sym}} {x:g} {y:g} 0 0 {{name={name}}}")
    wire(x, y - 60, x, y - 80, vdd)
    wire(x, y + 60, x, y + 80, vss)
    label(x - 80, y - 20, iref, 0)
    label(x + 80, y - 20, c, 1)
    label(x + 80, y + 20, base, 1)
    label(x - 80, y + 20, vbp, 0)
    label(x, y - 80, vdd, 1)
    label(x, y + 80, vss, 1)


def mirror(name, x, y, iref, output, vss):
    components.append(f"C {{cells/cascode_mirror/balun_mirror.sym}} {x:g} {y:g} 0 0 {{name={name}}}")
    wire(x, y + 60, x, y + 80, vss)
    label(x - 80, y - 20, iref, 0)
    label(x + 80, y - 20, output, 1)
    label(x, y + 80, vss, 1)


def title(text, x, y):
    texts.append(f"T {{{text}}} {x:g} {y:g} 0 0 0.4 0.4 {{}}")


def note(text, x, y):
    texts.append(f"T {{{text}}} {x:g} {y:g} 0 0 0.2 0.2 {{}}")


def group(text, x, y):
    title(text, x - 60, y - 120)
    return lambda column, row: (x + column * COLUMN_PITCH, y + row * ROW_PITCH)


# ports
components.append("C {ipin.sym} -560 -2400 0 0 {name=p1 lab=RFIN}")
components.append("C {opin.sym} -480 -2360 0 0 {name=p2 lab=OUTP}")
components.append("C {opin.sym} -480 -2320 0 0 {name=p3 lab=OUTN}")
components.append("C {ipin.sym} -560 -2280 0 0 {name=p4 lab=IBIAS}")
components.append("C {iopin.sym} -480 -2240 0 0 {name=p5 lab=VDD}")
components.append("C {iopin.sym} -480 -2200 0 0 {name=p6 lab=VSS}")
title("ports", -620, -2520)
note("Each rppd body is tied to VSS by its body attribute.", -620, -2120)

# input stage
at = group("input stage", 0, -2400)
capacitor("CIN", *at(0, 3), "S1", "RFIN", "70.66u", "70.66u", 3)
nmos("M1", *at(0, 1), "N1", "VB1", "S1", "VSS", "168u", "0.13u", 28)
nmos("M2", *at(0, 2), "S1", "GM2", "VSS", "VSS", "154u", "0.5u", 22)
resistor("RL1", *at(0.1, 0), "VDD", "N1", "4u", "4.7u")
capacitor("CB1", *at(CAPACITOR_OFFSET / COLUMN_PITCH, 3), "VB1", "VSS", "57.59u", "57.59u", 2)
resistor("RM2", *at(1.5, 2), "GB", "GM2", "0.5u", "145.69u")
capacitor("CM2", *at(CAPACITOR_OFFSET / COLUMN_PITCH, 2), "GM2", "VSS", "36.44u", "36.44u", 1)
note("RM2 and CM2 filter the M2 gate line against supply ripple.", *at(-0.3, 3.8))

# balun 1
at = group("balun 1", 1300, -2400)
capacitor("CC1", *at(0, 3), "G3", "N1", "51.59u", "51.59u", 1)
resistor("RB3", *at(0, 0), "G3", "VB2", "1u", "60u")
resistor("RB4", *at(1, 0), "G4", "VB2", "1u", "60u")
capacitor("CB4", *at(CAPACITOR_OFFSET / COLUMN_PITCH, 3), "G4", "VDD", "51.59u", "51.59u", 1)
pair("XPAIR", *at(2.5, 1.5), "D3", "D4", "G3", "G4", "T", "VSS")
resistor("RLB3", *at(3, 0), "VDD", "D3", "4u", "7.71u")
resistor("RLB4", *at(4, 0), "VDD", "D4", "4u", "7.71u")

# tail
at = group("tail", 2800, -2400)
tail("XTAIL", *at(0.5, 1), "QREF", "T", "BASE", "GP", "VDD", "VSS")
capacitor("CBASE", *at(0, 3), "BASE", "VSS", "36.44u", "36.44u", 1)

# balun 2
at = group("balun 2", 0, -1560)
capacitor("CCA", *at(0, 4), "D3", "S7", "51.59u", "51.59u", 1)
nmos("M7", *at(0, 0), "DN", "VB3", "S7", "VSS", "67.2u", "0.13u", 8)
nmos("M7S", *at(0, 1), "S7", "GB", "VSS", "VSS", "24u", "0.5u", 5)
capacitor("CCB", *at(CAPACITOR_OFFSET / COLUMN_PITCH, 4), "G6", "D3", "51.59u", "51.59u", 1)
resistor("RB6", *at(2, 1), "G6", "VCS", "1u", "76u")
for column, suffix in enumerate("ABCD"):
    nmos(f"M6{suffix}", *at(column, 2), "DP", "G6", "VSS", "VSS", "34u", "0.13u", 17)
capacitor("CCC", *at(2 * CAPACITOR_OFFSET / COLUMN_PITCH, 4), "D4", "S9", "51.59u", "51.59u", 1)
nmos("M9", *at(1, 0), "DP", "VB3", "S9", "VSS", "67.2u", "0.13u", 8)
nmos("M9S", *at(1, 1), "S9", "GB", "VSS", "VSS", "24u", "0.5u", 5)
capacitor("CCD", *at(3 * CAPACITOR_OFFSET / COLUMN_PITCH, 4), "G8", "D4", "51.59u", "51.59u", 1)
resistor("RB8", *at(3, 1), "G8", "VCS", "1u", "76u")
for column, suffix in enumerate("ABCD"):
    nmos(f"M8{suffix}", *at(column, 3), "DN", "G8", "VSS", "VSS", "34u", "0.13u", 17)

# outputs
at = group("outputs", 2600, -1560)
resistor("RLP", *at(0, 0), "VDD", "DP", "4u", "6.57u")
resistor("RLN", *at(1, 0), "VDD", "DN", "4u", "6.57u")
capacitor("COP", *at(0, 1.5), "DP", "OUTP", "57.7u", "57.7u", 2)
capacitor("CON", *at(0, 2.5), "DN", "OUTN", "57.7u", "57.7u", 2)
note("OUTP (net DP through COP) collects M9 and M6.", *at(-0.3, 3.2))
note("OUTN (net DN through CON) collects M7 and M8.", at(-0.3, 3.2)[0], at(-0.3, 3.2)[1] + 20)

# bias distribution
at = group("bias distribution", 0, -560)
mirror("XMIRROR", *at(0.3, 1.2), "IBIAS", "GP", "VSS")
pmos("MP0", *at(1.5, 0), "GP", "GP", "VDD", "VDD", "40u", "0.5u", 10)
pmos("MPQ", *at(2.5, 0), "QREF", "GP", "VDD", "VDD", "136u", "0.5u", 34)
pmos("MPB", *at(3.5, 0), "GB", "GP", "VDD", "VDD", "40u", "0.5u", 10)
nmos("MB0", *at(3.5, 1), "GB", "GB", "VSS", "VSS", "7u", "0.5u", 1)

# VB1 replica
at = group("VB1 replica", 1100, -560)
pmos("MPR1", *at(0, 0), "VB1", "GP", "VDD", "VDD", "6.4u", "0.5u", 2)
nmos("M1R", *at(0, 1), "VB1", "VB1", "S1R", "VSS", "1.05u", "0.13u", 1)
resistor("RS1", *at(0.1, 2), "S1R", "VSS", "0.5u", "72.71u")

# VB2 replica
at = group("VB2 replica", 1500, -560)
pmos("MPR2", *at(0, 0), "VB2", "GP", "VDD", "VDD", "6.4u", "0.5u", 2)
nmos("M3R", *at(0, 1), "VB2", "VB2", "TR", "VSS", "1.6u", "0.13u", 1)
nmos("MTD", *at(0, 2), "TR", "TR", "TRD", "VSS", "2u", "1u", 1)
resistor("RS2", *at(0.1, 3), "TRD", "VSS", "0.5u", "38.65u")
capacitor("CB2", *at(0.1, 4), "VB2", "VSS", "25.77u", "25.77u", 1)

# VB3 replica
at = group("VB3 replica", 2000, -560)
pmos("MPR3", *at(0, 0), "VB3", "GP", "VDD", "VDD", "6.4u", "0.5u", 2)
nmos("M7R", *at(0, 1), "VB3", "VB3", "S7R", "VSS", "2.21u", "0.13u", 1)
resistor("RS3", *at(0.1, 2), "S7R", "VSS", "0.5u", "72.71u")
capacitor("CB3", *at(0.1, 3), "VB3", "VSS", "57.62u", "57.62u", 1)

# M6 and M8 replica
at = group("M6 and M8 replica", 2600, -560)
pmos("MPR6", *at(0, 0), "D6R", "GP", "VDD", "VDD", "35.2u", "0.5u", 10)
for column in range(4):
    nmos(f"M6R{column + 1}", *at(column, 1), "D6R", "VCS", "VSS", "VSS", "2u", "0.13u", 1)
resistor("RS6", *at(1.1, 0), "D6R", "VCS", "0.5u", "145.69u")
nmos("M6S", *at(4, 1), "VCS", "GB", "VSS", "VSS", "0.56u", "0.5u", 1)
capacitor("CVCS", *at(0.1, 2), "VCS", "VSS", "25.77u", "25.77u", 1)
note("The replica holds its drain D6R at the output level.", *at(-0.3, 2.6))

header = """v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------------------
* balun.sch
* Current-steered active balun for 0.95 to 1.45 GHz
* --------------------------------------------------------------------------
* Generated by balun/schematic.py.
}
G {}
K {}
V {}
S {}
E {}"""

sys.stdout.write("\n".join([header] + texts + wires + components) + "\n")
