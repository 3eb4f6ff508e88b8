thd: distortion for 15 mv rms at the centre
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1 sin(0 21.21m 1k)

.control
.include $ROOT/benches/trim.ctl

.include $ROOT/benches/thd.ctl
.endc
.end
