# ---------------------------------------------------------------------------
# config.mk      menta_decimator through the sky130hd flow
# ---------------------------------------------------------------------------

export DESIGN_NAME     = menta_decimator
export DESIGN_NICKNAME = menta_decimator
export PLATFORM        = sky130hd

export VERILOG_FILES = $(MENTA_ROOT)/rtl/menta_decimator.sv
export SDC_FILE      = $(MENTA_ROOT)/flow/menta_decimator.sdc

# SystemVerilog through the slang front end built into Yosys
export SYNTH_HDL_FRONTEND = slang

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
