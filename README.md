# Sunweave

Sunweave is a Python library of layout primitives for IHP SG13G2, drawn with
klayout.db from the kit's SG13_dev PCells run headless in `klayout -zz -r`.
Its first block is a current-steered active balun for 0.95 to 1.45 GHz at
1.2 V, built whole from these primitives and judged over corners and
mismatch on an extraction that keeps the wiring's resistance. The rows that
it does not meet yet stand in signoff/pending (section 2.1). The plan of
the library and the balun is the Sunweave architecture, and the design
review table is doc/design_review.rst.

## 1 Design

The library draws matched devices, mirrors, passives and guard rings. Each
primitive has a generator in sunweave/primitives/, and in cells/NAME/ an
xschem symbol, a netgen-ready netlist written apart from the layout by the
script beside it, demo parameters and a demo layout script. A demo instance
of each primitive is signed off with its own bench.

The layout script and the netlist script of a primitive read the same demo
parameters file, and each refuses a file that gives a key twice, leaves out a
key that the primitive needs or holds a key that it does not take. The error
is one line that names the file, and no view is written.

The primitives built so far are listed below.

| primitive  | parameters                             | demo instance |
|------------|----------------------------------------|---------------|
| diff_pair  | w, l, fingers (one count or two), dummies | balun 1 pair, 80/0.13 um a side in 20 fingers, one dummy unit at each row end |
| cascode_mirror | w, l, fingers, cascode w, l and fingers, ratio, references, dummies, bias resistor w and l | 1:4 mirror of the bias distribution, output held at VDD/2 |
| emitter_array | ratio, reference units, dummies, emitter resistor w and l, follower and source w, l and fingers | 4:32 array at about 100 mV of degeneration, and emitter_tail, the balun 1 tail of one reference and 8 output units at about 50 mV |
| resistor_string | segment w and l, segments, taps, parallel, dummies | 4-tap divider across the supply, 8 segments of 2/8 um, one dummy at each row end |
| cap_bank   | unit w and l, groups, dummies          | 1:4 bank of 10/10 um units with one ring of dummies, and cap_bank_3p, one group of four 22.3/22.3 um units |
| guard_ring | kind (ptap or ntap), width, gap, net   | the ring around every demo instance, and two ring cells, substrate_ring and nwell_ring |
| device_group | devices (kind, w, l, fingers, nets, flip), well | M7, M7S and RB6 of the balun, and device_group_pmos, three pmos copies of the bias chain |

### 1.1 diff_pair

The pair is one row of sg13_lv_nmos units of two fingers about a shared
drain, in a common-centroid pattern whose halves mirror about the row centre.
Both sides keep the same finger width, so unequal finger counts give a
ratioed pair. The sources of both sides share one Metal2 bus, and each drain
and gate has its own Metal2 bus along the whole row. The gate bus of side 1 lies
below the row and that of side 2 above it, mirrored, so that each side sees
the same metal. Dummy units at both ends of the row have gate, drain
and sources tied to the substrate ring.

The ports of the demo cell are listed below. Each is a labelled Metal2 bus,
except VSS, which is the Metal1 strap of the ring.

| port | function |
|------|----------|
| D1   | drain of side 1 |
| D2   | drain of side 2 |
| G1   | gate of side 1 |
| G2   | gate of side 2 |
| S    | common source |
| VSS  | substrate ring, bodies and dummies |

A finger count that is odd, two unit counts that are both odd, and a finger
width off the 5 nm grid, under 0.3 um and no multiple of 10 nm, or too narrow
for the three buses are refused with a one-line error.

### 1.2 cascode_mirror

The mirror is a self-biased wide-swing cascode. The reference current enters
at IREF, which carries the cascode gates, and an rppd resistor drops from
IREF to the gate line of the mirror devices, which is also the drain of the
reference cascode. The drop holds every mirror device just above its Vdsat,
so the output stays in saturation at VDD/2 at the slow corner, where a
stacked-diode cascode of the same sizes does not. Reference and output units
share one common-centroid row of mirror devices under one row of cascodes,
with dummy units at both ends, inside a substrate ring.

The ports of the demo cell are listed below.

| port | function |
|------|----------|
| IREF | reference current in, cascode gate line |
| OUT  | output, four times the reference current |
| VSS  | sources, substrate ring and dummies |

### 1.3 emitter_array

The array is one row of the kit's own npn13G2 cells, reference units
interleaved with ratio times as many output units about one centroid, with
dummies at both ends, each with its own rppd emitter resistor. Each emitter
strap carries a label with its net, so extraction keeps the names that the
benches probe. A pmos follower with its source on the base line and its gate on
the QREF collector supplies all base currents, so they do not load the
reference, and it holds the QREF collector below the base line. A pmos
current source from VDD, biased at VBP, feeds the follower. Each pmos sits in
its own n-well ring and the npn row in a substrate ring.

The ports of the demo cell are listed below.

| port | function |
|------|----------|
| IREF | reference current in, QREF collector |
| C    | tail collectors |
| BASE | base line, for benches that run the array without compensation |
| VBP  | gate of the pmos current source |
| VDD  | supply of the pmos current source and its well |
| VSS  | emitter resistors, substrate ring and dummies |

### 1.4 guard_ring

The ring is one closed Activ and Metal1 shape with contacts along all four
sides. A ptap ring carries pSD, and an ntap ring sits in an NWell that covers
the ring and everything inside it. An ntap ring is at least 1 um wide.

Two demo cells in cells/guard_ring/ hold rings alone, each drawn and typed
from its own parameters file. They are listed below.

| cell           | rings                                      | ports    |
|----------------|--------------------------------------------|----------|
| substrate_ring | 0.5 um ptap ring around a 6 by 4 um opening | VSS     |
| nwell_ring     | 1 um ntap ring around a 6 by 4 um opening, in its NWell, inside a 0.5 um ptap ring 1 um from the well | WELL VSS |

Their schematics hold the ports and no device, because signoff's LVS takes
ptap1 and ntap1 as wires. A substrate ring refuses ring_gap and
well_ring_width, and an nwell ring needs both, with ring_gap at least the
kit's 0.24 um from an NWell to a substrate tie.

### 1.5 resistor_string

