# punch-sar build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES   := sar_sample sar_dac_switch sar_comparator

# xschem keeps state in HOME, which CI may leave empty
ifeq ($(strip $(HOME)),)
HOME := $(CURDIR)/build/home
endif
export HOME
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all build netlists rtl unit test clean delay-png datasheet

include layout/layout.mk

all: build
	@echo "== main job: one fast conversion of each test input at the typical corner"
	signoff sim signoff/punch_sar.toml demo --corner typical
	@cat build/signoff/punch_sar.sim.demo/spec/demo/typical/post.log

build: netlists spice/sar_cdac.spice rtl layout

# Netlist xschem leaves
netlists: $(NETLISTS)

# A leaf's symbol template, all but its name, gives the .subckt parameters and their defaults
.SECONDEXPANSION:
build/xschem/%.spice: xschem/%.sch $$(wildcard xschem/$$*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@params=$$(sed -n 's/^template="name=[^ ]* *\(.*\)"$$/\1/p' xschem/$*.sym 2>/dev/null); \
	if [ -n "$$params" ]; then sed -i "s/^\.subckt $* .*/& $$params/" $@; fi

# Type out the capacitor arrays
spice/sar_cdac.spice: spice/sar_cdac.tcl
	tclsh spice/sar_cdac.tcl > $@.tmp && mv $@.tmp $@

# Compile the logic for d_cosim
rtl: build/rtl/sar_logic_cosim.vvp

build/rtl/sar_logic_cosim.vvp: rtl/sar_logic.sv rtl/sar_logic_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

unit: rtl
	tclsh tests/run.tcl

test: build unit
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Run each block's shortest bench once at the corner crossings, two at a time, outside CI
.PHONY: crossings
crossings: build
	tclsh crossings/run.tcl crossings/punch_sar_crossings.toml 2

# Run the SAR logic through the kit's stock OpenROAD flow and print its slack and violations
.PHONY: flow
flow:
	tclsh flow/run.tcl

# Plot the comparator delay from a sign-off run's cmp_sweep folders
SWEEP_RUNS ?= build/signoff/punch_sar/spec/cmp_sweep
delay-png:
	$(PYTHON_EXE) doc/plot_delay.py $(SWEEP_RUNS) doc/comparator_delay.png

# Write doc/datasheet.md and its charts from a sign-off run's values, naming the run
SPEC_RUNS ?= build/signoff/punch_sar/spec
RUN ?= a local run of make test
datasheet: delay-png
	$(PYTHON_EXE) doc/datasheet.py $(SPEC_RUNS) "$(RUN)"

clean:
	rm -rf build

# Convert a near-Nyquist sine on the model with the typical-corner parameters
.PHONY: model
model:
	@mkdir -p build/model
	tclsh scripts/sndr.tcl model model/typical.params build/model 1.1 0.5
