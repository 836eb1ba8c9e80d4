* ============================================================
*  cells.sp   ideal stand-ins for the six sections
* ============================================================
* Test input for benches/section_ac.sp and benches/cascade.sp. Each
* element takes its sections.param value times a factor
* k_s<section>_<element>, 1 unless a case sets it with .param. Each OTA
* output inverts its own input about ref with the gain ota_gain. vcm is a
* fixed 0.74 V, the typical trip point of the unit inverter, and ref lies
* off_s<section> above it, 0 unless a case sets it.

.param ota_gain=1e4
.param off_s1=0 off_s2=0 off_s3=0 off_s4=0 off_s5=0 off_s6=0
.param k_s1_rz_ip=1 k_s1_rz_qp=1 k_s1_rz_in=1 k_s1_rz_qn=1 k_s1_cz_ip=1 k_s1_cz_qp=1 k_s1_cz_in=1 k_s1_cz_qn=1
.param k_s1_rp_ip=1 k_s1_rp_qp=1 k_s1_rp_in=1 k_s1_rp_qn=1 k_s1_cp_ip=1 k_s1_cp_qp=1 k_s1_cp_in=1 k_s1_cp_qn=1
.param k_s2_rz_ip=1 k_s2_rz_qp=1 k_s2_rz_in=1 k_s2_rz_qn=1 k_s2_cz_ip=1 k_s2_cz_qp=1 k_s2_cz_in=1 k_s2_cz_qn=1
.param k_s2_rp_ip=1 k_s2_rp_qp=1 k_s2_rp_in=1 k_s2_rp_qn=1 k_s2_cp_ip=1 k_s2_cp_qp=1 k_s2_cp_in=1 k_s2_cp_qn=1
.param k_s3_rz_ip=1 k_s3_rz_qp=1 k_s3_rz_in=1 k_s3_rz_qn=1 k_s3_cz_ip=1 k_s3_cz_qp=1 k_s3_cz_in=1 k_s3_cz_qn=1
.param k_s3_rp_ip=1 k_s3_rp_qp=1 k_s3_rp_in=1 k_s3_rp_qn=1 k_s3_cp_ip=1 k_s3_cp_qp=1 k_s3_cp_in=1 k_s3_cp_qn=1
.param k_s4_rz_ip=1 k_s4_rz_qp=1 k_s4_rz_in=1 k_s4_rz_qn=1 k_s4_cz_ip=1 k_s4_cz_qp=1 k_s4_cz_in=1 k_s4_cz_qn=1
.param k_s4_rp_ip=1 k_s4_rp_qp=1 k_s4_rp_in=1 k_s4_rp_qn=1 k_s4_cp_ip=1 k_s4_cp_qp=1 k_s4_cp_in=1 k_s4_cp_qn=1
.param k_s5_rz_ip=1 k_s5_rz_qp=1 k_s5_rz_in=1 k_s5_rz_qn=1 k_s5_cz_ip=1 k_s5_cz_qp=1 k_s5_cz_in=1 k_s5_cz_qn=1
.param k_s5_rp_ip=1 k_s5_rp_qp=1 k_s5_rp_in=1 k_s5_rp_qn=1 k_s5_cp_ip=1 k_s5_cp_qp=1 k_s5_cp_in=1 k_s5_cp_qn=1
.param k_s6_rz_ip=1 k_s6_rz_qp=1 k_s6_rz_in=1 k_s6_rz_qn=1 k_s6_cz_ip=1 k_s6_cz_qp=1 k_s6_cz_in=1 k_s6_cz_qn=1
.param k_s6_rp_ip=1 k_s6_rp_qp=1 k_s6_rp_in=1 k_s6_rp_qn=1 k_s6_cp_ip=1 k_s6_cp_qp=1 k_s6_cp_in=1 k_s6_cp_qn=1

.subckt arcpf_s1 i_p q_p i_n q_n oi_p oq_p oi_n oq_n vcm vdd vss
Vcm    vcm  vss  dc 0.74
Vref   ref  vcm  dc {off_s1}
Rrz_ip i_p  vi_p {rz1 * k_s1_rz_ip}
Rrz_qp q_p  vq_p {rz1 * k_s1_rz_qp}
Rrz_in i_n  vi_n {rz1 * k_s1_rz_in}
Rrz_qn q_n  vq_n {rz1 * k_s1_rz_qn}
Ccz_ip q_n  vi_p {cz1 * k_s1_cz_ip}
Ccz_qp i_p  vq_p {cz1 * k_s1_cz_qp}
Ccz_in q_p  vi_n {cz1 * k_s1_cz_in}
Ccz_qn i_n  vq_n {cz1 * k_s1_cz_qn}
Rrp_ip oi_p vi_p {rz1 * k_s1_rp_ip}
Rrp_qp oq_p vq_p {rz1 * k_s1_rp_qp}
Rrp_in oi_n vi_n {rz1 * k_s1_rp_in}
Rrp_qn oq_n vq_n {rz1 * k_s1_rp_qn}
Ccp_ip oi_p vi_p {cp1 * k_s1_cp_ip}
Ccp_qp oq_p vq_p {cp1 * k_s1_cp_qp}
Ccp_in oi_n vi_n {cp1 * k_s1_cp_in}
Ccp_qn oq_n vq_n {cp1 * k_s1_cp_qn}
Eoi_p  oi_p ref  vi_p ref  {-ota_gain}
Eoi_n  oi_n ref  vi_n ref  {-ota_gain}
Eoq_p  oq_p ref  vq_p ref  {-ota_gain}
Eoq_n  oq_n ref  vq_n ref  {-ota_gain}
.ends arcpf_s1

