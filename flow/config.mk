# DABIM controller on IHP SG13G2

DABIM_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DABIM_ROOT := $(patsubst %/,%,$(dir $(DABIM_FLOW)))

# Design
export DESIGN_NAME = dabim_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(DABIM_ROOT)/rtl/dabim_ctrl.sv
export SDC_FILE = $(DABIM_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis
# The clock runs at 1 MHz, so map for area and give every adder a ripple
# carry in place of the flow's Kogge-Stone trees (63600 um2 against 69000 um2)
export ABC_AREA = 1
export SYNTH_OPERATIONS_ARGS = -extra-map $(DABIM_FLOW)/lcu_ripple.v

# Corners
# Take the kit's Liberty files, a later revision than the platform's copies,
# so that the flow and the supply bench's estimate read the same tables
KIT_LIB = $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(DABIM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DABIM_FLOW)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so the leaf
# clusters stay at 8 sinks and the root gets a buffer every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree
# The port delays count from the tree's mean clock arrival, which exists only
# once the tree is built. Repair therefore moves from the clock tree step into
# post_cts.tcl, which reads the constraints again, and the SDC path travels
# under a name of its own because the flow drops SDC_FILE before that step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DABIM_FLOW)/post_cts.tcl
export DABIM_SDC = $(SDC_FILE)

# Fill
# The flow fills after detailed routing, where decap cells break the routing
# rules, so fill with filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
