# ==============================================================================
# config.mk  ORFS design configuration for niscal_search
# ==============================================================================

# flow.py copies this file, the SDC and the RTL into one folder and names it
# on the make command line as DESIGN_CONFIG.
FLOW_INPUTS := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME     = niscal_search
export DESIGN_NICKNAME = niscal_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_INPUTS)niscal_search.sv
export SDC_FILE      = $(FLOW_INPUTS)constraint.sdc

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# Area mapping is used because the 31.25 ns period leaves wide margins. The
# speed script gave 498 cells against 379.
export ABC_AREA = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast

# Hold is repaired to 0.1 ns at both corners because the routed timing uses
# extracted parasitics with 12% more or less capacitance than the flow's own.
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------

export MAKE_TRACKS   = $(FLOW_INPUTS)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_INPUTS)fastroute.tcl

# Fill without decap cells, as signoff's closing notes for ihp-sg13g2 advise.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