.subckt arcpf_s2 i_p q_p i_n q_n oi_p oq_p oi_n oq_n vcm vdd vss
Vcm    vcm  vss  dc 0.74
Vref   ref  vcm  dc {off_s2}
Rrz_ip i_p  vi_p {rz2 * k_s2_rz_ip}
Rrz_qp q_p  vq_p {rz2 * k_s2_rz_qp}
Rrz_in i_n  vi_n {rz2 * k_s2_rz_in}
Rrz_qn q_n  vq_n {rz2 * k_s2_rz_qn}
Ccz_ip q_n  vi_p {cz2 * k_s2_cz_ip}
Ccz_qp i_p  vq_p {cz2 * k_s2_cz_qp}
Ccz_in q_p  vi_n {cz2 * k_s2_cz_in}
Ccz_qn i_n  vq_n {cz2 * k_s2_cz_qn}
Rrp_ip oi_p vi_p {rz2 * k_s2_rp_ip}
Rrp_qp oq_p vq_p {rz2 * k_s2_rp_qp}
Rrp_in oi_n vi_n {rz2 * k_s2_rp_in}
Rrp_qn oq_n vq_n {rz2 * k_s2_rp_qn}
Ccp_ip oi_p vi_p {cp2 * k_s2_cp_ip}
Ccp_qp oq_p vq_p {cp2 * k_s2_cp_qp}
Ccp_in oi_n vi_n {cp2 * k_s2_cp_in}
Ccp_qn oq_n vq_n {cp2 * k_s2_cp_qn}
Eoi_p  oi_p ref  vi_p ref  {-ota_gain}
Eoi_n  oi_n ref  vi_n ref  {-ota_gain}
Eoq_p  oq_p ref  vq_p ref  {-ota_gain}
Eoq_n  oq_n ref  vq_n ref  {-ota_gain}
.ends arcpf_s2

.subckt arcpf_s3 i_p q_p i_n q_n oi_p oq_p oi_n oq_n vcm vdd vss
Vcm    vcm  vss  dc 0.74
Vref   ref  vcm  dc {off_s3}
Rrz_ip i_p  vi_p {rz3 * k_s3_rz_ip}
Rrz_qp q_p  vq_p {rz3 * k_s3_rz_qp}
Rrz_in i_n  vi_n {rz3 * k_s3_rz_in}
Rrz_qn q_n  vq_n {rz3 * k_s3_rz_qn}
Ccz_ip q_n  vi_p {cz3 * k_s3_cz_ip}
Ccz_qp i_p  vq_p {cz3 * k_s3_cz_qp}
Ccz_in q_p  vi_n {cz3 * k_s3_cz_in}
Ccz_qn i_n  vq_n {cz3 * k_s3_cz_qn}
Rrp_ip oi_p vi_p {rz3 * k_s3_rp_ip}
Rrp_qp oq_p vq_p {rz3 * k_s3_rp_qp}
Rrp_in oi_n vi_n {rz3 * k_s3_rp_in}
Rrp_qn oq_n vq_n {rz3 * k_s3_rp_qn}
Ccp_ip oi_p vi_p {cp3 * k_s3_cp_ip}
Ccp_qp oq_p vq_p {cp3 * k_s3_cp_qp}
Ccp_in oi_n vi_n {cp3 * k_s3_cp_in}
Ccp_qn oq_n vq_n {cp3 * k_s3_cp_qn}
Eoi_p  oi_p ref  vi_p ref  {-ota_gain}
Eoi_n  oi_n ref  vi_n ref  {-ota_gain}
Eoq_p  oq_p ref  vq_p ref  {-ota_gain}
Eoq_n  oq_n ref  vq_n ref  {-ota_gain}
.ends arcpf_s3

