# Real-number model

`guavox_model` (`model/guavox_model.sv`) is a real-number SystemVerilog model of the channel for Icarus (`iverilog -g2012`). It integrates the state equations of the gm-C bandpass and the lowpass on a fixed time step:

    C1 dbp/dt = g1 (gain vin - bp) + g3 (x - vcm)
    C2 dx/dt  = g2 (vcm - bp)
    C3 dlp/dt = g (vin - lp)

Here g2 = g3 = g is the transconductance of one `ota` at the applied code, and g1 = g sqrt(C1/C2) / Q3, which gives the bandpass its Q3. The bandpass then has its peak, of height `gain`, in phase with the input at fc = g / (2 pi sqrt(C1 C2)). The signs follow `bp_core`: G1 drives `bp` from `vin` against its own output, G2 drives `x` from `vcm` against `bp`, and G3 drives `bp` from `x` against `vcm`. The lead resistor in series with C2 cancels the lag of the OTA mirrors in the circuit, so the model has neither the lag nor the resistor. Voltages are absolute, and the model rests at `vcm` = 0.8 V.

## Ports and parameters

| Name | Kind | Meaning |
|---|---|---|
| `code` | input `logic [5:0]` | DAC code. Code 0 turns the transconductors off. An unknown code holds the states |
| `vin` | input `real` | channel input in volts, at rest 0.8 V |
| `bp` | output `real` | bandpass output in volts |
| `lp` | output `real` | lowpass output in volts |
| `STEP_NS` | parameter, 10000 | time step in ns |
| `VCM` | parameter, 0.8 | rest level in volts |

`vin` is sampled at every multiple of `STEP_NS`, taken as a straight line between samples, and `bp` and `lp` are updated in the same time step by a fourth-order Runge-Kutta step. With the 10 us step the centre of the nominal set is within 4e-6 of its exact value up to code 63, and the gain at the centre is 0.9997.

The task `load_params(path)` must be called before the first step. It reads a text file of `name value` lines and one `gm CODE VALUE` line for each of the 64 codes, with `#` starting a comment line. A missing file, a missing, repeated or unknown name, a negative or non-numeric value or any extra field stops the simulation with `$fatal`.

| Name | Unit | Meaning |
|---|---|---|
| `c1`, `c2`, `c3` | F | integrating capacitance at `bp`, `x` and `lp` |
| `q3` | | Q3 of the bandpass |
| `gain` | | peak gain of the bandpass |
| `gm CODE` | S | transconductance of one `ota` at that code |

`model/tt.params`, `model/slow.params` and `model/fast.params` are the model bench's parameters at each corner, copied from a run by `model/run_params.py` (`make model-params`). Each file names its command, commit and netlist in its first lines. The logic testbench runs on all three.

## Centre meter

`centre_meter` (`model/centre_meter.sv`) drives `vin` and reads `bp`. Its task `measure(fc_hz)` returns the frequency where bp over vin has zero phase, at the code applied. It finds a first estimate from the ringing after a small step, then runs a secant search on tones, settling 10 cycles and fitting the sine and cosine over one cycle at each frequency, until the estimate moves by less than 1e-5. Its `STEP_NS` must equal the model's, because it changes `vin` half a step before each model sample. It returns 0 when `bp` does not answer a step at all, as at code 0, and stops with `$fatal` when it finds no zero-phase crossing. A code takes about 30 ms of Icarus time on average, and code 1, near 40 Hz, about 0.3 s.

## Model bench

The `model` bench (`model/bench.py`, a command bench of `signoff/guavox.toml`) takes every parameter from simulations at the corner in hand:

- The channel, as in the `ac` bench, is trimmed to 1 kHz at 27 C and 1.2 V and then returned to the corner. Its AC response gives the centre, Q3 and peak gain through `measure/fit.py`.
- The node capacitances come from the AC admittance at the transistors' centre, through a 1 uF probe. C1 is read at `bp` with `vin` driven alongside (so that G1 carries no signal) and `x` tied down. C2 is read at `x`, with the MOS lead and C2 behind it and `bp` tied down. C3 is read at `lp` with `vin` driven alongside. They include the drawn core's wiring and the devices on each node, and they follow the kit's cap_cmim corners.
- gm is the geometric mean of G2 and G3 read in place in the channel at every code, each from the current into a 1 uF tie on its output node with its input driven. Codes run down from 63, and each is read at the trimmed centre scaled by the code.
- The transistors' phase-zero centre is read at codes 1, 2, 4, 8, 16, 24, 32, 40, 48, 56 and 63, and `tuning_error_pct` is the worst model error over them.

The bench writes `model.params` and runs `model/centres_tb.sv` for codes 1 to 63 into `centres.txt` (lines `code fc_hz`), all in its run folder. It exits non-zero when a simulation fails or a result is missing, garbled or out of range.

| Figure | Meaning |
|---|---|
| `fc_error_pct` | 100 x abs(model - transistors) / transistors for the phase-zero centre at the trimmed code |
| `bank_error_pct` | the worst, over the bank centres 100 x 80^(k/15) Hz between 700 Hz and 1.4 kHz, of the smallest error of any code's model centre |
| `code`, `fc_hz`, `model_fc_hz`, `q3`, `peak_db` | trimmed code, the transistors' centre, the model's centre, Q3 and peak gain |
| `c1_pf`, `c2_pf`, `c3_pf`, `g2_ns`, `g3_ns` | measured capacitances, and the gm of G2 and G3 in place at the trimmed code |
| `tuning_error_pct` | the worst model error against the transistors' phase-zero centre over eleven codes from 1 to 63 |

## Results

From the `model` bench in the sign-off run of commit a60402b (`signoff run signoff/guavox.toml` in a run of `.ci/run` on a clean clone; `signoff sim signoff/guavox.toml model --corner CORNER` runs one corner), with the filter core extracted and the other cells as schematics. gm is read in place in the channel, and both centres are phase zeros of `bp` over `vin`.

| Corner | Code | Transistors | Model | fc_error_pct | bank_error_pct | tuning_error_pct | C1 | C2 | C3 | Q3 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 993.58 Hz | 993.91 Hz | 0.033 | 1.77 | 0.28 | 12.66 pF | 12.49 pF | 12.44 pF | 2.74 |
| slow | 33 | 1013.98 Hz | 1014.33 Hz | 0.034 | 0.18 | 0.26 | 13.86 pF | 13.69 pF | 13.65 pF | 2.72 |
| fast | 23 | 967.07 Hz | 967.54 Hz | 0.049 | 0.59 | 0.42 | 11.46 pF | 11.29 pF | 11.22 pF | 2.76 |

`tuning_error_pct` is the worst model error against the transistors' phase zero over codes 1, 2, 4, 8, 16, 24, 32, 40, 48, 56 and 63 (code 1 left out at slow, where the model reads it as off). The specification limits are 3% for the model's agreement and 4% for the bank placement. The codes that the model picks for 772.9, 1035.1 and 1386.3 Hz are 19, 29 and 43 at typical, 23, 34 and 51 at slow, and 17, 25 and 38 at fast.

Before gm was read in place, the model's centre lay 0.82% above the transistors' at typical (sign-off run of commit c81945c). That offset came from the copies' bias. In the channel the reference's resistor carries 0.47% less current than in the copy deck at the same corner and code, and `vtn` sits 1.1 mV lower at code 27, so G2 has 0.83% and G3 0.94% less gm in place (run of commit 1d5e3bc). Why the reference runs lower in the channel was not found.
