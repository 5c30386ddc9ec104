export DESIGN_NAME = vq_cal
export PLATFORM = sky130hd

export VERILOG_FILES = rtl/vq_cal.sv
export SDC_FILE = flow/constraint.sdc

# slow for setup at 105 C, fast for hold at -40 C
PDK_ROOT ?= /opt/pdk
CELL_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1
