export DESIGN_NAME = harvest_cal
export DESIGN_NICKNAME = harvest_cal
export PLATFORM = sky130hd

# The strobe gate is read from the flow's own file, which holds the kit's cells in place of the
# behavioural latch.
export VERILOG_FILES = $(HARVEST_ROOT)/rtl/harvest_cal.sv $(HARVEST_ROOT)/flow/harvest_strobe_gate.v
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HARVEST_ROOT)/flow/constraint.sdc

# CORNERS
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# CLOCK TREE
# With the default clkbuf_16 the tree drew almost half of the logic's power.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# TIMING REPAIR AFTER THE TREE
# The stock step repairs before the constraints see the built tree, so it is skipped and redone
# with the constraints read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HARVEST_ROOT)/flow/post_cts.tcl
export HARVEST_SDC = $(HARVEST_ROOT)/flow/constraint.sdc

# The reset input gates the strobe clock, which stalls the stock metrics reports.
export SKIP_REPORT_METRICS = 1
