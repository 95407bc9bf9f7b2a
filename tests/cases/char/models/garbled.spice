* garbled.spice : an element line outside any subcircuit
.param shared=1
r1 a b 1
