SHELL := /bin/bash

PYTHON ?= python3
CONFIG := signoff/diaring.toml
CORNER ?= tt
BENCH ?= run

.PHONY: test pytest signoff tuning sim clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# only a last line of SIGNOFF PASS is signed off; OPEN lists what signoff/pending holds
signoff:
	@mkdir -p build
	@echo "pending items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d; s/^/  /'
	set -o pipefail; signoff run signoff/diaring.toml 2>&1 | tee build/signoff.log

tuning:
	signoff sim $(CONFIG) sweep --corner tt --out build/tuning
	$(PYTHON) -m measure.plot tuning build/tuning doc/figures/tuning_tt.png

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim_$(BENCH)_$(CORNER)

clean:
	rm -rf build
