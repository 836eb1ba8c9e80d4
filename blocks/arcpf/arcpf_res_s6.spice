* written by: tclsh blocks/arcpf/netlists.tcl from blocks/arcpf/sections.csv
.subckt arcpf_res_s6 i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss
* rz_ip, 52 units from i_p to vi_p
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
Xrz_ip_30 rz_ip_29 rz_ip_30 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_31 rz_ip_30 rz_ip_31 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_32 rz_ip_31 rz_ip_32 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_33 rz_ip_32 rz_ip_33 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_34 rz_ip_33 rz_ip_34 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_35 rz_ip_34 rz_ip_35 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_36 rz_ip_35 rz_ip_36 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_37 rz_ip_36 rz_ip_37 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_38 rz_ip_37 rz_ip_38 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_39 rz_ip_38 rz_ip_39 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_40 rz_ip_39 rz_ip_40 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_41 rz_ip_40 rz_ip_41 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_42 rz_ip_41 rz_ip_42 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_43 rz_ip_42 rz_ip_43 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_44 rz_ip_43 rz_ip_44 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_45 rz_ip_44 rz_ip_45 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_46 rz_ip_45 rz_ip_46 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_47 rz_ip_46 rz_ip_47 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_48 rz_ip_47 rz_ip_48 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_49 rz_ip_48 rz_ip_49 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_50 rz_ip_49 rz_ip_50 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_51 rz_ip_50 rz_ip_51 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_ip_52 rz_ip_51 vi_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_ip, 52 units from oi_p to vi_p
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
Xrp_ip_30 rp_ip_29 rp_ip_30 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_31 rp_ip_30 rp_ip_31 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_32 rp_ip_31 rp_ip_32 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_33 rp_ip_32 rp_ip_33 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_34 rp_ip_33 rp_ip_34 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_35 rp_ip_34 rp_ip_35 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_36 rp_ip_35 rp_ip_36 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_37 rp_ip_36 rp_ip_37 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_38 rp_ip_37 rp_ip_38 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_39 rp_ip_38 rp_ip_39 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_40 rp_ip_39 rp_ip_40 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_41 rp_ip_40 rp_ip_41 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_42 rp_ip_41 rp_ip_42 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_43 rp_ip_42 rp_ip_43 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_44 rp_ip_43 rp_ip_44 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_45 rp_ip_44 rp_ip_45 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_46 rp_ip_45 rp_ip_46 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_47 rp_ip_46 rp_ip_47 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_48 rp_ip_47 rp_ip_48 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_49 rp_ip_48 rp_ip_49 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_50 rp_ip_49 rp_ip_50 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_51 rp_ip_50 rp_ip_51 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_ip_52 rp_ip_51 vi_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_qp, 52 units from q_p to vq_p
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
Xrz_qp_30 rz_qp_29 rz_qp_30 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_31 rz_qp_30 rz_qp_31 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_32 rz_qp_31 rz_qp_32 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_33 rz_qp_32 rz_qp_33 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_34 rz_qp_33 rz_qp_34 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_35 rz_qp_34 rz_qp_35 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_36 rz_qp_35 rz_qp_36 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_37 rz_qp_36 rz_qp_37 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_38 rz_qp_37 rz_qp_38 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_39 rz_qp_38 rz_qp_39 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_40 rz_qp_39 rz_qp_40 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_41 rz_qp_40 rz_qp_41 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_42 rz_qp_41 rz_qp_42 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_43 rz_qp_42 rz_qp_43 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_44 rz_qp_43 rz_qp_44 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_45 rz_qp_44 rz_qp_45 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_46 rz_qp_45 rz_qp_46 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_47 rz_qp_46 rz_qp_47 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_48 rz_qp_47 rz_qp_48 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_49 rz_qp_48 rz_qp_49 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_50 rz_qp_49 rz_qp_50 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_51 rz_qp_50 rz_qp_51 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qp_52 rz_qp_51 vq_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_qp, 52 units from oq_p to vq_p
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
Xrp_qp_30 rp_qp_29 rp_qp_30 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_31 rp_qp_30 rp_qp_31 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_32 rp_qp_31 rp_qp_32 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_33 rp_qp_32 rp_qp_33 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_34 rp_qp_33 rp_qp_34 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_35 rp_qp_34 rp_qp_35 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_36 rp_qp_35 rp_qp_36 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_37 rp_qp_36 rp_qp_37 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_38 rp_qp_37 rp_qp_38 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_39 rp_qp_38 rp_qp_39 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_40 rp_qp_39 rp_qp_40 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_41 rp_qp_40 rp_qp_41 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_42 rp_qp_41 rp_qp_42 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_43 rp_qp_42 rp_qp_43 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_44 rp_qp_43 rp_qp_44 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_45 rp_qp_44 rp_qp_45 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_46 rp_qp_45 rp_qp_46 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_47 rp_qp_46 rp_qp_47 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_48 rp_qp_47 rp_qp_48 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_49 rp_qp_48 rp_qp_49 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_50 rp_qp_49 rp_qp_50 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_51 rp_qp_50 rp_qp_51 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qp_52 rp_qp_51 vq_p vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_in, 52 units from i_n to vi_n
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
Xrz_in_30 rz_in_29 rz_in_30 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_31 rz_in_30 rz_in_31 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_32 rz_in_31 rz_in_32 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_33 rz_in_32 rz_in_33 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_34 rz_in_33 rz_in_34 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_35 rz_in_34 rz_in_35 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_36 rz_in_35 rz_in_36 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_37 rz_in_36 rz_in_37 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_38 rz_in_37 rz_in_38 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_39 rz_in_38 rz_in_39 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_40 rz_in_39 rz_in_40 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_41 rz_in_40 rz_in_41 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_42 rz_in_41 rz_in_42 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_43 rz_in_42 rz_in_43 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_44 rz_in_43 rz_in_44 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_45 rz_in_44 rz_in_45 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_46 rz_in_45 rz_in_46 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_47 rz_in_46 rz_in_47 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_48 rz_in_47 rz_in_48 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_49 rz_in_48 rz_in_49 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_50 rz_in_49 rz_in_50 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_51 rz_in_50 rz_in_51 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_in_52 rz_in_51 vi_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_in, 52 units from oi_n to vi_n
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
Xrp_in_30 rp_in_29 rp_in_30 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_31 rp_in_30 rp_in_31 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_32 rp_in_31 rp_in_32 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_33 rp_in_32 rp_in_33 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_34 rp_in_33 rp_in_34 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_35 rp_in_34 rp_in_35 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_36 rp_in_35 rp_in_36 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_37 rp_in_36 rp_in_37 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_38 rp_in_37 rp_in_38 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_39 rp_in_38 rp_in_39 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_40 rp_in_39 rp_in_40 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_41 rp_in_40 rp_in_41 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_42 rp_in_41 rp_in_42 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_43 rp_in_42 rp_in_43 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_44 rp_in_43 rp_in_44 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_45 rp_in_44 rp_in_45 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_46 rp_in_45 rp_in_46 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_47 rp_in_46 rp_in_47 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_48 rp_in_47 rp_in_48 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_49 rp_in_48 rp_in_49 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_50 rp_in_49 rp_in_50 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_51 rp_in_50 rp_in_51 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_in_52 rp_in_51 vi_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rz_qn, 52 units from q_n to vq_n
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
Xrz_qn_30 rz_qn_29 rz_qn_30 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_31 rz_qn_30 rz_qn_31 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_32 rz_qn_31 rz_qn_32 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_33 rz_qn_32 rz_qn_33 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_34 rz_qn_33 rz_qn_34 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_35 rz_qn_34 rz_qn_35 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_36 rz_qn_35 rz_qn_36 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_37 rz_qn_36 rz_qn_37 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_38 rz_qn_37 rz_qn_38 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_39 rz_qn_38 rz_qn_39 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_40 rz_qn_39 rz_qn_40 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_41 rz_qn_40 rz_qn_41 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_42 rz_qn_41 rz_qn_42 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_43 rz_qn_42 rz_qn_43 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_44 rz_qn_43 rz_qn_44 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_45 rz_qn_44 rz_qn_45 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_46 rz_qn_45 rz_qn_46 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_47 rz_qn_46 rz_qn_47 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_48 rz_qn_47 rz_qn_48 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_49 rz_qn_48 rz_qn_49 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_50 rz_qn_49 rz_qn_50 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_51 rz_qn_50 rz_qn_51 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrz_qn_52 rz_qn_51 vq_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
* rp_qn, 52 units from oq_n to vq_n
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
Xrp_qn_30 rp_qn_29 rp_qn_30 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_31 rp_qn_30 rp_qn_31 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_32 rp_qn_31 rp_qn_32 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_33 rp_qn_32 rp_qn_33 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_34 rp_qn_33 rp_qn_34 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_35 rp_qn_34 rp_qn_35 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_36 rp_qn_35 rp_qn_36 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_37 rp_qn_36 rp_qn_37 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_38 rp_qn_37 rp_qn_38 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_39 rp_qn_38 rp_qn_39 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_40 rp_qn_39 rp_qn_40 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_41 rp_qn_40 rp_qn_41 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_42 rp_qn_41 rp_qn_42 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_43 rp_qn_42 rp_qn_43 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_44 rp_qn_43 rp_qn_44 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_45 rp_qn_44 rp_qn_45 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_46 rp_qn_45 rp_qn_46 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_47 rp_qn_46 rp_qn_47 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_48 rp_qn_47 rp_qn_48 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_49 rp_qn_48 rp_qn_49 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_50 rp_qn_49 rp_qn_50 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_51 rp_qn_50 rp_qn_51 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrp_qn_52 rp_qn_51 vq_n vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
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
Xdummy_13 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_14 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_15 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_16 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_17 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_18 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_19 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_20 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_21 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_22 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_23 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_24 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_25 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xdummy_26 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
.ends arcpf_res_s6
