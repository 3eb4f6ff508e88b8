stability: phase margin of the bandpass and lowpass followers, loops opened at their fb pins
.include $ROOT/circuits/bp_core.sp
.include $ROOT/circuits/lowpass.sp
.include $ROOT/circuits/guavox.sp
.include $ROOT/benches/sources.sp
vsig sig cmdiv dc 0 ac 1

* the channel, each follower's fb pin fed from its output through an injection source
xdut vdd 0 vin vcm b0 b1 b2 b3 b4 b5 bp lp fbbp fblp rng q pd guavox_open
vinjbp bp fbbp dc 0 ac 0
vinjlp lp fblp dc 0 ac 0

* current step into vtn for the tail bias loop, dac6's drain device and its level shift
ibias 0 xdut.vtn dc 0 pwl(0 0 1 0)
.nodeset v(xdut.vbp)={vdd-0.28} v(xdut.xref.vbn)=0.27 v(xdut.xref.cascode)=0.52 v(xdut.vtn)=0.27

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

* channel input quiet
alter @vsig[acmag] = 0

* t = -v(output side) / v(fb side) across the injection source
* margin = 180 - |phase of t| at every unity crossing, the least one kept; unlike the
* phase, that curve has no jump at the wrap, so it interpolates cleanly
* fb is a gate, far above the 12 pf on the output side, so t read this way is close to the true loop gain

* g1 loop: its output also carries c1 and the gyrator g2-g3, which looks like an inductor
* from bp, so t = gm1 z(bp) is a resonance: |t| rises through 1 below the centre, peaks near
* the open-loop gain and falls through 1 above it, near +90 and -90 degrees; both crossings count
set loops = ( bp lp )
set injections = ( vinjbp vinjlp )
set pm_least = 1e9
set loop_failures = 0
foreach index 1 2
  set loop = $loops[$index]
  set injection = $injections[$index]
  alter @{$injection}[acmag] = 1
  ac dec 50 1 10meg
  alter @{$injection}[acmag] = 0
  let iref = @n.xdut.xref.xn3.nsg13_lv_nmos[ids]
  if iref lt 10e-9 or iref gt 40e-9
    echo "Error: reference off in the $loop loop"
    let failures = $loop_failures + 1
    set loop_failures = "$&failures"
  end
  let loop_gain = -v({$loop}) / v(fb{$loop})
  let loop_gain_db = db(loop_gain)
  let margin = 180 - abs(ph(loop_gain)) * 180 / pi

  * count the crossings first, since a measure that finds none stops the run
  let above = loop_gain_db gt 0
  let last = length(above) - 1
  let steps = abs(above[1,$&last] - above[0,$&last - 1])
  let crossings = mean(steps) * last
  set crossings = "$&crossings"
  let crossing = 1
  while crossing le $crossings
    set crossing = "$&crossing"
    meas ac f_cross when loop_gain_db=0 cross=$crossing
    meas ac pm_cross find margin when loop_gain_db=0 cross=$crossing
    set f_cross = "$&f_cross"
    set pm_cross = "$&pm_cross"
    echo $loop loop crossing $crossing at $f_cross hz with margin $pm_cross deg
    let pm_lower = $pm_cross lt $pm_least
    if pm_lower
      set pm_least = $pm_cross
    end
    let crossing = $crossing + 1
  end

  * no unity crossing leaves nothing to judge, so the figure is withheld
  if $crossings eq 0
    echo "Error: loop gain of the $loop loop never crosses unity"
    let failures = $loop_failures + 1
    set loop_failures = "$&failures"
  end
end

if $loop_failures eq 0
  let pm_deg = $pm_least
  print pm_deg
end

* tail bias loop: overshoot of vtn after a 0.2 na step at the trimmed code and at code 63
* a second-order loop with 60 degrees of margin overshoots by about 9%
set overshoot_worst = -1
foreach apply $code 63
  set level = $vdd_corner
  .include $ROOT/benches/setcode.ctl
  alter @ibias[pwl] = [ 0 0 0.5e-3 0 0.5001e-3 0.2e-9 ]
  tran 2u 1.5e-3 0 2u
  let end_time = vecmax(time)
  if end_time < 0.999 * 1.5e-3
    echo "Error: the bias step at code $apply ended at $&end_time s"
    set overshoot_worst = -1
    break
  end
  let vtn_rest = v(xdut.vtn)[0]
  let step = v(xdut.vtn) - vtn_rest
  let settled = step[length(step) - 1]
  let rise = vecmax(step)
  if settled le 0
    echo "Error: no vtn step at code $apply"
    set overshoot_worst = -1
    break
  end
  let overshoot = 100 * (rise - settled) / settled
  echo "tail bias step at code $apply: $&settled V, overshoot $&overshoot %"
  let worse = overshoot gt $overshoot_worst
  if worse
    set overshoot_worst = "$&overshoot"
  end
  destroy all
end
alter @ibias[pwl] = [ 0 0 1 0 ]
if $overshoot_worst ge 0
  let bias_overshoot_pct = $overshoot_worst
  print bias_overshoot_pct
end
.endc
.end
