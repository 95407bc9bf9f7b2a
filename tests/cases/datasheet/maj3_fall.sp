* maj3_1 A falling at 0.0531 ns and 3.565 fF, no feedback load, fixed 1 ps step
* NETLIST, MODELS, LEVEL_B and LEVEL_C are filled in by tests/datasheet.test

.lib "MODELS" tt
.include "NETLIST"
.temp 25

* 0.0531329 ns from 20% to 80% is a full ramp of 0.0885548 ns
.param vdd=1.8 ramp=0.0885548n load=3.5653f

xdut a b c vgnd vnb vpb vpwr x sky130_fd_sc_hd__maj3_1
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
vb    b    0 {LEVEL_B*vdd}
vc    c    0 {LEVEL_C*vdd}
va    a    0 pwl(0 {vdd} 2n {vdd} {2n+ramp} 0)
cload x    0 {load}

.control
set num_threads=1
tran 1p 5n 0 1p
meas tran fall_delay trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1
quit
.endc
.end
