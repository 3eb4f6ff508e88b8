rc noise and a ladder of distorted tones, for the dynamic-range measure
.param f0=@F0@
vnoise in 0 dc 0 ac 1
r1 in out @R@
c1 out 0 @C@

* input tone, and at bp the same tone times a gain that compresses, plus its second harmonic
vtone vin 0 sin(0 1 {f0})
vfund a 0 sin(0 1 {f0})
vsecond bp a sin(0 0 {2*f0})

.control
set num_threads=1
noise v(out) vnoise dec 50 10 100k
setplot noise1
write noise.raw onoise_spectrum

echo "f0 = @F0@" > dr.txt
echo "cycles = 4" >> dr.txt
echo "rppd_noise_ratio = @RPPD@" >> dr.txt
echo "small_signal_gain = @GAIN@" >> dr.txt
let second_freq = 2 * @F0@
set second_freq = "$&second_freq"
set index = 0
foreach level @LEVELS@
  * gain / sqrt(1 + (level / corner)^2), 2% second harmonic at exactly @LEVEL2PCT@
  let source = $level * sqrt(2) * 1e-3
  let tone = source * @GAIN@ / sqrt(1 + ($level / @CORNER@)^2)
  let second = tone * 0.02 * ($level / @LEVEL2PCT@)^2
  alter @vtone[sin] = [ 0 $&source @F0@ ]
  alter @vfund[sin] = [ 0 $&tone @F0@ ]
  alter @vsecond[sin] = [ 0 $&second $second_freq ]
  tran 2u 6m 0 2u
  write dr_{$index}.raw v(bp) v(vin)
  echo "level_$index = $level" >> dr.txt
  let next_index = $index + 1
  set index = "$&next_index"
end
echo "levels = $index" >> dr.txt
.endc
.end
