# ---------------------------------------------------------------------------
# config.mk      menta_logic through the sky130hd flow
# ---------------------------------------------------------------------------

export DESIGN_NAME     = menta_logic
export DESIGN_NICKNAME = menta_logic
export PLATFORM        = sky130hd

# The law package comes first, because menta_temperature imports it
export VERILOG_FILES = $(MENTA_ROOT)/rtl/menta_law_pkg.sv \
                       $(MENTA_ROOT)/rtl/menta_decimator.sv \
                       $(MENTA_ROOT)/rtl/menta_temperature.sv \
                       $(MENTA_ROOT)/rtl/menta_logic.sv
export SDC_FILE      = $(MENTA_ROOT)/flow/menta_logic.sdc

# SystemVerilog through the slang front end built into Yosys
export SYNTH_HDL_FRONTEND = slang

# Yosys reads the law's coefficient table as a ROM of 2^(SEGMENT_BITS + 2)
# rows (5,376 bits for 64 segments of 21 bits), above the flow's default
# guard of 4,096 bits against RAMs built of flip-flops. The ROM's contents
# are constant and are mapped to gates, so the guard is raised.
export SYNTH_MEMORY_MAX_BITS = 8192

# Slow and fast corners, both repaired
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repeatable runs
export OR_SEED   = 1
export NUM_CORES = 2
