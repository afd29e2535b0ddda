export DESIGN_NAME = sagwake_seq
export PLATFORM = ihp-sg13g2

# Paths count from this file, whatever folder make runs in (taken before any other file is included)
SAGWAKE_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SAGWAKE_ROOT := $(patsubst %/,%,$(dir $(SAGWAKE_FLOW)))
export PDK_ROOT ?= /opt/pdk
SAGWAKE_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(SAGWAKE_ROOT)/rtl/sagwake_seq.sv
export SDC_FILE = $(SAGWAKE_FLOW)/sagwake_seq.sdc
# Yosys's own reader takes this file too; slang (built into this yosys) is the front end of the project's own synthesis
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
# The kit's own views, the same that the project's synthesis and the timing in run_flow.sh read
# (the platform's copies are an older revision). Both corners are repaired, not the typical one alone.
export TYP_LIB_FILES = $(SAGWAKE_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(SAGWAKE_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SAGWAKE_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
# Hold is repaired to 100 ps above zero: sync1 and sync2 share a phi1 edge, and with 50 ps the fast corner kept 64 ps
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# 26 cells after repair. The platform's ring needs the 17.5 um margin.
export DIE_AREA = 0 0 61 61
export CORE_AREA = 17.5 17.5 43.5 43.5
export PLACE_DENSITY = 0.5
export PDN_TCL = $(SAGWAKE_FLOW)/pdn.tcl
# Tracks on the cells' grid (0.48 um sites, 3.78 um rows)
export MAKE_TRACKS = $(SAGWAKE_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(SAGWAKE_FLOW)/fastroute.tcl
# Filler cells only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
