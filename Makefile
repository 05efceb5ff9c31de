SHELL := /bin/bash

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/diaring.toml
CORNER ?= tt
BENCH ?= run

.PHONY: test pytest gds layout layout-figure signoff tuning sweep flow sim clean

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# only a last line of SIGNOFF PASS is signed off; OPEN lists what signoff/pending holds
signoff:
	@mkdir -p build
	@echo "pending items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d; s/^/  /'
	set -o pipefail; signoff run signoff/ring_core.toml 2>&1 | tee build/signoff_ring_core.log
	set -o pipefail; signoff run signoff/vtoi.toml 2>&1 | tee build/signoff_vtoi.log
	set -o pipefail; signoff run signoff/tune_mux.toml 2>&1 | tee build/signoff_tune_mux.log
	set -o pipefail; signoff run signoff/diaring.toml 2>&1 | tee build/signoff.log

# draws the model's curves of the last make sweep over the transistor points
tuning:
	signoff sim $(CONFIG) sweep --corner tt --out build/tuning
	$(PYTHON) -m measure.plot tuning build/tuning doc/figures/tuning_tt.png build/sweep/sweep_tt.csv

# Magic's extraction has one device per finger; the benches simulate it with parallel fingers merged
layout: gds
	signoff extract layout/extract.toml ring_core
	$(PYTHON) layout/merge_fingers.py build/extracted/ring_core.spice build/layout/ring_core_merged.spice
	signoff extract signoff/vtoi.toml vtoi
	$(PYTHON) layout/merge_fingers.py build/extracted/vtoi.spice build/layout/vtoi_merged.spice

gds:
	$(LAYOUT_PYTHON) layout/ring_core.py --gds build/layout/ring_core.gds --png ""
	$(LAYOUT_PYTHON) layout/vtoi.py --gds build/layout/vtoi.gds --png ""
	$(LAYOUT_PYTHON) layout/tune_mux.py --gds build/layout/tune_mux.gds --png ""

layout-figure:
	$(LAYOUT_PYTHON) layout/ring_core.py --gds build/layout/ring_core.gds --png doc/figures/ring_core.png
	$(LAYOUT_PYTHON) layout/vtoi.py --gds build/layout/vtoi.gds --png doc/figures/vtoi.png
	$(LAYOUT_PYTHON) layout/tune_mux.py --gds build/layout/tune_mux.gds --png doc/figures/tune_mux.png

# the model fitted at tt, 101 points per band through it, and the committed typical table
sweep:
	$(PYTHON) -m model.sweep

flow:
	bash flow/run.sh build/flow

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim_$(BENCH)_$(CORNER)

clean:
	rm -rf build