The string is one row of identical rppd segments from the kit's PCell, drawn
without bends. Every head carries the same Metal1, Via1 and Metal2 pad, and
Metal2 bars join the series positions alternately at the top and the bottom
of the row. Where one segment is too high in value, segments side by side at
each position are joined at both ends. The string is cut into equal sections,
one for each tap. Its bottom end is T0 and the top of section k is Tk, so the
last tap is the top end. A dummy segment at each row end has both heads on
the substrate ring.

The ports of the demo cell are listed below. Each is a labelled Metal2 pin
beside its joint, except VSS, which is the Metal1 strap of the ring.

| port | function |
|------|----------|
| T0   | bottom end, held at VSS by the bench |
| T1   | tap at one quarter of the string |
| T2   | tap at the middle of the string |
| T3   | tap at three quarters of the string |
| T4   | top end, held at VDD by the bench |
| VSS  | substrate ring, rppd bodies and dummies |

A segment count that is no multiple of the taps, fewer than two taps, a count
under one, and a segment w or l under the kit's rppd minimum or off the 5 nm
grid are refused with a one-line error.

### 1.6 cap_bank

The bank is a grid of identical cap_cmim units from the kit's PCell. Units
are assigned to groups in a pattern that is point-symmetric about the grid
centre, so every group has its centroid there, and rings of dummy units
surround the grid. Each group's top plates form one port named after the
group, and the bottom plates of all active units form the common port MINUS.
Every unit has the same two stubs. A TopMetal1 stub runs north from the top
plate under the TopMetal2 buses of the channel above its row, and a Metal5
stub runs south from the bottom plate over the Metal4 buses of the channel
below. Only the via that picks the unit's own bus differs. Where groups are
matched, VSS buses shield the group buses on both sides. Dummy units have
both plates on VSS, and a substrate ring surrounds the bank.

The ports of the 1:4 demo cell are listed below. A single-group bank such as
cap_bank_3p has PLUS in place of A and B.

| port  | function |
|-------|----------|
| A     | top plates of the one-unit group, TopMetal1 |
| B     | top plates of the four-unit group, TopMetal1 |
| MINUS | bottom plates of all active units, Metal5 |
| VSS   | substrate ring and dummies, the Metal1 strap of the ring |

The same generator draws the balun's single-group banks. A bank that holds
no ratio is best drawn in few large units, because a row's channel costs the
same whatever the unit size. cap_bank_3p holds four units of 22.3 um for
2.998 pF by the kit's model.

A group count under one, two groups of odd count, a unit side under the
kit's cmim minimum or off the 5 nm grid, a unit above the kit's largest MIM
area, and a group name that is no port name or clashes with MINUS or VSS are
refused with a one-line error.

### 1.7 device_group

The group is one row of the kit's nmos, pmos and rppd PCells in the order
given, for the balun's plain transistors and resistors that no matched
primitive holds. The bottoms of all diffusions and resistor bodies lie on one
line, and each device sits at the least spacing that the kit's rules allow
from its left neighbour. A group holds nmos and rppd devices inside a
substrate ring on VSS, or pmos devices alone inside an n-well ring on the
well net given, with a substrate ring around the well. The group has no
xschem symbol, because its ports follow its devices.

Every terminal ends on a labelled Metal2 pin, and nothing above Metal2 is
drawn, so that the cell that holds the group can route over it on Metal3 and
Metal4. The pins of the MOS devices lie on three rows that every MOS device
of the group shares. They are listed below.

| row   | net                          | place |
|-------|------------------------------|-------|
| lower | source, or drain if flipped  | across the diffusions near their bottom |
| upper | drain, or source if flipped  | across the diffusions above the lower row, or above a diffusion too narrow to hold both rows |
| gate  | gate                         | above the tallest diffusion of the group |

Where the narrowest finger of the group is at least 1.8 um wide, each source
and drain row takes 0.3 of that finger, at most 1 um, with equal gaps below,
between and above the rows. Narrower fingers get rows of 0.315 um, the lower
one at the bottom of the diffusions, and a strip that ends short of its row
is carried on to it in Metal1. The gate row is 0.4 um high. Each gate has a
poly bar with contacts just above its own diffusion, and Metal1 from there
up to the gate row. An rppd has a Metal2 pad over each head, with its first
net on the upper head and its second on the lower.

Neighbours that have one net on one row at the same height share one pin,
which joins their buses. Every other terminal keeps a pin of its own, even
where another pin carries the same net, and the cell that holds the group
joins them. The two demo cells are listed below.

| cell              | devices                                              | ports |
|-------------------|------------------------------------------------------|-------|
| device_group      | M7, 67.2/0.13 um in 8 fingers; M7S, 24/0.5 um in 5 fingers, flipped; RB6, rppd of 1/76 um | DN VB3 S7 GB G6 VCS VSS |
| device_group_pmos | MP0 and MPB, 40/0.5 um in 10 fingers; MPR1, 6.4/0.5 um in 2 fingers; well VDD | GP GB VB1 VDD VSS |

The ports are the nets in the order in which the devices first name them,
then the well net of a pmos group, then VSS. The netlist types each device
as the balun schematic does, with its bulk on the well net or VSS and m=1.

A group of no device, a kind other than nmos, pmos and rppd, a device name
given twice, a name or net that is no SPICE name or differs from another in
case only, a w, l, finger width or finger count outside the kit's limits or
off the 5 nm grid, an rppd with more than one finger, with a flip or with
other than two nets, a MOS device with other than three nets, pmos beside
nmos or rppd, a pmos group without a well or with VSS as its well, and a well
for an nmos group are refused with a one-line error. So is a pmos group whose
ring_gap is under the kit's 0.24 um from an n-well to a substrate tie.

### 1.8 Balun

