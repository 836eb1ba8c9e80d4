section_ac   image attenuation at the zero and wanted gain of the six sections
* ============================================================
*  section_ac.sp   section AC response against ideal sections
* ============================================================
* Each section has a drive of its own, at DC from its vcm port, and the
* load of the next section in the cascade. The wanted output is the
* wanted-sequence part of the I and Q outputs, (vi - j vq) / 2 with
* vi = oi_p - oi_n and vq = oq_p - oq_n, which equals vi in a sound
* section. vi alone would miss a swap of I and Q, which keeps its
* magnitude, and any fault on the Q paths. The image output is the sum
* of the magnitudes of both sequence parts under the image drive,
* because the part turned into the wanted sequence passes the later
* sections unattenuated. Gains are per volt of differential input and
* are compared with ideal sections of the same values and load.

.include $ROOT/build/arcpf/sections.param

.csparam tau_z1 = {rz1 * cz1}
.csparam tau_z2 = {rz2 * cz2}
.csparam tau_z3 = {rz3 * cz3}
.csparam tau_z4 = {rz4 * cz4}
.csparam tau_z5 = {rz5 * cz5}
.csparam tau_z6 = {rz6 * cz6}

Vdd vdd 0 {vdd}

* ------------------------------------------------------------
*  Sequence
* ------------------------------------------------------------
* Wanted sequence at AC only. The control block turns both Q phases
* around for the image sequence.
Vseq_ip seq_ip 0 dc 0 ac 1 0
Vseq_qp seq_qp 0 dc 0 ac 1 90
Vseq_in seq_in 0 dc 0 ac 1 180
Vseq_qn seq_qn 0 dc 0 ac 1 270

* ------------------------------------------------------------
*  Drive and loads
* ------------------------------------------------------------
* The four inputs sit at DC on the section's own vcm, buffered, and
* carry the sequence at AC. bias is the buffered vcm for the loads.
.subckt section_drive vcm bias seq_ip seq_qp seq_in seq_qn i_p q_p i_n q_n
Ebias bias 0   vcm    0 1
Ei_p  i_p  bias seq_ip 0 1
Eq_p  q_p  bias seq_qp 0 1
Ei_n  i_n  bias seq_in 0 1
Eq_n  q_n  bias seq_qn 0 1
.ends section_drive

* Each output feeds one Rz and one Cz of the next section, both into
* virtual grounds at the trip point, so each sees Rz parallel Cz to bias.
.subckt next_input oi_p oq_p oi_n oq_n bias r=20k c=1p
Rip oi_p bias {r}
Cip oi_p bias {c}
Rqp oq_p bias {r}
Cqp oq_p bias {c}
Rin oi_n bias {r}
Cin oi_n bias {c}
Rqn oq_n bias {r}
Cqn oq_n bias {c}
.ends next_input

* Section 5 is last in the cascade and drives its 5 pF loads.
.subckt cascade_output oi_p oq_p oi_n oq_n
Cip oi_p 0 5p
Cqp oq_p 0 5p
Cin oi_n 0 5p
Cqn oq_n 0 5p
.ends cascade_output

* ------------------------------------------------------------
*  Ideal section
* ------------------------------------------------------------
* ideal_section of cascade_ideal.sp, without its factor on one Cp
.subckt ideal_section ip qp in qn oip oqp oin oqn r=20k cz=1p cp=1p
Rzip ip  vip {r}
Czip qn  vip {cz}
Rzqp qp  vqp {r}
Czqp ip  vqp {cz}
Rzin in  vin {r}
Czin qp  vin {cz}
Rzqn qn  vqn {r}
Czqn in  vqn {cz}

Eip  oip 0 vip 0 -1e7
Eqp  oqp 0 vqp 0 -1e7
Ein  oin 0 vin 0 -1e7
Eqn  oqn 0 vqn 0 -1e7

Rpip oip vip {r}
Cpip oip vip {cp}
Rpqp oqp vqp {r}
Cpqp oqp vqp {cp}
Rpin oin vin {r}
Cpin oin vin {cp}
Rpqn oqn vqn {r}
Cpqn oqn vqn {cp}
.ends ideal_section

