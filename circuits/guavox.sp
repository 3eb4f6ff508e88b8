.subckt guavox vdd vss vin vcm b0 b1 b2 b3 b4 b5 bp lp rng q pd
xch vdd vss vin vcm b0 b1 b2 b3 b4 b5 bp lp bp lp rng q pd guavox_open
.ends guavox

* the channel with each follower's inverting input brought out, as fbbp and fblp
* the benches instantiate this cell and tie fbbp to bp and fblp to lp themselves, so that their
* probe paths stay one level deep (xdut.xref), and the op and stability benches open the loops there
.subckt guavox_open vdd vss vin vcm b0 b1 b2 b3 b4 b5 bp lp fbbp fblp rng q pd

xref vdd vss vbp pd bmref
xdac vdd vss vbp b0 b1 b2 b3 b4 b5 pd vtn foot run dac6
xbp vdd vss vin vcm vtn foot bp fbbp rng q run bp_core
xlp vdd vss vin vcm vtn foot lp fblp rng run lowpass

* estimated wiring of the two bias nets across the channel
* vtn runs along the lowpass's 12 tails; 500 ff was sized when the tails were 400 um long and vtn extracted at
* 1.3 pf in the drawn core, so it overstates the 25 um tails' wiring
xwvbp vbp vss cparasitic c=40f
xwvtn vtn vss cparasitic c=500f
.ends guavox_open
