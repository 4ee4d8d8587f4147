# ----------------------------------------------------------------------
# config.mk  stock flow settings of rostank_band_select on sky130hd
# ----------------------------------------------------------------------

export DESIGN_NAME     = rostank_band_select
export DESIGN_NICKNAME = rostank_band_select
export PLATFORM        = sky130hd

# sources, read through the slang front end of Yosys
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(PROJECT_ROOT)/rtl/rostank_band_select.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE             = $(PROJECT_ROOT)/flow/rostank_band_select.sdc

# abc takes the period in picoseconds, while the flow would hand it the
# SDC's nanoseconds and so ask for a circuit 1000 times faster
export ABC_CLOCK_PERIOD_IN_PS = 20800

# The slow corner is the kit's slowest library, 1.60 V at -40 C, below
# the rail's 1.71 V. The fast one is its fastest, 1.95 V at -40 C, the
# nearest to the rail's 1.98 V.
SKY130_HD_LIB        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# timing repair after the tree, with the port budgets taken from it
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export BAND_SELECT_SDC        = $(SDC_FILE)
