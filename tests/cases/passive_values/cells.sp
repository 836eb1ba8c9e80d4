* ============================================================
*  cells.sp   ideal stand-ins for the section arrays
* ============================================================
* Test input for benches/passive_values.sp. Each element takes its
* sections.param value times a factor k_<cell>_<element>, 1 unless a
* case sets it with .param.

* factors, 1 unless a case overrides them
.param k_r1_rz_ip=1 k_r1_rz_qp=1 k_r1_rz_in=1 k_r1_rz_qn=1 k_r1_rp_ip=1 k_r1_rp_qp=1
.param k_r1_rp_in=1 k_r1_rp_qn=1 k_c1_cz_ip=1 k_c1_cz_qp=1 k_c1_cz_in=1 k_c1_cz_qn=1
.param k_c1_cp_ip=1 k_c1_cp_qp=1 k_c1_cp_in=1 k_c1_cp_qn=1 k_r2_rz_ip=1 k_r2_rz_qp=1
.param k_r2_rz_in=1 k_r2_rz_qn=1 k_r2_rp_ip=1 k_r2_rp_qp=1 k_r2_rp_in=1 k_r2_rp_qn=1
.param k_c2_cz_ip=1 k_c2_cz_qp=1 k_c2_cz_in=1 k_c2_cz_qn=1 k_c2_cp_ip=1 k_c2_cp_qp=1
.param k_c2_cp_in=1 k_c2_cp_qn=1 k_r3_rz_ip=1 k_r3_rz_qp=1 k_r3_rz_in=1 k_r3_rz_qn=1
.param k_r3_rp_ip=1 k_r3_rp_qp=1 k_r3_rp_in=1 k_r3_rp_qn=1 k_c3_cz_ip=1 k_c3_cz_qp=1
.param k_c3_cz_in=1 k_c3_cz_qn=1 k_c3_cp_ip=1 k_c3_cp_qp=1 k_c3_cp_in=1 k_c3_cp_qn=1
.param k_r4_rz_ip=1 k_r4_rz_qp=1 k_r4_rz_in=1 k_r4_rz_qn=1 k_r4_rp_ip=1 k_r4_rp_qp=1
.param k_r4_rp_in=1 k_r4_rp_qn=1 k_c4_cz_ip=1 k_c4_cz_qp=1 k_c4_cz_in=1 k_c4_cz_qn=1
.param k_c4_cp_ip=1 k_c4_cp_qp=1 k_c4_cp_in=1 k_c4_cp_qn=1 k_r5_rz_ip=1 k_r5_rz_qp=1
.param k_r5_rz_in=1 k_r5_rz_qn=1 k_r5_rp_ip=1 k_r5_rp_qp=1 k_r5_rp_in=1 k_r5_rp_qn=1
.param k_c5_cz_ip=1 k_c5_cz_qp=1 k_c5_cz_in=1 k_c5_cz_qn=1 k_c5_cp_ip=1 k_c5_cp_qp=1
.param k_c5_cp_in=1 k_c5_cp_qn=1 k_r6_rz_ip=1 k_r6_rz_qp=1 k_r6_rz_in=1 k_r6_rz_qn=1
.param k_r6_rp_ip=1 k_r6_rp_qp=1 k_r6_rp_in=1 k_r6_rp_qn=1 k_c6_cz_ip=1 k_c6_cz_qp=1
.param k_c6_cz_in=1 k_c6_cz_qn=1 k_c6_cp_ip=1 k_c6_cp_qp=1 k_c6_cp_in=1 k_c6_cp_qn=1

.subckt arcpf_res_s1 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
Rrz_ip i_p vi_p {rz1 * k_r1_rz_ip}
Rrz_qp q_p vq_p {rz1 * k_r1_rz_qp}
Rrz_in i_n vi_n {rz1 * k_r1_rz_in}
Rrz_qn q_n vq_n {rz1 * k_r1_rz_qn}
Rrp_ip oi_p vi_p {rz1 * k_r1_rp_ip}
Rrp_qp oq_p vq_p {rz1 * k_r1_rp_qp}
Rrp_in oi_n vi_n {rz1 * k_r1_rp_in}
Rrp_qn oq_n vq_n {rz1 * k_r1_rp_qn}
.ends arcpf_res_s1

