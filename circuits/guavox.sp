.subckt guavox vdd vss vin vcm b0 b1 b2 b3 b4 b5 bp lp

xref vdd vss vbp bmref
xdac vdd vss vbp b0 b1 b2 b3 b4 b5 vtn dac6
xbp vdd vss vin vcm vtn bp bp bp_core
xlp vdd vss vin vtn lp lp lowpass

* estimated wiring of the two bias nets across the channel
xwvbp vbp vss cparasitic c=40f
xwvtn vtn vss cparasitic c=80f
.ends guavox
