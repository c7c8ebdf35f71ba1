# config.mk: the loop's logic through OpenROAD-flow-scripts on ASAP7 (DESIGN_CONFIG of flow/run.sh).
# Paths count from this folder; the flow itself stays at $FLOW_HOME and writes under build/flow.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM        = asap7
export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl

# The synthesisable logic: every file of rtl/ but the co-simulation wrapper, read by Yosys's read_slang.
export VERILOG_FILES      = $(filter-out %/pll_ctrl_cosim.sv,$(sort $(wildcard $(ROOT_DIR)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/pll_ctrl.sdc

# LVT cells; synthesis maps against the slow (WC) Liberty; the resizer and the timer see the slow and
# the fast corners together.
export ASAP7_USE_VT   = LVT
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Synthesis. ABC maps for area (fewer cells, less to route), with the reference's period as its
# target: the SDC names its periods through Tcl variables, which the flow's own search for a period
# can't read, so the period is given here. ADDER_MAP_FILE is emptied: with the kit's adder map
# (extract_fa, then its half- and full-adder cells) the fast counter's 12-bit incrementer became a
# chain of half-adder cells that ABC can't restructure, and missed ckdiv's 416 ps by 131 ps at the
# slow corner after routing; with Yosys's own adders mapped by ABC it meets it.
export ABC_CLOCK_PERIOD_IN_PS = 4000
export ABC_AREA               = 1
export ADDER_MAP_FILE         =

# Floorplan and placement: a square core at 45 % utilisation, with room for the repair buffers (at
# 35 % with density 0.50, and at 55 % with 0.70, detailed routing took more CPU time).
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Repair past zero, so that extraction after routing keeps the slack positive.
export SETUP_SLACK_MARGIN = 25
export HOLD_SLACK_MARGIN  = 20

# The per-corner report that benches/flow.py reads.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
