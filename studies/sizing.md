# Balun sizing

## 1 Scope

The balun must close on two rows that bind against each other, supply current
at the fast corner and gain at the slow corner (Sunweave architecture,
section 2.1). In the architecture's first-cut run, 25 to 100 fF of estimated
wiring on each signal node took S21 at slow from -3.40 to -4.8 dB (Sunweave
architecture, section 2.3). No layout was drawn. In run S the worst of 30
samples at slow lies 0.97 to 1.12 dB below the lower of S21 and S31 at that
corner (section 2). The schematic is therefore sized to two targets that
leave room for both. The worst sample of S21 and S31 must reach -1.3 dB or
better at slow and at ff, 85 C, 1.14 V, and the supply current must stay
under 5.7 mA in every sample at fast and at ff, 85 C, 1.26 V. This study
records the attempts made on the schematic with the real bias chain, the
spread that remains in the M6 and M8 bias, and the move of the design point
for the floorplan's parasitic budgets (section 4). The runs are listed in
section 8.

## 2 Attempts

Each attempt is the committed balun netlist with some instances changed, and
`python3 studies/sizing.py` builds and runs each one with `signoff sim` over
every row of the sparam and op benches. The attempts are listed below.

| attempt | design |
|---------|--------|
| 1 | The first cut with currents at 0.9 and widths at 1.6 times, the feasibility point of the architecture, with the real bias chain. M1 is 140/0.13 um at 1.44 mA, M7 and M9 are 89.6/0.13 um and their sinks carry as much as M6 and M8, RLB3 and RLB4 are 778 ohm, the couplers are 3 and 2 pF, and one replica finger sets M6 and M8, each one instance. |
| 2 | M1 is 210/0.13 um at 1.28 mA. Balun 2 runs M7 and M9 at 0.25 mA on 67.2/0.13 um and M6 and M8 at about 0.6 mA on 136/0.13 um in fingers of 2 um. The couplers are 4 pF and RLB3 and RLB4 are 550 ohm. VB2 comes from a replica of M3 over a long-channel diode and an rppd resistor. One replica finger still sets M6 and M8. |
| 3 | Attempt 2 with the replica in four single-finger instances. |
| 4 | Attempt 3 with M6 and M8 in four instances each. This was the committed design at run S. |

The results of run S are listed below. The worst of 60 at fast takes the 30
samples at fast and the 30 at ff, 85 C, 1.26 V. The common-source spread is
the sigma over the mean of the M6 and M8 current over 30 samples at fast.
Headroom is the least Vds less Vdsat over the stacked devices at every corner
and at ff, 85 C, 1.14 V, and tail Vce the least over every sample.

| attempt | S21, S31 at slow | worst of 30 at slow | worst of 30, hot low | S11 | gain error | phase error | supply tt, fast | worst of 60 at fast | common-source spread | headroom | tail Vce |
|---------|------------------|---------------------|----------------------|-----|------------|-------------|-----------------|---------------------|----------------------|----------|----------|
| 1 | -1.60, -1.49 dB | -2.57 dB | -15.08 dB | -11.2 dB | 0.45 dB | 0.73 deg | 4.87, 5.43 mA | 5.81 mA | 13.1 % | -0.145 V | 0.350 V |
| 2 | 0.55, 0.40 dB   | -0.72 dB | 1.11 dB   | -12.2 dB | 0.46 dB | 1.47 deg | 4.85, 5.35 mA | 5.80 mA | 12.6 % | +0.004 V | 0.432 V |
| 3 | 0.23, 0.10 dB   | -0.87 dB | 1.28 dB   | -12.2 dB | 0.45 dB | 1.42 deg | 4.78, 5.30 mA | 5.65 mA | 6.8 %  | +0.004 V | 0.432 V |
| 4 | 0.21, 0.08 dB   | -0.95 dB | 1.31 dB   | -12.2 dB | 0.39 dB | 1.29 deg | 4.78, 5.30 mA | 5.68 mA | 6.8 %  | +0.004 V | 0.432 V |

## 3 Findings

