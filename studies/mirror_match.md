# Mirror matching study

## 1 Scope

The row mirror_match holds the sigma of the signed output current deviation
of the cascode_mirror demo to at most 1 %, over 30 mismatch samples at tt
after extraction. The first demo, 1:4 with one reference unit, mirror units
of 4/1 um in two fingers and cascodes of 40/0.5 um in eight fingers, missed
it with 1.32 %. This study records every sizing tried on the extracted cell,
what each change cost in area, and the sizing chosen. The rows mirror_ratio
(ratio error at most 1 % at tt, slow and fast) and the bench's output
margin_v, which must stay positive at every corner, are held alongside.

## 2 Method

Each sizing was written into cells/cascode_mirror/demo.toml of a copy of
commit b04f598. The layout and the netlist were rebuilt with
`make build/gds/cascode_mirror.gds build/netlists/cascode_mirror.spice`, and
the netlist was copied over cells/cascode_mirror/cascode_mirror.spice.
Without the copy, the run of sizing 3 found no operating point, and ngspice
reported a singular matrix at x1.gate. The figures then come from the
command below, which extracts the cell from the rebuilt GDS.

    signoff sim signoff/primitives.toml mirror --samples 30

The area is the bounding box of the top cell of build/gds/cascode_mirror.gds,
read with klayout.db. It is the figure that `signoff run` reports as
cascode_mirror.area_um2. A sigma from 30 samples carries a standard error of
about 13 %, so four sizings were also run with 300 samples at tt.

    signoff sim signoff/primitives.toml mirror --samples 300 --corner tt

The kit draws the mismatch of each device instance once, and the extraction
splits every two-finger piece into two single-finger devices. All sizings
keep two mirror fingers a unit, a cascode length of 0.5 um, a cascode finger
of 5 um and the rppd of 0.5/5.5 um, so the bench's XPROBE, one cascode
finger of 5/0.5 um, stays as it is. The bench's mirror unit probe
XPROBEUNIT was left at 8/3 um in every copy, because no figure of this study
reads it. On commit 0666748, runs of all sizings with the probe left as it
is and with the probe set to each sizing's unit gave the same figures.

## 3 Sizings tried

The sizings tried are listed below with their 30-sample sigma, the worst
ratio error of the three corners and the output margin at each corner. W and
L are the totals of one unit, and the area change is taken against the
first demo, sizing 1.

| sizing | mirror W/L, um | cascode W/L, um, fingers | references | sigma, % | ratio error, % | margin tt, slow, fast, V | area, um2 | against sizing 1, um2 |
|----|---------|---------------|---|-------------|---------------|---------------------|--------|------------------|
| 1  | 4/1     | 40/0.5, 8     | 1 | 1.317, missed | 0.221 at fast | 0.138, 0.085, 0.196 | 830.0  | 0 |
| 2  | 8/2     | 40/0.5, 8     | 1 | 0.896       | 0.238 at fast | 0.168, 0.119, 0.225 | 969.6  | +139.6 (+16.8 %) |
| 3  | 4/1     | 40/0.5, 8     | 2 | 1.405, missed | 0.413 at fast | 0.191, 0.145, 0.243 | 1371.0 | +541.0 (+65.2 %) |
| 4  | 6/2     | 40/0.5, 8     | 1 | 0.629       | 0.163 at fast | 0.127, 0.072, 0.190 | 899.8  | +69.8 (+8.4 %) |
| 5  | 6/3     | 40/0.5, 8     | 1 | 0.547       | 0.139 at slow | 0.076, 0.014, 0.148 | 899.8  | +69.8 (+8.4 %) |
| 6  | 8/3     | 40/0.5, 8     | 1 | 0.582       | 0.141 at fast | 0.125, 0.069, 0.189 | 969.6  | +139.6 (+16.8 %) |
| 7  | 9/3     | 40/0.5, 8     | 1 | 0.540       | 0.168 at fast | 0.143, 0.090, 0.204 | 1004.5 | +174.5 (+21.0 %) |
| 8  | 10/2.5  | 40/0.5, 8     | 1 | 0.758       | 0.241 at fast | 0.178, 0.129, 0.233 | 1039.4 | +209.4 (+25.2 %) |
| 9  | 8/4     | 40/0.5, 8     | 1 | 0.310       | 0.124 at slow | 0.086, 0.026, 0.157 | 986.1  | +156.1 (+18.8 %) |
| 10 | 6/2     | 30/0.5, 6     | 1 | 0.753       | 0.166 at fast | 0.135, 0.081, 0.197 | 695.0 | -135.0 (-16.3 %) |
| 11 | 6/2     | 20/0.5, 4     | 1 | 0.750       | 0.172 at fast | 0.147, 0.093, 0.206 | 554.2  | -275.8 (-33.2 %) |
| 12 | 6/2     | 10/0.5, 2     | 1 | 0.857       | 0.197 at fast | 0.165, 0.113, 0.221 | 554.2  | -275.8 (-33.2 %) |
| 13 | 8/2     | 20/0.5, 4     | 1 | 0.982       | 0.253 at fast | 0.188, 0.140, 0.241 | 597.2  | -232.8 (-28.0 %) |
| 14 | 8/3     | 20/0.5, 4     | 1 | 0.552       | 0.151 at fast | 0.144, 0.090, 0.204 | 791.7  | -38.3 (-4.6 %) |
| 15 | 9/3     | 20/0.5, 4     | 1 | 0.538       | 0.181 at fast | 0.162, 0.111, 0.220 | 820.2  | -9.8 (-1.2 %) |

