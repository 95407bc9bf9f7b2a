magic
tech sky130A
magscale 1 2
timestamp 1797783739
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 34 34 426 190
<< scnmos >>
rect 90 47 120 177
rect 215 47 245 131
rect 317 47 347 131
<< scpmoshvt >>
rect 90 297 120 497
rect 215 297 245 497
rect 317 297 347 497
<< ndiff >>
rect 32 169 90 177
rect 32 135 44 169
rect 78 135 90 169
rect 32 101 90 135
rect 32 67 44 101
rect 78 67 90 101
rect 32 47 90 67
rect 120 131 195 177
rect 120 89 215 131
rect 120 55 145 89
rect 179 55 215 89
rect 120 47 215 55
rect 245 115 317 131
rect 245 81 264 115
rect 298 81 317 115
rect 245 47 317 81
rect 347 89 429 131
rect 347 55 383 89
rect 417 55 429 89
rect 347 47 429 55
<< pdiff >>
rect 32 477 90 497
rect 32 443 44 477
rect 78 443 90 477
rect 32 409 90 443
rect 32 375 44 409
rect 78 375 90 409
rect 32 341 90 375
rect 32 307 44 341
rect 78 307 90 341
rect 32 297 90 307
rect 120 485 215 497
rect 120 451 145 485
rect 179 451 215 485
rect 120 417 215 451
rect 120 383 145 417
rect 179 383 215 417
rect 120 349 215 383
rect 120 315 145 349
rect 179 315 215 349
rect 120 297 215 315
rect 245 297 317 497
rect 347 477 429 497
rect 347 443 383 477
rect 417 443 429 477
rect 347 409 429 443
rect 347 375 383 409
rect 417 375 429 409
rect 347 341 429 375
rect 347 307 383 341
rect 417 307 429 341
rect 347 297 429 307
<< ndiffc >>
rect 44 135 78 169
rect 44 67 78 101
rect 145 55 179 89
rect 264 81 298 115
rect 383 55 417 89
<< pdiffc >>
rect 44 443 78 477
rect 44 375 78 409
rect 44 307 78 341
rect 145 451 179 485
rect 145 383 179 417
rect 145 315 179 349
rect 383 443 417 477
rect 383 375 417 409
rect 383 307 417 341
<< poly >>
rect 90 497 120 523
rect 215 497 245 523
rect 317 497 347 523
rect 90 265 120 297
rect 215 265 245 297
rect 317 265 347 297
rect 90 249 156 265
rect 90 215 112 249
rect 146 215 156 249
rect 90 199 156 215
rect 203 249 257 265
rect 203 215 213 249
rect 247 215 257 249
rect 203 199 257 215
rect 305 249 359 265
rect 305 215 315 249
rect 349 215 359 249
rect 305 199 359 215
rect 90 177 120 199
rect 215 131 245 199
rect 317 131 347 199
rect 90 21 120 47
rect 215 21 245 47
rect 317 21 347 47
<< polycont >>
rect 112 215 146 249
rect 213 215 247 249
rect 315 215 349 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 29 477 78 493
rect 29 443 44 477
rect 29 409 78 443
rect 29 375 44 409
rect 29 341 78 375
rect 29 307 44 341
rect 29 169 78 307
rect 145 485 179 527
rect 145 417 179 451
rect 145 349 179 383
rect 145 299 179 315
rect 29 135 44 169
rect 29 101 78 135
rect 112 249 146 265
rect 112 165 146 215
rect 213 249 247 493
rect 213 199 247 215
rect 305 249 349 493
rect 305 215 315 249
rect 305 199 349 215
rect 383 477 417 493
rect 383 409 417 443
rect 383 341 417 375
rect 383 165 417 307
rect 112 131 417 165
rect 29 67 44 101
rect 264 115 298 131
rect 29 51 78 67
rect 129 55 145 89
rect 179 55 195 89
rect 264 65 298 81
rect 367 55 383 89
rect 417 55 433 89
rect 145 17 179 55
rect 383 17 417 55
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 561 460 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 0 496 460 527
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
rlabel locali 213 221 247 255 0 A
port 1 nsew signal input
rlabel locali 305 221 339 255 0 B
port 2 nsew signal input
rlabel metal1 0 -48 460 48 0 VGND
port 3 nsew ground bidirectional abutment
rlabel pwell 121 50 155 80 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 121 400 155 430 0 VPB
port 5 nsew power bidirectional
rlabel metal1 0 496 460 592 0 VPWR
port 6 nsew power bidirectional abutment
rlabel locali 29 221 63 255 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 460 544
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
<< end >>
