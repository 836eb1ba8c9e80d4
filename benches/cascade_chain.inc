* ============================================================
*  cascade_chain.inc   sections 6 1 2 3 4 5 and the output loads
* ============================================================
* The including deck drives s0_oi_p, s0_oq_p, s0_oi_n and s0_oq_n about
* section 6's vcm6 and supplies vdd. Node sN_* are the outputs of
* section N, and only section 5's carry 5 pF.

X6 s0_oi_p s0_oq_p s0_oi_n s0_oq_n s6_oi_p s6_oq_p s6_oi_n s6_oq_n vcm6 vdd 0 arcpf_s6
X1 s6_oi_p s6_oq_p s6_oi_n s6_oq_n s1_oi_p s1_oq_p s1_oi_n s1_oq_n vcm1 vdd 0 arcpf_s1
X2 s1_oi_p s1_oq_p s1_oi_n s1_oq_n s2_oi_p s2_oq_p s2_oi_n s2_oq_n vcm2 vdd 0 arcpf_s2
X3 s2_oi_p s2_oq_p s2_oi_n s2_oq_n s3_oi_p s3_oq_p s3_oi_n s3_oq_n vcm3 vdd 0 arcpf_s3
X4 s3_oi_p s3_oq_p s3_oi_n s3_oq_n s4_oi_p s4_oq_p s4_oi_n s4_oq_n vcm4 vdd 0 arcpf_s4
X5 s4_oi_p s4_oq_p s4_oi_n s4_oq_n s5_oi_p s5_oq_p s5_oi_n s5_oq_n vcm5 vdd 0 arcpf_s5

Cload_ip s5_oi_p 0 5p
Cload_qp s5_oq_p 0 5p
Cload_in s5_oi_n 0 5p
Cload_qn s5_oq_n 0 5p
