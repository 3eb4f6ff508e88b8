.subckt guavox vdd vss vin vcm b0 b1 b2 b3 b4 b5 bp lp

xref vdd vss vbp bmref
xdac vdd vss vbp b0 b1 b2 b3 b4 b5 vtn dac6
xbp vdd vss vin vcm vtn bp bp bp_core
xlp vdd vss vin vtn lp lp lowpass

* estimated wiring of the two bias nets across the channel
* vtn runs along the lowpass's 13 tails of 400 um, as in the drawn core, where it extracts at 1.3 pf
xwvbp vbp vss cparasitic c=40f
xwvtn vtn vss cparasitic c=500f
.ends guavox
