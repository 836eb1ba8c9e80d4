cascade   image rejection, ripple and operating point of the six-section cascade
* ============================================================
*  cascade.sp   six sections in the order 6 1 2 3 4 5
* ============================================================
* Section 6 is driven at DC from its own vcm port, buffered, and carries
* the four phases at AC. Each section feeds the next, and only section
* 5's outputs carry the 5 pF loads. One chain is swept twice, with the
* wanted sequence (0, 90, 180, 270 degrees at i_p, q_p, i_n, q_n) and
* with the image sequence (both Q phases turned round).
*
* The output is split into its two sequences as in section_ac, with
* vi = oi_p - oi_n and vq = oq_p - oq_n. The wanted output is the
* wanted-sequence part (vi - j vq) / 2 under the wanted drive, so a swap
* of I and Q cannot pass. The image output is the sum of the magnitudes
* of both parts under the image drive. IRR(f) is their ratio.
*
* The sweep starts at 0.1 MHz x 10^(-15/50), so 0.1, 1 and 10 MHz are
* grid points. The 0.2 and 5 MHz edges are interpolated in log frequency
* between the two points around each, because every further ac analysis
* solves the operating point again. Band tests carry a relative
* tolerance, since the sweep's repeated multiplication leaves a grid
* point a hair off its decade.

Vdd vdd 0 {vdd}

* ------------------------------------------------------------
*  Drive
* ------------------------------------------------------------
Vseq_ip seq_ip 0 dc 0 ac 1 0
Vseq_qp seq_qp 0 dc 0 ac 1 90
Vseq_in seq_in 0 dc 0 ac 1 180
Vseq_qn seq_qn 0 dc 0 ac 1 270

Ebias bias   0    vcm6   0 1
Ei_p  s0_oi_p bias seq_ip 0 1
Eq_p  s0_oq_p bias seq_qp 0 1
Ei_n  s0_oi_n bias seq_in 0 1
Eq_n  s0_oq_n bias seq_qn 0 1

.include $ROOT/benches/cascade_chain.inc

* ------------------------------------------------------------
*  Starting point
* ------------------------------------------------------------
* Newton starts the drive and every node between sections near the trip
* point, at the middle of its range over temperature at the bench's
* supply (0.708 V at 1.71 V, 0.795 V at 1.89 V, inverter OTA datasheet).
* It converged from 47 mV off the trip point. From 92 mV off, ngspice
* fell back to gmin stepping, which took 42 to 52 s of the operating
* point on one thread instead of 0.6 s.
.param trip_guess = {0.708 + 0.483 * (vdd - 1.71)}
.nodeset v(bias)={trip_guess}
.nodeset v(s0_oi_p)={trip_guess} v(s0_oq_p)={trip_guess} v(s0_oi_n)={trip_guess} v(s0_oq_n)={trip_guess}
.nodeset v(s6_oi_p)={trip_guess} v(s6_oq_p)={trip_guess} v(s6_oi_n)={trip_guess} v(s6_oq_n)={trip_guess}
.nodeset v(s1_oi_p)={trip_guess} v(s1_oq_p)={trip_guess} v(s1_oi_n)={trip_guess} v(s1_oq_n)={trip_guess}
.nodeset v(s2_oi_p)={trip_guess} v(s2_oq_p)={trip_guess} v(s2_oi_n)={trip_guess} v(s2_oq_n)={trip_guess}
.nodeset v(s3_oi_p)={trip_guess} v(s3_oq_p)={trip_guess} v(s3_oi_n)={trip_guess} v(s3_oq_n)={trip_guess}
.nodeset v(s4_oi_p)={trip_guess} v(s4_oq_p)={trip_guess} v(s4_oi_n)={trip_guess} v(s4_oq_n)={trip_guess}
.nodeset v(s5_oi_p)={trip_guess} v(s5_oq_p)={trip_guess} v(s5_oi_n)={trip_guess} v(s5_oq_n)={trip_guess}

.control
set num_threads = 1

* ------------------------------------------------------------
*  Outputs against their own vcm
* ------------------------------------------------------------
op
set vcm_offset = 0
foreach k 6 1 2 3 4 5
  foreach out oi_p oq_p oi_n oq_n
    let offset = abs(v(s{$k}_{$out}) - v(vcm{$k})) * 1000
    let worst = ($vcm_offset gt offset) * $vcm_offset + ($vcm_offset le offset) * offset
    set vcm_offset = $&worst
  end
  let vcm_here = v(vcm{$k})
  echo "section $k: vcm $&vcm_here V"
end
destroy all