* ------------------------------------------------------------
*  Sections, cascade order 6 1 2 3 4 5 for the loads
* ------------------------------------------------------------
Xs1     s1_i_p s1_q_p s1_i_n s1_q_n s1_oi_p s1_oq_p s1_oi_n s1_oq_n vcm1 vdd 0 arcpf_s1
Xdrive1 vcm1 bias1 seq_ip seq_qp seq_in seq_qn s1_i_p s1_q_p s1_i_n s1_q_n section_drive
Xload1  s1_oi_p s1_oq_p s1_oi_n s1_oq_n bias1 next_input r={rz2} c={cz2}

Xs2     s2_i_p s2_q_p s2_i_n s2_q_n s2_oi_p s2_oq_p s2_oi_n s2_oq_n vcm2 vdd 0 arcpf_s2
Xdrive2 vcm2 bias2 seq_ip seq_qp seq_in seq_qn s2_i_p s2_q_p s2_i_n s2_q_n section_drive
Xload2  s2_oi_p s2_oq_p s2_oi_n s2_oq_n bias2 next_input r={rz3} c={cz3}

Xs3     s3_i_p s3_q_p s3_i_n s3_q_n s3_oi_p s3_oq_p s3_oi_n s3_oq_n vcm3 vdd 0 arcpf_s3
Xdrive3 vcm3 bias3 seq_ip seq_qp seq_in seq_qn s3_i_p s3_q_p s3_i_n s3_q_n section_drive
Xload3  s3_oi_p s3_oq_p s3_oi_n s3_oq_n bias3 next_input r={rz4} c={cz4}

Xs4     s4_i_p s4_q_p s4_i_n s4_q_n s4_oi_p s4_oq_p s4_oi_n s4_oq_n vcm4 vdd 0 arcpf_s4
Xdrive4 vcm4 bias4 seq_ip seq_qp seq_in seq_qn s4_i_p s4_q_p s4_i_n s4_q_n section_drive
Xload4  s4_oi_p s4_oq_p s4_oi_n s4_oq_n bias4 next_input r={rz5} c={cz5}

Xs5     s5_i_p s5_q_p s5_i_n s5_q_n s5_oi_p s5_oq_p s5_oi_n s5_oq_n vcm5 vdd 0 arcpf_s5
Xdrive5 vcm5 bias5 seq_ip seq_qp seq_in seq_qn s5_i_p s5_q_p s5_i_n s5_q_n section_drive
Xload5  s5_oi_p s5_oq_p s5_oi_n s5_oq_n cascade_output

Xs6     s6_i_p s6_q_p s6_i_n s6_q_n s6_oi_p s6_oq_p s6_oi_n s6_oq_n vcm6 vdd 0 arcpf_s6
Xdrive6 vcm6 bias6 seq_ip seq_qp seq_in seq_qn s6_i_p s6_q_p s6_i_n s6_q_n section_drive
Xload6  s6_oi_p s6_oq_p s6_oi_n s6_oq_n bias6 next_input r={rz1} c={cz1}

* ideal sections, inputs at 0 V, the same loads
Xideal1 seq_ip seq_qp seq_in seq_qn ideal1_oi_p ideal1_oq_p ideal1_oi_n ideal1_oq_n ideal_section r={rz1} cz={cz1} cp={cp1}
Xideal2 seq_ip seq_qp seq_in seq_qn ideal2_oi_p ideal2_oq_p ideal2_oi_n ideal2_oq_n ideal_section r={rz2} cz={cz2} cp={cp2}
Xideal3 seq_ip seq_qp seq_in seq_qn ideal3_oi_p ideal3_oq_p ideal3_oi_n ideal3_oq_n ideal_section r={rz3} cz={cz3} cp={cp3}
Xideal4 seq_ip seq_qp seq_in seq_qn ideal4_oi_p ideal4_oq_p ideal4_oi_n ideal4_oq_n ideal_section r={rz4} cz={cz4} cp={cp4}
Xideal5 seq_ip seq_qp seq_in seq_qn ideal5_oi_p ideal5_oq_p ideal5_oi_n ideal5_oq_n ideal_section r={rz5} cz={cz5} cp={cp5}
Xideal6 seq_ip seq_qp seq_in seq_qn ideal6_oi_p ideal6_oq_p ideal6_oi_n ideal6_oq_n ideal_section r={rz6} cz={cz6} cp={cp6}
Xiload1 ideal1_oi_p ideal1_oq_p ideal1_oi_n ideal1_oq_n 0 next_input r={rz2} c={cz2}
Xiload2 ideal2_oi_p ideal2_oq_p ideal2_oi_n ideal2_oq_n 0 next_input r={rz3} c={cz3}
Xiload3 ideal3_oi_p ideal3_oq_p ideal3_oi_n ideal3_oq_n 0 next_input r={rz4} c={cz4}
Xiload4 ideal4_oi_p ideal4_oq_p ideal4_oi_n ideal4_oq_n 0 next_input r={rz5} c={cz5}
Xiload5 ideal5_oi_p ideal5_oq_p ideal5_oi_n ideal5_oq_n cascade_output
Xiload6 ideal6_oi_p ideal6_oq_p ideal6_oi_n ideal6_oq_n 0 next_input r={rz1} c={cz1}

