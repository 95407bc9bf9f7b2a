* ==============================================================================
* fu_inv_1.cdl : inverter, single drive
* ==============================================================================

.SUBCKT fu_inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
M0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
M1 Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS fu_inv_1
