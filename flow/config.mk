# risa_logic through the stock flow, run from a copy of this folder by flow/flow.py
export DESIGN_NAME = risa_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(WORK_HOME)/risa_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(WORK_HOME)/risa_logic.sdc

# The kit's slow and fast libraries around the converter's 1.62 to 1.98 V and 0 to 70 C
LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The ports face the array and the converter's pins inside the macro, not a pad, so they get
# no buffers. The 13 that the flow placed otherwise leak 196 nW (100 nA) by the leakage figures
# of the ff_100C_1v95 library, a tenth of what power-down may draw at fast_hot.
export DONT_BUFFER_PORTS = 1

# About twenty cells at a usual utilisation leave no room for the pins and power stripes, so
# the die is fixed
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.3
