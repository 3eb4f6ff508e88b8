* codes for the bank's 772.9 and 1386.3 hz, or $bank_low and $bank_high where a deck sets them, into
* $code_low and $code_high, found at 27 c and 1.2 v by the trim's own search, then back to the corner
* to be held there as trimmed
* needs $temp_corner and $vdd_corner
option temp=27
alter vdd dc=1.2
alter @vdd[pwl] = [ 0 1.2 1 1.2 ]
set vdd_now = 1.2
set target = 772.9
if $?bank_low
  set target = $bank_low
end
.include $ROOT/benches/seek.ctl
set code_low = $found
set target = 1386.3
if $?bank_high
  set target = $bank_high
end
.include $ROOT/benches/seek.ctl
set code_high = $found

option temp=$temp_corner
alter vdd dc=$vdd_corner
alter @vdd[pwl] = [ 0 $vdd_corner 1 $vdd_corner ]
set level = $vdd_corner
