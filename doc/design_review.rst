..
   --------------------------------------------------------------------------
   design_review.rst
   Design review findings, fixes and covering tests
   --------------------------------------------------------------------------

==============================
Sunweave design review table
==============================

This table follows each finding of the Design review of the architecture and
each case of the second review of the plan to its fix and to the test or run
that covers it. The library skeleton, diff_pair, guard_ring,
cascode_mirror, emitter_array, resistor_string and cap_bank exist, with the
pair, mirror, emitters, string, bank and tail demo benches judged by
``signoff run signoff/primitives.toml``, which ends SIGNOFF OPEN because
signoff's LVS refuses the two guard ring cells. The balun schematic with its
real bias chain is drawn whole from the primitives, and ``signoff run
signoff/balun.toml`` judges its layout in DRC, LVS and extraction and its
sparam, op and psrr benches on the extracted netlist. Run E3 ended SIGNOFF
PASS on a capacitance-only extraction. The sign-off now keeps the wiring's
resistance, and the one row that run R2 misses stands in signoff/pending.
The phase correction code and study and the tail sweep stand beside
them. A row whose test needs a part that is not built yet names that part and
is marked as not yet covered.

Ten runs give the balun figures below, each from the repository's root
after ``make all``. They are listed below.

===  ==================================================================  =======
Run  Command                                                             Commit
===  ==================================================================  =======
B    ``signoff run signoff/balun.toml``                                  080cacb
C    ``PYTHONPATH=. python3 studies/crossings.py``, the study Balun       aeabdca
     crossings
E3   ``signoff run signoff/balun.toml``, on the netlist extracted from   a82185b
     the balun's layout
R0   ``signoff run signoff/balun.toml``, on the "rc" extraction of the    42a43f9
     first layout
R1   ``signoff run signoff/balun.toml``, on the "rc" extraction of the    1ab46f0
     layout with its supplies on the top metals
R2   ``signoff run signoff/balun.toml``, on the same layout, with the    ae4b7ce
     sparam polarity test judged by phase
F    ``PYTHONPATH=. python3 studies/phase_correction.py --jobs 3``, the   508f767
     study Phase correction
P    ``PYTHONPATH=. python3 studies/psrr.py --jobs 2``, the attempts of   fa6a30e
     the study Balun supply rejection, its script as committed in
     fa6a30e on copies of ccd8cdc
S    ``PYTHONPATH=. python3 studies/sizing.py --jobs 2``, the four        5aa2da0
     attempts of the study Balun sizing
T    ``PYTHONPATH=. python3 studies/tail_sweep.py --jobs 2``, the study   0e3178d
     Balun 1 tail current sweep
===  ==================================================================  =======

The balun of commits aeabdca, ccd8cdc, 080cacb, 508f767 and 0e3178d is one
design, with the M2 gate filter RM2 and CM2. Run S came before the filter.

Every figure of the balun's schematic below is given with the run of this
table that made it. The first-cut deck is the pre-layout feasibility deck with
ideal biases and ideal passives that the Sunweave architecture quotes in
section 2.3, and its figures are quoted from the architecture and the Design
review of the architecture, with no run kept here. The scratch runs of
section 2.2 are not kept either, and that section says so.


1  Findings of the design review
================================

