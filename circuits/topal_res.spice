* topal_res: R1 and R2 of the bandgap core as equal res_xhigh_po units
* Written by circuits/topal_res.py; edit the script, not this file.

.subckt topal_res b e2 vref t8 t4 t2 t1 e3 vss

* R1, 20 units of 3.8 um (5.63 kOhm each at tt) for 0.5 uA from 56 mV
Xr1_01 b r1_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_02 r1_1 r1_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_03 r1_2 r1_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_04 r1_3 r1_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_05 r1_4 r1_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_06 r1_5 r1_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_07 r1_6 r1_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_08 r1_7 r1_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_09 r1_8 r1_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_10 r1_9 r1_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_11 r1_10 r1_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_12 r1_11 r1_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_13 r1_12 r1_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_14 r1_13 r1_14 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_15 r1_14 r1_15 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_16 r1_15 r1_16 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_17 r1_16 r1_17 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_18 r1_17 r1_18 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_19 r1_18 r1_19 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr1_20 r1_19 e2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8

* R2, 79 fixed units
Xr2_01 vref r2_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_02 r2_1 r2_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_03 r2_2 r2_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_04 r2_3 r2_4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_05 r2_4 r2_5 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_06 r2_5 r2_6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_07 r2_6 r2_7 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_08 r2_7 r2_8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_09 r2_8 r2_9 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_16 r2_15 r2_16 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_17 r2_16 r2_17 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_18 r2_17 r2_18 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_19 r2_18 r2_19 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_20 r2_19 r2_20 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_21 r2_20 r2_21 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_22 r2_21 r2_22 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_23 r2_22 r2_23 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_24 r2_23 r2_24 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_25 r2_24 r2_25 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_26 r2_25 r2_26 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_27 r2_26 r2_27 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_28 r2_27 r2_28 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_29 r2_28 r2_29 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_30 r2_29 r2_30 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_31 r2_30 r2_31 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_32 r2_31 r2_32 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_33 r2_32 r2_33 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_34 r2_33 r2_34 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_35 r2_34 r2_35 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_36 r2_35 r2_36 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_37 r2_36 r2_37 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_38 r2_37 r2_38 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_39 r2_38 r2_39 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_40 r2_39 r2_40 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_41 r2_40 r2_41 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_42 r2_41 r2_42 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_43 r2_42 r2_43 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_44 r2_43 r2_44 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_45 r2_44 r2_45 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_46 r2_45 r2_46 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_47 r2_46 r2_47 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_48 r2_47 r2_48 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_49 r2_48 r2_49 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_50 r2_49 r2_50 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_51 r2_50 r2_51 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_52 r2_51 r2_52 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_53 r2_52 r2_53 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_54 r2_53 r2_54 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_55 r2_54 r2_55 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_56 r2_55 r2_56 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_57 r2_56 r2_57 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_58 r2_57 r2_58 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_59 r2_58 r2_59 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_60 r2_59 r2_60 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_61 r2_60 r2_61 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_62 r2_61 r2_62 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_63 r2_62 r2_63 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_64 r2_63 r2_64 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_65 r2_64 r2_65 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_66 r2_65 r2_66 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_67 r2_66 r2_67 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_68 r2_67 r2_68 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_69 r2_68 r2_69 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_70 r2_69 r2_70 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_71 r2_70 r2_71 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_72 r2_71 r2_72 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_73 r2_72 r2_73 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_74 r2_73 r2_74 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_75 r2_74 r2_75 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_76 r2_75 r2_76 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_77 r2_76 r2_77 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_78 r2_77 r2_78 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_79 r2_78 t8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8

* trim segment of 8, shorted by topal_trim from t8
Xr2_80 t8 r2_80 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_81 r2_80 r2_81 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_82 r2_81 r2_82 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_83 r2_82 r2_83 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_84 r2_83 r2_84 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_85 r2_84 r2_85 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_86 r2_85 r2_86 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_87 r2_86 t4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8

* trim segment of 4, shorted by topal_trim from t4
Xr2_88 t4 r2_88 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_89 r2_88 r2_89 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_90 r2_89 r2_90 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_91 r2_90 t2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8

* trim segment of 2, shorted by topal_trim from t2
Xr2_92 t2 r2_92 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xr2_93 r2_92 t1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8

* trim segment of 1, shorted by topal_trim from t1
Xr2_94 t1 e3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8

* end dummies
Xdummy_1 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8
Xdummy_2 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3.8

.ends topal_res
