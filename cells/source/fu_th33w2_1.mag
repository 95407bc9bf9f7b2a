magic
tech sky130A
magscale 1 2
timestamp 1797732735
<< nwell >>
rect -38 261 1142 582
<< pwell >>
rect 34 34 1070 190
<< scnmos >>
rect 89 47 119 131
rect 215 47 245 131
rect 301 47 331 131
rect 427 47 457 131
rect 560 47 590 131
rect 785 47 815 131
rect 983 47 1013 177
<< scpmoshvt >>
rect 89 297 119 497
rect 215 297 245 497
rect 301 297 331 497
rect 427 297 457 497
rect 560 297 590 497
rect 785 297 815 497
rect 983 297 1013 497
<< ndiff >>
rect 926 169 983 177
rect 926 135 938 169
rect 972 135 983 169
rect 32 101 89 131
rect 32 67 44 101
rect 78 67 89 101
rect 32 47 89 67
rect 119 47 215 131
rect 245 101 301 131
rect 245 67 256 101
rect 290 67 301 101
rect 245 47 301 67
rect 331 101 427 131
rect 331 67 342 101
rect 376 67 427 101
rect 331 47 427 67
rect 457 101 560 131
rect 457 67 468 101
rect 502 67 560 101
rect 457 47 560 67
rect 590 101 785 131
rect 590 67 601 101
rect 635 67 785 101
rect 590 47 785 67
rect 815 101 872 131
rect 815 67 826 101
rect 860 67 872 101
rect 815 47 872 67
rect 926 101 983 135
rect 926 67 938 101
rect 972 67 983 101
rect 926 47 983 67
rect 1013 169 1070 177
rect 1013 135 1024 169
rect 1058 135 1070 169
rect 1013 101 1070 135
rect 1013 67 1024 101
rect 1058 67 1070 101
rect 1013 47 1070 67
<< pdiff >>
rect 32 475 89 497
rect 32 441 44 475
rect 78 441 89 475
rect 32 407 89 441
rect 32 373 44 407
rect 78 373 89 407
rect 32 297 89 373
rect 119 297 215 497
rect 245 475 301 497
rect 245 441 256 475
rect 290 441 301 475
rect 245 407 301 441
rect 245 373 256 407
rect 290 373 301 407
rect 245 297 301 373
rect 331 475 427 497
rect 331 441 342 475
rect 376 441 427 475
rect 331 407 427 441
rect 331 373 342 407
rect 376 373 427 407
rect 331 297 427 373
rect 457 297 560 497
rect 590 475 647 497
rect 590 441 601 475
rect 635 441 647 475
rect 590 407 647 441
rect 590 373 601 407
rect 635 373 647 407
rect 590 297 647 373
rect 728 475 785 497
rect 728 441 740 475
rect 774 441 785 475
rect 728 407 785 441
rect 728 373 740 407
rect 774 373 785 407
rect 728 297 785 373
rect 815 475 872 497
rect 815 441 826 475
rect 860 441 872 475
rect 815 407 872 441
rect 815 373 826 407
rect 860 373 872 407
rect 815 297 872 373
rect 926 475 983 497
rect 926 441 938 475
rect 972 441 983 475
rect 926 407 983 441
rect 926 373 938 407
rect 972 373 983 407
rect 926 297 983 373
rect 1013 475 1070 497
rect 1013 441 1024 475
rect 1058 441 1070 475
rect 1013 407 1070 441
rect 1013 373 1024 407
rect 1058 373 1070 407
rect 1013 297 1070 373
<< ndiffc >>
rect 938 135 972 169
rect 44 67 78 101
rect 256 67 290 101
rect 342 67 376 101
rect 468 67 502 101
rect 601 67 635 101
rect 826 67 860 101
rect 938 67 972 101
rect 1024 135 1058 169
rect 1024 67 1058 101
<< pdiffc >>
rect 44 441 78 475
rect 44 373 78 407
rect 256 441 290 475
rect 256 373 290 407
rect 342 441 376 475
rect 342 373 376 407
rect 601 441 635 475
rect 601 373 635 407
rect 740 441 774 475
rect 740 373 774 407
rect 826 441 860 475
rect 826 373 860 407
rect 938 441 972 475
rect 938 373 972 407
rect 1024 441 1058 475
rect 1024 373 1058 407
<< poly >>
rect 89 497 119 523
rect 215 497 245 523
rect 301 497 331 523
rect 427 497 457 523
rect 560 497 590 523
rect 785 497 815 523
rect 983 497 1013 523
rect 89 265 119 297
rect 215 265 245 297
rect 301 265 331 297
rect 427 265 457 297
rect 37 249 119 265
rect 37 215 47 249
rect 81 215 119 249
rect 37 199 119 215
rect 161 249 331 265
rect 161 215 171 249
rect 205 215 331 249
rect 161 199 331 215
rect 373 249 457 265
rect 373 215 383 249
rect 417 215 457 249
rect 373 199 457 215
rect 89 131 119 199
rect 215 131 245 199
rect 301 131 331 199
rect 427 131 457 199
rect 560 265 590 297
rect 785 265 815 297
rect 983 265 1013 297
rect 560 249 644 265
rect 560 215 600 249
rect 634 215 644 249
rect 560 199 644 215
rect 731 249 815 265
rect 731 215 741 249
rect 775 215 815 249
rect 731 199 815 215
rect 929 249 1013 265
rect 929 215 939 249
rect 973 215 1013 249
rect 929 199 1013 215
rect 560 131 590 199
rect 785 131 815 199
rect 983 177 1013 199
rect 89 21 119 47
rect 215 21 245 47
rect 301 21 331 47
rect 427 21 457 47
rect 560 21 590 47
rect 785 21 815 47
rect 983 21 1013 47
<< polycont >>
rect 47 215 81 249
rect 171 215 205 249
rect 383 215 417 249
rect 600 215 634 249
rect 741 215 775 249
rect 939 215 973 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1104 561
rect 44 475 78 527
rect 44 407 78 441
rect 44 357 78 373
rect 256 475 290 491
rect 256 407 290 441
rect 256 333 290 373
rect 47 249 81 265
rect 121 259 155 323
rect 342 475 376 491
rect 601 475 635 527
rect 740 475 774 491
rect 342 407 376 441
rect 585 441 601 475
rect 635 441 651 475
rect 585 407 651 441
rect 585 373 601 407
rect 635 373 651 407
rect 740 407 774 441
rect 342 333 376 373
rect 740 333 774 373
rect 342 299 774 333
rect 826 475 860 491
rect 938 475 972 527
rect 1024 475 1075 491
rect 826 407 860 441
rect 922 441 938 475
rect 972 441 988 475
rect 922 407 988 441
rect 922 373 938 407
rect 972 373 988 407
rect 1058 441 1075 475
rect 1024 407 1075 441
rect 1058 373 1075 407
rect 826 333 860 373
rect 121 249 221 259
rect 121 215 171 249
rect 205 215 221 249
rect 47 199 81 215
rect 44 101 78 117
rect 44 17 78 67
rect 256 101 290 299
rect 367 249 523 255
rect 367 215 383 249
rect 417 215 523 249
rect 581 249 707 255
rect 581 215 600 249
rect 634 215 707 249
rect 741 249 775 265
rect 741 199 775 215
rect 826 249 860 299
rect 1024 249 1075 373
rect 826 215 939 249
rect 973 215 989 249
rect 1024 215 1032 249
rect 1066 215 1075 249
rect 256 51 290 67
rect 342 135 635 169
rect 342 101 376 135
rect 601 101 635 135
rect 452 67 468 101
rect 502 67 518 101
rect 342 51 376 67
rect 468 17 502 67
rect 601 51 635 67
rect 826 101 860 215
rect 1024 169 1075 215
rect 922 135 938 169
rect 972 135 988 169
rect 922 101 988 135
rect 922 67 938 101
rect 972 67 988 101
rect 1058 135 1075 169
rect 1024 101 1075 135
rect 1058 67 1075 101
rect 826 51 860 67
rect 938 17 972 67
rect 1024 51 1075 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1104 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 47 215 81 249
rect 256 299 290 333
rect 826 299 860 333
rect 741 215 775 249
rect 1032 215 1066 249
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
<< metal1 >>
rect 0 561 1104 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1104 561
rect 0 496 1104 527
rect 244 333 872 339
rect 244 299 256 333
rect 290 299 826 333
rect 860 299 872 333
rect 244 293 872 299
rect 41 249 87 261
rect 41 215 47 249
rect 81 215 87 249
rect 41 156 87 215
rect 735 249 1078 261
rect 735 215 741 249
rect 775 215 1032 249
rect 1066 215 1078 249
rect 735 203 1078 215
rect 735 156 781 203
rect 41 110 781 156
rect 0 17 1104 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1104 17
rect 0 -48 1104 -17
<< labels >>
rlabel locali 121 289 155 323 0 A
port 1 nsew signal input
rlabel locali 397 221 431 255 0 B
port 2 nsew signal input
rlabel locali 581 221 615 255 0 C
port 3 nsew signal input
rlabel metal1 0 -48 1104 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell 121 50 155 80 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 121 400 155 430 0 VPB
port 6 nsew power bidirectional
rlabel metal1 0 496 1104 592 0 VPWR
port 7 nsew power bidirectional abutment
rlabel locali 1041 289 1075 323 0 Z
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1104 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1104 544
string MASKHINTS_NPC 0 195 1104 269
string MASKHINTS_NSDM 0 -38 1104 203
string MASKHINTS_PSDM 0 271 1104 582
<< end >>