.control
set num_threads = 1

* Figures are kept in variables, because every analysis makes a new
* current plot. 1e-12 is added to each magnitude to keep the logarithm
* finite where a sequence cancels, as it does with I and Q swapped.

* ------------------------------------------------------------
*  Outputs against vcm
* ------------------------------------------------------------
* With every input at its own vcm, each output should sit at vcm too,
* because the replica and the OTA's inverters share one unit.
op
set vcm_offset = 0
foreach k 1 2 3 4 5 6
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
*  Wanted gain at 1 MHz
* ------------------------------------------------------------
ac lin 1 1e6 1e6
set gain_dev = 0
foreach k 1 2 3 4 5 6
  let vi = v(s{$k}_oi_p) - v(s{$k}_oi_n)
  let vq = v(s{$k}_oq_p) - v(s{$k}_oq_n)
  let gain_db = db(mag(vi - j(vq)) / 4 + 1e-12)
  let vi = v(ideal{$k}_oi_p) - v(ideal{$k}_oi_n)
  let vq = v(ideal{$k}_oq_p) - v(ideal{$k}_oq_n)
  let ideal_db = db(mag(vi - j(vq)) / 4 + 1e-12)
  let dev = abs(gain_db - ideal_db)
  let worst = ($gain_dev gt dev) * $gain_dev + ($gain_dev le dev) * dev
  set gain_dev = $&worst
  echo "section $k: wanted gain $&gain_db dB at 1 MHz, ideal $&ideal_db dB"
  echo "gain_db_s$k = $&gain_db"
end
destroy all

* ------------------------------------------------------------
*  Image attenuation at each zero
* ------------------------------------------------------------
set image_least = 1e6
foreach k 1 2 3 4 5 6
  let fz = 1 / (2 * pi * tau_z{$k})
  set frequency = $&fz

  ac lin 1 $frequency $frequency
  let vi = v(s{$k}_oi_p) - v(s{$k}_oi_n)
  let vq = v(s{$k}_oq_p) - v(s{$k}_oq_n)
  let wanted = mag(vi - j(vq)) / 2 + 1e-12
  set wanted_out = $&wanted
  destroy all

  alter @vseq_qp[acphase] = 270
  alter @vseq_qn[acphase] = 90
  ac lin 1 $frequency $frequency
  alter @vseq_qp[acphase] = 90
  alter @vseq_qn[acphase] = 270
  let vi = v(s{$k}_oi_p) - v(s{$k}_oi_n)
  let vq = v(s{$k}_oq_p) - v(s{$k}_oq_n)
  let image = (mag(vi + j(vq)) + mag(vi - j(vq))) / 2 + 1e-12
  let image_db = db($wanted_out / image)
  let least = ($image_least lt image_db) * $image_least + ($image_least ge image_db) * image_db
  set image_least = $&least
  echo "section $k: wanted $wanted_out V, image $&image V at $frequency Hz"
  echo "image_db_s$k = $&image_db"
  destroy all
end

echo "image_db = $image_least"
echo "gain_dev_db = $gain_dev"
echo "vcm_offset_mv = $vcm_offset"
.endc

.end