* ------------------------------------------------------------
*  Both sequences
* ------------------------------------------------------------
* ngspice 45 spreads the points of a decade sweep evenly between start
* and stop, over floor(decades x 50) steps. The stop is therefore the
* grid point 10^7.3 Hz with a little to spare, not 20 MHz, which would
* move every point by up to 0.03 %.
ac dec 50 50118.7234 19952623.2
set wanted_plot = $curplot
let vi = v(s5_oi_p) - v(s5_oi_n)
let vq = v(s5_oq_p) - v(s5_oq_n)
let wanted = mag(vi - j(vq)) / 2 + 1e-12

alter @vseq_qp[acphase] = 270
alter @vseq_qn[acphase] = 90
ac dec 50 50118.7234 19952623.2
alter @vseq_qp[acphase] = 90
alter @vseq_qn[acphase] = 270
let vi = v(s5_oi_p) - v(s5_oi_n)
let vq = v(s5_oq_p) - v(s5_oq_n)
let image = (mag(vi + j(vq)) + mag(vi - j(vq))) / 2 + 1e-12

* gain per volt of differential input, which is 2 V at AC
let freq = real(frequency)
let irr_db = db({$wanted_plot}.wanted / image)
let gain_db = db({$wanted_plot}.wanted / 2)
let index = vector(length(freq))
let tol = 1e-6
wrdata cascade_irr.txt irr_db gain_db

* ------------------------------------------------------------
*  Grid points
* ------------------------------------------------------------
let in_full = (freq ge 1e5 * (1 - tol)) * (freq le 1e7 * (1 + tol))
let in_band = (freq ge 2e5) * (freq le 5e6)
let at_1mhz = abs(freq / 1e6 - 1) le tol
let full_count = mean(in_full) * length(freq)
let one_count = mean(at_1mhz) * length(freq)
set full_count = $&full_count
set one_count = $&one_count

let irr_full = vecmin(irr_db + (1 - in_full) * 1e6)
let gain_max = vecmax(gain_db - (1 - in_full) * 1e6)
let gain_min = vecmin(gain_db + (1 - in_full) * 1e6)
let ripple = gain_max - gain_min
let irr_band = vecmin(irr_db + (1 - in_band) * 1e6)
let band_max = vecmax(gain_db - (1 - in_band) * 1e6)
let band_min = vecmin(gain_db + (1 - in_band) * 1e6)
let gain_1mhz = vecmax(gain_db - (1 - at_1mhz) * 1e6)
let irr_1mhz = vecmax(irr_db - (1 - at_1mhz) * 1e6)
set irr_band = $&irr_band
set band_max = $&band_max
set band_min = $&band_min

* ------------------------------------------------------------
*  Band edges, interpolated in log frequency
* ------------------------------------------------------------
foreach edge 2e5 5e6
  let below = vecmax(index * (freq lt $edge))
  let above = below + 1
  set low = $&below
  set high = $&above
  let t = (log10($edge) - log10(freq[$low])) / (log10(freq[$high]) - log10(freq[$low]))
  let irr_edge = irr_db[$low] + t * (irr_db[$high] - irr_db[$low])
  let gain_edge = gain_db[$low] + t * (gain_db[$high] - gain_db[$low])
  echo "edge $edge Hz: IRR $&irr_edge dB, wanted gain $&gain_edge dB"
  let least = ($irr_band lt irr_edge) * $irr_band + ($irr_band ge irr_edge) * irr_edge
  let most = ($band_max gt gain_edge) * $band_max + ($band_max le gain_edge) * gain_edge
  let fewest = ($band_min lt gain_edge) * $band_min + ($band_min ge gain_edge) * gain_edge
  set irr_band = $&least
  set band_max = $&most
  set band_min = $&fewest
end
let ripple_band = $band_max - $band_min

* ------------------------------------------------------------
*  Figures
* ------------------------------------------------------------
* 0.1 to 10 MHz holds 101 grid points and 1 MHz one. Any other count
* means a broken sweep, and the figures are left out so the rows fail.
if ($full_count = 101) and ($one_count = 1)
  echo "irr_band_db = $irr_band"
  echo "irr_full_db = $&irr_full"
  echo "ripple_db = $&ripple"
  echo "ripple_band_db = $&ripple_band"
  echo "gain_1mhz_db = $&gain_1mhz"
  echo "irr_1mhz_db = $&irr_1mhz"
else
  echo "cascade: the sweep holds $full_count points from 0.1 to 10 MHz and $one_count at 1 MHz, not 101 and 1"
end
echo "vcm_offset_mv = $vcm_offset"
.endc

.end
