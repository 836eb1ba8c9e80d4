* written by: tclsh blocks/arcpf/netlists.tcl from blocks/arcpf/sections.csv
.subckt arcpf_cap_s5 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
* cz_ip, 4 units of 30.0 by 18.59 um from q_n to vi_p
Xcz_ip_1 q_n vi_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
Xcz_ip_2 q_n vi_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
Xcz_ip_3 q_n vi_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
Xcz_ip_4 q_n vi_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
* cp_ip, 4 units of 30.0 by 20.56 um from oi_p to vi_p
Xcp_ip_1 oi_p vi_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
Xcp_ip_2 oi_p vi_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
Xcp_ip_3 oi_p vi_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
Xcp_ip_4 oi_p vi_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
* cz_qp, 4 units of 30.0 by 18.59 um from i_p to vq_p
Xcz_qp_1 i_p vq_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
Xcz_qp_2 i_p vq_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
Xcz_qp_3 i_p vq_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
Xcz_qp_4 i_p vq_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
* cp_qp, 4 units of 30.0 by 20.56 um from oq_p to vq_p
Xcp_qp_1 oq_p vq_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
Xcp_qp_2 oq_p vq_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
Xcp_qp_3 oq_p vq_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
Xcp_qp_4 oq_p vq_p sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
* cz_in, 4 units of 30.0 by 18.59 um from q_p to vi_n
Xcz_in_1 q_p vi_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
Xcz_in_2 q_p vi_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
Xcz_in_3 q_p vi_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
Xcz_in_4 q_p vi_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
* cp_in, 4 units of 30.0 by 20.56 um from oi_n to vi_n
Xcp_in_1 oi_n vi_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
Xcp_in_2 oi_n vi_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
Xcp_in_3 oi_n vi_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
Xcp_in_4 oi_n vi_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
* cz_qn, 4 units of 30.0 by 18.59 um from i_n to vq_n
Xcz_qn_1 i_n vq_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
Xcz_qn_2 i_n vq_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
Xcz_qn_3 i_n vq_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
Xcz_qn_4 i_n vq_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=18.59
* cp_qn, 4 units of 30.0 by 20.56 um from oq_n to vq_n
Xcp_qn_1 oq_n vq_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
Xcp_qn_2 oq_n vq_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
Xcp_qn_3 oq_n vq_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
Xcp_qn_4 oq_n vq_n sky130_fd_pr__cap_mim_m3_1 w=30.0 l=20.56
.ends arcpf_cap_s5
