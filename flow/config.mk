export DESIGN_NAME = capture
export DESIGN_NICKNAME = capture
export PLATFORM = sky130hd

export VERILOG_FILES = $(CAPTURE_ROOT)/rtl/capture.sv
export SDC_FILE = $(CAPTURE_ROOT)/flow/capture.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast libraries bound the supply and temperature range of the converter
export CORNERS = slow fast
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# a core wide enough for two straps of the stock grid on met4 and met5
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60

export POST_FINAL_REPORT_TCL = $(CAPTURE_ROOT)/flow/corners.tcl
