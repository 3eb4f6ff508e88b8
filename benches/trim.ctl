* corner as the deck was started
op
let temp_read = v(tcorner)
set temp_corner = "$&temp_read"
let vdd_read = v(vdd)
set vdd_corner = "$&vdd_read"

* code for 1 khz, or for $trim_target where a deck sets it, at 27 c and 1.2 v
option temp=27
alter vdd dc=1.2
alter @vdd[pwl] = [ 0 1.2 1 1.2 ]
set vdd_now = 1.2
set target = 1000
if $?trim_target
  set target = $trim_target
end
.include $ROOT/benches/seek.ctl
set code = $found

* back to the corner, holding the code
option temp=$temp_corner
alter vdd dc=$vdd_corner
alter @vdd[pwl] = [ 0 $vdd_corner 1 $vdd_corner ]
set level = $vdd_corner
set apply = $code
.include $ROOT/benches/setcode.ctl
echo "code = $code"
