# azodrainpa: build, benches and sign-off.
#   make main    the whole-circuit run at the typical corner, printing its results
#   make test    everything CI does: build from source, measurement tests, signoff run on
#                each configuration in signoff/, and the list of open items
#   make bench B=pa C=ss_hot [AT=vdrain=0.26]   one bench at one corner while designing
#   make flow    the sequencer through the stock OpenROAD flow (build/flow), with its figures
#   make load-pull  the load-mismatch characterisation: the datasheet's table and docs/load_pout.png
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
B ?= top
C ?= tt

.PHONY: all deps rtl layout main test unit signoff pending bench flow clean model-runs model-params phase-table model-tables model-records plots load-pull

all: rtl layout

deps:
	bash tools/install-deps.sh

# The sequencer for ngspice's d_cosim (Icarus), built from source.
build/rtl/seq_cosim.vvp: rtl/seq.sv rtl/seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/seq_cosim.sv rtl/seq.sv

rtl: build/rtl/seq_cosim.vvp

# The drawn core, written by its klayout.db script (never committed).
build/layout/core.gds: layout/core.py
	$(PYTHON) layout/core.py

# Its extraction (Magic, capacitance only, through signoff's own extract), with the parallel
# fingers of each device merged for simulation speed: the view every bench simulates.
build/extracted/core.spice: build/layout/core.gds design/core.sp design/gate.sp design/drv.sp design/drv_last.sp design/sw.sp design/det.sp
	signoff extract signoff/core.toml core

build/extracted/core_merged.spice: build/extracted/core.spice tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< $@

layout: build/extracted/core_merged.spice

main: deps rtl layout
	signoff sim signoff/azodrainpa.toml top --corner tt

bench: deps rtl layout
	signoff sim signoff/azodrainpa.toml $(B) --corner $(C) $(if $(AT),--at $(AT))

# The sequencer through OpenROAD-flow-scripts ($FLOW_HOME, sky130hd): routed, then timed at
# the slow and fast corners with a 5 % derate (flow/flow.py; the bench flow runs the same).
flow: deps
	$(PYTHON) flow/flow.py

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: unit signoff pending

# The real-number model (model/). Its parameters come from the model bench's block runs at
# each corner; model/params_C.txt (tt's is read by the sequencer's bench) and the phase
# tables model/phase_table_C.csv (read by the phase bench at corner C) are generated here
# and committed: `make model-tables` makes all of them again from fresh model bench runs.
# model-runs runs the model bench at the four corners, at most three side by side (about
# 4 CPU-minutes a corner; 8 min 13 s of wall time for all four, 2026-12-24); model-params
# copies each run's parameter file, phase-table writes each corner's table from it (the
# model at 50 points in Icarus, about 2.3 minutes a corner, one after another). The records
# too long for CI run the model at 50 envelope points at every corner: docs/model_records.md
# and its plot.
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_JOBS ?= 3
model-runs: deps rtl layout
	mkdir -p build
	printf '%s\n' $(MODEL_CORNERS) | xargs -P $(MODEL_JOBS) -I CORNER sh -c \
	  'signoff sim signoff/azodrainpa.toml model --corner CORNER --out build/signoff/model_CORNER \
	     > build/model_CORNER.log 2>&1 || { echo "model bench failed at CORNER: build/model_CORNER.log" >&2; exit 1; }'

model-params: model-runs
	for c in $(MODEL_CORNERS); do \
	  cp build/signoff/model_$$c/spec/model/$$c/params.txt model/params_$$c.txt || exit 1; \
	done

phase-table:
	for c in $(MODEL_CORNERS); do \
	  $(PYTHON) tools/model_sweep.py table model/params_$$c.txt model/phase_table_$$c.csv || exit 1; \
	done

model-tables: model-params
	$(MAKE) phase-table

model-records: model-runs
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q matplotlib
	$(PYTHON) tools/model_sweep.py records docs/model_records.md \
	  $(foreach c,$(MODEL_CORNERS),build/signoff/model_$(c)/spec/model/$(c)/params.txt) --plot docs/model_amam.png

# The datasheet's curves from bench runs at tt (extracted core), each PNG titled with its
# run folder; the model's curves come from model-records, the layout's from layout/render.py.
plots: deps rtl layout
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q matplotlib
	# a row missed in these runs (turn_on) ends signoff sim non-zero: the runs are read for
	# their waveforms only, and tools/plots.py fails on any that is missing
	-signoff sim signoff/azodrainpa.toml pa --corner tt --out build/signoff/plots_pa
	-signoff sim signoff/azodrainpa.toml det --corner tt --samples 0 --out build/signoff/plots_det
	-signoff sim signoff/azodrainpa.toml mod --corner tt --at vdrain=1.3 --out build/signoff/plots_mod
	$(PYTHON) tools/plots.py switch build/signoff/plots_pa/spec/pa/tt docs/switch_waveforms.png
	$(PYTHON) tools/plots.py det build/signoff/plots_det/spec/det/tt docs/det_staircase.png
	$(PYTHON) tools/plots.py mod build/signoff/plots_mod/spec/mod/tt_vdrain_1.3 docs/mod_loop.png
	-signoff sim signoff/azodrainpa.toml wake --corner tt --out build/signoff/plots_wake
	$(PYTHON) tools/plots.py wake build/signoff/plots_wake/spec/wake/tt docs/wake.png

# Load mismatch (benches/load.sp), characterisation and not rows: 2:1 VSWR at eight phases
# of the reflection at RFOUT at tt and ss_hot (16 runs), and the rows' 3:1 sweep at ff_cold
# (8 runs), three runs at once. A row missed at 3:1 ends that signoff sim non-zero: the
# runs are read for their figures, and tools/load_pull.py fails on any that is missing.
LOAD_PHASES := 0,45,90,135,180,225,270,315
# the commit of the runs, taken as the recipe is expanded (before the first run)
LOAD_COMMIT = $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain design benches layout signoff rtl), with uncommitted changes)
load-pull: deps rtl layout
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q matplotlib
	signoff sim signoff/azodrainpa.toml load --corner tt,ss_hot -j 3 --at vswr=2 --at phase=$(LOAD_PHASES) --out build/signoff/load_2to1
	-signoff sim signoff/azodrainpa.toml load --corner ff_cold -j 3 --at vswr=3 --at phase=$(LOAD_PHASES) --out build/signoff/load_3to1
	$(PYTHON) tools/load_pull.py build/signoff/load_2to1 build/signoff/load_3to1 --commit "$(LOAD_COMMIT)" \
	  --write docs/datasheet.md --plot docs/load_pout.png

clean:
	rm -rf build
