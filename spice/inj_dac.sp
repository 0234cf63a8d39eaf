.subckt inj_dac code7 code6 code5 code4 code3 code2 code1 code0 vinj ib vdda vssa

* REFERENCE
xmref ib ib vssa vssa sg13_lv_nmos w=92u l=40u ng=92 ad=31.28p as=31.28p pd=184.7u ps=184.7u ; 92 fingers of the unit width, so narrow-width effects cancel
xmhalf hsrc ib vssa vssa sg13_lv_nmos w=9u l=40u ng=9 ad=3.06p as=3.06p pd=18.68u ps=18.68u ; 1 uA for the cascode bias
xmhd hsrc hsrc vdda vdda sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmho vcas hsrc vdda vdda sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhc vcas vcas vssa vssa sg13_lv_nmos w=0.4u l=8u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; sets the unit drain near 0.25 V
xcvcas vcas vssa cap_cmim w=20u l=20u
xcref ib vssa cap_cmim w=20u l=20u

* OUTPUT DIODE
xmdiode0 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; same device as the pixel mirror, 4:1
xmdiode1 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmdiode2 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmdiode3 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* BIT 7
xminv7p codeb7 code7 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv7n codeb7 code7 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel7p sel7 codeb7 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; swings 0 to vcas
xmsel7n sel7 codeb7 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel7p dsel7 code7 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel7n dsel7 code7 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout7 vinj sel7 tail7 vssa sg13_lv_nmos w=51.2u l=0.5u ng=8 ad=17.41p as=17.41p pd=103.1u ps=103.1u ; switch and cascode in one device
xmdump7 vdda dsel7 tail7 vssa sg13_lv_nmos w=51.2u l=0.5u ng=8 ad=17.41p as=17.41p pd=103.1u ps=103.1u
xmu7_0 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; gm/ID near 10, WL 40 um2 for matching
xmu7_1 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_2 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_3 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_4 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_5 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_6 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_7 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_8 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_9 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_10 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_11 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_12 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_13 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_14 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_15 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_16 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_17 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_18 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_19 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_20 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_21 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_22 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_23 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_24 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_25 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_26 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_27 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_28 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_29 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_30 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_31 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_32 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_33 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_34 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_35 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_36 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_37 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_38 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_39 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_40 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_41 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_42 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_43 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_44 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_45 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_46 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_47 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_48 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_49 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_50 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_51 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_52 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_53 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_54 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_55 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_56 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_57 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_58 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_59 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_60 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_61 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_62 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_63 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_64 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_65 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_66 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_67 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_68 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_69 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_70 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_71 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_72 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_73 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_74 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_75 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_76 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_77 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_78 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_79 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_80 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_81 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_82 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_83 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_84 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_85 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_86 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_87 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_88 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_89 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_90 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_91 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_92 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_93 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_94 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_95 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_96 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_97 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_98 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_99 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_100 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_101 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_102 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_103 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_104 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_105 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_106 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_107 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_108 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_109 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_110 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_111 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_112 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_113 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_114 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_115 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_116 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_117 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_118 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_119 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_120 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_121 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_122 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_123 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_124 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_125 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_126 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu7_127 tail7 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BIT 6
xminv6p codeb6 code6 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv6n codeb6 code6 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel6p sel6 codeb6 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel6n sel6 codeb6 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel6p dsel6 code6 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel6n dsel6 code6 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout6 vinj sel6 tail6 vssa sg13_lv_nmos w=25.6u l=0.5u ng=4 ad=8.704p as=8.704p pd=51.88u ps=51.88u
xmdump6 vdda dsel6 tail6 vssa sg13_lv_nmos w=25.6u l=0.5u ng=4 ad=8.704p as=8.704p pd=51.88u ps=51.88u
xmu6_0 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_1 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_2 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_3 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_4 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_5 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_6 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_7 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_8 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_9 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_10 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_11 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_12 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_13 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_14 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_15 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_16 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_17 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_18 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_19 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_20 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_21 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_22 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_23 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_24 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_25 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_26 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_27 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_28 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_29 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_30 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_31 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_32 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_33 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_34 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_35 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_36 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_37 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_38 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_39 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_40 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_41 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_42 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_43 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_44 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_45 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_46 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_47 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_48 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_49 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_50 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_51 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_52 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_53 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_54 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_55 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_56 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_57 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_58 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_59 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_60 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_61 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_62 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6_63 tail6 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BIT 5
xminv5p codeb5 code5 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv5n codeb5 code5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel5p sel5 codeb5 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel5n sel5 codeb5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel5p dsel5 code5 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel5n dsel5 code5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout5 vinj sel5 tail5 vssa sg13_lv_nmos w=12.8u l=0.5u ng=2 ad=4.352p as=4.352p pd=26.28u ps=26.28u
xmdump5 vdda dsel5 tail5 vssa sg13_lv_nmos w=12.8u l=0.5u ng=2 ad=4.352p as=4.352p pd=26.28u ps=26.28u
xmu5_0 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_1 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_2 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_3 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_4 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_5 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_6 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_7 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_8 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_9 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_10 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_11 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_12 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_13 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_14 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_15 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_16 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_17 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_18 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_19 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_20 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_21 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_22 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_23 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_24 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_25 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_26 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_27 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_28 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_29 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_30 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5_31 tail5 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BIT 4
xminv4p codeb4 code4 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv4n codeb4 code4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel4p sel4 codeb4 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel4n sel4 codeb4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel4p dsel4 code4 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel4n dsel4 code4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout4 vinj sel4 tail4 vssa sg13_lv_nmos w=6.4u l=0.5u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
xmdump4 vdda dsel4 tail4 vssa sg13_lv_nmos w=6.4u l=0.5u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
xmu4_0 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_1 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_2 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_3 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_4 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_5 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_6 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_7 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_8 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_9 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_10 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_11 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_12 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_13 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_14 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4_15 tail4 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BIT 3
xminv3p codeb3 code3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv3n codeb3 code3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel3p sel3 codeb3 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel3n sel3 codeb3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel3p dsel3 code3 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel3n dsel3 code3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout3 vinj sel3 tail3 vssa sg13_lv_nmos w=3.2u l=0.5u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u
xmdump3 vdda dsel3 tail3 vssa sg13_lv_nmos w=3.2u l=0.5u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u
xmu3_0 tail3 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu3_1 tail3 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu3_2 tail3 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu3_3 tail3 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu3_4 tail3 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu3_5 tail3 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu3_6 tail3 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu3_7 tail3 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BIT 2
xminv2p codeb2 code2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv2n codeb2 code2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel2p sel2 codeb2 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel2n sel2 codeb2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel2p dsel2 code2 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel2n dsel2 code2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout2 vinj sel2 tail2 vssa sg13_lv_nmos w=1.6u l=0.5u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmdump2 vdda dsel2 tail2 vssa sg13_lv_nmos w=1.6u l=0.5u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmu2_0 tail2 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu2_1 tail2 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu2_2 tail2 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu2_3 tail2 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BIT 1
xminv1p codeb1 code1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv1n codeb1 code1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel1p sel1 codeb1 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel1n sel1 codeb1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel1p dsel1 code1 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel1n dsel1 code1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout1 vinj sel1 tail1 vssa sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmdump1 vdda dsel1 tail1 vssa sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmu1_0 tail1 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu1_1 tail1 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BIT 0
xminv0p codeb0 code0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv0n codeb0 code0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0p sel0 codeb0 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel0n sel0 codeb0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel0p dsel0 code0 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel0n dsel0 code0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout0 vinj sel0 tail0 vssa sg13_lv_nmos w=0.4u l=0.5u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmdump0 vdda dsel0 tail0 vssa sg13_lv_nmos w=0.4u l=0.5u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmu0_0 tail0 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends inj_dac
