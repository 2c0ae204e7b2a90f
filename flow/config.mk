# Ardenz control logic, ORFS configuration

export ARDENZ_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = ardenz_control
export DESIGN_NICKNAME = ardenz_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ARDENZ_ROOT)/rtl/ardenz_control.sv
export SDC_FILE = $(ARDENZ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Keep a tiny die with the 100 um core 25 um inside it, which the power ring needs
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.6

# Hold clock tree clusters to the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill with filler cells only, because decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Align tracks to the cell grid to cut routing time
export MAKE_TRACKS = $(ARDENZ_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

export OR_SEED = 1
