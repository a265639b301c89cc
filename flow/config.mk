# The self-test logic through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2).
# flow/run.py calls the flow's Makefile with DESIGN_CONFIG pointing here, WORK_HOME under build/ and
# SELFTEST_RTL naming the source (rtl/selftest.sv).
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = selftest
export PLATFORM    = ihp-sg13g2
export VERILOG_FILES = $(SELFTEST_RTL)
export SDC_FILE      = $(FLOW_DIR)/selftest.sdc
# SystemVerilog through Yosys's slang frontend
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs one corner unless it is given both: slow 1.08 V 125 C, fast 1.32 V -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired to 50 ps past zero, so that the routed design keeps its hold slack after extraction.
export HOLD_SLACK_MARGIN = 0.05

# A small die near 60 % utilisation: 55 % of synthesis's cells, which the repair and clock buffers bring
# to about 58 %. The platform's 17.5 um margin holds the power ring.
export CORE_UTILIZATION = 55

# Liberty's fanout limit of 8 binds the clock tree too: leaf clusters of 8, root buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y) and a lighter layer adjustment.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells: decap gate leakage would take the logic's power-down budget (R10).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# No buffer on any port: every cell leaks in the power-down row (R10), and the ports are driven and
# loaded inside the macro (the SDC's driver and load). REF keeps its one load, the gate with EN (R1):
# its net is also made dont-touch before placement, so that no repair or tree buffer joins it.
export DONT_BUFFER_PORTS = 1
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/keep_ref.tcl
# The routed Verilog keeps the physical cells that hold devices (antenna diodes); fill goes.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/write_netlist.tcl
