# diverserailfilter build and test
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CELLS := $(patsubst xschem/%.sch,build/cells/%.spice,$(wildcard xschem/*.sch))
DRAWN_CELLS := sqn sqp cmbias
LAYOUTS := $(patsubst %,build/layout/%.gds,$(DRAWN_CELLS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TYPICAL_BENCHES := func ac idd
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_RUN := build/signoff/diverserailfilter.sim.model/spec/model
OFFSET_SAMPLES := 10
OFFSET_RUN := build/signoff/offset
# simulations at once in the long runs below
SIM_JOBS ?= 2
comma := ,
space := $(subst ,, )

.PHONY: all build cells layout layout-png logic searches crossings table test pytest signoff review overload model-sweeps offset flow clean

all: build table

build: cells logic searches layout

cells: $(CELLS)

build/cells/%.spice: xschem/%.sch scripts/netlist_cell.sh scripts/wireload.py
	scripts/netlist_cell.sh $(if $(filter $*,$(DRAWN_CELLS)),--drawn) $< $@

# the drawn core, written by one Magic run
layout: $(LAYOUTS)

# Magic exits 0 after a Tcl error in the script, so old layouts go first and the log is read.
$(LAYOUTS) &: layout/core.tcl
	mkdir -p build/layout
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	if grep -q "Error parsing\|^Error" build/layout/magic.log; then tail -20 build/layout/magic.log; exit 1; fi
	for gds in $(LAYOUTS); do test -s $$gds || { echo "no $$gds"; exit 1; }; done

layout-png: $(LAYOUTS) scripts/layout_png.py
	$${PYTHON_EXE:-$(PYTHON)} scripts/layout_png.py $(LAYOUTS) doc/core_layout.png

logic: build/logic/test_ctrl.vvp

# the P trim search of the tester, as ngspice commands for the benches that need the code
searches: build/benches/trim_filter.inc build/benches/trim_cell.inc build/benches/trim_cell_recheck.inc

build/benches/trim_filter.inc: tester/trim.py tester/fit.py
	mkdir -p $(dir $@)
	$(PYTHON) -m tester.trim --pads vforcep vforcen --mode vtest > $@.tmp
	mv $@.tmp $@

build/benches/trim_cell.inc: tester/trim.py tester/fit.py
	mkdir -p $(dir $@)
	$(PYTHON) -m tester.trim --pads vop von > $@.tmp
	mv $@.tmp $@

build/benches/trim_cell_recheck.inc: tester/trim.py tester/fit.py
	mkdir -p $(dir $@)
	$(PYTHON) -m tester.trim --pads vop von --recheck > $@.tmp
	mv $@.tmp $@

build/logic/test_ctrl.vvp: rtl/test_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# The filter at typical, one process a bench, with its rows at the end. A missed row is printed
# as missed; a bench that gives no row at all stops the table.
table: build
	@mkdir -p build/table
	@for bench in $(TYPICAL_BENCHES); do \
	    signoff sim signoff/diverserailfilter.toml $$bench --corner tt --samples 0 \
	        > build/table/$$bench.log 2>&1 & \
	done; wait
	@status=0; for bench in $(TYPICAL_BENCHES); do \
	    if ! grep -q "^row " build/table/$$bench.log || grep -q "^row .*not measured" build/table/$$bench.log; then \
	        echo "bench $$bench gave no figure:"; tail -5 build/table/$$bench.log; status=1; \
	    fi; \
	done; \
	grep -h "^row " $(patsubst %,build/table/%.log,$(TYPICAL_BENCHES)); exit $$status

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# runs outside the locked rows, at typical
review: build
	signoff sim signoff/diverserailfilter.toml $@ --corner tt --samples 0

overload: build
	for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/diverserailfilter.toml overload --corner $$corner --samples 0 || exit 1; \
	done

# The model's long records (THD against amplitude, SNR, dynamic range) at typical, slow and
# fast. A corner whose bench fails still gets its line in the records, and the target fails.
model-sweeps: build
	@mkdir -p build/model_sweeps
	signoff sim -j $(SIM_JOBS) signoff/diverserailfilter.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	    --samples 0 > build/model_sweeps/sim.log 2>&1; status=$$?; cat build/model_sweeps/sim.log; \
	$(PYTHON) benches/model_sweeps.py --run "make model-sweeps" --rst doc/model_records.rst \
	    --trim-rst doc/model_trim.rst \
	    --csv build/model_sweeps/thd.csv $(patsubst %,$(MODEL_RUN)/%,$(MODEL_CORNERS)) \
	    > build/model_sweeps/records.txt || status=1; cat build/model_sweeps/records.txt; exit $$status

# Untrimmed input-referred offset at mid-rail at typical. A bench with no row runs either the
# plain corner or the samples, so the nominal run and the samples go to folders of their own.
offset: build
	signoff sim signoff/diverserailfilter.toml offset --corner tt --samples 0 --out $(OFFSET_RUN)/nominal
	signoff sim -j $(SIM_JOBS) signoff/diverserailfilter.toml offset --corner tt --samples $(OFFSET_SAMPLES) \
	    --out $(OFFSET_RUN)/samples
	$(PYTHON) scripts/offset_table.py $(OFFSET_RUN) --samples $(OFFSET_SAMPLES) --run "make offset"

# the controller through the stock OpenROAD flow on sky130hd, checked at its slow and fast corners
flow:
	signoff sim signoff/diverserailfilter.toml flow

clean:
	rm -rf build

# each block's shortest bench at the crossings the locked corners leave out, outside CI
crossings: build
	$(PYTHON) scripts/crossings.py --jobs 3 build/crossings.rst
