codes4k: peak gain and q3 in the 4 khz range at the codes of the bank's lowest and highest centres there
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1

.control
* corner as the deck was started
op
let temp_read = v(tcorner)
set temp_corner = "$&temp_read"
let vdd_read = v(vdd)
set vdd_corner = "$&vdd_read"

* codes for 1856.6 and 5973.3 hz, found at 27 c and 1.2 v and held at the corner
set mode_rng = 1
set bank_low = 1856.6
set bank_high = 5973.3
.include $ROOT/benches/bank_codes.ctl
echo "runs = 2" > codes4k.txt
set index = 0
foreach apply $code_low $code_high
  .include $ROOT/benches/setcode.ctl
  ac dec 100 100 40k
  write codes4k_{$index}.raw v(bp) v(vin)
  echo "code_$index = $apply" >> codes4k.txt
  let next_index = $index + 1
  set index = "$&next_index"
end
.endc
.end
