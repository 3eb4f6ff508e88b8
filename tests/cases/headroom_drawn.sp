two-level netlist with its core drawn, as an extraction gives it
.subckt amp vdd vss inp inn out
xl1 d1 d1 vdd vdd sg13_lv_pmos w=1u l=10u
xm1_1 d1 inp s vss sg13_lv_nmos w=0.15u l=10u
xm1_2 d1 inp s vss sg13_lv_nmos w=0.15u l=10u
xm2_1 out inn s vss sg13_lv_nmos w=0.15u l=10u
xt s vb vss vss sg13_lv_nmos w=0.15u l=10u
xu0_1 u0 vb vdd vdd sg13_lv_pmos w=1u l=10u
xsw vb inp vss vss sg13_lv_nmos w=0.15u l=1u
xc1 out vss cap_cmim w=25.8u l=25.8u
.ends amp
.subckt core vdd vss in out
X0 xa_d1 xa_d1 vdd vdd sg13_lv_pmos w=1u l=10u
X1 xa_s in xa_d1 vss sg13_lv_nmos w=0.15u l=10u
X2 xa_d1 in xa_s vss sg13_lv_nmos w=0.15u l=10u
X3 out out xa_s vss sg13_lv_nmos w=0.15u l=10u
X4 xa_s xa_vb vss vss sg13_lv_nmos w=0.15u l=10u
X5 xa_u0 xa_vb vdd vdd sg13_lv_pmos w=1u l=10u
X6 xa_vb in vss vss sg13_lv_nmos w=0.15u l=1u
X7 out vss cap_cmim w=25.8u l=25.8u
X8 xb_d1 xb_d1 vdd vdd sg13_lv_pmos w=1u l=10u
X9 xb_d1 out xb_s vss sg13_lv_nmos w=0.15u l=10u
X10 xb_d1 out xb_s vss sg13_lv_nmos w=0.15u l=10u
X11 mid in xb_s vss sg13_lv_nmos w=0.15u l=10u
X12 xb_s xb_vb vss vss sg13_lv_nmos w=0.15u l=10u
X13 xb_u0 xb_vb vdd vdd sg13_lv_pmos w=1u l=10u
X14 xb_vb out vss vss sg13_lv_nmos w=0.15u l=1u
X15 mid vss cap_cmim w=25.8u l=25.8u
.ends core
xdut vdd 0 in out core
xload vdd 0 out out spare amp
.end
