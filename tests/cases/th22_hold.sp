* judcel_th22_1 hysteresis: A,B = 00 11 10 01 00 01 10 11, 5 ns a step, tt

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $NETLIST
.temp 25

* Inputs ramp in 100 ps (20% to 80%), so the full ramp is 100 ps / 0.6
.param supply=1.8 ramp={0.1n / 0.6}

* Supplies and bulk ties
Vpower vpwr 0 {supply}
Vground vgnd 0 0

* Steps start every 5 ns; A is 0 1 1 0 0 0 1 1 and B is 0 1 0 1 0 1 0 1
Va a 0 pwl(0 0 5n 0 {5n + ramp} {supply} 15n {supply} {15n + ramp} 0
+ 30n 0 {30n + ramp} {supply})
Vb b 0 pwl(0 0 5n 0 {5n + ramp} {supply} 10n {supply} {10n + ramp} 0
+ 15n 0 {15n + ramp} {supply} 20n {supply} {20n + ramp} 0
+ 25n 0 {25n + ramp} {supply} 30n {supply} {30n + ramp} 0
+ 35n 0 {35n + ramp} {supply})
Xcell a b vgnd vgnd vpwr vpwr y judcel_th22_1
Cload y 0 ${LOAD}p

.tran 2p 40n 0 10p

* Y at the end of each step
.meas tran y_0 find v(y) at=4.8n
.meas tran y_1 find v(y) at=9.8n
.meas tran y_2 find v(y) at=14.8n
.meas tran y_3 find v(y) at=19.8n
.meas tran y_4 find v(y) at=24.8n
.meas tran y_5 find v(y) at=29.8n
.meas tran y_6 find v(y) at=34.8n
.meas tran y_7 find v(y) at=39.8n

* Furthest that Y strays through each hold of 1 and of 0
.meas tran lowest_hold_1 min v(y) from=10.5n to=20n
.meas tran highest_hold_0 max v(y) from=25.5n to=35n

.end
