codes: peak gain at codes 8 and 63, q3 at the codes of the bank's lowest and highest 1 khz range centres
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1

.control
* corner as the deck was started
op
let temp_read = v(tcorner)
set temp_corner = "$&temp_read"
let vdd_read = v(vdd)
set vdd_corner = "$&vdd_read"

* codes for 772.9 and 1386.3 hz at 27 c and 1.2 v, by the trim's own search
option temp=27
alter vdd dc=1.2
alter @vdd[pwl] = [ 0 1.2 1 1.2 ]
set vdd_now = 1.2
set target = 772.9
.include $ROOT/benches/seek.ctl
set code_low = $found
set target = 1386.3
.include $ROOT/benches/seek.ctl
set code_high = $found

* back to the corner, each code held in turn
option temp=$temp_corner
alter vdd dc=$vdd_corner
alter @vdd[pwl] = [ 0 $vdd_corner 1 $vdd_corner ]
set level = $vdd_corner
echo "runs = 4" > codes.txt
set index = 0
foreach apply 8 63 $code_low $code_high
  .include $ROOT/benches/setcode.ctl
  ac dec 100 50 10k
  write codes_{$index}.raw v(bp) v(vin)
  echo "code_$index = $apply" >> codes.txt
  let next_index = $index + 1
  set index = "$&next_index"
end
.endc
.end
