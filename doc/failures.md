# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures are from the schematic at the typical corner unless a corner is named.

## Follower output device out of saturation at ff and 70 C

With pair fingers of 0.15 x 10 um (near 0.05 of the specific current), the pair's gate-source voltage at ff and 70 C was 78 mV, so the output-side input device of each follower, whose gate and drain both sit at `vcm`, had 2.7 UT of drain-source voltage. The kit's long-channel NMOS threshold is far below the 0.2 V that the plan assumed at that corner. The pair fingers were lengthened to 150 um, which gives 5.4 UT, and the degeneration diodes to 200 um.

## Low OTA gain from wide input devices

With one 1.95 um wide device per pair side, every OTA had 35 dB of DC gain. A wide NMOS here has an Early voltage of 1 to 2 V in weak inversion, against 5 V or more for a 0.15 um wide one. The pair and the degeneration are now built from 0.15 um fingers, one instance a finger, which gave 44 dB at typical. The gain was still short of 46 dB at the fast corner, and the current-mirror OTA replaced this OTA (49 dB at the fast corner, signoff sim on the extracted core).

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

## Gyrator node loaded by gate tunnelling at ff and 70 C

With the current-mirror OTA at its first sizes, the bandpass phase at 100 Hz was 76 deg at the fast corner where a second-order response gives 88 deg, and the `ac` fit failed (residual 0.062). The gyrator node x behaved as if loaded by about 650 Mohm, although one OTA alone gave 58 dB of DC gain. The load was the gate current of G3's input pair: the 13 pair fingers of 0.15 x 150 um drew 25 pA each at ff and 70 C, and the input conductance of G3 measured in place by AC was 1.46 nS. The OTA gain bench drives each input from a source, so it never sees this conductance. Gate current grows with the square of the channel length at a given current, so the pair fingers were shortened to 30 um (their drains now sit on the PMOS loads, not at `vcm`). The phase at 100 Hz rose to 86 to 87 deg at every corner. The same effect took 10% of each tail current and about 1% of the flip-mirror current at fast, so the flip mirror of `ota` was shortened from 100 to 40 um.

## Lead resistor over-correcting after the shorter flip mirror

Once the flip mirror was shortened to 40 um its lag fell, and the degeneration diodes' gate capacitance left each OTA leading by about 22 mrad at 1 kHz. With the 0.6 Mohm lead resistor the peak gain at fast was -1.75 dB and Q3 2.12. The resistor was cut to about 180 kohm (two 0.5 x 170 um segments) once the loads were resized, which puts the peak gain within -0.20 and +0.08 dB at the three corners.

## Pair drain room at 1.08 V and vcm 0.82 V

Loads of 2.6 x 40 um had a source-gate voltage near 0.28 V at ff and 70 C, which left the lowpass input device with 2.6 UT of drain-source voltage at 1.08 V and vcm 0.82 V, against 5 UT. Loads of 20 x 20 um fixed the room but lagged 13 to 22 mrad at 1 kHz depending on the corner, and with the larger lead resistor the bandpass fit residual reached 0.07 to 0.09. Loads of 12 x 20 um in `ota` give 5.9 UT with 7 to 12 mrad of lag. In `ota_g1`, loads of 5 x 20 um lagged about 40 mrad, which pushed the fit residual over 0.05 at typical and slow, so they are 1.2 x 6 um.

## Degeneration diodes short of 5 UT at fast

With one degeneration finger per tail finger, the diodes kept only 5.2 to 5.4 UT at ff and 70 C, and the starved diode of G1 fell to -0.63 UT of margin with the input 70 mV below `vcm` (the gyrator holds `bp` at `vcm` at DC, so G1 sees the whole offset). Lengthening G1's diodes to 400 um fixed the margin but raised Q3 to 2.95, and their gate capacitance gave G1 enough lead to fail the fit (residual 0.116, peak -0.69 dB). The diodes now use fewer fingers than the tails (9 a side against 13 in `ota`, 2 a side against 6 in `ota_g1`), which raises their current density and needs no extra gate area. G1 got a sixth tail to bring Q3 back to 2.6, and C1, C2 and C3 went to 13 pF to keep the slow-corner code below 45. The drawn array takes an even number of units for each capacitor, and the drawn core adds about 0.5 pF on `bp`, so the capacitors are now 12 pF, which trims to code 27 at typical, 33 at slow and 23 at fast with the extracted core.

## Power bench stops in its transient

After the last resizing, `signoff sim signoff/guavox.toml power --corner tt` stops with "Timestep too small" at 213 us, with ngspice naming the node `cmdiv`. An earlier build of the same OTA (12 x 20 um loads, 15 pF) gave 214 nA on the same bench. The same bench ran through at all three corners on the final sizes with the extracted core (190 nA at typical). The stop was not seen again, and its cause was not found.

## nBuLay width at the last ntap1 of the PMOS column

The first drawn core failed NBL.a twice at the ntap1 above the last PMOS device. The column's own NWell ended flush with the top of that tap, inside the nBuLay that the ntap1 cell draws around itself. The NWell now runs 1 um past the last tap, and DRC is clean (signoff run signoff/bp_core.toml --only drc,lvs).

## Bias cells listed without layout voided the core row

With `bmref` and `dac6` listed in `signoff/bp_core.toml` and no layout, the spec check failed `core_peak_gain` with "bmref, dac6 has no layout yet; met on the schematic", although the row is on `bp_core` alone. Only `bp_core` is listed now, with `ota.sp` and `ota_g1.sp` as further schematic files, and the bench takes the bias cells from its own includes. The check notes the kit devices that are in no layout.

## Lowpass fit residual with the extracted core

Once `signoff/guavox.toml` simulates the extracted core, the `ac` bench's post stops at typical with a lowpass fit residual of 0.0505 against its limit of 0.05 (0.0485 on the schematic). The extracted `bp` carries 477 fF against the former 60 fF estimate, so the trim lands on code 35 instead of 33, and the lowpass, whose C3 is unchanged, moves from 997 Hz to 1038 Hz, where its single-pole fit is poorer. At the fast corner the bandpass fit already fails on the schematic (residual 0.0631), and 0.0551 with the extracted core. The fit limit was kept. The lowpass fit now matches the magnitude (see 'Lowpass fit refused on the current-mirror OTA'), and the extracted core passes at every corner.

## Fitted Q3 and peak gain below the response's own

On the first cut the `ac` bench printed a Q3 of 2.542 at typical and 2.249 at fast, while the -3 dB points of the same sweeps (refined on a 400-point-per-decade rerun) give 2.609 and 2.358, and it printed the fit's gain (-0.362 and -1.352 dB) where the largest response is -0.193 and -1.040 dB. The fit matched the complex response, phase included, with every point weighted by 1/|h| out to 20 dB below the peak, so 42 of its 49 points lay on the skirts. There the finite OTA gain and the mirror poles bend the phase by 8 deg at 100 Hz at typical and 16 deg at fast, and the least-squares answer broadened the curve to follow them. The fit now matches the log magnitude within 6 dB of the peak (wider only where a coarse sweep leaves fewer than five points), takes the sign and a constant phase offset of up to 20 deg from the complex response, and `peak_db` is the largest |bp/vin| refined by a parabola between sweep points. On the same first-cut sweeps it gives Q3 of 2.609 and 2.358 and gains of -0.192 and -1.039 dB.

