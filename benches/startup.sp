startup: reference settling after three starts
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1

* clamps for the zero-current start
* an operating point with vbp at vdd and vbn at vss does not converge here, so the supply comes up
* with both clamped by switches, and they open at 0.5 ms; open, they pass under 0.1 pa
vhold hold 0 dc 0 pwl(0 0 1 0)
sclampp vdd xdut.vbp hold 0 clamp_switch
sclampn xdut.xref.vbn 0 hold 0 clamp_switch
.model clamp_switch sw vt=0.5 vh=0.1 ron=100 roff=1e13

* the starts solve their first point at zero supply; keep the fixture's nodeset out of it
.ic v(xdut.vbp)=0 v(xdut.xref.vbn)=0 v(xdut.xref.cascode)=0 v(xdut.vtn)=0

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

* running current
* the fixture's nodeset starts the solver near the running point, and the current has to pass
* half of 20 na scaled by absolute temperature, far above the few pa of the zero-current state
save @n.xdut.xref.xn4.nsg13_lv_nmos[ids]
op
let running_current = @n.xdut.xref.xn4.nsg13_lv_nmos[ids]
let current_floor = 10n * ($temp_corner + 273.15) / 300.15
set irun = "$&running_current"
set ifloor = "$&current_floor"
set valid = 1
set running = 1
if running_current < current_floor
  echo "no running point: the reference carries $irun A, so no start can reach it"
  set running = 0
end

* 1: supply ramp of 1 us, 2: ramp of 10 ms, 3: held off while the supply comes up, released at 0.5 ms
* every run starts from the operating point at zero supply, and is timed from the moment the supply is up
* no uic, so that vddnext and vref, fixed sources of the fixture, start settled instead of stepping
* the first point at zero supply fails gmin and source stepping and ends in the transient
* operating point anyway, so go there directly
optran 0 0 0 100n 10u 0

* trtol 1 in place of 7: with the default, a start at ss, -20 c and 1.32 v took 10 us steps while the
* tails came up and then stopped on a timestep too small at cmdiv, the reference already running
option trtol=1

set worst = 0
foreach start 1 2 3
  if $start = 1
    set rise = 1e-6
    set ready = 1e-6
    set step = 10e-6
  end
  if $start = 2
    set rise = 10e-3
    set ready = 10e-3
    set step = 20e-6
  end
  if $start = 3
    set rise = 10e-6
    set ready = 0.5e-3
    set step = 10e-6
  end
  let stop_time = $ready + 2e-3
  set stop = "$&stop_time"

  if $start = 3
    alter @vhold[pwl] = [ 0 1 0.5e-3 1 0.50001e-3 0 1 0 ]
  else
    alter @vhold[pwl] = [ 0 0 1 0 ]
  end
  set start_code = $code
  let load_value = $rise + 1e-6
  set load_time = "$&load_value"
  .include $ROOT/benches/powerup.ctl

  save @n.xdut.xref.xn4.nsg13_lv_nmos[ids]
  tran 1u $stop 0 $step

  let end_time = vecmax(time)
  if end_time < 0.999 * $stop
    echo "Error: start $start ended at $&end_time s"
    set valid = 0
  end

  * last sample outside 1% once the supply is up; never inside at the end counts as the whole window
  let reference = @n.xdut.xref.xn4.nsg13_lv_nmos[ids]
  let error = abs(reference / $irun - 1)
  let outside = (error gt 0.01) * (time ge $ready)
  let last_outside = vecmax(outside * time)
  let final_error = vecmax(error * (time ge vecmax(time)))
  let settle = 0
  if vecmax(outside) > 0
    let settle = vecmin(time + (time le last_outside)) - $ready
  end
  if final_error > 0.01
    let settle = $stop - $ready
  end
  if $running = 0
    let settle = $stop - $ready
  end

  * the held run must start far below the running current; xn4 alone leaks 0.2 na at ff and 70 c
  if $start = 3
    let held_current = vecmax(abs(reference) * (time ge 0.4e-3) * (time le $ready))
    if held_current > 0.05 * $ifloor
      echo "Error: the held reference carries $&held_current A before its release"
      set valid = 0
    end
  end

  let settle_us = settle / 1u
  set settle_$start = "$&settle_us"
  if settle_us > $worst
    set worst = "$&settle_us"
  end
end

if $valid = 1
  echo "ramp_1us_settle_us = $settle_1"
  echo "ramp_10ms_settle_us = $settle_2"
  echo "zero_start_settle_us = $settle_3"
  echo "settle_us = $worst"
end
.endc
.end
