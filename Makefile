# ============================================================================
# Makefile   set-up, simulation, tests and sign-off
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG         := signoff/lasquen.toml
CONFIGS        := $(CONFIG) signoff/lasquen_bank.toml signoff/lasquen_gm.toml
SIMDIR         := build/signoff/lasquen.sim.startup_tx/spec/startup_tx/tt_vdd_1.8
SIGNOFF_VALUES := build/signoff/lasquen/spec/values.csv
TYPICAL_DIR    := build/typical
TYPICAL_VALUES := $(TYPICAL_DIR)/spec/values.csv

.PHONY: setup sim test unit layout extracted layout-plot model rtl flow signoff results plots typical mismatch codes clean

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
sim: setup extracted
	signoff sim $(CONFIG) startup_tx --corner tt --at vdd=1.8 -j 1
	$(PYTHON) -m lasquen.plot startup $(SIMDIR)/startup.txt build/startup_tx_tt.png \
	    --title "startup_tx, tt, 1.80 V, 27 C, transconductor and bank extracted"

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Every GDS is rebuilt from its script, so sign-off never judges a stale one.
layout:
	python3 layout/lasquen_bank.py
	python3 layout/lasquen_gm.py

# The oscillator's benches simulate Magic's extraction with each device's
# fingers written as one device with m, which gives the same figures and
# runs about six times faster than one model per finger.
extracted: setup layout
	for cell in lasquen_bank lasquen_gm; do PYTHON=$(PYTHON) bash layout/extract.sh $$cell || exit 1; done

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/lasquen_bank.gds doc/plots/lasquen_bank.png
	$(PYTHON_EXE) layout/plot_layout.py build/gds/lasquen_gm.gds doc/plots/lasquen_gm.png

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------
model:
	@mkdir -p build/model
	openvaf model/lasquen_osc.va -o build/model/lasquen_osc.osdi

# ----------------------------------------------------------------------------
# Control logic
# ----------------------------------------------------------------------------
# The logic bench compiles its testbenches again on every run, so a planted
# fault in a copy is always simulated. This target builds them ahead of
# sign-off, with the d_cosim image that startup_ctrl runs.
RTL := build/rtl

rtl: setup
	$(PYTHON) benches/logic.py build
	iverilog -g2012 -Wall -c rtl/lasquen_ctrl_cosim.f -s lasquen_ctrl_cosim \
	    -o $(RTL)/lasquen_ctrl_cosim.vvp

flow: setup
	$(PYTHON) flow/run.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q

signoff: setup extracted model rtl
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------
results: setup
	$(PYTHON) -m lasquen.results table $(SIGNOFF_VALUES) $(CONFIG) \
	    $(if $(wildcard $(TYPICAL_VALUES)),--typical $(TYPICAL_VALUES))

# Benches of the rows with an at list on vdd, at tt and 1.80 V alone. signoff
# sim exits 1 when a row is missed at that point, which is a figure for the
# table and not a failed run, so only a missing values.csv stops the target.
# --samples 0 leaves out the mismatch samples, which the typical column does
# not use.
typical: setup extracted
	@benches="$$($(PYTHON) -m lasquen.results typical-benches $(CONFIG))" || exit 1; \
	signoff sim $(CONFIG) $$benches --corner tt --at vdd=1.8 --samples 0 -j 1 \
	    --out $(TYPICAL_DIR) | tee build/typical.log
	@test -f $(TYPICAL_VALUES) || { echo "typical: the run left no $(TYPICAL_VALUES)" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
# The plots read a finished run and rebuild nothing, so a layout PNG from
# layout-plot is left as it is. Name the run in LABEL when RUN is not a run
# of the checked-out commit.
RUN   ?= build/signoff/lasquen
LABEL ?= $(shell git rev-parse --short HEAD)
PLOTS := doc/plots

plots: setup
	$(PYTHON) -m lasquen.plot datasheet $(RUN) $(PLOTS) --label "$(LABEL)"

# ----------------------------------------------------------------------------
# Mismatch, 30 samples at tt and slow_cold
# ----------------------------------------------------------------------------
# CI keeps the ten samples of tank_cm_mismatch. This target runs 30 at each
# corner, with the trim bench's DR search in both ranges.
MISMATCH_DIR := build/mismatch

mismatch: setup extracted
	@mkdir -p $(MISMATCH_DIR); status=0; \
	for corner in tt slow_cold; do \
	    signoff sim $(CONFIG) trim --corner $$corner --samples 30 -j 8 \
	        --out $(MISMATCH_DIR)/$$corner > $(MISMATCH_DIR)/$$corner.log 2>&1 || status=1; \
	    tail -n 20 $(MISMATCH_DIR)/$$corner.log; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Operating and DR codes of every corner and supply
# ----------------------------------------------------------------------------
# The opcode bench walks the bank codes at the table's DR, the trim bench
# searches DR at the codes just recorded, and a second opcode run checks the
# code at the new DR. Both searches fail on a stale table, which is what they
# are run to replace, so only the record steps stop the target. Should the
# check find a code moved by the trim, run the target again.
CODES_DIR := build/codes
CODES_SIM := signoff sim $(CONFIG) --samples 0 -j 2

codes: setup extracted
	@mkdir -p $(CODES_DIR)
	$(PYTHON) -m lasquen.codes seed
	-$(CODES_SIM) opcode --out $(CODES_DIR)/opcode > $(CODES_DIR)/opcode.log 2>&1
	$(PYTHON) -m lasquen.codes record opcode $(CODES_DIR)/opcode
	-$(CODES_SIM) trim --out $(CODES_DIR)/trim > $(CODES_DIR)/trim.log 2>&1
	$(PYTHON) -m lasquen.codes record trim $(CODES_DIR)/trim
	-$(CODES_SIM) opcode --out $(CODES_DIR)/check > $(CODES_DIR)/check.log 2>&1
	$(PYTHON) -m lasquen.codes check opcode $(CODES_DIR)/check

clean:
	rm -rf build
