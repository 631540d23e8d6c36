# LIMOS logic on sg13g2_stdcell at 20 MHz, for the stock flow (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...)
LIMOS_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIMOS_RTL := $(abspath $(LIMOS_FLOW)/../rtl)

export DESIGN_NAME = limos_logic
export DESIGN_NICKNAME = limos_logic
export PLATFORM = ihp-sg13g2

# SystemVerilog through Yosys's own read_slang
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS = --threads 2
export VERILOG_FILES = $(LIMOS_RTL)/limos_logic.sv $(LIMOS_RTL)/limos_ctrl.sv $(LIMOS_RTL)/limos_readout.sv
export SDC_FILE = $(LIMOS_FLOW)/constraint.sdc

# SDC_FILE is unset by the CTS stage; post_cts.tcl reads it under this name
export LIMOS_SDC = $(LIMOS_FLOW)/constraint.sdc

# 50 ns leaves room for an area map
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 40

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree: the SDC is read again, then timing repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LIMOS_FLOW)/post_cts.tcl

# Tracks on the cells' grid; the platform's Metal1 and Metal3 to Metal5 miss it
export MAKE_TRACKS = $(LIMOS_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LIMOS_FLOW)/fastroute.tcl

# Plain fillers: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