The twelve findings of the Design review of the architecture are listed below
in its order, with the severity it gives them.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 16 8

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - At the fast corner a lean real bias chain on the first-cut deck drew
       6.2 to 6.4 mA against the 6 mA limit. M6 and M8 ran at 0.57 mA instead
       of 0.45 mA because their replica sat at a lower Vds.
     - high
     - An emitter ratio of 8, replicas of 10 uA or less, the M6 and M8
       replica drain held at the output DC level, and the current budget of
       Sunweave architecture, section 2.1.
     - The op bench with the real bias chain. In run B the schematic
       drew 5.30 mA at fast, at most 5.58 mA over 30 samples at fast and
       5.66 mA over 30 samples at ff, 85 C, 1.26 V. Run S attempt 2, with
       one replica finger, reached 5.80 mA. In the crossings run C the
       most was 5.370 mA, at ff with R and C low. The same rows judge the
       extracted netlist once the layout is drawn.
     - schematic and crossings covered, extraction not yet covered
   * - 2
     - At the slow corner with rppd and cap_cmim 10 % low, the first-cut deck
       gave S21 of -3.40 dB before layout and -4.8 dB with 25 to 100 fF added
       per node.
     - high
     - The locked corners set R and C against the transistors, low at slow
       and high at fast. The couplers are 3 pF and RL1 is 330 ohm, which gave
       -2.0 dB in the scaled first-cut run at the target current.
     - The sparam bench at slow on the schematic. In run B S21 and S31
       were 0.32 and 0.26 dB at slow, and the worst of 30 samples -0.46 dB.
       The first-cut sizing with the real bias chain gave -2.57 dB there
       (run S, attempt 1). The same bench after extraction.
     - schematic covered, extraction not yet covered
   * - 3
     - At ff, 85 C and 1.14 V with rppd high, the first-cut deck held M3 at a
       Vds of 0.10 V against a Vdsat of 0.19 V, and S31 fell to -3.0 dB with
       fixed gate biases.
     - high
     - VB2 tracks to hold the tail node near 0.36 V, and VB1 and VB3 come
       from tracking replicas. The op bench prints Vds less Vdsat for every
       stacked device and Vce for Q5.
     - The project row headroom_hot_low at ff, 85 C, 1.14 V, where
       M3 keeps 9.3 mV above Vdsat in run B, and tail_vce_hot_low, where
       Q5 keeps 0.440 V of Vce over 30 samples. With VB2 from its replica
       the tail's Vce stays between 0.440 and 0.508 V over the 90 samples
       of tail_vce at tt, slow and fast. The crossings run C on the
       schematic holds M3 above Vdsat at all eight crossings, by 9.3 mV at
       ff, 85 C, 1.14 V with R high and by 105.1 mV there with R low, and
       meets every balun row. The crossings run after extraction waits for
       the layout (pending row sunweave:crossings).
     - schematic and crossings covered, extraction not yet covered
   * - 4
     - A diode replica of about 1 kohm at the M1 gate with no bypass gave an
       S11 of -7.8 dB and an S21 of -6.6 dB in the first-cut deck at tt,
       because the gate follows the source.
     - high
     - CB1 of 10 pF from VB1 to VSS, which brought S11 back to -15.1 dB in
       the same run.
     - The sparam bench with the real bias chain at all corners. With
       CB1 on the VB1 replica, run B gave an S11 of -12.5 dB at slow, the
       worst corner, and -11.8 dB at ff, 85 C, 1.14 V.
     - schematic covered, extraction not yet covered
   * - 5
     - In the first-cut deck the M7 and M9 sources sit at 0.28 V, and at
       0.21 V at ss and -40 C. One 32/0.5 um sink needs 0.21 to 0.25 V alone,
       so a cascoded sink left its cascode device 0.05 to 0.09 V and lost 13
       to 17 % of its current.
     - medium
     - Plain long-channel sinks for M7S and M9S. The cascoded mirror is used
       only in the bias distribution, where drains sit near 0.6 V.
     - The mirror demo bench, signed off after extraction at tt, slow and
       fast with the output cascode 0.090 V above Vdsat at slow, and the
       balun's op bench.
     - mirror part, op bench and crossings covered; in the crossings run C
       M7S and M9S keep 123.2 mV above Vdsat at ss, -40 C, 1.14 V and
       81.3 mV at slow, their least
   * - 6
     - A degenerated 1:4 npn13G2 array gave a ratio error of 2.6 % at slow
       and 1.9 % at tt against the 2 % row, mostly from the base currents.
       A ratio of 8 is worse.
     - medium
     - Base-current compensation in the emitter array, drawn as the pmos
       follower of case 2 in section 2.
     - The emitters demo bench at every corner. After extraction the
       compensated ratio error of the 4:32 demo was 0.060, 0.119 and
       0.008 % at tt, slow and fast, against 1.12, 2.76 and 0.33 %
       uncompensated, in ``signoff run signoff/primitives.toml``.
     - covered
   * - 7
     - Equation 5 gave a G_B of 0.26 where the first-cut block gave 0.12 to
       0.21, alpha had the same sign as beta, and balun 1 and one balun 2
       unit extracted apart predicted the phase error 31 to 45 % off.
     - medium
     - Signed alpha and beta, G_B also with the coupling network, extraction
       from the four drain currents probed in the block, and a comparison at
       the imbalanced point (M8 widened by half) that must agree within
       10 %.
     - sunweave/phase.py holds equations 3 to 5 with signed alpha
       and beta and tests/test_phase.py checks it against the phasor sum of
       equation 2. In the study Phase correction (run F) the four drain
       currents probed in the balun give G_B near +1.03 and alpha and beta
       of the same sign. Equation 3 agrees with the sparam bench within
       5.0 % at the balanced point and 8.0 % with both balun 2 units
       widened alike, and misses by 53.8 % with M8 alone widened by half
       (pending row sunweave:phase_imbalanced).
     - covered on the schematic, imbalanced point a listed miss
   * - 8
     - The first-cut figure script read 4 of the 11 band points and printed
       -0.24 dB where the full band gives -0.54 dB, with exit status 0. A
       negative supply figure from a scratch bench was taken as met.
     - medium
     - Post scripts print magnitudes and require the 11 band points, and
       the op bench fails unless the supply current is positive.
     - tests/test_sparam.py and tests/test_operating.py. The
       sparam post script refuses a band of 10 points, a band shifted off
       0.95 to 1.45 GHz, S21 or S31 just past its phase window at
       1.2 GHz, swapped outputs, a NaN and a garbled bench or Touchstone
       file, and finds the worst
       point at either end of the band. The op post script refuses a
       supply current that is zero or negative, a swapped sign on the VDD
       current and a branch sum more than 1 % off.
     - covered
   * - 9
     - The plan's CI budget of 42 min on 8 cores comes to about 120 min on 2
       cores. The extracted two-tone bench took 80 s a corner with every
       finger split out, against 16 s before layout.
     - high
     - The 2-core budget of Sunweave architecture, section 6, a short
       two-tone window started from the operating point, the PSRR bench on
       the sample deck, fault copies that rebuild only what their patch
       touches, and "c" parasitics unless a row needs "rc".
     - The CI run timed under ``taskset -c 0,1``.
     - not yet covered
   * - 10
     - The first-cut noise run gave 8.2 to 8.9 dB before layout against the
       6 dB stretch row, because the source is only 15 % of the output noise
       at 1.45 GHz.
     - medium
     - None. The row is not eased. It is measured and printed as unmet with
       its best figure until a design reaches it.
     - The noise bench at three corners.
     - not yet covered
   * - 11
     - The MIM capacitors come to 37,300 um2 with CB1 and the larger
       couplers, so a 60,000 um2 box needs about 73 % fill.
     - medium
     - The floorplan places the capacitor banks around the core.
     - The area row, from the balun layout.
     - not yet covered
   * - 12
     - With the tail emitters halved the first-cut deck gave 5.66 mA,
       0.33 deg and -4.3 dB, so supply current and phase error stay inside
       their limits and only the gain rows fail.
     - medium
     - No design change, because the design is never weakened to catch a
       fault. Each named row is its own fault entry, and an entry that is
       not caught stays in as a listed miss with its figures.
     - The faults check.
     - not yet covered


