* again.spice : a second definition of nokit_nfet
.subckt nokit_nfet d g s b
m1 d g s b nokit_nfet_model w=2 l=0.15
.ends nokit_nfet
