export DESIGN_NAME = litos_cal
export DESIGN_NICKNAME = litos_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LITOS_ROOT)/rtl/litos_cal.sv
export SDC_FILE = $(LITOS_ROOT)/flow/litos_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# kit liberty at both corners, so the flow repairs slow and fast alike
LITOS_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LITOS_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LITOS_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(LITOS_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 applies to the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid, and decaps left out of the fill
export MAKE_TRACKS = $(LITOS_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(LITOS_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
