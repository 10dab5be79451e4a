# ============================================================================
# Makefile : SelfCoupled PA set-up, runs and tests
# ============================================================================

PYTHON  ?= /usr/bin/python3
VENV    := .venv
BIN     := $(VENV)/bin
CONFIG  := signoff/scpa.toml
RUN     := build/signoff/scpa.sim.pa/spec/pa/tt
PLOT    := $(BIN)/python -m scpa.plot $(RUN)/pa.raw doc/drain_gate_tt.png

export PATH := $(CURDIR)/$(BIN):$(PATH)

.PHONY: all setup pa plot test tune crossings pending clean

all: pa

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

setup: $(BIN)/activate

$(BIN)/activate: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --requirement requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# PA at typical, figures and waveform plot
# ----------------------------------------------------------------------------

pa: setup
	mkdir -p build
	signoff sim $(CONFIG) pa --corner tt | tee build/pa_tt.txt
	$(PLOT)

plot: setup
	$(PLOT)

# ----------------------------------------------------------------------------
# Runs outside CI, whose results are committed under doc/
# ----------------------------------------------------------------------------

tune: setup
	$(BIN)/python -m scpa.tune --apply

crossings: setup
	$(BIN)/python -m scpa.crossings

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: setup
	$(BIN)/python -m pytest -q tests
	signoff run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build $(VENV)
