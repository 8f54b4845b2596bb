# ------------------------------------------------------------------------
# Makefile: lane, block benches, tests and sign-off
# ------------------------------------------------------------------------

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON  := .venv/bin/python
CORNER  ?= tt
RUNS    := build/runs
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS    ?= $(shell nproc)

.PHONY: lane lane-slow lane-fast lane-corners check test pending signoff tables channel benches plots clean

# ------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------

$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

# ------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------

lane: $(PYTHON)
	mkdir -p $(RUNS)
	$(PYTHON) benches/lane.py --corner $(CORNER) --dir $(RUNS)/lane_$(CORNER) | tee $(RUNS)/lane_$(CORNER).txt

lane-slow:
	$(MAKE) lane CORNER=slow

lane-fast:
	$(MAKE) lane CORNER=fast

lane-corners: lane lane-slow lane-fast

# ------------------------------------------------------------------------
# Tests and sign-off, as CI runs them
# ------------------------------------------------------------------------

check: test pending signoff

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

signoff: $(PYTHON)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do echo "--- signoff run $$config"; signoff run -j $(JOBS) $$config || exit 1; done

# ------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------

tables: $(PYTHON)
	$(PYTHON) sizing/size.py

channel: $(PYTHON)
	mkdir -p build/channel
	$(PYTHON) model/channel.py --spice build/channel/channel.sp --touchstone build/channel/channel.s6p --plot doc/plots/channel_loss.png

BENCHES := bias preamp_dc preamp_pulse rx_preamp_ac rx_transient slicer dqs_gate dqs_delay deskew deskew_prbs divider_demux gate_close

benches: $(PYTHON)
	mkdir -p $(RUNS)
	@for bench in $(BENCHES); do echo "--- $$bench at $(CORNER)"; \
	  $(PYTHON) -m model.spice benches/$$bench.sp --corner $(CORNER) --dir $(RUNS)/$${bench}_$(CORNER) | tee $(RUNS)/$${bench}_$(CORNER).txt || exit 1; done

plots: $(PYTHON)
	$(PYTHON) benches/plot_eye.py $(RUNS)/lane_tt doc/plots/preamp_eye.png

clean:
	rm -rf build
