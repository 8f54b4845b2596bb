# ------------------------------------------------------------------------
# Makefile: lane, block benches, tests and sign-off
# ------------------------------------------------------------------------

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON   := .venv/bin/python
CORNER   ?= tt
PREAMBLE ?= toggle
RUNS     := build/runs
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS     ?= $(shell nproc)

.PHONY: lane lane-slow lane-fast lane-corners model slow-eye crossed-strobe crossed-data crossed-starts drift drift-slow drift-fast check test pending signoff tables channel benches plots clean \
        lint synth logic train-sweep logic-plot flow layout extract converge energy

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

# The lane and the model simulate the extracted DQ preamp, as the sign-off run does.
EXTRACTED := build/extracted/rx_preamp.spice

lane: $(PYTHON) $(EXTRACTED)
	mkdir -p $(RUNS)
	$(PYTHON) benches/lane.py --preamble $(PREAMBLE) --corner $(CORNER) --extracted $(EXTRACTED) --dir $(RUNS)/lane_$(CORNER) | tee $(RUNS)/lane_$(CORNER).txt

lane-slow:
	$(MAKE) lane CORNER=slow

lane-fast:
	$(MAKE) lane CORNER=fast

lane-corners: lane lane-slow lane-fast

model: $(PYTHON) $(EXTRACTED)
	mkdir -p $(RUNS)
	$(PYTHON) benches/lane.py --mode model --preamble $(PREAMBLE) --corner $(CORNER) --extracted $(EXTRACTED) --dir $(RUNS)/model_$(CORNER) | tee $(RUNS)/model_$(CORNER).txt

slow-eye: $(PYTHON) $(EXTRACTED)
	mkdir -p $(RUNS) doc/plots
	$(PYTHON) benches/lane.py --preamble $(PREAMBLE) --corner slow --extracted $(EXTRACTED) --dir $(RUNS)/lane_slow --eye-plot doc/plots/slow_eye.png | tee $(RUNS)/lane_slow.txt

# Every timing deck at its own run control and at the reference (half the largest step, trtol 1,
# reltol 1e-4) at slow, at the codes the slow lane trains to
CONVERGE_CODES ?= 8,4,35,1

converge: $(PYTHON) $(EXTRACTED)
	mkdir -p $(RUNS)
	$(PYTHON) -m model.converge --corner slow --codes $(CONVERGE_CODES) --extracted $(EXTRACTED) --dir $(RUNS)/converge \
	  --jobs 4 | tee $(RUNS)/converge.txt

# ------------------------------------------------------------------------
# Tests and sign-off, as CI runs them
# ------------------------------------------------------------------------

check: test pending signoff

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

signoff: $(PYTHON) layout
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

layout: build/gds/rx_preamp.gds

extract: $(EXTRACTED)

$(EXTRACTED): build/gds/rx_preamp.gds
	signoff extract signoff/lane.toml rx_preamp --to build/extracted

build/gds/rx_preamp.gds: layout/rx_preamp.py $(PYTHON)
	$(PYTHON) layout/rx_preamp.py

BENCHES := bias preamp_dc preamp_pulse rx_preamp_ac rx_transient slicer dqs_gate dqs_delay deskew deskew_prbs data_memory \
           divider_demux gate_close

benches: $(PYTHON)
	mkdir -p $(RUNS)
	@for bench in $(BENCHES); do echo "--- $$bench at $(CORNER)"; \
	  $(PYTHON) -m model.spice benches/$$bench.sp --corner $(CORNER) --dir $(RUNS)/$${bench}_$(CORNER) | tee $(RUNS)/$${bench}_$(CORNER).txt || exit 1; done

# Eyes of finished lane runs: LANE_RUN names the run in the captions
LANE_RUN ?= make lane

