* judcel_fill_1 stand-in bench: the four supply ports stay apart

* Each port on its own level, so that a path between any two draws current
Xfill vgnd vnb vpb vpwr judcel_fill_1
Vpwr vpwr 0 {vdd}
Vpb vpb 0 {0.75 * vdd}
Vnb vnb 0 {0.25 * vdd}
Vgnd vgnd 0 0

.control
op
let leak_pa = (abs(i(vpwr)) + abs(i(vpb)) + abs(i(vnb)) + abs(i(vgnd))) * 1e12
print leak_pa
.endc
.end
