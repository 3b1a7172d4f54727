# SAR logic on sky130hd

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_FLOW_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(LOGIC_FLOW_ROOT)/flow/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Time every register at both ends of the kit's Liberty range. The kit has
# no sky130_fd_sc_hd Liberty at 1.0 V or 1.2 V, so the slowest (1.28 V) and
# fastest (1.95 V) views stand in for the slow and fast corners.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep the die small
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export CORE_MARGIN = 2
