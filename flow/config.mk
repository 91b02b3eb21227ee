# Stock ORFS flow on the sequencer (ihp-sg13g2, sg13g2_stdcell)
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export PLATFORM_TCL = $(FLOW_DIR)/timer.tcl

# corners
# The kit has no Liberty at the macro's slow corner (ss, 1.0 V, -40 C). We use its slow (1.08 V,
# 125 C) and fast (1.32 V, -40 C) files, the pair for a 1.2 V supply, and synthesise against slow.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05

# floorplan
# The core has a fixed size, because the platform grid's TopMetal straps need more than 53.6 um
# of core each way (PDN-0185), and a core sized by utilisation shrinks with the logic. 125 sites
# by 16 rows is 60.0 x 60.48 um, in the platform's 17.5 um margin snapped to the site grid.
export DIE_AREA = 0 0 95.52 98.28
export CORE_AREA = 17.76 18.9 77.76 79.38

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
