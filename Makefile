# Hogpass build
SHELL := /bin/bash
PYTHON ?= build/venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists venv model macro plots records mismatch crossings unit-test signoff test clean layout

all: macro

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# Netlist each leaf cell from its schematic
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Compile the Verilog-A model for ngspice
model: build/model/hogpass.osdi

build/model/hogpass.osdi: model/hogpass.va
	@mkdir -p build/model
	openvaf $< -o $@

# Trim the macro at tt and print its figures. signoff prints a testbench's output only when it
# ends, so say first what runs and where its progress goes.
macro: venv netlists layout model
	@echo "Trimming the macro at tt: the tune and function testbenches, 10 to 15 minutes on two cores."
	@echo "signoff prints the figures when both end. Progress: build/signoff/macro/spec/tune/tt/command.log"
	@echo "and build/signoff/macro/spec/function/tt/command.log (tail -f either)."
	signoff sim signoff/hogpass.toml tune function --corner tt --samples 0 -j 2 --out build/signoff/macro

# Plot the trimmed response at the three corners against the prototype
plots: venv netlists layout model
	signoff sim signoff/hogpass.toml tune --corner tt,ss_cold,ff_hot --samples 0 --out build/signoff/plots
	$(PYTHON) -m hogpass.plot build/signoff/plots/spec/tune doc/response.png

# Long records from the model at tt, with transistor points, plotted into doc/
records: venv netlists layout model
	commit=$$(git describe --always --dirty); \
	signoff sim records/records.toml records --corner tt --samples 0 --out build/signoff/records && \
	$(PYTHON) -m hogpass.records build/signoff/records/spec/records/tt doc --commit $$commit

# Summarise 100 mismatch samples of the trim at tt, even when a sample fails, then fail with signoff's status
mismatch: venv netlists layout model
	status=0; \
	signoff sim signoff/hogpass.toml tune --corner tt --samples 100 -j 4 --out build/signoff/mismatch || status=$$?; \
	$(PYTHON) -m hogpass.mismatch build/signoff/mismatch build/signoff/mismatch/summary.md --plot doc/mismatch.png && exit $$status

# Plot the wake-up at tt for the trimmed, lowest and highest codes
doc/wake.png: venv netlists layout model
	status=0; \
	signoff sim signoff/hogpass.toml wake --corner tt --samples 0 --out build/signoff/wakeplot || status=$$?; \
	$(PYTHON) -m hogpass.wakeplot build/signoff/wakeplot $@ && exit $$status

# Run each block's shortest testbench once at the crossings of the specification's ranges
CROSSINGS := ss_cold_1v89,ff_hot_1v71,ss_cold_rc_low,ff_hot_rc_high
crossings: venv netlists layout model
	signoff sim corners/crossings.toml unit loops startup powerdown wake tune cmgain drift \
	  --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

# Draw every drawn cell in Magic, one script a cell. Magic exits 0 after a Tcl error, so the
# old GDS is removed first and the new one must exist afterwards.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_CELLS := ladder bias reference vf_string vq_string tap_tree regulator buffer cm_reference

layout: $(LAYOUT_CELLS:%=layout-%)

layout-%:
	@mkdir -p build/layout
	rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@grep "Magic DRC errors" build/layout/$*.log
	@test -s build/layout/$*.gds || { cat build/layout/$*.log; echo "layout/$*.tcl wrote no GDS"; exit 1; }

# Pictures of the drawn ladder, and of the other drawn cells side by side
doc/ladder_layout.png: layout/ladder.tcl layout/plot.py
	$(MAKE) layout-ladder
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/ladder.gds $@

doc/cells_layout.png: $(LAYOUT_CELLS:%=layout/%.tcl) layout/plot.py
	$(MAKE) layout
	$(KLAYOUT_PYTHON) layout/plot.py $(filter-out build/layout/ladder.gds,$(LAYOUT_CELLS:%=build/layout/%.gds)) $@

unit-test: venv
	$(PYTHON) -m pytest -q tests

# Run every check of the three configurations, print what is still pending, and fail on SIGNOFF FAIL
signoff: venv netlists layout model
	@echo "Running the whole sign-off of the three configurations, 30 minutes or more on 8 cores. Each testbench"
	@echo "writes its progress to a command.log under build/signoff/NAME/spec/BENCH/ as it runs."
	status=0; \
	signoff run signoff/hogpass_core.toml || status=1; \
	signoff run signoff/hogpass_blocks.toml || status=1; \
	signoff run signoff/hogpass.toml || status=1; \
	echo "Pending (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

test: unit-test signoff

clean:
	rm -rf build/netlist build/signoff build/xschem-home
