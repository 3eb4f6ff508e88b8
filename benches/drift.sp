drift: centre frequency over temperature and supply on the held code
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1

.control
.include $ROOT/benches/trim.ctl

set sweep_top = 10k
.include $ROOT/benches/points.ctl
.endc
.end
