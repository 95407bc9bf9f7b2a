magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 130 582
<< nsubdiff >>
rect 25 305 67 479
<< properties >>
string FIXED_BBOX 0 0 92 544
string MASKHINTS_PSDM 0 271 92 582
<< end >>
