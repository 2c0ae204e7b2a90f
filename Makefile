# Ardenz build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONTROL := build/rtl/ardenz_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cells rtl convert test check signoff logic-reset flow clean

all: cells rtl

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

convert: cells rtl
	$(PYTHON) -m ardenz.convert_bench --corner typical --trim

logic-reset:
	tests/logic/run_reset.sh

flow:
	flow/run.sh

test:
	$(PYTHON) -m pytest -q tests

signoff: cells rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	cat signoff/pending

check: test signoff

clean:
	rm -rf build
