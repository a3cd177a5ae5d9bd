# Emitter array arrangements and the balun tail

## 1 Scope

The kit's npn13G2 model draws its area factor qarea with a 10 % sigma once
for each instance, whatever its Nx. The ratio of an Nr:8Nr emitter array
therefore spreads by about 10.6 % k / sqrt(Nr), with k = 1/(1 + V_RE/Vt),
and only degeneration and more reference instances reduce it (Sunweave
architecture, section 2.2). This study measures the arrangements tried for
the emitter_array demo cell, which the locked row emitter_match holds to a
sigma of 2 %, and the tail arrangement of the balun (architecture, section
1.2), which the balun's own sampled rows judge. It also gives an nmos sink of
the tail current for comparison.

Every figure comes from the extracted cell unless the text says otherwise.
The runs are listed in section 7.

## 2 Demo arrangements

The demo bench holds the collectors at 0.6 V and feeds 3.5 times IBIAS, 175
uA at tt, into the reference units together. Each arrangement below keeps
the ratio of 8 and changes the number of reference units and the emitter
resistors, with the pmos follower and current source unchanged. The signed
sigma is that of 30 mismatch samples at tt, and the estimate is that of
sunweave.checks.mismatch from the kit's qarea and rppd mismatch at the bench's
V_RE. The cold low crossing is ss, -40 C and 1.14 V, where the base line is
highest. The follower margin is the voltage across the pmos current source
above its saturation voltage. The results of run A are listed below.

| arrangement    | emitter resistor | signed sigma | estimate | V_RE at tt | tail Vce, cold low | QREF Vce, cold low | follower margin, cold low | area     |
|----------------|------------------|--------------|----------|------------|--------------------|--------------------|---------------------------|----------|
| 1:8 at 33 mV   | 2/1.2 um         | 5.76 %       | 4.67 %   | 33 mV      | 0.572 V            | 0.378 V            | 0.115 V                   | 1584 um2 |
| 1:8 at 110 mV  | 2/4.45 um        | 2.78 %       | 2.12 %   | 107 mV     | 0.513 V            | 0.382 V            | 0.056 V                   | 1898 um2 |
| 1:8 at 150 mV  | 2/6.2 um         | 2.15 %       | 1.65 %   | 147 mV     | 0.481 V            | 0.384 V            | 0.025 V                   | 2067 um2 |
| 2:16 at 70 mV  | 2/5.75 um        | 2.67 %       | 2.08 %   | 68 mV      | 0.545 V            | 0.361 V            | 0.105 V                   | 3286 um2 |
| 2:16 at 110 mV | 2/9.2 um         | 1.94 %       | 1.48 %   | 107 mV     | 0.513 V            | 0.363 V            | 0.074 V                   | 3827 um2 |
| 4:32 at 100 mV | 1/8.35 um        | 1.02 %       | 1.15 %   | 97 mV      | 0.522 V            | 0.346 V            | 0.098 V                   | 6532 um2 |

The 1:8 array at 110 mV and the 2:16 array at 70 mV are the two points where
the architecture's estimate gives 2 %. On the kit's 30 fixed samples both
miss emitter_match, at 2.78 % and 2.67 %. With one or two reference units the
30 draws of the reference dominate, and the sampled sigma lies 1.2 to 1.3
times above the estimate. More degeneration at 1:8 reaches 2.15 % at 150 mV,
where only 25 mV of follower margin is left at the cold low crossing. The
2:16 array at 110 mV meets the row at 1.94 % with no margin.

The demo is therefore the 4:32 array at 97 mV, with an emitter resistor of
1/8.35 um (about 2.3 kohm). Its sigma of 1.02 % leaves half the row, its
tail keeps 0.52 V of Vce at the cold low crossing, and its follower keeps
98 mV. It costs 4.1 times the area of the first demo, 6532 um2 against
1584 um2, because the row grows from 11 to 38 units.

QREF's own Vce is 0.35 to 0.38 V at the cold low crossing in every
arrangement, below the 0.4 V from which the kit's model is fitted. The
compensation sets it as QREF's Vbe less the follower's Vsg, so degeneration
does not move it, and it falls as more reference units share the current.

