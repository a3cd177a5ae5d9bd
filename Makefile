# --------------------------------------------------------------------------
# Makefile
# Builds layouts, netlists, benches and reports; runs the tests
# --------------------------------------------------------------------------

PYTHON   ?= python3
KLAYOUT  ?= klayout
XSCHEM   ?= xschem
SIGNOFF  ?= signoff
KIT      ?= ihp-sg13g2
WORKERS  ?= $(shell nproc)

export PYTHONPATH         := $(CURDIR)
export KLAYOUT_PYTHONPATH := $(CURDIR)
export KLAYOUT_PATH       := $(PDK_ROOT)/$(KIT)/libs.tech/klayout

CELLS    := diff_pair cascode_mirror emitter_array resistor_string cap_bank device_group
RINGS    := substrate_ring nwell_ring
LAYOUTS  := $(CELLS:%=build/gds/%.gds) build/gds/cap_bank_3p.gds build/gds/emitter_tail.gds \
            build/gds/device_group_pmos.gds $(RINGS:%=build/gds/%.gds) build/gds/balun_pair.gds \
            build/gds/balun_mirror.gds build/gds/balun.gds
NETLISTS := $(CELLS:%=build/netlists/%.spice) build/netlists/cap_bank_3p.spice build/netlists/emitter_tail.spice \
            build/netlists/balun_pair.spice build/netlists/balun_mirror.spice build/netlists/balun.spice \
            build/netlists/device_group_pmos.spice $(RINGS:%=build/netlists/%.spice)
BENCHES  := build/benches/pair.spice build/benches/mirror.spice build/benches/emitters.spice \
            build/benches/emitters_plain.spice build/benches/string.spice build/benches/bank.spice \
            build/benches/tail.spice build/benches/sink.spice build/benches/sparam.spice build/benches/op.spice \
            build/benches/psrr.spice
REPORTS  := build/reports/pair_offset.txt build/reports/mirror_check.txt build/reports/emitter_check.txt \
            build/reports/string_check.txt build/reports/bank_check.txt build/reports/mismatch_check.txt \
            build/reports/ring_nets.txt build/reports/psrr_check.txt build/reports/node_check.txt \
            build/reports/route_crossings.txt

