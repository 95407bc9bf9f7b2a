magic
tech sky130A
magscale 1 2
timestamp 1797709171
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 34 34 206 190
<< scnmos >>
rect 105 47 135 177
<< scpmoshvt >>
rect 105 297 135 497
<< ndiff >>
rect 46 161 105 177
rect 46 127 58 161
rect 92 127 105 161
rect 46 93 105 127
rect 46 59 58 93
rect 92 59 105 93
rect 46 47 105 59
rect 135 161 194 177
rect 135 127 148 161
rect 182 127 194 161
rect 135 93 194 127
rect 135 59 148 93
rect 182 59 194 93
rect 135 47 194 59
<< pdiff >>
rect 46 483 105 497
rect 46 449 58 483
rect 92 449 105 483
rect 46 415 105 449
rect 46 381 58 415
rect 92 381 105 415
rect 46 347 105 381
rect 46 313 58 347
rect 92 313 105 347
rect 46 297 105 313
rect 135 483 194 497
rect 135 449 148 483
rect 182 449 194 483
rect 135 415 194 449
rect 135 381 148 415
rect 182 381 194 415
rect 135 347 194 381
rect 135 313 148 347
rect 182 313 194 347
rect 135 297 194 313
<< ndiffc >>
rect 58 127 92 161
rect 58 59 92 93
rect 148 127 182 161
rect 148 59 182 93
<< pdiffc >>
rect 58 449 92 483
rect 58 381 92 415
rect 58 313 92 347
rect 148 449 182 483
rect 148 381 182 415
rect 148 313 182 347
<< poly >>
rect 105 497 135 523
rect 105 259 135 297
rect 60 249 135 259
rect 60 215 76 249
rect 110 215 135 249
rect 60 205 135 215
rect 105 177 135 205
rect 105 21 135 47
<< polycont >>
rect 76 215 110 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 58 483 92 527
rect 58 415 92 449
rect 58 347 92 381
rect 132 449 148 483
rect 182 449 247 483
rect 132 415 247 449
rect 132 381 148 415
rect 182 381 247 415
rect 132 347 247 381
rect 132 313 148 347
rect 182 313 247 347
rect 58 297 92 313
rect 29 249 155 255
rect 29 215 76 249
rect 110 215 155 249
rect 58 161 92 177
rect 213 161 247 313
rect 58 93 92 127
rect 132 127 148 161
rect 182 127 247 161
rect 132 93 247 127
rect 132 59 148 93
rect 182 59 247 93
rect 58 17 92 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 561 276 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 496 276 527
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
rlabel locali 29 221 63 255 0 A
port 1 nsew signal input
rlabel metal1 0 -48 276 48 0 VGND
port 2 nsew ground bidirectional abutment
rlabel pwell 105 100 135 130 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 105 400 135 430 0 VPB
port 4 nsew power bidirectional
rlabel metal1 0 496 276 592 0 VPWR
port 5 nsew power bidirectional abutment
rlabel locali 213 221 247 255 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
<< end >>
