# Ardenz build and checks

VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONTROL := build/rtl/ardenz_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cells rtl venv convert test check signoff logic-reset flow clean

all: cells rtl

# Python environment, made on first use
venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

cells: $(NETLISTS) build/cells/all.spice

# Netlist one leaf cell; xschem needs its own folder under HOME
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/cells/all.spice: $(NETLISTS)
	cat $^ > $@

rtl: $(CONTROL)

# Verilator library for d_cosim; vlnggen names it after the first .v file
$(CONTROL): rtl/ardenz_cosim.v rtl/ardenz_control.sv
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen ../../rtl/ardenz_cosim.v ../../rtl/ardenz_control.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat $(@D)/vlnggen.log; exit 1; }

# Magic layout of the first integrator, drawn by its script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/integrator1.gds
.PHONY: layout layout-picture

layout: $(LAYOUT)

$(LAYOUT): layout/integrator1.tcl
	@mkdir -p $(@D) && rm -f $@ $(@D)/*.mag
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/integrator1.tcl > magic.log 2>&1 < /dev/null || { cat magic.log; exit 1; }
	@test -s $@ || { cat $(@D)/magic.log; echo "magic wrote no $@"; exit 1; }

# Picture of the layout for the documents
layout-picture: $(LAYOUT)
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/integrator1_layout.png

convert: venv cells rtl
	$(PYTHON) -m ardenz.convert_bench --corner typical --trim

logic-reset:
	tests/logic/run_reset.sh

flow:
	flow/run.sh

# Block benches at crossed corners, outside CI; writes doc/crossed.rst
.PHONY: crossed
crossed: venv cells rtl
	$(PYTHON) -m ardenz.crossed

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv cells rtl layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	cat signoff/pending

check: test signoff
	$(MAKE) datasheet

# Datasheet and its plots from the sign-off outputs in build/signoff
.PHONY: datasheet
datasheet: venv
	$(PYTHON) -m ardenz.datasheet

clean:
	rm -rf build
