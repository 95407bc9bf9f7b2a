magic
tech sky130A
magscale 1 2
timestamp 1797739612
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 34 34 978 190
<< scnmos >>
rect 89 47 119 131
rect 175 47 205 131
rect 284 47 314 131
rect 423 47 453 131
rect 635 47 665 131
rect 775 47 805 131
rect 871 47 901 177
<< scpmoshvt >>
rect 89 297 119 497
rect 175 297 205 497
rect 284 297 314 497
rect 423 297 453 497
rect 635 297 665 497
rect 775 297 805 497
rect 871 297 901 497
<< ndiff >>
rect 358 153 408 165
rect 358 131 366 153
rect 32 123 89 131
rect 32 89 44 123
rect 78 89 89 123
rect 32 47 89 89
rect 119 89 175 131
rect 119 55 130 89
rect 164 55 175 89
rect 119 47 175 55
rect 205 47 284 131
rect 314 119 366 131
rect 400 131 408 153
rect 566 153 620 165
rect 400 119 423 131
rect 314 47 423 119
rect 453 89 512 131
rect 453 55 466 89
rect 500 55 512 89
rect 453 47 512 55
rect 566 119 578 153
rect 612 131 620 153
rect 820 131 871 177
rect 612 119 635 131
rect 566 47 635 119
rect 665 89 775 131
rect 665 55 678 89
rect 712 55 775 89
rect 665 47 775 55
rect 805 89 871 131
rect 805 55 816 89
rect 850 55 871 89
rect 805 47 871 55
rect 901 89 958 177
rect 901 55 912 89
rect 946 55 958 89
rect 901 47 958 55
<< pdiff >>
rect 32 407 89 497
rect 32 373 44 407
rect 78 373 89 407
rect 32 297 89 373
rect 119 475 175 497
rect 119 441 130 475
rect 164 441 175 475
rect 119 297 175 441
rect 205 297 284 497
rect 314 339 423 497
rect 314 305 366 339
rect 400 305 423 339
rect 314 297 423 305
rect 453 297 635 497
rect 665 475 775 497
rect 665 441 678 475
rect 712 441 775 475
rect 665 297 775 441
rect 805 475 871 497
rect 805 441 816 475
rect 850 441 871 475
rect 805 297 871 441
rect 901 475 958 497
rect 901 441 912 475
rect 946 441 958 475
rect 901 407 958 441
rect 901 373 912 407
rect 946 373 958 407
rect 901 297 958 373
<< ndiffc >>
rect 44 89 78 123
rect 130 55 164 89
rect 366 119 400 153
rect 466 55 500 89
rect 578 119 612 153
rect 678 55 712 89
rect 816 55 850 89
rect 912 55 946 89
<< pdiffc >>
rect 44 373 78 407
rect 130 441 164 475
rect 366 305 400 339
rect 678 441 712 475
rect 816 441 850 475
rect 912 441 946 475
rect 912 373 946 407
<< poly >>
rect 89 497 119 523
rect 175 497 205 523
rect 284 497 314 523
rect 423 497 453 523
rect 635 497 665 523
rect 775 497 805 523
rect 871 497 901 523
rect 89 265 119 297
rect 175 265 205 297
rect 284 265 314 297
rect 423 265 453 297
rect 635 265 665 297
rect 775 265 805 297
rect 871 265 901 297
rect 34 249 205 265
rect 34 215 44 249
rect 78 215 205 249
rect 34 199 205 215
rect 272 249 326 265
rect 272 215 282 249
rect 316 215 326 249
rect 272 199 326 215
rect 423 249 533 265
rect 423 215 489 249
rect 523 215 533 249
rect 423 199 533 215
rect 635 249 717 265
rect 635 215 673 249
rect 707 215 717 249
rect 635 199 717 215
rect 763 249 817 265
rect 763 215 773 249
rect 807 215 817 249
rect 763 199 817 215
rect 859 249 913 265
rect 859 215 869 249
rect 903 215 913 249
rect 859 199 913 215
rect 89 131 119 199
rect 175 131 205 199
rect 284 131 314 199
rect 423 131 453 199
rect 635 131 665 199
rect 775 131 805 199
rect 871 177 901 199
rect 89 21 119 47
rect 175 21 205 47
rect 284 21 314 47
rect 423 21 453 47
rect 635 21 665 47
rect 775 21 805 47
rect 871 21 901 47
<< polycont >>
rect 44 215 78 249
rect 282 215 316 249
rect 489 215 523 249
rect 673 215 707 249
rect 773 215 807 249
rect 869 215 903 249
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
rect 983 527 1012 561
rect 130 475 164 527
rect 816 475 850 527
rect 912 475 983 491
rect 114 441 130 475
rect 164 441 180 475
rect 214 441 678 475
rect 712 441 728 475
rect 800 441 816 475
rect 850 441 866 475
rect 946 441 983 475
rect 214 407 248 441
rect 912 407 983 441
rect 28 373 44 407
rect 78 373 248 407
rect 282 373 912 407
rect 946 373 983 407
rect 28 249 232 255
rect 282 249 316 373
rect 912 339 983 373
rect 350 305 366 339
rect 400 305 416 339
rect 28 215 44 249
rect 78 215 232 249
rect 266 215 282 249
rect 316 215 332 249
rect 366 173 400 305
rect 489 249 523 339
rect 673 249 707 339
rect 773 305 983 339
rect 773 249 807 305
rect 869 249 903 265
rect 473 215 489 249
rect 523 215 539 249
rect 657 215 673 249
rect 707 215 723 249
rect 757 215 773 249
rect 807 215 823 249
rect 869 173 903 215
rect 44 139 248 173
rect 44 123 78 139
rect 44 73 78 89
rect 130 89 164 105
rect 130 17 164 55
rect 214 85 248 139
rect 350 153 903 173
rect 350 119 366 153
rect 400 139 578 153
rect 400 119 416 139
rect 562 119 578 139
rect 612 139 903 153
rect 612 119 628 139
rect 816 89 850 105
rect 937 89 983 305
rect 450 85 466 89
rect 214 55 466 85
rect 500 85 516 89
rect 662 85 678 89
rect 500 55 678 85
rect 712 55 728 89
rect 214 51 728 55
rect 896 55 912 89
rect 946 55 983 89
rect 816 17 850 55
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
rect 983 -17 1012 17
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
<< metal1 >>
rect 0 561 1012 592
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
rect 983 527 1012 561
rect 0 496 1012 527
rect 0 17 1012 48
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
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
rlabel locali 28 215 232 255 0 A
port 1 nsew signal input
rlabel locali 489 215 523 339 0 B
port 2 nsew signal input
rlabel locali 673 215 707 339 0 C
port 3 nsew signal input
rlabel metal1 0 -48 1012 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell 121 50 155 80 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 121 400 155 430 0 VPB
port 6 nsew power bidirectional
rlabel metal1 0 496 1012 592 0 VPWR
port 7 nsew power bidirectional abutment
rlabel locali 937 289 983 491 0 Z
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1012 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1012 544
string MASKHINTS_NPC 0 195 1012 269
string MASKHINTS_NSDM 0 -38 1012 203
string MASKHINTS_PSDM 0 271 1012 582
<< end >>
