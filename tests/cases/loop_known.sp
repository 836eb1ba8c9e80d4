loop_known   loop code on an ideal two-pole differential loop
* ============================================================
*  loop_known.sp   loop code against a two-pole loop
* ============================================================

.param gm1 = 0.5m
.param r1  = 10k
.param c1  = 0.8p
.param gm2 = 50u
.param r2  = 200k
.param c2  = 5p
.param rf  = 20k
.param rin = 20k
.csparam gm1 = {gm1}
.csparam r1  = {r1}
.csparam c1  = {c1}
.csparam gm2 = {gm2}
.csparam r2  = {r2}
.csparam c2  = {c2}
.csparam rf  = {rf}
.csparam rin = {rin}

* first stage, differential in and out
G1p ap 0 inp inn {gm1}
G1n an 0 inn inp {gm1}
R1p ap 0 {r1}
R1n an 0 {r1}
C1p ap 0 {c1}
C1n an 0 {c1}

* second stage, crossed like the OTA
G2p outn 0 ap an {gm2}
G2n outp 0 an ap {gm2}
R2p outp 0 {r2}
R2n outn 0 {r2}
C2p outp 0 {c2}
C2n outn 0 {c2}

* feedback and input resistors
Rfp outp fbp {rf}
Rfn outn fbn {rf}
Rip inp 0 {rin}
Rin inn 0 {rin}

* loop break
Vbp inp fbp dc 0 ac 0
Vbn inn fbn dc 0 ac 0
Ibp 0 inp dc 0 ac 0
Ibn 0 inn dc 0 ac 0

.control
set num_threads=1
* differential loop
set loop_sign = -1
.include ../../benches/loop.inc
let dm_ok  = loop_ok
let dm_pm  = loop_pm
let dm_ugf = loop_ugf / 1e6
set dm_plot = $curplot

* common-mode loop, which these sources do not close
set loop_sign = 1
.include ../../benches/loop.inc
let cm_ok    = loop_ok
let cm_count = loop_count

* closed form, T = T0 / ((1 + s/w1) (1 + s/w2))
let rload = 1 / (1 / r2 + 1 / (rf + rin))
let gain0 = 4 * gm1 * r1 * gm2 * rload * rin / (rf + rin)
let w1    = 1 / (r1 * c1)
let w2    = 1 / (rload * c2)
let b     = w1 * w1 + w2 * w2
let u     = (sqrt(b * b - 4 * w1 * w1 * w2 * w2 * (1 - gain0 * gain0)) - b) / 2
let wc    = sqrt(u)
let pm_exact  = 180 - (atan(wc / w1) + atan(wc / w2)) * 180 / pi
let ugf_exact = wc / (2 * pi * 1e6)

* results
let dm_pm    = {$dm_plot}.dm_pm
let dm_ugf   = {$dm_plot}.dm_ugf
let dm_ok    = {$dm_plot}.dm_ok
let pm_error = abs(dm_pm - pm_exact)
echo "dm_pm_deg     = $&dm_pm"
echo "exact_pm_deg  = $&pm_exact"
echo "dm_ugf_mhz    = $&dm_ugf"
echo "exact_ugf_mhz = $&ugf_exact"
echo "cm_crossings  = $&cm_count"
if (dm_ok and (cm_ok eq 0)) and (pm_error le 1)
  echo "loop_known: pass"
  quit 0
end
echo "loop_known: FAIL"
quit 1
.endc

.end
