three tones at vin and at bp, transient
.param f0=@F0@
.param loaded=@LOADED@

* supply and the code pins as the register leaves them: @HELD@ until @SWITCH@ s, then @LOADED@, b0 off its rail by @SAG@ v
.param held=@HELD@
.param switch=@SWITCH@
vdd vdd 0 dc 1.2
vb0 b0 0 pwl(0 {1.2 * (floor(held) - 2 * floor(held / 2))} {switch} {1.2 * (floor(held) - 2 * floor(held / 2))}
+ {switch + 10n} {1.2 * (floor(loaded) - 2 * floor(loaded / 2)) - @SAG@})
vb1 b1 0 pwl(0 {1.2 * (floor(held / 2) - 2 * floor(held / 4))} {switch} {1.2 * (floor(held / 2) - 2 * floor(held / 4))}
+ {switch + 10n} {1.2 * (floor(loaded / 2) - 2 * floor(loaded / 4))})
vb2 b2 0 pwl(0 {1.2 * (floor(held / 4) - 2 * floor(held / 8))} {switch} {1.2 * (floor(held / 4) - 2 * floor(held / 8))}
+ {switch + 10n} {1.2 * (floor(loaded / 4) - 2 * floor(loaded / 8))})
vb3 b3 0 pwl(0 {1.2 * (floor(held / 8) - 2 * floor(held / 16))} {switch} {1.2 * (floor(held / 8) - 2 * floor(held / 16))}
+ {switch + 10n} {1.2 * (floor(loaded / 8) - 2 * floor(loaded / 16))})
vb4 b4 0 pwl(0 {1.2 * (floor(held / 16) - 2 * floor(held / 32))} {switch} {1.2 * (floor(held / 16) - 2 * floor(held / 32))}
+ {switch + 10n} {1.2 * (floor(loaded / 16) - 2 * floor(loaded / 32))})
vb5 b5 0 pwl(0 {1.2 * floor(held / 32)} {switch} {1.2 * floor(held / 32)} {switch + 10n} {1.2 * floor(loaded / 32)})

* mode pins, ending on rngend and qend
vrng rng 0 pwl(0 0 {switch} 0 {switch + 10n} {1.2 * @RNGEND@})
vq q 0 pwl(0 0 {switch} 0 {switch + 10n} {1.2 * @QEND@})

* each node is the sum of tones at f0/4, f0 and 4*f0
vin1 vin2 0 sin(0 @VLOW@ {f0/4})
vin2 vin3 vin2 sin(0 @VMID@ {f0})
vin3 vin vin3 sin(0 @VHIGH@ {4*f0})
vbp1 bp2 0 sin(0 @BLOW@ {f0/4} 0 0 40)
vbp2 bp3 bp2 sin(0 @BMID@ {f0} 0 0 -70)
vbp3 bp bp3 sin(0 @BHIGH@ {4*f0} 0 0 120)

.control
set num_threads=1
tran 1u @TSTOP@ 0 @MAXSTEP@
write chan.raw v(bp) v(vin) v(vdd) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(rng) v(q)
echo "f0 = @F0@" > chan.txt
echo "cycles = @CYCLES@" >> chan.txt
echo "code = @CODE@" >> chan.txt
echo "rng = @RNG@" >> chan.txt
echo "q = @Q@" >> chan.txt
echo "held_at = @HELD_AT@" >> chan.txt
.endc
.end
