op: saturation margins over vcm, input and supply, and open-loop gain of each transconductor in place
.include $ROOT/circuits/bp_core.sp
.include $ROOT/circuits/lowpass.sp
.include $ROOT/circuits/guavox.sp
.include $ROOT/benches/sources.sp
vsig sig cmdiv dc 0 ac 1

* channel with its follower loops closed at fb through an inductor and a capacitor that the gain
* step alters: 1 uh and 1 af close them for the trim and the operating points, and 1e15 h with 1 f
* open them above a few nanohertz while the dc point stays the channel's own
xdut vdd 0 vin vcm b0 b1 b2 b3 b4 b5 bp lp fbbp fblp rng q pd guavox_open
lfbbp bp fbbp 1u
cfbbp fbbp 0 1e-18
lfblp lp fblp 1u
cfblp fblp 0 1e-18

* gyrator node x, held still or driven at ac through 1 f for the gains of g1 and g3
cx xdut.xbp.x xac 1e-18
vxac xac 0 dc 0 ac 0

.nodeset v(xdut.vbp)={vdd-0.28} v(xdut.xref.vbn)=0.27 v(xdut.xref.cascode)=0.52 v(xdut.vtn)=0.27

* g1's own gain on a separately biased copy, since in place its output shares bp with g3's;
* the copy's bias comes from the channel's code pins
xgref vdd 0 gvbp 0 bmref
xgdac vdd 0 gvbp b0 b1 b2 b3 b4 b5 0 gvtn gfoot grun dac6
xwgvbp gvbp 0 cparasitic c=40f
xwgvtn gvtn 0 cparasitic c=80f
.nodeset v(gvbp)={vdd-0.28} v(xgref.vbn)=0.27 v(xgref.cascode)=0.52 v(gvtn)=0.27

* the inductor holds the output at its dc point and opens the loop above a few nanohertz
vg5 gin5 vcm dc 0 ac 0
xg5 vdd 0 gin5 gfb5 gout5 gvtn gfoot vdd ota_g1
lfb5 gout5 gfb5 1e15
cfb5 gfb5 0 1
xc5_1 gout5 0 cap_cmim w=25.8u l=25.8u
xc5_2 gout5 0 cap_cmim w=25.8u l=25.8u
xc5_3 gout5 0 cap_cmim w=25.8u l=25.8u
xc5_4 gout5 0 cap_cmim w=25.8u l=25.8u
xc5_5 gout5 0 cap_cmim w=25.8u l=25.8u
xc5_6 gout5 0 cap_cmim w=25.8u l=25.8u
xc5_7 gout5 0 cap_cmim w=25.8u l=25.8u
xc5_8 gout5 0 cap_cmim w=25.8u l=25.8u
xc5_9 gout5 0 cap_cmim w=25.8u l=25.8u
xc5_10 gout5 0 cap_cmim w=25.8u l=25.8u
xc5_11 gout5 0 cap_cmim w=25.8u l=25.8u
xc5_12 gout5 0 cap_cmim w=25.8u l=25.8u

