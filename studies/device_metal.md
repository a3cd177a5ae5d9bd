# Device metal

## 1 Scope

The budget run adds each device's own metal to the balun schematic as
measured (Sunweave architecture, section 1.5, and findings 28 and 29 of the
design review). This study measures it. For every sg13_lv_nmos, rppd and
cap_cmim instance with a terminal on a signal node, and for balun_pair and
emitter_tail, it extracts the device's cell with `signoff extract` and
prints the capacitance between each pair of balun nodes as the `[[metal]]`
tables of the budget file. It also sets the extracted plate of the
single-group cap_bank demo against `sunweave.budgets.plate_ff`.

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
| bank_wW_lL_nN  | cells/cap_bank/layout.py, one group of N units, no dummy ring | PLUS MINUS VSS          |
| cap_bank_3p    | cells/cap_bank/layout.py with bank_3p.toml                    | PLUS MINUS VSS          |
| cmim_wW_lL     | the kit's cmim PCell alone, one unit of cap_bank_3p           | PLUS MINUS VSS          |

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

A capacitor is drawn as the single-group bank that the balun layout will
use for it, because no ratio is set inside it. Its plate, from the drawn
Metal5 by plate_ff, is added by the budget study from the plate table, so
the bank's table gives its MINUS node only what the extraction finds beyond
that plate. A bank that extracts less than 90 % of its plate stops the study,
because that means a wrong map of its ports.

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

The plate figure is compared on the single-group demo bank, which is drawn
as the balun's capacitors are. The figures below come from run M of the
study Balun sizing, at commit 0f03cef.

| cell                            | MINUS to VSS, extracted | plate_ff times units | ratio |
|---------------------------------|-------------------------|----------------------|-------|
| cap_bank_3p, 4 units of 22.3 um | 33.21 fF                | 26.02 fF             | 1.28  |
| one 22.3 um unit alone          | 7.06 fF                 | 6.51 fF              | 1.08  |

The lone unit confirms the area and edge figures of plate_ff and its
enclosure. The bank's MINUS net also carries its Metal4 buses and the Metal5
stubs and spine, which account for the rest. Those are the bank's own metal,
and the bank tables of the budget file hold them for each capacitor.

The 1:4 demo, cap_bank, is not used for the comparison. Its MINUS buses run
beside the VSS buses of the dummy ring in every channel, and an earlier run
of this study at commit 39b7582 extracted 146.08 fF from its MINUS net to VSS
against 10.61 fF of plate, a ratio of 13.76. A bank with a dummy ring is
therefore no choice for a capacitor whose bottom plate sits on a signal node.

## 5 Findings

Section 1.5 of the Sunweave architecture counts about 0.1 fF per um of M1's
width between S1 and N1. The run at commit 39b7582 gave 21.48 fF for 210 um
in 42 fingers, the same 0.10 fF/um. A bank's top plate wiring is larger than
the plan allowed for. In the run at commit 9fe450c, four units of 25.77 um
put 20.79 fF from PLUS to VSS and 11.33 fF from PLUS to MINUS beside their
plate, and the output blocks in 13 units of 22.59 um put 112.65 fF on the
port and 90.55 fF beyond the plate on DP. In run M, one unit of 51.59 um puts
11.55 fF and 5.44 fF. These figures moved the design point of the budget run
towards large units (study Balun sizing, section 5).