Attempt 1 misses both targets. Its worst slow sample is -2.57 dB, and at ff,
85 C, 1.14 V the stacks leave saturation (headroom -0.145 V) and the gain
falls to -15 dB, because RLB3 and RLB4 drop the M3 drains onto the tail node.

Gain per milliampere comes from the common-source side of balun 2. Each
balun 1 drain is loaded by the source of a common-gate device, about
1/gm of M7, much more than by RLB3, so the common-gate devices pass the pair's
current and the common-source devices add gain on top of it. Moving balun 2
current from M7 and M9 into M6 and M8 in attempt 2 raised S21 at slow by
2.1 dB at 0.08 mA less supply at fast. Phase error rose from 0.73 to
1.47 deg, against 6 deg. M1 at a lower current density keeps its gm for the
match with less current, which paid for the wider M6 and M8. With RLB3 and
RLB4 at 550 ohm the tail window stays open at ff, 85 C, 1.14 V, where M3 keeps
9 mV above Vdsat and Q5 0.432 V of Vce.

Attempt 2 still misses the supply target with 5.80 mA, because one replica
finger of 2/0.13 um sets M6 and M8 together and spreads their current by
12.6 %. Four replica instances in attempt 3 bring the spread to 6.8 % and the
worst supply sample to 5.65 mA. Each instance draws its own channel length,
which the kit varies by 2 nm whatever the area, so repeating the instance
averages it where a wider finger cannot. Attempt 3 lost 0.15 dB at the slow
worst sample against attempt 2, because the samples draw differently once
the instance count changes, and its nominal M6 current is a little lower.

M6 and M8 in four instances each (attempt 4) leave the spread of their sum
at 6.8 %, since the draws of M6 and M8 are independent and partly cancel in
the sum, and the replica's draw moves both alike. The four instances lower
the worst gain error from 0.45 to 0.39 dB. Attempt 4 meets both targets on
the schematic with -0.95 dB at slow, 1.31 dB at the hot low crossing and
5.68 mA at ff, 85 C, 1.26 V, 0.02 mA inside the supply target.

The design point before the budget run was attempt 4 with the M2 gate line
filtered by RM2 and CM2, which came after run S for the supply rejection
row. The study Balun supply rejection gives its attempts. With the filter
the worst of 30 samples at slow is -0.46 dB, the hot low crossing 1.39 dB
and ff, 85 C, 1.26 V 5.66 mA, in run B2 of section 8.

## 4 Parasitic budgets

The floorplan of the Sunweave architecture, section 1.5, gives every signal
node a route budget and puts each coupler's bottom plate on its less
sensitive node. Attempt 4 with the M2 gate filter met the targets of
section 1 on the schematic, but with those budgets its worst slow sample
fell by 3.14 dB (attempt A below). The design point was therefore moved
before any layout is drawn, to the targets below, which leave 1 dB on the
gain and S11 rows and 0.3 mA on the supply rows of the specification.

| target | figure | bound |
|--------|--------|-------|
| gain   | worst of 30 samples of S21 and S31 at slow and at ff, 85 C, 1.14 V | at least -2.0 dB |
| S11    | every corner, and every sample at tt, slow and ff, 85 C, 1.14 V | at most -11.0 dB |
| supply | every corner and sample, ff, 85 C, 1.26 V among them | at most 5.7 mA |

balun/budgets.toml holds the parasitics, and `PYTHONPATH=. python3
studies/budgets.py` adds them to a copy of the balun netlist as capacitors.
The three parts that it adds are listed below.

| part | source | added as |
|------|--------|----------|
| route | 25 fF on N1, G3, G6, G8, D3 and D4, 25 fF shared by RFIN and S1, 100 fF on G4, T, S7, S9, DP, DN, OUTP and OUTN | one capacitor from each node to VSS, a shared budget split equally |
| device metal | each signal device's kit PCell or primitive cell, drawn at the attempt's own sizes and extracted with `signoff extract` (study Device metal) | the extracted capacitors between balun nodes, M1's source-to-drain coupling among them |
| plates | 7.1 aF/um2 and 27.5 aF/um on the Metal5 plate, drawn 0.6 um beyond the MIM on every side | one capacitor from each capacitor's plate node to VSS, none where the plate is on VSS |

