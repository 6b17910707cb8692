# ---------------------------------------------------------------------------
# Makefile               finosc sweeps, benches, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/finosc.toml
BENCH   ?= osc
CORNER  ?= tt

.PHONY: setup main test pytest signoff bench tables cases plots crossings mismatch lock clean

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

setup:
	bash .ci/install

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------

main: setup
	signoff sim $(CONFIG) osc --corner tt --samples 0

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Design work
# ---------------------------------------------------------------------------

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

tables:
	$(PYTHON) sizing/gmid_sweep.py

cases:
	$(PYTHON) tests/cases/make_cases.py

plots:
	$(PYTHON) doc/plots/make_plots.py

# Long runs outside CI, each records its table in doc/
crossings:
	$(PYTHON) -m sweeps.crossings

mismatch:
	$(PYTHON) -m sweeps.mismatch

lock:
	signoff lock

clean:
	rm -rf build
