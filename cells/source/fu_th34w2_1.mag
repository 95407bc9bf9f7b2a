magic
tech sky130A
magscale 1 2
timestamp 1797789698
<< nwell >>
rect -38 261 1234 582
<< pwell >>
rect 34 34 1162 190
<< scnmos >>
rect 89 47 119 177
rect 287 47 317 131
rect 359 47 389 131
rect 445 47 475 131
rect 555 47 585 131
rect 641 47 671 131
rect 723 47 753 131
rect 819 47 849 131
rect 905 47 935 131
rect 991 47 1021 131
rect 1077 47 1107 131
<< scpmoshvt >>
rect 89 297 119 497
rect 287 297 317 497
rect 359 297 389 497
rect 445 297 475 497
rect 555 297 585 497
rect 641 297 671 497
rect 723 297 753 497
rect 819 297 849 497
rect 905 297 935 497
rect 991 297 1021 497
rect 1077 297 1107 497
<< ndiff >>
rect 32 169 89 177
rect 32 135 44 169
rect 78 135 89 169
rect 32 101 89 135
rect 32 67 44 101
rect 78 67 89 101
rect 32 47 89 67
rect 119 131 176 177
rect 490 157 540 169
rect 490 131 498 157
rect 119 89 287 131
rect 119 55 130 89
rect 164 55 287 89
rect 119 47 287 55
rect 317 47 359 131
rect 389 89 445 131
rect 389 55 400 89
rect 434 55 445 89
rect 389 47 445 55
rect 475 123 498 131
rect 532 131 540 157
rect 532 123 555 131
rect 475 47 555 123
rect 585 89 641 131
rect 585 55 596 89
rect 630 55 641 89
rect 585 47 641 55
rect 671 47 723 131
rect 753 47 819 131
rect 849 89 905 131
rect 849 55 860 89
rect 894 55 905 89
rect 849 47 905 55
rect 935 109 991 131
rect 935 75 946 109
rect 980 75 991 109
rect 935 47 991 75
rect 1021 89 1077 131
rect 1021 55 1032 89
rect 1066 55 1077 89
rect 1021 47 1077 55
rect 1107 109 1164 131
rect 1107 75 1118 109
rect 1152 75 1164 109
rect 1107 47 1164 75
<< pdiff >>
rect 32 475 89 497
rect 32 441 44 475
rect 78 441 89 475
rect 32 407 89 441
rect 32 373 44 407
rect 78 373 89 407
rect 32 339 89 373
rect 32 305 44 339
rect 78 305 89 339
rect 32 297 89 305
rect 119 475 176 497
rect 119 441 130 475
rect 164 441 176 475
rect 119 297 176 441
rect 230 475 287 497
rect 230 441 242 475
rect 276 441 287 475
rect 230 297 287 441
rect 317 297 359 497
rect 389 407 445 497
rect 389 373 400 407
rect 434 373 445 407
rect 389 297 445 373
rect 475 339 555 497
rect 475 305 498 339
rect 532 305 555 339
rect 475 297 555 305
rect 585 407 641 497
rect 585 373 596 407
rect 630 373 641 407
rect 585 297 641 373
rect 671 297 723 497
rect 753 297 819 497
rect 849 407 905 497
rect 849 373 860 407
rect 894 373 905 407
rect 849 297 905 373
rect 935 475 991 497
rect 935 441 946 475
rect 980 441 991 475
rect 935 297 991 441
rect 1021 407 1077 497
rect 1021 373 1032 407
rect 1066 373 1077 407
rect 1021 297 1077 373
rect 1107 475 1164 497
rect 1107 441 1118 475
rect 1152 441 1164 475
rect 1107 407 1164 441
rect 1107 373 1118 407
rect 1152 373 1164 407
rect 1107 297 1164 373
<< ndiffc >>
rect 44 135 78 169
rect 44 67 78 101
rect 130 55 164 89
rect 400 55 434 89
rect 498 123 532 157
rect 596 55 630 89
rect 860 55 894 89
rect 946 75 980 109
rect 1032 55 1066 89
rect 1118 75 1152 109
<< pdiffc >>
rect 44 441 78 475
rect 44 373 78 407
rect 44 305 78 339
rect 130 441 164 475
rect 242 441 276 475
rect 400 373 434 407
rect 498 305 532 339
rect 596 373 630 407
rect 860 373 894 407
rect 946 441 980 475
rect 1032 373 1066 407
rect 1118 441 1152 475
rect 1118 373 1152 407
<< poly >>
rect 89 497 119 523
rect 287 497 317 523
rect 359 497 389 523
rect 445 497 475 523
rect 555 497 585 523
rect 641 497 671 523
rect 723 497 753 523
rect 819 497 849 523
rect 905 497 935 523
rect 991 497 1021 523
rect 1077 497 1107 523
rect 89 265 119 297
rect 287 265 317 297
rect 89 249 174 265
rect 89 215 130 249
rect 164 215 174 249
rect 89 199 174 215
rect 224 249 317 265
rect 224 215 234 249
rect 268 215 317 249
rect 224 199 317 215
rect 89 177 119 199
rect 287 131 317 199
rect 359 265 389 297
rect 445 265 475 297
rect 555 265 585 297
rect 641 265 671 297
rect 723 265 753 297
rect 819 265 849 297
rect 905 265 935 297
rect 991 265 1021 297
rect 1077 265 1107 297
rect 359 249 475 265
rect 359 215 370 249
rect 404 215 475 249
rect 359 199 475 215
rect 531 249 585 265
rect 531 215 541 249
rect 575 215 585 249
rect 531 199 585 215
rect 627 249 681 265
rect 627 215 637 249
rect 671 215 681 249
rect 627 199 681 215
rect 723 249 777 265
rect 723 215 733 249
rect 767 215 777 249
rect 723 199 777 215
rect 819 249 935 265
rect 819 215 829 249
rect 863 215 935 249
rect 819 199 935 215
rect 977 249 1031 265
rect 977 215 987 249
rect 1021 215 1031 249
rect 977 199 1031 215
rect 1073 249 1127 265
rect 1073 215 1083 249
rect 1117 215 1127 249
rect 1073 199 1127 215
rect 359 131 389 199
rect 445 131 475 199
rect 555 131 585 199
rect 641 131 671 199
rect 723 131 753 199
rect 819 131 849 199
rect 905 131 935 199
rect 991 131 1021 199
rect 1077 131 1107 199
rect 89 21 119 47
rect 287 21 317 47
rect 359 21 389 47
rect 445 21 475 47
rect 555 21 585 47
rect 641 21 671 47
rect 723 21 753 47
rect 819 21 849 47
rect 905 21 935 47
rect 991 21 1021 47
rect 1077 21 1107 47
<< polycont >>
rect 130 215 164 249
rect 234 215 268 249
rect 370 215 404 249
rect 541 215 575 249
rect 637 215 671 249
rect 733 215 767 249
rect 829 215 863 249
rect 987 215 1021 249
rect 1083 215 1117 249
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
rect 1075 527 1133 561
rect 1167 527 1196 561
rect 29 475 78 491
rect 29 428 44 475
rect 29 407 78 428
rect 130 475 164 527
rect 946 475 980 527
rect 1118 475 1152 527
rect 226 441 242 475
rect 276 441 894 475
rect 930 441 946 475
rect 980 441 996 475
rect 130 425 164 441
rect 860 407 894 441
rect 1118 407 1152 441
rect 29 373 44 407
rect 384 373 400 407
rect 434 373 596 407
rect 630 373 646 407
rect 844 373 860 407
rect 894 373 1032 407
rect 1066 373 1082 407
rect 29 339 78 373
rect 1118 357 1152 373
rect 29 305 44 339
rect 29 169 78 305
rect 130 305 443 339
rect 477 305 498 339
rect 532 305 548 339
rect 130 249 164 305
rect 857 265 891 323
rect 130 199 164 215
rect 234 249 268 265
rect 305 249 431 255
rect 305 215 370 249
rect 404 215 431 249
rect 541 249 575 265
rect 234 199 268 215
rect 541 199 575 215
rect 637 249 671 265
rect 637 199 671 215
rect 733 249 767 265
rect 733 199 767 215
rect 829 249 891 265
rect 863 215 891 249
rect 949 265 983 323
rect 1133 265 1167 323
rect 949 249 1021 265
rect 949 215 987 249
rect 829 199 863 215
rect 987 199 1021 215
rect 1083 249 1167 265
rect 1117 215 1167 249
rect 1083 199 1117 215
rect 29 135 44 169
rect 29 101 78 135
rect 482 123 498 157
rect 532 123 1152 157
rect 29 67 44 101
rect 29 51 78 67
rect 130 89 164 105
rect 130 17 164 55
rect 384 55 400 116
rect 946 109 980 123
rect 580 85 596 89
rect 434 55 596 85
rect 630 55 646 89
rect 844 55 860 89
rect 894 55 910 89
rect 1118 109 1152 123
rect 946 59 980 75
rect 1016 55 1032 89
rect 1066 55 1082 89
rect 1118 59 1152 75
rect 384 51 646 55
rect 860 17 894 55
rect 1032 17 1066 55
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
rect 1075 -17 1133 17
rect 1167 -17 1196 17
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
rect 1133 527 1167 561
rect 44 441 78 462
rect 44 428 78 441
rect 443 305 477 339
rect 234 215 268 249
rect 541 215 575 249
rect 637 215 671 249
rect 733 215 767 249
rect 987 215 1021 249
rect 1083 215 1117 249
rect 400 89 434 116
rect 400 82 434 89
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
rect 1133 -17 1167 17
<< metal1 >>
rect 0 561 1196 592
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
rect 1075 527 1133 561
rect 1167 527 1196 561
rect 0 496 1196 527
rect 32 462 587 468
rect 32 428 44 462
rect 78 428 587 462
rect 32 422 587 428
rect 222 249 280 422
rect 431 339 489 345
rect 431 305 443 339
rect 477 305 489 339
rect 431 299 489 305
rect 222 215 234 249
rect 268 215 280 249
rect 222 209 280 215
rect 446 122 474 299
rect 529 249 587 422
rect 529 215 541 249
rect 575 215 587 249
rect 529 209 587 215
rect 625 422 1129 468
rect 625 249 683 422
rect 625 215 637 249
rect 671 215 683 249
rect 625 209 683 215
rect 721 249 779 255
rect 721 215 733 249
rect 767 215 779 249
rect 388 116 474 122
rect 388 82 400 116
rect 434 82 474 116
rect 388 76 474 82
rect 721 122 779 215
rect 975 249 1033 255
rect 975 215 987 249
rect 1021 215 1033 249
rect 975 122 1033 215
rect 1071 249 1129 422
rect 1071 215 1083 249
rect 1117 215 1129 249
rect 1071 209 1129 215
rect 721 76 1033 122
rect 0 17 1196 48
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
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 -48 1196 -17
<< labels >>
rlabel locali 305 221 431 255 0 A
port 1 nsew signal input
rlabel locali 857 221 891 323 0 B
port 2 nsew signal input
rlabel locali 949 221 983 323 0 C
port 3 nsew signal input
rlabel locali 1133 221 1167 323 0 D
port 4 nsew signal input
rlabel metal1 0 -48 1196 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel pwell 121 50 155 80 0 VNB
port 6 nsew ground bidirectional
rlabel nwell 121 400 155 430 0 VPB
port 7 nsew power bidirectional
rlabel metal1 0 496 1196 592 0 VPWR
port 8 nsew power bidirectional abutment
rlabel locali 29 51 78 491 0 Z
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1196 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1196 544
string MASKHINTS_NPC 0 195 1196 269
string MASKHINTS_NSDM 0 -38 1196 203
string MASKHINTS_PSDM 0 271 1196 582
<< end >>
