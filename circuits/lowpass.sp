.subckt lowpass vdd vss vin vtn lp fb

xg vdd vss vin fb lp vtn ota
* estimated wiring: the drawn core's bp, on three transconductors, extracts at 0.48 pf
xwlp lp vss cparasitic c=200f

* c3 equals c1, so the corner sits at the bandpass centre
xc3_1 lp vss cap_cmim w=25.8u l=25.8u
xc3_2 lp vss cap_cmim w=25.8u l=25.8u
xc3_3 lp vss cap_cmim w=25.8u l=25.8u
xc3_4 lp vss cap_cmim w=25.8u l=25.8u
xc3_5 lp vss cap_cmim w=25.8u l=25.8u
xc3_6 lp vss cap_cmim w=25.8u l=25.8u
xc3_7 lp vss cap_cmim w=25.8u l=25.8u
xc3_8 lp vss cap_cmim w=25.8u l=25.8u
xc3_9 lp vss cap_cmim w=25.8u l=25.8u
xc3_10 lp vss cap_cmim w=25.8u l=25.8u
xc3_11 lp vss cap_cmim w=25.8u l=25.8u
xc3_12 lp vss cap_cmim w=25.8u l=25.8u
.ends lowpass
