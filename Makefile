# ============================================================================
# Makefile   set-up, simulation, tests and sign-off
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG  := signoff/lasquen.toml
CONFIGS := $(CONFIG) signoff/lasquen_bank.toml
SIMDIR  := build/signoff/lasquen.sim.startup_tx/spec/startup_tx/tt

.PHONY: setup sim test unit layout layout-plot signoff results clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Oscillator from the enable edge at typical
# ----------------------------------------------------------------------------
sim: setup
	signoff sim $(CONFIG) startup_tx --corner tt
	$(PYTHON) -m lasquen.plot startup $(SIMDIR)/startup.txt doc/plots/startup_tx_tt.png \
	    --title "startup_tx, tt, 1.80 V, 27 C, schematic"

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Every GDS is rebuilt from its script, so sign-off never judges a stale one.
layout:
	python3 layout/lasquen_bank.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/lasquen_bank.gds doc/plots/lasquen_bank.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q

signoff: setup layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the worst figure of every row at every corner, from the last sign-off run
results: setup
	$(PYTHON) -m lasquen.results build/signoff/lasquen/spec/values.csv $(CONFIG)

clean:
	rm -rf build
