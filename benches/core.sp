core: q3 of the drawn bandpass core at code 32
.include $ROOT/circuits/bp_core.sp
.include $ROOT/circuits/ota.sp
.include $ROOT/circuits/ota_g1.sp
.include $ROOT/circuits/bmref.sp
.include $ROOT/circuits/dac6.sp
.include $ROOT/benches/next_input.sp

vdd vdd 0 dc {vdd}

* vcm from a divider on a fixed 1.2 v source, as in the channel
vref ref 0 dc 1.2
rtop ref cmdiv 300k
rbot cmdiv 0 600k
rcm cmdiv vcm 100k

* signal through its source impedance
vsig sig cmdiv dc 0 ac 1
rsig sig vin 10k

* reference and dac at code 32, code pins through 1 kohm
xref vdd 0 vbp 0 bmref
xdac vdd 0 vbp b0 b1 b2 b3 b4 b5 0 vtn foot run dac6
rb0 b0 0 1k
rb1 b1 0 1k
rb2 b2 0 1k
rb3 b3 0 1k
rb4 b4 0 1k
rb5 b5 vdd 1k

* the channel ties fb to bp
xdut vdd 0 vin vcm vtn foot bp bp 0 0 run bp_core

* next channel's input as the load, on a supply of its own
vddnext vddnext 0 dc {vdd}
xnext vddnext 0 bp nextlift next_input
inext vddnext nextlift 40n

.nodeset v(vbp)={vdd-0.28} v(xref.vbn)=0.27 v(xref.cascode)=0.52 v(vtn)=0.27

.control
ac dec 100 100 10k
write core.raw v(bp) v(vin)
.endc
.end