## Lowpass fit refused on the current-mirror OTA

With the current-mirror OTA the `ac` bench stopped at fast on a lowpass fit residual of 0.052 against 0.05, for the same reason as the bandpass: 9 deg of extra lag at 10 kHz in a fit that followed the phase out to 20 dB down. The lowpass fit now matches the magnitude down to 6 dB below the start of the sweep.

## Headroom blind to added devices

The `op` bench named its devices by hand, one finger for each group, so a device added to a cell never reached the headroom figure, and the current-mirror OTA added eight to each transconductor. The margins are now computed in `measure/headroom.py` from the simulated netlist itself, against a table of needs in `benches/op.sp`, and a device without a row or a row without a device stops the bench.

## Tests that needed a manual install

`make check` failed on a fresh machine until `pip install -r requirements.txt` had been run by hand. `make setup` now installs the pinned packages, and every target that runs Python depends on it.

## Start-up bench stopped at a crossing corner

At ss MOS with bcs resistors and capacitors, 27 C and 1.2 V, the `startup` bench stopped in its second start (the 10 ms supply ramp) at 5.59 ms on a timestep too small at node `cmdiv`, so neither start-up row got a figure there (`make crossings`, schematic). The other three crossing corners started within 137 us. The cause was not found. On the final sizes, with the drawn core extracted, the same corner started in 166 us and every crossing row was met (`make crossings`).

## Headroom blind to the drawn core

Once `bp_core` was drawn, the `op` bench simulated its extraction, whose devices are numbered afresh (`x0`, `x4`) and whose inner nets are flattened (`xg2_d1` for `d1` of `xg2`). The needs table names schematic devices, so the bench stopped with 160 devices that had no row. Each drawn device now takes the name of the schematic device with the same type and the same drain, gate and source nets, in either order of drain and source, and a drawn device that matches none stops the bench. With the extracted core the least margin is 1.71 UT at typical, 0.94 UT at slow and 0.02 UT at fast (the lower flip-mirror diode of G3 at 1.08 V).

## Latch-up spacing in the PMOS column

The drawn core passed DRC with the provisional 2.6 um wide loads, which the script tapped every four rows. With the 12 um wide loads of the final `ota`, four rows span over 20 um, and LU.a failed at four places (P+ diffusion in the NWell more than 20 um from an NWell tie). The PMOS column now has a tap between every row, and DRC is clean (signoff run signoff/bp_core.toml).

## Model transconductance read at 1 kHz for every code

The first cut of the `model` bench read each code's gm at 1 kHz, and stopped at typical on its own phase check. At code 1 the output current of `ota` lagged the input by 0.47 rad, against 0.01 rad at the trimmed code 27 (`gm` deck of the bench, schematic OTA copies). The mirror poles move with the tail current, so a low code is slow at 1 kHz although its own centre is near 40 Hz. Each code is now measured at the trimmed centre scaled by the code, where the lag stays near 0.01 rad, and the bench keeps its check that the phase is under 0.2 rad.

## Model centre 2.7% above the transistors at typical

With the transconductance taken from one `ota` and one `ota_g1` on their own `bmref` and `dac6`, the model's centre at the trimmed code was 1019.6 Hz against 992.6 Hz from the fit of the channel (fc_error_pct 2.71 at tt, extracted core). The node capacitances were not the cause. Read in place, from the current into a 1 uF tie on `x` with `bp` driven, G2 gave 78.2 nS against 80.3 nS for the copy. The DC levels of `bp`, `x` and `vtn` agreed within 0.3 mV. At code 27 the DAC passed 34.3 nA, but its diode carried only 30.8 nA, because each 0.15 x 400 um tail finger on `vtn` draws about 50 pA of gate current. Each transconductor on `vtn` therefore lowers the tail current of the others, by about 0.8% in gm for each `ota` at typical. The channel hangs `ota_g1` and three `ota` on `vtn`, and the copy carried only two cells. The gm deck now carries the same four cells, with G3's and the lowpass's inputs and outputs at `vcm`. This gave 78.9 nS and an error of 0.82% at typical and 0.14% at slow (`signoff sim signoff/guavox.toml model`). The same bench on the schematic core gave 0.89% at typical, so the remaining 0.8% does not come from the extraction. It is not explained yet.

## Trim register loaded the wrong code in the channel run

The first `chan` run with the trim register in place (the flow's gate-level netlist as the kit's standard cells, the code shifted in at a 2 us clock period) ended with code 3 on the pins in place of the trimmed 27, and the bench's post refused it (`signoff sim signoff/guavox.toml chan --corner tt`). The reset code 32 and the load edge were right. Two bits of the shift chain took their neighbour's new value at a clock edge, because ngspice's default charge tolerance of 1e-14 C is ten times the charge on a register node, so the step control let one step span both the clock edge and the flop's output change. The run now sets the charge tolerance to 1e-17 C before its transient, and the same deck alone loads 27.