The study copies the committed project for each attempt into
build/study/budgets, edits its balun netlist, and runs `signoff sim
signoff/balun.toml sparam op psrr` on it twice, as drawn ("schematic") and
with the parasitics added ("budgets"). Each budgets run extracts the device
metal of its own sizes, so an attempt with other units or widths carries
its own wiring. The plate figure agrees with the extraction of a lone unit
within 8 % (study Device metal, section 4). Every attempt carries the
committed balun_mirror with its gate resistor at 8.5 um, which lifts the
mirror's output device from 3.8 mV to 56 mV above Vdsat at slow.

The attempts are listed below. Attempts A to C keep the couplers in four
units of 25.77 um, because a bank needs its units on the 10 nm grid.

| attempt | design |
|---------|--------|
| A | The design point before the move, with CC1, CCB and CCD turned and CIN in two units of 70.66 um with its plate on S1. |
| B | M1 at 168/0.13 um and M2 at 168/0.5 um, their current moved into M6 and M8, RB3 and RB4 four times longer and RB6 and RB8 at 76 um, RL1 at 330 ohm, CIN in three units with its plate on RFIN. |
| C | B with RL1 at 315 ohm. |
| D | C with each coupler in one unit of 51.59 um and the output blocks in two units of 57.7 um. |
| E | D with the tail 6 % up and RLB3 and RLB4 6 % down, M2 at 154/0.5 um, RB3 and RB4 at 60 um, and the output blocks in three units. |
| F | E with RL1 at 330 ohm. |
| G | F with the output blocks in two units and RL1 at 322 ohm. |
| H | G with M7S and M9S at 30/0.5 um and the M6 and M8 replica feed 6 % up. |
| I | G with M7S and M9S at 26/0.5 um and the replica feed 9 % up. |
| P | J with CIN turned, so that its plate sits on S1. |
| J | G with M7S and M9S at 24/0.5 um and the replica feed in 10 fingers, 11 % up. This is the committed design. |

The gain and S11 figures of run U are listed below. S21 and S31 at slow are
the nominal figures, and the worst of 30 takes the lower of S21 and S31 in
each sample. S11 is the greatest over the corners and the samples that the
target names.

