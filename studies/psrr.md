# Balun supply rejection

## 1 Scope

The balun's supply rejection is set by the M2 sink. Ripple in the M2 sink
current flows through M1 and RL1 into the M3 gate only, so it reaches the
outputs as a differential signal that symmetry cannot reject (Design review
of the architecture, finding 21). This study records the psrr bench, the
figures of the balun schematic at each corner, the attempts made on the M2
gate line and the hand estimate of the dominant path. Every figure is from
the schematic. The runs are listed in section 7.

## 2 Bench

The psrr bench ends RFIN, OUTP and OUTN in 50 ohm, as the ports of the
sparam bench do, and puts a source of 1 V AC in series with the supply. It
runs an operating point and an ac sweep from 1 to 100 MHz at 20 points a
decade. OUTP and OUTN are read after the output DC blocks. The post script
`python3 -m sunweave.checks.psrr` prints the figures below.

| figure | meaning |
|--------|---------|
| psrr_db | 20 log10(\|v(VDD)\| / \|v(OUTP) - v(OUTN)\|) at 10 MHz, as the specification's psrr row defines it |
| psrr_p_db, psrr_n_db | the same for OUTP and for OUTN alone, at 10 MHz |
| sink_sensitivity_pct_per_v | ripple in the M2 sink current at 10 MHz, in % of its DC current per volt of ripple |
| psrr_sweep_min_db | the least differential figure over the sweep |
| psrr_sweep_worst_mhz | the frequency of that least figure |

ngspice gives no device current in an ac analysis, so the sink ripple is
M2's gm and gds at the operating point times the ripple on its gate and
drain. The script stops with a one-line error when the sweep has no 10 MHz
point or is off its 41 points, when a value is garbled or not finite, when
v(VDD) or an output difference is zero at any point, and when the sink
current is not positive.

## 3 Results

The committed design was run at each corner and over 30 samples at tt. The
results of run P, attempt 3, are listed below.

| corner | psrr_db | psrr_p_db | psrr_n_db | M2 sink sensitivity | least over 1 to 100 MHz |
|--------|---------|-----------|-----------|---------------------|-------------------------|
| tt     | 44.2 dB | 24.4 dB   | 23.8 dB   | 8.6 %/V             | 13.6 dB at 100 MHz      |
| slow   | 51.3 dB | 27.0 dB   | 26.6 dB   | 9.4 %/V             | 17.2 dB at 100 MHz      |
| fast   | 37.8 dB | 22.3 dB   | 21.5 dB   | 7.8 %/V             | 10.5 dB at 100 MHz      |

Over 30 samples at tt psrr_db lies between 42.3 and 46.3 dB, so mismatch
moves it by less than the corners do. The specification's 25 dB at 10 MHz is
met with 12.8 dB to spare at fast, the worst corner.

Each output alone rejects only 21.5 to 27.0 dB, so about 16 to 24 dB of the
differential figure comes from the symmetry of the two outputs. The rest is
set by the ripple that the bias chain lets into the M2 sink.

## 4 Attempts on the M2 gate line

M2 shares the gate line GB with M7S, M9S and the sink of the M6 and M8
replica. GB is the drain of a pmos copy of the diode that IBIAS feeds, so it
moves with the supply through that copy's output conductance and its drain
capacitance. Each attempt below is the committed balun netlist with the M2
gate changed, applied to a copy of the project by studies/psrr.py. The
attempts are listed below.

| attempt | M2 gate |
|---------|---------|
| 1 | on GB with no filter, as in study Balun sizing |
| 2 | through RM2, rppd 0.5/72.71 um (37 kohm), with CM2 of 8 cap_cmim units (8.0 pF) to VSS |
| 3 | through RM2, rppd 0.5/145.69 um (74 kohm), with CM2 of 2 cap_cmim units (2.0 pF) to VSS, as committed |

The figures of run P are listed below. The values of RM2 and CM2 are the
estimates of `python3 -m sunweave.checks.psrr_path` from the kit's typical
models.

| attempt | corner | psrr_db | psrr_p_db | psrr_n_db | M2 sink sensitivity | least over 1 to 100 MHz |
|---------|--------|---------|-----------|-----------|---------------------|-------------------------|
| 1       | tt     | 33.9 dB | 25.4 dB   | 23.0 dB   | 31.3 %/V            | 9.2 dB at 63 MHz        |
| 1       | slow   | 40.8 dB | 27.6 dB   | 26.0 dB   | 33.8 %/V            | 14.0 dB at 63 MHz       |
| 1       | fast   | 27.1 dB | 23.8 dB   | 20.1 dB   | 29.8 %/V            | 4.7 dB at 71 MHz        |
| 2       | tt     | 45.4 dB | 24.4 dB   | 23.8 dB   | 6.3 %/V             | 13.6 dB at 100 MHz      |
| 2       | slow   | 52.5 dB | 27.0 dB   | 26.6 dB   | 7.0 %/V             | 17.1 dB at 100 MHz      |
| 2       | fast   | 39.0 dB | 22.3 dB   | 21.4 dB   | 5.6 %/V             | 10.5 dB at 100 MHz      |
| 3       | tt     | 44.2 dB | 24.4 dB   | 23.8 dB   | 8.6 %/V             | 13.6 dB at 100 MHz      |
| 3       | slow   | 51.3 dB | 27.0 dB   | 26.6 dB   | 9.4 %/V             | 17.2 dB at 100 MHz      |
| 3       | fast   | 37.8 dB | 22.3 dB   | 21.5 dB   | 7.8 %/V             | 10.5 dB at 100 MHz      |

