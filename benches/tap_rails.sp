* judcel_tap_1 stand-in bench: no DC path between the rails, and the tap's load on them

* Wells driven as the tap ties them
Xtap vgnd vgnd vpwr vpwr judcel_tap_1
Vpwr vpwr 0 dc {vdd} ac 1
Vgnd vgnd 0 0

.control
op
let leak_pa = abs(i(vpwr)) * 1e12
print leak_pa
ac lin 1 1meg 1meg
let rail_ff = abs(imag(i(vpwr))) / (2 * pi * 1e6) * 1e15
print rail_ff
.endc
.end
