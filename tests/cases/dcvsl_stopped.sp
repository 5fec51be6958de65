* judcel_dcvsl_and4_1 first evaluation after a clock stopped low, ABCD = 1111, at one grid point

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $NETLIST
.temp 25
.option reltol=1e-4 gmin=1e-18

* The operating point at t = 0 is the precharge's own DC state, since CLK is low and the data held
.param supply=1.8 clock_ramp={${CLOCK_SLEW}n / 0.6}
Vpower vpwr 0 {supply}
Vground vgnd 0 0
Vclock clk 0 pwl(0 0 1n 0 {1n + clock_ramp} {supply})
Vhigh high 0 {supply}
Vlow low 0 0

Xcell high high high high low low low low clk out outb vpwr vgnd vpwr vgnd judcel_dcvsl_and4_1
Cout out 0 ${LOAD_OUT}p
Coutb outb 0 ${LOAD_OUTB}p

.control
tran 1p 6n 0 2p
meas tran delay trig v(clk) val=0.9 rise=1 targ v(outb) val=0.9 fall=1
meas tran transition trig v(outb) val=1.44 fall=1 targ v(outb) val=0.36 fall=1
.endc
.end
