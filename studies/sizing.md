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
records the attempts made on the schematic with the real bias chain, and the
spread that remains in the M6 and M8 bias, and the move of the design point
for the floorplan's parasitic budgets (section 4). The runs are listed in
section 7.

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
row. The study Balun
supply rejection gives its attempts. With the filter the worst of 30 samples
at slow is -0.46 dB, the hot low crossing 1.39 dB and ff, 85 C, 1.26 V
5.66 mA, in run B2 of section 7.

@@NEW@@
