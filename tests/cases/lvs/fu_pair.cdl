* ==============================================================================
* fu_pair.cdl : fu_inv_1 driving input A of fu_th22_1
* ==============================================================================

.SUBCKT fu_pair A B VGND VNB VPB VPWR Y Z
Xinv0  A VGND VNB VPB VPWR Y fu_inv_1
Xgate0 Y B VGND VNB VPB VPWR Z fu_th22_1
.ENDS fu_pair
