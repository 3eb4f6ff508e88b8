.subckt bmref vdd vss vbp pd

* reference pair in weak inversion, k = 8, common n-well at vdd
* the dac units in dac6 are the same device, so p1 is 16 units for 20 na
xp1_1 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_2 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_3 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_4 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_5 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_6 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_7 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_8 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_9 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_10 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_11 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_12 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_13 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_14 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_15 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp1_16 vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u
xp2_1 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_2 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_3 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_4 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_5 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_6 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_7 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_8 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_9 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_10 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_11 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_12 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_13 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_14 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_15 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_16 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_17 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_18 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_19 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_20 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_21 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_22 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_23 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_24 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_25 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_26 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_27 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_28 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_29 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_30 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_31 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_32 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_33 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_34 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_35 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_36 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_37 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_38 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_39 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_40 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_41 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_42 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_43 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_44 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_45 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_46 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_47 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_48 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_49 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_50 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_51 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_52 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_53 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_54 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_55 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_56 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_57 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_58 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_59 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_60 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_61 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_62 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_63 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_64 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_65 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_66 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_67 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_68 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_69 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_70 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_71 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_72 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_73 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_74 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_75 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_76 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_77 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_78 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_79 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_80 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_81 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_82 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_83 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_84 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_85 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_86 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_87 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_88 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_89 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_90 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_91 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_92 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_93 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_94 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_95 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_96 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_97 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_98 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_99 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_100 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_101 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_102 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_103 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_104 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_105 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_106 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_107 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_108 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_109 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_110 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_111 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_112 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_113 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_114 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_115 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_116 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_117 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_118 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_119 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_120 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_121 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_122 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_123 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_124 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_125 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_126 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_127 cascode vbp src vdd sg13_lv_pmos w=1u l=10u
xp2_128 cascode vbp src vdd sg13_lv_pmos w=1u l=10u

* 2.8 mohm of rppd: ut ln 8 / r = 19 na, and the pair adds 4% to that
xr1 vdd r1 vss rppd w=0.5u l=543u
xr2 r1 r2 vss rppd w=0.5u l=543u
xr3 r2 r3 vss rppd w=0.5u l=543u
xr4 r3 r4 vss rppd w=0.5u l=543u
xr5 r4 r5 vss rppd w=0.5u l=543u
xr6 r5 r6 vss rppd w=0.5u l=543u
xr7 r6 r7 vss rppd w=0.5u l=543u
xr8 r7 r8 vss rppd w=0.5u l=543u
xr9 r8 r9 vss rppd w=0.5u l=543u
xr10 r9 src vss rppd w=0.5u l=543u

* cascoded nmos mirror, moderate inversion so that the diode keeps 5 ut at ff and 70 c
* the cascode holds xn4 at the drain voltage of xn3: uncascoded, its early voltage of about 10 v
* moved the reference 3% from 1.08 to 1.32 v
xn3 vbn vbn vss vss sg13_lv_nmos w=0.5u l=50u
xn4 mirror vbn vss vss sg13_lv_nmos w=0.5u l=50u
xnd cascode cascode vbn vss sg13_lv_nmos w=0.5u l=20u
xnc vbp cascode mirror vss sg13_lv_nmos w=0.5u l=20u

* start-up
* kick is pulled up by one long pmos with its gate on pd, 6 to 8 na over the corners
* a single device: a chain of shorter ones left its inner nodes floating, and a fast supply ramp
* drove them to -4 v in simulation
* a diode stack there gave only picoamps at ss and -20 c, and the loop stalled after one short injection
* xsd is 1.4 of xn3, so kick falls once xn3 carries a third of its running current at typical
* the pull-up reaches 15 na at ff, -20 c and 1.32 v; at 0.7 of xn3, xsd sank only 14 na there,
* kick rested near 100 mv and a 17% weaker xsd let xsk leak 0.26 na
* xsk then sits at vgs = -vbn, so it leaks far below 0.1 na into the reference
xsu1 kick pd vdd vdd sg13_lv_pmos w=0.15u l=600u
xsd kick vbn vss vss sg13_lv_nmos w=1u l=70u
xsk vbp kick vbn vss sg13_lv_nmos w=0.3u l=2u

* power-down: pair gates to vdd, pull-up off, kick held low so that xsk cannot feed vbn
* short nmos: the kit's lv nmos leaks least near minimum length (0.3 na at ff and 70 c against
* 3 na at 0.5 um), and xskd must not rob the pull-up of much while the reference starts
* the pull-up on vbp is long and narrow, since at vgs = 0 it leaks into the reference's diode
xipd pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xinpd pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xpu vbp pdb vdd vdd sg13_lv_pmos w=0.15u l=2u
xskd kick pd vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends bmref
