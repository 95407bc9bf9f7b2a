* ==============================================================================
* fu_th33w2_1.cdl : static TH33W2 threshold gate with hysteresis
* ==============================================================================

.SUBCKT fu_th33w2_1 A B C VGND VNB VPB VPWR Z
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Z:O

* ---- set and hold 1 ----------------------------------------------------------
MN0 ZN A x    VNB nfet_01v8     w=0.42 l=0.15
MN1 ZN Z x    VNB nfet_01v8     w=0.42 l=0.15
MN2 x  B VGND VNB nfet_01v8     w=0.42 l=0.15
MN3 x  C VGND VNB nfet_01v8     w=0.42 l=0.15
MN4 ZN A y    VNB nfet_01v8     w=0.42 l=0.15
MN5 y  Z VGND VNB nfet_01v8     w=0.42 l=0.15

* ---- reset and hold 0 --------------------------------------------------------
MP0 VPWR Z p1 VPB pfet_01v8_hvt w=1.0  l=0.15
MP1 p1   A ZN VPB pfet_01v8_hvt w=1.0  l=0.15
MP2 VPWR C p2 VPB pfet_01v8_hvt w=1.0  l=0.15
MP3 p2   B p3 VPB pfet_01v8_hvt w=1.0  l=0.15
MP4 p3   A ZN VPB pfet_01v8_hvt w=1.0  l=0.15
MP5 p3   Z ZN VPB pfet_01v8_hvt w=1.0  l=0.15

* ---- output ------------------------------------------------------------------
MN6 Z ZN VGND VNB nfet_01v8     w=0.65 l=0.15
MP6 Z ZN VPWR VPB pfet_01v8_hvt w=1.0  l=0.15
.ENDS fu_th33w2_1
