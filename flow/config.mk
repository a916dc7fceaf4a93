export DESIGN_NAME = norsa_seq
export DESIGN_NICKNAME = norsa_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(NORSA_ROOT)/rtl/norsa_seq.sv
export SDC_FILE = $(NORSA_ROOT)/flow/norsa_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The block holds some thirty cells. The core is sized for the platform's met4 and met5 straps
# (27 um pitch), not for the cells.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# CORNERS
# ss at 1.40 V and -40 C lies below the lowest VDDD (1.42 V) and the coldest corner, and ff at
# 1.95 V and -40 C is the fastest view near the highest VDDD (1.98 V).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
