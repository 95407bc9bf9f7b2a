* devices.spice : two devices and a model card, of which a deck takes one
.param shared=1
.subckt nokit_nfet d g s b
.param wide=1
m1 d g s b nokit_nfet_model w=1 l=0.15
.model nokit_nfet_model nmos level=1 vto={nokit_vth}
.ends nokit_nfet
.subckt nokit_pfet d g s b
m1 d g s b nokit_pfet_model w=1 l=0.15
.model nokit_pfet_model pmos level=1
.ends nokit_pfet
.model nokit_res r rsh=1
