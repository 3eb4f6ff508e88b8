leak: start-up current into the running reference
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1

.control
set num_threads=1

* the fixture's nodeset starts the solver near the running point; a point that fell back
* to the zero-current state carries far less than half of 20 na scaled by absolute temperature
save @n.xdut.xref.xn4.nsg13_lv_nmos[ids] @n.xdut.xref.xsk.nsg13_lv_nmos[ids] @n.xdut.xref.xsu1.nsg13_lv_pmos[ids] v(xdut.xref.kick) v(tcorner)
op
let temp_read = v(tcorner)
let running_current = @n.xdut.xref.xn4.nsg13_lv_nmos[ids]
let current_floor = 10n * (temp_read + 273.15) / 300.15
let pullup_na = abs(@n.xdut.xref.xsu1.nsg13_lv_pmos[ids]) / 1n
let kick_mv = v(xdut.xref.kick) / 1m
echo "pull-up $&pullup_na na, kick $&kick_mv mv, reference $&running_current a"
if running_current < current_floor
  echo "Error: no running point, the reference carries $&running_current A"
else
  let leak_na = abs(@n.xdut.xref.xsk.nsg13_lv_nmos[ids]) / 1n
  echo "leak_na = $&leak_na"
end
.endc
.end
