.subckt bp_core vdd vss vin vcm vtn foot bp fb rng q run

* damping follower and gyrator
* fb is g1's inverting input, tied to bp by the channel, so that a bench can open the loop here
* q3 = g2/g1, near 2.6 with c1 = c2, and the peak gain is one whatever the ratio
xg1 vdd vss vin fb bp vtn foot wfoot ota_g1
xg2 vdd vss vcm bp x vtn foot ota
xg3 vdd vss x vcm bp vtn foot ota

* wide mode: g1's extra tail fingers return through wfoot, for q3 = 1.3, and the peak gain stays one
* with q low wfoot is lifted to vdd, since gates on vss would leave 25 um fingers leaking 0.5 na
* each at ff and 70 c, as much as g1's own tail there
xwn wfoot q foot vss sg13_lv_nmos w=0.3u l=0.13u
xwp wfoot q vdd vdd sg13_lv_pmos w=0.15u l=0.5u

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
* sink and return copy each as two upper segments over two lower ones, all on one gate: the upper
* pair holds the lower pair's drain still, so the sink loads x less than one 25 um finger does
* (g2's gain in place 46.9 against 45.4 db at ff, 70 c and 1.08 v, and 50.3 against 47.8 db at ss,
* -20 c, hand decks of the schematic channel); longer single fingers drew more current at these
* gate voltages and loaded x more
* the 4 khz range cuts the stacks on lmid and keeps the xlsc and xlnc stacks, about a tenth of the
* bias: a lead divided by the range ratio alone left the peak gain 2.6 db high at the 1 khz code
* there (hand deck of the schematic channel with the drawn core's wiring added, typical)
* those stacks mix 25 um segments with one 120 um segment, because the long device's current grows
* against the tails' from ff to ss and the short ones' falls: all long left the peak gain 1 db high at
* ss and the lowest bank code of the range, all short 1.2 db high at ff (hand decks)
* a cut stack's source lmid is lifted to vdd, which puts its gate 0.2 v below its drain; with its
* source on vss through an off switch it would still leak 0.3 na at ff and 70 c, as much as the
* 4 khz range's whole bias there
xlsa_1 g vtn ls vss sg13_lv_nmos w=0.15u l=33u
xlsb_1 ls vtn lmid vss sg13_lv_nmos w=0.15u l=33u
xlsa_2 g vtn ls vss sg13_lv_nmos w=0.15u l=33u
xlsb_2 ls vtn lmid vss sg13_lv_nmos w=0.15u l=33u
xlna_1 lr vtn ln vss sg13_lv_nmos w=0.15u l=33u
xlnb_1 ln vtn lmid vss sg13_lv_nmos w=0.15u l=33u
xlna_2 lr vtn ln vss sg13_lv_nmos w=0.15u l=33u
xlnb_2 ln vtn lmid vss sg13_lv_nmos w=0.15u l=33u
xlsc_1 g vtn lsc1 vss sg13_lv_nmos w=0.15u l=25u
xlsc_2 lsc1 vtn lsc2 vss sg13_lv_nmos w=0.15u l=25u
xlsc_3 lsc2 vtn lsc3 vss sg13_lv_nmos w=0.15u l=25u
xlsc_4 lsc3 vtn foot vss sg13_lv_nmos w=0.15u l=25u
xlnc_1 lr vtn lnc1 vss sg13_lv_nmos w=0.15u l=25u
xlnc_2 lnc1 vtn lnc2 vss sg13_lv_nmos w=0.15u l=25u
xlnc_3 lnc2 vtn lnc3 vss sg13_lv_nmos w=0.15u l=25u
xlnc_4 lnc3 vtn foot vss sg13_lv_nmos w=0.15u l=25u
xlm lmid rngb foot vss sg13_lv_nmos w=0.3u l=0.13u
xlu lmid rngb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xlp lr lr vdd vdd sg13_lv_pmos w=2.6u l=20u
xlc x lr vdd vdd sg13_lv_pmos w=2.6u l=20u

* c1 and c2, 12 units of 1 pf each
* 12 pf puts the 1 khz code at 27 at typical, 33 at slow and 23 at fast, drawn core included
* in the 4 khz range the units on p1 and p2 go out, bottom plate shorted to their top plate
* 1.5 pf of c1 and 3 pf of c2 stay, from two units split 0.75 to 0.25 and two split in halves:
* each node keeps 0.7 to 0.8 pf that does not switch (gates, wiring, the next channel's input), and
* two units each left the range ratio near 4.8 and q3 near 3.3 (hand deck)
xc1_1a bp vss cap_cmim w=25.8u l=19u
xc1_1b bp p1 cap_cmim w=25.8u l=6u
xc1_2a bp vss cap_cmim w=25.8u l=19u
xc1_2b bp p1 cap_cmim w=25.8u l=6u
xc1_3 bp p1 cap_cmim w=25.8u l=25.8u
xc1_4 bp p1 cap_cmim w=25.8u l=25.8u
xc1_5 bp p1 cap_cmim w=25.8u l=25.8u
xc1_6 bp p1 cap_cmim w=25.8u l=25.8u
xc1_7 bp p1 cap_cmim w=25.8u l=25.8u
xc1_8 bp p1 cap_cmim w=25.8u l=25.8u
xc1_9 bp p1 cap_cmim w=25.8u l=25.8u
xc1_10 bp p1 cap_cmim w=25.8u l=25.8u
xc1_11 bp p1 cap_cmim w=25.8u l=25.8u
xc1_12 bp p1 cap_cmim w=25.8u l=25.8u
xc2_1 xc vss cap_cmim w=25.8u l=25.8u
xc2_2 xc vss cap_cmim w=25.8u l=25.8u
xc2_3a xc vss cap_cmim w=25.8u l=12.5u
xc2_3b xc p2 cap_cmim w=25.8u l=12.5u
xc2_4a xc vss cap_cmim w=25.8u l=12.5u
xc2_4b xc p2 cap_cmim w=25.8u l=12.5u
xc2_5 xc p2 cap_cmim w=25.8u l=25.8u
xc2_6 xc p2 cap_cmim w=25.8u l=25.8u
xc2_7 xc p2 cap_cmim w=25.8u l=25.8u
xc2_8 xc p2 cap_cmim w=25.8u l=25.8u
xc2_9 xc p2 cap_cmim w=25.8u l=25.8u
xc2_10 xc p2 cap_cmim w=25.8u l=25.8u
xc2_11 xc p2 cap_cmim w=25.8u l=25.8u
xc2_12 xc p2 cap_cmim w=25.8u l=25.8u

* range switches, all on rngb
* a plate that is in sits on vss through two series nmos, 1.7 kohm at ss and -20 c
* a plate that is out is shorted to its node by a pmos, and the nmos pair's middle is lifted to
* vdd, so the upper nmos sits at vgs = -0.8 v: one nmos at vgs = 0 leaked 2 na from the node at ff
* and 70 c, against 27 ns of g1 there
* the shorting pmos is off at vsg = vcm - vdd, under 2 pa at ff and 70 c
xr1 bp rngb p1 vdd sg13_lv_pmos w=0.5u l=0.13u
xm1a p1 rngb m1 vss sg13_lv_nmos w=1u l=0.13u
xm1b m1 rngb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm1c m1 rngb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xr2 xc rngb p2 vdd sg13_lv_pmos w=0.5u l=0.13u
xm2a p2 rngb m2 vss sg13_lv_nmos w=1u l=0.13u
xm2b m2 rngb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm2c m2 rngb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xirp rngb rng vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xirn rngb rng vss vss sg13_lv_nmos w=0.15u l=0.13u

* clamps to vcm while run is low, so that the filter wakes from rest
* pmos, since an nmos at vcm has 0.28 v of drive at 1.08 v; off at vsg = vcm - vdd, they leak
* under 1 pa at ff and 70 c at vds = 0, where leakage is a conductance
* xc is clamped too, since c2 sits behind the lead, which has no bias in power-down
xkb bp run vcm vdd sg13_lv_pmos w=0.3u l=0.5u
xkx x run vcm vdd sg13_lv_pmos w=0.3u l=0.5u
xkc xc run vcm vdd sg13_lv_pmos w=0.3u l=0.5u
.ends bp_core
