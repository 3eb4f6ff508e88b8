ac: centre frequency, q3 and peak gain at the trimmed code
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1

.control
.include $ROOT/benches/trim.ctl
ac dec 100 100 10k
write ac.raw v(bp) v(lp) v(vin)
.endc
.end
