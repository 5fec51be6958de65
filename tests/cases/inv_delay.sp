* judcel_inv_1 propagation delay at slew index 2 (0.15 ns) and load index 2 (0.005 pF), tt, 25 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $NETLIST
.temp 25

* The Liberty slew is the 20%-80% time, so the full ramp is slew / 0.6
.param supply=1.8 slew=0.15n full={slew / 0.6} load=0.005p

* Supplies and bulk ties
Vpower vpwr 0 {supply}
Vground vgnd 0 0

* Input ramps and load
Vin a 0 pwl(0 0 0.2n 0 {0.2n + full} {supply} 1.5n {supply} {1.5n + full} 0)
Xinv a vgnd vgnd vpwr vpwr y judcel_inv_1
Cload y 0 {load}

.tran 0.5p 3n 0 2p

* 50% crossings
.meas tran fall_delay trig v(a) val={supply / 2} rise=1 targ v(y) val={supply / 2} fall=1
.meas tran rise_delay trig v(a) val={supply / 2} fall=1 targ v(y) val={supply / 2} rise=1

.end
