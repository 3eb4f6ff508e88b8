* 2% thd level over the output noise at the held code, for measure.post dr
* centre at the corner
.include $ROOT/benches/centre.ctl
* 6 cycles to settle and 4 to measure, the record starting a cycle early
let period = 1 / $centre
let settle = 5 * period
let stop = 10 * period
let step = period / 100
set settle = "$&settle"
set stop = "$&stop"
set step = "$&step"

* small-signal gain at the tone, the reference for the compression point
ac lin 1 $centre $centre
let small_gain = abs(v(bp) / v(vin))

* fixed ladder of input levels in mv rms, each transient written for measure.post, which finds the 2% thd level
set levels = ( 50 71 100 141 200 283 400 )
echo "f0 = $centre" > dr.txt
echo "cycles = 4" >> dr.txt
echo "small_signal_gain = $&small_gain" >> dr.txt
set index = 0
save v(bp) v(vin)
foreach level $levels
  let peak = $level * 1.4142e-3
  set peak = "$&peak"
  alter @vsig[sin] = [ 0 $peak $centre ]
  tran $step $stop $settle $step
  write dr_{$index}.raw v(bp) v(vin)
  echo "level_$index = $level" >> dr.txt
  let next_index = $index + 1
  set index = "$&next_index"
end
echo "levels = $index" >> dr.txt

* output noise, with every vector saved again
delete all
noise v(bp) vsig dec 20 50 40k
setplot previous
write noise.raw onoise_spectrum

* rppd noise present: a lone segment against 4kTR, judged by measure.post
op
let resistance = v(rcheck) / 1n
set resistance = "$&resistance"
noise v(rcheck) icheck dec 5 100 20k
setplot previous
let expected = sqrt(4 * 1.380649e-23 * ($temp_corner + 273.15) * $resistance)
let ratio = mean(onoise_spectrum) / expected
echo "rppd_noise_ratio = $&ratio" >> dr.txt
