* written by: tclsh blocks/arcpf/netlists.tcl from blocks/arcpf/sections.csv
.subckt arcpf_res_s5 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
* rz_ip, 30 units from i_p to vi_p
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
Xrz_ip_12 rz_ip_11 rz_ip_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_13 rz_ip_12 rz_ip_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_14 rz_ip_13 rz_ip_14 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_15 rz_ip_14 rz_ip_15 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_16 rz_ip_15 rz_ip_16 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_17 rz_ip_16 rz_ip_17 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_18 rz_ip_17 rz_ip_18 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_19 rz_ip_18 rz_ip_19 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_20 rz_ip_19 rz_ip_20 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_21 rz_ip_20 rz_ip_21 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_22 rz_ip_21 rz_ip_22 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_23 rz_ip_22 rz_ip_23 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_24 rz_ip_23 rz_ip_24 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_25 rz_ip_24 rz_ip_25 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_26 rz_ip_25 rz_ip_26 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_27 rz_ip_26 rz_ip_27 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_28 rz_ip_27 rz_ip_28 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_29 rz_ip_28 rz_ip_29 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_30 rz_ip_29 vi_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_ip, 30 units from oi_p to vi_p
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
Xrp_ip_12 rp_ip_11 rp_ip_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_13 rp_ip_12 rp_ip_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_14 rp_ip_13 rp_ip_14 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_15 rp_ip_14 rp_ip_15 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_16 rp_ip_15 rp_ip_16 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_17 rp_ip_16 rp_ip_17 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_18 rp_ip_17 rp_ip_18 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_19 rp_ip_18 rp_ip_19 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_20 rp_ip_19 rp_ip_20 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_21 rp_ip_20 rp_ip_21 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_22 rp_ip_21 rp_ip_22 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_23 rp_ip_22 rp_ip_23 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_24 rp_ip_23 rp_ip_24 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_25 rp_ip_24 rp_ip_25 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_26 rp_ip_25 rp_ip_26 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_27 rp_ip_26 rp_ip_27 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_28 rp_ip_27 rp_ip_28 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_29 rp_ip_28 rp_ip_29 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_30 rp_ip_29 vi_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_qp, 30 units from q_p to vq_p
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
Xrz_qp_12 rz_qp_11 rz_qp_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_13 rz_qp_12 rz_qp_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_14 rz_qp_13 rz_qp_14 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_15 rz_qp_14 rz_qp_15 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_16 rz_qp_15 rz_qp_16 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_17 rz_qp_16 rz_qp_17 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_18 rz_qp_17 rz_qp_18 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_19 rz_qp_18 rz_qp_19 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_20 rz_qp_19 rz_qp_20 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_21 rz_qp_20 rz_qp_21 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_22 rz_qp_21 rz_qp_22 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_23 rz_qp_22 rz_qp_23 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_24 rz_qp_23 rz_qp_24 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_25 rz_qp_24 rz_qp_25 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_26 rz_qp_25 rz_qp_26 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_27 rz_qp_26 rz_qp_27 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_28 rz_qp_27 rz_qp_28 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_29 rz_qp_28 rz_qp_29 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_30 rz_qp_29 vq_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_qp, 30 units from oq_p to vq_p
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
Xrp_qp_12 rp_qp_11 rp_qp_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_13 rp_qp_12 rp_qp_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_14 rp_qp_13 rp_qp_14 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_15 rp_qp_14 rp_qp_15 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_16 rp_qp_15 rp_qp_16 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_17 rp_qp_16 rp_qp_17 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_18 rp_qp_17 rp_qp_18 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_19 rp_qp_18 rp_qp_19 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_20 rp_qp_19 rp_qp_20 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_21 rp_qp_20 rp_qp_21 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_22 rp_qp_21 rp_qp_22 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_23 rp_qp_22 rp_qp_23 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_24 rp_qp_23 rp_qp_24 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_25 rp_qp_24 rp_qp_25 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_26 rp_qp_25 rp_qp_26 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_27 rp_qp_26 rp_qp_27 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_28 rp_qp_27 rp_qp_28 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_29 rp_qp_28 rp_qp_29 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_30 rp_qp_29 vq_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_in, 30 units from i_n to vi_n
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
Xrz_in_12 rz_in_11 rz_in_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_13 rz_in_12 rz_in_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_14 rz_in_13 rz_in_14 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_15 rz_in_14 rz_in_15 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_16 rz_in_15 rz_in_16 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_17 rz_in_16 rz_in_17 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_18 rz_in_17 rz_in_18 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_19 rz_in_18 rz_in_19 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_20 rz_in_19 rz_in_20 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_21 rz_in_20 rz_in_21 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_22 rz_in_21 rz_in_22 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_23 rz_in_22 rz_in_23 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_24 rz_in_23 rz_in_24 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_25 rz_in_24 rz_in_25 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_26 rz_in_25 rz_in_26 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_27 rz_in_26 rz_in_27 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_28 rz_in_27 rz_in_28 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_29 rz_in_28 rz_in_29 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_30 rz_in_29 vi_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_in, 30 units from oi_n to vi_n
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
Xrp_in_12 rp_in_11 rp_in_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_13 rp_in_12 rp_in_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_14 rp_in_13 rp_in_14 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_15 rp_in_14 rp_in_15 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_16 rp_in_15 rp_in_16 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_17 rp_in_16 rp_in_17 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_18 rp_in_17 rp_in_18 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_19 rp_in_18 rp_in_19 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_20 rp_in_19 rp_in_20 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_21 rp_in_20 rp_in_21 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_22 rp_in_21 rp_in_22 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_23 rp_in_22 rp_in_23 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_24 rp_in_23 rp_in_24 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_25 rp_in_24 rp_in_25 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_26 rp_in_25 rp_in_26 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_27 rp_in_26 rp_in_27 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_28 rp_in_27 rp_in_28 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_29 rp_in_28 rp_in_29 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_30 rp_in_29 vi_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_qn, 30 units from q_n to vq_n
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
Xrz_qn_12 rz_qn_11 rz_qn_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_13 rz_qn_12 rz_qn_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_14 rz_qn_13 rz_qn_14 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_15 rz_qn_14 rz_qn_15 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_16 rz_qn_15 rz_qn_16 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_17 rz_qn_16 rz_qn_17 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_18 rz_qn_17 rz_qn_18 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_19 rz_qn_18 rz_qn_19 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_20 rz_qn_19 rz_qn_20 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_21 rz_qn_20 rz_qn_21 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_22 rz_qn_21 rz_qn_22 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_23 rz_qn_22 rz_qn_23 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_24 rz_qn_23 rz_qn_24 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_25 rz_qn_24 rz_qn_25 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_26 rz_qn_25 rz_qn_26 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_27 rz_qn_26 rz_qn_27 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_28 rz_qn_27 rz_qn_28 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_29 rz_qn_28 rz_qn_29 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_30 rz_qn_29 vq_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_qn, 30 units from oq_n to vq_n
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
Xrp_qn_12 rp_qn_11 rp_qn_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_13 rp_qn_12 rp_qn_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_14 rp_qn_13 rp_qn_14 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_15 rp_qn_14 rp_qn_15 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_16 rp_qn_15 rp_qn_16 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_17 rp_qn_16 rp_qn_17 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_18 rp_qn_17 rp_qn_18 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_19 rp_qn_18 rp_qn_19 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_20 rp_qn_19 rp_qn_20 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_21 rp_qn_20 rp_qn_21 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_22 rp_qn_21 rp_qn_22 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_23 rp_qn_22 rp_qn_23 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_24 rp_qn_23 rp_qn_24 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_25 rp_qn_24 rp_qn_25 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_26 rp_qn_25 rp_qn_26 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_27 rp_qn_26 rp_qn_27 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_28 rp_qn_27 rp_qn_28 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_29 rp_qn_28 rp_qn_29 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_30 rp_qn_29 vq_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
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
.ends arcpf_res_s5
