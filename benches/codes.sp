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

.include $ROOT/benches/bank_codes.ctl

* each code held at the corner in turn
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