The balun is drawn in balun/balun.sch, which balun/schematic.py writes with
every instance on labelled pins, and xschem netlists it to balun/balun.spice.
It holds the signal path of the Sunweave architecture, section 1.1, and the
bias chain of section 1.2 with no ideal element. IBIAS enters balun_mirror,
a 2:2 cascode_mirror, whose output feeds the pmos diode. Plain pmos copies of
that diode feed QREF, the tail's follower source, the four replicas and the
nmos diode that sets the long-channel sinks M2, M7S and M9S. M2 takes its
gate through RM2 and CM2, a filter with its corner near 1 MHz, because
ripple in its current reaches one pair gate only. The VB1, VB2 and
VB3 replicas are diode-connected copies of M1, M3 and M7 at 8 uA, with an
rppd resistor, and for VB2 a long-channel diode as well, in place of the
node that each holds. The M6 and M8 replica is four single fingers of their
finger width, whose common drain sits one rppd level shift above their gate,
near the output level. The pair is balun_pair, a diff_pair of 128 um a side,
and the tail is emitter_tail with 2 pF on its base line. Every coupler has
its bottom plate (MINUS, Metal5) on the less sensitive of its two nodes, and
CIN has its plate on RFIN. Sizes and the attempts that led to them, with and
without the floorplan's parasitic budgets, are given in the study Balun
sizing.

The ports of the balun are listed below.

| port  | function |
|-------|----------|
| RFIN  | input, 50 ohm, through 22.5 pF |
| OUTP  | non-inverted output through 10 pF, collecting M9 and M6 |
| OUTN  | inverted output through 10 pF, collecting M7 and M8 |
| IBIAS | 50 uA reference current into the pin |
| VDD   | supply, 1.14 to 1.26 V |
| VSS   | ground, substrate and rppd bodies |

### 1.9 Balun layout

The balun layout is drawn by balun/layout.py, which the Makefile runs under
`klayout -zz -r` into build/gds/balun.gds with a TMPDIR of its own. It reads
its floorplan parameters from balun/layout.toml and every device size from
the committed schematic. The top cell holds the primitive cells as sub-cells
and adds only the routes, the port labels and the block's outer substrate
ring. balun_pair, balun_mirror and emitter_tail are drawn from the tables
that sign them off. Each capacitor is one cap_bank cell with the units of
the schematic and no dummy ring, and the single transistors and the rppd
resistors are device_group cells, each nmos or resistor group in its own
substrate ring and the pmos group in its own n-well ring.

The core is mirror-symmetric about the vertical axis through balun_pair.
Unit A (group_unit_a, CCA, CCB and RB6) lies on the M3 side, and unit B is
drawn with the same parameters and placed as its mirror image, as are RLB3
and RLB4, RLP and RLN, COP and CON, and CC1 and RB3 with CB4 and RB4. RB6
and RB8 lie across the channel below the units, their gate heads above the
inner couplers. The output blocks COP and CON lie along the top edge upside
down, so that their top plates face the loads below and their Metal5 plates
the OUTP and OUTN ports above. emitter_tail lies below the pair on the axis.
The input stage (CIN, group_input, CB1 and CM2) fills the column on the M3
side, with RFIN on the top edge above CIN's Metal5 plate. The bias chain lies
along the bottom edge with IBIAS, and its small nmos group stands above the
row, clear of the bias routes that run along it.

Each capacitor bank of the balun has buses 6 um wide for both plates, on
Metal4 and TopMetal2, because CIN's buses carry the input current along its
three units and the least bottom-plate bus of 1.9 um came to 7 ohm there.

The router, sunweave.route, draws the signal and bias nets on Metal3 and
Metal4 over a 0.5 um grid. It first reserves a landing on each pin, so that
no other net's route covers a pin that is still to be reached, and then
joins the pins of a net one at a time by the shortest path around every
shape of another net.

The widths of the routes are listed below.

| routes | width | nets |
|--------|------:|------|
| signal current | 2.0 um | RFIN, S1, N1, VB1, D3, D4, T, S7, S9, DP, DN, OUTP, OUTN |
| gates of the pair and of balun 2 | 1.0 um | G3, G4, G6, G8 |
| bias | 0.3 um | the rest of the bias chain |
| substrate ring ties | 0.6 um | VSS to the rings |
| supplies, on TopMetal2 and TopMetal1 over a 1 um grid | 4.8 um | VDD, and VSS of the signal path's sinks and the tail |

A route keeps its full width wherever it passes, and narrows by steps of
about 0.7 down to 0.3 um only on a path that the full width cannot take,
such as one out of a row of close pins. Every change of metal on a wide
route is an array of cuts that fills the overlap of the two metals, and a
cut array that would stand beside cuts already drawn, as on a bank's
spine, leaves out the cuts that would break the array space. A wide landing
stands on its pin's footprint all the way up, reaching four times its width
along the pin, so that a narrow row takes long rows of cuts, and takes
full-size pads above the pin only where the footprint is not free. Long rows of the
signal path and every supply pin take a landing every 10 um. After the
routes are drawn, every gap or notch under the least space between metal
of one net is filled, because the kit's space rules count it whichever net
the shapes carry.

The supplies are drawn by a second router on TopMetal2 and TopMetal1 that
shares the first one's shapes. Its stacks drop onto every VDD pin, and onto
the VSS pins of group_input,
group_unit_a, group_unit_b and the tail's ring. The bias chain's branches
carry tens of microamperes and return through the 0.6 um ties of the
substrate rings, which meet the supply at the VSS port. VDD and VSS have
TopMetal2 ports of 9.6 by 4.8 um on the bottom edge, and VSS is also the
label of the outer ring.
The mirrored nets of the core (S7 and S9, G6 and G8, DP and DN, OUTN and
OUTP) are routed as images of each other. DP and DN cross once on the axis,
DP on Metal4 and DN on Metal3 between two Metal4 legs at mirror points, so
that each net has the same length on each metal. A step of a core route
over or under another net's metal costs two more grid steps, so that the
core's routes go round other signals where a short detour allows. The bias
chain's pins stand too close together for that, and its routes, the ring
ties and the supplies take the shortest path. Elsewhere the routes
still run over other signals, which the floorplan of the Sunweave
architecture, section 1.5, does not allow (pending row
sunweave:route_crossings).