SOURCES  := $(wildcard sunweave/*.py sunweave/primitives/*.py)

.PHONY: all layouts netlists benches reports test unit signoff update-netlists clean $(REPORTS)
.DELETE_ON_ERROR:

all: layouts netlists benches

layouts: $(LAYOUTS)
netlists: $(NETLISTS)
benches: $(BENCHES)

# --------------------------------------------------------------------------
# Layouts and netlists
# --------------------------------------------------------------------------

# The kit's PCell library writes a preprocessed module to one fixed name in
# the temporary folder and deletes it after import, so two klayout runs that
# load SG13_dev at once can fail with FileNotFoundError. Each run therefore
# gets its own TMPDIR under build/tmp.
build/gds/%.gds: cells/%/layout.py cells/%/demo.toml $(SOURCES)
	@mkdir -p $(@D) build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -zz -rd kit=$(KIT) -rd demo=cells/$*/demo.toml -rd output=$@ \
	  -r cells/$*/layout.py

build/netlists/%.spice: cells/%/netlist.py cells/%/demo.toml $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/$*/netlist.py cells/$*/demo.toml $@

# The single-group bank is a second demo of cap_bank, so its rules name
# its parameters in cells/cap_bank instead of following the pattern.
build/gds/cap_bank_3p.gds: cells/cap_bank/layout.py cells/cap_bank/bank_3p.toml $(SOURCES)
	@mkdir -p $(@D) build/tmp/cap_bank_3p
	TMPDIR=$(CURDIR)/build/tmp/cap_bank_3p $(KLAYOUT) -zz -rd kit=$(KIT) -rd demo=cells/cap_bank/bank_3p.toml \
	  -rd output=$@ -r cells/cap_bank/layout.py

build/netlists/cap_bank_3p.spice: cells/cap_bank/netlist.py cells/cap_bank/bank_3p.toml $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/cap_bank/netlist.py cells/cap_bank/bank_3p.toml $@

# The balun tail is a second demo of emitter_array in the same way.
build/gds/emitter_tail.gds: cells/emitter_array/layout.py cells/emitter_array/tail.toml $(SOURCES)
	@mkdir -p $(@D) build/tmp/emitter_tail
	TMPDIR=$(CURDIR)/build/tmp/emitter_tail $(KLAYOUT) -zz -rd kit=$(KIT) -rd demo=cells/emitter_array/tail.toml \
	  -rd output=$@ -r cells/emitter_array/layout.py

build/netlists/emitter_tail.spice: cells/emitter_array/netlist.py cells/emitter_array/tail.toml $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/emitter_array/netlist.py cells/emitter_array/tail.toml $@

# The pmos group is a second demo of device_group in the same way.
build/gds/device_group_pmos.gds: cells/device_group/layout.py cells/device_group/pmos.toml $(SOURCES)
	@mkdir -p $(@D) build/tmp/device_group_pmos
	TMPDIR=$(CURDIR)/build/tmp/device_group_pmos $(KLAYOUT) -zz -rd kit=$(KIT) -rd demo=cells/device_group/pmos.toml \
	  -rd output=$@ -r cells/device_group/layout.py

build/netlists/device_group_pmos.spice: cells/device_group/netlist.py cells/device_group/pmos.toml $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/device_group/netlist.py cells/device_group/pmos.toml $@

# The balun's pair and bias mirror are two more demos of diff_pair and
# cascode_mirror.
build/gds/balun_pair.gds: cells/diff_pair/layout.py cells/diff_pair/balun_pair.toml $(SOURCES)
	@mkdir -p $(@D) build/tmp/balun_pair
	TMPDIR=$(CURDIR)/build/tmp/balun_pair $(KLAYOUT) -zz -rd kit=$(KIT) -rd demo=cells/diff_pair/balun_pair.toml \
	  -rd output=$@ -r cells/diff_pair/layout.py

build/gds/balun_mirror.gds: cells/cascode_mirror/layout.py cells/cascode_mirror/balun_mirror.toml $(SOURCES)
	@mkdir -p $(@D) build/tmp/balun_mirror
	TMPDIR=$(CURDIR)/build/tmp/balun_mirror $(KLAYOUT) -zz -rd kit=$(KIT) \
	  -rd demo=cells/cascode_mirror/balun_mirror.toml -rd output=$@ -r cells/cascode_mirror/layout.py

build/netlists/balun_pair.spice: cells/diff_pair/netlist.py cells/diff_pair/balun_pair.toml $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/diff_pair/netlist.py cells/diff_pair/balun_pair.toml $@

build/netlists/balun_mirror.spice: cells/cascode_mirror/netlist.py cells/cascode_mirror/balun_mirror.toml $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/cascode_mirror/netlist.py cells/cascode_mirror/balun_mirror.toml $@

# The guard ring primitive has two demo cells and no demo.toml, so each
# ring is drawn and typed from its own table in cells/guard_ring.
$(RINGS:%=build/gds/%.gds): build/gds/%.gds: cells/guard_ring/layout.py cells/guard_ring/%.toml $(SOURCES)
	@mkdir -p $(@D) build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -zz -rd kit=$(KIT) -rd demo=cells/guard_ring/$*.toml -rd output=$@ \
	  -r cells/guard_ring/layout.py

$(RINGS:%=build/netlists/%.spice): build/netlists/%.spice: cells/guard_ring/netlist.py cells/guard_ring/%.toml $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/guard_ring/netlist.py cells/guard_ring/$*.toml $@

# --------------------------------------------------------------------------
# Balun netlist
# --------------------------------------------------------------------------

# top_is_subckt makes xschem write the schematic as .subckt balun, in the
# port order of balun/balun.sym. xschem also writes the absolute paths of the
# schematic and its symbols as comments, so the rule drops those lines and
# refuses a netlist that still holds the clone's path.
build/netlists/balun.spice: balun/balun.sch balun/balun.sym xschemrc $(wildcard cells/*/*.sym)
	@mkdir -p $(@D) "$$HOME/.xschem"
	rm -f $@ $@.partial $@.xschem.partial
	$(XSCHEM) --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -n -s -q -x -o $(@D) \
	  -N $(@F).xschem.partial $< \
	  && grep -q '^\.subckt balun RFIN OUTP OUTN IBIAS VDD VSS$$' $@.xschem.partial \
	  && grep -q '^\.ends$$' $@.xschem.partial && ! grep -q 'IS MISSING' $@.xschem.partial \
	  && { printf '* balun.spice\n* Generated by xschem from balun/balun.sch.\n'; \
	       grep -v '^\*\* s[cy][hm]_path: ' $@.xschem.partial; } > $@.partial \
	  && ! grep -qF '$(CURDIR)' $@.partial \
	  && rm $@.xschem.partial && mv $@.partial $@ || { rm -f $@.partial $@.xschem.partial; exit 1; }

update-netlists: $(NETLISTS)
	for cell in $(CELLS); do cp build/netlists/$$cell.spice cells/$$cell/$$cell.spice; done
	cp build/netlists/cap_bank_3p.spice cells/cap_bank/cap_bank_3p.spice
	cp build/netlists/emitter_tail.spice cells/emitter_array/emitter_tail.spice
	cp build/netlists/device_group_pmos.spice cells/device_group/device_group_pmos.spice
	cp build/netlists/balun_pair.spice cells/diff_pair/balun_pair.spice
	cp build/netlists/balun_mirror.spice cells/cascode_mirror/balun_mirror.spice
	cp build/netlists/balun.spice balun/balun.spice
	for ring in $(RINGS); do cp build/netlists/$$ring.spice cells/guard_ring/$$ring.spice; done

# --------------------------------------------------------------------------
# Balun layout and floorplan
# --------------------------------------------------------------------------

# The balun draws every cell from the primitives, the committed schematic
# and the tables of its pair, mirror and tail.
BALUN_TABLES := balun/layout.toml balun/balun.spice cells/diff_pair/balun_pair.toml \
                cells/cascode_mirror/balun_mirror.toml cells/emitter_array/tail.toml

build/gds/balun.gds: balun/layout.py $(BALUN_TABLES) $(SOURCES)
	@mkdir -p $(@D) build/tmp/balun
	TMPDIR=$(CURDIR)/build/tmp/balun $(KLAYOUT) -zz -rd kit=$(KIT) -rd demo=balun/layout.toml -rd output=$@ \
	  -r balun/layout.py

# One run draws the picture and the table, so the rule has grouped targets.
build/reports/floorplan.svg build/reports/placement.md &: build/gds/balun.gds balun/floorplan.py $(SOURCES) \
                                                        sunweave/checks/figures.py
	@mkdir -p $(@D)
	$(PYTHON) balun/floorplan.py $< --svg build/reports/floorplan.svg --table build/reports/placement.md

# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

# xschem exits 0 with only an 'IS MISSING' comment for a missing symbol, so
# the deck is checked before it replaces the target.
build/benches/%.spice: benches/%.sch xschemrc $(wildcard cells/*/*.sym) $(wildcard balun/*.sym)
	@mkdir -p $(@D) "$$HOME/.xschem"
	rm -f $@ $@.partial
	$(XSCHEM) --rcfile xschemrc --tcl 'set undo_type memory' -n -s -q -x -o $(@D) -N $(@F).partial $< \
	  && grep -q '^\.end$$' $@.partial && ! grep -q 'IS MISSING' $@.partial \
	  && mv $@.partial $@ || { rm -f $@.partial; exit 1; }

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: unit signoff reports

reports: $(REPORTS)

# Each test file runs whole on one worker, so that a group of layout cases
# that one klayout run builds is built once.
unit:
	$(PYTHON) -m pytest -q -n $(WORKERS) --dist loadfile tests

signoff: all
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/balun.toml

# The hand check reads the figures of the last sign-off run.
build/reports/pair_offset.txt:
	@mkdir -p $(@D)
	$(PYTHON) -m sunweave.checks.pair build/signoff/primitives/report.json cells/diff_pair/demo.toml \
	  --models $(PDK_ROOT)/$(KIT)/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib > $@.partial \
	  && mv $@.partial $@ && cat $@ || { cat $@.partial; rm -f $@.partial; exit 1; }

# The mirror hand check reads the bench logs of the last sign-off run.
MIRROR_LOGS := $(foreach corner,tt slow fast,build/signoff/primitives/spec/mirror/$(corner)/run.log)
build/reports/mirror_check.txt:
	@mkdir -p $(@D)
	$(PYTHON) -m sunweave.checks.mirror $(MIRROR_LOGS) > $@.partial \
	  && mv $@.partial $@ && cat $@ || { cat $@.partial; rm -f $@.partial; exit 1; }

# The emitter check reads the run logs of the last sign-off run.
build/reports/emitter_check.txt:
	@mkdir -p $(@D)
	$(PYTHON) -m sunweave.checks.emitters build/signoff/primitives/spec cells/emitter_array/demo.toml \
	  --models $(PDK_ROOT)/$(KIT)/libs.tech/ngspice/models/sg13g2_hbt_mod.lib > $@.partial \
	  && mv $@.partial $@ && cat $@ || { cat $@.partial; rm -f $@.partial; exit 1; }

# The string check reads the run logs and the report of the last sign-off run.
build/reports/string_check.txt:
	@mkdir -p $(@D)
	$(PYTHON) -m sunweave.checks.string build/signoff/primitives/spec build/signoff/primitives/report.json \
	  cells/resistor_string/demo.toml --limits signoff/primitives.limits.toml --kit $(PDK_ROOT)/$(KIT) > $@.partial \
	  && mv $@.partial $@ && cat $@ || { cat $@.partial; rm -f $@.partial; exit 1; }

# The bank check reads the run logs and the matching sigma of the last
# sign-off run, and the kit's capacitor models.
build/reports/bank_check.txt:
	@mkdir -p $(@D)
	$(PYTHON) -m sunweave.checks.bank build/signoff/primitives/spec cells/cap_bank/demo.toml \
	  --models $(PDK_ROOT)/$(KIT)/libs.tech/ngspice/models --report build/signoff/primitives/report.json > $@.partial \
	  && mv $@.partial $@ && cat $@ || { cat $@.partial; rm -f $@.partial; exit 1; }

# The mismatch check reads the matching sigmas and the typical bench logs
# of the last sign-off run, and the kit's mismatch models.
build/reports/mismatch_check.txt:
	@mkdir -p $(@D)
	$(PYTHON) -m sunweave.checks.mismatch build/signoff/primitives/spec build/signoff/primitives/report.json \
	  cells/cascode_mirror/demo.toml cells/emitter_array/demo.toml \
	  --models $(PDK_ROOT)/$(KIT)/libs.tech/ngspice/models > $@.partial \
	  && mv $@.partial $@ && cat $@ || { cat $@.partial; rm -f $@.partial; exit 1; }

# signoff's LVS refuses a cell with no device, so this check of the ring
# nets stands in for it on the guard ring demos. It reads the layouts, the
# committed netlists and Magic's netlists of the last sign-off run.
build/reports/ring_nets.txt:
	@mkdir -p $(@D)
	$(PYTHON) -m sunweave.checks.ring_nets --kit $(KIT) $(foreach ring,$(RINGS),--cell build/gds/$(ring).gds \
	  cells/guard_ring/$(ring).spice build/signoff/primitives/netlists/$(ring).spice) > $@.partial \
	  && mv $@.partial $@ && cat $@ || { cat $@.partial; rm -f $@.partial; exit 1; }

# The psrr hand check models the M2 sink path of the schematic with the
# kit's typical R and C, and the sign-off run simulates the extracted
# netlist, whose wiring adds paths that the model leaves out. The check
# therefore reads a run of the psrr bench at tt on the schematic.
PSRR_SCHEMATIC := build/reports/psrr_schematic

build/reports/psrr_check.txt:
	@mkdir -p $(@D)
	rm -rf $(PSRR_SCHEMATIC)
	$(SIGNOFF) sim signoff/balun.toml psrr --corner tt --schematic --samples 0 --out $(PSRR_SCHEMATIC) > /dev/null
	$(PYTHON) -m sunweave.checks.psrr_path $(PSRR_SCHEMATIC)/spec/psrr/tt balun/balun.spice \
	  cells/diff_pair/balun_pair.spice --kit $(PDK_ROOT)/$(KIT) > $@.partial \
	  && mv $@.partial $@ && cat $@ || { cat $@.partial; rm -f $@.partial; exit 1; }

# The node check reads the balun's extracted netlist and area of the last
# sign-off run, the budget file and the committed schematic.
build/reports/node_check.txt:
	@mkdir -p $(@D)
	$(PYTHON) -m sunweave.checks.nodes build/signoff/balun/netlists/balun.spice --budgets balun/budgets.toml \
	  --schematic balun/balun.spice --report build/signoff/balun/report.json > $@.partial \
	  && mv $@.partial $@ && cat $@ || { cat $@.partial; rm -f $@.partial; exit 1; }

# The crossing count reads the balun's GDS as built.
build/reports/route_crossings.txt: build/gds/balun.gds
	@mkdir -p $(@D)
	$(PYTHON) -m sunweave.checks.route_crossings build/gds/balun.gds > $@.partial \
	  && mv $@.partial $@ && cat $@ || { cat $@.partial; rm -f $@.partial; exit 1; }

clean:
	rm -rf build
