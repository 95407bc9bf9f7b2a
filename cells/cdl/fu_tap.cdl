* ==============================================================================
* fu_tap.cdl : well and substrate tie
* ==============================================================================

* The n-tap ties the well to VPWR and the p-tap ties the substrate to VGND
* inside the cell, so the bodies are not ports (as in the kit's tapvpwrvgnd_1).
.SUBCKT fu_tap VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS fu_tap
