* judcel_dcvsl_and4_1 hold of A falling out of 1111, at the slowest clock and the largest loads

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $NETLIST
.temp 25
.option reltol=1e-4

* The Liberty slew is the 20%-80% time, so the full ramp is slew / 0.6
.param supply=1.8 clock_slew=${CLOCK_SLEW}n data_slew=${DATA_SLEW}n hold=${HOLD}n
.param load_out=${LOAD_OUT}p load_outb=${LOAD_OUTB}p
.param clock_ramp={clock_slew / 0.6} data_ramp={data_slew / 0.6}

* Supplies and clock
Vpower vpwr 0 {supply}
Vground vgnd 0 0
Vclock clk 0 pwl(0 0 5n 0 {5n + clock_ramp} {supply} 10n {supply} {10n + clock_ramp} 0
+ 15n 0 {15n + clock_ramp} {supply} 20n {supply} {20n + clock_ramp} 0
+ 25n 0 {25n + clock_ramp} {supply} 30n {supply} {30n + clock_ramp} 0)

* One data pair, set 2.5 ns into each low phase and moved once more at late_at
.subckt pair true complement first=0 second=0 level=0 late=0 late_at=40n
Vtrue true 0 pwl(0 {first * supply}
+ {12.5n - data_ramp / 2} {first * supply} {12.5n + data_ramp / 2} {second * supply}
+ {22.5n - data_ramp / 2} {second * supply} {22.5n + data_ramp / 2} {level * supply}
+ {late_at - data_ramp / 2} {level * supply} {late_at + data_ramp / 2} {late * supply})
Vcomplement complement 0 pwl(0 {(1 - first) * supply}
+ {12.5n - data_ramp / 2} {(1 - first) * supply} {12.5n + data_ramp / 2} {(1 - second) * supply}
+ {22.5n - data_ramp / 2} {(1 - second) * supply} {22.5n + data_ramp / 2} {(1 - level) * supply}
+ {late_at - data_ramp / 2} {(1 - level) * supply} {late_at + data_ramp / 2} {(1 - late) * supply})
.ends

* One cell evaluating 1111 right after 0000, itself after 1111, as the characteriser does, with
* A falling at late_at
.subckt bench clk out outb vpwr vgnd late_at=40n
Xa in_a in_a_n pair first=1 second=0 level=1 late=0 late_at={late_at}
Xb in_b in_b_n pair first=1 second=0 level=1 late=1
Xc in_c in_c_n pair first=1 second=0 level=1 late=1
Xd in_d in_d_n pair first=1 second=0 level=1 late=1
Xcell in_a in_b in_c in_d in_a_n in_b_n in_c_n in_d_n clk out outb vpwr vgnd vpwr vgnd judcel_dcvsl_and4_1
Cout out 0 {load_out}
Coutb outb 0 {load_outb}
.ends

* A held, A falling at the hold time after the CLK 50% point, and 30% earlier
Xheld clk out_held outb_held vpwr vgnd bench
Xhold clk out_hold outb_hold vpwr vgnd bench late_at={25n + clock_ramp / 2 + hold}
Xearly clk out_early outb_early vpwr vgnd bench late_at={25n + clock_ramp / 2 + 0.7 * hold}

.tran 5p 35n 0 20p

* CLK rise to the OUTB fall
.meas tran fall_held trig v(clk) val={supply / 2} td=25n rise=1 targ v(outb_held) val={supply / 2} td=25n fall=1
.meas tran fall_hold trig v(clk) val={supply / 2} td=25n rise=1 targ v(outb_hold) val={supply / 2} td=25n fall=1
.meas tran fall_early trig v(clk) val={supply / 2} td=25n rise=1 targ v(outb_early) val={supply / 2} td=25n fall=1

* OUTB as CLK starts to fall, and the lowest point of OUT through the cycle
.meas tran outb_held find v(outb_held) at=30n
.meas tran outb_hold find v(outb_hold) at=30n
.meas tran outb_early find v(outb_early) at=30n
.meas tran lowest_out_held min v(out_held) from=25n to=35n
.meas tran lowest_out_hold min v(out_hold) from=25n to=35n
.meas tran lowest_out_early min v(out_early) from=25n to=35n

.end