With that setting the run met both function rows at typical and fast but stopped at slow on a timestep too small at a code pin, 27 us into the supply ramp (0.29 V, where the register's cells start to switch at ss and -20 C), in the sign-off run of the merged channel. A 1 kohm or a 20 fF load on the pins, itl4 of 100 and gmin of 1e-10 each still stopped there. A 1 us step limit passed the ramp but stopped at the reset release. The truncation-error factor trtol of 1 in place of 7, with the 5 us step limit, ran through at slow (-0.22 dB at 1 kHz, 19.6 dB rejection) and at typical (-0.29 dB, 18.9 dB), in 534 s and 501 s on one core against 317 s before.

## Trim register power grid on a small core

The first floorplan of `trim_reg` sized the core from a 30% utilisation, about 53 um wide, and the platform's power grid stopped with PDN-0185 (no room for the TopMetal1 straps at their 13.6 um offset). The block now has a fixed 135 x 135 um die with a 100 x 100 um core (`flow/config.mk`), and the grid is the platform's own.

## Density rules on the routed trim register

KLayout's minimal deck reported 15 items on the routed `trim_reg`, every one a global density or coverage rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). A 135 um block is far smaller than the rules' 800 um window, and the flow's metal fill (USE_FILL) only cleared the two TopMetal rules. These rules are judged on the whole chip after its fill, so `flow/figures.py` counts every other rule of the deck and lists the density items apart in `flow_figures.json`.

## Latches flipping in the trim register's spice view

The first transistor-level runs of two chained `trim_reg` views (`tests/cases/trim_reg_spice.sp`) either stopped with 'timestep too small' on an input node within 4 ns of an input edge, or ran through and loaded 13 and 6 where 45 and 22 were shifted in. The waveforms showed a flop's slave latch changing state in one 0.2 ns step while its clock was low. ngspice's default chgtol of 1e-14 C is larger than the charge on the cells' femtofarad nodes, so the truncation-error control never saw those nodes. With `.option reltol=1e-4 chgtol=1e-17` and the extracted net capacitance in the view, the deck loads both codes and resets to 32 (about 10 minutes on one core). Tighter abstol and vntol, a larger itl4, rshunt and bypass=0 did not help on their own, and chgtol=1e-16 stopped at 10 us with the default reltol but passed with reltol=1e-4 (7.5 minutes).

## Routed reset test without its include path

Once the two testbenches of the trim register took their check tasks from one include file, `make flow` stopped in CI, because the flow script compiles the reset test against the routed netlist without the testbench folder on Icarus's include path ("Include file bench_tasks.svh not found"). `tb/logic.sh` had been given the path and passed. The flow script now passes `-I tb` as well.

## Flow results older than the flow script

After the include path was added to `flow/run.sh`, a second `make flow` in the same checkout left the routed block of the first run in place, because the stock flow's make tracks its own inputs and not this script, and the flow bench then refused its reports as older than the script (`signoff sim signoff/guavox.toml flow`). The script now clears `build/flow` and runs the flow from scratch every time, which takes about a minute.

## Tails and flip mirrors short of their own saturation voltage

The headroom row first held tails, mirror outputs, copies and cascodes to a flat 4 UT, which holds in weak inversion only. The `op` bench now reads each device's saturation voltage (`vdss` of the PSP model) at every operating point in place, the extracted core included, and needs VDS of at least vdss + 1 UT, never less than 4 UT. With that rule the row is met at typical (0.91 UT, G1's tail at code 43, 1.08 V, `vcm` at 0.78 V and the input 70 mV below) but missed at slow and fast (`signoff sim signoff/guavox.toml op`, extracted core). At slow, every tail is short at code 51, 1.08 V and `vcm` at 0.78 V: G1's by 3.87 UT (VDS 4.94 UT against a vdss of 7.81 UT, with the input 70 mV below `vcm`), the lowpass's by 3.48 UT and those of G2 and G3 by 1.2 UT. At fast, the copy `xfm` of every flip mirror is short by 1.2 to 1.5 UT at 1.08 V (G1's has VDS 5.25 UT against 5.71 UT), because the cascode holds its drain at the VGS of the lower diode. The flip-mirror copies are mended ("Flip-mirror copies at their own VGS at fast"); the tails are not ("Tails at slow: a lower density and wider pairs").

## Start-up pull-down too weak when cold and fast

At ff, -20 C and 1.32 V the start-up pull-up `xsu1` gives 15.3 nA, while `xsd` at 0.7 of `xn3` could sink only about 14 nA of it in saturation, so `kick` rested at 98 mV. In the `leak` bench at that corner, `xsd` made 10% and 17% weaker (0.45 and 0.415 um in place of 0.5 um) took `kick` to 219 and 332 mV, and the injector `xsk` leaked 0.0036 and 0.26 nA into the reference. Twenty mismatch samples of the kit gave at most 162 mV and 0.0005 nA, which left no margin to speak of. `xsd` is now 1 x 70 um, 1.4 times `xn3`. `kick` rests at 33 mV at ff and -20 C, and 42 mV and 54 mV with `xsd` 17% and 30% weaker, with a leak under 0.00001 nA. The worst leak is now 0.0027 nA (fast, 70 C, 20 mismatch samples), and the three starts settle within 203, 397 and 118 us at typical, slow and fast (schematic reference, extracted core), against 230 us at slow before.

## G1's gain cannot be read alone in place

G1 and G3 both drive `bp`, so the gain of either one read in place is its transconductance over the output conductance of both. For G3, the larger one, that bounds its own gain from below (46.2 dB at fast, 49.1 dB at typical). For G1 it is set by G3's output conductance and gives only 37.6 to 40.9 dB, which is no measure of G1 itself, so the `ota_gain` row takes G1's gain from its separately biased copy, and the bench prints the loaded figure as `g1_loaded_db`. That loaded figure is the one that sets the follower's error at `bp`, about 1% at 40 dB. With the lifted tail bias the copy's least gain is 50.1 dB at fast (sign-off run of 2a78c46, extracted core). Before it, it was 50.0 dB at fast (code 36, 1.08 V, `op` at fast on commit 4ee4523, extracted core). The CI run of a60402b, whose `op` still took its top code at fast from a search at the corner's own temperature and supply, gave 49.7 dB, and the 48.6 dB first given in this note was written with commit e243f05, on the G1 before its three 220 um diodes and five tails.

## Fixed lead resistor right near code 27 only

The 180 kohm rppd lead in series with C2 adds a phase G R at the centre, which grows with the code, while the mirrors' lag does not. The `codes` bench on the extracted core (commit 3d9ae5e, `signoff sim signoff/guavox.toml codes`) gave a peak gain of +0.66 dB at code 8 and -0.65 dB at code 63 at typical, +0.52 and -0.71 dB at slow, and +0.67 and -0.61 dB at fast, against 0 +/- 0.5 dB. Q3 at the codes for 772.9 and 1386.3 Hz was 2.52 to 2.63. The lead is now a subthreshold PMOS resistor whose gate sits one VSG below `x`, set by a PMOS bias diode on a copy of the code current, so its conductance is a fixed multiple of that current over UT. On the schematic with the lead shorted, the peak gain was +0.83, +0.36 and +0.12 dB at codes 8, 27 and 63 (typical), so the lag that the lead must cancel falls faster with the code than 1/G, and a lead that tracks G leaves about 0.8 dB between the two ends. A lead whose conductance grows faster than the code current is not available from a MOS resistor and its own diode, because both share one gate-source voltage and so one inversion level.

## Lead gate capacitance as a loss on x

The first MOS lead had ten 11 x 2 um fingers on a 2 x 2 um bias diode. Its 2 pF or so of gate sits behind the diode's 1/gm (13 Mohm at 2.6 nA), which puts a loss of about w^2 C^2 / gm, 2 nS at 1 kHz, on `x`. Q3 fell from 2.61 to 2.51 at code 27 on the schematic (hand deck of the channel at typical), and the extracted `codes` bench gave +0.15 and -0.50 dB at typical, +0.06 and -0.53 dB at slow and -0.17 and -0.60 dB at fast. The lead fingers are now 1 um long (five of 11 um on a 0.5 x 1 um diode), which cuts the gate area to a quarter and the loss to about a sixteenth.

## Wiring on the degeneration nodes

With the 1 um lead, the extracted `codes` bench still gave -0.57 dB at code 63 at fast. In a hand deck of the extracted core, taking out the wiring capacitance of the pair sources and tails alone raised the peak gain by 0.49 dB at code 8 and 0.65 dB at code 63 (typical), so that capacitance acts as a lead which grows with the code. Most of it is the gate poly of the long degeneration fingers, which the script cannot shorten. The pair, degeneration and tail columns are now mirrored, so the pair's sources face the diodes' drains and the diodes' sources face the tails' drains, and the diodes' gate pads sit at their drain end. This raised both ends by about 0.09 dB, to +0.44 and -0.36 dB at typical, +0.37 and -0.36 dB at slow and +0.20 and -0.46 dB at fast (`signoff sim signoff/guavox.toml codes`, extracted core).

## G1's tail below its saturation voltage at slow

At ss, -20 C and 1.08 V, code 52 (the 1386.3 Hz code of the trim's search) and the input 70 mV below `vcm` = 0.78 V, G1's tail held 4.9 UT of VDS against its own vdss of 7.9 UT, so it ran in triode, and Q3 rose with the code at slow (2.47 at code 8 and 2.69 at code 63 on the schematic with the first 1 um lead). The pair runs unbalanced there, because the bandpass holds `bp` at `vcm`, and the heavy side's diode (3.1 nA a finger, VGS of 17 UT) leaves the tail little room. The margins below are VDS less vdss for the tail at slow, and the least VDS of G1's diodes and of the follower's output-side input at ff, 70 C, 1.32 and 1.08 V, codes 23 and 38, read from operating-point decks of the schematic channel. Each needs 1 UT at slow and 5 UT at fast.

| Attempt | Tail at slow | Least diode at fast | Follower input at fast |
|---|---|---|---|
| two diodes of 200 um a side, 6 tails (before) | -2.97 UT | 5.79 UT | 5.76 UT |
| four diodes of 100 um a side | -0.50 UT | 3.89 UT | 5.76 UT |
| eight diodes of 100 um a side | +0.72 UT | 2.95 UT | 5.76 UT |
| pair fingers 10 um long, three diodes a side | -1.78 UT | 5.40 UT | 4.78 UT |
| tails on a local diode at a quarter of the density (PMOS copy of 6 tails), three diodes a side | +0.17 UT | 4.45 UT | 5.73 UT |
| the same at half the density, 5 tails | -0.03 UT | 4.88 UT | 5.74 UT |
| three diodes of 220 um a side, 5 tails (now) | -1.63 UT | 5.15 UT | 5.74 UT |

Every change that lowers the heavy side's diode voltage at slow lowers the starved side's at fast by about as much, because the two corners differ mainly in threshold, and a local bias at a lower density is itself a diode that falls under 5 UT at fast. G1 keeps three 220 um diodes a side and 5 tails, which brings Q3 to 2.6 to 2.7 at every corner and improves the tail by 1.3 UT, but the tail still misses the 1 UT rule at slow at the top code. Meeting it needs a G1 whose tail does not sit under two stacked gate-source voltages. The lowpass follower (`ota`, input at `vcm` less 70 mV) shows the same fault in the same run: its tail held 5.3 UT against a vdss of 7.9 UT, and G2's 7.5 UT against 7.9 UT.

## G1's flip mirror under 5 UT with five tails

With 5 tails in place of 6, the `op` bench on the extracted core gave a headroom of -0.20 UT at fast (`signoff sim signoff/guavox.toml op --corner fast`), set by G1's lower flip-mirror diode at code 24, 1.08 V, `vcm` 0.82 V and the input at `vcm`. The table above read the input 70 mV low only, where that diode carries the heavy side's current. The flip mirror of `ota_g1` is now 110 um long in place of 90 um, for 6/5 of the density, and the same bench gives +0.13 UT, set again by G3's lower flip-mirror diode as before.

## Lead linearity on the dr ladder

The lead's voltage is about G R times the signal, so its linearity was read on the `dr` ladder (extracted core, `signoff sim signoff/guavox.toml dr`) against the fixed rppd lead of commit f36b074.

| Input (mV rms) | THD, rppd lead, tt | THD, MOS lead, tt | THD, rppd lead, slow | THD, MOS lead, slow |
|---|---|---|---|---|
| 50 | 0.205% | 0.206% | 0.237% | 0.240% |
| 71 | 0.340% | 0.341% | 0.372% | 0.389% |
| 100 | 0.521% | 0.528% | 0.525% | 0.566% |
| 141 | 0.746% | 0.778% | 0.691% | 0.743% |
| 200 | 1.06% | 1.21% | 1.38% | 1.44% |
| 283 | 1.77% | 2.11% | 2.63% | 2.59% |
| 400 | 3.26% | 3.40% | 3.53% | 3.32% |
| 2%-THD input | 303 mV | 274 mV | 244 mV | 243 mV |
| output noise | 196 uV | 204 uV | 175 uV | 182 uV |
| dynamic range | 63.8 dB | 62.6 dB | 62.9 dB | 62.5 dB |

The MOS lead columns are the present design, whose G1 also changed. Up to 141 mV rms the ladder stays within 8% of the rppd lead's, and the 2%-THD level falls by 10% at typical and by under 1% at slow, while the output noise rises by 4%. The range falls by 1.2 dB at typical and 0.4 dB at slow, and is 62.3 dB at fast.

## Tail drains 400 um from a substrate tap

`layout/bp_core.py` placed one small ptap1 at the source end of every tenth NMOS row, so the drains of the 400 um tail fingers lay 400 um from a tap, which the kit's deck passes because it tests LU.b as an active region touching a tap's halo. The script now draws each tap as a strip along its column and measures the distance from every corner of every source and drain region to the nearest tap of the right kind. On the old placement the check stops the script with "xg1.xt_1 drain lies 400.2 um from the nearest ptap1". With the strips the farthest is 12.8 um.

## Model checks that assumed a centre proportional to the code

The logic testbench required fc/code flat within 5% from code 8 up, which held only for the ideal parameter set. The transistors give 1.33 times the code-32 slope at code 8 and 0.82 times at code 63 (tt, extracted core). The testbench now checks that the centre rises with the code, that codes 1 and 63 bracket the bank centres from 772.9 to 1386.3 Hz, that 1 kHz lies between codes 20 and 45, and that each loaded code gives its own centre within 0.1%, on parameters from the model bench's runs.

## Model offset from the copies' bias

The model took gm from copies of `ota` on their own reference and DAC, and lay 0.82% above the transistors at tt. In the channel the reference carries 0.47% less current than in the copy deck and `vtn` is 1.1 mV lower, so G2 and G3 in place have 0.83% and 0.94% less gm. With gm read in place the error is 0.0055% at tt and 0.0046% at fast (`signoff sim signoff/guavox.toml model`, commit 1d5e3bc).

## No gm at code 1 at slow

At slow the model bench reads no gm from G2 at code 1 in place (g2 -0.6 pS, `signoff sim signoff/guavox.toml model --corner slow`, commit 67a2f1e), whether the codes are read upwards from code 1 or downwards from 63, Read upwards, G3 also had no gm at code 2 and the phase zero at code 1 read 575 Hz. The transistors' own phase zero at code 1 lies above that at code 2 (414 and 91 Hz in the same run), so the channel does not run as a filter on bit 0 alone at ss and -20 C. The cause was not found. The bank never uses code 1, so the bench reads code 1 alone as off where both G2 and G3 measure under 10 pS, says so on its log, and still stops on any other code without gm.

## G2's gain in place lowered by the lead's bias

With the tracking lead in place, the `op` bench read G2's DC gain in place at 42.1 dB at fast (code 24, 1.08 V, input 70 mV below `vcm`, extracted core), against 48.9 dB with the rppd lead. A return copy into `x` three times as long left it at 42.2 dB. Hand decks of the schematic channel at the same point (the `op` bench's netlist at ff and 70 C with the cells swapped, outside the project) then took the lead apart: an ideal current in place of the return copy gave 42.7 dB, an ideal sink in place of the two `vtn` fingers 43.5 dB, both 44.3 dB, and the lead's gate driven from an ideal follower of `x` with no bias path at all 44.2 dB, while an rppd lead gave 49.0 dB. So most of the load was the lead resistor itself: with its gate following `x` ideally, a current of 1.8e-10 S times the move of `x` still flowed into its `x` side in the same deck, and with the body tied to `x` as well (below) the lead loaded `x` no more than the rppd lead did (49.0 dB with ideal sink and return). The likely path is the tunnelling of its 55 um2 of thin-oxide gate (4.7 pA a finger there), which the body effect moves with `x`; no run has told it from the junctions. The lead and its bias diode now sit in a well of their own tied to `x`, which gave 45.9 dB, and one sink finger in place of two gave 47.3 dB. The `op` bench on the extracted core (CI run of a60402b) now reads a least gain in place of 46.6 dB at fast (G3, code 38; G2 47.3 dB) and 50.4 dB at slow.

## Lead bias diode under 5 UT with its body on x

With its body on `x` the bias diode lost its body effect, and at one finger's current its VSG fell to 3.7 UT at fast (code 23, 1.08 V), against the 5 UT that every diode keeps (`op` bench, extracted core). A narrower diode (0.25 x 1 um) or a longer one (0.5 x 4 um) raises the density, but the lead's conductance then moved against the 1 um lead fingers from corner to corner: by -15% at fast and +45% at slow for the narrow one, and by -16% at fast and -26% at slow for the long one, relative to the lead before (hand decks, codes 8, 33 and 63). The diode is now four 0.5 x 1 um segments in series with one gate, each with the lead fingers' own threshold. Its conductance then stays within 0 to +5.5% of the earlier lead's at both corners and every code, and the whole stack keeps 5.5 UT at fast. The `op` bench's headroom rows judge such a stack across its two end nets (row keyword `stack`), because the reverse term of a series chain with one gate is set by the whole chain's VDS.

## Flip-mirror copies at their own VGS at fast

The cascode of each flip mirror holds the copy `xfm` at the lower diode's VGS, 5.2 to 5.5 UT at ff, 70 C and 1.08 V, while the copy needs its own vdss + 1 UT, 6.6 to 6.8 UT. A cascode stronger than the upper diode lifts its source by about n UT ln k. Least margin of the copies at fast, code 24, hand decks of the schematic channel:

| Flip mirror of `ota` (upper diode, cascode) | G2 | G3 | Lowpass |
|---|---|---|---|
| 0.15 x 40, 0.15 x 40 um (before) | -1.19 UT | -1.35 UT | -1.21 UT |
| 0.15 x 40, 0.6 x 40 um | -0.39 UT | -0.64 UT | -0.42 UT |
| 0.15 x 40, 1.2 x 40 um | +0.37 UT | +0.09 UT | +0.33 UT |
| 0.15 x 80, 1.2 x 40 um (now) | +1.94 UT | +1.57 UT | +1.89 UT |
| 0.15 x 80, 0.6 x 20 um | +1.97 UT | +1.62 UT | +1.93 UT |
| 0.15 x 80, 0.3 x 10 um | +2.33 UT | +1.98 UT | +2.29 UT |

G1's copy went from -1.44 to +1.05 UT with a cascode of 2.4 x 110 um. The cascodes' gate sits on the upper diode's node, and on the `codes` bench (extracted core) the wide cascode of `ota` raised the peak gain by 0.2 dB at code 8 and 0.3 dB at code 63 (typical), as a lag in G2 and G3 would. The short 0.3 x 10 um cascode kept the old 12 um2 of gate there but widened the spread over the codes instead (next note). The 1.2 x 40 um cascode stays, with a stronger lead. G1's wide cascode moved the peak gain by 0.05 dB or less. The `op` bench now reads +0.0045 UT at fast, set by G3's lower flip-mirror diode (5.00 UT, as before).

## Peak gain's spread over the codes

The `codes` bench (extracted core, each variant in a copy of the project) gave these peak gains at codes 8 and 63, with the lead on `x` and its four-segment diode:

| Flip-mirror cascode of `ota`, lead fingers | Typical | Fast | Slow |
|---|---|---|---|
| 0.15 x 40 um (before), five of 5 um | +0.49 / -0.36 dB | +0.40 / -0.44 dB | |
| 0.3 x 10 um, five of 5 um | +0.45 / -0.47 dB | +0.37 / -0.56 dB | +0.36 / -0.45 dB |
| 0.6 x 20 um, five of 5 um | +0.50 / -0.38 dB | +0.43 / -0.45 dB | |
| 1.2 x 40 um, five of 5 um | +0.71 / -0.01 dB | +0.67 / -0.02 dB | +0.59 / -0.07 dB |
| 1.2 x 40 um, four of 5 um | +0.62 / -0.07 dB | +0.56 / -0.09 dB | |
| 1.2 x 40 um, three of 5 um | +0.48 / -0.16 dB | +0.39 / -0.20 dB | +0.39 / -0.19 dB |
| 1.2 x 40 um, two of 5 um | +0.20 / -0.34 dB | +0.06 / -0.42 dB | +0.16 / -0.35 dB |
| 1.2 x 40 um, two of 6 um (now) | +0.33 / -0.25 dB | +0.21 / -0.32 dB | +0.27 / -0.27 dB |

The wide cascode raises code 63 more than code 8, which cancels part of the fall that the lead alone leaves between the two, and a stronger lead brings both ends down. Why the cascode's effect grows with the code was not isolated by a run. The spread is now 0.53 to 0.58 dB at every corner, against 0.67 to 0.81 dB in the CI run of 4a18845, and Q3 at the bank's codes lies between 2.71 and 2.77. The lead is about 2.2 times the resistance it was, so its voltage is a larger share of the signal. On the `dr` ladder at typical the 2%-THD input is 265 mV rms, against 274 mV before, and the range is 62.3 dB.

## Tails at slow: a lower density and wider pairs

At ss, -20 C and 1.08 V, code 51 or 52, every tail is short of its vdss + 1 UT, worst the lowpass's with its inputs 70 mV below `vcm` (-3.5 UT). A tail's saturation voltage is set by its inversion level, and every device on `vtn` shares the tail bias diode's gate-source voltage and so its inversion level, whatever its width or length. A lower density for the tails is therefore a lower VGS for that diode, which must keep 5 UT at ff and 70 C. Least margins from hand decks of the schematic channel (tail at slow, code 52; tail bias diode at fast, code 24):

| Attempt | G1 | G2, G3 | Lowpass | Tail bias diode at fast |
|---|---|---|---|---|
| tails and bias diode 400 um long (now) | -2.63 UT | -1.31 UT | -3.56 UT | +1.00 UT |
| 200 um, twice the density | -1.48 UT | -0.07 UT | -2.47 UT | -0.28 UT |
| 100 um, four times the density | -0.59 UT | +0.85 UT | -1.64 UT | -1.48 UT |
| pair fingers twice as wide | -1.94 UT | -0.56 UT | -2.91 UT | +1.00 UT |
| pair fingers four times as wide | -1.19 UT | +0.24 UT | -2.20 UT | +1.00 UT |

The 100 um tails with the four-fold pairs would leave only the lowpass short (about -0.3 UT, from adding the two rows, not from a run), but the tail bias diode would then sit 1.5 UT under its 5 UT at fast, and the wider pairs put four times the gate on `x` (G3's input) and on `bp`. Meeting the row needed a tail bias whose drain is lifted above its gate, together with that lower density. The next notes record it ("Tail bias with a lifted drain").

## Logic fault that stopped the bench

Once code 1 could read as off in the slow parameters, the shift-reversal fault loaded code 1 where code 45 was expected, and the centre meter stopped the slow run on a frozen model instead of counting a failure, so the sign-off saw no figure and did not count the fault as caught (`signoff run signoff/guavox.toml`, commit 2c3696f). The bench now counts a loaded code that is off as a failure before it measures, and the fault gives 910 failures.

## Start-up stopped at the cold crossing with a high supply

At ss, -20 C and 1.32 V with wcs passives (the `ss_cold_high` crossing), the `startup` bench stopped on a timestep too small at node `cmdiv` once the pull-down `xsd` had become 1 x 70 um, so the start-up row got no figure there. In an earlier crossing run it was the held start that stopped. On commit 3c5438e it was the 1 us ramp, at 263.6 us (`signoff sim crossings/guavox.toml startup --corner ss_cold_high`, extracted core). A hand deck of that run with the nodes saved shows that the reference had already started. At the stop `xn4` carried 15.40 nA against its running 15.44 nA, `vbn` was 0.31 V and `kick` had fallen to 26 mV, while `vtn` was rising through 0.22 V and the transconductors were coming up. The solver had been taking its full 10 us step and could not converge the next one at any size, so the fault lay in the step control and not in the circuit. With the truncation-error factor trtol at 1 in place of 7 (as in the `chan` bench) the same deck ran through and the reference settled within 1% at 245.8 us.

The bench now sets trtol=1 before its three starts. Its check and its limits are unchanged. At the crossing the three starts settle in 245.8, 0 and 215.3 us (1 us ramp, 10 ms ramp, held start), against 120 us with the earlier 0.5 um pull-down, most likely because the stronger pull-down ends the injection sooner (not isolated by a run). The sign-off corners give 203.7 us at typical, 396.4 us at slow and 125.7 us at fast (each the 1 us ramp, against 203, 397 and 118 us in the note on the start-up pull-down above), from `signoff sim signoff/guavox.toml startup` at each corner with the extracted core. The crossing run took 4.7 minutes.

## Tail bias with a lifted drain

The tails were 0.15 x 400 um fingers on a 26-finger diode of the same size. Two faults met there. At ff and 70 C the fingers lost 9 to 12% of their copy to gate current, more as they warmed, which made the fast corner's drift 4.21% (CI run of a60402b, extracted core) against the 3% stretch. At ss and -20 C the tails ran in moderate inversion, and the lowpass tail kept only 5.32 UT of VDS against its vdss of 7.81 UT + 1 (headroom -3.49 UT). A lower tail density lowers that vdss but also the bias diode's VGS, which has to stay at 5 UT at ff and 70 C while it is a diode. The fix sets the bias device's drain apart from its gate, so it no longer needs that density.

| Attempt | Headroom at slow (lowpass tail) | Drift at fast | Run |
|---|---|---|---|
| 400 um tails on a diode (before) | -3.49 UT, code 51 | 4.21% | CI run of a60402b, extracted core |
| low-voltage cascode input: 26 fingers of 0.15 x 25 um under a 1 x 1 um cascode with its gate at an ideal 0.35 V, gate of the bias device on the cascode's drain | not run | not run | hand deck at ff, 70 C, 1.32 V: the bias device's VDS is 1.51 UT at code 18 and 2.16 UT at code 32 |
| level shift (0.15 x 400 um NMOS diode from the bias device's drain to `vtn`, one sink finger), 100 um tails | -1.28 UT, code 49 | 1.51% | `op` and `drift` benches, schematic core |
| the same, 50 um tails | -0.68 UT | | hand deck, schematic, code 49 |
| the same, 25 um tails | -0.27 UT | | hand deck, schematic, code 49 |
| 100 um tails, pairs 0.15 x 15 um | -1.06 UT | | hand deck, schematic, code 49 |
| 50 um tails, pairs 0.15 x 15 um | -0.44 UT | | hand deck, schematic, code 49 |
| 50 um tails, pairs of `ota` 0.3 x 30 um | +0.10 UT | | hand deck, schematic, code 49 |
| 25 um tails, pairs of `ota` 0.3 x 30 um | +0.51 UT | 1.49% | hand deck and `drift` bench, schematic |
| the same with 12 tails in `ota`, level shift 600 um long, 26 bias fingers | +0.36 UT, code 55 | | `op` bench, extracted core |
| the same with 28 bias fingers (now) | +0.38 UT, code 59 | 1.24% (slow 1.69%) | sign-off run of 2a78c46, extracted core |

In the low-voltage cascode the bias device's gate sits on the cascode's drain, so its VDS is its VGS less the cascode's VDS. At ff and 70 C `vtn` falls to 1.5 to 2.2 UT with short tails, so the device sits below its own VGS whatever the cascode's gate voltage, and that attempt went no further. The level shift lifts the drain instead. The DAC current enters the bias device's drain (`lift`), a dense NMOS diode `xsh` from `lift` to `vtn` lifts that drain by its own VGS, and one finger `xb` sinks the diode's current at `vtn`. At the fast corner's trimmed code `vtn` sits at 1.2 UT and `lift` at 7.1 UT, against the bias device's vdss + 1 UT of 5.3 UT (hand deck, schematic, 1.08 V). `xb` is itself a diode at VDS = `vtn`, and its reverse term acts on 1/26 of the DAC current only. The codes for 1386.3 Hz in the two `op` rows differ because the first was found at the corner's own temperature and supply and the last at 27 C and 1.2 V.

The pairs of `ota` moved the tail more than their length did. Halving the pair's length gained 0.2 UT, and doubling its width gained 0.8 UT, because a 0.15 um finger's threshold is raised by its narrow width. The wider pairs raised G2 and G3, and Q3 at typical went from 2.74 to 2.83 (`ac`, schematic, code 24). Twelve tails in `ota` in place of 13 brought it to 2.67 on the schematic and 2.62 on the extracted core.

With 25 um tails, gate current takes 0.02 to 0.17% of the DAC current at ff (hand deck of the schematic channel, codes 20 and 31, 27 and 70 C), against 9 to 12% for the 400 um tails. The tail copy now rises with temperature instead, by about +260 to +430 ppm/K (budget bench). At fast and code 20 a tail finger carried 2.3% more than a finger of the bias device at 27 C and 3.6% more at 70 C (hand deck, schematic). The tails sit at a larger VDS than the bias device, so their drain-induced barrier lowering is the likely cause, which no run has isolated.

## Tail bias loop rang at slow

The bias device, the level shift and `vtn` form a loop whose dominant pole is the tails' gate on `vtn`, with a second pole at `lift`, which carries little capacitance. A 0.2 nA step into `vtn` overshot by 40% at ss, -20 C and code 63, by 22% at typical and by 5.7% at fast (hand decks, schematic). A capacitor across the level shift that is large against the capacitance at `lift` holds the pair of poles at a damping of one or more, and one 1 pF cap_cmim unit from `lift` to `vtn` brought the overshoot to 2.7% or less in the same hand decks. On the final circuit (600 um level shift, 28 bias fingers) the `stability` bench, which steps `vtn` at the trimmed code and at code 63 and prints the overshoot, still gave 8.5% at slow and code 63 (CI run of 2a78c46, extracted core), against the own row `bias_overshoot` of 10%. The longer level shift's gate at `lift` is the likely cause, which no run has isolated. Two units gave 6.6% at slow, 0.27% at typical and 0.96% at fast (`stability` bench, extracted core), but with them the whole-channel `chan` transient from power-up did not finish within the sign-off's 30 minutes at typical and slow (two runs of `.ci/run` on commit 0b85af7, started together), where one unit had finished in 18 minutes. The circuit keeps one unit, and the remaining ring at slow was not traced further.

## Level shift under 5 UT at fast

With the level shift 0.15 x 400 um long, the `op` bench (extracted core) read its VDS at 4.96 UT at ff, 70 C, 1.08 V and code 20, against the 5 UT of a diode. At 600 um it keeps 5 UT or more there. At ss and -20 C it lifts the drain by 0.43 V, and the DAC units keep 0.39 V at 1.08 V and code 59, the top bank code there.

## G2's gain in place with short lead sinks

The lead's bias sink and return copy follow the tails, so at first they became single 0.15 x 25 um fingers. G2's gain in place then fell to 45.97 dB at fast (code 31, 1.08 V, input 70 mV below `vcm`, `op` bench, extracted core), under the 46 dB row. The sink's drain follows `x` through the lead's bias diode, so the sink's output conductance loads `x`. G2's gain in place from hand decks of the schematic channel at ff, 70 C (code 31) and ss, -20 C (code 55), both at 1.08 V:

| Lead sink and return copy | Fast | Slow |
|---|---|---|
| one 0.15 x 25 um finger | 45.4 dB | 47.8 dB |
| four 0.15 x 100 um fingers | 45.6 dB | 46.0 dB |
| eight 0.15 x 200 um fingers | 45.7 dB | 45.3 dB |
| sixteen 0.15 x 400 um fingers | 45.7 dB | 44.7 dB |
| one 0.15 x 400 um finger, 1/16 of the current | 48.3 dB | 52.5 dB |
| two 0.15 x 25 um fingers over two, one gate (now) | 46.9 dB | 50.3 dB |

The long parallel fingers drew more current than their W/L suggests at these gate voltages and loaded `x` more, and a single 400 um finger carries too little current for the lead. Two upper 25 um segments over two lower ones, all on `vtn`, hold the lower pair's drain still. The `op` bench (extracted core) now reads 47.4 dB at fast (G3) and 50.4 dB at slow. The headroom table judges the upper segments by their vdss and leaves the lower ones, which run in triode under them, out.

## Lead against its bias diode at the corners

The lead had two 6 x 1 um fingers and its bias diode four 0.5 x 1 um segments in series. The kit's narrow-width parameters move differently at each corner, so with the lead and its diode alone on an ideal 1.3 nA sink the lead's conductance came out at 0.85, 0.73 and 0.57 of its designed 96 x I / UT at ss, tt and ff (27 C), and 0.53 to 0.60 over -20 to 70 C at ff. The lead is now 19 fingers of the segments' own 0.5 x 1 um (designed ratio 76), which gives 0.91 to 0.94 at ss, tt and ff from -20 to 70 C (hand deck of the lead and diode alone). It keeps 3.55 uS at typical and 27 C, against 3.55 uS before.

| Corner | Two 6 x 1 um fingers, -20 / 27 / 70 C | 19 fingers of 0.5 x 1 um, -20 / 27 / 70 C |
|---|---|---|
| ss | 0.848 / 0.853 / 0.860 | 0.924 / 0.934 / 0.942 |
| tt | 0.715 / 0.735 / 0.752 | 0.919 / 0.930 / 0.938 |
| ff | 0.535 / 0.572 / 0.602 | 0.913 / 0.924 / 0.935 |

The matched lead did not narrow the corner spread of the peak gain. On the extracted `codes` bench (commit e6d58cf, before the tail bias change) the peak gain at codes 8 and 63 went from +0.21 / -0.32 dB to +0.38 / -0.23 dB at fast, and from +0.27 / -0.27 dB to +0.17 / -0.33 dB at slow, so the weaker lead at fast had been offsetting a lag that is larger there. Its cause, likely in the mirrors of the OTAs, was not isolated by a run.

## Lowest codes lost in the operating point

With the lifted tail bias, the `model` bench stopped at typical and slow (`make model-params` on commit c45142d). At typical the model's centre meter found no ringing at code 1, whose gm read 96 pS, and at slow G2 read 4.7 pS at code 2. In hand decks of the schematic channel the operating point at those codes fails its Newton, gmin and source stepping, and ngspice's transient operating point then ends with the reference off (`vbp` 64 mV under `vdd` at typical, the DAC's current near zero and `bp` near 0 V). A transient that steps the code from 4 down to 1 at typical, or to 2 at slow, and holds it for 29 ms ends with the reference running, `vtn` at 35 and 166 mV and `bp` at `vcm`, so the channel runs there and the fault lies in the solver. Nodesets for `vtn` and the bias device's drain, more iterations and a shunt conductance did not bring the operating point back, and two sink fingers or a shorter level shift mended one corner and broke another. The `model` bench now reads the reference current at each code's operating point. Below code 4, far under every code that the bank uses, a code whose operating point lost the reference is left unmeasured and has no centre in the model, and anywhere else such a code stops the bench. The logic testbench needs a centre from code 4 up. The note "No gm at code 1 at slow" above is likely the same fault, which no run on that earlier circuit has checked.

## 1 kHz code at the edge of its window at fast

With 26 fingers in the tail bias against 12 in each tail of `ota`, the trimmed codes were 27 at typical, 35 at slow and 20 at fast, since the short tails no longer lose current to their gates. The logic testbench then failed once on the fast corner's parameters ("1 kHz outside codes 20 to 45"), because code 20 already lay at 1013.8 Hz (model bench on commit addbbe0). The tail bias now has 28 fingers, which lowers every tail's current by 7% at a given code, and the trimmed codes are 29, 37 and 22 (`ac`, extracted core, commit c19894a). Q3 and the peak gain are unchanged within 0.002 and 0.01 dB, because every tail moves together.

## Tuning floor at the fast corner

At ff and 70 C the 0.15 x 25 um tails carry about their code-8 current with `vtn` at 0 V, so below code 8 the tails no longer follow the DAC. The phase zero at fast is 512, 517, 528 and 568 Hz at codes 1, 2, 4 and 8, against 811 Hz at code 16 (`model` bench on commit c19894a, extracted core), and `vtn` sits at 8 mV at code 8 (hand deck, schematic). With the 400 um tails the phase zero at fast was 141.4 Hz at code 1 (`model` bench in the CI run of a60402b). The bank's lowest centre in the 1 kHz range, 772.9 Hz, takes code 15 at fast, above the floor, so no row moves. Longer or narrower tails would lower the floor but bring back their saturation voltage at ss and -20 C, so the floor stays. The bank placement covers 700 Hz to 1.4 kHz, so no placed centre falls below the floor.

## Range switches: one NMOS to vss leaked from the node

The first cut put the bottom plates of C1's and C2's switched units on vss through one NMOS each, with a PMOS from the node to the plate for the 4 kHz range. In that range the NMOS holds the node's full 0.8 V with its gate at 0 V, and at ff and 70 C the kit's lv NMOS leaks there: 5.9 nA for 1 x 0.5 um, 0.23 nA for 0.15 x 0.13 um, 1.9 nA for two 1 x 0.5 um in series, and 0.55 nA for a 0.15 x 25 um finger (hand deck of single devices, `vds` 0.8 V). A DC current of 2 nA out of `bp` moves it by 70 mV against G1's 27 nS at the fast corner's 1 kHz code. The NMOS is now two in series whose middle is lifted to `vdd` in the 4 kHz range, so the upper one sits at -0.8 V from gate to source. The PMOS that shorts the plate to its node is off at `vcm` - `vdd` and leaks 1.8 pA at ff and 70 C, and a PMOS clamp at `vds` = 0 carries 0.3 pA (hand decks).

## Tails in power-down

With `vtn` pulled to vss, each 0.15 x 25 um tail finger still passes 0.55 nA at ff and 70 C and 17 pA at typical (hand deck, `vds` 0.8 V), and the channel has about 60 of them, so the sleep current would have been near 30 nA at fast and 1 nA at typical. Every tail, the tail bias and the lead's sinks now return through `foot`, which one 0.5 x 0.13 um NMOS in `dac6` ties to vss while running. In power-down `foot` floats up, the tails sit below zero from gate to source, and the sleep current is 0.83 nA at typical and 11.6 nA at fast (CI run of e5fd1e9, extracted core). The foot switch's drop cancels in the tails' gate-source voltage, because the tail bias returns through it too.

## Second G1 for the wide mode

A second `ota_g1` with its tails' sources lifted to `vdd` while `q` is low doubled G1 exactly (Q3 1.29 to 1.34 at the three corners, hand decks of the schematic channel with the drawn core's wiring added as capacitors). With `q` low, though, every inner node of that OTA runs on picoamperes, and the operating point at ss and -20 C failed its Newton, gmin and source stepping and ended with the reference off (`vbp` 30 mV under `vdd`). Removing the second OTA alone brought the operating point back. G1 now has nine more tail fingers on `wfoot`, the same lifted source, so its pair and diodes carry 2.8 times the current in the wide mode. Since they leave weak inversion, 2.8 times the current doubles G1: six more fingers gave Q3 1.50 to 1.56, eight gave 1.34 to 1.40, ten gave 1.22 to 1.28, and nine give 1.28 to 1.30 on the drawn core (CI run of e5fd1e9).

## The 4 kHz range: stay capacitance and the lead's bias

Every attempt below ran the 4 kHz range at typical, slow and fast. The first two were hand decks of the schematic channel with the drawn core's wiring added as capacitors, and the others used `modes` or `codes4k` on the drawn core.

| Attempt | Stay capacitance | Lead bias in the 4 kHz range | Result |
|---|---|---|---|
| 1 | two units of C1 and of C2 | the 1 kHz range's bias over 4.4 | range ratio 4.8, peak gain +2.6 dB and Q3 3.3 at the 1 kHz code (typical) |
| 2 | two units | about a tenth, from two 0.15 x 230 um segments | peak gain near 0 dB but Q3 3.2 to 3.5 from code 10 to 55 (typical); a larger C2 than C1 in this range brought Q3 down (attempt 3) |
| 3 | 1.5 pF of C1 and 3 pF of C2, from split units | two segments of 130 to 160 um | Q3 2.3 to 2.5, peak gain +0.8 / -0.3 dB at codes 10 and 55 (typical), but +1.05 dB at slow's lowest bank code and -1.04 dB at fast's highest |
| 4 | as 3 | 25, 25 and 220 um in series (then 120 um) | on the drawn core -0.33 and -1.63 dB at codes 10 and 28 (typical), and the fit of code 43 fails (residual 0.053 against 0.05) |
| 5 | as 3 | six 25 um segments in series | -0.38 and -1.40 dB at codes 10 and 28 (typical), -0.91 and -1.88 dB at slow's end codes 12 and 56 |
| 6 (now) | as 3 | four 25 um segments in series | +0.82 dB at code 10 (typical), +0.17 and -1.08 dB at slow's codes 12 and 56, +1.29 dB at fast's code 8, and the fit fails at the top code at typical and fast |

A long segment's current rises against the tails' from ff to ss and a 25 um segment's falls, so the lead's corner spread changes sign between attempts 3 and 5. The spread over the code between the range's two bank end codes stays 1.2 to 2 dB at every corner, which the +/- 1 dB window cannot hold. At the top code the response also departs from second order, so the fit's residual passes 0.05: at code 43 at typical (attempt 6) the phase at the peak is -4.4 degrees, the phase half an octave below the centre sits 10 degrees under a second-order response's, and the upper skirt flattens to -18.7 dB at four times the centre against -19.8 dB. Likely causes, not isolated by a run, are G1's flip mirror, which carries its damping input, and the lead's zero near three times the centre. The mirrors' lag grows with the centre frequency at a fixed current, so the 4 kHz range needs faster mirrors or more current, against the plan's rule that the range costs no power. The rows `peak_gain_4k` and `q3_4k` stand in the pending list with these figures.

## Sleep at slow: timestep too small

The `sleep` bench at ss and -20 C stopped on a timestep too small 1.5 ms into power-down, at the next channel's supply branch, while every node of the sleeping channel moved on femtoamperes. The transient now runs with `trtol` 1, as the start-up bench does.
