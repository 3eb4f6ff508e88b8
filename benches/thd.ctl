* 15 mv rms at the centre of the held code, for measure.post thd
* centre at the corner
.include $ROOT/benches/centre.ctl

* 8 cycles to settle, 4 to measure
let period = 1 / $centre
let stop = 12 * period
let step = period / 200
set stop = "$&stop"
set step = "$&step"
alter @vsig[sin] = [ 0 21.21m $centre ]
save v(bp)
tran $step $stop 0 $step
write thd.raw v(bp)
echo "f0 = $centre" > thd.txt
echo "cycles = 4" >> thd.txt
