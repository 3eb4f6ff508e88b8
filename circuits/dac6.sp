.subckt dac6 vdd vss vbp b0 b1 b2 b3 b4 b5 pd vtn foot run

* bit inverters
* nmos at minimum length, which leaks 0.3 na at ff and 70 c against 3 na at 0.5 um
xip0 nb0 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xin0 nb0 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xip1 nb1 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xin1 nb1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xip2 nb2 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xin2 nb2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xip3 nb3 b3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xin3 nb3 b3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xip4 nb4 b4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xin4 nb4 b4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xip5 nb5 b5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xin5 nb5 b5 vss vss sg13_lv_nmos w=0.15u l=0.13u

* unit copies of the reference device, 1.25 na each, 2^k for bit k
xu0_1 u0 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu1_1 u1 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu1_2 u1 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu2_1 u2 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu2_2 u2 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu2_3 u2 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu2_4 u2 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu3_1 u3 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu3_2 u3 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu3_3 u3 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu3_4 u3 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu3_5 u3 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu3_6 u3 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu3_7 u3 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu3_8 u3 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_1 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_2 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_3 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_4 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_5 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_6 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_7 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_8 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_9 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_10 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_11 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_12 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_13 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_14 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_15 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu4_16 u4 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_1 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_2 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_3 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_4 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_5 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_6 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_7 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_8 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_9 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_10 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_11 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_12 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_13 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_14 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_15 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_16 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_17 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_18 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_19 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_20 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_21 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_22 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_23 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_24 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_25 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_26 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_27 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_28 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_29 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_30 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_31 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xu5_32 u5 vbp vdd vdd sg13_lv_pmos w=1u l=10u

* bit switches, long so that the six off switches leak under 0.2 na at ff and 70 c
xs0 lift nb0 u0 vdd sg13_lv_pmos w=0.3u l=5u
xs1 lift nb1 u1 vdd sg13_lv_pmos w=0.3u l=5u
xs2 lift nb2 u2 vdd sg13_lv_pmos w=0.3u l=5u
xs3 lift nb3 u3 vdd sg13_lv_pmos w=0.3u l=5u
xs4 lift nb4 u4 vdd sg13_lv_pmos w=0.3u l=5u
xs5 lift nb5 u5 vdd sg13_lv_pmos w=0.3u l=5u

* tail bias, its drain lifted above its gate by the level shift xsh, so that it stays saturated
* at ff and 70 c without the density that a diode needs there: vtn falls to 1.2 ut at the fast
* corner's trimmed code, and a diode at that vds would run well above its copies
* fingers of the tails' own 0.15 x 25 um, so that the tails sit far from their saturation voltage
* at ss and -20 c and lose little of their copy to gate current at ff and 70 c
* 28 fingers against 12 in a tail of ota, which puts the 1 khz code at 29 at typical and keeps it
* above 20 at fast; 26 put it at 27 and 20
* xb sinks the level shift's current at vtn, one finger against 27; it is a diode at vds = vtn, but
* its reverse term acts on 1/28 of the dac current only
xd_1 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_2 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_3 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_4 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_5 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_6 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_7 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_8 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_9 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_10 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_11 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_12 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_13 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_14 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_15 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_16 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_17 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_18 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_19 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_20 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_21 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_22 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_23 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_24 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_25 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_26 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xd_27 lift vtn foot vss sg13_lv_nmos w=0.15u l=25u
xb_1 vtn vtn foot vss sg13_lv_nmos w=0.15u l=25u

* level shift, dense so that it lifts the drain by 5 ut or more at ff and 70 c; at 400 um it kept
* 4.96 ut at the fast corner's trimmed code and 1.08 v
* at ss and -20 c it lifts it by 0.43 v, and the dac units still keep 0.39 v at 1.08 v and code 59
xsh_1 lift lift vtn vss sg13_lv_nmos w=0.15u l=600u

* the loop through xd and xsh rang with 40% overshoot at slow and code 63, since the lifted drain
* has little capacitance against the tails' gates on vtn; 1 pf across xsh damps it to 8.5% there
xcc_1 lift vtn cap_cmim w=25.8u l=25.8u

* power-down
* every tail and this bias returns through foot, so the switch's drop cancels in their vgs; in
* power-down foot floats up and the tails sit at vgs below zero, where a gate on vss alone left
* each 25 um finger leaking 0.5 na at ff and 70 c
* vtn is pulled down by two short devices in series, since one leaked 0.15 na from vtn at ff and 70 c
xipd pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xinpd pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xf foot pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
xvo_1 vtn pd vo vss sg13_lv_nmos w=0.15u l=0.13u
xvo_2 vo pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* wake-up timer: one unit copy charges wake from the reference's start, so the clamps on the filter
* nodes hold until the bias has settled, however long the start-up takes
* 0.3 pf on 1.25 na crosses the first inverter about 120 us after the reference runs (typical)
* the first inverter is long, since wake passes its threshold slowly and it conducts throughout
xwu wake vbp vdd vdd sg13_lv_pmos w=1u l=10u
xwr wake pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xwc wake vss cap_cmim w=14u l=14u
xwp wn wake vdd vdd sg13_lv_pmos w=0.15u l=4u
xwn wn wake vss vss sg13_lv_nmos w=0.15u l=0.13u
xrp run wn vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xrn run wn vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends dac6
