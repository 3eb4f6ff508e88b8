.subckt ota_g1 vdd vss inp inn out vtn

* pmos diode loads on the pair drains, copied 1:1 to the output and to the flip mirror
* long, for an early voltage near 60 v at 0.28 v of vsd
xl1 d1 d1 vdd vdd sg13_lv_pmos w=1u l=20u
xl2 d2 d2 vdd vdd sg13_lv_pmos w=1u l=20u
xp1 out d1 vdd vdd sg13_lv_pmos w=1u l=20u
xp2 f d2 vdd vdd sg13_lv_pmos w=1u l=20u

* cascoded flip mirror on stacked diodes, sinking the inn side's current at the output
xfd1 f f g vss sg13_lv_nmos w=0.15u l=100u
xfd2 g g vss vss sg13_lv_nmos w=0.15u l=100u
xfc out f h vss sg13_lv_nmos w=0.15u l=100u
xfm h g vss vss sg13_lv_nmos w=0.15u l=100u

* input pair, diode degeneration and tail, one finger a line
* narrow fingers: a wide nmos has an early voltage of 1 to 2 v here, a 0.15 um one 5 v or more
* l=150u keeps vgs of the pair at 5 ut at ff and 70 c, since in a follower the output-side device has vds = vgs
* l=200u does the same for the degeneration diodes
* 5 tail fingers against 26 in the bias diode of dac6
xm1_1 d1 inp s1 vss sg13_lv_nmos w=0.15u l=150u
xm2_1 d2 inn s2 vss sg13_lv_nmos w=0.15u l=150u
xd1_1 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_1 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xt_1 tail vtn vss vss sg13_lv_nmos w=0.15u l=400u
xm1_2 d1 inp s1 vss sg13_lv_nmos w=0.15u l=150u
xm2_2 d2 inn s2 vss sg13_lv_nmos w=0.15u l=150u
xd1_2 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_2 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xt_2 tail vtn vss vss sg13_lv_nmos w=0.15u l=400u
xm1_3 d1 inp s1 vss sg13_lv_nmos w=0.15u l=150u
xm2_3 d2 inn s2 vss sg13_lv_nmos w=0.15u l=150u
xd1_3 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_3 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xt_3 tail vtn vss vss sg13_lv_nmos w=0.15u l=400u
xm1_4 d1 inp s1 vss sg13_lv_nmos w=0.15u l=150u
xm2_4 d2 inn s2 vss sg13_lv_nmos w=0.15u l=150u
xd1_4 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_4 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xt_4 tail vtn vss vss sg13_lv_nmos w=0.15u l=400u
xm1_5 d1 inp s1 vss sg13_lv_nmos w=0.15u l=150u
xm2_5 d2 inn s2 vss sg13_lv_nmos w=0.15u l=150u
xd1_5 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_5 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xt_5 tail vtn vss vss sg13_lv_nmos w=0.15u l=400u
.ends ota_g1
