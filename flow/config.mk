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
# Yosys's generic ABC pass is skipped, so that the flow's own ABC step maps the logic on the
# Liberty once
export SYNTH_ARGS = -noabc
# no full-adder extraction: on the decoders' 256-bit shift-and-decrement it ran over six minutes
# without an end; techmap and ABC map the adders instead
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
# 35% of the core in synthesised cells; the repair's buffers and the clock trees take it to 52%,
# where the router ends with no violation
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# the detailed router's seed, the flow's only random choice
export OR_SEED = 1

# no repair after global routing: with setup missed by tens of ns (doc/notes/flow-setup-paths.md)
# it only adds buffers and CPU, and such a repair of a far-missed clock has stopped the detailed
# router with DRT-9419; timing is repaired after clock tree synthesis and checked when routed
export SKIP_INCREMENTAL_REPAIR = 1

# worst slack and power at each corner for the bench (outdrift.flow), after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_figures.tcl

# make lvs is left out: as installed, the sky130hd deck cannot read a resistor of the cells' CDL
