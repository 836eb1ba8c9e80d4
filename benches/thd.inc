* ============================================================
*  thd.inc   harmonic distortion of a sampled waveform
* ============================================================
* Control-block fragment, included where it runs. It reads thd_wave,
* time, thd_freq and thd_periods from the current plot, which must be
* on a uniform time grid, and leaves thd_ok, thd_fund, thd_pct and
* thd_vpp there.

* analysis window, the last whole periods
let thd_step  = time[1] - time[0]
let thd_exact = thd_periods / (thd_freq * thd_step)
let thd_count = floor(thd_exact + 0.5)
let thd_last  = length(time) - 1
let thd_first = thd_last - thd_count
let thd_ok    = (abs(thd_exact - thd_count) lt 1e-6) and (thd_first ge 0)
if thd_ok eq 0
  let thd_first = 0
end
let thd_x     = thd_wave[thd_first, thd_last - 1]
let thd_phase = 2 * pi * thd_freq * time[thd_first, thd_last - 1]

* harmonics 1 to 10, one DFT bin each
let thd_fund = 0
let thd_sum  = 0
let thd_k    = 1
while thd_k le 10
  let thd_re = 2 * mean(thd_x * cos(thd_k * thd_phase))
  let thd_im = 2 * mean(thd_x * sin(thd_k * thd_phase))
  let thd_sq = thd_re * thd_re + thd_im * thd_im
  if thd_k eq 1
    let thd_fund = sqrt(thd_sq)
  else
    let thd_sum = thd_sum + thd_sq
  end
  let thd_k = thd_k + 1
end

* a dead waveform has no distortion figure
if thd_fund le 0
  let thd_ok   = 0
  let thd_fund = 1
end
let thd_pct = 100 * sqrt(thd_sum) / thd_fund
let thd_vpp = vecmax(thd_x) - vecmin(thd_x)
