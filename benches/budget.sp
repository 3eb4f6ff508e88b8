budget: drift budget of the centre on the held code, and inversion levels at codes 32 and the top bank code
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1

* node-capacitance and gm probes, as in the model bench: each couples a source to its node through a
* capacitor that idles at 1e-18 f and is raised to 1 uf for its readings, where a source at 0 holds the node
vprobebp probebp 0 dc 0 ac 0
cprobebp probebp bp 1e-18
vprobex probex 0 dc 0 ac 0
cprobex probex xdut.xbp.x 1e-18

* probed devices, read by measure.budget; a group sums |ids| and gm over every device whose schematic
* name matches one of its patterns, with or without a finger number (xdut.xdac.xd covers xd_1 to xd_26),
* and finds the extracted core's devices by their nets; the post prints gm ut / i of the groups marked yes
*@ group        inversion  patterns
*@ iref         no         xdut.xref.xn3
*@ dac          no         xdut.xdac.xs[0-5]
*@ tail_g3      no         xdut.xbp.xg3.xt
*@ pair_g2      yes        xdut.xbp.xg2.xm1
*@ diode_g2     yes        xdut.xbp.xg2.xd1
*@ tail_g2      yes        xdut.xbp.xg2.xt
*@ pair_g1      yes        xdut.xbp.xg1.xm1
*@ diode_g1     yes        xdut.xbp.xg1.xd1
*@ tail_g1      yes        xdut.xbp.xg1.xt
*@ tail_bias    yes        xdut.xdac.xd
*@ ref_p1       yes        xdut.xref.xp1
*@ ref_p2       yes        xdut.xref.xp2

.control
shell PYTHONPATH=$ROOT python3 -m measure.budget run.sp $ROOT/benches/budget.sp probes.ctl
.include $ROOT/benches/trim.ctl

* top bank code, found where the trim is found
option temp=27
alter vdd dc=1.2
alter @vdd[pwl] = [ 0 1.2 1 1.2 ]
set vdd_now = 1.2
set target = 1386.3
.include $ROOT/benches/seek.ctl
set code_top = $found
echo "code = $code" > budget.txt
echo "code_top = $code_top" >> budget.txt
echo "temp_corner = $temp_corner" >> budget.txt

* supply ends at 27 c and temperature ends at 1.2 v; the budget takes no figure at the trim point
set point = 0
foreach temperature 27 -20 70
  foreach supply 1.2 1.08 1.32
    let at_room = abs($temperature - 27) lt 0.5
    let at_nominal = abs($supply - 1.2) lt 1e-6
    let end_point = at_room + at_nominal
    if end_point = 1
      option temp=$temperature
      alter vdd dc=$supply
      alter @vdd[pwl] = [ 0 $supply 1 $supply ]
      set level = $supply
      set apply = $code
      .include $ROOT/benches/setcode.ctl
      echo "temp_$point = $temperature" >> budget.txt
      echo "vdd_$point = $supply" >> budget.txt

      * fitted centre on the drift bench's own sweep, with the currents of its operating point
      ac dec 40 100 10k
      write budget_{$point}.raw v(bp) v(vin)
      set label = $point
      source probes.ctl
      let phase = ph(v(bp)/v(vin))
      let zero_coarse = -1
      meas ac zero_coarse when phase=0
      if zero_coarse < 0
        echo "Error: no phase crossing of the bandpass between 100 hz and 10 khz at point $point"
      end

      * phase zero on a fine sweep
      let sweep_low = 0.96 * zero_coarse
      let sweep_high = 1.04 * zero_coarse
      set sweep_low = "$&sweep_low"
      set sweep_high = "$&sweep_high"
      ac lin 161 $sweep_low $sweep_high
      let phase = ph(v(bp)/v(vin))
      let zero_fine = -1
      meas ac zero_fine when phase=0
      if zero_fine < 0
        echo "Error: no phase crossing of the bandpass between $sweep_low and $sweep_high hz"
      end
      set centre = "$&zero_fine"
      echo "zero_hz_$point = $centre" >> budget.txt

      * bp driven with vin, so that g1 sees no input, and x held: c1 at bp, and g2 into the x probe
      * g2 is read with vin moving, which reaches x only through g1's output on the held bp
      alter cprobebp = 1e-6
      alter cprobex = 1e-6
      alter @vprobebp[acmag] = 1
      ac lin 1 $centre $centre
      let admittance = -i(vprobebp) / v(bp)
      let c1 = imag(admittance) / (2 * pi * $centre)
      let g2 = -i(vprobex) / v(bp)
      let g2_real = real(g2)
      let g2_imag = imag(g2)
      echo "c1_$point = $&c1" >> budget.txt
      echo "g2_real_$point = $&g2_real" >> budget.txt
      echo "g2_imag_$point = $&g2_imag" >> budget.txt

      * x driven with vin quiet and bp held: c2 at x, lead resistor included, and g3 into the bp probe
      alter @vsig[acmag] = 0
      alter @vprobebp[acmag] = 0
      alter @vprobex[acmag] = 1
      ac lin 1 $centre $centre
      let admittance = -i(vprobex) / v(xdut.xbp.x)
      let c2 = imag(admittance) / (2 * pi * $centre)
      let g3 = i(vprobebp) / v(xdut.xbp.x)
      let g3_real = real(g3)
      let g3_imag = imag(g3)
      echo "c2_$point = $&c2" >> budget.txt
      echo "g3_real_$point = $&g3_real" >> budget.txt
      echo "g3_imag_$point = $&g3_imag" >> budget.txt

      * probes idle again
      alter cprobebp = 1e-18
      alter cprobex = 1e-18
      alter @vprobebp[acmag] = 0
      alter @vprobex[acmag] = 0
      alter @vsig[acmag] = 1
      destroy all
      let next_point = $point + 1
      set point = "$&next_point"
    end
  end
end
echo "points = $point" >> budget.txt

* inversion levels at the corner's own temperature and supply
option temp=$temp_corner
alter vdd dc=$vdd_corner
alter @vdd[pwl] = [ 0 $vdd_corner 1 $vdd_corner ]
set level = $vdd_corner
foreach apply 32 $code_top
  .include $ROOT/benches/setcode.ctl
  op
  set label = code$apply
  source probes.ctl
end
.endc
.end
