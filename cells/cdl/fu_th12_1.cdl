* ==============================================================================
* fu_th12_1.cdl : TH12 threshold gate, NOR2 and output inverter
* ==============================================================================

.SUBCKT fu_th12_1 A B VGND VNB VPB VPWR Z
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Z:O

* ---- set and reset -----------------------------------------------------------
MN0 ZN A VGND VNB nfet_01v8     w=0.42 l=0.15
MN1 ZN B VGND VNB nfet_01v8     w=0.42 l=0.15
MP0 p1 A VPWR VPB pfet_01v8_hvt w=1.0  l=0.15
MP1 ZN B p1   VPB pfet_01v8_hvt w=1.0  l=0.15

* ---- output ------------------------------------------------------------------
MN2 Z ZN VGND VNB nfet_01v8     w=0.65 l=0.15
MP2 Z ZN VPWR VPB pfet_01v8_hvt w=1.0  l=0.15
.ENDS fu_th12_1
