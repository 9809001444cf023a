# Every target runs from the repository root.
SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
SYSTEM_PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
CONFIGS := signoff/primitives.toml signoff/residue_amp.toml
export TIMEFORMAT := step took %0R s

.PHONY: build views tables sizing checks signoff cace datasheets picture test clean

$(PYTHON): pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test,cace]'
	touch $(PYTHON)

build: $(PYTHON)
	$(PYTHON) -m insetcells.build --out build

# Refresh the committed hand-over views and the amplifier's testbench deck from a fresh build
views: build
	mkdir -p xschem lef
	rm -f xschem/*.sch xschem/*.sym lef/*.lef
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/lef/*.lef lef/
	cp build/benches/residue_amp/testbench.spice benches/residue_amp/

# Regenerate the gm/ID tables, then the amplifier's sizing and parameter set; both are committed
tables: $(PYTHON)
	$(PYTHON) -m insetcells.blocks.residue_amp.gmid --out insetcells/blocks/residue_amp/gmid_tables.csv

sizing: $(PYTHON)
	$(PYTHON) -m insetcells.blocks.residue_amp.sizing

checks: build
	$(PYTHON) -m insetcells.checks.layout build/gds/*.gds

# CACE datasheets at the typical corner, for CI
cace: build
	$(PYTHON) -m insetcells.datasheet --corners typical --out build/datasheets

# CACE datasheets at every sign-off corner, committed under doc/datasheets
datasheets: build
	$(PYTHON) -m insetcells.datasheet --corners all --out doc/datasheets

# Pictures of the amplifier's layout for doc/, one of every layer and one without the capacitor plates over the devices
picture: build
	$(PYTHON) -m insetcells.views.picture build/gds/residue_amp.gds doc/residue_amp.png --max-kb 300
	$(PYTHON) -m insetcells.views.picture build/gds/residue_amp.gds doc/residue_amp_devices.png --max-kb 300 \
		--hide TopMetal1 TopVia1 MIM Vmim Metal5

signoff: build
	status=0; for config in $(CONFIGS); do time signoff run $$config || status=1; done; exit $$status

test: $(PYTHON)
	time $(PYTHON) -m pytest -q tests
	time $(MAKE) checks
	time $(MAKE) cace
	$(MAKE) signoff

clean:
	rm -rf build
