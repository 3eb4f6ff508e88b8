.subckt bp_core vdd vss vin vcm vtn bp fb

* damping follower and gyrator
* fb is g1's inverting input, tied to bp by the channel, so that a bench can open the loop here
* q3 = g2/g1, near 2.6 with c1 = c2, and the peak gain is one whatever the ratio
xg1 vdd vss vin fb bp vtn ota_g1
xg2 vdd vss vcm bp x vtn ota
xg3 vdd vss x vcm bp vtn ota

* lead for the mirrors' lag, a subthreshold pmos resistor from x to xc
* its conductance is its forward current over ut, a copy of the code current, so g r holds at every code
* the gate rides one vsg below x, and at vds = 0 the gate has no pull on the current
* body on x, in a well of its own with the bias diode: with the body on vdd the lead drew a current from x
* that moved with x at a fixed vgs, 1.8e-10 s in a hand deck at ff and 70 c, which took g2's gain from
* 49 to 44 db; its gate tunnelling through the body effect is the likely path, not isolated by a run
* l=1u: the gate's capacitance through the diode's 1/gm is a loss on x, and 2 pf of gate cost 0.1 in q3
* a stronger lead narrows the peak gain's spread over the codes and takes back the lag of the flip
* mirrors' cascodes in ota
* every finger has the bias segments' own width and length, because the kit's narrow-width parameters
* move differently at each corner: two 6 x 1 um fingers gave 0.85, 0.73 and 0.57 of the designed
* conductance at ss, tt and ff (27 c), and these give 0.91 to 0.94 at every corner from -20 to 70 c
* 19 fingers, 76 times the bias diode's w/l, keep the lead's 3.55 us on 1.3 na at tt and 27 c (hand deck)
xlr_1 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_2 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_3 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_4 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_5 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_6 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_7 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_8 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_9 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_10 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_11 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_12 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_13 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_14 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_15 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_16 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_17 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_18 x g xc x sg13_lv_pmos w=0.5u l=1u
xlr_19 x g xc x sg13_lv_pmos w=0.5u l=1u

* lead bias: a diode from x, sunk by one tail finger's worth of the code current
* the same current is put back into x by a long pmos copy, so x carries no net dc current
* the sink's output conductance loads x through the diode: two fingers held g2 at 45.9 db at ff and 70 c
* the diode is four 1 um segments in series, so that one finger's current keeps 5 ut across it at ff and
* 70 c without the body effect, and each segment's threshold is the lead's own: one 0.5 x 4 um device
* moved g r 13% between slow and fast against the lead's 1 um fingers
* every device on x is long and runs near 1.3 na at code 27, because g2's output resistance is only a few gohm
xlb_1 lb1 g x x sg13_lv_pmos w=0.5u l=1u
xlb_2 lb2 g lb1 x sg13_lv_pmos w=0.5u l=1u
xlb_3 lb3 g lb2 x sg13_lv_pmos w=0.5u l=1u
xlb_4 g g lb3 x sg13_lv_pmos w=0.5u l=1u
* sink and return copy each as two 25 um upper segments over two lower ones, all on one gate: the upper
* pair holds the lower pair's drain still, so the sink loads x less than one 25 um finger does
* (g2's gain in place 46.9 against 45.4 db at ff, 70 c and 1.08 v, and 50.3 against 47.8 db at ss,
* -20 c, hand decks of the schematic channel); longer single fingers drew more current at these
* gate voltages and loaded x more
xlsa_1 g vtn ls vss sg13_lv_nmos w=0.15u l=25u
xlsb_1 ls vtn vss vss sg13_lv_nmos w=0.15u l=25u
xlsa_2 g vtn ls vss sg13_lv_nmos w=0.15u l=25u
xlsb_2 ls vtn vss vss sg13_lv_nmos w=0.15u l=25u
xlna_1 lr vtn ln vss sg13_lv_nmos w=0.15u l=25u
xlnb_1 ln vtn vss vss sg13_lv_nmos w=0.15u l=25u
xlna_2 lr vtn ln vss sg13_lv_nmos w=0.15u l=25u
xlnb_2 ln vtn vss vss sg13_lv_nmos w=0.15u l=25u
xlp lr lr vdd vdd sg13_lv_pmos w=2.6u l=20u
xlc x lr vdd vdd sg13_lv_pmos w=2.6u l=20u

* c1 and c2, 12 units of 1 pf each
* 12 pf puts the 1 khz code at 27 at typical, 33 at slow and 23 at fast, drawn core included
xc1_1 bp vss cap_cmim w=25.8u l=25.8u
xc1_2 bp vss cap_cmim w=25.8u l=25.8u
xc1_3 bp vss cap_cmim w=25.8u l=25.8u
xc1_4 bp vss cap_cmim w=25.8u l=25.8u
xc1_5 bp vss cap_cmim w=25.8u l=25.8u
xc1_6 bp vss cap_cmim w=25.8u l=25.8u
xc1_7 bp vss cap_cmim w=25.8u l=25.8u
xc1_8 bp vss cap_cmim w=25.8u l=25.8u
xc1_9 bp vss cap_cmim w=25.8u l=25.8u
xc1_10 bp vss cap_cmim w=25.8u l=25.8u
xc1_11 bp vss cap_cmim w=25.8u l=25.8u
xc1_12 bp vss cap_cmim w=25.8u l=25.8u
xc2_1 xc vss cap_cmim w=25.8u l=25.8u
xc2_2 xc vss cap_cmim w=25.8u l=25.8u
xc2_3 xc vss cap_cmim w=25.8u l=25.8u
xc2_4 xc vss cap_cmim w=25.8u l=25.8u
xc2_5 xc vss cap_cmim w=25.8u l=25.8u
xc2_6 xc vss cap_cmim w=25.8u l=25.8u
xc2_7 xc vss cap_cmim w=25.8u l=25.8u
xc2_8 xc vss cap_cmim w=25.8u l=25.8u
xc2_9 xc vss cap_cmim w=25.8u l=25.8u
xc2_10 xc vss cap_cmim w=25.8u l=25.8u
xc2_11 xc vss cap_cmim w=25.8u l=25.8u
xc2_12 xc vss cap_cmim w=25.8u l=25.8u
.ends bp_core
