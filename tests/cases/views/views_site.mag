magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 -17 92 17
rect 0 527 92 561
<< metal1 >>
rect 0 -48 92 48
rect 0 496 92 592
<< labels >>
rlabel metal1 0 -48 92 48 0 VGND
port 1 nsew ground bidirectional abutment
rlabel metal1 0 496 92 592 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 544
string LEFclass CORE SPACER
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
