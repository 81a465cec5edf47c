# ============================================================================
# Makefile   set-up, simulation, tests and sign-off
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG  := signoff/lasquen.toml
SIMDIR  := build/signoff/lasquen.sim.startup_tx/spec/startup_tx/tt_vdd_1.8

.PHONY: setup sim test unit signoff results clean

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
	signoff sim $(CONFIG) startup_tx --corner tt --at vdd=1.8 -j 1
	$(PYTHON) -m lasquen.plot startup $(SIMDIR)/startup.txt doc/plots/startup_tx_tt.png \
	    --title "startup_tx, tt, 1.80 V, 27 C, schematic"

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q

signoff: setup
	signoff run $(CONFIG)

# the worst figure of every row at every corner, from the last sign-off run
results: setup
	$(PYTHON) -m lasquen.results build/signoff/lasquen/spec/values.csv $(CONFIG)

clean:
	rm -rf build
