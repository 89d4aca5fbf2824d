# Control logic through the stock OpenROAD flow on ihp-sg13g2
FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
STDCELL_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = tobel_therm_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/tobel_therm_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners from the kit's Liberty, and its typical view for synthesis
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 20
export PLACE_DENSITY    = 0.6

# repair
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100

# The Liberty's fanout limit of 8 binds the clock tree too, so leaves are clustered by 8 at
# most and the root is buffered along its length.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's decap cells are left out of the fill, as sign-off's closing notes for
# ihp-sg13g2 advise.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
