.subckt lowpass vdd vss vin vcm vtn foot lp fb rng run

xg vdd vss vin fb lp vtn foot ota
* estimated wiring: the drawn core's bp, on three transconductors, extracts at 0.48 pf
xwlp lp vss cparasitic c=200f

* c3 equals c1, so the corner sits at the bandpass centre
xc3_1 lp vss cap_cmim w=25.8u l=25.8u
xc3_2 lp vss cap_cmim w=25.8u l=25.8u
xc3_3 lp p3 cap_cmim w=25.8u l=25.8u
xc3_4 lp p3 cap_cmim w=25.8u l=25.8u
xc3_5 lp p3 cap_cmim w=25.8u l=25.8u
xc3_6 lp p3 cap_cmim w=25.8u l=25.8u
xc3_7 lp p3 cap_cmim w=25.8u l=25.8u
xc3_8 lp p3 cap_cmim w=25.8u l=25.8u
xc3_9 lp p3 cap_cmim w=25.8u l=25.8u
xc3_10 lp p3 cap_cmim w=25.8u l=25.8u
xc3_11 lp p3 cap_cmim w=25.8u l=25.8u
xc3_12 lp p3 cap_cmim w=25.8u l=25.8u

* range switches as in bp_core: two units stay in the 4 khz range
xr3 lp rngb p3 vdd sg13_lv_pmos w=0.5u l=0.13u
xm3a p3 rngb m3 vss sg13_lv_nmos w=1u l=0.13u
xm3b m3 rngb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm3c m3 rngb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xirp rngb rng vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xirn rngb rng vss vss sg13_lv_nmos w=0.15u l=0.13u

* clamp to vcm while run is low
xkl lp run vcm vdd sg13_lv_pmos w=0.3u l=0.5u
.ends lowpass
