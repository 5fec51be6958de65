* judcel_dcvsl_and4_1 evaluation and precharge delays at one grid point of the tt Liberty

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $NETLIST
.temp 25
.option reltol=1e-4

* The Liberty slew is the 20%-80% time, so the full ramp is slew / 0.6
.param supply=1.8 clock_slew=${CLOCK_SLEW}n data_slew=0.1n
.param clock_ramp={clock_slew / 0.6} data_ramp={data_slew / 0.6}
.param load_out=${LOAD_OUT}p load_outb=${LOAD_OUTB}p

* Supplies and clock
Vpower vpwr 0 {supply}
Vground vgnd 0 0
Vclock clk 0 pwl(0 0 5n 0 {5n + clock_ramp} {supply} 10n {supply} {10n + clock_ramp} 0
+ 15n 0 {15n + clock_ramp} {supply} 20n {supply} {20n + clock_ramp} 0
+ 25n 0 {25n + clock_ramp} {supply} 30n {supply} {30n + clock_ramp} 0)

* One data pair, set 2.5 ns into each low phase
.subckt pair true complement first=0 second=0 level=0
Vtrue true 0 pwl(0 {first * supply}
+ {12.5n - data_ramp / 2} {first * supply} {12.5n + data_ramp / 2} {second * supply}
+ {22.5n - data_ramp / 2} {second * supply} {22.5n + data_ramp / 2} {level * supply})
Vcomplement complement 0 pwl(0 {(1 - first) * supply}
+ {12.5n - data_ramp / 2} {(1 - first) * supply} {12.5n + data_ramp / 2} {(1 - second) * supply}
+ {22.5n - data_ramp / 2} {(1 - second) * supply} {22.5n + data_ramp / 2} {(1 - level) * supply})
.ends

* One cell on its own data and loads, three cycles
.subckt bench clk out outb vpwr vgnd a=0 b=0 c=0 d=0
* The second cycle evaluates a vector that drops the other output, and the first one drops the
* same output as the measured one, so 1111 is conditioned by 1111 then 0000 and the rest by 0000 then 1111
.param second={1 - a * b * c * d} first={a * b * c * d}
Xa in_a in_a_n pair first={first} second={second} level={a}
Xb in_b in_b_n pair first={first} second={second} level={b}
Xc in_c in_c_n pair first={first} second={second} level={c}
Xd in_d in_d_n pair first={first} second={second} level={d}
Xcell in_a in_b in_c in_d in_a_n in_b_n in_c_n in_d_n clk out outb vpwr vgnd vpwr vgnd judcel_dcvsl_and4_1
Cout out 0 {load_out}
Coutb outb 0 {load_outb}
.ends

* Every vector that drops OUT, and 1111 that drops OUTB
X0000 clk out_0000 outb_0000 vpwr vgnd bench a=0 b=0 c=0 d=0
X0001 clk out_0001 outb_0001 vpwr vgnd bench a=0 b=0 c=0 d=1
X0010 clk out_0010 outb_0010 vpwr vgnd bench a=0 b=0 c=1 d=0
X0011 clk out_0011 outb_0011 vpwr vgnd bench a=0 b=0 c=1 d=1
X0100 clk out_0100 outb_0100 vpwr vgnd bench a=0 b=1 c=0 d=0
X0101 clk out_0101 outb_0101 vpwr vgnd bench a=0 b=1 c=0 d=1
X0110 clk out_0110 outb_0110 vpwr vgnd bench a=0 b=1 c=1 d=0
X0111 clk out_0111 outb_0111 vpwr vgnd bench a=0 b=1 c=1 d=1
X1000 clk out_1000 outb_1000 vpwr vgnd bench a=1 b=0 c=0 d=0
X1001 clk out_1001 outb_1001 vpwr vgnd bench a=1 b=0 c=0 d=1
X1010 clk out_1010 outb_1010 vpwr vgnd bench a=1 b=0 c=1 d=0
X1011 clk out_1011 outb_1011 vpwr vgnd bench a=1 b=0 c=1 d=1
X1100 clk out_1100 outb_1100 vpwr vgnd bench a=1 b=1 c=0 d=0
X1101 clk out_1101 outb_1101 vpwr vgnd bench a=1 b=1 c=0 d=1
X1110 clk out_1110 outb_1110 vpwr vgnd bench a=1 b=1 c=1 d=0
X1111 clk out_1111 outb_1111 vpwr vgnd bench a=1 b=1 c=1 d=1

.tran 5p 35n 0 20p

* Evaluation, CLK rise to the output's fall
.meas tran fall_0000 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_0000) val={supply / 2} td=25n fall=1
.meas tran fall_0001 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_0001) val={supply / 2} td=25n fall=1
.meas tran fall_0010 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_0010) val={supply / 2} td=25n fall=1
.meas tran fall_0011 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_0011) val={supply / 2} td=25n fall=1
.meas tran fall_0100 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_0100) val={supply / 2} td=25n fall=1
.meas tran fall_0101 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_0101) val={supply / 2} td=25n fall=1
.meas tran fall_0110 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_0110) val={supply / 2} td=25n fall=1
.meas tran fall_0111 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_0111) val={supply / 2} td=25n fall=1
.meas tran fall_1000 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_1000) val={supply / 2} td=25n fall=1
.meas tran fall_1001 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_1001) val={supply / 2} td=25n fall=1
.meas tran fall_1010 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_1010) val={supply / 2} td=25n fall=1
.meas tran fall_1011 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_1011) val={supply / 2} td=25n fall=1
.meas tran fall_1100 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_1100) val={supply / 2} td=25n fall=1
.meas tran fall_1101 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_1101) val={supply / 2} td=25n fall=1
.meas tran fall_1110 trig v(clk) val={supply / 2} td=25n rise=1 targ v(out_1110) val={supply / 2} td=25n fall=1
.meas tran fall_1111 trig v(clk) val={supply / 2} td=25n rise=1 targ v(outb_1111) val={supply / 2} td=25n fall=1

* Precharge, CLK fall to the same output's rise
.meas tran rise_0000 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_0000) val={supply / 2} td=30n rise=1
.meas tran rise_0001 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_0001) val={supply / 2} td=30n rise=1
.meas tran rise_0010 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_0010) val={supply / 2} td=30n rise=1
.meas tran rise_0011 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_0011) val={supply / 2} td=30n rise=1
.meas tran rise_0100 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_0100) val={supply / 2} td=30n rise=1
.meas tran rise_0101 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_0101) val={supply / 2} td=30n rise=1
.meas tran rise_0110 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_0110) val={supply / 2} td=30n rise=1
.meas tran rise_0111 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_0111) val={supply / 2} td=30n rise=1
.meas tran rise_1000 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_1000) val={supply / 2} td=30n rise=1
.meas tran rise_1001 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_1001) val={supply / 2} td=30n rise=1
.meas tran rise_1010 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_1010) val={supply / 2} td=30n rise=1
.meas tran rise_1011 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_1011) val={supply / 2} td=30n rise=1
.meas tran rise_1100 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_1100) val={supply / 2} td=30n rise=1
.meas tran rise_1101 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_1101) val={supply / 2} td=30n rise=1
.meas tran rise_1110 trig v(clk) val={supply / 2} td=30n fall=1 targ v(out_1110) val={supply / 2} td=30n rise=1
.meas tran rise_1111 trig v(clk) val={supply / 2} td=30n fall=1 targ v(outb_1111) val={supply / 2} td=30n rise=1

.end
