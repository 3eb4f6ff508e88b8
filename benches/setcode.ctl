* drive the code pins with $apply at $level volts, in dc and in transient
foreach bit 0 1 2 3 4 5
  let bit_level = $level * (floor($apply / 2^$bit) - 2 * floor($apply / 2^($bit + 1)))
  alter vb$bit dc = $&bit_level
  alter @vb{$bit}[pwl] = [ 0 $&bit_level 1 $&bit_level ]
end

* mode pins at the same level, from $mode_rng and $mode_q where a deck sets them
set rng_on = 0
if $?mode_rng
  set rng_on = $mode_rng
end
set q_on = 0
if $?mode_q
  set q_on = $mode_q
end
let rng_level = $level * $rng_on
let q_level = $level * $q_on
alter vrng dc = $&rng_level
alter @vrng[pwl] = [ 0 $&rng_level 1 $&rng_level ]
alter vq dc = $&q_level
alter @vq[pwl] = [ 0 $&q_level 1 $&q_level ]
