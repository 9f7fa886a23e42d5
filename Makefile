# ------------------------------------------------------------------------------------------
# Makefile   AMPLE-RX build, benches and checks
# ------------------------------------------------------------------------------------------

CORNER ?= tt
BENCH  ?= wake
PYTHON ?= python3

SIGNOFF_CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))

.PHONY: all setup build main bench test signoff check pending plots tables clean

all: build

include mk/logic.mk
include mk/flow.mk
include mk/survey.mk
include mk/corners90.mk
include mk/targets.mk
include mk/layout.mk
include mk/ramp.mk
include mk/model.mk

# ---- Set-up -------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install -q --root-user-action=ignore numpy scipy pytest klayout
	$(PYTHON) -m pip install -q --root-user-action=ignore -e ./python

# ---- Build --------------------------------------------------------------------------------
build: gates cosim layout model

# ---- Whole circuit at typical, and one bench at one corner --------------------------------
main: setup build
	signoff sim signoff/ample_rx.toml wake --corner tt

bench: build
	signoff sim signoff/ample_rx.toml $(BENCH) --corner $(CORNER)

# ---- Tests and sign-off --------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests/python

# The configurations run side by side, each into its own log, which is printed once all end.
signoff: build
	@mkdir -p build/logs
	@pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

check: setup build test signoff pending

# ---- Datasheet plots, from the last sign-off run --------------------------------------------
plots:
	$(PYTHON) doc/plots.py build/signoff/ample_rx doc/images

tables:
	$(PYTHON) doc/tables.py build/signoff/ample_rx doc/performance.rst
	$(PYTHON) doc/operating_points.py build/signoff/ample_rx doc/operating_points.rst

clean:
	rm -rf build