.subckt arcpf_cap_s1 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
Ccz_ip q_n vi_p {cz1 * k_c1_cz_ip}
Ccz_qp i_p vq_p {cz1 * k_c1_cz_qp}
Ccz_in q_p vi_n {cz1 * k_c1_cz_in}
Ccz_qn i_n vq_n {cz1 * k_c1_cz_qn}
Ccp_ip oi_p vi_p {cp1 * k_c1_cp_ip}
Ccp_qp oq_p vq_p {cp1 * k_c1_cp_qp}
Ccp_in oi_n vi_n {cp1 * k_c1_cp_in}
Ccp_qn oq_n vq_n {cp1 * k_c1_cp_qn}
.ends arcpf_cap_s1

.subckt arcpf_res_s2 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
Rrz_ip i_p vi_p {rz2 * k_r2_rz_ip}
Rrz_qp q_p vq_p {rz2 * k_r2_rz_qp}
Rrz_in i_n vi_n {rz2 * k_r2_rz_in}
Rrz_qn q_n vq_n {rz2 * k_r2_rz_qn}
Rrp_ip oi_p vi_p {rz2 * k_r2_rp_ip}
Rrp_qp oq_p vq_p {rz2 * k_r2_rp_qp}
Rrp_in oi_n vi_n {rz2 * k_r2_rp_in}
Rrp_qn oq_n vq_n {rz2 * k_r2_rp_qn}
.ends arcpf_res_s2

.subckt arcpf_cap_s2 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
Ccz_ip q_n vi_p {cz2 * k_c2_cz_ip}
Ccz_qp i_p vq_p {cz2 * k_c2_cz_qp}
Ccz_in q_p vi_n {cz2 * k_c2_cz_in}
Ccz_qn i_n vq_n {cz2 * k_c2_cz_qn}
Ccp_ip oi_p vi_p {cp2 * k_c2_cp_ip}
Ccp_qp oq_p vq_p {cp2 * k_c2_cp_qp}
Ccp_in oi_n vi_n {cp2 * k_c2_cp_in}
Ccp_qn oq_n vq_n {cp2 * k_c2_cp_qn}
.ends arcpf_cap_s2

.subckt arcpf_res_s3 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
Rrz_ip i_p vi_p {rz3 * k_r3_rz_ip}
Rrz_qp q_p vq_p {rz3 * k_r3_rz_qp}
Rrz_in i_n vi_n {rz3 * k_r3_rz_in}
Rrz_qn q_n vq_n {rz3 * k_r3_rz_qn}
Rrp_ip oi_p vi_p {rz3 * k_r3_rp_ip}
Rrp_qp oq_p vq_p {rz3 * k_r3_rp_qp}
Rrp_in oi_n vi_n {rz3 * k_r3_rp_in}
Rrp_qn oq_n vq_n {rz3 * k_r3_rp_qn}
.ends arcpf_res_s3

.subckt arcpf_cap_s3 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
Ccz_ip q_n vi_p {cz3 * k_c3_cz_ip}
Ccz_qp i_p vq_p {cz3 * k_c3_cz_qp}
Ccz_in q_p vi_n {cz3 * k_c3_cz_in}
Ccz_qn i_n vq_n {cz3 * k_c3_cz_qn}
Ccp_ip oi_p vi_p {cp3 * k_c3_cp_ip}
Ccp_qp oq_p vq_p {cp3 * k_c3_cp_qp}
Ccp_in oi_n vi_n {cp3 * k_c3_cp_in}
Ccp_qn oq_n vq_n {cp3 * k_c3_cp_qn}
.ends arcpf_cap_s3

