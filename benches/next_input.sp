.subckt next_input vdd vss in lift

* the next channel's g1 and lowpass, both followers on its input
xg1 vdd vss in o1 o1 vtn vss vdd ota_g1
xlp vdd vss in o2 o2 vtn vss ota
xc1 o1 vss cap_cmim w=25.8u l=25.8u
xc2 o2 vss cap_cmim w=25.8u l=25.8u

* half of its tail bias, fed at code 32, with the drain lifted as in dac6
xd_1 lift vtn vss vss sg13_lv_nmos w=0.15u l=25u
xd_2 lift vtn vss vss sg13_lv_nmos w=0.15u l=25u
xd_3 lift vtn vss vss sg13_lv_nmos w=0.15u l=25u
xd_4 lift vtn vss vss sg13_lv_nmos w=0.15u l=25u
xd_5 lift vtn vss vss sg13_lv_nmos w=0.15u l=25u
xd_6 lift vtn vss vss sg13_lv_nmos w=0.15u l=25u
xd_7 lift vtn vss vss sg13_lv_nmos w=0.15u l=25u
xd_8 lift vtn vss vss sg13_lv_nmos w=0.15u l=25u
xd_9 lift vtn vss vss sg13_lv_nmos w=0.15u l=25u
xd_10 lift vtn vss vss sg13_lv_nmos w=0.15u l=25u
xd_11 lift vtn vss vss sg13_lv_nmos w=0.15u l=25u
xd_12 lift vtn vss vss sg13_lv_nmos w=0.15u l=25u
xd_13 lift vtn vss vss sg13_lv_nmos w=0.15u l=25u
xb_1 vtn vtn vss vss sg13_lv_nmos w=0.15u l=25u
xsh_1 lift lift vtn vss sg13_lv_nmos w=0.15u l=600u
.ends next_input
