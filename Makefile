# realift: benches, tests and sign-off
PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
CORNER ?= tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test signoff steady startup idle noload trim stage core-fast sense pump por ctrl-block layout

all: test signoff

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

venv: $(VENV)/done

test: venv
	python3 -m pytest -q

signoff: venv layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# BENCHES AT ONE CORNER (make steady CORNER=ss_cold)
steady startup idle noload: venv
	signoff sim signoff/realift.toml $@ --corner $(CORNER)

stage core-fast: venv
	mkdir -p build
	cat signoff/realift.toml signoff/design-benches.inc > build/design.toml
	signoff sim build/design.toml $(subst -,_,$@) --corner $(CORNER)

# the trim bench is too long for the sign-off run; SAMPLES=5 adds the mismatch samples
SAMPLES ?= 0
trim: venv
	mkdir -p build
	cat signoff/realift.toml signoff/trim-bench.inc > build/trim.toml
	signoff sim build/trim.toml trim --corner $(CORNER) --samples $(SAMPLES)

# BLOCK BENCHES, plain ngspice at tt
sense pump por:
	cd benches/blocks && ngspice -b $@.sp

# ctrl_swap.sp reverses the comparator stand-in's answer in the middle of CLK
ctrl-block:
	cd benches/blocks && ngspice -b ctrl.sp && ngspice -b ctrl_swap.sp

# LAYOUT of the core: Magic draws it from the kit's generators into build/layout
PDK_ROOT ?= /opt/pdk
layout:
	mkdir -p build/layout
	python3 layout/lvs_netlist.py build/layout/core_lvs.spice
	cd build/layout && rm -f *.mag *.gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl > magic.log 2>&1 && test -s core.gds
