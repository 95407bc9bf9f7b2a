# ==============================================================================
# config.mk : flow configuration of the every block in target rows
# ==============================================================================

export DESIGN_NAME      = every
export DESIGN_NICKNAME  = every
export PLATFORM         = target

# ---- netlist ----------------------------------------------------------------
# The source library's every-cell netlist, unchanged: the target cells keep
# the source cells' names and pins. Synthesis only copies it.
export VERILOG_FILES        = block/source/every.v
export SYNTH_NETLIST_FILES  = block/source/every.v
export SDC_FILE             = block/source/every.sdc

# ---- floorplan and placement ------------------------------------------------
# The core takes whole rows of 3.33 um, and its corner snaps to the row grid,
# so the margin is one row. Taps go at both ends of a row and evenly between,
# at most 15 um apart, and each row segment between taps must hold its cells
# whole. A square core of 53 sites a row gives segments of 25 sites, where a
# TH23 (17) leaves 8 sites that no other logic cell fills, and detailed
# placement fails on three TH22. An aspect ratio of 0.8 gives 61 sites a row
# and segments of 29, which take 17 + 11, 17 + 9 + 3 or 11 + 9 + 9.
export CORE_UTILIZATION     = 75
export CORE_ASPECT_RATIO    = 0.8
export CORE_MARGIN          = 3.33
export PLACE_DENSITY        = 0.85
export OR_SEED              = 7
