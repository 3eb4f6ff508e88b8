sleep: channel current in power-down, and the wake-up at code 8
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1

.control
set num_threads=1

* corner as the deck was started, code 8 on the pins
op
let temp_read = v(tcorner)
set temp_corner = "$&temp_read"
let vdd_read = v(vdd)
set vdd_corner = "$&vdd_read"
set level = $vdd_corner
set apply = 8
.include $ROOT/benches/setcode.ctl

* pd high from 0.5 to 3 ms through its 1 kohm with 10 ns edges
let high = $vdd_corner
alter @vpd[pwl] = [ 0 0 0.5m 0 0.50001m $&high 3m $&high 3.00001m 0 1 0 ]

* trtol 1 in place of 7, since at ss and -20 c the sleeping channel's nodes move on femtoamperes
* and the run stopped on a timestep too small 1.5 ms into power-down
option trtol=1

* 2 ms of sleep before the 0.4 ms average, and 2 ms after the wake for the bias to settle
save i(vdd) v(pd) v(xdut.run) v(xdut.vtn) v(xdut.foot) v(bp)
tran 2u 5m 0 5u
let end_time = vecmax(time)
if end_time < 0.999 * 5m
  echo "Error: the transient ended at $&end_time s"
end
write sleep.raw i(vdd) v(pd) v(xdut.run) v(xdut.vtn) v(xdut.foot) v(bp)
echo "pd_rise = 0.5e-3" > sleep.txt
echo "pd_fall = 3e-3" >> sleep.txt
echo "sleep_from = 2.5e-3" >> sleep.txt
echo "sleep_to = 2.9e-3" >> sleep.txt
echo "temp = $temp_corner" >> sleep.txt
echo "vdd = $vdd_corner" >> sleep.txt
.endc
.end
