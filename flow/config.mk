PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_decoder
export PLATFORM = sky130hd

export WORK_HOME = $(PROJECT_ROOT)/build/flow

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/trim_decoder.sdc
# the flow's scan of the SDC would hand abc the text $period
export ABC_CLOCK_PERIOD_IN_PS = 20000

# the kit's slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# room for the met4 and met5 straps of the stock grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

export NUM_CORES = 2
export OR_SEED = 1
