* open.spice : a subcircuit with no .ends
.subckt nokit_nfet d g s b
m1 d g s b nokit_nfet_model w=1 l=0.15
