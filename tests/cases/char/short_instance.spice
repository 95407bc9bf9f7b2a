* ==============================================================================
* short_instance.spice : TH22 whose first device lacks its body node
* ==============================================================================
.subckt fu_th22_1 A B VGND VNB VPB VPWR Z
X0 zn A n1 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X2 zn A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 zn Z n2 VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X5 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X6 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X7 zn Z p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X8 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X9 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X10 Z zn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X11 Z zn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends fu_th22_1
