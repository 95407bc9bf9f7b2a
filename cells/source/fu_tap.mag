magic
tech sky130A
magscale 1 2
timestamp 1797709154
<< nwell >>
rect -38 261 130 582
<< psubdiff >>
rect 29 133 63 166
rect 29 66 63 99
<< nsubdiff >>
rect 29 447 63 481
rect 29 379 63 413
rect 29 311 63 345
<< psubdiffcont >>
rect 29 99 63 133
<< nsubdiffcont >>
rect 29 413 63 447
rect 29 345 63 379
<< locali >>
rect 0 527 29 561
rect 63 527 92 561
rect 29 447 63 527
rect 29 379 63 413
rect 29 329 63 345
rect 29 133 63 149
rect 29 17 63 99
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 527 63 561
rect 29 -17 63 17
<< metal1 >>
rect 0 561 92 592
rect 0 527 29 561
rect 63 527 92 561
rect 0 496 92 527
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
rlabel metal1 0 -48 92 48 0 VGND
port 1 nsew ground bidirectional abutment
rlabel metal1 0 496 92 592 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 544
string LEFclass CORE WELLTAP
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 92 544
string MASKHINTS_NSDM 0 279 92 506 0 -38 92 38
string MASKHINTS_PSDM 0 506 92 582 0 38 92 195
<< end >>
