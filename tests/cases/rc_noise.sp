rc lowpass thermal noise
vin in 0 dc 0 ac 1
r1 in out @R@
c1 out 0 @C@

.control
set num_threads=1
noise v(out) vin dec 50 @FSTART@ @FSTOP@
* noise leaves the integrated plot noise2 current, and the spectra are in noise1
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
