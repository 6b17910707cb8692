# ---------------------------------------------------------------------------
# Makefile               finosc sweeps, benches, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/finosc.toml
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= osc
CORNER  ?= tt

.PHONY: setup main test pytest layout signoff bench tables cases plots crossings mismatch triodeshare lock clean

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

# The configurations run side by side, because the whole circuit's serial
# trim chains leave most cores idle. Each one's report is printed whole once
# all are done, and any failure fails the target.
signoff: layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# Magic lists every finger apart, so the whole-circuit benches simulate its
# netlists with parallel fingers folded into m=N mult=N. Each block is
# extracted through its own configuration, which names no folded netlist.
DRAWN := finosc_gm1 finosc_gm2 finosc_buf

layout:
	$(PYTHON) layout/finosc_layout.py
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) layout/merge_parallel.py $(DRAWN:%=build/extracted/%.spice)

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
	PYTHONPATH=. $(PYTHON) doc/plots/make_plots.py
	$$PYTHON_EXE layout/plot_layout.py

# Long runs outside CI, each records its table in doc/
crossings:
	$(PYTHON) -m sweeps.crossings

mismatch:
	$(PYTHON) -m sweeps.mismatch

# The triode's share of the low range's harmonics, printed as a table
triodeshare:
	signoff sim sweeps/triodeshare.toml triodeshare --corner $(CORNER) --samples 0

lock:
	signoff lock

clean:
	rm -rf build
