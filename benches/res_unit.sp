res_unit   res_xhigh_po unit length for 5 kohm at tt, 27 C
* ============================================================
*  res_unit.sp   resistor unit length solve
* ============================================================
* kit.spice holds the kit's .lib line for tt and is written by make,
* because ngspice does not expand $PDK_ROOT in an include path.

.include ../build/units/kit.spice

* The unit is the extracted device itself, heads and contacts included.
* A 10 mV drive keeps the body's voltage coefficient out of the figure.
.param unit_l = 1
Vt   a 0 dc 10m
Xres a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={unit_l}
.temp 27

.control
set num_threads=1
set width  = 1.41
set target = 5000

* Bisection between the kit's shortest length and 20 um. 24 steps
* leave a bracket under 2e-6 um, below the 6 digits carried here.
set low  = 0.5
set high = 20
repeat 24
  let length = ($low + $high) / 2
  set length = "$&length"
  alterparam unit_l = $length
  reset
  op
  let ohms = v(a) / -i(Vt)
  if ohms lt $target
    set low = "$length"
  else
    set high = "$length"
  end
  destroy all
end
let length = ($low + $high) / 2
set solved = "$&length"
alterparam unit_l = $solved
reset
op
let error = v(a) / -i(Vt) - $target
set error = "$&error"
destroy all

* The kit generator draws lengths on a 0.01 um grid
let length = floor($solved / 0.01 + 0.5) * 0.01
set length = "$&length"
alterparam unit_l = $length
reset
op
let ohms = v(a) / -i(Vt)

echo "unit_width = $width"
echo "unit_target_ohm = $target"
echo "unit_length_solved = $solved"
echo "unit_error_ohm = $error"
echo "unit_length = $length"
echo "unit_ohms = $&ohms"
.endc

.end
