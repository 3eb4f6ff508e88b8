two-level netlist for the headroom measure
*@ cell  device  need        reason
*@ amp   xl1     5           load diode
*@ amp   xm1     4           input
*@ amp   xm2     4           input
*@ amp   xt      vdss        tail
*@ amp   xu0     vdss while b0 unit copy
*@ amp   xsw     exempt      switch, in triode when on
*@ core  xa.xm2  5           follower input
.subckt amp vdd vss inp inn out
xl1 d1 d1 vdd vdd sg13_lv_pmos w=1u l=10u
xm1_1 d1 inp s vss sg13_lv_nmos w=0.15u l=10u
xm1_2 d1 inp s vss sg13_lv_nmos
+ w=0.15u l=10u
xm2_1 out inn s vss sg13_lv_nmos w=0.15u l=10u
xt s vb vss vss sg13_lv_nmos w=0.15u l=10u
xu0_1 u0 vb vdd vdd sg13_lv_pmos w=1u l=10u
xsw vb inp vss vss sg13_lv_nmos w=0.15u l=1u
xc1 out vss cap_cmim w=25.8u l=25.8u
.ends amp
.subckt core vdd vss in out
xa vdd vss in out out amp
xb vdd vss out in mid amp
.ends core
xdut vdd 0 in out core
xload vdd 0 out out spare amp
.control
op
.endc
.end
