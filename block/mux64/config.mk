# ---------------------------------------------------------------------------
# config.mk
# OpenROAD-flow-scripts design of the routed test block
# ---------------------------------------------------------------------------

BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT      := $(abspath $(BLOCK_DIR)/../..)
CELLS     := wt_tgmux2_1 wt_tmux2i_1 wt_tgseg8i_1 wt_selbuf_4

export DESIGN_NAME     = mux64
export DESIGN_NICKNAME = mux64
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/mux64.v
export SDC_FILE      = $(BLOCK_DIR)/mux64.sdc

# ---------------------------------------------------------------------------
# Library views
# ---------------------------------------------------------------------------

export ADDITIONAL_LEFS      = $(foreach cell,$(CELLS),$(ROOT)/cells/$(cell)/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(CELLS),$(ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS  = $(ROOT)/lib/whittle_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ROOT)/lib/whittle_ss_1p08V_125C.lib

# Synthesis and repair never pick a library cell of their own
export DONT_USE_CELLS += $(CELLS)

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

# The platform's power grid needs a core of 100 um or more
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140

# Cells spread over the core at 0.40, near the least density the placer
# accepts, because pin access in global routing then took 126 s on two
# cores against 157 s at the platform's 0.65
export PLACE_DENSITY = 0.40

# Buffers every 20 um along the clock tree, because without them the root
# buffer drove 16 branches against the kit's default_max_fanout of 8
export CTS_BUF_DISTANCE = 20

# Library instances and their nets are held from floorplan on, and let go
# only while the power grid connects their supply pins
export WHITTLE_HELD_CELLS = $(CELLS)
export PRE_FLOORPLAN_TCL  = $(ROOT)/whittle/hold.tcl
export PRE_PDN_TCL        = $(ROOT)/whittle/release.tcl
export POST_PDN_TCL       = $(ROOT)/whittle/hold.tcl

# ---------------------------------------------------------------------------
# Fill
# ---------------------------------------------------------------------------

# The kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

# Detailed routing takes the access points that global routing wrote to the
# database, because no cell moves between the two steps and working them out
# again took 140 s of the flow's 346 s on two cores. The flow drops its own
# arguments when this is set, so they are repeated. A diode added by the
# antenna repair after detailed routing would have no access points, and the
# block has needed none.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
                             -drc_report_iter_step 5 -no_pin_access
