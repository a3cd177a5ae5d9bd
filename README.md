# Sunweave

Sunweave is a Python library of layout primitives for IHP SG13G2, drawn with
klayout.db from the kit's SG13_dev PCells run headless in `klayout -zz -r`.
Its first block is a current-steered active balun for 0.95 to 1.45 GHz at
1.2 V, built whole from these primitives and signed off over corners and
mismatch after extraction. The plan of the library and the balun is the
Sunweave architecture, and the design review table is doc/design_review.rst.

## 1 Design

The library draws matched devices, mirrors, passives and guard rings. Each
primitive has a generator in sunweave/primitives/, and in cells/NAME/ an
xschem symbol, a netgen-ready netlist written apart from the layout by the
script beside it, demo parameters and a demo layout script. A demo instance
of each primitive is signed off with its own bench.

The primitives built so far are listed below.

| primitive  | parameters                             | demo instance |
|------------|----------------------------------------|---------------|
| diff_pair  | w, l, fingers (one count or two), dummies | balun 1 pair, 80/0.13 um a side in 20 fingers, one dummy unit at each row end |
| guard_ring | kind (ptap or ntap), width, gap, net   | the 0.5 um substrate ring around the diff_pair demo |

### 1.1 diff_pair

The pair is one row of sg13_lv_nmos units of two fingers about a shared
drain, in a common-centroid pattern whose halves mirror about the row centre.
Both sides keep the same finger width, so unequal finger counts give a
ratioed pair. The sources of both sides share one Metal2 bus, and each drain
and gate has its own Metal2 bus along the whole row. The gate buses of side 1
lie below the row and those of side 2 above it, mirrored, so that each side
sees the same metal. Dummy units at both ends of the row have gate, drain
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

### 1.2 guard_ring

The ring is one closed Activ and Metal1 shape with contacts along all four
sides. A ptap ring carries pSD, and an ntap ring sits in an NWell that covers
the ring and everything inside it. An ntap ring is at least 1 um wide.

## 2 Sign-off

The project needs the `signoff` command of this machine. Only a run whose
last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means
that everything that failed stands in signoff/pending, the one list of open
items, which CI prints. The locked specification tables in signoff/ are
copies of the project's locked files and are never edited here.

The results of `signoff run signoff/primitives.toml` on the diff_pair demo
are listed below.

| figure                           | result        | limit |
|----------------------------------|---------------|-------|
| DRC with the kit's deck          | no violation  |       |
| LVS, devices and ports           | 22 and 6 match |      |
| wiring capacitance after extraction | 55.6 fF    |       |
| area                             | 303.8 um2     |       |
| pair offset, sigma of 30 samples at tt, after extraction | 1.49 mV | at most 3 mV |

The pair offset sigma is also compared with the Pelgrom estimate from the
kit's sg13g2_lv_nmos_delvto_mm, 1.71 mV for 80/0.13 um a side, by
`python3 -m sunweave.pelgrom`, which fails outside a factor of 1.5 of the
estimate. `make test` writes that comparison to build/reports/pair_offset.txt.

## 3 Use

Two commands build and check the project from the repository's root.

| command     | what it does |
|-------------|--------------|
| `make`      | builds every layout, netlist and bench deck from source into build/ |
| `make test` | runs the unit tests, `signoff run signoff/primitives.toml` and the hand checks |

The build needs $PDK_ROOT with the ihp-sg13g2 kit, and klayout, xschem,
magic, netgen, ngspice and signoff on PATH. `make update-netlists` copies
freshly typed netlists over the committed ones in cells/, and sign-off fails
while a committed netlist differs from the one its script types out.
.ci/run installs the Python packages and runs `make test` from a clean clone.