| attempt | run       | S21, S31 at slow | worst of 30 at slow | worst of 30 hot low | S11       | gain error | phase error | targets          |
|---------|-----------|------------------|---------------------|---------------------|-----------|------------|-------------|------------------|
| A       | schematic | 0.30, 0.24 dB    | -0.48 dB            | 1.39 dB             | -11.46 dB | 0.21 dB    | 1.52 deg    | all met          |
| A       | budgets   | -2.69, -2.91 dB  | -3.62 dB            | -1.46 dB            | -10.47 dB | 0.33 dB    | 0.17 deg    | missed gain, S11 |
| B       | schematic | 1.10, 1.03 dB    | 0.36 dB             | 2.31 dB             | -12.02 dB | 0.21 dB    | 1.62 deg    | all met          |
| B       | budgets   | -2.05, -2.28 dB  | -2.95 dB            | -0.71 dB            | -11.00 dB | 0.34 dB    | 0.20 deg    | missed gain, S11 |
| C       | schematic | 0.87, 0.81 dB    | 0.14 dB             | 2.19 dB             | -12.37 dB | 0.21 dB    | 1.62 deg    | all met          |
| C       | budgets   | -2.22, -2.45 dB  | -3.12 dB            | -0.80 dB            | -11.31 dB | 0.34 dB    | 0.20 deg    | missed gain      |
| D       | schematic | 0.87, 0.81 dB    | 0.14 dB             | 2.19 dB             | -12.37 dB | 0.21 dB    | 1.63 deg    | all met          |
| D       | budgets   | -1.66, -1.89 dB  | -2.55 dB            | -0.25 dB            | -11.30 dB | 0.34 dB    | 0.21 deg    | missed gain      |
| E       | schematic | 1.00, 0.94 dB    | 0.28 dB             | 2.43 dB             | -11.75 dB | 0.21 dB    | 1.55 deg    | all met          |
| E       | budgets   | -1.53, -1.75 dB  | -2.41 dB            | -0.04 dB            | -11.07 dB | 0.33 dB    | 0.21 deg    | missed gain      |
| F       | schematic | 1.23, 1.17 dB    | 0.51 dB             | 2.59 dB             | -11.61 dB | 0.21 dB    | 1.55 deg    | all met          |
| F       | budgets   | -1.35, -1.57 dB  | -2.23 dB            | 0.08 dB             | -10.98 dB | 0.33 dB    | 0.21 deg    | missed gain, S11 |
| G       | schematic | 1.06, 1.00 dB    | 0.34 dB             | 2.46 dB             | -11.69 dB | 0.21 dB    | 1.56 deg    | all met          |
| G       | budgets   | -1.49, -1.71 dB  | -2.37 dB            | -0.02 dB            | -11.03 dB | 0.33 dB    | 0.21 deg    | missed gain      |
| H       | schematic | 1.49, 1.40 dB    | 0.75 dB             | 2.89 dB             | -11.69 dB | 0.23 dB    | 1.84 deg    | all met          |
| H       | budgets   | -1.18, -1.43 dB  | -2.10 dB            | 0.28 dB             | -11.04 dB | 0.36 dB    | 0.32 deg    | missed gain      |
| I       | schematic | 1.82, 1.72 dB    | 1.07 dB             | 3.24 dB             | -11.70 dB | 0.25 dB    | 2.09 deg    | all met          |
| I       | budgets   | -0.95, -1.22 dB  | -1.90 dB            | 0.50 dB             | -11.05 dB | 0.39 dB    | 0.41 deg    | all met          |
| P       | schematic | 2.02, 1.91 dB    | 1.24 dB             | 3.44 dB             | -11.70 dB | 0.26 dB    | 2.21 deg    | all met          |
| P       | budgets   | -0.82, -1.11 dB  | -1.83 dB            | 0.63 dB             | -10.96 dB | 0.40 dB    | 0.46 deg    | missed S11       |
| J       | schematic | 2.02, 1.91 dB    | 1.24 dB             | 3.44 dB             | -11.70 dB | 0.26 dB    | 2.21 deg    | all met          |
| J       | budgets   | -0.81, -1.10 dB  | -1.83 dB            | 0.63 dB             | -11.05 dB | 0.40 dB    | 0.46 deg    | all met          |

The bias figures of the same run are listed below. Supply is the greatest
over every corner and sample, headroom the least Vds less Vdsat over the
stacked devices at every corner and at ff, 85 C, 1.14 V, tail Vce the least
over every sample, and psrr the least of the psrr and psrr_corners rows.

| attempt | run       | supply  | headroom  | tail Vce | psrr    |
|---------|-----------|---------|-----------|----------|---------|
| A       | schematic | 5.68 mA | +0.0069 V | 0.440 V  | 37.8 dB |
| A       | budgets   | 5.68 mA | +0.0069 V | 0.440 V  | 39.6 dB |
| B       | schematic | 5.69 mA | +0.0069 V | 0.440 V  | 31.0 dB |
| B       | budgets   | 5.69 mA | +0.0069 V | 0.440 V  | 32.7 dB |
| C       | schematic | 5.69 mA | +0.0069 V | 0.440 V  | 31.5 dB |
| C       | budgets   | 5.69 mA | +0.0069 V | 0.440 V  | 33.3 dB |
| D       | schematic | 5.69 mA | +0.0069 V | 0.440 V  | 31.5 dB |
| D       | budgets   | 5.69 mA | +0.0069 V | 0.440 V  | 33.3 dB |
| E       | schematic | 5.68 mA | +0.0095 V | 0.433 V  | 28.4 dB |
| E       | budgets   | 5.68 mA | +0.0095 V | 0.433 V  | 30.4 dB |
| F       | schematic | 5.68 mA | +0.0095 V | 0.433 V  | 27.9 dB |
| F       | budgets   | 5.68 mA | +0.0095 V | 0.433 V  | 29.8 dB |
| G       | schematic | 5.68 mA | +0.0095 V | 0.433 V  | 31.3 dB |
| G       | budgets   | 5.68 mA | +0.0095 V | 0.433 V  | 33.3 dB |
| H       | schematic | 5.66 mA | +0.0095 V | 0.433 V  | 31.0 dB |
| H       | budgets   | 5.66 mA | +0.0095 V | 0.433 V  | 33.0 dB |
| I       | schematic | 5.64 mA | +0.0095 V | 0.433 V  | 30.8 dB |
| I       | budgets   | 5.64 mA | +0.0095 V | 0.433 V  | 32.8 dB |
| P       | schematic | 5.64 mA | +0.0095 V | 0.433 V  | 30.7 dB |
| P       | budgets   | 5.64 mA | +0.0095 V | 0.433 V  | 32.7 dB |
| J       | schematic | 5.64 mA | +0.0095 V | 0.433 V  | 30.7 dB |
| J       | budgets   | 5.64 mA | +0.0095 V | 0.433 V  | 32.7 dB |