The route crossing count, `python3 -m sunweave.checks.route_crossings`,
flattens the GDS, extracts its metal nets through the vias with KLayout and
names them from the labels, and lists each place where a shape of the top
cell on Metal2 to Metal5 overlaps metal of another net that is not VDD or
VSS, on any other layer. `make reports` writes it to
build/reports/route_crossings.txt. At commit 1ab46f0 it counts 442 places,
one of them the crossing of DP and DN on the axis, against 316 at commit
a82185b with 0.3 um signal routes. Most of them lie in the bias chain along
the bottom edge and over the pair's gate lines.
tests/test_route_crossings.py counts
small layouts by hand: one route over another, one route over two pieces of
the same name, a supply, a net's own via, a cell's pin and the allowed pair.

The floorplan picture below is drawn from the GDS by balun/floorplan.py,
which also writes the placement table.

![Balun floorplan, generated by balun/floorplan.py](doc/balun_floorplan.svg)

The placement of the sub-cells is listed below, each by the lower-left
corner and the size of its bounding box, as balun/floorplan.py writes it.

| cell                 | kind               |   x (um) |   y (um) | width (um) | height (um) |
|----------------------|--------------------|---------:|---------:|-----------:|------------:|
| cap_cb3              | capacitor bank     | -147.470 | -452.990 |     69.680 |      76.120 |
| cap_cbase            | capacitor bank     |   33.870 | -431.810 |     48.500 |      54.940 |
| cap_cb2              | capacitor bank     |  -65.790 | -421.140 |     37.830 |      44.270 |
| cap_cvcs             | capacitor bank     |  -15.960 | -421.140 |     37.830 |      44.270 |
| balun_mirror         | mirror             |  126.280 | -364.870 |     49.725 |      13.890 |
| group_bias_pmos      | pmos group         |   41.160 | -363.410 |     73.120 |      12.430 |
| group_bias_resistors | nmos or rppd group | -147.470 | -360.220 |    149.970 |       9.240 |
| group_bias           | nmos or rppd group |   14.500 | -345.800 |     14.660 |      10.820 |
| cap_cb1              | capacitor bank     | -288.510 | -322.980 |    129.040 |      76.090 |
| cap_cm2              | capacitor bank     | -341.010 | -301.830 |     48.500 |      54.940 |
| cap_cc1              | capacitor bank     | -115.995 | -295.910 |     63.650 |      70.090 |
| cap_cb4              | capacitor bank     |   52.345 | -295.910 |     63.650 |      70.090 |
| group_rb3            | nmos or rppd group | -124.455 | -290.100 |      4.460 |      64.280 |
| group_rb4            | nmos or rppd group |  119.995 | -290.100 |      4.460 |      64.280 |
| emitter_tail         | tail               |  -48.345 | -255.460 |     96.690 |      17.320 |
| group_input          | nmos or rppd group | -201.580 | -242.890 |     42.110 |      11.250 |
| group_rlb3           | nmos or rppd group |  -38.895 | -237.810 |      7.460 |      11.990 |
| group_rlb4           | nmos or rppd group |   31.435 | -237.810 |      7.460 |      11.990 |
| balun_pair           | pair               |  -27.435 | -234.140 |     54.870 |       8.320 |
| cap_cin              | capacitor bank     | -248.630 | -227.640 |     89.160 |     227.640 |
| cap_cca              | capacitor bank     | -139.300 | -213.820 |     63.650 |      70.090 |
| cap_ccb              | capacitor bank     |  -71.650 | -213.820 |     63.650 |      70.090 |
| cap_ccd              | capacitor bank     |    8.000 | -213.820 |     63.650 |      70.090 |
| cap_ccc              | capacitor bank     |   75.650 | -213.820 |     63.650 |      70.090 |
| group_rb6            | nmos or rppd group | -147.470 | -137.730 |     80.280 |       4.460 |
| group_rb8            | nmos or rppd group |   67.190 | -137.730 |     80.280 |       4.460 |
| group_unit_a         | nmos or rppd group |  -57.070 | -127.270 |     49.070 |      12.220 |
| group_unit_b         | nmos or rppd group |    8.000 | -127.270 |     49.070 |      12.220 |
| group_rln            | nmos or rppd group |  -15.460 |  -91.050 |      7.460 |      10.850 |
| group_rlp            | nmos or rppd group |    8.000 |  -91.050 |      7.460 |      10.850 |
| cap_con              | capacitor bank     | -137.260 |  -76.200 |    129.260 |      76.200 |
| cap_cop              | capacitor bank     |    8.000 |  -76.200 |    129.260 |      76.200 |

The block is 545.1 um wide and 481.1 um high, 262208 um2, of which the MIM
capacitors take 58202 um2. The stretch row area asks for 60000 um2 and is
missed (pending row sunweave:area).

## 2 Sign-off

The project needs the `signoff` command of this machine. Only a run whose
last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means
that everything that failed stands in signoff/pending, the one list of open
items, which CI prints. The locked specification tables in signoff/ are
copies of the project's locked files and are never edited here.

The results of `signoff run signoff/primitives.toml` on the demo cells are
listed below. The run ends SIGNOFF OPEN. DRC with the kit's deck found no
violation in the eleven cells, and LVS matched every device and port of the
nine cells that hold devices. LVS fails the two guard ring cells with "the
schematic holds no device", and their rows in signoff/pending start with
'tool:'. The two device_group cells label VSS, and in device_group_pmos GP
and VDD, on pieces that the level above joins, and signoff/primitives.toml
names those nets as joined. Each row figure is taken after extraction, at
its worst corner.

