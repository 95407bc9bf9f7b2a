magic
tech sky130A
magscale 1 2
timestamp 1797735126
<< nwell >>
rect -38 261 1602 582
<< pwell >>
rect 34 34 1530 190
<< scnmos >>
rect 89 47 119 131
rect 215 47 245 131
rect 383 47 413 131
rect 581 47 611 131
rect 667 47 697 131
rect 793 47 823 131
rect 1027 47 1057 131
rect 1211 47 1241 131
rect 1409 47 1439 177
<< scpmoshvt >>
rect 89 297 119 497
rect 215 297 245 497
rect 383 297 413 497
rect 581 297 611 497
rect 667 297 697 497
rect 793 297 823 497
rect 1027 297 1057 497
rect 1211 297 1241 497
rect 1409 297 1439 497
<< ndiff >>
rect 32 109 89 131
rect 32 75 44 109
rect 78 75 89 109
rect 32 47 89 75
rect 119 109 215 131
rect 119 75 130 109
rect 164 75 215 109
rect 119 47 215 75
rect 245 109 383 131
rect 245 75 256 109
rect 290 75 383 109
rect 245 47 383 75
rect 413 109 581 131
rect 413 75 424 109
rect 458 75 581 109
rect 413 47 581 75
rect 611 109 667 131
rect 611 75 622 109
rect 656 75 667 109
rect 611 47 667 75
rect 697 47 793 131
rect 823 109 1027 131
rect 823 75 834 109
rect 868 75 1027 109
rect 823 47 1027 75
rect 1057 47 1211 131
rect 1241 109 1298 131
rect 1241 75 1252 109
rect 1286 75 1298 109
rect 1241 47 1298 75
rect 1352 109 1409 177
rect 1352 75 1364 109
rect 1398 75 1409 109
rect 1352 47 1409 75
rect 1439 109 1496 177
rect 1439 75 1450 109
rect 1484 75 1496 109
rect 1439 47 1496 75
<< pdiff >>
rect 32 475 89 497
rect 32 441 44 475
rect 78 441 89 475
rect 32 407 89 441
rect 32 373 44 407
rect 78 373 89 407
rect 32 297 89 373
rect 119 475 215 497
rect 119 441 130 475
rect 164 441 215 475
rect 119 407 215 441
rect 119 373 130 407
rect 164 373 215 407
rect 119 297 215 373
rect 245 297 383 497
rect 413 475 470 497
rect 413 441 424 475
rect 458 441 470 475
rect 413 407 470 441
rect 413 373 424 407
rect 458 373 470 407
rect 413 297 470 373
rect 524 475 581 497
rect 524 441 536 475
rect 570 441 581 475
rect 524 407 581 441
rect 524 373 536 407
rect 570 373 581 407
rect 524 297 581 373
rect 611 475 667 497
rect 611 441 622 475
rect 656 441 667 475
rect 611 407 667 441
rect 611 373 622 407
rect 656 373 667 407
rect 611 297 667 373
rect 697 297 793 497
rect 823 475 1027 497
rect 823 441 834 475
rect 868 441 1027 475
rect 823 407 1027 441
rect 823 373 834 407
rect 868 373 1027 407
rect 823 297 1027 373
rect 1057 475 1211 497
rect 1057 441 1068 475
rect 1102 441 1211 475
rect 1057 407 1211 441
rect 1057 373 1068 407
rect 1102 373 1211 407
rect 1057 297 1211 373
rect 1241 475 1298 497
rect 1241 441 1252 475
rect 1286 441 1298 475
rect 1241 407 1298 441
rect 1241 373 1252 407
rect 1286 373 1298 407
rect 1241 297 1298 373
rect 1352 475 1409 497
rect 1352 441 1364 475
rect 1398 441 1409 475
rect 1352 407 1409 441
rect 1352 373 1364 407
rect 1398 373 1409 407
rect 1352 297 1409 373
rect 1439 475 1496 497
rect 1439 441 1450 475
rect 1484 441 1496 475
rect 1439 407 1496 441
rect 1439 373 1450 407
rect 1484 373 1496 407
rect 1439 297 1496 373
<< ndiffc >>
rect 44 75 78 109
rect 130 75 164 109
rect 256 75 290 109
rect 424 75 458 109
rect 622 75 656 109
rect 834 75 868 109
rect 1252 75 1286 109
rect 1364 75 1398 109
rect 1450 75 1484 109
<< pdiffc >>
rect 44 441 78 475
rect 44 373 78 407
rect 130 441 164 475
rect 130 373 164 407
rect 424 441 458 475
rect 424 373 458 407
rect 536 441 570 475
rect 536 373 570 407
rect 622 441 656 475
rect 622 373 656 407
rect 834 441 868 475
rect 834 373 868 407
rect 1068 441 1102 475
rect 1068 373 1102 407
rect 1252 441 1286 475
rect 1252 373 1286 407
rect 1364 441 1398 475
rect 1364 373 1398 407
rect 1450 441 1484 475
rect 1450 373 1484 407
<< poly >>
rect 89 497 119 523
rect 215 497 245 523
rect 383 497 413 523
rect 581 497 611 523
rect 667 497 697 523
rect 793 497 823 523
rect 1027 497 1057 523
rect 1211 497 1241 523
rect 1409 497 1439 523
rect 89 265 119 297
rect 215 265 245 297
rect 383 265 413 297
rect 581 265 611 297
rect 667 265 697 297
rect 793 265 823 297
rect 1027 265 1057 297
rect 1211 265 1241 297
rect 1409 265 1439 297
rect 89 249 173 265
rect 89 215 129 249
rect 163 215 173 249
rect 89 199 173 215
rect 215 249 341 265
rect 215 215 297 249
rect 331 215 341 249
rect 215 199 341 215
rect 383 249 467 265
rect 383 215 423 249
rect 457 215 467 249
rect 383 199 467 215
rect 581 249 751 265
rect 581 215 707 249
rect 741 215 751 249
rect 581 199 751 215
rect 793 249 985 265
rect 793 215 941 249
rect 975 215 985 249
rect 793 199 985 215
rect 1027 249 1111 265
rect 1027 215 1067 249
rect 1101 215 1111 249
rect 1027 199 1111 215
rect 1157 249 1241 265
rect 1157 215 1167 249
rect 1201 215 1241 249
rect 1157 199 1241 215
rect 1355 249 1439 265
rect 1355 215 1365 249
rect 1399 215 1439 249
rect 1355 199 1439 215
rect 89 131 119 199
rect 215 131 245 199
rect 383 131 413 199
rect 581 131 611 199
rect 667 131 697 199
rect 793 131 823 199
rect 1027 131 1057 199
rect 1211 131 1241 199
rect 1409 177 1439 199
rect 89 21 119 47
rect 215 21 245 47
rect 383 21 413 47
rect 581 21 611 47
rect 667 21 697 47
rect 793 21 823 47
rect 1027 21 1057 47
rect 1211 21 1241 47
rect 1409 21 1439 47
<< polycont >>
rect 129 215 163 249
rect 297 215 331 249
rect 423 215 457 249
rect 707 215 741 249
rect 941 215 975 249
rect 1067 215 1101 249
rect 1167 215 1201 249
rect 1365 215 1399 249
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
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1564 561
rect 44 475 78 491
rect 44 407 78 441
rect 44 116 78 373
rect 130 475 164 491
rect 424 475 458 527
rect 536 475 570 491
rect 130 407 164 441
rect 408 441 424 475
rect 458 441 474 475
rect 408 407 474 441
rect 408 373 424 407
rect 458 373 474 407
rect 536 407 570 441
rect 130 333 164 373
rect 536 333 570 373
rect 130 299 570 333
rect 622 475 656 491
rect 622 407 656 441
rect 113 249 247 255
rect 397 249 523 255
rect 113 215 129 249
rect 163 215 247 249
rect 281 215 297 249
rect 331 215 347 249
rect 397 215 423 249
rect 457 215 523 249
rect 622 177 656 373
rect 834 475 868 491
rect 1068 475 1102 527
rect 1252 475 1286 491
rect 1364 475 1398 527
rect 1450 475 1535 491
rect 834 407 868 441
rect 1052 441 1068 475
rect 1102 441 1118 475
rect 1052 407 1118 441
rect 1052 373 1068 407
rect 1102 373 1118 407
rect 1252 407 1286 441
rect 1348 441 1364 475
rect 1398 441 1414 475
rect 1348 407 1414 441
rect 1348 373 1364 407
rect 1398 373 1414 407
rect 1484 462 1535 475
rect 1450 428 1458 441
rect 1492 428 1535 462
rect 1450 407 1535 428
rect 1484 373 1535 407
rect 834 333 868 373
rect 1252 333 1286 373
rect 834 299 1286 333
rect 691 249 891 255
rect 691 215 707 249
rect 741 215 891 249
rect 925 215 941 249
rect 975 215 991 249
rect 1051 215 1067 249
rect 1101 215 1117 249
rect 1151 215 1167 249
rect 1201 215 1217 249
rect 1252 215 1365 249
rect 1399 215 1415 249
rect 1252 177 1286 215
rect 130 143 458 177
rect 130 109 164 143
rect 424 109 458 143
rect 622 143 1286 177
rect 622 116 656 143
rect 1252 109 1286 143
rect 1450 109 1535 373
rect 114 75 130 109
rect 164 75 180 109
rect 240 75 256 109
rect 290 75 306 109
rect 408 75 424 109
rect 458 75 474 109
rect 818 75 834 109
rect 868 75 884 109
rect 1236 75 1252 109
rect 1286 75 1302 109
rect 1348 75 1364 109
rect 1398 75 1414 109
rect 1484 75 1535 109
rect 44 59 78 75
rect 256 17 290 75
rect 622 59 656 75
rect 834 17 868 75
rect 1364 17 1398 75
rect 1450 59 1535 75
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
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1564 17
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
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 129 215 163 249
rect 297 215 331 249
rect 423 215 457 249
rect 1458 441 1484 462
rect 1484 441 1492 462
rect 1458 428 1492 441
rect 941 215 975 249
rect 1067 215 1101 249
rect 1167 215 1201 249
rect 44 109 78 116
rect 622 109 656 116
rect 44 82 78 109
rect 622 82 656 109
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
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
<< metal1 >>
rect 0 561 1564 592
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
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1564 561
rect 0 496 1564 527
rect 285 462 1504 468
rect 285 428 1458 462
rect 1492 428 1504 462
rect 285 422 1504 428
rect 117 249 175 255
rect 117 215 129 249
rect 163 215 175 249
rect 117 181 175 215
rect 285 249 343 422
rect 285 215 297 249
rect 331 215 343 249
rect 285 209 343 215
rect 411 348 1113 394
rect 411 249 469 348
rect 411 215 423 249
rect 457 215 469 249
rect 411 209 469 215
rect 929 249 987 255
rect 929 215 941 249
rect 975 215 987 249
rect 117 150 724 181
rect 696 122 724 150
rect 929 122 987 215
rect 1055 249 1113 348
rect 1055 215 1067 249
rect 1101 215 1113 249
rect 1055 209 1113 215
rect 1155 249 1213 422
rect 1155 215 1167 249
rect 1201 215 1213 249
rect 1155 209 1213 215
rect 32 116 668 122
rect 32 82 44 116
rect 78 82 622 116
rect 656 82 668 116
rect 32 76 668 82
rect 696 76 987 122
rect 0 17 1564 48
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
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1564 17
rect 0 -48 1564 -17
<< labels >>
rlabel locali 765 221 799 255 0 A
port 1 nsew signal input
rlabel locali 121 221 155 255 0 B
port 2 nsew signal input
rlabel locali 489 221 523 255 0 C
port 3 nsew signal input
rlabel metal1 0 -48 1564 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel pwell 121 50 155 80 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 121 400 155 430 0 VPB
port 6 nsew power bidirectional
rlabel metal1 0 496 1564 592 0 VPWR
port 7 nsew power bidirectional abutment
rlabel locali 1501 289 1535 323 0 Z
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1564 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1564 544
string MASKHINTS_NPC 0 195 1564 269
string MASKHINTS_NSDM 0 -38 1564 203
string MASKHINTS_PSDM 0 271 1564 582
<< end >>
