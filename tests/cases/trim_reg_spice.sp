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
vreset resets 0 pwl(0 0 2u 0 2.01u {vdd} 24u {vdd} 24.01u 0 25u 0 25.01u {vdd})
vload loads 0 pwl(0 0 19u 0 19.01u {vdd} 20u {vdd} 20.01u 0)

* far word q = 1, rng = 0, code 45, then near word q = 0, rng = 1, code 22, q first and the code
* msb first, one bit per falling edge from 3 us
vdata datas 0 pwl(0 0 3.0u 0 3.01u {vdd} 4.0u {vdd} 4.01u 0 5.0u 0 5.01u {vdd} 6.0u {vdd} 6.01u 0
+ 7.0u 0 7.01u {vdd} 9.0u {vdd} 9.01u 0 10.0u 0 10.01u {vdd} 11.0u {vdd} 11.01u 0 12.0u 0 12.01u {vdd}
+ 13.0u {vdd} 13.01u 0 14.0u 0 14.01u {vdd} 15.0u {vdd} 15.01u 0 16.0u 0 16.01u {vdd} 18.0u {vdd} 18.01u 0)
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

xnear vdd 0 clk reset_n serial_in load chain near_b5 near_b4 near_b3 near_b2 near_b1 near_b0 near_rng near_q
+ trim_reg
xfar vdd 0 clk reset_n chain load serial_out far_b5 far_b4 far_b3 far_b2 far_b1 far_b0 far_rng far_q trim_reg

* each code and mode pin drives a gate, as the channel's bit inverters do
xl0 near_n0 near_b0 vdd 0 sg13g2_inv_1
xl1 near_n1 near_b1 vdd 0 sg13g2_inv_1
xl2 near_n2 near_b2 vdd 0 sg13g2_inv_1
xl3 near_n3 near_b3 vdd 0 sg13g2_inv_1
xl4 near_n4 near_b4 vdd 0 sg13g2_inv_1
xl5 near_n5 near_b5 vdd 0 sg13g2_inv_1
xl6 near_nrng near_rng vdd 0 sg13g2_inv_1
xl7 near_nq near_q vdd 0 sg13g2_inv_1
xl8 far_n0 far_b0 vdd 0 sg13g2_inv_1
xl9 far_n1 far_b1 vdd 0 sg13g2_inv_1
xl10 far_n2 far_b2 vdd 0 sg13g2_inv_1
xl11 far_n3 far_b3 vdd 0 sg13g2_inv_1
xl12 far_n4 far_b4 vdd 0 sg13g2_inv_1
xl13 far_n5 far_b5 vdd 0 sg13g2_inv_1
xl14 far_nrng far_rng vdd 0 sg13g2_inv_1
xl15 far_nq far_q vdd 0 sg13g2_inv_1
xl16 serial_n serial_out vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(near_b5) v(near_b4) v(near_b3) v(near_b2) v(near_b1) v(near_b0) v(near_rng) v(near_q)
+ v(far_b5) v(far_b4) v(far_b3) v(far_b2) v(far_b1) v(far_b0) v(far_rng) v(far_q)
tran 10n 26u

* words as q rng b5 to b0: under reset, shifted but not loaded, loaded, shifted on, and reset again
compose near_expected values 32 32 86 86 32
compose far_expected values 32 32 173 173 32
let supply = v(vdd)[0]
let failures = 0
let step = 0
foreach sample 2.9u 19.3u 20.3u 23.9u 24.5u
  foreach side near far
    let word = 0
    let weight = 1
    foreach pin b0 b1 b2 b3 b4 b5 rng q
      meas tran level find v({$side}_{$pin}) at=$sample
      let word = word + weight * (level gt supply / 2)
      let error = abs(level - supply * (level gt supply / 2))
      if error gt 0.1 * supply
        echo "{$side}_{$pin} at $sample: $&level V, not within 10% of a rail"
        let failures = failures + 1
      end
      let weight = 2 * weight
    end
    let expected = {$side}_expected[step]
    echo "{$side} word at $sample: $&word, expected $&expected"
    if word ne expected
      let failures = failures + 1
    end
  end
  let step = step + 1
end
* a transient that stopped early leaves the measures on stale values
let stop_time = time[length(time) - 1]
if stop_time lt 25.9u
  echo "transient stopped at $&stop_time s"
  let failures = failures + 1
end
echo "failures = $&failures"
.endc
.end
