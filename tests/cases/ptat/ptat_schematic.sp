* ptat: weak-inversion PTAT reference, I R = n UT ln K with K = 8, for lowpass2's mirror arrays.
* Written by hand until the design files have an rppd kind; IREF sinks the unit current (about 100 nA).
.subckt ptat VDD VSS IREF
* M1: unit device of the pair, stack of three 1 um segments like lowpass1's XM3
XM1_1 D1 G M1_s1 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XM1_2 M1_s1 G M1_s2 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XM1_3 M1_s2 G VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
* M2A to M2H: the K = 8 units of the pair in one isolated well, sources on RTOP
XM2A_1 D2 G M2A_s1 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2A_2 M2A_s1 G M2A_s2 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2A_3 M2A_s2 G RTOP RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2B_1 D2 G M2B_s1 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2B_2 M2B_s1 G M2B_s2 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2B_3 M2B_s2 G RTOP RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2C_1 D2 G M2C_s1 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2C_2 M2C_s1 G M2C_s2 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2C_3 M2C_s2 G RTOP RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2D_1 D2 G M2D_s1 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2D_2 M2D_s1 G M2D_s2 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2D_3 M2D_s2 G RTOP RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2E_1 D2 G M2E_s1 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2E_2 M2E_s1 G M2E_s2 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2E_3 M2E_s2 G RTOP RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2F_1 D2 G M2F_s1 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2F_2 M2F_s1 G M2F_s2 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2F_3 M2F_s2 G RTOP RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2G_1 D2 G M2G_s1 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2G_2 M2G_s1 G M2G_s2 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2G_3 M2G_s2 G RTOP RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2H_1 D2 G M2H_s1 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2H_2 M2H_s1 G M2H_s2 RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
XM2H_3 M2H_s2 G RTOP RTOP sg13_lv_nmos w=10u l=1u ng=1 m=1
* MC1: diode cascode of M1; N1 sits one VGS above D1
XMC1 N1 N1 D1 D1 sg13_lv_nmos w=10u l=3u ng=1 m=1
* MC2A to MC2H: cascodes of M2, K copies of MC1, so that D2 - D1 follows I R
XMC2A P N1 D2 D2 sg13_lv_nmos w=10u l=3u ng=1 m=1
XMC2B P N1 D2 D2 sg13_lv_nmos w=10u l=3u ng=1 m=1
XMC2C P N1 D2 D2 sg13_lv_nmos w=10u l=3u ng=1 m=1
XMC2D P N1 D2 D2 sg13_lv_nmos w=10u l=3u ng=1 m=1
XMC2E P N1 D2 D2 sg13_lv_nmos w=10u l=3u ng=1 m=1
XMC2F P N1 D2 D2 sg13_lv_nmos w=10u l=3u ng=1 m=1
XMC2G P N1 D2 D2 sg13_lv_nmos w=10u l=3u ng=1 m=1
XMC2H P N1 D2 D2 sg13_lv_nmos w=10u l=3u ng=1 m=1
* MS: follower from N1 to G, the level shift of M1's diode (short segments for a high VT)
XMS_1 VDD N1 MS_s1 G sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS_2 MS_s1 N1 MS_s2 G sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS_3 MS_s2 N1 MS_s3 G sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS_4 MS_s3 N1 MS_s4 G sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS_5 MS_s4 N1 MS_s5 G sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS_6 MS_s5 N1 MS_s6 G sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS_7 MS_s6 N1 MS_s7 G sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS_8 MS_s7 N1 MS_s8 G sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS_9 MS_s8 N1 MS_s9 G sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS_10 MS_s9 N1 MS_s10 G sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS_11 MS_s10 N1 MS_s11 G sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMS_12 MS_s11 N1 G G sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
* MB: MS's sink, a diode at G
XMB_1 G G MB_s1 VSS sg13_lv_nmos w=0.4u l=1u ng=1 m=1
XMB_2 MB_s1 G MB_s2 VSS sg13_lv_nmos w=0.4u l=1u ng=1 m=1
XMB_3 MB_s2 G VSS VSS sg13_lv_nmos w=0.4u l=1u ng=1 m=1
* MP1, MP2: pMOS mirror, two 9 um segments each; MP2 is the diode
XMP1_1 N1 P MP1_s1 VDD sg13_lv_pmos w=8u l=9u ng=1 m=1
XMP1_2 MP1_s1 P VDD VDD sg13_lv_pmos w=8u l=9u ng=1 m=1
XMP2_1 P P MP2_s1 VDD sg13_lv_pmos w=8u l=9u ng=1 m=1
XMP2_2 MP2_s1 P VDD VDD sg13_lv_pmos w=8u l=9u ng=1 m=1
* MO, MCO: output, copies of M1 and MC1; IREF sinks the unit current
XMO_1 DO G MO_s1 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XMO_2 MO_s1 G MO_s2 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XMO_3 MO_s2 G VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XMCO IREF N1 DO DO sg13_lv_nmos w=10u l=3u ng=1 m=1
* R1: 65 straight rppd segments of 0.5 um x 20 um, RTOP to VSS
XR1_1 RTOP R1_s1 VSS rppd w=0.5u l=20u b=0
XR1_2 R1_s1 R1_s2 VSS rppd w=0.5u l=20u b=0
XR1_3 R1_s2 R1_s3 VSS rppd w=0.5u l=20u b=0
XR1_4 R1_s3 R1_s4 VSS rppd w=0.5u l=20u b=0
XR1_5 R1_s4 R1_s5 VSS rppd w=0.5u l=20u b=0
XR1_6 R1_s5 R1_s6 VSS rppd w=0.5u l=20u b=0
XR1_7 R1_s6 R1_s7 VSS rppd w=0.5u l=20u b=0
XR1_8 R1_s7 R1_s8 VSS rppd w=0.5u l=20u b=0
XR1_9 R1_s8 R1_s9 VSS rppd w=0.5u l=20u b=0
XR1_10 R1_s9 R1_s10 VSS rppd w=0.5u l=20u b=0
XR1_11 R1_s10 R1_s11 VSS rppd w=0.5u l=20u b=0
XR1_12 R1_s11 R1_s12 VSS rppd w=0.5u l=20u b=0
XR1_13 R1_s12 R1_s13 VSS rppd w=0.5u l=20u b=0
XR1_14 R1_s13 R1_s14 VSS rppd w=0.5u l=20u b=0
XR1_15 R1_s14 R1_s15 VSS rppd w=0.5u l=20u b=0
XR1_16 R1_s15 R1_s16 VSS rppd w=0.5u l=20u b=0
XR1_17 R1_s16 R1_s17 VSS rppd w=0.5u l=20u b=0
XR1_18 R1_s17 R1_s18 VSS rppd w=0.5u l=20u b=0
XR1_19 R1_s18 R1_s19 VSS rppd w=0.5u l=20u b=0
XR1_20 R1_s19 R1_s20 VSS rppd w=0.5u l=20u b=0
XR1_21 R1_s20 R1_s21 VSS rppd w=0.5u l=20u b=0
XR1_22 R1_s21 R1_s22 VSS rppd w=0.5u l=20u b=0
XR1_23 R1_s22 R1_s23 VSS rppd w=0.5u l=20u b=0
XR1_24 R1_s23 R1_s24 VSS rppd w=0.5u l=20u b=0
XR1_25 R1_s24 R1_s25 VSS rppd w=0.5u l=20u b=0
XR1_26 R1_s25 R1_s26 VSS rppd w=0.5u l=20u b=0
XR1_27 R1_s26 R1_s27 VSS rppd w=0.5u l=20u b=0
XR1_28 R1_s27 R1_s28 VSS rppd w=0.5u l=20u b=0
XR1_29 R1_s28 R1_s29 VSS rppd w=0.5u l=20u b=0
XR1_30 R1_s29 R1_s30 VSS rppd w=0.5u l=20u b=0
XR1_31 R1_s30 R1_s31 VSS rppd w=0.5u l=20u b=0
XR1_32 R1_s31 R1_s32 VSS rppd w=0.5u l=20u b=0
XR1_33 R1_s32 R1_s33 VSS rppd w=0.5u l=20u b=0
XR1_34 R1_s33 R1_s34 VSS rppd w=0.5u l=20u b=0
XR1_35 R1_s34 R1_s35 VSS rppd w=0.5u l=20u b=0
XR1_36 R1_s35 R1_s36 VSS rppd w=0.5u l=20u b=0
XR1_37 R1_s36 R1_s37 VSS rppd w=0.5u l=20u b=0
XR1_38 R1_s37 R1_s38 VSS rppd w=0.5u l=20u b=0
XR1_39 R1_s38 R1_s39 VSS rppd w=0.5u l=20u b=0
XR1_40 R1_s39 R1_s40 VSS rppd w=0.5u l=20u b=0
XR1_41 R1_s40 R1_s41 VSS rppd w=0.5u l=20u b=0
XR1_42 R1_s41 R1_s42 VSS rppd w=0.5u l=20u b=0
XR1_43 R1_s42 R1_s43 VSS rppd w=0.5u l=20u b=0
XR1_44 R1_s43 R1_s44 VSS rppd w=0.5u l=20u b=0
XR1_45 R1_s44 R1_s45 VSS rppd w=0.5u l=20u b=0
XR1_46 R1_s45 R1_s46 VSS rppd w=0.5u l=20u b=0
XR1_47 R1_s46 R1_s47 VSS rppd w=0.5u l=20u b=0
XR1_48 R1_s47 R1_s48 VSS rppd w=0.5u l=20u b=0
XR1_49 R1_s48 R1_s49 VSS rppd w=0.5u l=20u b=0
XR1_50 R1_s49 R1_s50 VSS rppd w=0.5u l=20u b=0
XR1_51 R1_s50 R1_s51 VSS rppd w=0.5u l=20u b=0
XR1_52 R1_s51 R1_s52 VSS rppd w=0.5u l=20u b=0
XR1_53 R1_s52 R1_s53 VSS rppd w=0.5u l=20u b=0
XR1_54 R1_s53 R1_s54 VSS rppd w=0.5u l=20u b=0
XR1_55 R1_s54 R1_s55 VSS rppd w=0.5u l=20u b=0
XR1_56 R1_s55 R1_s56 VSS rppd w=0.5u l=20u b=0
XR1_57 R1_s56 R1_s57 VSS rppd w=0.5u l=20u b=0
XR1_58 R1_s57 R1_s58 VSS rppd w=0.5u l=20u b=0
XR1_59 R1_s58 R1_s59 VSS rppd w=0.5u l=20u b=0
XR1_60 R1_s59 R1_s60 VSS rppd w=0.5u l=20u b=0
XR1_61 R1_s60 R1_s61 VSS rppd w=0.5u l=20u b=0
XR1_62 R1_s61 R1_s62 VSS rppd w=0.5u l=20u b=0
XR1_63 R1_s62 R1_s63 VSS rppd w=0.5u l=20u b=0
XR1_64 R1_s63 R1_s64 VSS rppd w=0.5u l=20u b=0
XR1_65 R1_s64 VSS VSS rppd w=0.5u l=20u b=0
* MSU: start-up, pulls P down and G up while X is high; off below its source once started
XMSU_1 P X MSU_s1 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_2 MSU_s1 X MSU_s2 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_3 MSU_s2 X MSU_s3 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_4 MSU_s3 X MSU_s4 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_5 MSU_s4 X MSU_s5 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_6 MSU_s5 X MSU_s6 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_7 MSU_s6 X MSU_s7 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_8 MSU_s7 X MSU_s8 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_9 MSU_s8 X MSU_s9 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_10 MSU_s9 X MSU_s10 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_11 MSU_s10 X MSU_s11 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_12 MSU_s11 X MSU_s12 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_13 MSU_s12 X MSU_s13 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_14 MSU_s13 X MSU_s14 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_15 MSU_s14 X MSU_s15 VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMSU_16 MSU_s15 X G VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
* MSD: discharges X once the pair conducts
XMSD_1 X G MSD_s1 VSS sg13_lv_nmos w=1.25u l=1u ng=1 m=1
XMSD_2 MSD_s1 G MSD_s2 VSS sg13_lv_nmos w=1.25u l=1u ng=1 m=1
XMSD_3 MSD_s2 G VSS VSS sg13_lv_nmos w=1.25u l=1u ng=1 m=1
* CSU: lifts X with the supply ramp
XCSU X VDD cap_cmim w=10u l=10u
.ends ptat
