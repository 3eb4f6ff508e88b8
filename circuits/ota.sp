.subckt ota vdd vss inp inn out vtn foot

* pmos diode loads on the pair drains, copied 1:1 to the output and to the flip mirror
* wide, so that vsg stays low enough for the pair to keep 5 ut of vds at 1.08 v and vcm 0.82 v
xl1 d1 d1 vdd vdd sg13_lv_pmos w=12u l=20u
xl2 d2 d2 vdd vdd sg13_lv_pmos w=12u l=20u
xp1 out d1 vdd vdd sg13_lv_pmos w=12u l=20u
xp2 f d2 vdd vdd sg13_lv_pmos w=12u l=20u

* cascoded flip mirror on stacked diodes, sinking the inn side's current at the output
* l=40u: gate current grows as l squared, and 100 um fingers lost 1% of the current to it at ff and 70 c
* the upper diode is twice as long and the cascode eight times as wide as the copies, so that the
* cascode's source h sits about 3 ut above the lower diode's vgs: with h at vgs the copy xfm kept
* only its own vgs, 1.4 ut under its vdss + 1 at ff, 70 c and 1.08 v
* with 60 um2 of gate on f the peak gain rose more at code 63 than at code 8 (codes bench), which
* narrowed its spread over the codes from 0.92 to 0.72 db at typical, and the stronger lead of bp_core
* brings both ends down; a short cascode (0.3 x 10 um) with the old 12 um2 on f left 0.92 db
xfd1 f f g vss sg13_lv_nmos w=0.15u l=80u
xfd2 g g vss vss sg13_lv_nmos w=0.15u l=40u
xfc out f h vss sg13_lv_nmos w=1.2u l=40u
xfm h g vss vss sg13_lv_nmos w=0.15u l=40u

* input pair, diode degeneration and tail, one finger a line
* pair fingers short: gate tunnelling grows as l squared at a given current, and at ff and 70 c
* 150 um fingers put about 650 mohm on the gyrator node x
* pair fingers 0.3 um wide, whose lower vgs gave the lowpass follower's tail 0.8 ut more vds at ss,
* -20 c and 1.08 v with its input 70 mv below vcm than 0.15 um fingers did
* fewer degeneration fingers than tails, so that the denser current holds vds = vgs at 5 ut at ff and 70 c
* tails 25 um long, the size of the bias device in dac6: at 400 um they lost 9 to 12% of their copy
* to gate current at ff, and their saturation voltage at ss and -20 c left the lowpass tail 3.5 ut short
* 12 tail fingers against 28 in the tail bias, which sets q3 near 2.6 against ota_g1
* tail sources on foot, which dac6 opens in power-down: a 25 um finger at vgs = 0 still leaks
* 0.5 na at ff and 70 c
xm1_1 d1 inp s1 vss sg13_lv_nmos w=0.3u l=30u
xm2_1 d2 inn s2 vss sg13_lv_nmos w=0.3u l=30u
xm1_2 d1 inp s1 vss sg13_lv_nmos w=0.3u l=30u
xm2_2 d2 inn s2 vss sg13_lv_nmos w=0.3u l=30u
xm1_3 d1 inp s1 vss sg13_lv_nmos w=0.3u l=30u
xm2_3 d2 inn s2 vss sg13_lv_nmos w=0.3u l=30u
xm1_4 d1 inp s1 vss sg13_lv_nmos w=0.3u l=30u
xm2_4 d2 inn s2 vss sg13_lv_nmos w=0.3u l=30u
xm1_5 d1 inp s1 vss sg13_lv_nmos w=0.3u l=30u
xm2_5 d2 inn s2 vss sg13_lv_nmos w=0.3u l=30u
xm1_6 d1 inp s1 vss sg13_lv_nmos w=0.3u l=30u
xm2_6 d2 inn s2 vss sg13_lv_nmos w=0.3u l=30u
xm1_7 d1 inp s1 vss sg13_lv_nmos w=0.3u l=30u
xm2_7 d2 inn s2 vss sg13_lv_nmos w=0.3u l=30u
xm1_8 d1 inp s1 vss sg13_lv_nmos w=0.3u l=30u
xm2_8 d2 inn s2 vss sg13_lv_nmos w=0.3u l=30u
xm1_9 d1 inp s1 vss sg13_lv_nmos w=0.3u l=30u
xm2_9 d2 inn s2 vss sg13_lv_nmos w=0.3u l=30u
xm1_10 d1 inp s1 vss sg13_lv_nmos w=0.3u l=30u
xm2_10 d2 inn s2 vss sg13_lv_nmos w=0.3u l=30u
xm1_11 d1 inp s1 vss sg13_lv_nmos w=0.3u l=30u
xm2_11 d2 inn s2 vss sg13_lv_nmos w=0.3u l=30u
xm1_12 d1 inp s1 vss sg13_lv_nmos w=0.3u l=30u
xm2_12 d2 inn s2 vss sg13_lv_nmos w=0.3u l=30u
xm1_13 d1 inp s1 vss sg13_lv_nmos w=0.3u l=30u
xm2_13 d2 inn s2 vss sg13_lv_nmos w=0.3u l=30u
xd1_1 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_1 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xd1_2 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_2 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xd1_3 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_3 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xd1_4 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_4 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xd1_5 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_5 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xd1_6 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_6 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xd1_7 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_7 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xd1_8 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_8 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xd1_9 s1 s1 tail vss sg13_lv_nmos w=0.15u l=200u
xd2_9 s2 s2 tail vss sg13_lv_nmos w=0.15u l=200u
xt_1 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_2 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_3 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_4 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_5 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_6 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_7 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_8 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_9 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_10 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_11 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_12 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
.ends ota
