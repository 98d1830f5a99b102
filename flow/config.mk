# OpenROAD-flow-scripts design configuration of the slice logic on sky130hd.
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/run.sh runs it in a work folder of its
# own, outside the repository and outside $(FLOW_HOME).
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = dqslice_logic
export DESIGN_NICKNAME = dqslice_logic
export PLATFORM = sky130hd

# the same sources and include folder as the logic bench, read by Yosys's built-in slang front
# end as the lint test reads them (tests/test_rtl_lint.py)
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
# the generic synthesis leaves arithmetic to the flow's adder mapping; with Yosys's own ABC pass
# the loops' adders on sky130hd become slow ripple chains
export SYNTH_ARGS = -noabc
# no full-adder extraction: on the decoders' 256-bit shift-and-decrement it ran over six minutes
# without an end; the adders map through the flow's Kogge-Stone carry look-ahead instead
export ADDER_MAP_FILE :=

export SDC_FILE = $(FLOW_DIR)/constraints.sdc

# CORNERS
# the platform ships the typical library only; the flow repairs and reports at two corners of the
# kit's sky130_fd_sc_hd Liberty. slow: ss at -40 C and 1.60 V, below the slice's slowest supply
# (ss_cold, 1.71 V at -40 C), the nearest characterised point on the slow side. fast: ff at -40 C
# and 1.95 V, faster than the slice's ff_hot (1.89 V at 105 C), the fastest library, for hold.
# Synthesis maps on the platform's typical library (LIB_FILES).
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold is repaired to 50 ps beyond zero at the fast corner, so that the routed wires' coupling
# and the last legalisation leave it met
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
# some 900 ports, 765 of them thermometer lines, need the die's edge more than the cells need area
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# the detailed router's seed, the flow's only random choice
export OR_SEED = 1

# the incremental repair after global routing ends in DRT-9419 here after a far-missed clock;
# timing is repaired after clock tree synthesis and checked on the routed design
export SKIP_INCREMENTAL_REPAIR = 1

# worst slack and power at each corner for the bench (outdrift.flow), after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_figures.tcl

# make lvs is left out: as installed, the sky130hd deck cannot read a resistor of the cells' CDL
