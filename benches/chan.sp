chan: whole channel from power-up, its code loaded through the trim register, tones at fc/4, fc and 4 fc
.include $ROOT/benches/fixture.sp
vtone1 sig tone1 dc 0 ac 1 sin(0 10m 250)
vtone2 tone1 tone2 sin(0 10m 1k)
vtone3 tone2 cmdiv sin(0 10m 4k)

* trim register, the gate-level netlist of the routed block as the kit's standard cells (make flow)
.include $ROOT/build/flow/trim_reg.sp
vclk clks 0 dc 0 pwl(0 0 1 0)
vreset resets 0 dc 0 pwl(0 0 1 0)
vload loads 0 dc 0 pwl(0 0 1 0)
vdata datas 0 dc 0 pwl(0 0 1 0)
rclk clks clk 1k
rreset resets reset_n 1k
rload loads load 1k
rdata datas serial_in 1k
xtrim vdd 0 clk reset_n serial_in load serial_out held5 held4 held3 held2 held1 held0 heldrng heldq trim_reg

* next channel's register on the chain output
xnextin serial_next serial_out vdd 0 sg13g2_inv_1

* register outputs to the code and mode pins, open during the code search
rheld0 held0 b0 1e12
rheld1 held1 b1 1e12
rheld2 held2 b2 1e12
rheld3 held3 b3 1e12
rheld4 held4 b4 1e12
rheld5 held5 b5 1e12
rheldrng heldrng rng 1e12
rheldq heldq q 1e12

.control
.include $ROOT/benches/trim.ctl

* the search drove the pins from the bench sources, and from here on the register drives them
foreach bit 0 1 2 3 4 5
  alter rb$bit = 1e12
  alter rheld$bit = 10
end
foreach pin rng q
  alter r$pin = 1e12
  alter rheld$pin = 10
end

* power-up from 0 v in 100 us, reset released at 200 us, code 32 until the trimmed code loads at 1 ms
* the rows are in the 1 khz range at q3 = 2.6, so rng and q go in low
alter @vdd[pwl] = [ 0 0 100u $vdd_corner 1 $vdd_corner ]
set release = 200u
set clock_period = 2u
set load_time = 1m
set rng = 0
set q = 0
.include $ROOT/benches/shiftin.ctl

* the reset code must still be on the pins half a period before the load edge, after the shift
let held_at = $load_time - $clock_period / 2
set held_at = "$&held_at"

* charge tolerance down from 1e-14 c, since the register's nodes hold femtocoulombs and coarser steps
* let a flop sample its neighbour's new value, which loaded code 3 in place of 27
* trtol 1 in place of 7, or the slow corner stops on a timestep too small as the register wakes up
option chgtol=1e-17 trtol=1

* 6 ms to settle, the last 4 ms hold whole cycles of all three tones
save v(bp) v(vin) v(vdd) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(rng) v(q)
tran 5u 10m 0 5u
write chan.raw v(bp) v(vin) v(vdd) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(rng) v(q)
echo "f0 = 1000" > chan.txt
echo "cycles = 4" >> chan.txt
echo "code = $code" >> chan.txt
echo "rng = $rng" >> chan.txt
echo "q = $q" >> chan.txt
echo "held_at = $held_at" >> chan.txt
.endc
.end