The 300-sample runs at tt are listed below.

| sizing | sigma of 300 samples, % | least margin at tt over the samples, V |
|----|-------|-------|
| 1  | 1.490 | 0.132 |
| 4  | 0.756 | 0.121 |
| 11 | 0.805 | 0.141 |
| 14 | 0.537 | 0.138 |

## 4 Findings

The spread comes from the mirror devices. In a check outside signoff, the
extracted deck of sizing 4 on commit b04f598 was run again in ngspice for the same 30 seeds
with the kit's per-instance switch mm_ok set to 0, first on every cascode
finger and then on every mirror finger. The sigma was 0.699 % with the
mirror devices alone drawn and 0.026 % with the cascodes alone drawn, against
0.629 % with both, and 0.699 % and 0.629 % differ by less than the 13 %
standard error of a 30-sample sigma.

Gate area sets the sigma, and a lower W/L helps further. From sizing 1 to
sizing 14 the 300-sample sigma fell by a factor of 2.78, where the sixfold
gate area alone gives 2.45. The ratio error at tt fell as well, from
0.123 % to 0.085 %.

The mirror W/L sets the output margin. The mirror gate voltage rises as W/L
falls, and at W/L = 2 (sizings 5 and 9) the margin at slow drops to 0.014 V
and 0.026 V. At W/L = 2.67 or 3 it stays within 0.016 V of the first demo's
0.085 V with the full cascode, and above it with the smaller one.

More reference units do not pay. At 2:8 (sizing 3) each unit carries half
the current, the sigma rose to 1.405 %, and the row grew to twelve columns,
65 % more area.

The cascodes set the column pitch. With eight fingers a unit, four pieces
side by side make each column wide, and up to l = 3 um a larger mirror unit
costs area only through the row height, 2.0 um for an 8 um mirror unit
against a 4 um one. With four cascode fingers a unit the mirror piece sets
the pitch instead, so the cell is 43.0 um wide at l = 2 um and 57.0 um wide
at l = 3 um. Halving the cascode from sizing 6 to sizing 14 raised the output
margin at slow by 0.021 V and the output conductance at slow from 3.52 uS to
5.43 uS, and the ratio error of sizing 14 stays at 0.151 % or less.

## 5 False operating point

Without a starting point, ngspice settles in some samples on a false
operating point, with the gate line at 0 V and IREF at -1e15 V or below. On
commit 0666748, whose bench had no starting point, this happened in sample
18 of sizing 9, in sample 52 of the 300 of sizing 1 and in samples 180 and
267 of the 300 of sizing 14. Each such sample printed an output current near
2e19 uA and then failed on the divide of the unit probe's gm/Id, so signoff
gave no sigma for the run.

The mirror bench of commit b04f598 holds
`.nodeset v(iref)=0.7 v(x1.gate)=0.55`, which starts the solver near the
true point. With it every sample of every run in this study converged. Every
sigma that the runs on both commits gave is the same to four digits.

## 6 Chosen sizing

Sizing 14 is chosen. It meets mirror_match with 0.552 % in 30 samples and
0.537 % in 300, keeps the ratio error at 0.151 % or less and the output
margin at 0.090 V or more at every corner, and is 38.3 um2 smaller than the
first demo. Its cost splits in two steps. The mirror unit of 8/3 um in place
of 4/1 um adds 139.6 um2 (sizing 6, 2.0 um more height). The cascode of
20/0.5 um in four fingers in place of 40/0.5 um in eight saves 177.9 um2
(sizing 14 against sizing 6, 12.8 um less width).

The other candidates were set aside for the reasons below.

| sizing | reason |
|----|--------|
| 9  | lowest sigma, but only 0.026 V of margin at slow |
| 11 | smallest, but 0.805 % in 300 samples, too near the row |
| 15 | the same sigma as sizing 14 for 28.5 um2 more |

The demo values of the chosen sizing are listed below.

| parameter       | value |
|-----------------|-------|
| w, l            | 8 um, 3 um |
| fingers         | 2 |
| cascode_w, cascode_l | 20 um, 0.5 um |
| cascode_fingers | 4 |
| ratio, references | 4, 1 |
| resistor_w, resistor_l | 0.5 um, 5.5 um |

## 7 Sign-off run

`signoff run signoff/primitives.toml` was run on commit b04f598, which
holds the chosen sizing, and ended SIGNOFF PASS. Its cascode_mirror figures
are listed below.

| check or row  | result |
|---------------|--------|
| DRC           | no violation |
| LVS           | 22 devices and 3 ports match |
| PEX           | 90.03 fF of wiring |
| area          | 791.66 um2 |
| mirror_ratio  | 0.151 % at fast, 0.0848 % at tt, 0.0724 % at slow, met |
| mirror_match  | 0.552 %, sigma of 30 samples at tt, met |
| margin_v      | 0.144 V at tt, 0.090 V at slow, 0.204 V at fast |

The mirror hand check, `make build/reports/mirror_check.txt` on the three
bench logs of that run, passed at all corners with ratios of 1.04, 0.99 and
1.08 to its estimate. `python3 -m pytest -q tests/test_cascode_mirror.py`
passed 51 tests. Mismatch was run at tt only, as the row asks.
