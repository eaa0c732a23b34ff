PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS = build/layout/delay_cell.gds build/layout/delay_line.gds
CELLS = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
CONFIG = signoff/rivulet_quad.toml
JOBS ?= 2

.PHONY: all deps netlist layout extraction layout-png lock lock-full lock-125 rate-125 behavioural doubled-reference reference-gap pump line-bias-ac line-balance iq-search iq-nodesets parameters logic reset flow crossings plots unit test clean

all: lock

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/netlist -N $*.spice $<
	@test -s $@

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/delay_line.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/delay_line.tcl < /dev/null

# Magic extracts every finger as a device, which doubles the benches' time, so parallel fingers are merged.
extraction: layout netlist
	@mkdir -p build/extracted
	signoff extract -D line_netlist= -D cell_netlist= signoff/delay_line.toml delay_line delay_cell
	$(PYTHON) -m rivulet.merge_fingers build/extracted/delay_line.spice build/extracted/delay_line_merged.spice
	$(PYTHON) -m rivulet.merge_fingers build/extracted/delay_cell.spice build/extracted/delay_cell_merged.spice

layout-png: layout
	klayout -zz -r layout/delay_line_png.py

lock: deps extraction
	$(PYTHON) -m rivulet.loop --corner tt --folder build/lock --plot build/lock/lock_transient.png

lock-full: deps extraction
	$(PYTHON) -m rivulet.loop --mode full --corner tt --folder build/lock_full --plot build/lock_full/lock_transient.png

lock-125: deps extraction
	$(PYTHON) -m rivulet.loop --mode full --corner tt --rate 125 --folder build/lock_125 --plot build/lock_125/lock_transient.png

# the table is printed even when a row fails, and the run's own status is kept
rate-125: deps extraction
	signoff sim $(CONFIG) iq offset loop -D rate=125 --corner tt,slow,fast -j $(JOBS) --out build/rate_125; \
	status=$$?; cat build/rate_125/spec/table.md; exit $$status

behavioural: deps extraction
	$(PYTHON) -m rivulet.loop --mode behavioural --corner tt --folder build/behavioural --plot build/behavioural/lock_transient.png

doubled-reference: deps extraction
	$(PYTHON) -m rivulet.loop --mode doubled --corner tt --rate 300 --folder build/doubled_reference

reference-gap: deps extraction
	$(PYTHON) -m rivulet.loop --mode gap --corner slow --folder build/reference_gap_slow
	$(PYTHON) -m rivulet.loop --mode gap --corner fast --folder build/reference_gap_fast

pump: deps extraction
	signoff sim $(CONFIG) pump --corner tt

parameters: deps extraction
	@for corner in tt slow fast; do \
		$(PYTHON) -m rivulet.blocks --corner $$corner --output model/$$corner.json --folder build/parameters/$$corner || exit 1; \
	done

logic: deps
	signoff sim $(CONFIG) logic --corner tt

reset: deps
	signoff sim $(CONFIG) reset --corner tt

flow:
	$(PYTHON) -m rivulet.flow

line-bias-ac: deps extraction
	for corner in tt slow fast; do signoff sim $(CONFIG) line_bias_ac --corner $$corner || exit 1; done

# the line at balance codes 0, 32 and 63 and the band coverage at both ends, outside CI
line-balance: deps extraction
	for corner in tt slow fast; do $(PYTHON) -m rivulet.line_balance --corner $$corner --folder build/line_balance || exit 1; done

iq-search: deps extraction
	$(PYTHON) -m rivulet.iq_search --corner tt --folder build/iq_search

iq-nodesets: deps extraction
	@for corner in tt slow fast; do \
		$(PYTHON) -m rivulet.iq_nodesets --corner $$corner --output benches/iq_nodesets/$$corner.spice --folder build/iq_nodesets/$$corner || exit 1; \
	done

crossings: deps extraction
	$(PYTHON) -m rivulet.crossings --folder build/crossings

plots: deps extraction
	$(PYTHON) -m rivulet.plots --folder build/plots

unit: deps extraction
	$(PYTHON) -m pytest -q tests

test: unit
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/delay_line.toml
	signoff run $(CONFIG)

clean:
	rm -rf build spec
