cap_unit   cap_mim_m3_1 unit value against drawn w and l at tt, 27 C
* ============================================================
*  cap_unit.sp   MiM unit coefficients
* ============================================================
* kit.spice holds the kit's .lib line for tt and is written by make.
* Three sizes fix C = area * w * l + edge * (w + l) + offset, which is
* exact for the kit's model of area and perimeter with a width bias.

.include ../build/units/kit.spice

Va a 0 dc 0 ac 1
Xa a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vb b 0 dc 0 ac 1
Xb b 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=10
Vc c 0 dc 0 ac 1
Xc c 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Vd d 0 dc 0 ac 1
Xd d 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=13
.temp 27

.control
set num_threads=1
ac lin 1 1meg 1meg
let ca = -imag(i(Va)) / (2 * pi * 1e6) * 1e15
let cb = -imag(i(Vb)) / (2 * pi * 1e6) * 1e15
let cc = -imag(i(Vc)) / (2 * pi * 1e6) * 1e15
let cd = -imag(i(Vd)) / (2 * pi * 1e6) * 1e15

* fF per um2, fF per um of w + l, fF
let area = ((cc - cb) - (cb - ca)) / 100
let edge = (cb - ca - 100 * area) / 10
let offset = ca - 100 * area - 20 * edge

* a fourth size off the fit's points
let predicted = 91 * area + 20 * edge + offset
let fit_error = (predicted - cd) / cd

echo "mim_area_ff = $&area"
echo "mim_edge_ff = $&edge"
echo "mim_offset_ff = $&offset"
echo "mim_fit_error = $&fit_error"
.endc

.end
