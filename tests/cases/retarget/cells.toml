# ==============================================================================
# cells.toml : signoff of retargeter case cells
# ==============================================================================
# tests/retarget.test writes the case cells and their views below
# build/tests/retarget/cases/signoff and runs drc, lvs and lef on them.

include = "signoff/target.limits.toml"
name    = "target-cases"

[library]
cells     = ["fu_th22_1", "fu_th23_1", "fu_tap"]
layout    = "build/tests/retarget/cases/signoff/gds/{cell}.gds"
schematic = "cells/cdl/{cell}.cdl"
lef       = ["build/tests/retarget/cases/signoff/lef/fu_th22_1.lef", "build/tests/retarget/cases/signoff/lef/fu_th23_1.lef",
             "build/tests/retarget/cases/signoff/lef/fu_tap.lef", "lib/target/fu_unit.lef"]
tap       = "fu_tap"
abuts     = ["sky130_fd_sc_hs__nand2_1", "sky130_fd_sc_hs__dfxtp_1", "sky130_fd_sc_hs__fill_1"]
