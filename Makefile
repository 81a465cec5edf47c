# ============================================================================
# Makefile   set-up, simulation, tests and sign-off
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG         := signoff/lasquen.toml
SIMDIR         := build/signoff/lasquen.sim.startup_tx/spec/startup_tx/tt_vdd_1.8
SIGNOFF_VALUES := build/signoff/lasquen/spec/values.csv
TYPICAL_DIR    := build/typical
TYPICAL_VALUES := $(TYPICAL_DIR)/values.csv

.PHONY: setup sim test unit signoff results typical clean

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

# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------
results: setup
	$(PYTHON) -m lasquen.results table $(SIGNOFF_VALUES) $(CONFIG) \
	    $(if $(wildcard $(TYPICAL_VALUES)),--typical $(TYPICAL_VALUES))

# Benches of the rows with an at list on vdd, at tt and 1.80 V alone. signoff
# sim exits 1 when a row is missed at that point, which is a figure for the
# table and not a failed run, so its status is not used. A bench that leaves
# no values.csv stops the gather. --samples 0 leaves out the mismatch
# samples, which the typical column does not use.
typical: setup
	rm -rf $(TYPICAL_DIR)
	mkdir -p $(TYPICAL_DIR)
	@benches="$$($(PYTHON) -m lasquen.results typical-benches $(CONFIG))" || exit 1; \
	for bench in $$benches; do \
	    echo "typical: $$bench"; \
	    rm -rf build/signoff/lasquen.sim.$$bench; \
	    signoff sim $(CONFIG) $$bench --corner tt --at vdd=1.8 --samples 0 -j 1 \
	        > $(TYPICAL_DIR)/$$bench.log 2>&1; \
	    grep '^row ' $(TYPICAL_DIR)/$$bench.log; \
	done; \
	$(PYTHON) -m lasquen.results gather $(TYPICAL_VALUES) \
	    $$(for bench in $$benches; do echo build/signoff/lasquen.sim.$$bench/spec/values.csv; done)

clean:
	rm -rf build
