# ORFS design config for the trim SAR (sky130hd, tester clock 32.768 kHz)
export DESIGN_NAME     = aloteg_trim_sar
export DESIGN_NICKNAME = aloteg_trim_sar
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ALOTEG_ROOT)/rtl/aloteg_trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ALOTEG_ROOT)/flow/aloteg_trim_sar.sdc

# timing corners for repair
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A fixed 60 um die: the stock grid's met4 and met5 straps are 27 um apart, so a die sized
# from utilization alone (a few dozen cells) would get no strap.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.65

export OR_SEED = 1
