drift4k: centre frequency over temperature and supply in the 4 khz range, on the code held for 4 khz
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1

.control
set mode_rng = 1
set trim_target = 4000
.include $ROOT/benches/trim.ctl

set sweep_top = 40k
.include $ROOT/benches/points.ctl
.endc
.end
