cascade_startup   power-up and kicks of the six-section cascade against each vcm
* ============================================================
*  cascade_startup.sp   supply ramp, common-mode and differential kicks
* ============================================================
* vdd ramps from 0 V with no operating point. Every section output is
* kicked up at 8 us and down at 14 us by a current pulse, and section 6's
* I inputs get a differential pulse at 15 us. The figure is the largest
* distance of any of the 24 outputs from its own section's vcm port over
* 20 to 22 us of the same transient, never from an operating point,
* because .op and its source stepping can land in the same latched state.

.param tramp = 2u
.param ikick = 5m
.param vkick = 0.1

Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* ------------------------------------------------------------
*  Drive
* ------------------------------------------------------------
* section 6's inputs at its vcm, buffered, with the differential pulse
Vkick kick 0 pwl(0 0 15u 0 15.01u {vkick} 15.2u {vkick} 15.21u 0)
Ebias bias    0    vcm6 0 1
Ei_p  s0_oi_p bias kick 0 1
Ei_n  s0_oi_n bias kick 0 -1
Vq_p  s0_oq_p bias dc 0
Vq_n  s0_oq_n bias dc 0

.include $ROOT/benches/cascade_chain.inc

* ------------------------------------------------------------
*  Common-mode kicks, up then down, on every section output
* ------------------------------------------------------------
.subckt cm_kick oi_p oq_p oi_n oq_n
Iip 0 oi_p pwl(0 0 8u 0 8.01u {ikick} 8.2u {ikick} 8.21u 0 14u 0 14.01u {-ikick} 14.2u {-ikick} 14.21u 0)
Iqp 0 oq_p pwl(0 0 8u 0 8.01u {ikick} 8.2u {ikick} 8.21u 0 14u 0 14.01u {-ikick} 14.2u {-ikick} 14.21u 0)
Iin 0 oi_n pwl(0 0 8u 0 8.01u {ikick} 8.2u {ikick} 8.21u 0 14u 0 14.01u {-ikick} 14.2u {-ikick} 14.21u 0)
Iqn 0 oq_n pwl(0 0 8u 0 8.01u {ikick} 8.2u {ikick} 8.21u 0 14u 0 14.01u {-ikick} 14.2u {-ikick} 14.21u 0)
.ends cm_kick

Xkick6 s6_oi_p s6_oq_p s6_oi_n s6_oq_n cm_kick
Xkick1 s1_oi_p s1_oq_p s1_oi_n s1_oq_n cm_kick
Xkick2 s2_oi_p s2_oq_p s2_oi_n s2_oq_n cm_kick
Xkick3 s3_oi_p s3_oq_p s3_oi_n s3_oq_n cm_kick
Xkick4 s4_oi_p s4_oq_p s4_oi_n s4_oq_n cm_kick
Xkick5 s5_oi_p s5_oq_p s5_oi_n s5_oq_n cm_kick

.control
set num_threads = 1

* The default trapezoidal method at 5 ns still catches the OTA's own
* cm_limit_cycle case, while Gear at 10 ns hid it.
tran 5n 22u 0 5n uic

let window = time ge 20u
let last = length(time) - 1
set startup = 0
foreach k 6 1 2 3 4 5
  set section = 0
  foreach out oi_p oq_p oi_n oq_n
    let far_mv = vecmax(abs(v(s{$k}_{$out}) - v(vcm{$k})) * window) * 1000
    let worst = ($section gt far_mv) * $section + ($section le far_mv) * far_mv
    set section = $&worst
  end
  let worst = ($startup gt $section) * $startup + ($startup le $section) * $section
  set startup = $&worst
  let vcm_end = v(vcm{$k})[last]
  let oi_end = v(s{$k}_oi_p)[last]
  let on_end = v(s{$k}_oi_n)[last]
  echo "section $k: vcm $&vcm_end V, oi_p $&oi_end V and oi_n $&on_end V at 22 us, $section mV at most"
end
echo "startup_mv = $startup"
.endc

.end
