modes: the range ratio and the wide mode on the 1 khz code, trimmed at 27 c and 1.2 v and held at the corner
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1

.control
.include $ROOT/benches/trim.ctl
echo "code = $code" > modes.txt

* the 1 khz code in both ranges
ac dec 100 100 40k
write modes_range0.raw v(bp) v(vin)
set mode_rng = 1
.include $ROOT/benches/setcode.ctl
ac dec 100 100 40k
write modes_range1.raw v(bp) v(vin)

* the 1 khz code in the wide mode
set mode_rng = 0
set mode_q = 1
.include $ROOT/benches/setcode.ctl
ac dec 100 100 40k
write modes_wide.raw v(bp) v(vin)
set mode_q = 0

.endc
.end
