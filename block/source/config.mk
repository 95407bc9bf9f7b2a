# ==============================================================================
# config.mk : flow configuration of the source block
# ==============================================================================

export DESIGN_NAME      = every
export DESIGN_NICKNAME  = every
export PLATFORM         = source

# ---- netlist ----------------------------------------------------------------
# The netlist is already structural, so synthesis only copies it. Yosys never
# reads the statetable Liberty.
export VERILOG_FILES        = block/source/every.v
export SYNTH_NETLIST_FILES  = block/source/every.v
export SDC_FILE             = block/source/every.sdc

# ---- floorplan and placement ------------------------------------------------
export CORE_UTILIZATION     = 50
export CORE_ASPECT_RATIO    = 1
export CORE_MARGIN          = 2
export PLACE_DENSITY        = 0.75
export OR_SEED              = 7
