# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures are from the schematic at the typical corner unless a corner is named.

## Follower output device out of saturation at ff and 70 C

With pair fingers of 0.15 x 10 um (near 0.05 of the specific current), the pair's gate-source voltage at ff and 70 C was 78 mV, so the output-side input device of each follower, whose gate and drain both sit at `vcm`, had 2.7 UT of drain-source voltage. The kit's long-channel NMOS threshold is far below the 0.2 V that the plan assumed at that corner. The pair fingers were lengthened to 150 um, which gives 5.4 UT, and the degeneration diodes to 200 um.

## Low OTA gain from wide input devices

With one 1.95 um wide device per pair side, every OTA had 35 dB of DC gain. A wide NMOS here has an Early voltage of 1 to 2 V in weak inversion, against 5 V or more for a 0.15 um wide one. The pair and the degeneration are now built from 0.15 um fingers, one instance a finger, which gave 44 dB at typical. The gain is still short of 46 dB at the fast corner (see the pending list).

## Tail bias diode near zero volts when hot

A weak-inversion NMOS diode at 1.5 nA had a gate-source voltage below 20 mV at ff and 70 C, so its copies would have run far above it. A follower that lifts the diode's drain was tried first. Its loop, at these currents, needs about 50 pF at the diode's drain to be stable, so it was dropped. The diode and tail fingers are instead 0.15 x 400 um devices in moderate inversion, which hold 5 UT at ff and 70 C.

## Damping transconductor built with 13 fingers

The first `ota` chose 5 or 13 fingers with an `.if` on a parameter. The sign-off netlister emits a cell without its `.if` blocks, so every OTA got 13 fingers and Q3 came out at 0.98. The damping transconductor is now a cell of its own, `ota_g1`, with the same fingers.

## Reference moved 3% with the supply

The reference's output mirror device `xn4` had its drain on `vbp`, which follows the supply, and with an Early voltage near 10 V the reference current rose 3.4% from 1.08 to 1.32 V. The centre frequency moved 2.9% at 27 C against a limit of 2%. A cascode (`xnd`, `xnc`) now holds `xn4` at the drain voltage of `xn3`. The move fell to 0.7%, and the typical trim code to 32 once the resistor was shortened to bring the current back to 20 nA.

## Trim code lost in transient benches

The code sources carried a DC value for the trim and a PWL waveform at 0 V, so every transient ran with the filter switched off and the THD bench measured a dead channel (8.2%). The code script now sets the PWL too. A later slip in the same script, `@vb$bit[pwl]`, was read by ngspice as an index into a variable and silently changed nothing; it is written `@vb{$bit}[pwl]`.

## Load current in the supply figure

The copies of the next channel's input were powered from the channel's supply, so the supply current included them. They now have a supply source of their own.

## Start-up stalled at the slow corner

The first start-up pulled `kick` up through a stack of three diode-connected PMOS devices. At ss and -20 C the stack gave a few picoamperes, the injector fired once and let go, and the reference took over 1 ms from a fast ramp and never started from its zero-current state within 2 ms. A chain of three 400 um devices with grounded gates came next, but its floating inner nodes swung to -4 V during a fast supply ramp and stopped a fast-corner run. One 0.15 x 600 um PMOS with its gate on `vss` now pulls 6 to 8 nA at every corner, and `xsd` (0.5 x 70 um) pulls `kick` down once `xn3` carries about half its running current. The worst start is 222 us at slow (signoff run, schematic).

## 2% THD search that did not converge

The dynamic-range bench first stepped its input as if THD grew with the square of the amplitude, and took the last two trials for its next guess. At typical THD flattens near 2% and the steps crept, and at slow they swung across the target; both ran out of trials with no figure. The search now overshoots by 5% until 2% is bracketed and then interpolates in log-log between the bracket ends, which takes three to five transients at every corner.

## Fitted Q3 and peak gain below the response's own

On the first cut the `ac` bench printed a Q3 of 2.542 at typical and 2.249 at fast, while the -3 dB points of the same sweeps (refined on a 400-point-per-decade rerun) give 2.609 and 2.358, and it printed the fit's gain (-0.362 and -1.352 dB) where the largest response is -0.193 and -1.040 dB. The fit matched the complex response, phase included, with every point weighted by 1/|h| out to 20 dB below the peak, so 42 of its 49 points lay on the skirts. There the finite OTA gain and the mirror poles bend the phase by 8 deg at 100 Hz at typical and 16 deg at fast, and the least-squares answer broadened the curve to follow them. The fit now matches the log magnitude within 6 dB of the peak (wider only where a coarse sweep leaves fewer than five points), takes the sign and a constant phase offset of up to 20 deg from the complex response, and `peak_db` is the largest |bp/vin| refined by a parabola between sweep points. On the same first-cut sweeps it gives Q3 of 2.609 and 2.358 and gains of -0.192 and -1.039 dB.

## Lowpass fit refused on the current-mirror OTA

With the current-mirror OTA the `ac` bench stopped at fast on a lowpass fit residual of 0.052 against 0.05, for the same reason as the bandpass: 9 deg of extra lag at 10 kHz in a fit that followed the phase out to 20 dB down. The lowpass fit now matches the magnitude down to 6 dB below the start of the sweep.

## Headroom blind to added devices

The `op` bench named its devices by hand, one finger for each group, so a device added to a cell never reached the headroom figure, and the current-mirror OTA added eight to each transconductor. The margins are now computed in `measure/headroom.py` from the simulated netlist itself, against a table of needs in `benches/op.sp`, and a device without a row or a row without a device stops the bench.

## Tests that needed a manual install

`make check` failed on a fresh machine until `pip install -r requirements.txt` had been run by hand. `make setup` now installs the pinned packages, and every target that runs Python depends on it.

## Start-up bench stopped at a crossing corner

At ss MOS with bcs resistors and capacitors, 27 C and 1.2 V, the `startup` bench stopped in its second start (the 10 ms supply ramp) at 5.59 ms on a timestep too small at node `cmdiv`, so neither start-up row got a figure there (`make crossings`, schematic). The other three crossing corners started within 137 us. The cause has not been found yet, and the case stays listed in `doc/crossings.md` as not measured.
