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

.PHONY: all cells rtl venv convert test check signoff logic-reset flow clean mismatch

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

# Magic layouts, each drawn by its own script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/integrator1.gds build/layout/core.gds
.PHONY: layout layout-picture

# The layouts' configurations also simulate the bias cell's schematic netlist
layout: cells $(LAYOUTS) build/extracted-core/core.spice

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D) && rm -f $@ $(@D)/$*.mag
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null || { cat $*.log; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "magic wrote no $@"; exit 1; }

# The core's extraction with the schematic's selft=0 on every npn13G2, because
# Magic extracts the HBTs with their emitter size alone and the kit's default
# would turn self-heating back on
build/extracted-core/core.spice: build/layout/core.gds build/cells/core.spice ardenz/extracted.py
	signoff extract -D core_netlist= --out build/extracted-core/log signoff/core.toml core
	python3 -m ardenz.extracted build/extracted/core.spice $@

# Integrator 1's extraction, as the macro's benches simulate it
build/extracted/integrator1.spice: build/layout/integrator1.gds build/cells/integrator1.spice
	signoff extract --out build/extracted-integrator1/log signoff/integrator1.toml integrator1

# The macro's cells as drawn, for runs outside sign-off: the extracted core and
# integrator 1, and every other cell from its schematic
DRAWN := core integrator1
build/cells/drawn.spice: build/extracted-core/core.spice build/extracted/integrator1.spice \
		$(filter-out $(DRAWN:%=build/cells/%.spice),$(NETLISTS))
	cat $^ > $@

# Pictures of the layouts for the documents
layout-picture: $(LAYOUTS)
	$(PYTHON_EXE) layout/plot.py build/layout/integrator1.gds doc/integrator1_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png

convert: venv cells rtl layout build/cells/drawn.spice
	$(PYTHON) -m ardenz.convert_bench --corner typical --trim --netlist build/cells/drawn.spice

logic-reset:
	tests/logic/run_reset.sh

flow:
	flow/run.sh

# Whole conversions at mismatch seeds 8, 24 and 26 side by side, outside CI.
# Each seed's x_error is taken against its own operating point; a seed that
# prints none fails the target.
mismatch: venv cells rtl layout build/cells/drawn.spice
	@pids=""; for seed in 8 24 26; do \
	  folder=build/mismatch/seed$$seed; rm -f $$folder/status; mkdir -p $$folder; \
	  echo "mismatch: converting seed $$seed in $$folder"; \
	  ( OMP_NUM_THREADS=1 $(PYTHON) -m ardenz.convert_bench --corner typical --seed $$seed --folder $$folder \
	      --netlist build/cells/drawn.spice \
	      > $$folder/convert.out 2>&1; echo $$? > $$folder/status ) & pids="$$pids $$!"; \
	done; \
	wait $$pids; failed=0; \
	for seed in 8 24 26; do \
	  folder=build/mismatch/seed$$seed; \
	  x_error=$$(sed -n 's/^x_error = //p' $$folder/convert.out); \
	  x_op=$$(sed -n 's/^x_op = //p' $$folder/convert.out); \
	  if [ -n "$$x_error" ] && [ -n "$$x_op" ]; then \
	    echo "mismatch: seed $$seed x_error = $$x_error (x_op = $$x_op)"; \
	  else \
	    echo "mismatch: seed $$seed printed no x_error"; failed=1; \
	  fi; \
	  if [ "$$(cat $$folder/status 2>/dev/null)" != 0 ]; then \
	    echo "mismatch: seed $$seed failed, see $$folder/convert.out"; tail -n 3 $$folder/convert.out; failed=1; \
	  fi; \
	done; \
	exit $$failed

# Block benches at crossed corners, outside CI; writes doc/crossed.rst
.PHONY: crossed
crossed: venv cells rtl
	$(PYTHON) -m ardenz.crossed

test: venv
	$(PYTHON) -m pytest -q tests

# Every configuration at once, each into its own log. The macro's spec check
# keeps only three cores busy while its conversions run, so the drawn blocks'
# configurations run beside it.
SIGNOFF_LOGS := build/signoff-logs

signoff: venv cells rtl layout
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config (log in $(SIGNOFF_LOGS)/$$name.log)"; \
	  ( start=$$(date +%s); signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$name.status; \
	    echo $$(( $$(date +%s) - start )) > $(SIGNOFF_LOGS)/$$name.seconds ) & \
	done; \
	wait
	@failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "==== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	  seconds=$$(cat $(SIGNOFF_LOGS)/$$name.seconds 2>/dev/null || echo unknown); \
	  echo "==== $$name took $$seconds s"; \
	  if [ "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" != 0 ]; then failed=1; fi; \
	done; \
	cat signoff/pending; \
	exit $$failed

check: test signoff
	$(MAKE) datasheet

# Datasheet and its plots from the sign-off outputs in build/signoff
.PHONY: datasheet
datasheet: venv
	$(PYTHON) -m ardenz.datasheet

clean:
	rm -rf build
