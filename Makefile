# hodemir build and test

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
KIT := sky130
KITS := sky130 sg13g2
CELLS := input_pair load_mirror filter_resistor nulling_resistor pmos_mirror second_stage emi_opamp
CONFIGS := signoff/opamp_sky130.toml signoff/opamp_sg13g2.toml

LIMITS := signoff/opamp_$(KIT).limits.toml
TABLES := build/lut/$(KIT)/tt.npz
SIZING := build/$(KIT)/sizing.json
REPORT := build/$(KIT)/sizing_$(KIT).md
SCHEMATICS := build/$(KIT)/xschem/emi_opamp.sch
NETLISTS := build/$(KIT)/netlist/emi_opamp.spice

.PHONY: all tables sizing sg13g2 schematic netlist rewrite-schematics layout lef report views check-rings test lock clean

all: sizing layout lef netlist report sg13g2

# Python environment, with only what the package and its tests import
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $(STAMP)

# Lookup tables of both kits, one ngspice process a corner
tables: $(foreach kit,$(KITS),build/lut/$(kit)/tt.npz)
build/lut/%/tt.npz: $(STAMP) signoff/opamp_%.limits.toml hodemir/lut.py hodemir/corners.py hodemir/kits/__init__.py hodemir/kits/%.py
	$(PY) -m hodemir lut --kit $*

# Sizing of the amplifier and its reference, with the simulation round of
# its schematic, and the report. Step 9 runs no EMI bench here, because
# sign-off measures the same rows and the 100 MHz figures of the sizing come
# from the immunity file, which 'hodemir immunity' writes outside CI.
sizing: $(SIZING)
$(SIZING): $(TABLES) designs/opamp_$(KIT).toml $(wildcard designs/immunity_$(KIT).json) $(wildcard hodemir/sizing/*.py) hodemir/schematic.py hodemir/benches.py hodemir/tail.py $(wildcard hodemir/layout/*.py) $(wildcard benches/*.sp)
	$(PY) -m hodemir size --kit $(KIT) --report $(REPORT) --without-emi

# xschem schematics, and the netlists that xschem writes from them
schematic: $(SCHEMATICS)
$(SCHEMATICS): $(SIZING) hodemir/schematic.py
	$(PY) -m hodemir schematic --kit $(KIT)

netlist: $(NETLISTS)
$(NETLISTS): $(SCHEMATICS)
	$(PY) -m hodemir netlist --kit $(KIT)

# The SG13G2 amplifier, sized and netlisted at schematic level until its layout
# exists
sg13g2:
	$(MAKE) KIT=sg13g2 sizing netlist

# Schematics and netlists written again from the present sizing, so that a
# fault's patch of the writer always reaches them
rewrite-schematics: $(STAMP)
	$(PY) -m hodemir schematic --kit $(KIT)
	$(PY) -m hodemir netlist --kit $(KIT)

# Layouts are redrawn from the present sizing on every call, so that a fault's
# patch always reaches them and never starts a new sizing
layout: $(STAMP)
	$(PY) -m hodemir layout --kit $(KIT)

# LEF abstracts of the drawn cells
lef: layout
	$(PY) -m hodemir lef --kit $(KIT)

# The input pair extracted by sign-off's extraction, and the sizing report
# written again with its tail capacitance
report: layout
	$(PY) -m hodemir extract --kit $(KIT)
	$(PY) -m hodemir report --kit $(KIT) --out $(REPORT)

# Copy the generated views that are committed
views: $(SCHEMATICS) lef report sg13g2
	mkdir -p xschem/$(KIT) xschem/sg13g2 lef/$(KIT) doc
	cp build/$(KIT)/xschem/*.sch build/$(KIT)/xschem/*.sym xschem/$(KIT)/
	cp build/$(KIT)/lef/*.lef lef/$(KIT)/
	cp $(REPORT) doc/sizing_$(KIT).md
	cp build/sg13g2/xschem/*.sch build/sg13g2/xschem/*.sym xschem/sg13g2/
	cp build/sg13g2/sizing_sg13g2.md doc/sizing_sg13g2.md

check-rings: $(STAMP)
	set -e; for cell in $(CELLS); do $(PY) -m hodemir check-rings --kit $(KIT) --cell $$cell build/$(KIT)/gds/$$cell.gds; done

# Tests, then every sign-off configuration as CI runs it
test: all
	$(PY) -m pytest -v
	set -e; for config in $(CONFIGS); do signoff run $$config; done

# Copy the locked limits beside the configurations (never run in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
