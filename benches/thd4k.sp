thd4k: distortion for 15 mv rms at the centre in the 4 khz range
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1 sin(0 21.21m 1k)

.control
set mode_rng = 1
set trim_target = 4000
.include $ROOT/benches/trim.ctl
.include $ROOT/benches/thd.ctl
.endc
.end
