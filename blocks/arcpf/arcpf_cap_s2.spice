* written by: tclsh blocks/arcpf/netlists.tcl from blocks/arcpf/sections.csv
.subckt arcpf_cap_s2 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
* cz_ip, 2 units of 29.0 by 7.86 um from q_n to vi_p
Xcz_ip_1 q_n vi_p sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.86
Xcz_ip_2 q_n vi_p sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.86
* cp_ip, 2 units of 29.0 by 7.10 um from oi_p to vi_p
Xcp_ip_1 oi_p vi_p sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.10
Xcp_ip_2 oi_p vi_p sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.10
* cz_qp, 2 units of 29.0 by 7.86 um from i_p to vq_p
Xcz_qp_1 i_p vq_p sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.86
Xcz_qp_2 i_p vq_p sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.86
* cp_qp, 2 units of 29.0 by 7.10 um from oq_p to vq_p
Xcp_qp_1 oq_p vq_p sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.10
Xcp_qp_2 oq_p vq_p sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.10
* cz_in, 2 units of 29.0 by 7.86 um from q_p to vi_n
Xcz_in_1 q_p vi_n sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.86
Xcz_in_2 q_p vi_n sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.86
* cp_in, 2 units of 29.0 by 7.10 um from oi_n to vi_n
Xcp_in_1 oi_n vi_n sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.10
Xcp_in_2 oi_n vi_n sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.10
* cz_qn, 2 units of 29.0 by 7.86 um from i_n to vq_n
Xcz_qn_1 i_n vq_n sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.86
Xcz_qn_2 i_n vq_n sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.86
* cp_qn, 2 units of 29.0 by 7.10 um from oq_n to vq_n
Xcp_qn_1 oq_n vq_n sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.10
Xcp_qn_2 oq_n vq_n sky130_fd_pr__cap_mim_m3_1 w=29.0 l=7.10
.ends arcpf_cap_s2
