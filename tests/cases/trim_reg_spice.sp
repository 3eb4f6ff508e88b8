trim_reg gate-level view: two chained registers shifted, loaded and reset through real edges
.param vdd = 1.2
.lib cornerMOSlv.lib mos_tt
.include trim_reg.sp
.temp 27
* the default chgtol of 1e-14 c leaves femtofarad cell nodes outside the time-step control,
* and latches then flip between clock edges
.option reltol=1e-4 chgtol=1e-17

vdd vdd 0 dc {vdd}

* inputs through 1 kohm with 10 ns edges, 1 MHz clock rising at 3.5 us and every 1 us after
vclk clks 0 pulse(0 {vdd} 3.5u 10n 10n 490n 1u)
vreset resets 0 pwl(0 0 2u 0 2.01u {vdd} 20u {vdd} 20.01u 0 21u 0 21.01u {vdd})
vload loads 0 pwl(0 0 15u 0 15.01u {vdd} 16u {vdd} 16.01u 0)

* far code 45 then near code 22, MSB first, one bit per falling edge from 3 us
vdata datas 0 pwl(0 0 3.0u 0 3.01u {vdd} 4.0u {vdd} 4.01u 0 5.0u 0 5.01u {vdd} 7.0u {vdd}
+ 7.01u 0 8.0u 0 8.01u {vdd} 9.0u {vdd} 9.01u 0 10.0u 0 10.01u {vdd} 11.0u {vdd} 11.01u 0
+ 12.0u 0 12.01u {vdd} 14.0u {vdd} 14.01u 0)
rclk clks clk 1k
rreset resets reset_n 1k
rload loads load 1k
rdata datas serial_in 1k

* bank wires, estimated
cclk clk 0 20f
creset reset_n 0 20f
cload load 0 20f
cdata serial_in 0 20f
cchain chain 0 5f
cout serial_out 0 5f

xnear vdd 0 clk reset_n serial_in load chain near_b5 near_b4 near_b3 near_b2 near_b1 near_b0 trim_reg
xfar vdd 0 clk reset_n chain load serial_out far_b5 far_b4 far_b3 far_b2 far_b1 far_b0 trim_reg

* each code pin drives a gate, as the dac's bit inverter does
xl0 near_n0 near_b0 vdd 0 sg13g2_inv_1
xl1 near_n1 near_b1 vdd 0 sg13g2_inv_1
xl2 near_n2 near_b2 vdd 0 sg13g2_inv_1
xl3 near_n3 near_b3 vdd 0 sg13g2_inv_1
xl4 near_n4 near_b4 vdd 0 sg13g2_inv_1
xl5 near_n5 near_b5 vdd 0 sg13g2_inv_1
xl6 far_n0 far_b0 vdd 0 sg13g2_inv_1
xl7 far_n1 far_b1 vdd 0 sg13g2_inv_1
xl8 far_n2 far_b2 vdd 0 sg13g2_inv_1
xl9 far_n3 far_b3 vdd 0 sg13g2_inv_1
xl10 far_n4 far_b4 vdd 0 sg13g2_inv_1
xl11 far_n5 far_b5 vdd 0 sg13g2_inv_1
xl12 serial_n serial_out vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(near_b5) v(near_b4) v(near_b3) v(near_b2) v(near_b1) v(near_b0)
+ v(far_b5) v(far_b4) v(far_b3) v(far_b2) v(far_b1) v(far_b0)
tran 10n 22u

* codes under reset, shifted but not loaded, loaded, shifted on, and reset again
compose near_expected values 32 32 22 22 32
compose far_expected values 32 32 45 45 32
let supply = v(vdd)[0]
let failures = 0
let step = 0
foreach sample 2.9u 15.3u 16.3u 19.9u 20.5u
  foreach side near far
    let code = 0
    foreach bit 0 1 2 3 4 5
      meas tran level find v({$side}_b{$bit}) at=$sample
      let code = code + 2^$bit * (level gt supply / 2)
      let error = abs(level - supply * (level gt supply / 2))
      if error gt 0.1 * supply
        echo "{$side}_b{$bit} at $sample: $&level V, not within 10% of a rail"
        let failures = failures + 1
      end
    end
    let expected = {$side}_expected[step]
    echo "{$side} code at $sample: $&code, expected $&expected"
    if code ne expected
      let failures = failures + 1
    end
  end
  let step = step + 1
end
* a transient that stopped early leaves the measures on stale values
let stop_time = time[length(time) - 1]
if stop_time lt 21.9u
  echo "transient stopped at $&stop_time s"
  let failures = failures + 1
end
echo "failures = $&failures"
.endc
.end