| cell           | row or figure                         | result            | limit        |
|----------------|---------------------------------------|-------------------|--------------|
| diff_pair      | pair offset, sigma of 30 samples at tt | 1.49 mV          | at most 3 mV |
| cascode_mirror | mirror ratio error                    | 0.151 % at fast   | at most 1 %  |
| cascode_mirror | output current deviation, sigma of 30 samples at tt | 0.552 % | at most 1 % |
| emitter_array  | emitter ratio error                   | 0.119 % at slow   | at most 2 %  |
| emitter_array  | emitter ratio error at ss, -40 C, 1.14 V | 0.097 %        | at most 2 %  |
| emitter_array  | tail current deviation, sigma of 30 samples at tt | 1.02 % | at most 2 % |
| emitter_tail   | tail ratio error, collectors at the tail window's floor | 0.197 % at fast | at most 2 % |
| resistor_string | string ratio error                   | 4.83e-5 % at fast | at most 0.5 % |
| resistor_string | middle tap error, sigma of 30 samples at tt | 0.0659 %   | at most 0.25 % |
| cap_bank       | bank ratio error                      | 0.140 % at slow   | at most 1 %  |
| cap_bank       | group ratio deviation, sigma of 30 samples at tt | 0.143 % | at most 0.5 % |
| diff_pair      | area and wiring capacitance           | 303.8 um2, 55.6 fF |             |
| cascode_mirror | area and wiring capacitance           | 791.7 um2, 90.0 fF |             |
| emitter_array  | area and wiring capacitance           | 6531.7 um2, 235.9 fF |           |
| emitter_tail   | area and wiring capacitance           | 1674.7 um2, 64.8 fF |            |
| resistor_string | area and wiring capacitance          | 388.4 um2, 29.7 fF |             |
| cap_bank       | area and wiring capacitance           | 13309 um2, 286.0 fF |            |
| cap_bank_3p    | area and wiring capacitance           | 3761.3 um2, 60.7 fF |            |
| device_group   | area and wiring capacitance           | 1119.9 um2, 33.8 fF |            |
| device_group_pmos | area and wiring capacitance        | 358.5 um2, 24.7 fF |             |
| substrate_ring | area and wiring capacitance           | 35.7 um2, 0 fF    |              |
| nwell_ring     | area and wiring capacitance           | 110.1 um2, 1.17 fF |             |

The demo mirror meets its matching row, mirror_match, with the sizing that
the Mirror matching study chose, and the 4:32 demo array meets emitter_match
with the arrangement that the study Emitter array arrangements and the balun
tail chose. The tail_ratio row is the project's own, and applies the
specification's 2 % of emitter_ratio to emitter_tail with its collectors
held at the tail window's floor at tt, which the study Emitter array
arrangements and the balun tail gives in section 4.1. The tail's sigma of
4.55 % is not held by a primitive row, because the balun's sampled rows judge
it.

The bank bench measures each group's capacitance from the current into the
source that holds MINUS, so strays to the substrate and to the other group
are left out. The strays to MINUS remain, and the extracted netlist of that
run holds 1.47 fF of them on the one A unit against 1.23 fF on each B unit,
which accounts for the 0.140 %.

The last emitter row is the project's own, for the crossing where the
base-current compensation has the least headroom. A stretch row also runs
the array with QREF diode-connected and no compensation, as the reference of
the hand check, and misses 2 % at slow with 2.76 %.

Six hand checks compare figures with estimates. A sigma or a ratio error
fails outside a factor of 1.5 of its estimate, and the tolerances of the
voltage, current and capacitance comparisons are given in the table.
`make test` writes them to build/reports/. The hand checks and the bench
post scripts are modules of the package sunweave.checks, each named after
the bench or figure that it checks. They read the kit's rppd and cap_cmim
model files through sunweave.models, beside the kit layer sunweave.kit.

| check                     | compares                                   | estimate from |
|---------------------------|--------------------------------------------|---------------|
| `python3 -m sunweave.checks.pair` | pair offset sigma, 1.49 mV             | the kit's sg13g2_lv_nmos_delvto_mm, 1.71 mV for 80/0.13 um a side |
| `python3 -m sunweave.checks.mirror` | mirror ratio error at each corner | output conductance times the Vds difference, over the output current |
| `python3 -m sunweave.checks.emitters` | emitter ratio error at each corner, with and without compensation | (N + 1)/beta without compensation, and self-heating and Early effect with it |
| `python3 -m sunweave.checks.string` | tap voltages within 1 % of the supply, string current within 2 %, at each corner, and middle tap sigma, 0.0659 % | k/n of the supply, the kit's rsh, width offsets, head resistance and temperature coefficients, and the kit's smm_rsh, smm_w and smm_l scaled over the segment area, 0.0723 % |
| `python3 -m sunweave.checks.bank` | group capacitance within 5 % at each corner, and ratio sigma, 0.143 % | unit count times the kit's cap_carea and edge term, and the kit's cap_carea_mm over the unit area, 0.112 % |
| `python3 -m sunweave.checks.mismatch` | mirror ratio sigma, 0.552 %, and emitter ratio sigma, 1.02 % | the kit's lv nmos delvto, factuo, dw and dl at the gm/Id of the bench's unit probe, 0.534 %, and the kit's npn13G2 qarea and rppd mismatch shared by the emitter degeneration, 1.15 % |

The ring nets check, `python3 -m sunweave.checks.ring_nets`, stands in for
LVS on the two guard ring cells. It extracts the nets of ptap, ntap and
NWell through Cont and Metal1 with KLayout, without the substrate as a
conductor, and fails a ring net with no label or with two port labels, a
port that names no ring net or several, and a label off the rings. It also
fails Magic's netlist of the sign-off run when its ports differ from the
schematic's or an R or C element reaches a net that is no port. A ring that
is cut once stays one net, so the check does not judge whether a ring is
closed.

The mirror bench reads gm/Id from XPROBEUNIT, a copy of one mirror unit on
the gate line, and the probe's w, l and ng must follow the mirror unit of the
demo. The mismatch check refuses that gm/Id when the probe's current differs
from the reference unit's by more than 1 %.

