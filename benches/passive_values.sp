passive_values   section resistor and capacitor arrays against sections.csv
* ============================================================
*  passive_values.sp   array values and matching, six sections
* ============================================================
* Every string is held between a 0.1 V source and ground, and every
* capacitor is measured alone at 1 MHz, from its top plate's source into
* an ammeter on its bottom plate, with the other tops at AC ground.
* value_dev_pct is the largest distance of any string or capacitor from
* its sections.csv value. match_pct is the largest spread (greatest less
* least, over their mean) inside a matched group: the eight strings, the
* four Cz or the four Cp of one section. cz1_pf is section 1's Cz into
* the I+ input (cz_ip).

.include $ROOT/build/arcpf/sections.param

* ------------------------------------------------------------
*  Targets, read back as element values
* ------------------------------------------------------------
Rtarget1  t 0 {rz1}
Rtarget2  t 0 {rz2}
Rtarget3  t 0 {rz3}
Rtarget4  t 0 {rz4}
Rtarget5  t 0 {rz5}
Rtarget6  t 0 {rz6}
Cztarget1 t 0 {cz1}
Cztarget2 t 0 {cz2}
Cztarget3 t 0 {cz3}
Cztarget4 t 0 {cz4}
Cztarget5 t 0 {cz5}
Cztarget6 t 0 {cz6}
Cptarget1 t 0 {cp1}
Cptarget2 t 0 {cp2}
Cptarget3 t 0 {cp3}
Cptarget4 t 0 {cp4}
Cptarget5 t 0 {cp5}
Cptarget6 t 0 {cp6}

* ------------------------------------------------------------
*  Meters
* ------------------------------------------------------------
* Sources are named after the element they measure. Each top net and each
* driven string end belongs to one element, and a capacitor's bottom
* ammeter carries the suffix of its name (cz_ip and cp_ip into vi_p).
.subckt res_meter i_p q_p i_n q_n oi_p oq_p oi_n oq_n
Vrz_ip i_p  0 dc 0.1
Vrz_qp q_p  0 dc 0.1
Vrz_in i_n  0 dc 0.1
Vrz_qn q_n  0 dc 0.1
Vrp_ip oi_p 0 dc 0.1
Vrp_qp oq_p 0 dc 0.1
Vrp_in oi_n 0 dc 0.1
Vrp_qn oq_n 0 dc 0.1
.ends res_meter

.subckt cap_meter i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n
Vcz_ip q_n  0 dc 0 ac 0
Vcz_qp i_p  0 dc 0 ac 0
Vcz_in q_p  0 dc 0 ac 0
Vcz_qn i_n  0 dc 0 ac 0
Vcp_ip oi_p 0 dc 0 ac 0
Vcp_qp oq_p 0 dc 0 ac 0
Vcp_in oi_n 0 dc 0 ac 0
Vcp_qn oq_n 0 dc 0 ac 0
Va_ip  vi_p 0 dc 0
Va_qp  vq_p 0 dc 0
Va_in  vi_n 0 dc 0
Va_qn  vq_n 0 dc 0
.ends cap_meter

* ------------------------------------------------------------
*  Arrays
* ------------------------------------------------------------
Xres1 r1a r1b r1c r1d 0 0 0 0 r1e r1f r1g r1h 0 arcpf_res_s1
Xres2 r2a r2b r2c r2d 0 0 0 0 r2e r2f r2g r2h 0 arcpf_res_s2
Xres3 r3a r3b r3c r3d 0 0 0 0 r3e r3f r3g r3h 0 arcpf_res_s3
Xres4 r4a r4b r4c r4d 0 0 0 0 r4e r4f r4g r4h 0 arcpf_res_s4
Xres5 r5a r5b r5c r5d 0 0 0 0 r5e r5f r5g r5h 0 arcpf_res_s5
Xres6 r6a r6b r6c r6d 0 0 0 0 r6e r6f r6g r6h 0 arcpf_res_s6
Xrm1  r1a r1b r1c r1d r1e r1f r1g r1h res_meter
Xrm2  r2a r2b r2c r2d r2e r2f r2g r2h res_meter
Xrm3  r3a r3b r3c r3d r3e r3f r3g r3h res_meter
Xrm4  r4a r4b r4c r4d r4e r4f r4g r4h res_meter
Xrm5  r5a r5b r5c r5d r5e r5f r5g r5h res_meter
Xrm6  r6a r6b r6c r6d r6e r6f r6g r6h res_meter