* headroom needs, read by measure.headroom; every mos device of the channel's cells must match a row
* a row names a device of its cell, all fingers at once (xm1 covers xm1_1 to xm1_13), or a device
* inside one of the cell's instances (xg1.xm2), which then takes precedence over the device's own cell
* need is the least drain-source voltage in ut, or vdss: the device's own saturation voltage read
* from the model at the operating point, plus 1 ut and never under 4 ut
* diodes and the output-side inputs of the followers keep a flat 5 ut, since their vds is their vgs
* "while bN" counts a dac unit only while its bit is on
* "stack" takes the fingers of a row under one instance as one series chain with a common gate,
* judged across its two end nets, as a diode built of segments is one diode
*
*@ cell     device    need      reason
*@ bmref    xp1       5         diode
*@ bmref    xp2       vdss      mirror
*@ bmref    xn3       5         diode
*@ bmref    xn4       vdss      mirror
*@ bmref    xnd       5         diode
*@ bmref    xnc       vdss      cascode
*@ bmref    xsu1      exempt    start-up pull-up, in triode once the reference runs
*@ bmref    xsd       exempt    start-up pull-down, in triode once the reference runs
*@ bmref    xsk       exempt    start-up injector, off once the reference runs
*@ bmref    xipd      exempt    power-down inverter, logic
*@ bmref    xinpd     exempt    power-down inverter, logic
*@ bmref    xpu       exempt    power-down pull-up on vbp, off while running
*@ bmref    xskd      exempt    power-down pull-down on kick, off while running
*@ dac6     xu0       vdss while b0 unit copy
*@ dac6     xu1       vdss while b1 unit copy
*@ dac6     xu2       vdss while b2 unit copy
*@ dac6     xu3       vdss while b3 unit copy
*@ dac6     xu4       vdss while b4 unit copy
*@ dac6     xu5       vdss while b5 unit copy
*@ dac6     xd        vdss      tail bias, drain lifted by xsh
*@ dac6     xb        exempt    level-shift sink at vtn, a diode that carries 1/28 of the dac current
*@ dac6     xsh       5         level shift, diode from the lifted drain to vtn
*@ dac6     xs0       exempt    bit switch, in triode when on
*@ dac6     xs1       exempt    bit switch, in triode when on
*@ dac6     xs2       exempt    bit switch, in triode when on
*@ dac6     xs3       exempt    bit switch, in triode when on
*@ dac6     xs4       exempt    bit switch, in triode when on
*@ dac6     xs5       exempt    bit switch, in triode when on
*@ dac6     xip0      exempt    bit inverter, logic
*@ dac6     xin0      exempt    bit inverter, logic
*@ dac6     xip1      exempt    bit inverter, logic
*@ dac6     xin1      exempt    bit inverter, logic
*@ dac6     xip2      exempt    bit inverter, logic
*@ dac6     xin2      exempt    bit inverter, logic
*@ dac6     xip3      exempt    bit inverter, logic
*@ dac6     xin3      exempt    bit inverter, logic
*@ dac6     xip4      exempt    bit inverter, logic
*@ dac6     xin4      exempt    bit inverter, logic
*@ dac6     xip5      exempt    bit inverter, logic
*@ dac6     xin5      exempt    bit inverter, logic
*@ dac6     xipd      exempt    power-down inverter, logic
*@ dac6     xinpd     exempt    power-down inverter, logic
*@ dac6     xf        exempt    foot switch, in triode when on
*@ dac6     xvo       exempt    power-down pull-down on vtn, off while running
*@ dac6     xwu       exempt    wake-up timer's unit copy, in triode once the timer has run
*@ dac6     xwr       exempt    wake-up timer reset, off while running
*@ dac6     xwp       exempt    wake-up inverter, logic
*@ dac6     xwn       exempt    wake-up inverter, logic
*@ dac6     xrp       exempt    wake-up inverter, logic
*@ dac6     xrn       exempt    wake-up inverter, logic
*@ ota      xl1       5         load diode
*@ ota      xl2       5         load diode
*@ ota      xp1       vdss      output copy
*@ ota      xp2       vdss      copy to the flip mirror
*@ ota      xfd1      5         flip mirror diode, upper
*@ ota      xfd2      5         flip mirror diode, lower
*@ ota      xfc       vdss      flip mirror cascode
*@ ota      xfm       vdss      flip mirror copy
*@ ota      xm1       4         input pair
*@ ota      xm2       4         input pair
*@ ota      xd1       5         degeneration diode
*@ ota      xd2       5         degeneration diode
*@ ota      xt        vdss      tail
*@ ota_g1   xl1       5         load diode
*@ ota_g1   xl2       5         load diode
*@ ota_g1   xp1       vdss      output copy
*@ ota_g1   xp2       vdss      copy to the flip mirror
*@ ota_g1   xfd1      5         flip mirror diode, upper
*@ ota_g1   xfd2      5         flip mirror diode, lower
*@ ota_g1   xfc       vdss      flip mirror cascode
*@ ota_g1   xfm       vdss      flip mirror copy
*@ ota_g1   xm1       4         input pair
*@ ota_g1   xm2       4         input pair
*@ ota_g1   xd1       5         degeneration diode
*@ ota_g1   xd2       5         degeneration diode
*@ ota_g1   xt        vdss      tail
*@ ota_g1   xtw       exempt    wide-mode tail, its source lifted to vdd while q is low
*@ bp_core  xg1.xm2   5         follower input on the output side
*@ bp_core  xlr       exempt    lead resistor, at vds = 0 by design
*@ bp_core  xlb       5 stack   lead bias diode, four segments in series with one gate
*@ bp_core  xlsa      vdss      lead bias sink, upper segment
*@ bp_core  xlsb      exempt    lead bias sink, lower segment, in triode under the upper one
*@ bp_core  xlna      vdss      lead return copy, upper segment
*@ bp_core  xlnb      exempt    lead return copy, lower segment, in triode under the upper one
*@ bp_core  xlp       5         lead return diode
*@ bp_core  xlc       vdss      lead return to x
*@ bp_core  xlsc_1    vdss      lead bias sink of the 4 khz range, upper segment
*@ bp_core  xlsc      exempt    lead bias sink of the 4 khz range, lower segments in triode
*@ bp_core  xlnc_1    vdss      lead return copy of the 4 khz range, upper segment
*@ bp_core  xlnc      exempt    lead return copy of the 4 khz range, lower segments in triode
*@ bp_core  xlm       exempt    lead bias range switch, in triode when on
*@ bp_core  xlu       exempt    lead bias range switch, off in the 1 khz range
*@ bp_core  xwn       exempt    wide-mode switch, off while q is low
*@ bp_core  xwp       exempt    wide-mode switch, in triode while q is low
*@ bp_core  xr1       exempt    range switch, off in the 1 khz range
*@ bp_core  xm1a      exempt    range switch, in triode in the 1 khz range
*@ bp_core  xm1b      exempt    range switch, in triode in the 1 khz range
*@ bp_core  xm1c      exempt    range switch, off in the 1 khz range
*@ bp_core  xr2       exempt    range switch, off in the 1 khz range
*@ bp_core  xm2a      exempt    range switch, in triode in the 1 khz range
*@ bp_core  xm2b      exempt    range switch, in triode in the 1 khz range
*@ bp_core  xm2c      exempt    range switch, off in the 1 khz range
*@ bp_core  xirp      exempt    range inverter, logic
*@ bp_core  xirn      exempt    range inverter, logic
*@ bp_core  xkb       exempt    clamp to vcm, off while running
*@ bp_core  xkx       exempt    clamp to vcm, off while running
*@ bp_core  xkc       exempt    clamp to vcm, off while running
*@ lowpass  xg.xm2    5         follower input on the output side
*@ lowpass  xr3       exempt    range switch, off in the 1 khz range
*@ lowpass  xm3a      exempt    range switch, in triode in the 1 khz range
*@ lowpass  xm3b      exempt    range switch, in triode in the 1 khz range
*@ lowpass  xm3c      exempt    range switch, off in the 1 khz range
*@ lowpass  xirp      exempt    range inverter, logic
*@ lowpass  xirn      exempt    range inverter, logic
*@ lowpass  xkl       exempt    clamp to vcm, off while running


