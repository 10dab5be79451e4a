# ============================================================================
# Makefile : SelfCoupled PA set-up, runs and tests
# ============================================================================

PYTHON  ?= /usr/bin/python3
VENV    := .venv
BIN     := $(VENV)/bin
CONFIG  := signoff/scpa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN     := build/signoff/scpa.sim.pa/spec/pa/tt
RECORDS := records/scpa_records.toml
SWEPT   := tt ss_cold
LEADS   := tt ss_hot
PLOT    := $(BIN)/python -m scpa.plot $(RUN)/pa.raw doc/drain_gate_tt.png
GDS     := build/gds/scpa_core.gds
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PATH := $(CURDIR)/$(BIN):$(PATH)

.PHONY: all setup pa plot layout layout-png test tune crossings pin-sweep ground-lead supply-sweep band pending clean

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

# The figures are kept in build/pa_tt.txt, and signoff's own exit status
# decides the target, so a failed run never reaches the plot.
pa: setup layout
	mkdir -p build
	{ signoff sim $(CONFIG) pa --corner tt; echo $$? > build/pa_tt.status; } | tee build/pa_tt.txt
	exit $$(cat build/pa_tt.status)
	$(PLOT)

plot: setup
	$(PLOT)

# ----------------------------------------------------------------------------
# Drawn core and its picture
# ----------------------------------------------------------------------------

layout: $(GDS)

$(GDS): layout/scpa_core.tcl
	mkdir -p build/gds
	$(MAGIC) layout/scpa_core.tcl

# PYTHON_EXE first, then the Pythons on PATH, whichever has the klayout module
layout-png: $(GDS)
	@for python in $(PYTHON_EXE) python3 $(PYTHON); do \
	    if "$$python" -c 'import klayout.lay' 2>/dev/null; then \
	        echo "$$python layout/scpa_core_png.py $(GDS) doc/scpa_core_layout.png"; \
	        exec "$$python" layout/scpa_core_png.py $(GDS) doc/scpa_core_layout.png; \
	    fi; \
	done; \
	echo "layout-png: no Python with the klayout module; set PYTHON_EXE to one" >&2; exit 1

# ----------------------------------------------------------------------------
# Runs outside CI, whose results are committed under doc/
# ----------------------------------------------------------------------------

tune: setup layout
	$(BIN)/python -m scpa.tune --apply

crossings: setup layout
	$(BIN)/python -m scpa.crossings

# The sweep is judged by its records, not by the exit code of signoff sim.
# Each record is removed before its run, so a run that dies leaves none and
# the table step fails.
pin-sweep: setup layout
	for corner in $(SWEPT); do \
	    rm -f build/records/pin_sweep/$$corner.json; \
	    signoff sim $(RECORDS) pin_sweep --corner $$corner --out build/records/pin_sweep/$$corner-run || true; \
	done
	$(BIN)/python -m scpa.pin_sweep table $(SWEPT)

GROUND_LEAD_OUT ?= build/records/ground_lead

# Judged by its records in the same way as pin-sweep.
ground-lead: setup layout
	for corner in $(LEADS); do \
	    rm -f build/records/ground_lead/$$corner.json; \
	    OPENBLAS_NUM_THREADS=1 signoff sim $(RECORDS) ground_lead --corner $$corner \
	        --out $(GROUND_LEAD_OUT)/$$corner-run || true; \
	done
	$(BIN)/python -m scpa.ground_lead table $(LEADS)

# ----------------------------------------------------------------------------
# Model records against the PA supply and over the Bluetooth LE band
# ----------------------------------------------------------------------------

MODEL_RECORDS_OUT ?= build/signoff
SUPPLY_CORNERS    := tt,ss_hot,ss_cold
BAND_CORNERS      := tt,ss_hot

# Two corners run at once, each with one ngspice and one numpy thread at a
# time. The documents are written even when a point fails, so that it shows
# as failed, and the target still fails afterwards.
supply-sweep: setup layout
	status=0; OPENBLAS_NUM_THREADS=1 signoff sim $(RECORDS) supply_sweep --corner $(SUPPLY_CORNERS) -j 2 \
		--out $(MODEL_RECORDS_OUT)/scpa_records.supply_sweep || status=1; \
	$(BIN)/python -m scpa.records_doc supply --corners $(SUPPLY_CORNERS) && exit $$status

band: setup layout
	status=0; OPENBLAS_NUM_THREADS=1 signoff sim $(RECORDS) band --corner $(BAND_CORNERS) -j 2 \
		--out $(MODEL_RECORDS_OUT)/scpa_records.band || status=1; \
	$(BIN)/python -m scpa.records_doc band --corners $(BAND_CORNERS) && exit $$status

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# Every configuration runs, and a failed one fails the target at the end.
test: setup layout
	$(BIN)/python -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	cat signoff/pending

clean:
	rm -rf build $(VENV)