## 5 Findings under the budgets

The budgets cost attempt A 3.14 dB at the slow worst sample and take S11
from -11.46 to -10.47 dB. The first budget run of the Design review of the
architecture, finding 26, lost 1.9 dB, and left out RFIN's route and the
devices' own metal.

M1's current buys input match, and M6 and M8 buy gain. Attempt B moves
current from M1 into M6 and M8 and gains 0.67 dB at slow, and S11 reaches
-11.00 dB, just short of its target. A lower RL1 in attempt C takes S11 to
-11.31 dB but costs 0.17 dB of gain, and RL1 stays the lever that trades the
two in every later attempt.

The couplers' top plate wiring loads the sensitive nodes. A coupler in four
units of 25.77 um carries about 20 fF from its top plate to VSS, and one
unit of 51.59 um about 12 fF (study Device metal, section 5). The output
blocks in 13 units put 113 fF on the output port. Attempt D draws the same
capacitances in large units and gains 0.57 dB under the budgets, while the
schematic figures do not move.

The tail and its loads scale together in attempt E, so the M3 and M4 drains
hold their level while the pair's gm rises, and RB3 and RB4 at twice the
length shunt the pair gates half as much. Attempt E gains 0.14 dB at slow
and raises the least headroom from 6.9 to 9.5 mV, but loses 3.1 dB of
supply rejection on the schematic against attempt D. Attempt F comes
closest to the gain target among A to G, at -2.23 dB, and misses S11 by
0.02 dB. Attempt G, with the output blocks back in two units and RL1 at
322 ohm, holds S11 at -11.03 dB, recovers the supply rejection to 31.3 dB
on the schematic, and reaches -2.37 dB.

Through attempt G any current added to M1, M6, M8 or the tail counted
against the supply target, which the fast and ff, 85 C, 1.26 V samples hold
at 5.68 mA. Attempts H to J take current from the common-gate sinks M7S and
M9S instead. From attempt G to attempt J, M7 and M9 fall from 0.249 to
0.157 mA each at tt, and the replica feed lifts M6 and M8 from 0.683 to
0.761 mA each. The worst slow sample rises by 0.54 dB to -1.83 dB, the
supply worst falls from 5.68 to 5.64 mA, and S11 does not move. The cost is
balance. The worst gain error rises from 0.33 to 0.40 dB and the worst
phase error from 0.21 to 0.46 deg under the budgets, against the
specification's 0.8 dB and 6 deg. On the schematic the phase error rises to
2.21 deg.

Attempt P turns CIN so that its plate sits on S1. The gain figures do not
move, and S11 rises from -11.05 to -10.96 dB, past its target, so CIN keeps
its plate on RFIN.

Attempt J meets all three targets under the budgets, with 0.17 dB left on
the gain target, 0.05 dB on S11 and 0.06 mA on supply. Every row of
`signoff run signoff/balun.toml` holds on its schematic (run B3).

## 6 Design point

The committed sizes are listed below, with the drain or collector current of
run B3 at tt. Widths are totals over fingers.