.control
set num_threads=1
.include $ROOT/benches/trim.ctl

* highest code that the bank placement uses, found as the codes bench finds it
.include $ROOT/benches/bank_codes.ctl
set codes = ( $code )
if $code_high ne $code
  set codes = ( $code $code_high )
end
echo "code_high = $code_high"

* corner supply first, then whichever of 1.08 and 1.32 v it is not
set supplies = ( $vdd_corner )
foreach supply 1.08 1.32
  let other_supply = abs($supply - $vdd_corner) gt 1e-6
  if other_supply
    set supplies = ( $supplies $supply )
  end
end

* every vdss row's device by its name in this run's netlist, extracted core included
shell PYTHONPATH=$ROOT python3 -m measure.headroom run.sp $ROOT/benches/op.sp vdss.ctl

* operating points for the headroom, each written whole for measure.headroom with the
* saturation voltages beside it in vdss_N.txt
* vcm 0.78 and 0.82 v through the divider source, input at vcm and 70 mv below
* a failed op falls back to a transient that can leave the reference off, so each op
* counts only with the reference current between 10 and 40 na
let ut = 8.617333e-5 * ($temp_corner + 273.15)
echo "ut = $&ut" > op.txt
set case = 0
set op_failures = 0
foreach apply_code $codes
  foreach vcm_level 0.78 0.82
    let ref_level = 1.5 * $vcm_level
    alter vref dc=$&ref_level
    foreach input_offset 0 -0.07
      alter vsig dc=$input_offset
      foreach supply $supplies
        alter vdd dc=$supply
        set level = $supply
        set apply = $apply_code
        .include $ROOT/benches/setcode.ctl
        op
        let iref = @n.xdut.xref.xn3.nsg13_lv_nmos[ids]
        if iref lt 10e-9 or iref gt 40e-9
          echo "Error: reference off at code $apply_code, vcm $vcm_level, input offset $input_offset, vdd $supply"
          let failures = $op_failures + 1
          set op_failures = "$&failures"
        end
        write op_{$case}.raw
        source vdss.ctl
        echo "code_$case = $apply_code" >> op.txt
        echo "vdd_$case = $supply" >> op.txt
        echo "vcm_$case = $vcm_level" >> op.txt
        echo "offset_$case = $input_offset" >> op.txt
        let next_case = $case + 1
        set case = "$&next_case"
      end
    end
  end
