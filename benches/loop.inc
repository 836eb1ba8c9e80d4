* ============================================================
*  loop.inc   loop gain by double injection, two AC runs
* ============================================================
* Control-block fragment, included where it runs. The including deck
* breaks each side with a 0 V source (Vbp from inp to fbp, Vbn from inn
* to fbn) and feeds current sources into the OTA side (Ibp into inp,
* Ibn into inn). loop_sign is -1 for the differential loop and 1 for
* the common-mode loop. Results are left in the last plot.

* voltage injection
alter @Vbp[acmag] = 1
alter @Vbn[acmag] = $loop_sign
alter @Ibp[acmag] = 0
alter @Ibn[acmag] = 0
ac dec 100 1e3 1e10
let loop_tv = -(v(fbp) + $loop_sign * v(fbn)) / (v(inp) + $loop_sign * v(inn))
set loop_voltage_plot = $curplot

* current injection
alter @Vbp[acmag] = 0
alter @Vbn[acmag] = 0
alter @Ibp[acmag] = 1
alter @Ibn[acmag] = $loop_sign
ac dec 100 1e3 1e10
let loop_iy = i(Vbp) + $loop_sign * i(Vbn)
let loop_ti = loop_iy / (2 - loop_iy)

* Middlebrook's combination keeps the loading of both sides
let loop_tv   = {$loop_voltage_plot}.loop_tv
let loop_gain = (loop_tv * loop_ti - 1) / (loop_tv + loop_ti + 2)
destroy $loop_voltage_plot

* The floor keeps the log defined where an ideal loop gain is zero.
let loop_db    = 20 * log10(mag(loop_gain) + 1e-30)

* phase referred to the lowest frequency
let loop_phase = cph(loop_gain) * 180 / pi
let loop_phase = loop_phase - 360 * floor((loop_phase[0] + 180) / 360)
let loop_phase_low = loop_phase[0]
let loop_peak_db   = vecmax(loop_db)

* unity crossings
let loop_size  = length(loop_db)
let loop_above = loop_db gt 0
let loop_count = (loop_size - 1) * mean(abs(loop_above[1, loop_size - 1] - loop_above[0, loop_size - 2]))
let loop_count = floor(loop_count + 0.5)

* A single crossing from a loop that starts above unity with negative
* feedback is the only case that yields a margin.
let loop_ok  = (loop_count eq 1) and (loop_above[0] eq 1) and (abs(loop_phase_low) lt 90)
let loop_pm  = 0
let loop_ugf = 0
if loop_ok
  let loop_k   = floor(loop_size * mean(loop_above) + 0.5)
  let loop_d0  = loop_db[loop_k - 1]
  let loop_d1  = loop_db[loop_k]
  let loop_w   = loop_d0 / (loop_d0 - loop_d1)
  let loop_lf0 = log10(real(frequency[loop_k - 1]))
  let loop_lf1 = log10(real(frequency[loop_k]))
  let loop_ugf = exp(ln(10) * (loop_lf0 + loop_w * (loop_lf1 - loop_lf0)))
  let loop_pm  = 180 + loop_phase[loop_k - 1] + loop_w * (loop_phase[loop_k] - loop_phase[loop_k - 1])
end
