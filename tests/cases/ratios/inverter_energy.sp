* inverter energy and input charge at one point, fixed 1 ps step
* CELL, NETLIST and MODELS are filled in by tests/ratios.test

.lib "MODELS" tt
.include "NETLIST"
.temp 25

* 0.0531329 ns from 20% to 80% is a full ramp of 0.0885548 ns
.param vdd=1.8 ramp=0.0885548n load=3.5653f

xdut a vgnd vnb vpb vpwr y CELL
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
va    a    0 pwl(0 0 2n 0 {2n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
cload y    0 {load}

.control
set num_threads=1
tran 1p 10n
meas tran supply_pwr_up   integ i(vvpwr) from=2n to=6n
meas tran supply_pb_up    integ i(vvpb)  from=2n to=6n
meas tran supply_pwr_down integ i(vvpwr) from=6n to=10n
meas tran supply_pb_down  integ i(vvpb)  from=6n to=10n
meas tran input_up        integ i(va)    from=2n to=6n
meas tran input_down      integ i(va)    from=6n to=10n
quit
.endc
.end
