dr4k: distortion-limited dynamic range in the 4 khz range
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1 sin(0 21.21m 1k)

* lone rppd segment for the noise check
xrcheck rcheck 0 0 rppd w=0.5u l=614u
icheck 0 rcheck dc 1n ac 1

.control
set mode_rng = 1
set trim_target = 4000
.include $ROOT/benches/trim.ctl

.include $ROOT/benches/dr.ctl
.endc
.end