2  Cases of the second review of the plan
=========================================

2.1  Cases and fixes
--------------------

The second review of the plan raised three cases, and the shortest simulation
of each showed that all three hold. They are listed below in the form of
section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 16 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - OUTP as wired in Sunweave architecture, section 1.1, is the inverted
       output, the opposite of its pin table. A rising RFIN raises the M1
       drain and the M3 gate, so the M3 drain falls and the M4 drain rises.
       The common-gate M7 then follows the M3 drain down, and the
       common-source M8 inverts the rising M4 drain, so both pull OUTP down.
       The magnitude-only figures of the sparam bench do not see the sign.
     - high
     - OUTP collects M9 and M6, and OUTN collects M7 and M8. The sparam post
       script fails unless S21 lies within 90 deg of the schematic's
       -55.2 deg at 1.2 GHz and S31 within 90 deg of the opposite phase.
     - The sparam post script checks the polarity on every run of run B, at each corner and sample, tests/test_sparam.py refuses
       swapped outputs, and tests/test_balun_schematic.py checks that the
       drains of M9 and M6 meet on OUTP's side.
     - covered on the schematic
   * - 2
     - The usual base-current compensation, a follower from the QREF
       collector to the base line, puts the collector one Vgs above the
       base. At -40 C and 1.14 V that collector would have to sit above VDD,
       and the plain pmos mirror that feeds the diode-connected QREF is
       already at the edge of saturation.
     - medium
     - A pmos follower with its source on the base line, fed by a pmos
       current source from VDD, its gate on the QREF collector and its drain
       on VSS. The QREF collector then sits below its base, near the Q5
       collector, and the pmos mirror feeding it gains about 0.6 V of Vds.
     - The emitters demo bench, also run at the ss, -40 C, 1.14 V
       crossing by the project row emitter_ratio_cold_low, with Vds less
       Vdsat printed for the pmos current source. After extraction that
       row gave 0.097 % for the 4:32 demo with the source 0.098 V above its
       Vdsat.
     - covered
   * - 3
     - One replica of 10 uA at about 1.6/0.13 um sets the current of both M6
       and M8. Its mismatch moves both currents together, so a 2.5 sigma
       part loses over 20 % of that current and about 0.8 dB on both
       outputs, while the sampled rows gain_error and phase_error stay good.
       The gain rows are not sampled.
     - medium
     - A replica of 4 times the current and area (40 uA at 6.4/0.13 um in
       the scratch run), drawn in whole fingers of the M6 and M8 finger
       width. The extra current must fit in the replica row of Sunweave
       architecture, section 2.1. The kit's channel-length mismatch of M6
       and M8 themselves stays, and the 30-sample sparam run prints the gain
       figures of each sample.
     - The gain rows are sampled at slow and at the hot low
       crossing. The replica is four single fingers of the 2 um finger
       width of M6 and M8, each its own instance, at 36 uA in all. In run S
       one replica finger spread the M6 and M8 current by 12.6 % over 30
       samples at fast, and four by 6.8 %, which brought the worst supply
       sample from 5.80 to 5.65 mA. M6 and M8 in four instances each left
       6.8 %. The worst gain sample at slow was -0.95 dB before the M2
       gate filter (run S, attempt 4) and is -0.46 dB in run B. After
       extraction of the layout at the later design point J, the worst
       slow samples of S21 and S31 are -0.98 and -1.13 dB (run E3).
     - covered on the schematic and after extraction