The same run gave the figures below for the samples and the gain.

| attempt | psrr_db over 30 samples at tt | worst of 30 S21, S31 at slow | worst S11 at the corners |
|---------|-------------------------------|------------------------------|--------------------------|
| 1       | 32.9 to 35.9 dB               | -0.95 dB                     | -12.8 dB                 |
| 2       | 43.0 to 48.3 dB               | -0.41 dB                     | -12.3 dB                 |
| 3       | 42.3 to 46.3 dB               | -0.46 dB                     | -12.5 dB                 |

Without the filter the balun meets 25 dB at fast with only 2.1 dB to spare
on the schematic, before any layout coupling. The filter cuts the M2 sink
sensitivity by a factor of 3.6 to 3.8 and lifts psrr_db by 10.3 to 10.7 dB
at every corner (attempt 3 against attempt 1). What remains of the sensitivity is mostly M2's gds times the ripple
on its drain, which the filter cannot reach. Attempt 2 gains another 1.2 dB
for four times the capacitor area, so attempt 3 is committed, with its
corner near 1 MHz.

The filter also raised the worst slow sample of S21 and S31 from -0.95 to
-0.46 dB. In attempt 1 GB carried 8.4 % of the input node's signal at
1.2 GHz at slow, through M2's gate capacitance, and M2 turned it into a sink
current that loaded the input node. That figure is from one ac analysis of
attempt 1's sparam deck with v(x1.gb) and v(x1.s1) printed at 1.2 GHz, run
by hand and not committed. CM2 holds the M2 gate at AC ground in band.

## 5 Dominant path

The hand check `python3 -m sunweave.checks.psrr_path` carries the M2 sink
ripple through RL1, the CC1 coupler, the pair, the CCB coupler, M6 and M8 and
the output DC blocks into the 50 ohm ports. It takes the sink sensitivity
and the gm of one M3 unit and of M6A from the bench, and the values of the
passives from the kit's typical rppd and cap_cmim models at the drawn sizes.
It fails when its estimate and psrr_db are more than a factor of 2 apart in
voltage. Its steps at tt on the committed design are listed below, per volt
of supply ripple at 10 MHz.

| step | ripple |
|------|--------|
| M2 sink current | 111.2 uA |
| M1 drain, the sink's share | 35.4 mV |
| M3 gate less M4 gate | 15.8 mV |
| M3 drain less M4 drain | 83.0 mV |
| M6 gate less M8 gate | 64.8 mV |
| M6 current less M8 current | 656 uA |
| OUTP less OUTN | 8.73 mV |

The estimate gives 41.2 dB against 44.2 dB simulated, a factor of 1.42
apart. It leaves out the part of the sink ripple that the input port
supplies through CIN and the common-gate path of balun 2, which both lower
the simulated figure. The load resistors carry 30.0 mV of common-mode ripple
to each output, and a one-sigma mismatch of RLP against RLN turns that into
a differential residue 89.3 dB below the supply ripple, so the bias path
dominates by far. The figures are from run R.

tests/test_psrr.py runs the post script on a resistive divider. OUTP halves
the supply, and a capacitor with its corner at 100 MHz bypasses the upper
resistor of OUTN, so the imbalance grows with frequency. The script gives
32.05 dB at 10 MHz and 13.01 dB at 100 MHz, the least point, within 1e-4 dB
of the hand values, and 83.33 %/V for a 12 kohm sink on 1.2 V.

## 6 Open points

The stretch row psrr_sweep holds the least figure over 1 to 100 MHz to the
specification's 25 dB, and misses it with 10.5 dB at fast near 100 MHz
(pending row sunweave:psrr_sweep). The filter lifted that figure by 3.2 to
5.8 dB only, against 10 dB or more at 10 MHz, so a second path dominates
at the top of the sweep. One candidate is the pair of gate couplers. The M4
gate's coupler CB4 returns to VDD, while the M3 gate's coupler CC1 returns
to the M1 drain, which follows the supply less closely as its capacitance
shunts RL1. These runs do not separate that path, and no fix is chosen yet.
Every figure here is from the schematic. After extraction of the layout,
psrr_db is 34.9 dB or more over 30 samples at tt and the least point of the
sweep 10.6 dB at fast (README, section 2.1, run E3).

## 7 Runs

The runs behind the figures are listed below. Each started from the
repository's root after `make all`. Run P ran studies/psrr.py as committed
in fa6a30e, the commit that adds this document, on copies of commit ccd8cdc,
whose balun is that of commit 080cacb. The studies/psrr.py of ccd8cdc differs
from the one that made run P.

| run | command | commit |
|-----|---------|--------|
| P   | `PYTHONPATH=. python3 studies/psrr.py --jobs 2`, which copies the committed project for each attempt into build/study/psrr, edits its balun netlist, points the bench's M2 gate probe at the attempt's gate net and runs `signoff sim signoff/balun.toml` on the psrr and sparam benches | script of fa6a30e, copies of ccd8cdc |
| R   | `signoff run signoff/balun.toml`, then `make build/reports/psrr_check.txt` | 080cacb |
