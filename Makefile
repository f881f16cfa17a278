# hodemir build and test

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
KIT := sky130
CELLS := input_pair load_mirror
CONFIGS := signoff/opamp_sky130.toml

.PHONY: all layout netlist check-rings test lock clean

all: layout netlist

# Python environment, with only what the package and its tests import
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $(STAMP)

layout: $(STAMP)
	$(PY) -m hodemir layout --kit $(KIT)

netlist: $(STAMP)
	$(PY) -m hodemir netlist --kit $(KIT)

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
