* written by: tclsh blocks/arcpf/netlists.tcl from blocks/arcpf/sections.csv
.subckt arcpf_res_s3 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
* rz_ip, 12 units from i_p to vi_p
Xrz_ip_1 i_p rz_ip_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_2 rz_ip_1 rz_ip_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_3 rz_ip_2 rz_ip_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_4 rz_ip_3 rz_ip_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_5 rz_ip_4 rz_ip_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_6 rz_ip_5 rz_ip_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_7 rz_ip_6 rz_ip_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_8 rz_ip_7 rz_ip_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_9 rz_ip_8 rz_ip_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_10 rz_ip_9 rz_ip_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_11 rz_ip_10 rz_ip_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_12 rz_ip_11 vi_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_ip, 12 units from oi_p to vi_p
Xrp_ip_1 oi_p rp_ip_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_2 rp_ip_1 rp_ip_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_3 rp_ip_2 rp_ip_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_4 rp_ip_3 rp_ip_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_5 rp_ip_4 rp_ip_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_6 rp_ip_5 rp_ip_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_7 rp_ip_6 rp_ip_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_8 rp_ip_7 rp_ip_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_9 rp_ip_8 rp_ip_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_10 rp_ip_9 rp_ip_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_11 rp_ip_10 rp_ip_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_12 rp_ip_11 vi_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_qp, 12 units from q_p to vq_p
Xrz_qp_1 q_p rz_qp_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_2 rz_qp_1 rz_qp_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_3 rz_qp_2 rz_qp_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_4 rz_qp_3 rz_qp_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_5 rz_qp_4 rz_qp_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_6 rz_qp_5 rz_qp_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_7 rz_qp_6 rz_qp_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_8 rz_qp_7 rz_qp_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_9 rz_qp_8 rz_qp_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_10 rz_qp_9 rz_qp_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_11 rz_qp_10 rz_qp_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_12 rz_qp_11 vq_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_qp, 12 units from oq_p to vq_p
Xrp_qp_1 oq_p rp_qp_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_2 rp_qp_1 rp_qp_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_3 rp_qp_2 rp_qp_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_4 rp_qp_3 rp_qp_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_5 rp_qp_4 rp_qp_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_6 rp_qp_5 rp_qp_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_7 rp_qp_6 rp_qp_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_8 rp_qp_7 rp_qp_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_9 rp_qp_8 rp_qp_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_10 rp_qp_9 rp_qp_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_11 rp_qp_10 rp_qp_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_12 rp_qp_11 vq_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_in, 12 units from i_n to vi_n
Xrz_in_1 i_n rz_in_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_2 rz_in_1 rz_in_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_3 rz_in_2 rz_in_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_4 rz_in_3 rz_in_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_5 rz_in_4 rz_in_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_6 rz_in_5 rz_in_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_7 rz_in_6 rz_in_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_8 rz_in_7 rz_in_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_9 rz_in_8 rz_in_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_10 rz_in_9 rz_in_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_11 rz_in_10 rz_in_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_12 rz_in_11 vi_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_in, 12 units from oi_n to vi_n
Xrp_in_1 oi_n rp_in_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_2 rp_in_1 rp_in_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_3 rp_in_2 rp_in_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_4 rp_in_3 rp_in_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_5 rp_in_4 rp_in_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_6 rp_in_5 rp_in_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_7 rp_in_6 rp_in_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_8 rp_in_7 rp_in_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_9 rp_in_8 rp_in_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_10 rp_in_9 rp_in_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_11 rp_in_10 rp_in_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_12 rp_in_11 vi_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_qn, 12 units from q_n to vq_n
Xrz_qn_1 q_n rz_qn_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_2 rz_qn_1 rz_qn_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_3 rz_qn_2 rz_qn_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_4 rz_qn_3 rz_qn_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_5 rz_qn_4 rz_qn_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_6 rz_qn_5 rz_qn_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_7 rz_qn_6 rz_qn_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_8 rz_qn_7 rz_qn_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_9 rz_qn_8 rz_qn_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_10 rz_qn_9 rz_qn_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_11 rz_qn_10 rz_qn_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_12 rz_qn_11 vq_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_qn, 12 units from oq_n to vq_n
Xrp_qn_1 oq_n rp_qn_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_2 rp_qn_1 rp_qn_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_3 rp_qn_2 rp_qn_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_4 rp_qn_3 rp_qn_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_5 rp_qn_4 rp_qn_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_6 rp_qn_5 rp_qn_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_7 rp_qn_6 rp_qn_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_8 rp_qn_7 rp_qn_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_9 rp_qn_8 rp_qn_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_10 rp_qn_9 rp_qn_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_11 rp_qn_10 rp_qn_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_12 rp_qn_11 vq_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* dummies
Xdummy_1 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_2 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_3 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_4 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_5 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_6 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_7 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_8 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_9 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_10 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_11 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_12 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
.ends arcpf_res_s3