.subckt arcpf_s4 i_p q_p i_n q_n oi_p oq_p oi_n oq_n vcm vdd vss
Vcm    vcm  vss  dc 0.74
Vref   ref  vcm  dc {off_s4}
Rrz_ip i_p  vi_p {rz4 * k_s4_rz_ip}
Rrz_qp q_p  vq_p {rz4 * k_s4_rz_qp}
Rrz_in i_n  vi_n {rz4 * k_s4_rz_in}
Rrz_qn q_n  vq_n {rz4 * k_s4_rz_qn}
Ccz_ip q_n  vi_p {cz4 * k_s4_cz_ip}
Ccz_qp i_p  vq_p {cz4 * k_s4_cz_qp}
Ccz_in q_p  vi_n {cz4 * k_s4_cz_in}
Ccz_qn i_n  vq_n {cz4 * k_s4_cz_qn}
Rrp_ip oi_p vi_p {rz4 * k_s4_rp_ip}
Rrp_qp oq_p vq_p {rz4 * k_s4_rp_qp}
Rrp_in oi_n vi_n {rz4 * k_s4_rp_in}
Rrp_qn oq_n vq_n {rz4 * k_s4_rp_qn}
Ccp_ip oi_p vi_p {cp4 * k_s4_cp_ip}
Ccp_qp oq_p vq_p {cp4 * k_s4_cp_qp}
Ccp_in oi_n vi_n {cp4 * k_s4_cp_in}
Ccp_qn oq_n vq_n {cp4 * k_s4_cp_qn}
Eoi_p  oi_p ref  vi_p ref  {-ota_gain}
Eoi_n  oi_n ref  vi_n ref  {-ota_gain}
Eoq_p  oq_p ref  vq_p ref  {-ota_gain}
Eoq_n  oq_n ref  vq_n ref  {-ota_gain}
.ends arcpf_s4

.subckt arcpf_s5 i_p q_p i_n q_n oi_p oq_p oi_n oq_n vcm vdd vss
Vcm    vcm  vss  dc 0.74
Vref   ref  vcm  dc {off_s5}
Rrz_ip i_p  vi_p {rz5 * k_s5_rz_ip}
Rrz_qp q_p  vq_p {rz5 * k_s5_rz_qp}
Rrz_in i_n  vi_n {rz5 * k_s5_rz_in}
Rrz_qn q_n  vq_n {rz5 * k_s5_rz_qn}
Ccz_ip q_n  vi_p {cz5 * k_s5_cz_ip}
Ccz_qp i_p  vq_p {cz5 * k_s5_cz_qp}
Ccz_in q_p  vi_n {cz5 * k_s5_cz_in}
Ccz_qn i_n  vq_n {cz5 * k_s5_cz_qn}
Rrp_ip oi_p vi_p {rz5 * k_s5_rp_ip}
Rrp_qp oq_p vq_p {rz5 * k_s5_rp_qp}
Rrp_in oi_n vi_n {rz5 * k_s5_rp_in}
Rrp_qn oq_n vq_n {rz5 * k_s5_rp_qn}
Ccp_ip oi_p vi_p {cp5 * k_s5_cp_ip}
Ccp_qp oq_p vq_p {cp5 * k_s5_cp_qp}
Ccp_in oi_n vi_n {cp5 * k_s5_cp_in}
Ccp_qn oq_n vq_n {cp5 * k_s5_cp_qn}
Eoi_p  oi_p ref  vi_p ref  {-ota_gain}
Eoi_n  oi_n ref  vi_n ref  {-ota_gain}
Eoq_p  oq_p ref  vq_p ref  {-ota_gain}
Eoq_n  oq_n ref  vq_n ref  {-ota_gain}
.ends arcpf_s5

.subckt arcpf_s6 i_p q_p i_n q_n oi_p oq_p oi_n oq_n vcm vdd vss
Vcm    vcm  vss  dc 0.74
Vref   ref  vcm  dc {off_s6}
Rrz_ip i_p  vi_p {rz6 * k_s6_rz_ip}
Rrz_qp q_p  vq_p {rz6 * k_s6_rz_qp}
Rrz_in i_n  vi_n {rz6 * k_s6_rz_in}
Rrz_qn q_n  vq_n {rz6 * k_s6_rz_qn}
Ccz_ip q_n  vi_p {cz6 * k_s6_cz_ip}
Ccz_qp i_p  vq_p {cz6 * k_s6_cz_qp}
Ccz_in q_p  vi_n {cz6 * k_s6_cz_in}
Ccz_qn i_n  vq_n {cz6 * k_s6_cz_qn}
Rrp_ip oi_p vi_p {rz6 * k_s6_rp_ip}
Rrp_qp oq_p vq_p {rz6 * k_s6_rp_qp}
Rrp_in oi_n vi_n {rz6 * k_s6_rp_in}
Rrp_qn oq_n vq_n {rz6 * k_s6_rp_qn}
Ccp_ip oi_p vi_p {cp6 * k_s6_cp_ip}
Ccp_qp oq_p vq_p {cp6 * k_s6_cp_qp}
Ccp_in oi_n vi_n {cp6 * k_s6_cp_in}
Ccp_qn oq_n vq_n {cp6 * k_s6_cp_qn}
Eoi_p  oi_p ref  vi_p ref  {-ota_gain}
Eoi_n  oi_n ref  vi_n ref  {-ota_gain}
Eoq_p  oq_p ref  vq_p ref  {-ota_gain}
Eoq_n  oq_n ref  vq_n ref  {-ota_gain}
.ends arcpf_s6
