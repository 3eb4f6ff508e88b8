* code whose centre lies nearest $target hz in log frequency, at the present temperature and supply, into $found
* a code whose centre cannot be measured stops the run: read as -1, it would count as below the
* target, and the search could end on it
set found = 0
set level = $vdd_now
foreach step 32 16 8 4 2 1
  let trial_value = $found + $step
  set trial = "$&trial_value"
  set apply = $trial
  .include $ROOT/benches/setcode.ctl
  .include $ROOT/benches/centre.ctl
  if $centre <= 0
    echo "Error: no centre at code $trial, so the code search stops"
    quit 1
  end
  if $centre <= $target
    set found = $trial
  end
end

* every code above the target leaves the lowest
if $found = 0
  set found = 1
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
  if $f_below <= 0 or $centre <= 0
    echo "Error: no centre at code $found or the code above it, so the code search stops"
    quit 1
  end
  let product = $centre * $f_below
  let square = $target * $target
  if product < square
    set found = $apply
  end
end