The pmos follower scheme also puts the QREF collector close to the Q5
collector voltage, so both devices see nearly the same Vce, and the scratch
QREF bench of section 2.2 gave the drawn ratio of 8 within 0.1 %.

The replica for M6 and M8 must use their finger width. In a scratch
operating-point run at tt with equal gate and drain voltages, a 56/0.13 um
device in 8 fingers carried 52.4 times the current of one 1.6 um finger
instead of 35 times, and 8.00 times the current of one 7 um finger.

2.2  Results
------------

The figures below come from scratch runs made for this table in a folder
outside the repository. The runs are not kept in the repository. Each used
one ngspice thread and, where it sampled mismatch, fixed seeds.

A scratch run of the first-cut deck at tt gave the signs below at 1.2 GHz,
first with OUTP on node op, which collects M7 and M8, and then with the
outputs swapped.

============================  ======  ================  =========
OUTP collects                 figure  value             phase
============================  ======  ================  =========
M7 and M8, as in the deck     S21     -0.879 + j0.394   155.9 deg
M7 and M8, as in the deck     S31     +0.876 - j0.395   -24.3 deg
M9 and M6, swapped            S21     +0.876 - j0.395   -24.3 deg
M9 and M6, swapped            S31     -0.879 + j0.394   155.9 deg
============================  ======  ================  =========

A scratch transient run of the first-cut deck at tt stepped the 50 ohm RFIN
source by +10 mV in 50 ps and loaded both outputs with 50 ohm. The node
changes 0.4 ns after the step are listed below.

================================  ==========
node                              change
================================  ==========
M1 drain                          +16.3 mV
M3 drain                          -11.0 mV
M4 drain                          +11.1 mV
op, collecting M7 and M8          -6.9 mV
on, collecting M9 and M6          +6.5 mV
================================  ==========

