* judcel_dcvsl_and4_1 with A moving while CLK is high and at the 50% point of the CLK fall

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $NETLIST
.temp 25
.option reltol=1e-4

* The Liberty slew is the 20%-80% time, so the full ramp is slew / 0.6
.param supply=1.8 clock_slew=${CLOCK_SLEW}n data_slew=0.1n load=${LOAD}p
.param rise_trailing=${RISE_TRAILING}n fall_trailing=${FALL_TRAILING}n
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

* One cell on its own data and loads, three cycles, A moving at late_at
.subckt bench clk out outb vpwr vgnd a=0 b=0 c=0 d=0 late_a=0 late_at=40n
* The second cycle evaluates a vector that drops the same output as the measured one, and the
* first one drops the other output
.param second={a * b * c * d} first={1 - a * b * c * d}
Xa in_a in_a_n pair first={first} second={second} level={a} late={late_a} late_at={late_at}
Xb in_b in_b_n pair first={first} second={second} level={b} late={b}
Xc in_c in_c_n pair first={first} second={second} level={c} late={c}
Xd in_d in_d_n pair first={first} second={second} level={d} late={d}
Xcell in_a in_b in_c in_d in_a_n in_b_n in_c_n in_d_n clk out outb vpwr vgnd vpwr vgnd judcel_dcvsl_and4_1
Cout out 0 {load}
Coutb outb 0 {load}
.ends

* 0111 with A rising 2 ns after the CLK rise, and held
Xlate clk out_late outb_late vpwr vgnd bench a=0 b=1 c=1 d=1 late_a=1 late_at={25n + clock_ramp / 2 + 2n}
Xheld clk out_held outb_held vpwr vgnd bench a=0 b=1 c=1 d=1

* 0111 with A rising and 1111 with A falling, the no-change trailing time after the CLK fall's 50% point
Xtrailing_rise clk out_trailing_rise outb_trailing_rise vpwr vgnd bench a=0 b=1 c=1 d=1
+ late_a=1 late_at={30n + clock_ramp / 2 + rise_trailing}
Xtrailing_fall clk out_trailing_fall outb_trailing_fall vpwr vgnd bench a=1 b=1 c=1 d=1
+ late_a=0 late_at={30n + clock_ramp / 2 + fall_trailing}

.tran 5p 35n 0 20p

* Levels as CLK starts to fall
.meas tran out_late find v(out_late) at=30n
.meas tran outb_late find v(outb_late) at=30n
.meas tran out_held find v(out_held) at=30n
.meas tran outb_held find v(outb_held) at=30n

* Levels at the end of the precharge, and the lowest point of the rail that stays high
.meas tran out_trailing_rise find v(out_trailing_rise) at=35n
.meas tran outb_trailing_rise find v(outb_trailing_rise) at=35n
.meas tran lowest_outb_trailing_rise min v(outb_trailing_rise) from=25n to=35n
.meas tran out_trailing_fall find v(out_trailing_fall) at=35n
.meas tran outb_trailing_fall find v(outb_trailing_fall) at=35n
.meas tran lowest_out_trailing_fall min v(out_trailing_fall) from=25n to=35n

.end
