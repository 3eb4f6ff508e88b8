dr: distortion-limited dynamic range
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1 sin(0 21.21m 1k)

* lone rppd segment for the noise check
xrcheck rcheck 0 0 rppd w=0.5u l=614u
icheck 0 rcheck dc 1n ac 1

.control
.include $ROOT/benches/trim.ctl

.include $ROOT/benches/dr.ctl
.endc
.end