A scratch QREF bench holds one npn13G2 (Nx=1, 200 ohm emitter degeneration)
with eight degenerated Q5 units on its base line and their collectors at
0.36 V. An ideal 0.175 mA reference into a pmos diode sets the QREF feed, and
ideal 10 uA and 20 uA references set the follower currents through mirrors.
The followers and the pmos current source are sg13_lv devices, and the pmos
follower has its bulk on its source. The bench ran at -40 C and 1.14 V at two
corners, with the figures listed below.

=====================================================  ==============  ============
figure                                                 ss, hbt wcs     tt, hbt typ
=====================================================  ==============  ============
QREF Vbe, diode-connected                              0.872 V         0.865 V
base line, diode-connected                             0.904 V         0.897 V
pmos feed at the base, Vds less Vdsat                  0.047 V         0.053 V
nmos follower Vgs, 4/0.13 um at 14 uA                  0.653 V         0.601 V
collector the nmos follower needs                      1.562 V         1.502 V
collector with the pmos follower, 4/0.13 um at 16 uA   0.326 V         0.383 V
base line with the pmos follower                       0.912 V         0.904 V
VDD less base line, across the pmos current source     0.228 V         0.236 V
pmos current source 8/0.5 um, Vds less Vdsat           0.072 V         0.080 V
tail to QREF current ratio, pmos follower              8.008           7.994
=====================================================  ==============  ============

With its bulk on VDD instead of its source, the pmos follower put the
collector at 0.298 V in the same bench at ss. At the base line the plain pmos
feed delivered 0.160 mA, against 0.178 mA at the 0.81 V of Vds that the pmos
follower scheme leaves it.

The Pelgrom estimate follows from sg13g2_lv_nmos_delvto_mm of the kit's
mismatch library, 3.9 mV um for one device. The Vth sigma is 8.55 mV at
1.6/0.13 um, 4.28 mV at 6.4/0.13 um and 1.45 mV at 56/0.13 um, so the replica
and the 56/0.13 um output differ by 8.67 mV sigma, or 4.51 mV with the larger
replica.

A scratch replica bench at tt with the kit's mos_tt_mismatch library
mirrors each replica to a 56/0.13 um device in 8 fingers with its drain at
0.8 V. The replica is either diode-connected or has its drain held at 0.8 V
by a current balance on its gate, as the plan holds it. The bench ran with
seeds 1 to 30 and again with seeds 1 to 300, and the output current sigma is
listed below.

=========================================  ===========  ===========
replica                                    30 samples   300 samples
=========================================  ===========  ===========
10 uA, 1.6/0.13 um, drain held at 0.8 V    14.4 %       12.2 %
40 uA, 6.4/0.13 um, drain held at 0.8 V    10.0 %       8.0 %
10 uA, 1.6/0.13 um, diode-connected        8.5 %        10.6 %
40 uA, 6.4/0.13 um, diode-connected        5.9 %        7.0 %
=========================================  ===========  ===========

With the 10 uA replica the 56/0.13 um device ran at a gm/Id of 13.2 1/V with
the replica drain held and 12.4 1/V with it diode-connected. At the gm/Id of
16 that the second review of the plan assumes, the 8.67 mV of the Pelgrom
estimate gives 13.9 % a sigma.

With the kit's channel-length mismatch set to zero, a 300-sample run gave
11.5 % and 6.6 % for the held replicas. The 4 times larger replica therefore
cuts the sigma by a third and not by half, because the kit draws the length of
every device with 2 nm sigma whatever its area.

A scratch run of the first-cut deck at tt with the M6 and M8 reference scaled
to 0.70 lowered the M6 and M8 current from 0.567 to 0.432 mA. S21 fell from
-0.54 to -1.31 dB and S31 from -0.56 to -1.34 dB, while gain error stayed at
0.028 dB and phase error at 0.05 deg.

2.3  Mismatch sampling in ngspice
---------------------------------

The kit's mismatch libraries draw delvto, factuo, w and l of every device
instance with agauss when ngspice parses the netlist, so repeated analyses in
one run see the same draw. Each sample in the .control loop therefore runs
``setseed`` with the sample number, then ``reset``, which parses the netlist
again and draws every instance anew, and then the analysis. The seed must be
set before every ``reset``, the first included, because the draw of the first
parse differs from one ngspice run to the next. The same seed always gives
the same draw.


3  Findings of the review of the mismatch rows and the tail window
===================================================================

