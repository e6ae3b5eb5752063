UNAZCA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk

export DESIGN_NAME = unazca_ctrl
export DESIGN_NICKNAME = unazca_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(UNAZCA_FLOW)/../rtl/unazca_ctrl.sv
export SDC_FILE = $(UNAZCA_FLOW)/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair corners, the slow one cold because these cells are slower cold at 1.6 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
