# flow/config.mk: funl_trim through the kit's stock OpenROAD flow (ORFS, platform sky130hd). flow/run.sh passes
# this file as DESIGN_CONFIG, with WORK_HOME outside $FLOW_HOME; the flow's own defaults hold for the rest.
FUNL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = funl_trim
export DESIGN_NICKNAME = funl_trim
export PLATFORM = sky130hd

# Yosys's built-in SystemVerilog front end (read_slang), in the stock synthesis script.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FUNL_ROOT)/rtl/funl_trim.sv
export SDC_FILE = $(FUNL_ROOT)/flow/constraint.sdc

# Repair and timing at both ends of the macro's corners: ss_hot is 1.62 V 105 C, ff_cold 1.98 V -40 C; the
# nearest Liberty views are ss 1.60 V 100 C and ff 1.95 V -40 C. Synthesis keeps the platform's tt view.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns past zero, so that the extracted parasitics of the routed block keep it positive.
export HOLD_SLACK_MARGIN = 0.1

# About 170 cells (1,440 um2 with the flow's buffers): a square core at 35% leaves room for hold buffers
# and gives 14 pins room on the edges.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