The Design review of the architecture, section 4, adds findings from
finding 13 on. Those covered so far are listed below in the form of
section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 16 8

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 13
     - The plan left 10 mV between the tail node and the Vce that Q5
       needs, and the kit's npn13G2 model is fitted only from 0.4 V of Vce.
       The kit draws qarea once per instance, and the 1:8 demo array with
       33 mV of degeneration spread its signed ratio by 5.76 % (sigma of 30
       samples at tt after extraction) against the 2 % of emitter_match.
       The 1:8 array at 110 mV and the 2:16 array at 70 mV, where the
       architecture's estimate gives 2 %, spread by 2.78 % and 2.67 %.
     - high
     - The tail window of Sunweave architecture, section 2.2, and the
       array counted in instances. The demo array is 4:32 at 97 mV of
       degeneration, with 0.52 V of tail Vce at ss, -40 C, 1.14 V. The
       balun tail stays 1:8 at 50 mV as emitter_tail, whose sigma of
       4.55 % the balun's sampled rows judge. The floor of its collector
       node at tt and at the hot low crossing is given once, in the study
       Emitter array arrangements and the balun tail, sections 4.1 and
       4.3. Its collector node needs a base line bypass of about 2 pF to
       stay near 40 fF at 1.45 GHz.
     - emitter_match in ``signoff run signoff/primitives.toml``
       (1.02 %), the tail_ratio row of emitter_tail, and the study
       Emitter array arrangements and the balun tail (``python3
       studies/tail_array.py``). The balun op bench's tail Vce, held to
       0.4 V in every sample by the project rows tail_vce and
       tail_vce_hot_low, at least 0.440 V in run B, and the 2 pF CBASE on
       the tail's base line in the balun schematic.
     - covered on the schematic
   * - 14
     - S21 moves about 0.055 dB per % of tail current, the M6 and M8
       replica's spread moves both outputs by about 0.3 dB, and 25 to 100 fF
       of estimated wiring on each node cost the first cut up to 1.4 dB, so a
       schematic that only just meets 1 dB
       would land near -3.7 dB in its worst extracted sample.
     - high
     - The schematic's worst sample must reach -1.3 dB at slow and at the
       hot low crossing, and the gain rows are sampled there.
     - gain_p_mismatch, gain_n_mismatch, gain_p_hot_low and
       gain_n_hot_low on the schematic. In run B the worst samples were
       -0.46 dB at slow and 1.39 dB at ff, 85 C, 1.14 V. After extraction
       of the layout at the later design point J they are -1.13 dB at slow
       and 1.51 dB at ff, 85 C, 1.14 V (run E3).
     - covered on the schematic and after extraction
   * - 15
     - The first cut gave -3.1 dB (S21) and -3.4 dB (S31) at ff, 85 C,
       1.14 V with rppd high, below its slow figure, and an S11 of -8.4 dB
       with an RL1 that bought gain at slow.
     - high
     - The locked rows gain_p_hot_low, gain_n_hot_low and s11_hot_low at
       that crossing, sized against from the start.
     - Those rows on the schematic. Run B gave 1.39 and 1.47 dB
       over 30 samples and an S11 of -11.8 dB. The first-cut sizing with
       the real chain fell to -15.1 dB there (run S, attempt 1), with its
       stacks out of saturation.
     - schematic covered, extraction not yet covered
   * - 16
     - A network of resistors cannot invert, so the resistive hand-check
       three-port has a positive S31 and fails the polarity check.
     - medium
     - Port 1 reaches a centre node through 10 ohm, with 100 ohm from that
       node to VSS and a 50 ohm arm from it to port 2. Port 3 is driven
       through a 50 ohm arm from a source of gain -1 on the centre node,
       giving S11 1/11, S21 5/11 and S31 -5/11.
     - tests/test_sparam.py runs that three-port through ngspice and the
       sparam post script, and compares -20.83, -6.85 and -6.85 dB within
       0.01 dB. The resistive three-port, whose third port also loads the
       centre node, gives S21 = S31 = 5/14 and is refused.
     - covered
   * - 17
     - With RLB at 700 ohm and M3's Vdsat near 0.19 V the tail sweep leaves
       saturation above about 1.85 mA.
     - medium
     - The loads scale with 1/I_tail, every step prints its headroom, and a
       step with under 50 mV of margin is reported as out of headroom.
     - The study Balun 1 tail current sweep (run T). With the loads
       scaled M3 and M4 keep at least 104.4 mV above Vdsat at every step
       from 0.5 to 3 mA at tt, slow and fast, and the tail Vce's floor sets
       the edge of headroom instead. Both errors fall as the current rises,
       so the optimum is the last step in headroom, 1.493 mA at tt,
       1.193 mA at slow (the committed design) and 1.923 mA at fast. The
       committed design is the largest step in headroom at all three
       corners. At ff, 85 C, 1.14 V no step keeps 50 mV. The sweep on the
       extracted netlist is not run yet (pending row sunweave:tail_sweep).
     - covered on the schematic, extraction not yet covered


