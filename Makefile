# realift: benches, tests and sign-off
PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
CORNER ?= tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test signoff steady startup idle trim stage core-fast sense pump por ctrl-block plots

all: test signoff

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

venv: $(VENV)/done

test: venv
	python3 -m pytest -q

signoff: venv
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# BENCHES AT ONE CORNER (make steady CORNER=ss_cold)
steady startup idle stage: venv
	signoff sim signoff/realift.toml $@ --corner $(CORNER)

# SAMPLES=5 adds the mismatch samples of the sign-off run
SAMPLES ?= 0
trim: venv
	signoff sim signoff/realift.toml trim --corner $(CORNER) --samples $(SAMPLES)

core-fast: venv
	signoff sim signoff/realift.toml core_fast --corner $(CORNER)

# BLOCK BENCHES, plain ngspice at tt
sense pump por:
	cd benches/blocks && ngspice -b $@.sp

ctrl-block:
	cd benches/blocks && ngspice -b ctrl.sp

plots: venv
	$(VENV)/bin/pip install --no-cache-dir --quiet matplotlib
	python3 doc/plots.py
