* written by: tclsh blocks/arcpf/netlists.tcl from blocks/arcpf/sections.csv
.subckt arcpf_res_s1 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
* rz_ip, 4 units from i_p to vi_p
Xrz_ip_1 i_p rz_ip_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_2 rz_ip_1 rz_ip_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_3 rz_ip_2 rz_ip_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_4 rz_ip_3 vi_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_ip, 4 units from oi_p to vi_p
Xrp_ip_1 oi_p rp_ip_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_2 rp_ip_1 rp_ip_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_3 rp_ip_2 rp_ip_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_4 rp_ip_3 vi_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_qp, 4 units from q_p to vq_p
Xrz_qp_1 q_p rz_qp_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_2 rz_qp_1 rz_qp_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_3 rz_qp_2 rz_qp_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_4 rz_qp_3 vq_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_qp, 4 units from oq_p to vq_p
Xrp_qp_1 oq_p rp_qp_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_2 rp_qp_1 rp_qp_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_3 rp_qp_2 rp_qp_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_4 rp_qp_3 vq_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_in, 4 units from i_n to vi_n
Xrz_in_1 i_n rz_in_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_2 rz_in_1 rz_in_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_3 rz_in_2 rz_in_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_4 rz_in_3 vi_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_in, 4 units from oi_n to vi_n
Xrp_in_1 oi_n rp_in_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_2 rp_in_1 rp_in_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_3 rp_in_2 rp_in_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_4 rp_in_3 vi_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_qn, 4 units from q_n to vq_n
Xrz_qn_1 q_n rz_qn_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_2 rz_qn_1 rz_qn_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_3 rz_qn_2 rz_qn_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_4 rz_qn_3 vq_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_qn, 4 units from oq_n to vq_n
Xrp_qn_1 oq_n rp_qn_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_2 rp_qn_1 rp_qn_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_3 rp_qn_2 rp_qn_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_4 rp_qn_3 vq_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* dummies
Xdummy_1 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_2 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_3 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_4 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
.ends arcpf_res_s1