## 3 Demo sign-off figures

The figures of the demo in run B are listed below.

| row                    | result                        | limit       |
|------------------------|-------------------------------|-------------|
| emitter_ratio          | 0.119 % at slow               | at most 2 % |
| emitter_ratio_cold_low | 0.097 %                       | at most 2 % |
| emitter_match          | 1.02 %, sigma of 30 samples at tt | at most 2 % |

## 4 Balun tail

### 4.1 Design point

The balun's tail is drawn as emitter_tail, a second demo cell of
emitter_array from cells/emitter_array/tail.toml. It holds one reference and
eight output units with rppd emitter resistors of 2/2.14 um, about 312 ohm.
Its bench feeds 3.2 times IBIAS, 0.16 mA at tt, as QREF carries in the
current budget (architecture, section 2.1). The bench holds the collectors
at the tail window's floor at tt, 0.4 V of Vce plus the 49.9 mV emitter drop
plus the 19 mV worst-sample spread of VB2, which is 0.469 V. The emitter
drop at each point of run C is listed below.

| point                  | reference current | emitter drop |
|------------------------|-------------------|--------------|
| tt, 27 C, 1.2 V        | 0.160 mA          | 49.9 mV      |
| slow, 85 C, 1.14 V     | 0.144 mA          | 41.1 mV      |
| fast, -40 C, 1.26 V    | 0.176 mA          | 59.6 mV      |

### 4.2 Ratio and spread

The tail's ratio error is 0.0174 % at tt, 0.144 % at slow and 0.197 % at
fast (run B, project row tail_ratio, at most 2 %). Thirty samples at tt give
a signed deviation from -11.6 % to +8.16 % with a sigma of 4.55 % (run C),
against an estimate of 3.66 % (run A). That spread is expected, and the balun's
sampled gain and supply rows judge it.

### 4.3 Crossings

The typical point of run C and the low-supply crossings of run A are listed
below. Vce is taken from each collector to its own emitter.

| point              | ratio error | tail Vce | QREF Vce | follower margin |
|--------------------|-------------|----------|----------|-----------------|
| tt                 | 0.0174 %    | 0.419 V  | 0.427 V  | 0.192 V         |
| ss, -40 C, 1.14 V  | 0.120 %     | 0.428 V  | 0.376 V  | 0.105 V         |
| ff, 85 C, 1.14 V   | 0.155 %     | 0.409 V  | 0.480 V  | 0.158 V         |

The drop is 60 mV at fast and at the hot low crossing against the 49.9 mV of
the tt floor. The floor there is therefore 0.479 V, and the balun's VB2 must
hold the tail node above it at that crossing, not only above the tt value.
QREF's Vce is 0.362 V at slow and 0.376 V at the cold low crossing, below
0.4 V for the reason given in section 2.

### 4.4 Tail node capacitance

The bench reads the admittance of the collector node through the collector
source at 1.45 GHz, first with the base line free as the cell leaves it,
then held by 1 nF, then bypassed by 2 pF. The schematic column comes from
run E and the others from run A. The results are listed below.

| base line       | schematic, tt | extracted, tt | extracted, cold low | extracted, hot low |
|-----------------|---------------|---------------|---------------------|--------------------|
| free            | 85.2 fF       | 189.3 fF      | 175.9 fF            | 193.9 fF           |
| held by 1 nF    | 27.9 fF       | 46.0 fF       | 47.7 fF             | 44.2 fF            |
| bypassed, 2 pF  | 28.9 fF       | 40.2 fF       | 40.6 fF             | 39.2 fF            |

With the base line free the node also shows a conductance of -0.835 mS at tt
after extraction. The collector swing reaches the base line through the
base-collector capacitance, the follower does not hold the line at 1.45 GHz
on its 20 uA, and the tail current answers. Extraction more than doubles the
free figure. Its netlist holds 6.27 fF between the C bus and the IREF bus
beside it, which couples the collector to the follower's gate as well. The
architecture's premise that the HBT adds only its junction capacitance
(section 1.3) therefore holds only with a bypassed base line. The balun
needs a capacitor of about 2 pF from the tail's BASE port to VSS, which
brings the node to 40 fF after extraction.

