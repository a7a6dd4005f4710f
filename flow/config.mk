# config.mk: th_clkgen (rtl/th_clkgen.sv), the phase generator, through the stock
# OpenROAD-flow-scripts flow on sky130hd. Run by benches/flow.sh:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run folder> NUM_CORES=2
# Every output (results, logs, reports, objects) lands under WORK_HOME, a run folder outside
# the repository (the bench's $SIGNOFF_DIR, or build/flow/run); $FLOW_HOME is only read.

TH_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TH_ROOT     := $(patsubst %/,%,$(dir $(TH_FLOW_DIR)))
TH_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = th_clkgen
export DESIGN_NICKNAME = th_clkgen
export PLATFORM        = sky130hd

# SystemVerilog (always_ff, logic) read by slang, which is built into yosys (read_slang)
export VERILOG_FILES      = $(TH_ROOT)/rtl/th_clkgen.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TH_FLOW_DIR)/constraint.sdc
# SDC_FILE is unset after synthesis; flow/post_cts.tcl reads the SDC again under this name
export TH_SDC_FILE        = $(TH_FLOW_DIR)/constraint.sdc

# Two corners, repaired together, from the kit's hd Liberty: slow = ss at 1.60 V and 100 C
# (of its hot ss views, the one nearest below the project's 1.7 V floor) and fast = ff at
# 1.95 V and -40 C (the ff view nearest above its 1.9 V ceiling). The kit has no 125 C view of
# these cells. Synthesis (yosys, abc) maps with the platform's tt
# Liberty; every OpenROAD step loads slow and fast.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(TH_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TH_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair after the tree, with the SDC read again (signoff help closing)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TH_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# Port buffers: buffer_ports otherwise takes the delay cell clkdlybuf4s15_1 (0.6 ns, 0.34 ns
# slew into 20 fF at slow) for every port; the phase lines want a plain buffer's edges.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# About 40 cells: a fixed 60 um square die keeps two met4/met5 straps of the platform's grid
# (pitch 27 um) over the core.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# The detailed router's seed (the only seed of the flow), fixed
export OR_SEED   = 1
export NUM_CORES ?= 2
