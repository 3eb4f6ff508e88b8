* channel under test with its sources and loads

.include $ROOT/circuits/bp_core.sp
.include $ROOT/circuits/lowpass.sp
.include $ROOT/circuits/guavox.sp
.include $ROOT/benches/sources.sp

* the channel's own follower ties, made here (see guavox_open)
xdut vdd 0 vin vcm b0 b1 b2 b3 b4 b5 bp lp bp lp rng q pd guavox_open

* start the operating-point search near the running reference, not its zero-current state
.nodeset v(xdut.vbp)={vdd-0.28} v(xdut.xref.vbn)=0.27 v(xdut.xref.cascode)=0.52 v(xdut.vtn)=0.27
