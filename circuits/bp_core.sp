.subckt bp_core vdd vss vin vcm vtn bp fb

* damping follower and gyrator
* fb is g1's inverting input, tied to bp by the channel, so that a bench can open the loop here
* q3 = g2/g1, near 2.6 with c1 = c2, and the peak gain is one whatever the ratio
xg1 vdd vss vin fb bp vtn ota_g1
xg2 vdd vss vcm bp x vtn ota
xg3 vdd vss x vcm bp vtn ota

* lead for the mirrors' lag: g r at the centre cancels the phase of g2 and g3
* about 180 kohm, since the short pairs and loads leave each ota only 7 to 12 mrad of lag at 1 khz
xrl1 x rl vss rppd w=0.5u l=170u
xrl2 rl xc vss rppd w=0.5u l=170u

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
