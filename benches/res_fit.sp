res_fit   res_xhigh_po resistance against length at tt, 27 C
* ============================================================
*  res_fit.sp   resistor length fit at every kit width
* ============================================================
* kit.spice holds the kit's .lib line for tt and is written by make,
* because ngspice does not expand $PDK_ROOT in an include path.

.include ../build/units/kit.spice

* Every device has its own 10 mV drive, so one op solves all of them.
* The lengths are set in the control block.
.param short_l = 1
.param long_l  = 1
.param check_l = 1

* short (s), long (l) and check (c) device of each width
V0p35s  n0p35s  0  dc 10m
X0p35s  n0p35s  0  0  sky130_fd_pr__res_xhigh_po_0p35  l={short_l}
V0p35l  n0p35l  0  dc 10m
X0p35l  n0p35l  0  0  sky130_fd_pr__res_xhigh_po_0p35  l={long_l}
V0p35c  n0p35c  0  dc 10m
X0p35c  n0p35c  0  0  sky130_fd_pr__res_xhigh_po_0p35  l={check_l}

V0p69s  n0p69s  0  dc 10m
X0p69s  n0p69s  0  0  sky130_fd_pr__res_xhigh_po_0p69  l={short_l}
V0p69l  n0p69l  0  dc 10m
X0p69l  n0p69l  0  0  sky130_fd_pr__res_xhigh_po_0p69  l={long_l}
V0p69c  n0p69c  0  dc 10m
X0p69c  n0p69c  0  0  sky130_fd_pr__res_xhigh_po_0p69  l={check_l}

V1p41s  n1p41s  0  dc 10m
X1p41s  n1p41s  0  0  sky130_fd_pr__res_xhigh_po_1p41  l={short_l}
V1p41l  n1p41l  0  dc 10m
X1p41l  n1p41l  0  0  sky130_fd_pr__res_xhigh_po_1p41  l={long_l}
V1p41c  n1p41c  0  dc 10m
X1p41c  n1p41c  0  0  sky130_fd_pr__res_xhigh_po_1p41  l={check_l}

V2p85s  n2p85s  0  dc 10m
X2p85s  n2p85s  0  0  sky130_fd_pr__res_xhigh_po_2p85  l={short_l}
V2p85l  n2p85l  0  dc 10m
X2p85l  n2p85l  0  0  sky130_fd_pr__res_xhigh_po_2p85  l={long_l}
V2p85c  n2p85c  0  dc 10m
X2p85c  n2p85c  0  0  sky130_fd_pr__res_xhigh_po_2p85  l={check_l}

V5p73s  n5p73s  0  dc 10m
X5p73s  n5p73s  0  0  sky130_fd_pr__res_xhigh_po_5p73  l={short_l}
V5p73l  n5p73l  0  dc 10m
X5p73l  n5p73l  0  0  sky130_fd_pr__res_xhigh_po_5p73  l={long_l}
V5p73c  n5p73c  0  dc 10m
X5p73c  n5p73c  0  0  sky130_fd_pr__res_xhigh_po_5p73  l={check_l}

.temp 27

.control
set num_threads=1

* The fit runs through the shortest unit the generator draws and the
* longest, and is checked at 1 um, near the short end, where the body's
* voltage coefficient bends R(l) most.
set short = 0.51
set long  = 100
set check = 1
alterparam short_l = $short
alterparam long_l = $long
alterparam check_l = $check
reset
op

* The fit is taken here at full precision. make checks the printed
* figures at the third length, so the check covers what it writes.
echo "fit_short_length = $short"
echo "fit_long_length = $long"
echo "fit_check_length = $check"
foreach width 0p35 0p69 1p41 2p85 5p73
  let short_ohms = v(n{$width}s) / -i(V{$width}s)
  let long_ohms  = v(n{$width}l) / -i(V{$width}l)
  let check_ohms = v(n{$width}c) / -i(V{$width}c)
  let per_um = (long_ohms - short_ohms) / ($long - $short)
  let end = short_ohms - per_um * $short
  echo "fit_{$width}_per_um = $&per_um"
  echo "fit_{$width}_end = $&end"
  echo "fit_{$width}_check_ohms = $&check_ohms"
end
.endc

.end