4  Findings of the review of a constant-gm reference
====================================================

The Design review of the architecture, section 5, reviews a constant-gm
reference inside the block, which the architecture withdrew. Its findings
are listed below in the form of section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 16 8

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 18
     - At ss, 85 C, 1.14 V with rppd low the reference's larger nmos kept
       0.111 V of Vds, and gm times R fell from 0.84 at tt to 0.64. A pmos
       four times wider saturated it but drew 6.44 mA at slow.
     - high
     - None. The reference was withdrawn, and the balun takes its bias from
       IBIAS through balun_mirror and plain pmos copies.
     - No test, since the balun holds no constant-gm reference.
     - closed by withdrawal
   * - 19
     - A saturated constant-gm current goes as 1/(mu R^2), so at ff, 85 C,
       1.26 V with rppd low the deck drew about 7.0 mA.
     - high
     - None. The reference was withdrawn, and the supply rows stay at the
       fast corner and at ff, 85 C, 1.26 V, where a fixed reference draws
       the most.
     - supply_current_hot in run B, 5.66 mA over 30 samples. In the
       crossings run C, ff with R and C low drew 5.370 mA at -40 C and
       1.26 V against 5.302 mA at fast with R and C high, so low rppd still
       draws a little more with the fixed reference, inside 6 mA.
     - covered on the schematic
   * - 20
     - Under a constant-gm bias the load drop goes as 1/(mu R), so low rppd
       became the headroom worst case at ff, 85 C, 1.14 V, with -98 mV of
       margin on M3.
     - medium
     - None needed with a fixed reference, where the drop goes as R.
     - The crossings run C at ff, 85 C, 1.14 V gave 45.2 mV of least
       headroom with R and C low against 9.3 mV with R and C high, so high
       rppd stays the headroom worst case.
     - covered on the schematic
   * - 21
     - Ripple in the M2 sink current flows through M1 and RL1 into the M3
       gate only, so it reaches the outputs as a differential signal. With
       the reference's sensitivity on every source PSRR fell to 28.1 dB at
       slow.
     - medium
     - The psrr bench prints the M2 sink current's sensitivity to VDD, and
       the M2 gate line is filtered by RM2 (74 kohm) and CM2 (2 pF) with its
       corner near 1 MHz. Without the filter the sink moved by 29.8 to
       33.8 %/V and psrr_db was 27.1 dB at fast (run P, attempt 1).
     - The psrr bench. In run B psrr_db was 42.3 dB or more over 30
       samples at tt and 37.8 dB at fast, against 25 dB, with the sink at
       7.8 to 9.4 %/V (run P). The hand check of the M2 sink path gives
       41.19 dB against 44.24 dB at tt, within its factor of 2. The stretch
       row psrr_sweep misses 25 dB with 10.5 dB near 100 MHz at fast
       (pending row sunweave:psrr_sweep). After extraction of the layout
       at the later design point J, psrr_db is 34.9 dB or more over 30
       samples at tt and 30.0 dB at fast (run E3).
     - covered on the schematic and after extraction


5  Finding of the review of the first balun layout
==================================================

The Design review of the architecture, section 9, reviews the first balun
layout with its wiring resistance. Its first finding is listed below in the
form of section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 16 8

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 30
     - Extracted with wire resistance, 0.6 um supply and 0.3 um signal
       routes on single cuts failed every S-parameter row (run R0).
     - high
     - Supplies on the top metals, wide signal routes on cut arrays.
     - Run R1, and run R2 with the fast corner's figures
     - covered after extraction
