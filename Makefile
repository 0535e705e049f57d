# azodrainpa: build, benches and sign-off.
#   make main    the whole-circuit run at the typical corner, printing its results
#   make test    everything CI does: build from source, measurement tests, signoff run on
#                each configuration in signoff/, and the list of open items
#   make bench B=pa C=ss_hot [AT=vdrain=0.26]   one bench at one corner while designing
#   make flow    the sequencer through the stock OpenROAD flow (build/flow), with its figures
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
B ?= top
C ?= tt

.PHONY: all deps rtl layout main test unit signoff pending bench flow clean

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
build/extracted/core.spice: build/layout/core.gds design/core.sp design/drv_last.sp design/sw.sp design/det.sp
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

clean:
	rm -rf build