Nine studies stand beside the sign-off, and none runs in CI. The Mirror
matching study records the sizings tried for the demo mirror. The study
Emitter array arrangements and the balun tail records the arrangements tried
for the demo array, the balun tail with its collector node capacitance, and
an nmos sink of the same current. `python3 studies/tail_array.py` makes its
figures after extraction, and `python3 studies/sink_run.py` runs the sink
bench, which signoff does not run because it holds no cell of the library.
The study Balun sizing records the attempts made on the balun schematic, and
`PYTHONPATH=. python3 studies/sizing.py` makes its figures with `signoff sim`.
It also holds the budget run of the Sunweave architecture, section 1.5.
`PYTHONPATH=. python3 studies/budgets.py` adds the route budgets, the device
metal and the capacitor plates of balun/budgets.toml to a copy of the balun
as capacitors, and runs the sparam, op and psrr benches with and without
them. The study Device metal measures each signal device's own metal with
`signoff extract` (`PYTHONPATH=. python3 studies/device_metal.py`), and its
tables fill the budget file, which the node budget check of the layout will
read as well.
The study Balun supply rejection records the psrr figures and the attempts
on the M2 gate line (`PYTHONPATH=. python3 studies/psrr.py`). The study
Balun crossings runs the sparam and op benches on the schematic at the
crossings of the Sunweave architecture, section 5, with R and C crossed in
studies/crossings.toml (`PYTHONPATH=. python3 studies/crossings.py`). Every
crossing meets the balun rows there. The study Phase correction sets
equation 3 of "Current-Steered Active Balun with Phase Correction" against
the sparam bench, with the parameters extracted from the drain currents of M7, M8, M9 and M6 probed in
a copy of the balun (`PYTHONPATH=. python3 studies/phase_correction.py`).
The module sunweave.phase holds equations 2 to 5 of that paper and the
extraction. The studies share one module, sunweave.study, for copying the
project, editing its balun netlist, running the attempts and reading what
`signoff sim` printed, and no study imports another. The study Balun 1 tail current sweep steps the tail from 0.5 to
3 mA with the loads scaled (`PYTHONPATH=. python3 studies/tail_sweep.py`),
and draws studies/tail_sweep.svg with matplotlib, which
`pip install ".[plot]"` adds.

### 2.1 Balun

`signoff run signoff/balun.toml` judges the balun's layout and its pair,
mirror and tail cells in DRC, LVS and extraction, and simulates every row on
the flat netlist that Magic extracts from the layout with "rc" parasitics,
which keep the wiring's resistance as well as its capacitance. At commit
ae4b7ce (run R2), whose layout is that of run R1 at commit 1ab46f0, DRC with
the kit's deck found no violation in the four cells, LVS matched the
balun's 137 devices and 6 ports with their sizes, and every row held but
headroom_hot_low. The run ended SIGNOFF FAIL, because signoff/pending still
held the rows gain_p, gain_n and s11, under which nothing failed, and they
are now removed. Run R2 gave every figure of run R1, and at the fast corner
it gave gain_p, gain_n and s11 as well. The
figures of run R2 are listed below beside those of the schematic at commit
2aed865 (run B3 of the study Balun sizing), each the worst over the corners
and samples that its row names. Run B3 came before RL1 was drawn at 4.7 um
on the kit's grid and the bypass capacitors CB1, CB3, CM2 and CBASE in large
units of the same area.

| row                     | where                         | schematic, run B3 | extracted, run R2 | limit |
|-------------------------|-------------------------------|-------------------|-------------------|-------|
| phase_error             | 30 samples at tt              | 2.21 deg          | 0.360 deg, sample 7 | at most 6 deg |
| gain_error              | 30 samples at tt              | 0.263 dB          | 0.319 dB, sample 2 | at most 0.8 dB |
| gain_p, gain_n          | tt, slow, fast                | 2.02, 1.91 dB at slow | -1.96, -2.24 dB at slow | at least -3 dB |
| s11                     | tt, slow, fast                | -12.1 dB at slow  | -10.60 dB at slow | at most -10 dB |
| supply_current          | tt, slow, fast                | 5.26 mA at fast   | 5.20 mA at fast   | at most 6 mA |
| psrr                    | 30 samples at tt              | 34.6 dB           | 33.2 dB, sample 23 | at least 25 dB |
| gain_p_mismatch, gain_n_mismatch | 30 samples at slow   | 1.26, 1.24 dB     | -2.63 dB, sample 5, and -2.89 dB, sample 1 | at least -3 dB |
| supply_current_mismatch | 30 samples at fast            | 5.54 mA           | 5.52 mA, sample 23 | at most 6 mA |
| gain_p_hot_low, gain_n_hot_low | 30 samples at ff, 85 C, 1.14 V | 3.44, 3.46 dB | -0.73, -0.85 dB, sample 13 | at least -3 dB |
| s11_hot_low             | ff, 85 C, 1.14 V              | -12.2 dB          | -10.96 dB         | at most -10 dB |
| supply_current_hot      | 30 samples at ff, 85 C, 1.26 V | 5.64 mA          | 5.62 mA, sample 23 | at most 6 mA |
| tail_vce                | 30 samples at tt, slow, fast  | 0.434 V at slow   | 0.418 V at slow, sample 23 | at least 0.4 V |
| tail_vce_hot_low        | 30 samples at ff, 85 C, 1.14 V | 0.433 V          | 0.417 V, sample 23 | at least 0.4 V |
| headroom                | tt, slow, fast                | 56.3 mV at slow   | 47.2 mV at slow   | at least 0 V |
| headroom_hot_low        | ff, 85 C, 1.14 V              | 9.5 mV            | -15.0 mV          | at least 0 V, missed |
| psrr_corners            | tt, slow, fast                | 30.7 dB at fast   | 29.2 dB at fast   | at least 25 dB |
| psrr_sweep, stretch     | tt, slow, fast                | 11.1 dB at fast   | 10.0 dB at fast   | at least 25 dB, missed |
| area, stretch           | layout                        |                   | 262208 um2        | at most 60000 um2, missed |

At the fast corner S21 is 3.16 dB, S31 2.97 dB and S11 -13.31 dB at their
worst over the band. The worst slow sample falls to -2.89 dB, 0.11 dB inside
the limit. headroom_hot_low
misses its floor by 15.0 mV, because the design point was set on a
capacitance-only extraction (pending row balun:spec:headroom_hot_low). The
second review's case 3, S21 and S31 held to -3 dB over 30 samples at slow
after extraction, is the pair of rows gain_p_mismatch and gain_n_mismatch.

The sampled figures move with the order of the devices in the netlist,
because each sample draws its mismatch device by device and extraction
numbers the fingers anew whenever the layout changes. Run E1 at commit
94175c9, with RB6 and RB8 placed outside the couplers, gave -0.84 and
-0.89 dB for the worst slow sample of S21 and S31, and run E2 at commit
e4ffb68, with them moved below the units, -1.05 and -1.19 dB, on the same
schematic. Run E3 routed the core so that it crosses fewer signals.

