* ==============================================================================
* fu_fill.cdl : filler, one site
* ==============================================================================

.SUBCKT fu_fill VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS fu_fill
