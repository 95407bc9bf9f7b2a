magic
tech sky130A
magscale 1 2
timestamp 1797713638
use fu_inv_1  inv0
timestamp 1797709171
transform 1 0 0 0 1 0
box -38 -48 314 592
use fu_th22_1  gate0
timestamp 1797709871
transform 1 0 276 0 1 0
box -38 -48 866 592
<< locali >>
rect 247 289 323 323
<< labels >>
rlabel locali 29 221 63 255 0 A
port 1 nsew signal input
rlabel locali 397 215 431 249 0 B
port 2 nsew signal input
rlabel metal1 0 -48 1104 48 0 VGND
port 3 nsew ground bidirectional
rlabel pwell 105 100 135 130 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 105 400 135 430 0 VPB
port 5 nsew power bidirectional
rlabel metal1 0 496 1104 592 0 VPWR
port 6 nsew power bidirectional
rlabel locali 213 221 247 255 0 Y
port 7 nsew signal output
rlabel locali 949 289 983 323 0 Z
port 8 nsew signal output
<< end >>
