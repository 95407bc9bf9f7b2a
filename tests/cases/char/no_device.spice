* ==============================================================================
* no_device.spice : a subcircuit that calls no device
* ==============================================================================
.subckt fu_th22_1 A B VGND VNB VPB VPWR Z
R0 A Z 1k
.ends fu_th22_1
