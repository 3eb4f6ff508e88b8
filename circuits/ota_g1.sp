.subckt ota_g1 vdd vss inp inn out vtn foot wfoot

* pmos diode loads on the pair drains, copied 1:1 to the output and to the flip mirror
* short: at 5 x 20 um the loads alone lagged 0.04 rad at 1 khz, enough to spoil the response above the centre
xl1 d1 d1 vdd vdd sg13_lv_pmos w=1.2u l=6u
xl2 d2 d2 vdd vdd sg13_lv_pmos w=1.2u l=6u
xp1 out d1 vdd vdd sg13_lv_pmos w=1.2u l=6u
xp2 f d2 vdd vdd sg13_lv_pmos w=1.2u l=6u

* cascoded flip mirror on stacked diodes, sinking the inn side's current at the output
* l=110u holds 5 ut on the stacked diodes at ff and 70 c with 5/12 of the current of ota
* the cascode is sixteen times as wide as the copies, so that its source h sits about 2.5 ut above the
* lower diode's vgs: with h at vgs the copy xfm kept only its own vgs, 1.4 ut under its vdss + 1 at ff,
* 70 c and 1.08 v; a longer upper diode would lift h as well but lengthen the core's flip-mirror column
xfd1 f f g vss sg13_lv_nmos w=0.15u l=110u
xfd2 g g vss vss sg13_lv_nmos w=0.15u l=110u
xfc out f h vss sg13_lv_nmos w=2.4u l=110u
xfm h g vss vss sg13_lv_nmos w=0.15u l=110u

* input pair, diode degeneration and tail, one finger a line
* pair fingers short: gate tunnelling grows as l squared at a given current, and at ff and 70 c
* 150 um fingers put about 650 mohm on the gyrator node x
* three degeneration fingers a side of 220 um: with the input 70 mv below vcm the bandpass holds bp at vcm,
* so the pair runs unbalanced, and the heavy side's diode sets the tail's vds at ss and -20 c while
* the starved side's diode must keep 5 ut at ff and 70 c; two fingers left the tail 3 ut under its vdss
* 5 tail fingers of 25 um against 28 in the tail bias of dac6, for q3 near 2.6 with the lighter degeneration
xm1_1 d1 inp s1 vss sg13_lv_nmos w=0.15u l=30u
xm2_1 d2 inn s2 vss sg13_lv_nmos w=0.15u l=30u
xm1_2 d1 inp s1 vss sg13_lv_nmos w=0.15u l=30u
xm2_2 d2 inn s2 vss sg13_lv_nmos w=0.15u l=30u
xm1_3 d1 inp s1 vss sg13_lv_nmos w=0.15u l=30u
xm2_3 d2 inn s2 vss sg13_lv_nmos w=0.15u l=30u
xm1_4 d1 inp s1 vss sg13_lv_nmos w=0.15u l=30u
xm2_4 d2 inn s2 vss sg13_lv_nmos w=0.15u l=30u
xm1_5 d1 inp s1 vss sg13_lv_nmos w=0.15u l=30u
xm2_5 d2 inn s2 vss sg13_lv_nmos w=0.15u l=30u
xm1_6 d1 inp s1 vss sg13_lv_nmos w=0.15u l=30u
xm2_6 d2 inn s2 vss sg13_lv_nmos w=0.15u l=30u
xd1_1 s1 s1 tail vss sg13_lv_nmos w=0.15u l=220u
xd2_1 s2 s2 tail vss sg13_lv_nmos w=0.15u l=220u
xd1_2 s1 s1 tail vss sg13_lv_nmos w=0.15u l=220u
xd2_2 s2 s2 tail vss sg13_lv_nmos w=0.15u l=220u
xd1_3 s1 s1 tail vss sg13_lv_nmos w=0.15u l=220u
xd2_3 s2 s2 tail vss sg13_lv_nmos w=0.15u l=220u
xt_1 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_2 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_3 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_4 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u
xt_5 tail vtn foot vss sg13_lv_nmos w=0.15u l=25u

* wide mode: nine more tail fingers on wfoot, which bp_core lifts to vdd unless q is high
* 2.8 times the tail current doubles g1, since the pair and its diodes leave weak inversion, and q3
* falls to 1.3 (8 fingers gave 1.34 to 1.40 and 10 gave 1.22 to 1.28 over the corners, hand decks)
* a second ota_g1 switched off instead left its inner nodes on picoamperes, and the operating point
* search then failed at ss and -20 c
xtw_1 tail vtn wfoot vss sg13_lv_nmos w=0.15u l=25u
xtw_2 tail vtn wfoot vss sg13_lv_nmos w=0.15u l=25u
xtw_3 tail vtn wfoot vss sg13_lv_nmos w=0.15u l=25u
xtw_4 tail vtn wfoot vss sg13_lv_nmos w=0.15u l=25u
xtw_5 tail vtn wfoot vss sg13_lv_nmos w=0.15u l=25u
xtw_6 tail vtn wfoot vss sg13_lv_nmos w=0.15u l=25u
xtw_7 tail vtn wfoot vss sg13_lv_nmos w=0.15u l=25u
xtw_8 tail vtn wfoot vss sg13_lv_nmos w=0.15u l=25u
xtw_9 tail vtn wfoot vss sg13_lv_nmos w=0.15u l=25u
.ends ota_g1
