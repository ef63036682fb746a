# ==============================================================================
# Makefile
# Build, tests and sign-off of the Lufrel transmitter slice
# ==============================================================================

BUILD   := build
CMAKE   := $(BUILD)/cmake
BIN     := $(BUILD)/bin
CONFIG  := signoff/lufrel.toml
JOBS    ?= $(shell nproc)
VENV    := $(BUILD)/venv

.PHONY: all build venv unit signoff check lane serializer driver plots clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build:
	cmake -S . -B $(CMAKE) -DCMAKE_BUILD_TYPE=Release \
	    -DCMAKE_RUNTIME_OUTPUT_DIRECTORY=$(CURDIR)/$(BIN) \
	    -DLUFREL_PYTHON=$(CURDIR)/$(VENV)/bin/python
	cmake --build $(CMAKE) -j $(JOBS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# pyibis-ami reads the IBIS and AMI views, and is the one Python package
# that the project imports
venv: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pyibis-ami==10.0.0

unit: build venv kit
	ctest --test-dir $(CMAKE) --output-on-failure -j $(JOBS)

signoff: build venv
	signoff run $(CONFIG)

check: unit signoff

# ------------------------------------------------------------------------------
# Single benches at the typical corner
# ------------------------------------------------------------------------------

# The lane prints each step, then a table of its figures. It ends well when
# it ran with no bit error and every row left open stands in signoff/pending.
lane: build venv
	bash benches/show_lane.sh $(CONFIG) tt

serializer: build
	signoff sim $(CONFIG) serializer --corner tt

driver: build
	signoff sim $(CONFIG) driver --corner tt

# ------------------------------------------------------------------------------
# IBIS view
# ------------------------------------------------------------------------------

# Bench views makes the tables at each corner, at the codes of
# views/ibis/codes.txt, one run at a time, and lufrel-ibis writes them into
# views/lufrel.ibs with typ, min and max from tt, ss and ff.
.PHONY: views

VIEWS_RUNS := $(BUILD)/views

# In tables mode bench views prints no vt_max_diff_mv, so signoff sim exits
# with that row unjudged; a corner counts when its tables were written.
views: build
	for corner in tt ss ff; do \
	    LUFREL_VIEWS=tables signoff sim $(CONFIG) views --corner $$corner --out $(VIEWS_RUNS)/$$corner; \
	    [ -s $(VIEWS_RUNS)/$$corner/spec/views/$$corner/tables.txt ] \
	        || { echo "views: no tables at $$corner" >&2; exit 1; }; \
	done
	$(BIN)/lufrel-ibis write --command "make views" --out views/lufrel.ibs \
	    --typ $(VIEWS_RUNS)/tt/spec/views/tt --min $(VIEWS_RUNS)/ss/spec/views/ss --max $(VIEWS_RUNS)/ff/spec/views/ff

# ------------------------------------------------------------------------------
# AMI parameter file
# ------------------------------------------------------------------------------

# The jitter comes from the bench serializer runs and the FIR from the bench
# blocks runs recorded in views/ami, one file a corner.
.PHONY: ami-file

ami-file: build
	$(BIN)/lufrel-ami-file --template views/ami/lufrel_tx.ami.in \
	    --typ views/ami/serializer_tt.txt --min views/ami/serializer_ss.txt --max views/ami/serializer_ff.txt \
	    --fir-typ views/ami/blocks_tt.txt --fir-min views/ami/blocks_ss.txt --fir-max views/ami/blocks_ff.txt \
	    --rj-ps 1 --out views/lufrel_tx.ami

# ------------------------------------------------------------------------------
# View kit
# ------------------------------------------------------------------------------

# One folder that a board team takes whole: the .ibs, the .ami and the AMI
# library under the names that the .ibs gives them, the package's four-port
# file and the kit's text, which names the runs behind the figures.
.PHONY: kit

KIT := $(BUILD)/kit

kit: build
	bash views/kit/assemble.sh $(BIN) $(KIT)

# ------------------------------------------------------------------------------
# Crossed corners, outside check
# ------------------------------------------------------------------------------

# Each block's shortest bench at the crossings of the specification's ranges,
# one run at a time. Each run's print goes to build/crossed/NAME.log, and the
# target fails when any run misses a row or stops.
.PHONY: crossed

crossed: build venv
	bash benches/crossed.sh $(CONFIG) $(BUILD)/crossed

# ------------------------------------------------------------------------------
# Temperature drift, outside check
# ------------------------------------------------------------------------------

# Bench blocks at tt, 0 and 105 C, at each supply end, on the codes found and
# on the codes found at the other temperature, two runs at a time. The table
# goes to build/sweep_temperature/table.txt, failed runs included.
.PHONY: sweep-temperature

sweep-temperature: build venv
	bash benches/sweep_temperature.sh $(CONFIG) $(BUILD)/sweep_temperature

# ------------------------------------------------------------------------------
# Mismatch seeds, outside check
# ------------------------------------------------------------------------------

# Bench mismatch on seeds 1 to 50 at tt, three seeds at a time. The record,
# failed seeds included, goes to doc/sweep_mismatch.txt and the run to
# build/sweep_mismatch.
.PHONY: sweep-mismatch

sweep-mismatch: build
	bash benches/sweep_mismatch.sh $(CONFIG) $(BUILD)/sweep_mismatch doc/sweep_mismatch.txt

# ------------------------------------------------------------------------------
# Doubled wire loads, outside check
# ------------------------------------------------------------------------------

# Each bench at wire_scale 1 and 2 at tt, ss and ff, two runs at a time. Each
# run's print goes to build/sweep_wires/BENCH_CORNER_WIRE.log and the table to
# build/sweep_wires/summary.txt. SWEEP_RUNS names folders of earlier runs to
# add to the table. The target fails when any run did not finish.
.PHONY: sweep-wires

BENCHES    ?= serializer driver frontend blocks lane
SWEEP_RUNS ?=

sweep-wires: build venv
	bash benches/sweep_wires.sh --config $(CONFIG) --out $(BUILD)/sweep_wires \
	    $(foreach run,$(SWEEP_RUNS),--runs-from $(run)) $(BENCHES)

# ------------------------------------------------------------------------------
# NRZ lane, outside check
# ------------------------------------------------------------------------------

# Bench lane at tt and wire_scale 1 with LANE_MODE=nrz, levels 0 and 3 at 12 Gb/s on the FIR
# that the link model chose for NRZ. signoff sim judges the PAM4 rows on it
# and finds no model or IBIS-AMI error, so its verdict is not read. The target
# fails when the lane printed no eye and bit compare, saw a bit error, or its
# eye is under the specification's 15 mV and 0.30 UI. The record, a failure
# included, goes to doc/lane_nrz.txt and the run to build/lane_nrz/run.
.PHONY: lane-nrz

LANE_NRZ := $(BUILD)/lane_nrz
LANE_NRZ_FIGURES := eye_height_mv eye_width_ui eye_width_gap_ui eye_threshold_mv sample_phase_ui latency_ui \
    symbols_checked bits_checked bit_errors energy_pj_bit fir_pre fir_post model_prbs15_eye_height_mv_nrz \
    model_prbs15_eye_width_ui_nrz code_mpu code_mpd code_lpu code_lpd cpu_s cpu_blocks_s

lane-nrz: SHELL := /bin/bash
lane-nrz: build
	rm -rf $(LANE_NRZ)
	mkdir -p $(LANE_NRZ)
	@set -u; \
	commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD || commit="$$commit, with changes not committed"; \
	started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	TIMEFORMAT='%U %S'; \
	{ time LANE_MODE=nrz signoff sim $(CONFIG) lane --corner tt --at wire_scale=1 --out $(LANE_NRZ)/run \
	    > $(LANE_NRZ)/signoff.log 2>&1; } \
	    2> $(LANE_NRZ)/time.txt; \
	status=$$?; \
	cpu=$$(awk '{ printf "%.0f", $$1 + $$2 }' $(LANE_NRZ)/time.txt); \
	log=$(LANE_NRZ)/run/spec/lane/tt_wire_scale_1.0/command.log; \
	figure() { awk -v name=$$1 '$$1 == name && $$2 == "=" && NF == 3 { value = $$3; count++ } \
	    END { if (count == 1 && value ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$$/) print value; else exit 1 }' $$log 2> /dev/null; }; \
	verdict="the lane printed no NRZ eye and bit compare"; \
	if height=$$(figure eye_height_mv) && width=$$(figure eye_width_ui) && errors=$$(figure bit_errors) \
	    && bits=$$(figure bits_checked) && grep -q '^data_mode = nrz$$' $$log; then \
	    verdict=$$(awk -v h=$$height -v w=$$width -v e=$$errors -v b=$$bits 'BEGIN { \
	        printf "%s bit errors in %s, and the eye of %.1f mV and %.3f UI %s the specification'"'"'s 15 mV and 0.30 UI", \
	            e, b, h, w, (h >= 15 && w >= 0.30) ? "meets" : "misses" }'); \
	fi; \
	[ -n "$$verdict" ] || verdict="no verdict could be taken from the lane's figures"; \
	{ \
	    echo "NRZ lane at tt"; \
	    echo; \
	    echo "The run was 'make lane-nrz', 'LANE_MODE=nrz signoff sim $(CONFIG) lane --corner tt" \
	        "--at wire_scale=1', on the transistor schematic at commit $$commit. It started $$started," \
	        "ended $$(date -u '+%Y-%m-%d %H:%M UTC') and took $$cpu CPU seconds on one core. The lane sent" \
	        "PRBS7 bits as levels 0 and 3 at 12 Gb/s, on the FIR that the link model chose for NRZ on NRZ" \
	        "PRBS15 traffic. signoff sim exited with $$status on the PAM4 rows, which are not read here." \
	        "Result: $$verdict." | fmt -w 100; \
	    echo; \
	    if [ -f $$log ] && grep -q '^eye_height_mv = ' $$log; then \
	        echo "The lane printed the following figures. The eye height is taken at the common sampling"; \
	        echo "phase and the width at the fixed threshold midway between the two level means."; \
	        echo; \
	        for name in $(LANE_NRZ_FIGURES); do grep "^$$name = " $$log; done; \
	    elif [ -f $$log ]; then \
	        echo "The last lines of the lane's log are the following."; \
	        echo; \
	        tail -n 5 $$log | sed "s#$(CURDIR)/##g"; \
	    else \
	        echo "The run left no lane log, and the last lines of signoff sim are the following."; \
	        echo; \
	        tail -n 5 $(LANE_NRZ)/signoff.log | sed "s#$(CURDIR)/##g"; \
	    fi; \
	} > doc/lane_nrz.txt; \
	cat doc/lane_nrz.txt; \
	case $$verdict in \
	    "0 bit errors"*meets*) ;; \
	    *) echo "lane-nrz: $$verdict; see $$log" >&2; exit 1 ;; \
	esac

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

