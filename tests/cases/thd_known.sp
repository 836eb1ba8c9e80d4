thd_known   THD code on waveforms of known distortion
* ============================================================
*  thd_known.sp   THD code against known waveforms
* ============================================================

* sine with 2 % third and 1 % fifth harmonic on 0.9 V
Vh1 h1 0  sin(0.9 1 1e6 0 0 30)
Vh3 h3 h1 sin(0 0.02 3e6 0 0 70)
Vh5 h5 h3 sin(0 0.01 5e6 0 0 -40)
Rh  h5 0  1k

* unit sine clipped at 0.97 V
Vs s 0 sin(0 1 1e6)
Bc c 0 v = min(max(v(s), -0.97), 0.97)
Rc c 0 1k

.control
set num_threads=1
tran 1n 2u 0 1n
linearize v(h5) v(c)
let thd_freq    = 1e6
let thd_periods = 1

* harmonic sum
let thd_wave = v(h5)
.include ../../benches/thd.inc
let sum_ok    = thd_ok
let sum_pct   = thd_pct
let sum_exact = 100 * sqrt(0.02 * 0.02 + 0.01 * 0.01)

* clipped sine, odd Fourier coefficients in closed form
let thd_wave = v(c)
.include ../../benches/thd.inc
let clip_ok  = thd_ok
let clip_pct = thd_pct
let level = 0.97
let alpha = atan(level / sqrt(1 - level * level))
let b1 = (4 / pi) * ((alpha - sin(2 * alpha) / 2) / 2 + level * cos(alpha))
let harmonics = 0
let n = 3
while n le 9
  let bn = (4 / pi) * ((sin((n - 1) * alpha) / (n - 1) - sin((n + 1) * alpha) / (n + 1)) / 2 + level * cos(n * alpha) / n)
  let harmonics = harmonics + bn * bn
  let n = n + 2
end
let clip_exact = 100 * sqrt(harmonics) / b1

* results
let sum_error  = abs(sum_pct - sum_exact)
let clip_error = abs(clip_pct - clip_exact)
echo "sum_thd_pct   = $&sum_pct"
echo "sum_exact_pct = $&sum_exact"
echo "clip_thd_pct   = $&clip_pct"
echo "clip_exact_pct = $&clip_exact"
if (sum_ok and clip_ok) and ((sum_error le 0.05) and (clip_error le 0.05))
  echo "thd_known: pass"
  quit 0
end
echo "thd_known: FAIL"
quit 1
.endc

.end