plots: $(PYTHON)
	$(PYTHON) benches/plot_eye.py $(RUNS)/lane_tt doc/plots/preamp_eye.png --run "$(LANE_RUN)"
	$(PYTHON) benches/plot_eye.py $(RUNS)/lane_slow doc/plots/slow_eye.png --run "$(LANE_RUN)" \
	  --slicer $(RUNS)/lane_slow/blocks_checked.json

# ------------------------------------------------------------------------
# Drift after training
# ------------------------------------------------------------------------
# Block runs at tt and 1.2 V at -20, 27 and 105 °C, one corner at a time.
# DRIFT_CODES are the codes the tt lane trains to, and DRIFT_SLACK_PS the
# tt model margin above 0.25 UI on its tighter side (0.314 UI, both from the
# CI run of commit 044a01d). drift-slow and drift-fast hold the codes that
# lane trained to at slow (105 °C) and fast (-20 °C) while the temperature
# moves to the other end of the range, with their margins above 0.25 UI.

DRIFT_CORNERS  ?= tt_cold tt tt_hot
DRIFT_CODES    ?= 6,4,32,2
DRIFT_SLACK_PS ?= 31.8
DRIFT_OUT      ?= drift_at_tt

drift: $(PYTHON) $(EXTRACTED)
	mkdir -p $(RUNS)
	for corner in $(DRIFT_CORNERS); do \
	  $(PYTHON) -m model.blocks --corner $$corner --extracted $(EXTRACTED) --dir $(RUNS)/drift_$$corner \
	    > $(RUNS)/drift_$$corner.txt || exit 1; done
	$(PYTHON) -m model.drift $(foreach corner,$(DRIFT_CORNERS),$(RUNS)/drift_$(corner)/blocks.json) \
	  --codes $(DRIFT_CODES) --slack-ps $(DRIFT_SLACK_PS) | tee $(RUNS)/$(DRIFT_OUT).txt

drift-slow:
	$(MAKE) drift DRIFT_CORNERS="slow_cold slow" DRIFT_CODES=8,4,35,1 DRIFT_SLACK_PS=1.5 DRIFT_OUT=drift_at_slow

drift-fast:
	$(MAKE) drift DRIFT_CORNERS="fast fast_hot" DRIFT_CODES=6,4,33,3 DRIFT_SLACK_PS=42.3 DRIFT_OUT=drift_at_fast

# ------------------------------------------------------------------------
# Energy block by block
# ------------------------------------------------------------------------
# The transistor lane at tt with a 0 V source on every block's supply.
# ENERGY_CODES are the tt lane's codes (starve, dcd, deskew, step setting).

ENERGY_CODES ?= 6,7,34,2

energy: $(PYTHON) $(EXTRACTED)
	mkdir -p $(RUNS)
	$(PYTHON) benches/energy.py --corner tt --codes $(ENERGY_CODES) --extracted $(EXTRACTED) --dir $(RUNS)/energy_tt \
	  | tee $(RUNS)/energy_tt.txt

# ------------------------------------------------------------------------
# Blocks at the crossed corners
# ------------------------------------------------------------------------
# Each block's shortest bench once at every crossed corner, two runs at a
# time. A failed run keeps its log and exit status in its result file.

CROSSED        := slow_cold fast_hot_low tt_wcs tt_bcs ss_bcs ff_wcs tt_cold tt_hot
STROBE_BENCHES := bias dqs_gate divider_demux dqs_delay
DATA_BENCHES   := preamp_dc rx_offset rx_lc_lone slicer deskew
STROBE_CROSSED := $(foreach bench,$(STROBE_BENCHES),$(foreach corner,$(CROSSED),build/crossed/$(bench)@$(corner).txt))
DATA_CROSSED   := $(foreach bench,$(DATA_BENCHES),$(foreach corner,$(CROSSED),build/crossed/$(bench)@$(corner).txt))

crossed-strobe: $(PYTHON)
	$(MAKE) -j2 $(STROBE_CROSSED)
	@for file in $(STROBE_CROSSED); do echo "--- $$file"; cat $$file; done | tee build/crossed/strobe_summary.txt