The sparam post script's polarity test judges the phases of S21 and S31 at
1.2 GHz against the schematic's. On the schematic S21 lies there at -55.2 deg
at tt, -53.0 deg at slow and -58.2 deg at fast, with S31 180 deg from it
(`signoff sim signoff/balun.toml sparam --corner tt,slow,fast --schematic
--samples 0` at commit c3f2817). The wiring of the layout delays both outputs
by about 35 deg, and swapped outputs turn both by 180 deg, so the test
accepts S21 within 90 deg of -55.2 deg and S31 within 90 deg of 124.8 deg.
Over the 94 sparam runs of run R2, S21 lies at 1.2 GHz from -90.53 deg, at
the fast corner, to -85.49 deg, in sample 13 at ff, 85 C, 1.14 V, so the
nearest edge of the window is 54.7 deg away.

tail_vce, tail_vce_hot_low, headroom, headroom_hot_low, psrr_corners and
psrr_sweep are the project's own rows. tail_vce holds the tail window's
floor of the Sunweave architecture, section 2.2, in every sample, and
headroom holds Vds above Vdsat for every stacked device of the signal path,
the QREF feeder and the mirror. The specification's psrr row takes its
samples at tt only, so psrr_corners holds the same figure at each corner.
The stretch row psrr_sweep holds the least figure over 1 to 100 MHz to the
same 25 dB and misses it near 100 MHz (pending row sunweave:psrr_sweep).
The least headroom at slow is that of the mirror's output device, and at the
hot low crossing that of M3.

