* ==============================================================================
* fu_th33w2_1.cdl : static TH33W2 threshold gate with hysteresis
* ==============================================================================

.SUBCKT fu_th33w2_1 A B C VGND VNB VPB VPWR Z
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Z:O

* ---- B or C, then A or Z -----------------------------------------------------
MN0 ZN B n1   VNB nfet_01v8     w=0.42 l=0.15
MN1 ZN C n1   VNB nfet_01v8     w=0.42 l=0.15
MN2 n1 A VGND VNB nfet_01v8     w=0.42 l=0.15
MN3 n1 Z VGND VNB nfet_01v8     w=0.42 l=0.15

* ---- Z then A to ground ------------------------------------------------------
MN4 ZN Z n2   VNB nfet_01v8     w=0.42 l=0.15
MN5 n2 A VGND VNB nfet_01v8     w=0.42 l=0.15

* ---- Z then A to supply ------------------------------------------------------
MP0 ZN Z p3   VPB pfet_01v8_hvt w=1.0  l=0.15
MP1 p3 A VPWR VPB pfet_01v8_hvt w=1.0  l=0.15

* ---- B, C, then A or Z -------------------------------------------------------
MP2 ZN B p2   VPB pfet_01v8_hvt w=1.0  l=0.15
MP3 p2 C p1   VPB pfet_01v8_hvt w=1.0  l=0.15
MP4 p1 A VPWR VPB pfet_01v8_hvt w=1.0  l=0.15
MP5 p1 Z VPWR VPB pfet_01v8_hvt w=1.0  l=0.15

* ---- output ------------------------------------------------------------------
MN6 Z ZN VGND VNB nfet_01v8     w=0.65 l=0.15
MP6 Z ZN VPWR VPB pfet_01v8_hvt w=1.0  l=0.15
.ENDS fu_th33w2_1
