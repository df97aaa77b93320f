# diverserailfilter build and test
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CELLS := $(patsubst xschem/%.sch,build/cells/%.spice,$(wildcard xschem/*.sch))
TYPICAL_BENCHES := func ac idd

.PHONY: all build cells logic table test pytest signoff review overload model-sweeps clean

all: build table

build: cells logic

cells: $(CELLS)

build/cells/%.spice: xschem/%.sch scripts/netlist_cell.sh scripts/wireload.py
	scripts/netlist_cell.sh $< $@

logic: build/logic/test_ctrl.vvp

build/logic/test_ctrl.vvp: rtl/test_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the filter at typical, with its table
table: build
	for bench in $(TYPICAL_BENCHES); do \
	    signoff sim signoff/diverserailfilter.toml $$bench --corner tt || exit 1; \
	done

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# runs outside the locked rows, at typical
review overload: build
	signoff sim signoff/diverserailfilter.toml $@ --corner tt --samples 0

# the model's long records (THD against amplitude, SNR) from one fit at typical
model-sweeps: build
	signoff sim signoff/diverserailfilter.toml model --corner tt --samples 0
	$(PYTHON) benches/model_sweeps.py build/signoff/diverserailfilter.sim.model/spec/model/tt

clean:
	rm -rf build
