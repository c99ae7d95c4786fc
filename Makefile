SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM := xschem --rcfile cells/xschemrc -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all netlists layout extract cosim venv monitor test datasheet clean

all: netlists cosim

VENV := build/venv

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

venv: $(VENV)/bin/python

test: venv
	$(VENV)/bin/python -m pytest -q tests

# the benches' post scripts run the first python3 on PATH
monitor: all extract venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/hokdroop.toml monitor --corner tt

# results tables and plots from a finished run, for example
# make datasheet RUN=build/signoff RUN_NAME="clean-clone run of .ci/run at commit 1234567"
RUN ?= build/signoff
datasheet: venv
	$(if $(RUN_NAME),,$(error RUN_NAME must name the run))
	$(VENV)/bin/python scripts/datasheet_tables.py $(RUN) --run-name "$(RUN_NAME)" \
		--config signoff/hokdroop.toml --config signoff/cmp_array.toml --rst doc/rows.rst --readme README.md
	PYTHONPATH=. $(VENV)/bin/python scripts/plots.py $(RUN)/hokdroop --run-name "$(RUN_NAME)"

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/gds/cmp_array.gds

build/gds/cmp_array.gds: layout/cmp_array.tcl scripts/cmp_array_sizes.txt
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) layout/cmp_array.tcl < /dev/null > build/gds/cmp_array.log 2>&1 || { cat build/gds/cmp_array.log; exit 1; }
	@test -s $@

# Magic's netlist of the array with each device's parallel fingers merged, which the configurations
# simulate in place of one device a finger
extract: build/merged/cmp_array.spice

build/merged/cmp_array.spice: build/gds/cmp_array.gds build/xschem/cmp_array.spice scripts/merge_fingers.py
	@rm -f $@ build/extracted/cmp_array.spice
	signoff extract -D merged= signoff/cmp_array.toml cmp_array --out build/extract
	python3 scripts/merge_fingers.py build/extracted/cmp_array.spice -o $@

clean:
	rm -rf build

-include $(wildcard mk/*.mk)

# the specification's crossings, once and outside CI: each block's shortest bench
CROSSINGS := ss_cold_low,ff_hot_low,ss_passives_low,ff_passives_high,ss_hot_low,ff_cold_high

.PHONY: crossings
crossings: all venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim crossings/crossings.toml thresholds regulator divider \
		--corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings
