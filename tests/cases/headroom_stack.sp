netlist for the headroom measure's series-stack rows: a pmos diode of four segments with a common gate
*@ cell  device  need        reason
*@ bias  xb      5 stack     bias diode of four segments in series
*@ bias  xs      vdss        sink
.subckt bias vdd vss top vb
xb_1 n1 g top top sg13_lv_pmos w=0.5u l=1u
xb_2 n2 g n1 top sg13_lv_pmos w=0.5u l=1u
xb_3 n3 g n2 top sg13_lv_pmos w=0.5u l=1u
xb_4 g g n3 top sg13_lv_pmos w=0.5u l=1u
xs g vb vss vss sg13_lv_nmos w=0.15u l=10u
.ends bias
xdut vdd 0 top vb bias
.control
op
.endc
.end
