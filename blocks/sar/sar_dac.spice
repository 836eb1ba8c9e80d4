* written by: tclsh blocks/sar/netlists.tcl from blocks/sar/dac.tcl
.subckt sar_dac top b7 b6 b5 b4 b3 b2 b1 b0 bt vss
* b7, 128 units of 2.0 by 2.0 um from top to b7
Xb7_1 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_2 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_3 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_4 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_5 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_6 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_7 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_8 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_9 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_10 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_11 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_12 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_13 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_14 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_15 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_16 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_17 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_18 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_19 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_20 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_21 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_22 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_23 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_24 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_25 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_26 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_27 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_28 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_29 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_30 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_31 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_32 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_33 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_34 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_35 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_36 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_37 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_38 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_39 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_40 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_41 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_42 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_43 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_44 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_45 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_46 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_47 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_48 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_49 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_50 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_51 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_52 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_53 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_54 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_55 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_56 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_57 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_58 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_59 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_60 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_61 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_62 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_63 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_64 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_65 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_66 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_67 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_68 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_69 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_70 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_71 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_72 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_73 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_74 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_75 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_76 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_77 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_78 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_79 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_80 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_81 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_82 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_83 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_84 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_85 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_86 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_87 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_88 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_89 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_90 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_91 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_92 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_93 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_94 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_95 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_96 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_97 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_98 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_99 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_100 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_101 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_102 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_103 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_104 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_105 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_106 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_107 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_108 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_109 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_110 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_111 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_112 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_113 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_114 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_115 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_116 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_117 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_118 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_119 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_120 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_121 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_122 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_123 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_124 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_125 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_126 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_127 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb7_128 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
* b6, 64 units of 2.0 by 2.0 um from top to b6
Xb6_1 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_2 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_3 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_4 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_5 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_6 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_7 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_8 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_9 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_10 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_11 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_12 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_13 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_14 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_15 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_16 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_17 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_18 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_19 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_20 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_21 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_22 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_23 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_24 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_25 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_26 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_27 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_28 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_29 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_30 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_31 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_32 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_33 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_34 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_35 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_36 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_37 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_38 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_39 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_40 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_41 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_42 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_43 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_44 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_45 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_46 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_47 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_48 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_49 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_50 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_51 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_52 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_53 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_54 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_55 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_56 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_57 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_58 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_59 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_60 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_61 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_62 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_63 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb6_64 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
* b5, 32 units of 2.0 by 2.0 um from top to b5
Xb5_1 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_2 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_3 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_4 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_5 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_6 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_7 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_8 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_9 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_10 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_11 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_12 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_13 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_14 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_15 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_16 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_17 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_18 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_19 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_20 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_21 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_22 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_23 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_24 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_25 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_26 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_27 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_28 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_29 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_30 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_31 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb5_32 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
* b4, 16 units of 2.0 by 2.0 um from top to b4
Xb4_1 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_2 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_3 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_4 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_5 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_6 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_7 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_8 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_9 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_10 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_11 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_12 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_13 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_14 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_15 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb4_16 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
* b3, 8 units of 2.0 by 2.0 um from top to b3
Xb3_1 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb3_2 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb3_3 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb3_4 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb3_5 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb3_6 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb3_7 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb3_8 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
* b2, 4 units of 2.0 by 2.0 um from top to b2
Xb2_1 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb2_2 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb2_3 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb2_4 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
* b1, 2 units of 2.0 by 2.0 um from top to b1
Xb1_1 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
Xb1_2 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
* b0, 1 unit of 2.0 by 2.0 um from top to b0
Xb0_1 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
* bt, 1 unit of 2.0 by 2.0 um from top to bt
Xbt_1 top bt sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
.ends sar_dac