.PHONY: rtl-lint rtl-test

RTL := $(sort $(wildcard rtl/*.sv))

rtl-lint:
	verilator --lint-only -Wall --top-module lufrel_logic $(RTL)
	yosys -q -p "read_slang $(RTL) --top lufrel_logic; synth -top lufrel_logic; \
	    check -assert; select -assert-none t:\$$_DLATCH_* t:\$$dlatch t:\$$adlatch; stat"

rtl-test:
	bash tests/logic/reset_test.sh $(BUILD)/logic/reset
	bash tests/logic/self_check.sh $(BUILD)/logic/self_check

# ------------------------------------------------------------------------------
# Logic through the OpenROAD flow
# ------------------------------------------------------------------------------

# One run of bench flow, then the picture of its routed block
.PHONY: flow

FLOW_RUN := $(BUILD)/signoff/lufrel.sim.flow

flow: build
	signoff sim $(CONFIG) flow --out $(FLOW_RUN)
	bash benches/plot_flow.sh $(FLOW_RUN)/spec/flow/tt/flow doc/plots/flow_routed.png

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

# LANE_RUNS holds one lane run a corner, as the whole sign-off leaves them,
# and BLOCKS_RUN the bench blocks run at tt.
LANE_RUNS ?= $(BUILD)/signoff/lufrel/spec/lane
BLOCKS_RUN ?= $(BUILD)/signoff/lufrel/spec/blocks/tt

plots: build
	CHANNEL_CHECK=$(CURDIR)/$(BIN)/channel-check bash benches/plot_channel.sh $(BUILD)/plots
	for corner in tt ss ff; do \
	    bash benches/plot_eye.sh $(LANE_RUNS)/$$corner doc/plots/lane_eye_$$corner.png || exit 1; \
	done
	bash benches/plot_bathtub.sh $(BLOCKS_RUN) doc/plots/bathtub_tt.png
	bash benches/plot_training.sh tests/cases/model/transistor tt doc/plots/training_tt.png

# The datasheet's table of rows, from the table that a whole sign-off run
# leaves; SPEC_RUN names that run in the table's first line.
SPEC_RUN ?= the sign-off run in $(BUILD)/signoff/lufrel

.PHONY: datasheet-rows
datasheet-rows:
	bash benches/datasheet_rows.sh $(BUILD)/signoff/lufrel/spec "$(SPEC_RUN)" doc/datasheet_rows.rst

clean:
	rm -rf $(BUILD)