.subckt arcpf_res_s4 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
Rrz_ip i_p vi_p {rz4 * k_r4_rz_ip}
Rrz_qp q_p vq_p {rz4 * k_r4_rz_qp}
Rrz_in i_n vi_n {rz4 * k_r4_rz_in}
Rrz_qn q_n vq_n {rz4 * k_r4_rz_qn}
Rrp_ip oi_p vi_p {rz4 * k_r4_rp_ip}
Rrp_qp oq_p vq_p {rz4 * k_r4_rp_qp}
Rrp_in oi_n vi_n {rz4 * k_r4_rp_in}
Rrp_qn oq_n vq_n {rz4 * k_r4_rp_qn}
.ends arcpf_res_s4

.subckt arcpf_cap_s4 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
Ccz_ip q_n vi_p {cz4 * k_c4_cz_ip}
Ccz_qp i_p vq_p {cz4 * k_c4_cz_qp}
Ccz_in q_p vi_n {cz4 * k_c4_cz_in}
Ccz_qn i_n vq_n {cz4 * k_c4_cz_qn}
Ccp_ip oi_p vi_p {cp4 * k_c4_cp_ip}
Ccp_qp oq_p vq_p {cp4 * k_c4_cp_qp}
Ccp_in oi_n vi_n {cp4 * k_c4_cp_in}
Ccp_qn oq_n vq_n {cp4 * k_c4_cp_qn}
.ends arcpf_cap_s4

.subckt arcpf_res_s5 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
Rrz_ip i_p vi_p {rz5 * k_r5_rz_ip}
Rrz_qp q_p vq_p {rz5 * k_r5_rz_qp}
Rrz_in i_n vi_n {rz5 * k_r5_rz_in}
Rrz_qn q_n vq_n {rz5 * k_r5_rz_qn}
Rrp_ip oi_p vi_p {rz5 * k_r5_rp_ip}
Rrp_qp oq_p vq_p {rz5 * k_r5_rp_qp}
Rrp_in oi_n vi_n {rz5 * k_r5_rp_in}
Rrp_qn oq_n vq_n {rz5 * k_r5_rp_qn}
.ends arcpf_res_s5

.subckt arcpf_cap_s5 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
Ccz_ip q_n vi_p {cz5 * k_c5_cz_ip}
Ccz_qp i_p vq_p {cz5 * k_c5_cz_qp}
Ccz_in q_p vi_n {cz5 * k_c5_cz_in}
Ccz_qn i_n vq_n {cz5 * k_c5_cz_qn}
Ccp_ip oi_p vi_p {cp5 * k_c5_cp_ip}
Ccp_qp oq_p vq_p {cp5 * k_c5_cp_qp}
Ccp_in oi_n vi_n {cp5 * k_c5_cp_in}
Ccp_qn oq_n vq_n {cp5 * k_c5_cp_qn}
.ends arcpf_cap_s5

.subckt arcpf_res_s6 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
Rrz_ip i_p vi_p {rz6 * k_r6_rz_ip}
Rrz_qp q_p vq_p {rz6 * k_r6_rz_qp}
Rrz_in i_n vi_n {rz6 * k_r6_rz_in}
Rrz_qn q_n vq_n {rz6 * k_r6_rz_qn}
Rrp_ip oi_p vi_p {rz6 * k_r6_rp_ip}
Rrp_qp oq_p vq_p {rz6 * k_r6_rp_qp}
Rrp_in oi_n vi_n {rz6 * k_r6_rp_in}
Rrp_qn oq_n vq_n {rz6 * k_r6_rp_qn}
.ends arcpf_res_s6

.subckt arcpf_cap_s6 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
Ccz_ip q_n vi_p {cz6 * k_c6_cz_ip}
Ccz_qp i_p vq_p {cz6 * k_c6_cz_qp}
Ccz_in q_p vi_n {cz6 * k_c6_cz_in}
Ccz_qn i_n vq_n {cz6 * k_c6_cz_qn}
Ccp_ip oi_p vi_p {cp6 * k_c6_cp_ip}
Ccp_qp oq_p vq_p {cp6 * k_c6_cp_qp}
Ccp_in oi_n vi_n {cp6 * k_c6_cp_in}
Ccp_qn oq_n vq_n {cp6 * k_c6_cp_qn}
.ends arcpf_cap_s6
