op: saturation margins over vcm, input and supply, and open-loop gain of each transconductor
.include $ROOT/benches/fixture.sp
vsig sig cmdiv dc 0 ac 1

* headroom needs, read by measure.headroom; every mos device of the channel's cells must match a row
* a row names a device of its cell, all fingers at once (xm1 covers xm1_1 to xm1_13), or a device
* inside one of the cell's instances (xg1.xm2), which then takes precedence over the device's own cell
* need is the least drain-source voltage in ut; "while bN" counts a dac unit only while its bit is on
*
*@ cell     device    need      reason
*@ bmref    xp1       5         diode
*@ bmref    xp2       4         mirror
*@ bmref    xn3       5         diode
*@ bmref    xn4       4         mirror
*@ bmref    xnd       5         diode
*@ bmref    xnc       4         cascode
*@ bmref    xsu1      exempt    start-up pull-up, in triode once the reference runs
*@ bmref    xsd       exempt    start-up pull-down, in triode once the reference runs
*@ bmref    xsk       exempt    start-up injector, off once the reference runs
*@ dac6     xu0       4 while b0    unit copy
*@ dac6     xu1       4 while b1    unit copy
*@ dac6     xu2       4 while b2    unit copy
*@ dac6     xu3       4 while b3    unit copy
*@ dac6     xu4       4 while b4    unit copy
*@ dac6     xu5       4 while b5    unit copy
*@ dac6     xd        5         tail bias diode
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
*@ ota      xl1       5         load diode
*@ ota      xl2       5         load diode
*@ ota      xp1       4         output copy
*@ ota      xp2       4         copy to the flip mirror
*@ ota      xfd1      5         flip mirror diode, upper
*@ ota      xfd2      5         flip mirror diode, lower
*@ ota      xfc       4         flip mirror cascode
*@ ota      xfm       4         flip mirror copy
*@ ota      xm1       4         input pair
*@ ota      xm2       4         input pair
*@ ota      xd1       5         degeneration diode
*@ ota      xd2       5         degeneration diode
*@ ota      xt        4         tail
*@ ota_g1   xl1       5         load diode
*@ ota_g1   xl2       5         load diode
*@ ota_g1   xp1       4         output copy
*@ ota_g1   xp2       4         copy to the flip mirror
*@ ota_g1   xfd1      5         flip mirror diode, upper
*@ ota_g1   xfd2      5         flip mirror diode, lower
*@ ota_g1   xfc       4         flip mirror cascode
*@ ota_g1   xfm       4         flip mirror copy
*@ ota_g1   xm1       4         input pair
*@ ota_g1   xm2       4         input pair
*@ ota_g1   xd1       5         degeneration diode
*@ ota_g1   xd2       5         degeneration diode
*@ ota_g1   xt        4         tail
*@ bp_core  xg1.xm2   5         follower input on the output side
*@ bp_core  xlr       exempt    lead resistor, at vds = 0 by design
*@ bp_core  xlb       5         lead bias diode
*@ bp_core  xls       4         lead bias sink
*@ bp_core  xln       4         lead return copy
*@ bp_core  xlp       5         lead return diode
*@ bp_core  xlc       4         lead return to x
*@ lowpass  xg.xm2    5         follower input on the output side

* bias for the transconductor copies, on the channel's code pins
xgref vdd 0 gvbp bmref
xgdac vdd 0 gvbp b0 b1 b2 b3 b4 b5 gvtn dac6
xwgvbp gvbp 0 cparasitic c=40f
xwgvtn gvtn 0 cparasitic c=80f
.nodeset v(gvbp)={vdd-0.28} v(xgref.vbn)=0.27 v(xgref.cascode)=0.52 v(gvtn)=0.27

* 13-finger copy
* the inductor holds the output at its dc point and opens the loop above a few nanohertz;
* at 1e-3 hz it must stay far above the output resistance of a few gohm, hence 1e15 h
vg13 gin13 vcm dc 0 ac 0
xg13 vdd 0 gin13 gfb13 gout13 gvtn ota
lfb13 gout13 gfb13 1e15
cfb13 gfb13 0 1
xc13_1 gout13 0 cap_cmim w=25.8u l=25.8u
xc13_2 gout13 0 cap_cmim w=25.8u l=25.8u
xc13_3 gout13 0 cap_cmim w=25.8u l=25.8u
xc13_4 gout13 0 cap_cmim w=25.8u l=25.8u
xc13_5 gout13 0 cap_cmim w=25.8u l=25.8u
xc13_6 gout13 0 cap_cmim w=25.8u l=25.8u
xc13_7 gout13 0 cap_cmim w=25.8u l=25.8u
xc13_8 gout13 0 cap_cmim w=25.8u l=25.8u
xc13_9 gout13 0 cap_cmim w=25.8u l=25.8u
xc13_10 gout13 0 cap_cmim w=25.8u l=25.8u
xc13_11 gout13 0 cap_cmim w=25.8u l=25.8u
xc13_12 gout13 0 cap_cmim w=25.8u l=25.8u

* damping transconductor copy
vg5 gin5 vcm dc 0 ac 0
xg5 vdd 0 gin5 gfb5 gout5 gvtn ota_g1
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

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

* highest code that the bank placement uses, found at the corner
set vdd_now = $vdd_corner
set target = 1386.3
.include $ROOT/benches/seek.ctl
set code_high = $found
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

* operating points for the headroom, each written whole for measure.headroom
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

* open-loop gain at 1e-3 hz through the copies alone, inputs at vcm, at the corner supply and at 1.08 v
alter vref dc=1.2
alter vsig dc=0
alter @vsig[acmag] = 0
alter @vg13[acmag] = 1
alter @vg5[acmag] = 1
set gain_supplies = ( $vdd_corner )
let low_supply = abs($vdd_corner - 1.08) gt 1e-6
if low_supply
  set gain_supplies = ( $vdd_corner 1.08 )
end
set point = 0
foreach apply_code $codes
  foreach supply $gain_supplies
    alter vdd dc=$supply
    set level = $supply
    set apply = $apply_code
    .include $ROOT/benches/setcode.ctl
    ac lin 1 1m 1m
    let gain_iref = @n.xgref.xn3.nsg13_lv_nmos[ids]
    if gain_iref lt 10e-9 or gain_iref gt 40e-9
      echo "Error: reference of the transconductor copies off at code $apply_code, vdd $supply"
      let failures = $op_failures + 1
      set op_failures = "$&failures"
    end
    let gain_ota_db = db(v(gout13) / (v(gin13) - v(gfb13)))
    let gain_ota_g1_db = db(v(gout5) / (v(gin5) - v(gfb5)))
    echo "gain_code_$point = $apply_code" >> op.txt
    echo "gain_vdd_$point = $supply" >> op.txt
    echo "gain_ota_db_$point = $&gain_ota_db" >> op.txt
    echo "gain_ota_g1_db_$point = $&gain_ota_g1_db" >> op.txt
    let next_point = $point + 1
    set point = "$&next_point"
  end
end
echo "gain_points = $point" >> op.txt
echo "failures = $op_failures" >> op.txt
.endc
.end