end
echo "cases = $case" >> op.txt

* open-loop gain of each transconductor in place at 1 mhz, code and supply as above, input at
* vcm and 70 mv below; g1 and g3 share bp, so both are read into the output resistance of the two,
* which for g1 is dominated by g3's and only bounds its own gain from below
* 1: x free, g2 from bp to x, the lowpass from vin to lp, and g1's copy with inputs at vcm
* 2: x held still through 1 f, g1 from vin to bp
* 3: x driven through 1 f, g3 from x to bp
alter vref dc=1.2
alter lfbbp 1e15
alter cfbbp 1
alter lfblp 1e15
alter cfblp 1
set gain_supplies = ( $vdd_corner )
let low_supply = abs($vdd_corner - 1.08) gt 1e-6
if low_supply
  set gain_supplies = ( $vdd_corner 1.08 )
end
set point = 0
foreach apply_code $codes
  foreach input_offset 0 -0.07
    alter vsig dc=$input_offset
    foreach supply $gain_supplies
      alter vdd dc=$supply
      set level = $supply
      set apply = $apply_code
      .include $ROOT/benches/setcode.ctl
      echo "gain_code_$point = $apply_code" >> op.txt
      echo "gain_vdd_$point = $supply" >> op.txt
      echo "gain_offset_$point = $input_offset" >> op.txt

      foreach run 1 2 3
        if $run = 1
          alter cx 1e-18
          alter @vsig[acmag] = 1
          alter @vxac[acmag] = 0
          alter @vg5[acmag] = 1
        end
        if $run = 2
          alter cx 1
          alter @vg5[acmag] = 0
        end
        if $run = 3
          alter @vsig[acmag] = 0
          alter @vxac[acmag] = 1
        end
        ac lin 1 1m 1m
        let gain_iref = @n.xdut.xref.xn3.nsg13_lv_nmos[ids]
        if gain_iref lt 10e-9 or gain_iref gt 40e-9
          echo "Error: reference off in gain run $run at code $apply_code, vdd $supply"
          let failures = $op_failures + 1
          set op_failures = "$&failures"
        end
        if $run = 1
          let gain_g2 = -v(xdut.xbp.x) / v(bp)
          let gain_lp = v(lp) / (v(vin) - v(fblp))
          let gain_g1copy = v(gout5) / (v(gin5) - v(gfb5))
          set names = ( g2 lp g1copy )
          let copy_iref = @n.xgref.xn3.nsg13_lv_nmos[ids]
          if copy_iref lt 10e-9 or copy_iref gt 40e-9
            echo "Error: reference of the copy off at code $apply_code, vdd $supply"
            let failures = $op_failures + 1
            set op_failures = "$&failures"
          end
        end
        if $run = 2
          let gain_g1 = v(bp) / (v(vin) - v(fbbp))
          set names = ( g1 )
        end
        if $run = 3
          let gain_g3 = v(bp) / (v(xdut.xbp.x) - v(vcm))
          set names = ( g3 )
        end

        * an inverted gain means a wrong drive or a wrong read, never a figure
        foreach name $names
          let gain_real = real(gain_{$name})
          let gain_db = db(gain_{$name})
          if gain_real le 0
            echo "Error: gain of $name inverted at code $apply_code, vdd $supply, input offset $input_offset"
            let failures = $op_failures + 1
            set op_failures = "$&failures"
          end
          echo "gain_{$name}_db_$point = $&gain_db" >> op.txt
        end
      end
      let next_point = $point + 1
      set point = "$&next_point"
    end
  end
end
echo "gain_points = $point" >> op.txt
echo "failures = $op_failures" >> op.txt
.endc
.end
