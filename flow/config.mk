# zw_logic through the stock ORFS flow on sky130hd
export DESIGN_NAME = zw_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/zw_sar.sv $(DESIGN_DIR)/../rtl/zw_avg.sv \
                      $(DESIGN_DIR)/../rtl/zw_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/zw_logic.sdc

# Kit Liberty nearest the logic rail's ends, none exact: ss 1.60 V at -40 C
# (below VDDL's 1.62 V, and slower than at 100 C), ff 1.95 V at -40 C
# (the kit's highest voltage, fastest flops)
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Small fixed floorplan, wide enough for the grid's met4 and met5 straps
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 10 10 120 120
export PLACE_DENSITY = 0.40

export HOLD_SLACK_MARGIN = 0.1

# slack of each corner into reports/.../6_corner_slack.rpt
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
