* ==============================================================================
* fu_th34w2_1.cdl : static TH34W2 threshold gate with hysteresis
* ==============================================================================

.SUBCKT fu_th34w2_1 A B C D VGND VNB VPB VPWR Z
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Z:O

* ---- A or Z, then B, C or D --------------------------------------------------
MN0 ZN A n1   VNB nfet_01v8     w=0.42 l=0.15
MN1 ZN Z n1   VNB nfet_01v8     w=0.42 l=0.15
MN2 n1 B VGND VNB nfet_01v8     w=0.42 l=0.15
MN3 n1 C VGND VNB nfet_01v8     w=0.42 l=0.15
MN4 n1 D VGND VNB nfet_01v8     w=0.42 l=0.15

* ---- A then Z to ground ------------------------------------------------------
MN5 ZN A n2   VNB nfet_01v8     w=0.42 l=0.15
MN6 n2 Z VGND VNB nfet_01v8     w=0.42 l=0.15

* ---- D, C, then B to ground --------------------------------------------------
MN7 ZN D n3   VNB nfet_01v8     w=0.42 l=0.15
MN8 n3 C n4   VNB nfet_01v8     w=0.42 l=0.15
MN9 n4 B VGND VNB nfet_01v8     w=0.42 l=0.15

* ---- B, C or D from supply ---------------------------------------------------
MP0 p1 B VPWR VPB pfet_01v8_hvt w=1.0  l=0.15
MP1 p1 C VPWR VPB pfet_01v8_hvt w=1.0  l=0.15
MP2 p1 D VPWR VPB pfet_01v8_hvt w=1.0  l=0.15

* ---- Z then A, beside B, C then D --------------------------------------------
MP3 p1 Z p3   VPB pfet_01v8_hvt w=1.0  l=0.15
MP4 p3 A p2   VPB pfet_01v8_hvt w=1.0  l=0.15
MP5 p1 B p4   VPB pfet_01v8_hvt w=1.0  l=0.15
MP6 p4 C p5   VPB pfet_01v8_hvt w=1.0  l=0.15
MP7 p5 D p2   VPB pfet_01v8_hvt w=1.0  l=0.15

* ---- A or Z to ZN ------------------------------------------------------------
MP8 ZN A p2   VPB pfet_01v8_hvt w=1.0  l=0.15
MP9 ZN Z p2   VPB pfet_01v8_hvt w=1.0  l=0.15

* ---- output ------------------------------------------------------------------
MN10 Z ZN VGND VNB nfet_01v8     w=0.65 l=0.15
MP10 Z ZN VPWR VPB pfet_01v8_hvt w=1.0  l=0.15
.ENDS fu_th34w2_1