Xcap1 c1a c1b c1c c1d c1e c1f c1g c1h c1i c1j c1k c1l 0 arcpf_cap_s1
Xcap2 c2a c2b c2c c2d c2e c2f c2g c2h c2i c2j c2k c2l 0 arcpf_cap_s2
Xcap3 c3a c3b c3c c3d c3e c3f c3g c3h c3i c3j c3k c3l 0 arcpf_cap_s3
Xcap4 c4a c4b c4c c4d c4e c4f c4g c4h c4i c4j c4k c4l 0 arcpf_cap_s4
Xcap5 c5a c5b c5c c5d c5e c5f c5g c5h c5i c5j c5k c5l 0 arcpf_cap_s5
Xcap6 c6a c6b c6c c6d c6e c6f c6g c6h c6i c6j c6k c6l 0 arcpf_cap_s6
Xcm1  c1a c1b c1c c1d c1e c1f c1g c1h c1i c1j c1k c1l cap_meter
Xcm2  c2a c2b c2c c2d c2e c2f c2g c2h c2i c2j c2k c2l cap_meter
Xcm3  c3a c3b c3c c3d c3e c3f c3g c3h c3i c3j c3k c3l cap_meter
Xcm4  c4a c4b c4c c4d c4e c4f c4g c4h c4i c4j c4k c4l cap_meter
Xcm5  c5a c5b c5c c5d c5e c5f c5g c5h c5i c5j c5k c5l cap_meter
Xcm6  c6a c6b c6c c6d c6e c6f c6g c6h c6i c6j c6k c6l cap_meter

.control
set num_threads = 1

* Running figures are kept in variables, because every analysis makes a
* new current plot and a vector would stay behind in the old one. A
* variable holds six digits, so each element is kept as its relative
* distance from its target, not as its value.
set value_dev = 0
set match = 0

* ------------------------------------------------------------
*  Strings
* ------------------------------------------------------------
op
foreach s 1 2 3 4 5 6
  let target = @rtarget{$s}[resistance]
  set least = 1
  set most = -1
  set total = 0
  foreach name rz_ip rz_qp rz_in rz_qn rp_ip rp_qp rp_in rp_qn
    let ohms = 0.1 / (-i(v.xrm{$s}.v{$name}))
    let rel = ohms / target - 1
    let dev = abs(rel)
    let worst = ($value_dev gt dev) * $value_dev + ($value_dev le dev) * dev
    set value_dev = $&worst
    let low = ($least lt rel) * $least + ($least ge rel) * rel
    let high = ($most gt rel) * $most + ($most le rel) * rel
    let sum = $total + rel
    set least = $&low
    set most = $&high
    set total = $&sum
    echo "section $s $name: $&ohms ohm"
  end
  let spread = ($most - $least) / (1 + $total / 8)
  let worst = ($match gt spread) * $match + ($match le spread) * spread
  set match = $&worst
end

* ------------------------------------------------------------
*  Capacitors
* ------------------------------------------------------------
foreach s 1 2 3 4 5 6
  foreach kind z p
    set least = 1
    set most = -1
    set total = 0
    foreach phase ip qp in qn
      alter @v.xcm{$s}.vc{$kind}_{$phase}[acmag] = 1
      ac lin 1 1e6 1e6
      alter @v.xcm{$s}.vc{$kind}_{$phase}[acmag] = 0
      let target = @c{$kind}target{$s}[capacitance]
      let farad = imag(i(v.xcm{$s}.va_{$phase})) / (2 * pi * 1e6)
      let rel = farad / target - 1
      let dev = abs(rel)
      let worst = ($value_dev gt dev) * $value_dev + ($value_dev le dev) * dev
      set value_dev = $&worst
      let low = ($least lt rel) * $least + ($least ge rel) * rel
      let high = ($most gt rel) * $most + ($most le rel) * rel
      let sum = $total + rel
      set least = $&low
      set most = $&high
      set total = $&sum
      echo "section $s c{$kind}_$phase: $&farad F"
      destroy
    end
    let spread = ($most - $least) / (1 + $total / 4)
    let worst = ($match gt spread) * $match + ($match le spread) * spread
    set match = $&worst
  end
end

* section 1 Cz into the I+ input, for the hand comparison
alter @v.xcm1.vcz_ip[acmag] = 1
ac lin 1 1e6 1e6
let cz1_pf = imag(i(v.xcm1.va_ip)) / (2 * pi * 1e6) * 1e12

let value_dev_pct = $value_dev * 100
let match_pct = $match * 100
echo "value_dev_pct = $&value_dev_pct"
echo "match_pct = $&match_pct"
echo "cz1_pf = $&cz1_pf"
.endc

.end