crossed-data: $(PYTHON)
	$(MAKE) -j2 $(DATA_CROSSED)
	@for file in $(DATA_CROSSED); do echo "--- $$file"; cat $$file; done | tee build/crossed/data_summary.txt

# Every block run to 40 ns (supply ramp, bias settling and the first
# edges) at each crossed corner, one corner at a time.
crossed-starts: $(PYTHON) $(EXTRACTED)
	@mkdir -p build/crossed
	for corner in $(CROSSED); do \
	  $(PYTHON) -m model.blocks --corner $$corner --start-check 40 --extracted $(EXTRACTED) \
	    --dir $(RUNS)/crossed/starts_$$corner > build/crossed/starts@$$corner.txt 2>&1; \
	  echo "exit_status = $$?" >> build/crossed/starts@$$corner.txt; done
	@for corner in $(CROSSED); do echo "--- $$corner"; cat build/crossed/starts@$$corner.txt; done \
	  | tee build/crossed/starts_summary.txt

build/crossed/%.txt:
	@mkdir -p build/crossed
	@bench=$$(echo $* | cut -d@ -f1); corner=$$(echo $* | cut -d@ -f2); \
	  $(PYTHON) -m model.spice benches/$$bench.sp --corner $$corner --dir $(RUNS)/crossed/$* > $@.part 2>&1; \
	  echo "exit_status = $$?" >> $@.part; mv $@.part $@

# ------------------------------------------------------------------------
# Read logic
# ------------------------------------------------------------------------

RTL := rtl/rd_pkg.sv rtl/sync_2ff.sv rtl/reset_sync.sv rtl/rd_fifo.sv rtl/rd_burst.sv rtl/rd_sweep.sv rtl/rd_train_gate.sv \
       rtl/rd_train_coarse.sv rtl/rd_train_deskew.sv rtl/rd_train_final.sv rtl/rd_train.sv rtl/rd_regs.sv rtl/rd_logic.sv

lint:
	verilator --lint-only -Wall --top-module rd_logic $(RTL)

# read_slang turns an incomplete always_comb into a logic loop rather than a latch, so the check
# pass must run as well as the latch select
synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang $(RTL) --top rd_logic; synth -top rd_logic; check -assert; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH*; tee -q -o build/synth/stat.txt stat"
	@grep -E "^ +[0-9]+ +cells$$" build/synth/stat.txt

logic: $(PYTHON)
	mkdir -p $(RUNS)
	$(PYTHON) benches/logic/run.py --dir $(RUNS)/logic/bench | tee $(RUNS)/logic_bench.txt

# Training over 250 skew sets on one timing file, with the capture window moved against the strobe
# tables by each shift. The default file is the fast block runs' of tests/cases; a model bench's
# run folder holds its own timing.json.
SWEEP_TIMING ?= tests/cases/timing_fast_blocks.json
SWEEP_SHIFTS ?= 0 7 -7 15 -15

train-sweep: $(PYTHON)
	mkdir -p $(RUNS)
	@for shift in $(SWEEP_SHIFTS); do echo "--- eye shift $$shift ps"; \
	  $(PYTHON) benches/logic/sweep.py --timing $(SWEEP_TIMING) --preamble $(PREAMBLE) --eye-shift-ps $$shift \
	    --jobs $(JOBS) --dir $(RUNS)/sweep/shift$$shift | tee $(RUNS)/sweep_shift$$shift.txt || exit 1; done

logic-plot: $(PYTHON)
	$(PYTHON) benches/logic/plot_trace.py --preamble static --dir $(RUNS)/logic/trace --out doc/plots/training_trace.png

# stock OpenROAD flow on the kit's cells, slow and fast, with a picture of the routed logic
flow: $(PYTHON)
	mkdir -p $(RUNS)
	$(PYTHON) flow/run.py --dir build/flow --plot doc/plots/flow_layout.png | tee $(RUNS)/flow.txt

clean:
	rm -rf build
