* sources and loads around the channel, on its top-level nets

.include $ROOT/benches/next_input.sp

* supply, and the corner temperature as a voltage
btemp tcorner 0 v=temper
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* vcm from a divider on a fixed 1.2 v source, independent of vdd
vref ref 0 dc 1.2
rtop ref cmdiv 300k
rbot cmdiv 0 600k
rcm cmdiv vcm 100k

* signal through its source impedance, riding on the divider
rsig sig vin 10k

* code pins through 1 kohm, at the reset code 32 until the trim
vb0 b0s 0 dc 0 pwl(0 0 1 0)
vb1 b1s 0 dc 0 pwl(0 0 1 0)
vb2 b2s 0 dc 0 pwl(0 0 1 0)
vb3 b3s 0 dc 0 pwl(0 0 1 0)
vb4 b4s 0 dc 0 pwl(0 0 1 0)
vb5 b5s 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
rb4 b4s b4 1k
rb5 b5s b5 1k

* mode pins through 1 kohm, at the reset state: 1 khz range, q3 = 2.6, running
vrng rngs 0 dc 0 pwl(0 0 1 0)
vq qs 0 dc 0 pwl(0 0 1 0)
vpd pds 0 dc 0 pwl(0 0 1 0)
rrng rngs rng 1k
rq qs q 1k
rpd pds pd 1k

* next channel's input on each output, on a supply of its own so that i(vdd) is the channel's
vddnext vddnext 0 dc {vdd}
xnextbp vddnext 0 bp nextlift next_input
xnextlp vddnext 0 lp nextlift next_input
inext vddnext nextlift 40n

