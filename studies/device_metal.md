# Device metal

## 1 Scope

The budget run adds each device's own metal to the balun schematic as
measured (Sunweave architecture, section 1.5, and findings 28 and 29 of the
design review). This study measures it. For every sg13_lv_nmos and rppd
instance with a terminal on a signal node, and for balun_pair and
emitter_tail, it extracts the device's cell with `signoff extract` and
prints the capacitance between each pair of balun nodes as the `[[metal]]`
tables of the budget file. It also sets the extracted plate of the cap_bank
demo against `sunweave.budgets.plate_ff`.

## 2 Method

The study reads balun/balun.spice and draws one cell for each size that the
instances use, so that identical devices are extracted once. The cells are
listed below.

| cell           | drawn from                                                    | ports                   |
|----------------|---------------------------------------------------------------|-------------------------|
| nmos_wW_lL_ngN | the kit's nmos PCell alone, by studies/device_metal_layout.py | D G S VSS               |
| rppd_wW_lL     | the kit's rppd PCell alone with b = 0, by the same script     | PLUS MINUS VSS          |
| balun_pair     | cells/diff_pair/layout.py with balun_pair.toml                | D1 D2 G1 G2 S VSS       |
| emitter_tail   | cells/emitter_array/layout.py with tail.toml                  | IREF C BASE VBP VDD VSS |
| cap_bank       | cells/cap_bank/layout.py with demo.toml                       | A B MINUS VSS           |
| cmim_wW_lL     | the kit's cmim PCell alone, one unit of the bank              | PLUS MINUS VSS          |

Every lone PCell sits in a 0.5 um substrate ring 1 um from it, as the
primitive cells draw theirs. The nmos PCell has no straps, so each source
and drain strip and each gate carries its own label and the configuration
lists D, G and S as joined. The strips from the left are source, drain,
source and so on.

The work folder holds the layouts, the schematics, the configuration
device_metal.toml and signoff's output. The script runs `signoff extract` on
every cell there, reads build/extracted/CELL.spice, maps each cell port to
the node of the balun instance, and sums the capacitors per pair of balun
nodes. A pair is printed if it holds a signal node and at least 0.05 fF. The
ring and the substrate are VSS. Capacitance between two ports on one balun
net is dropped.

Capacitance to a net inside a cell, which no balun node takes, is left out
and given in the totals. In an rppd cell that net is the resistor body,
whose capacitance the kit's rppd model already holds. In emitter_tail it is
the emitter nodes and resistor bodies, of which about 3.9 fF lies between T
and the eight output emitters.

## 3 Running

The study is run from the repository's root. It takes about 15 seconds on 4
cores and refuses a work folder that exists.

    PYTHONPATH=. python3 studies/device_metal.py [--work DIR] [--netlist FILE] [--cores N]

The tables, the totals of each cell, the command and commit, and the plate
comparison go to standard output. A missing or unreadable netlist, a failed
klayout or signoff run, or an extracted netlist that is missing or holds a
capacitor line that cannot be read stops the study with one error line and
exit status 1, before anything is printed. A plate ratio outside 0.75 to
1.33 prints everything, then one error line, and exits 1.

## 4 Plate comparison

The cap_bank demo does not meet the plate ratio, and the plate figure alone
does. The figures below come from the study run on the netlist committed
with this page.

| cell                       | MINUS to VSS, extracted | plate_ff times units | ratio |
|----------------------------|-------------------------|----------------------|-------|
| cap_bank, 5 units of 10 um | 146.08 fF               | 10.61 fF             | 13.76 |
| one 10 um unit alone       | 2.38 fF                 | 2.12 fF              | 1.12  |

The lone unit confirms the area and edge figures of plate_ff and its
enclosure. The bank's MINUS net also carries its Metal4 buses and Metal5
stubs and spine, which run beside the VSS buses of the dummy ring in every
channel, and these hold most of its capacitance to VSS. The bank's bottom
plate node therefore needs the bank's own extraction, not plate_ff, once the
balun's banks are drawn.
