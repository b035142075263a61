PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK ?= sky130A

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/zonetrim.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

LEAVES := $(basename $(notdir $(wildcard design/xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL := design/rtl/cal_ctrl.sv design/rtl/cal_cosim.sv
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists rtl logic sizing crossing late-iref load-mismatch data-timing test pytest signoff pending clean

all: netlists rtl layout merged
	signoff sim $(CONFIG) top --corner tt

netlists: $(NETLISTS)

# leaves are netlisted one at a time with an in-memory undo buffer, because xschem
# needs its own folder under HOME and parallel runs in one second can fail
build/xschem/%.spice: design/xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

.NOTPARALLEL: $(NETLISTS)

rtl: build/rtl/cal_cosim.vvp build/tb/hold_codes.vvp

build/rtl/cal_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s cal_cosim $(RTL)

build/tb/hold_codes.vvp: tb/hold_codes.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s hold_codes $<

# logic bench outside signoff
logic:
	SIGNOFF_DIR=build/logic $(PYTHON) tb/logic.py

# each Magic script runs in its own folder under build/layout, so that nothing lands in the
# source tree and parallel runs stay apart
# draw.tcl and cml_frame.tcl hold the helpers that the scripts source
HELPERS := draw cml_frame
DRAWN := $(filter-out $(HELPERS),$(basename $(notdir $(wildcard design/layout/*.tcl))))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: design/layout/%.tcl $(HELPERS:%=design/layout/%.tcl)
	@mkdir -p build/layout/$*
	@rm -f $@ build/layout/$*/$*.gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/$*.log; echo "magic wrote no layout for $*"; exit 1; }
	mv build/layout/$*/$*.gds $@

# the whole-circuit benches join the parallel fingers of the drawn CML cells and comparator,
# because Magic's one device a finger makes four times as many devices
MERGED_CELLS := cml_buf cml_mux cal_cmp
MERGED := $(MERGED_CELLS:%=build/merged/%.spice)

merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds build/xschem/%.spice tb/merge_devices.py
	signoff extract signoff/$*.toml $* >build/layout/$*/extract.log 2>&1 || { cat build/layout/$*/extract.log; exit 1; }
	$(PYTHON) tb/merge_devices.py build/extracted/$*.spice $@

.PHONY: merged

layout-png: $(LAYOUTS)
	@for cell in $(DRAWN); do $(PYTHON_EXE) design/layout/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

.PHONY: layout layout-png

sizing:
	$(PYTHON) sizing/array.py
	$(PYTHON) sizing/cml.py
	$(PYTHON) sizing/cmp.py

# glitch sweep for doc/crossing_sweep.txt
crossing:
	$(PYTHON) sizing/crossing.py

# design review runs DR2, DR12
late-iref: netlists rtl layout merged
	$(PYTHON) tb/record.py late_iref doc/late_iref.txt

load-mismatch: netlists rtl layout merged
	$(PYTHON) tb/record.py load_mismatch doc/load_mismatch.txt

# setup and hold of d[5:0] for the datasheet
data-timing: netlists rtl layout merged
	$(PYTHON) tb/record.py data_timing doc/data_timing.txt ss_cold ff_hot

pytest:
	$(PYTHON) -m pytest -q tests

# datasheet from make test runs
SIGNOFF_RUN ?= build/signoff/zonetrim
datasheet:
	$(PYTHON) tb/datasheet_plots.py $(SIGNOFF_RUN) doc
	$(PYTHON) tb/datasheet_table.py $(CONFIG) $(SIGNOFF_RUN) doc/datasheet_figures.rst README.md

.PHONY: datasheet

# cal_ctrl OpenROAD flow and slack
flow:
	$(PYTHON) flow/cal_ctrl/run.py

.PHONY: flow

signoff: netlists rtl layout merged
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo "none"

# every part runs before the verdict
test: netlists rtl layout merged
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