The held figure was set beside a calculation from the junction terms of the
kit's VBIC model for one unit at the tt operating point of the schematic
(collector at the tt floor of section 4.1, base 0.855 V). The collector-substrate junction cjcp
gives 1.28 fF and the base-collector terms cjc, cjep and cbco give 0.441,
1.03 and 0.590 fF, 3.34 fF a unit. Eight units give 26.7 fF against the 27.9
fF held on the schematic. The extracted netlist adds 21.4 fF of wiring on
net C, which gives 48.1 fF against 46.0 fF held after extraction.

### 4.5 Area and sign-off

The cell is 96.69 by 17.32 um, 1674.7 um2, with 64.8 fF of wiring over all
nets (run B). It has no DRC violation, LVS matches its 24 devices and 6
ports, and the committed netlist equals the typed one.

## 5 nmos sink for comparison

An nmos sink of the same current is nine sg13_lv_nmos units of 8/1 um in two
fingers, one diode-connected unit fed with 3.2 times IBIAS and eight outputs
with their drains at the tt floor of section 4.1. It is a schematic bench of
kit devices only, which signoff does not run, so studies/sink_run.py runs it
with plain ngspice, one thread and the sample number as the seed. The results of run D
are listed below.

| figure                                   | tt       | slow     | fast     |
|------------------------------------------|----------|----------|----------|
| signed deviation from 8 times the reference | -2.50 % | -3.26 % | -1.61 % |
| drain above the output's saturation voltage | 0.174 V | 0.134 V | 0.219 V |
| drain capacitance at 1.45 GHz            | 43.1 fF  | 42.2 fF  | 46.7 fF  |

Thirty samples at tt give a sigma of 0.857 %, against 0.871 % estimated from
the kit's lv nmos mismatch at the unit's gm/Id of 5.62 1/V. On the schematic
the sink's drain, 43.1 fF, carries 1.5 times the capacitance of the tail's
bypassed node, 28.9 fF, so with the base line bypassed the HBT tail keeps
R_SS about 1.5 times higher at 1.45 GHz. It pays for that with a ratio sigma
of 4.55 % against 0.857 %.

## 6 Hand estimates

sunweave.checks.mismatch estimates each sigma from the kit's mismatch parameters.
For the emitter array it takes qarea and the rppd terms smm_rsh, smm_w and
smm_l at the bench's V_RE, and for an nmos mirror delvto, factuo, dw and dl
at the gm/Id of the bench's unit probe. `make test` compares the mirror and
the demo array with the sampled sigma of the sign-off run within a factor of
1.5. The estimates beside their sampled sigmas are listed below.

| cell                 | estimate | sampled | ratio | run |
|----------------------|----------|---------|-------|-----|
| emitter_array, 4:32  | 1.15 %   | 1.02 %  | 0.89  | B   |
| emitter_tail, 1:8    | 3.66 %   | 4.55 %  | 1.24  | A   |
| nmos sink, 1:8       | 0.871 %  | 0.857 % | 0.98  | D   |

The estimate leaves out the model's own emitter resistance re, which also
scales with qarea, and its ideality nf of 1.018. Both raise the area share,
which is why the estimate lies low where the degeneration is small.

## 7 Runs

The runs behind the figures are listed below. Each started from the
repository's root at commit b04f598, after `make all`. Run D ran the sink
script from benches/, where it lay at that commit.

| run | command |
|-----|---------|
| A   | `python3 studies/tail_array.py`, which copies the committed project for each arrangement and for the balun tail into build/study/tail_array, builds it and runs `signoff sim signoff/primitives.toml` with 30 samples and at the cold and hot low crossings |
| B   | `signoff run signoff/primitives.toml` |
| C   | `signoff sim signoff/primitives.toml tail --samples 30` |
| D   | `PYTHONPATH=. python3 benches/sink_run.py build/benches/sink.spice signoff/primitives.limits.toml build/study/sink` |
| E   | `signoff sim signoff/primitives.toml tail --schematic` |
