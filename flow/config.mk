# pap_counter through the stock OpenROAD-flow-scripts on ihp-sg13g2 (flow/run.sh passes PAP_ROOT)
export DESIGN_NAME     = pap_counter
export DESIGN_NICKNAME = pap_counter
export PLATFORM        = ihp-sg13g2

# DESIGN
# Yosys's own SystemVerilog front end reads the RTL, and maps gate_open to a latch with its own reset
export VERILOG_FILES      = $(PAP_ROOT)/rtl/pap_counter.sv
export VERILOG_TOP_PARAMS = K 64
export SDC_FILE           = $(PAP_ROOT)/flow/pap_counter.sdc

# CORNERS
# the flow repairs both corners; synthesis maps at typical
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ROUTING
# tracks on the cells' 0.48 um by 0.42 um grid, which the platform's tracks miss
export MAKE_TRACKS   = $(PAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PAP_ROOT)/flow/fastroute.tcl

# FILL
# fill cells alone: the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