The sparam bench's post script, `python3 -m sunweave.checks.sparam`, reads the
wrdata file of the bench, writes the 3-port Touchstone file balun.s3p beside
it and reads that file back through scikit-rf. From the network read back
it prints s11_max_db, s21_min_db, s31_min_db, gain_error_db and
phase_error_deg over the band. It stops with a one-line error and leaves no
balun.s3p when the file is missing or garbled, holds a value that is not
finite, or does not hold the 11 points from 0.95 to 1.45 GHz, and when S21
or S31 at 1.2 GHz is zero or lies outside the polarity test's window above,
which is what swapped outputs give. The op bench's post script, `python3 -m
sunweave.checks.op`, prints supply_ma, the VDD current plus IBIAS, with Vds
less Vdsat of every stacked device, the least tail Vce and QREF's Vce. It
stops when a name is missing, doubled, unknown or garbled, when the supply
current is not positive, and when IBIAS flows out of its pin. The psrr
bench's post script, `python3 -m sunweave.checks.psrr`, prints psrr_db at
10 MHz as the specification defines it, the same figure for each output
alone, the M2 sink current's ripple in % per volt, and the least figure of
the 1 to 100 MHz sweep with its frequency. It stops when the sweep has no
10 MHz point or is off its 41 points, when a value is garbled or not finite,
when the supply ripple or an output difference is zero, and when the sink
current is not positive.

The op and psrr decks read device currents, conductances and voltages
through probes such as `@n.x1.xm1.nsg13_lv_nmos[ids]`, which name the
schematic's devices. Extraction splits each device into its fingers and
numbers them anew, so signoff runs these two benches through
`python3 -m sunweave.extracted DECK POST`. It reads the netlist that signoff
gives, and where that is a flat extraction it traces each probed device of
the committed schematic to its fingers by model, length, finger width, gate
net and the pair of drain and source nets, an extracted net that LVS left
unnamed matching any net. The "rc" extraction names each further piece of
a net NET__SUFFIX, where the suffix names a label or a place, and every
piece counts for its net, nets that differ only in trailing underscores
kept apart. A current or conductance becomes the sum over the
fingers and a voltage is read on one finger, and the printed names are
put back before the post script runs. Devices of one schematic with the same
nets, such as M6A to M6D, take their fingers in order. A probe of a device
or an inner net that the netlist does not hold, a device short of fingers, a
finger of another width and an ngspice error stop the run with a one-line
error. tests/test_extracted.py runs a small case bench on a schematic and
on a hand-written flat extraction of it with a swapped finger and unnamed
nets, and the traced figures equal the schematic's within 1e-6.

Four hand checks run on every pass of these scripts, in the unit tests or in
`make reports`. They are listed below.

| check | compares | tolerance |
|-------|----------|-----------|
| tests/test_sparam.py, ideal three-port | the post script's figures of a three-port whose port 1 reaches a centre node through 10 ohm, with 100 ohm from that node to VSS, a 50 ohm arm from it to port 2 and a 50 ohm arm to port 3 from a gain of -1 on it, against S11 = 1/11, S21 = 5/11 and S31 = -5/11, that is -20.83, -6.85 and -6.85 dB with no gain or phase error | 0.01 dB, 0.01 deg |
| sunweave.checks.op, every op run | supply_ma against IBIAS plus the 27 branch currents that leave VDD (M1, M6, M8, M7, M9, the eight pmos sources and the eight tail collectors) | 1 % |
| tests/test_psrr.py, resistive divider | the psrr post script's figures of a divider that halves the supply to OUTP and, with a capacitor at 100 MHz across its upper arm, to OUTN, against 32.05 dB at 10 MHz, 13.01 dB at 100 MHz as the least point, and 83.33 %/V for a 12 kohm sink on 1.2 V | 1e-4 dB |
| `python3 -m sunweave.checks.psrr_path` | psrr_db at tt, 35.64 dB in the case tests/cases/psrr_tt, against the M2 sink ripple carried through RL1, the couplers, the pair, M6 and M8 and the output DC blocks, 33.45 dB, with the kit's typical R and C at the drawn sizes | a factor of 2 in voltage |

The psrr hand check models the M2 sink path of the schematic, so `make
reports` runs it on a run of the psrr bench at tt on the schematic
(`signoff sim signoff/balun.toml psrr --corner tt --schematic --samples 0`
at commit e6593f0),
where it gives 33.43 dB against 35.63 dB simulated. On the extracted netlist
of run E3 the M2 sink's ripple falls from 86.2 to 27.9 uA per volt of
supply, and the path's estimate rises to 43.22 dB, while psrr_db stays at
35.48 dB. Another path therefore sets psrr_db after extraction, and which
one is not found yet (pending row sunweave:psrr_path).

### 2.2 Balun node check

The node check, `python3 -m sunweave.checks.nodes`, compares the balun's
extracted netlist with the parasitic budgets of the Sunweave architecture,
section 1.5. `make reports` runs it on build/signoff/balun/netlists/balun.spice,
the flat netlist that `signoff run signoff/balun.toml` extracts with Magic,
together with balun/budgets.toml, the committed schematic balun/balun.spice
and the figure balun.area_um2 of that run's report.json, and writes
build/reports/node_check.txt. Without the files of a sign-off run the rule
stops with an error. Dummy units that a bank shorts to one net are printed
apart and left out of the MIM area, as LVS leaves them out.

The three comparisons are listed below.

| comparison | extracted figure | reference | verdict |
|------------|------------------|-----------|---------|
| node budget | capacitance of each node of the budget file's routes, the sum of every wiring capacitor with one end on the node, coupling included | the node's route budget, a shared budget split equally, with its devices' own metal of the [[metal]] tables and the Metal5 plates that sit on it | a node over its sum is listed with the excess in fF and does not fail |
| pair symmetry | DP against DN, and D3 against D4 | the smaller of the two | fails beyond 10 % |
| MIM area | w times l times m of every cap_cmim, also given as a share of the block area | the same area from the schematic's unit counts and sizes | fails beyond 1 % |

The check stops with a one-line error and writes no report when a file is
missing or garbled, when a line of the extracted netlist cannot be read,
when a node of the routes or the pairs is missing or carries no wiring
capacitor, and when the block area is missing. Each piece of a net in the
"rc" extraction counts for its net, and a wire resistor between pieces of
one net is read. A resistor between two nets is refused, since it is no
wiring.

On run R1 every node of the routes is listed below with its extracted
capacitance and its budget, the sum of its route budget, its devices' own
metal and the plates on it.

| node | extracted | budget | node | extracted | budget |
|------|-----------|--------|------|-----------|--------|
| RFIN | 182.2 fF | 181.1 fF, over | G4 | 47.6 fF | 132.5 fF |
| S1   | 119.1 fF | 100.5 fF, over | T  | 88.5 fF | 174.0 fF |
| N1   | 85.2 fF  | 80.2 fF, over  | S7   | 68.2 fF | 146.2 fF |
| G3   | 56.3 fF  | 57.4 fF  | S9   | 67.5 fF | 146.2 fF |
| D3   | 116.8 fF | 112.4 fF, over | DP   | 103.4 fF | 154.4 fF |
| D4   | 115.4 fF | 112.4 fF, over | DN   | 107.0 fF | 154.4 fF |
| G6   | 62.9 fF  | 47.6 fF, over | OUTP | 86.5 fF | 179.4 fF |
| G8   | 61.9 fF  | 47.6 fF, over | OUTN | 86.5 fF | 179.4 fF |

Seven nodes are over their budget, S1 by 18.6 fF and G6 and G8 by 15.3 and
14.3 fF the most, because their routes are now 2 um and 1 um wide with cut
arrays (pending row sunweave:node_budgets). DP and DN differ by 3.54 % and
D3 and D4 by 1.27 %, inside the 10 % of the mirrored layout. The extracted
MIM area is 58202.05 um2, equal to the schematic's within 1e-4, and 22.2 %
of the block. The hand calculation in tests/test_node_check.py adds the
committed schematic's units, 3 of 70.66 um, 2 of 57.59 um, 2 of 36.44 um,
6 of 51.59 um, 4 of 57.7 um, 2 of 25.77 um and
1 of 57.62 um, to the same 58202.05 um2.

## 3 Use

Two commands build and check the project from the repository's root.

| command     | what it does |
|-------------|--------------|
| `make`      | builds every layout, netlist and bench deck from source into build/, safely with -j |
| `make test` | runs the unit tests, `signoff run signoff/primitives.toml`, `signoff run signoff/balun.toml` and the hand checks of sunweave.checks |

The build needs $PDK_ROOT with the ihp-sg13g2 kit, and klayout, xschem,
magic, netgen, ngspice and signoff on PATH. Every klayout run of the
Makefile has its own TMPDIR under build/tmp, because the kit's PCell library
writes and deletes one fixed file in the temporary folder, and two runs that
load it at once can fail. `make update-netlists` copies
freshly typed netlists over the committed ones in cells/, and sign-off fails
while a committed netlist differs from the one its script types out.
`make reports` alone runs the checks of the package sunweave.checks on the
files of the last sign-off run and writes one report each to build/reports/.
`make unit` runs the unit tests alone, with one pytest-xdist worker a core
(WORKERS, by default the count that nproc gives) and each test file whole on
one worker, so that a group of layout cases built in one klayout run is built
once. At commit 27d06ce the 959 tests took 59 s with `taskset -c 0,1 make
unit` and 45 s on 8 cores.
.ci/run installs the Python packages and runs `make test` from a clean clone.

The time that CI and the balun's sign-off take on two cores is listed
below, each run from a clean clone or the repository's root as named.

| run | command | commit | time |
|-----|---------|--------|------|
| CI  | `taskset -c 0,1 bash .ci/run` in a clean clone with an empty HOME | 0101354 | 597 s in all, 67 s of it for the 1252 unit tests and 402 s for the spec check of the balun's sign-off |
| balun sign-off, run E1, "c" extraction | `signoff run signoff/balun.toml` on 8 cores | 94175c9 | 100 s, of which the spec check took 99 s |
| balun sign-off, run R1, "rc" extraction | `signoff run signoff/balun.toml` on 8 cores | 1ab46f0 | 1067 s, of which the extraction took 315 s |
| extraction, "c" | `taskset -c 0,1 signoff extract signoff/balun.toml balun` | 94175c9 | 7.0 s |
| one sparam run, "c" | `taskset -c 0,1 ngspice -b run.sp` on the extracted balun at tt, in a folder of `signoff sim signoff/balun.toml sparam --corner tt` | 94175c9 | 2.5 s |

The CI row and the two-core rows above were timed with the "c" extraction,
and the "rc" sign-off is not yet timed on two cores. Its spec check's 281
simulations (94 sparam, 154 op and 33 psrr runs) at the rows' corners and
samples and Magic's single-threaded extraction take the most time of the
sign-off, and the balun layout, 505 s of one core when it was built for run
R1, the most of the build.
