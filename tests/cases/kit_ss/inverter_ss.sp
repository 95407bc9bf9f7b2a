* inverter delays at ss_100C_1v60, 0.01 ns and 25.4232 fF, fixed 0.25 ps step
* NETLIST and MODELS are filled in by tests/kit_ss.test

.lib "MODELS" ss
.include "NETLIST"
.temp 100

* 0.01 ns from 20% to 80% is a full ramp of 0.0166667 ns
.param vdd=1.6 ramp=0.0166667n load=25.4232f

xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
va    a    0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
cload y    0 {load}

.control
set num_threads=1
tran 0.25p 7n 0 0.25p
meas tran fall_delay trig v(a) val=0.8 rise=1 targ v(y) val=0.8 fall=1
meas tran rise_delay trig v(a) val=0.8 fall=1 targ v(y) val=0.8 rise=1
quit
.endc
.end
