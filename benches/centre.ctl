* phase-zero frequency of bp over vin into $centre; no crossing is an error
ac dec 40 200 20k
let phase = ph(v(bp)/v(vin))
let f_zero = -1
meas ac f_zero when phase=0
if f_zero < 0
  echo "Error: no phase crossing of the bandpass between 200 hz and 20 khz"
end
set centre = "$&f_zero"
