* judcel_inv_1 propagation delay at one grid point of the tt Liberty, with the kit's whole model library

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $NETLIST
.temp 25

* The Liberty slew is the 20%-80% time, so the full ramp is slew / 0.6
.param supply=1.8 slew=${SLEW}n full={slew / 0.6} load=${LOAD}p

* Supplies and bulk ties
Vpower vpwr 0 {supply}
Vground vgnd 0 0

* Input ramps and load
Vin a 0 pwl(0 0 0.2n 0 {0.2n + full} {supply} 3n {supply} {3n + full} 0)
Xinv a vgnd vgnd vpwr vpwr y judcel_inv_1
Cload y 0 {load}

.tran 0.25p 6n 0 1p

* 50% crossings
.meas tran fall_delay trig v(a) val={supply / 2} rise=1 targ v(y) val={supply / 2} fall=1
.meas tran rise_delay trig v(a) val={supply / 2} fall=1 targ v(y) val={supply / 2} rise=1

.end
