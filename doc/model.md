# Real-number model

`guavox_model` (`model/guavox_model.sv`) is a real-number SystemVerilog model of the channel for Icarus (`iverilog -g2012`). It integrates the state equations of the gm-C bandpass and the lowpass on a fixed time step:

    C1 dbp/dt = g1 (gain vin - bp) + g3 (x - vcm)
    C2 dx/dt  = g2 (vcm - bp)
    C3 dlp/dt = g (vin - lp)

Here g2 = g3 = g is the transconductance of one `ota` at the applied code, and g1 = g sqrt(C1/C2) / Q3, which gives the bandpass its Q3. The bandpass then has its peak, of height `gain`, in phase with the input at fc = g / (2 pi sqrt(C1 C2)). The signs follow `bp_core`: G1 drives `bp` from `vin` against its own output, G2 drives `x` from `vcm` against `bp`, and G3 drives `bp` from `x` against `vcm`. The lead resistor in series with C2 cancels the lag of the OTA mirrors in the circuit, so the model has neither the lag nor the resistor. Voltages are absolute, and the model rests at `vcm` = 0.8 V.

## Modes

The two mode inputs follow the channel's pins of the same names.

| `rng` | `q` | C1, C2, C3, Q3, gain | g1 | Q3 of the model |
|---|---|---|---|---|
| 0 | 0 | `c1`, `c2`, `c3`, `q3`, `gain` | g sqrt(C1/C2) / Q3 | `q3` |
| 1 | 0 | `c1_4k`, `c2_4k`, `c3_4k`, `q3_4k`, `gain_4k` | g sqrt(C1/C2) / Q3 | `q3_4k` |
| 0 | 1 | as for `rng` = 0 | 2 g sqrt(C1/C2) / Q3 | `q3` / 2 |
| 1 | 1 | as for `rng` = 1 | 2 g sqrt(C1/C2) / Q3 | `q3_4k` / 2 |

In the 4 kHz range (`rng` = 1) the channel switches most of its capacitor units off C1, C2 and C3, so the model uses the node capacitances, Q3 and peak gain measured in that range. The model takes gm to be the same in both ranges, since the code alone sets the tail currents, so every centre rises by sqrt(C1 C2 / (C1_4k C2_4k)). In the wide mode (`q` = 1) the channel switches in a second G1, so the model doubles g1. Q3 halves, the centre stays and the peak gain stays at `gain`, because G1 both drives and damps `bp`. The power-down pin `pd` is not modelled.

## Ports and parameters

| Name | Kind | Meaning |
|---|---|---|
| `code` | input `logic [5:0]` | DAC code. Code 0 turns the transconductors off |
| `rng` | input `logic` | 4 kHz range when high, 1 kHz range when low |
| `q` | input `logic` | wide mode (Q3 halved) when high |
| `vin` | input `real` | channel input in volts, at rest 0.8 V |
| `bp` | output `real` | bandpass output in volts |
| `lp` | output `real` | lowpass output in volts |
| `STEP_NS` | parameter, 10000 | time step in ns |
| `VCM` | parameter, 0.8 | rest level in volts |

An unknown `code`, `rng` or `q` holds the states, so that a register still in reset leaves the filter at rest.

`vin` is sampled at every multiple of `STEP_NS`, taken as a straight line between samples, and `bp` and `lp` are updated in the same time step by a fourth-order Runge-Kutta step. The coefficients of a step are worked out again whenever the code, range or mode changes. With the 10 us step the centre of the nominal set is within 4e-6 of its exact value up to code 63 in the 1 kHz range. In the 4 kHz range the error grows with frequency to 2e-4 at 6 kHz, 1.1e-3 at 9.3 kHz and 2e-3 at 11 kHz. The straight-line input scales a tone by sinc^2(f STEP_NS), so the gain at the centre is 0.9997 at 1 kHz and 0.995 at 4 kHz.

The task `load_params(path)` must be called before the first step. It reads a text file of `name value` lines and one `gm CODE VALUE` line for each of the 64 codes, with `#` starting a comment line. Every name below is required. A missing file, a missing, repeated or unknown name, a negative or non-numeric value or any extra field stops the simulation with `$fatal`.

| Name | Unit | Meaning |
|---|---|---|
| `c1`, `c2`, `c3` | F | integrating capacitance at `bp`, `x` and `lp` in the 1 kHz range |
| `q3` | | Q3 of the bandpass in the 1 kHz range |
| `gain` | | peak gain of the bandpass in the 1 kHz range |
| `c1_4k`, `c2_4k`, `c3_4k` | F | integrating capacitance at `bp`, `x` and `lp` in the 4 kHz range |
| `q3_4k` | | Q3 of the bandpass in the 4 kHz range |
| `gain_4k` | | peak gain of the bandpass in the 4 kHz range |
| `gm CODE` | S | transconductance of one `ota` at that code |