| device | size | current at tt |
|--------|------|---------------|
| M1 | 168/0.13 um, 28 fingers | 1.10 mA |
| M2 | 154/0.5 um, 22 fingers | 1.10 mA |
| M3, M4 | balun_pair, 128/0.13 um a side, 32 fingers | 0.71 mA each |
| Q5, QREF | emitter_tail, 1:8 at 50 mV | 1.41 mA in all |
| M7, M9 | 67.2/0.13 um, 8 fingers | 0.157 mA each |
| M7S, M9S | 24/0.5 um, 5 fingers | 0.157 mA each |
| M6, M8 | four instances of 34/0.13 um, 17 fingers each | 0.76 mA each |
| MPQ | 136/0.5 um, 34 fingers | 0.176 mA |
| MPR6 | 35.2/0.5 um, 10 fingers | 0.045 mA |
| M1R | 1.05/0.13 um | 8 uA |
| RM2 | rppd 0.5/145.69 um, 74 kohm, M2 gate filter | |
| CM2 | 1 unit of 36.44 um, 2 pF, M2 gate filter | |
| RL1 | rppd 4/4.7 um, 322 ohm | |
| RLB3, RLB4 | rppd 4/7.71 um, 517 ohm | |
| RLP, RLN | rppd 4/6.57 um, 444 ohm | |
| RB3, RB4 | rppd 1/60 um | |
| RB6, RB8 | rppd 1/76 um | |
| CIN | 3 units of 70.66 um, 22.5 pF, plate on RFIN | |
| CB1 | 2 units of 57.59 um, 10 pF | |
| COP, CON | 2 units of 57.7 um, 10 pF, plate on OUTP and OUTN | |
| CC1, CB4, CCA, CCB, CCC, CCD | 1 unit of 51.59 um, 4 pF | |
| CBASE | 1 unit of 36.44 um, 2 pF | |
| CB3 | 1 unit of 57.62 um, 5 pF | |
| balun_mirror | gate resistor rppd 0.5/8.5 um, about 4.5 kohm | |

The bypass capacitors CB1, CB3, CM2 and CBASE hold no ratio, so the layout
draws each from the fewest units that keep its MIM area under the kit's
5625 um2 a unit. Their areas are those of run B3's units, and only their
edge terms differ.

The bias chain draws 0.42 mA at tt with IBIAS, of the 4.76 mA in all.
QREF's feed MPQ takes 0.176 mA of it, and the VB1, VB2 and VB3 replicas and
their pmos feeds run at 7 to 8 uA each.

## 7 Open points

QREF's Vce is 0.367 V at slow, below the 0.4 V from which the kit's npn13G2
model is fitted (pending row sunweave:qref_vce). The least headroom is
9.5 mV, that of M3 at ff, 85 C, 1.14 V. The figures above are from the
schematic or the budgets. After extraction of the layout (run E3), every row
holds, and the worst slow sample of S21 and S31 is -1.13 dB, against the
-1.83 dB that the budgets predicted for design point J. S11 is -11.2 dB at
slow and -11.3 dB at ff, 85 C, 1.14 V, and the largest supply current is
5.55 mA. These meet the gain and supply targets of section 4, and S11 meets
its target at each corner. S11 over mismatch samples was not run after
extraction. The README's balun table gives every extracted figure.

## 8 Runs

The runs behind the figures are listed below. Each started from the
repository's root after `make all`.

| run | command | commit |
|-----|---------|--------|
| S   | `PYTHONPATH=. python3 studies/sizing.py --jobs 2`, which copies the committed project for each attempt into build/study/sizing, edits its balun netlist and runs `signoff sim signoff/balun.toml` on the sparam and op benches | 5aa2da0 |
| B   | `signoff run signoff/balun.toml` | 5aa2da0 |
| B2  | `signoff run signoff/balun.toml` | 080cacb |
| M   | `PYTHONPATH=. python3 studies/device_metal.py --cores 6`, whose tables fill the device metal of balun/budgets.toml | 0f03cef |
| U   | `PYTHONPATH=. python3 studies/budgets.py --jobs 4` | 59e7ad2 |
| B3  | `signoff run signoff/balun.toml` | 2aed865 |
| E1  | `signoff run signoff/balun.toml`, the first on the extracted layout | 94175c9 |
| E2  | `taskset -c 2-7 signoff run signoff/balun.toml` | e4ffb68 |
| E3  | `signoff run signoff/balun.toml` | a82185b |
