* ==============================================================================
* fu_th23_1.cdl : static TH23 threshold gate with hysteresis
* ==============================================================================

.SUBCKT fu_th23_1 A B C VGND VNB VPB VPWR Z
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Z:O

* ---- set and hold 1 ----------------------------------------------------------
MN0 ZN B X    VNB nfet_01v8     w=0.42 l=0.15
MN1 ZN A X    VNB nfet_01v8     w=0.42 l=0.15
MN2 X  Z VGND VNB nfet_01v8     w=0.42 l=0.15
MN3 X  C VGND VNB nfet_01v8     w=0.42 l=0.15
MN4 ZN A Y    VNB nfet_01v8     w=0.42 l=0.15
MN5 Y  B VGND VNB nfet_01v8     w=0.42 l=0.15
MN6 ZN Z W    VNB nfet_01v8     w=0.42 l=0.15
MN7 W  C VGND VNB nfet_01v8     w=0.42 l=0.15

* ---- reset and hold 0 --------------------------------------------------------
MP0 VPWR C q10 VPB pfet_01v8_hvt w=1.0  l=0.15
MP1 q10  Z q11 VPB pfet_01v8_hvt w=1.0  l=0.15
MP2 q11  B ZN  VPB pfet_01v8_hvt w=1.0  l=0.15
MP3 q11  A ZN  VPB pfet_01v8_hvt w=1.0  l=0.15
MP4 VPWR C q00 VPB pfet_01v8_hvt w=1.0  l=0.15
MP5 VPWR Z q00 VPB pfet_01v8_hvt w=1.0  l=0.15
MP6 q00  B q01 VPB pfet_01v8_hvt w=1.0  l=0.15
MP7 q01  A ZN  VPB pfet_01v8_hvt w=1.0  l=0.15

* ---- output ------------------------------------------------------------------
MN8 Z ZN VGND VNB nfet_01v8     w=0.65 l=0.15
MP8 Z ZN VPWR VPB pfet_01v8_hvt w=1.0  l=0.15
.ENDS fu_th23_1