The function `centre_hz(code, range)` returns the centre that the parameters give at a code, with `range` 0 (the default) for the 1 kHz range and 1 for the 4 kHz range.

`model/tt.params`, `model/slow.params` and `model/fast.params` are the model bench's parameters at each corner, copied from a run by `model/run_params.py` (`make model-params`). Each file names its command, commit and netlist in its first lines. The logic testbench runs on all three.

## Centre meter

`centre_meter` (`model/centre_meter.sv`) drives `vin` and reads `bp`. Its task `measure(fc_hz)` returns the frequency where bp over vin has zero phase, at the code applied. It finds a first estimate from the ringing after a small step, then runs a secant search on tones, settling 10 cycles and fitting the sine and cosine over one cycle at each frequency, until the estimate moves by less than 1e-5. Its `STEP_NS` must equal the model's, because it changes `vin` half a step before each model sample. It returns 0 when `bp` does not answer a step at all, as at code 0, and stops with `$fatal` when it finds no zero-phase crossing. A code takes about 30 ms of Icarus time on average in the 1 kHz range, and code 1, near 40 Hz, about 0.3 s.

## Model bench

The `model` bench (`model/bench.py`, a command bench of `signoff/guavox.toml`) takes every parameter from simulations at the corner in hand:

- The channel, as in the `ac` bench, is trimmed to 1 kHz at 27 C and 1.2 V and then returned to the corner. Its AC response gives the centre, Q3 and peak gain through `measure/fit.py`.
- The node capacitances come from the AC admittance at the transistors' centre, through a 1 uF probe. C1 is read at `bp` with `vin` driven alongside (so that G1 carries no signal) and `x` tied down. C2 is read at `x`, with the MOS lead and C2 behind it and `bp` tied down. C3 is read at `lp` with `vin` driven alongside. They include the drawn core's wiring and the devices on each node, and they follow the kit's cap_cmim corners.
- gm is the geometric mean of G2 and G3 read in place in the channel at every code, each from the current into a 1 uF tie on its output node with its input driven. Codes run down from 63, and each is read at the trimmed centre scaled by the code.
- The transistors' phase-zero centre is read at codes 1, 2, 4, 8, 16, 24, 32, 40, 48, 56 and 63, and `tuning_error_pct` is the worst model error over them.
- A second deck holds the trimmed code with `rng` high (source `vrng` at the corner's supply) from its first operating point. Its AC response gives `q3_4k` and `gain_4k`, and C1, C2 and C3 are read as above at its own phase-zero centre.
- A third deck does the same with `q` high (source `vq`) in the 1 kHz range, for the transistors' Q3 in the wide mode. The model does not take it as a parameter, and it is reported to check the halving.

The 4 kHz range and the wide mode run in decks of their own because, with the mode pin switched inside the channel deck, every other operating point came out with the reference off. Every AC analysis that gives a parameter records the reference current of its operating point, and the bench stops when one lies outside 10 to 40 nA.

The bench writes `model.params` and runs `model/centres_tb.sv` for codes 1 to 63 in each range, into `centres.txt` and `centres_4k.txt` (lines `code fc_hz`). Between codes the testbench rests for 15 decay times of the last centre, because ringing left from the last tone spoils the meter's first estimate at a Q3 near 6. It then places the eight bank centres 100 x 80^(k/15) Hz for k = 7 to 14 (772.9 Hz to 5973.3 Hz). Each takes the range and code whose model centre lies nearest in log frequency, over both ranges and the codes from 4 up, and `reach.txt` lists the choices (lines `target_hz rng code model_hz error_pct`). All files go in the run folder. The bench exits non-zero when a simulation fails or a result is missing, garbled or out of range.

| Figure | Meaning |
|---|---|
| `fc_error_pct` | 100 x abs(model - transistors) / transistors for the phase-zero centre at the trimmed code, 1 kHz range |
| `bank_error_pct` | the worst, over the bank centres 100 x 80^(k/15) Hz between 700 Hz and 1.4 kHz, of the smallest error of any code's model centre in the 1 kHz range |
| `bank_reach_pct` | the worst error over the eight bank centres from 772.9 Hz to 5973.3 Hz, each at its nearest range and code |
| `code`, `fc_hz`, `model_fc_hz`, `q3`, `peak_db` | trimmed code, the transistors' centre, the model's centre, Q3 and peak gain, 1 kHz range |
| `fc_4k_hz`, `model_fc_4k_hz`, `fc_4k_error_pct`, `q3_4k`, `peak_4k_db` | the same at the trimmed code in the 4 kHz range |
| `q3_wide`, `peak_wide_db` | the transistors' Q3 and peak gain in the wide mode at the trimmed code |
| `c1_pf`, `c2_pf`, `c3_pf`, `c1_4k_pf`, `c2_4k_pf`, `c3_4k_pf` | measured capacitances in each range |
| `g2_ns`, `g3_ns` | gm of G2 and G3 in place at the trimmed code |
| `tuning_error_pct` | the worst model error against the transistors' phase-zero centre over eleven codes from 1 to 63 |

## Results

From the `model` bench in the CI run of commit e5fd1e9 (`signoff run signoff/guavox.toml` at the three corners). The figures come from the model with parameters from transistor runs of the channel with the extracted core and every other block as a schematic. gm is read in place in the channel, and every centre is the phase zero of `bp` over `vin`.

| Corner | Code | Transistors | Model | fc_error_pct | bank_error_pct | tuning_error_pct | C1 | C2 | C3 | Q3 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28 | 989.55 Hz | 989.79 Hz | 0.024 | 0.98 | 0.27 | 12.71 pF | 12.48 pF | 12.58 pF | 2.63 |
| slow | 37 | 1000.1 Hz | 1000.5 Hz | 0.036 | 0.78 | 0.15 | 13.90 pF | 13.67 pF | 13.80 pF | 2.60 |
| fast | 21 | 1000.7 Hz | 1000.9 Hz | 0.016 | 0.56 | 0.46 | 11.51 pF | 11.29 pF | 11.36 pF | 2.68 |

At the same code in the 4 kHz range, and in the wide mode:

| Corner | Transistors, 4 kHz | Model, 4 kHz | fc_4k_error_pct | C1_4k | C2_4k | C3_4k | Q3_4k | Peak, 4 kHz | Q3 wide | Peak, wide |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4321 Hz | 4253.6 Hz | 1.56 | 2.34 pF | 3.67 pF | 2.55 pF | 2.44 | -0.42 dB | 1.29 | -0.04 dB |
| slow | 4443.7 Hz | 4381.1 Hz | 1.41 | 2.50 pF | 3.97 pF | 2.77 pF | 2.24 | -0.90 dB | 1.30 | -0.11 dB |
| fast | 4279.4 Hz | 4203.7 Hz | 1.77 | 2.18 pF | 3.38 pF | 2.33 pF | 2.77 | +0.22 dB | 1.28 | +0.01 dB |

The transistors' Q3 in the wide mode is 0.49, 0.50 and 0.48 of the 1 kHz Q3, against the model's 0.5. The range ratio of the transistors' centres at the trimmed code is 4.37 at typical, 4.44 at slow and 4.28 at fast.

Bank reach, each bank centre at its nearest range (`rng`, 0 for the 1 kHz range and 1 for the 4 kHz range) and code:

| Bank centre | tt | slow | fast |
|---|---|---|---|
| 772.87 Hz | 0, code 20, 0.98% | 0, code 26, 0.78% | 0, code 15, 0.56% |
| 1035.10 Hz | 1, code 5, 0.67% | 0, code 39, 0.49% | 0, code 22, 0.10% |
| 1386.29 Hz | 0, code 44, 0.51% | 0, code 58, 0.12% | 0, code 33, 0.47% |
| 1856.64 Hz | 1, code 10, 1.47% | 1, code 12, 2.39% | 0, code 50, 0.46% |
| 2486.56 Hz | 1, code 14, 0.24% | 1, code 18, 1.30% | 1, code 9, 0.03% |
| 3330.21 Hz | 1, code 20, 1.24% | 1, code 26, 0.84% | 1, code 15, 1.98% |
| 4460.10 Hz | 1, code 30, 0.41% | 1, code 38, 0.18% | 1, code 23, 0.83% |
| 5973.34 Hz | 1, code 44, 0.79% | 1, code 57, 0.25% | 1, code 34, 0.05% |
| `bank_reach_pct` | 1.47 | 2.39 | 1.98 |

The specification limits are 3% for the model's agreement, and 4% for both the bank placement and the bank reach. At fast the centre stays near 550 Hz from code 1 to code 8, because the tails carry about their code-8 current with `vtn` at 0 V, and the 4 kHz range starts near 2.2 kHz there, which still reaches 2486.56 Hz.

The model takes gm from the 1 kHz range in both ranges, so `fc_4k_error_pct` includes any change of G2 and G3 in place between the ranges, which the bench does not measure.

Before gm was read in place, the model's centre lay 0.82% above the transistors' at typical (sign-off run of commit c81945c). That offset came from the copies' bias. In the channel the reference's resistor carries 0.47% less current than in the copy deck at the same corner and code, and `vtn` sits 1.1 mV lower at code 27, so G2 has 0.83% and G3 0.94% less gm in place (run of commit 1d5e3bc). Why the reference runs lower in the channel was not found.
