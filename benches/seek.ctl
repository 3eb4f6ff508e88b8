* code whose centre lies nearest $target hz in log frequency, at the present temperature and supply, into $found
* binary search for the highest code with the centre at or below the target
set found = 0
set level = $vdd_now
foreach step 32 16 8 4 2 1
  let trial_value = $found + $step
  set trial = "$&trial_value"
  set apply = $trial
  .include $ROOT/benches/setcode.ctl
  .include $ROOT/benches/centre.ctl
  if $centre > 0
    if $centre <= $target
      set found = $trial
    end
  end
end

* take the neighbour above if it lands closer
if $found < 63
  set apply = $found
  .include $ROOT/benches/setcode.ctl
  .include $ROOT/benches/centre.ctl
  set f_below = $centre
  let above_value = $found + 1
  set apply = "$&above_value"
  .include $ROOT/benches/setcode.ctl
  .include $ROOT/benches/centre.ctl
  let product = $centre * $f_below
  let square = $target * $target
  if $f_below > 0
    if product < square
      set found = $apply
    end
  end
end
if $found = 0
  set found = 1
end
