# Guavox datasheet

Guavox is one channel of a cochlear filter bank, designed on IHP SG13G2 for hearing aids and always-on speech chips. It contains a second-order subthreshold gm-C bandpass with its tap at `bp` and a first-order lowpass at `lp`, which drives the next channel of the bank. A 6-bit code sets the centre frequency near 1 kHz, a range pin takes every centre about 4.4 times higher, a second pin halves Q3 for loud input, and a power-down pin puts the channel to sleep between frames. Once the code is trimmed at 27 C and 1.2 V, it is held, and the centre stays within the specification's drift limit over 1.08 to 1.32 V and -20 to 70 C.

Every transconductor tail is a copy of one weak-inversion beta-multiplier current, Iref = UT ln(8) / R, scaled by the code. The transconductance of a degenerated pair in weak inversion is proportional to I/UT, so UT cancels and the centre frequency is set by an rppd resistor and the cap_cmim capacitors.

## Block diagram

```
               +-------+   vbp   +-------+   vtn
 vdd, vss ---->| bmref |-------->| dac6  |---------+------------------+
               +-------+         +-------+         |                  |
                                     ^             v                  v
 b5..b0 -----------------------------+       +-----------+      +-----------+
                                             |  bp_core  |      |  lowpass  |
 vin --------------------------+------------>| G1 G2 G3  |      |  G, C3    |
                               |             | C1 C2, RL |      |           |
 vcm --------------------------|------------>|           |      |           |
                               |             +-----------+      +-----------+
                               |                   |              ^     |
                               |                   +--> bp        |     +--> lp
                               +----------------------------------+
```

`bmref` is the beta-multiplier reference with its start-up, and `dac6` makes the tail bias `vtn` from 63 unit copies of the reference, switched by the code bits, through 28 fingers of the tails' own size whose drains a dense NMOS diode lifts above their gate, so they stay saturated where a diode at VDS = VGS would not. In `bp_core`, G1 is a follower that sets the damping, and G2 and G3 form a gyrator that turns C2 into an inductor. C1 and C2 are 12 units of 1 pF each, and a lead in series with C2 cancels the phase lag of the OTA mirrors. The lead is a subthreshold PMOS resistor biased from a copy of the code current, so its resistance falls as the transconductance rises and the lead's phase holds at every code. The resistor and its bias diode sit in a well of their own tied to `x`, so the lead draws no current from `x` that moves with it and loads G2's output. Q3 is the ratio of the gyrator transconductance to G1's, 2.6 with C1 equal to C2, so the peak gain is unity whatever the transconductance mismatch. The lowpass is one follower OTA on C3 (12 pF) and takes the channel input, not the bandpass output.

The response at `bp` is (wc/Q3)s / (s^2 + (wc/Q3)s + wc^2), and the response at `lp` is 1 / (1 + s/wlp), with both corners set by the same code.

The filter core `bp_core` is drawn and extracted. The reference, the DAC and the lowpass are schematics with estimated wire loads.

## Pins

| Pin | Type | Level | Description |
|---|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V | |
| `vss` | ground | 0 V | |
| `vin` | input | DC at `vcm` | channel input, from the front end or the previous channel's `lp` |
| `vcm` | input | 0.8 V | signal reference, drives gates only and does not track `vdd` |
| `b5` to `b0` | input | CMOS, static | centre-frequency code, `b5` the most significant bit |
| `bp` | output | DC at `vcm` | bandpass tap |
| `lp` | output | DC at `vcm` | lowpass output to the next channel |
| `rng` | input | CMOS, static | 0: 1 kHz range; 1: 4 kHz range, every centre about 4.4 times higher |
| `q` | input | CMOS, static | 0: Q3 = 2.6; 1: wide mode, Q3 = 1.3 |
| `pd` | input | CMOS | 0: running; 1: power-down, `bp`, `x`, `xc` and `lp` held at `vcm` |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply `vdd` | 1.08 to 1.32 V |
| Temperature | -20 to 70 C |
| `vcm` | 0.8 V +/- 20 mV |
| Input level at `vin` | up to the 2%-THD level, 237 mV rms at the slow corner |
| Source impedance in the testbenches | 10 kohm |
| Load on `bp` and `lp` | the input stage of the next channel |

Code 0 turns every transconductor off and leaves the reference running.

## Trim

The code is trimmed once, at 27 C and 1.2 V, to the code whose centre lies nearest 1 kHz, and it is then held over supply and temperature. Every testbench repeats this trim at 27 C and 1.2 V on its own process and passives, and then returns to the corner's temperature and supply. A binary search finds the highest code whose phase-zero frequency of `bp` over `vin` is at or below 1 kHz, and the code above is taken instead if it lies nearer in log frequency. The centre rises with the code but is not proportional to it, because the degeneration diodes run in moderate inversion. The table gives the phase-zero centre of the transistors (extracted core) from the `model` testbench of the sign-off run of commit 2a78c46. At typical the centre at code 8 is 1.33 times the code-32 figure scaled by the code, and at code 63 0.82 times, so a step near the trimmed code moves the centre by about 2.7%. At the fast corner the tails carry about their code-8 current with `vtn` at 0 V, so the centre does not fall below about 510 Hz there. The operating point of the lowest codes can lose the reference in the simulator, although a transient at those codes runs (design failure notes, "Lowest codes lost in the operating point"), and the `model` testbench then leaves them unmeasured. The bank uses no code below 15.

| Code | tt | slow | fast |
|---|---|---|---|
| 1 | not measured | not measured | 512.4 Hz |
| 2 | 105.3 Hz | not measured | 516.9 Hz |
| 4 | 197.8 Hz | 158.8 Hz | 528.1 Hz |
| 8 | 361.1 Hz | 292.2 Hz | 568.2 Hz |
| 16 | 637.6 Hz | 519.8 Hz | 810.9 Hz |
| 24 | 873.8 Hz | 715.5 Hz | 1097.3 Hz |
| 32 | 1084.0 Hz | 890.9 Hz | 1351.6 Hz |
| 40 | 1275.9 Hz | 1051.0 Hz | 1582.3 Hz |
| 48 | 1453.3 Hz | 1199.6 Hz | 1795.0 Hz |
| 56 | 1618.8 Hz | 1338.4 Hz | 1993.5 Hz |
| 63 | 1755.3 Hz | 1453.7 Hz | 2157.1 Hz |

The trimmed codes are 29 at the typical corner, 37 at slow and 22 at fast, and the `codes` testbench's codes for 772.9 and 1386.3 Hz are 20 and 45, 26 and 59, and 15 and 33.

In a bank, each channel's code and modes come from the 8-bit serial trim register `trim_reg`. The registers of the 16 channels are chained from `serial_out` to `serial_in`, so the words of the whole bank are shifted in along one chain, the last channel's word first and each word in the order `q`, `rng`, `b5` to `b0`, and they take effect on the next rising clock edge with `load` high. The outputs change only on that edge or on reset, which is asynchronous and loads `q` = 0, `rng` = 0 and code 32.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | serial clock, rising edge, 1 MHz |
| `reset_n` | input | asynchronous reset, active low; shift register and outputs to `q` = 0, `rng` = 0, code 32 |
| `serial_in` | input | serial data, `q` first and `b0` last, taken on each rising edge while `load` is low |
| `load` | input | while high, the next rising edge copies the shift register to the outputs, and the shift register holds |
| `serial_out` | output | the first-shifted stage of the shift register, to the next channel |
| `b5` to `b0`, `rng`, `q` | output | code and modes to the channel's pins |

A bank's 128 bits and the load edge take 129 us. The register stays powered in power-down, on a supply of its own in a bank, and leaks 21.4 nA at typical (the kit's Liberty, README), which is not part of the channel's sleep current. The whole-channel testbench runs the register's routed gate-level netlist as the kit's standard-cell transistors: it resets the register during power-up, shifts `q` = 0, `rng` = 0 and the trimmed code in through 1 kohm with 10 ns edges, and loads them at 1 ms.

## Modes

In the 4 kHz range (`rng` = 1) the switched units of C1, C2 and C3 are out, their bottom plates shorted to their own node, so every current and inversion level stays as in the 1 kHz range and the power does not rise. 1.5 pF of C1 and 3 pF of C2 stay, because two units each gave a range ratio near 4.8 and Q3 near 3.3 (hand deck), and the lead's bias falls to about a tenth. In the wide mode (`q` = 1) nine more tail fingers join G1's five, which doubles G1. In power-down (`pd` = 1) the reference's gates go to `vdd`, its start-up pull-up is off, and every tail's return `foot` floats, so the transconductors are off. `bp`, `x`, `xc` and `lp` are clamped to `vcm` and released once a timer, charged by one DAC unit copy from the reference's start, crosses its threshold, so the filter wakes from rest. A range change is made in power-down, because switching `rng` while running steps `lp`, which reaches the next channel.

Each mode row is taken on its own trim at 27 C and 1.2 V at each corner and then held, from the testbenches named in the table (extracted core).

| Row | Condition | Limit | tt | slow | fast | Testbench |
|---|---|---|---|---|---|---|
| `peak_gain_wide` | `q` = 1, 1 kHz code | 0 +/- 1 dB | -0.04 dB | -0.11 dB | +0.01 dB | `modes` |
| `q3_wide` | `q` = 1, 1 kHz code | 1.105 to 1.495 | 1.29 | 1.30 | 1.28 | `modes` |
| `range_ratio` | centre with `rng` = 1 over `rng` = 0, 1 kHz code | 4.2 to 4.6 | 4.36 | 4.44 | 4.26 | `modes` |
| `peak_gain_4k` | `rng` = 1, codes nearest 1856.6 and 5973.3 Hz | 0 +/- 1 dB | +0.82 dB (code 10), no fit (code 43) | +0.17 / -1.08 dB (codes 12 / 56) | +1.29 dB (code 8), no fit (code 33) | `codes4k`, missed, pending |
| `q3_4k` | the same codes | 2.21 to 2.99 | 2.61, no fit | 2.34 / 2.29 | 2.95, no fit | `codes4k`, missed, pending |
| `fc_drift_4k` | `rng` = 1, code nearest 4 kHz | at most 8% | 1.50% | 1.44% | 1.35% | `drift4k` |
| `thd_4k` | the same code, 15 mV rms | at most 2% | 0.14% | 0.12% | 0.18% | `thd4k` |
| `dynamic_range_4k` | the same code | at least 46 dB | 51.4 dB | 51.0 dB | 50.5 dB | `dr4k` |
| `sleep_current` | `pd` = 1, typical only | at most 1 nA | 0.83 nA | | | `sleep` |
| `sleep_current_corners` | `pd` = 1 | at most 20 nA | 0.83 nA | 0.22 nA | 11.6 nA | `sleep` |
| `wake_up` | `pd` falling, code 8 | at most 1000 us | 251 us | 587 us | 654 us | `sleep` |
| `bank_reach` | eight centres from 772.9 to 5973.3 Hz, both ranges | at most 4% | 1.47% | 2.39% | 1.98% | `model` |

The figures come from the CI run of commit e5fd1e9 (extracted core; the model row from the model with parameters measured on the transistors at each corner). The whole mode tables of the model, with each bank centre's range and code, are in the model reference document. The 4 kHz range's peak gain and Q3 are missed at the ends of that range, because the lead that cancels the mirrors' lag spreads by 1.2 to 2 dB over its codes at every corner, and at the top code the response departs from second order (design failure notes).

| Bank centre | tt | slow | fast |
|---|---|---|---|
| 772.87 Hz | 1 kHz range, code 20, 0.98% | 1 kHz range, code 26, 0.78% | 1 kHz range, code 15, 0.56% |
| 1035.10 Hz | 4 kHz range, code 5, 0.67% | 1 kHz range, code 39, 0.49% | 1 kHz range, code 22, 0.10% |
| 1386.29 Hz | 1 kHz range, code 44, 0.51% | 1 kHz range, code 58, 0.12% | 1 kHz range, code 33, 0.47% |
| 1856.64 Hz | 4 kHz range, code 10, 1.47% | 4 kHz range, code 12, 2.39% | 1 kHz range, code 50, 0.46% |
| 2486.56 Hz | 4 kHz range, code 14, 0.24% | 4 kHz range, code 18, 1.30% | 4 kHz range, code 9, 0.03% |
| 3330.21 Hz | 4 kHz range, code 20, 1.24% | 4 kHz range, code 26, 0.84% | 4 kHz range, code 15, 1.98% |
| 4460.10 Hz | 4 kHz range, code 30, 0.41% | 4 kHz range, code 38, 0.18% | 4 kHz range, code 23, 0.83% |
| 5973.34 Hz | 4 kHz range, code 44, 0.79% | 4 kHz range, code 57, 0.25% | 4 kHz range, code 34, 0.05% |

The bank reach from the `model` testbench of the same run: the model's nearest range and code for each centre, with its error.

![Tuning curve in both ranges](tuning_curve.png)

The tuning curve, the model's centre at every code in both ranges at each corner, with the bank centres dotted, is drawn by `doc/curves.py` from the `model` testbench of the same run.

## Specification

The figures below come from the sign-off run of commit 2a78c46 (`signoff run signoff/guavox.toml` in a run of `.ci/run` on a clean clone, every bench at the typical, slow and fast corners), before the modes were added. The README gives the same rows from the CI run of commit e5fd1e9 with the modes, whose figures differ from these by little (trimmed codes 28, 37 and 21, headroom +0.06 UT at fast, OTA gain 46.5 dB at fast, Q3 over the 20 samples up to 2.86). The corners move process, supply, temperature and the passives together.

| Corner | Process | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 27 C | 1.2 V | typical |
| slow | ss | -20 C | 1.08 V | wcs |
| fast | ff | 70 C | 1.32 V | bcs |

The Source column gives the netlist that the figure was taken on. "Extracted core" means the channel testbench with `bp_core` from its extracted netlist and every other block as a schematic with estimated wire loads. The sign-off prints these rows as "met on the schematic" because those other blocks are schematics. "Schematic" means copies of the schematic cells outside the channel. Margin is the distance from the worst figure to the nearer limit. The filter rows are taken at `bp` on the trimmed code.

| Row | Limit | Worst | Corner | Margin | Source | Status |
|---|---|---|---|---|---|---|
| `fc_drift`, centre drift from 27 C over -20 to 70 C and 1.08 to 1.32 V | at most 8% | 1.69% | slow | 6.31% | extracted core | met |
| `fc_supply`, centre move across 1.08 to 1.32 V at 27 C | at most 2% | 1.37% | fast | 0.63% | extracted core | met |
| `peak_gain` | -1 to 1 dB | -0.21 dB | slow | 0.79 dB | extracted core | met |
| `peak_gain_mismatch`, 20 fixed-seed samples | -1 to 1 dB | -0.16 dB | tt, sample 1 | 0.84 dB | extracted core | met |
| `q3` | 2.21 to 2.99 | 2.67 | fast | 0.32 | extracted core | met |
| `thd`, 15 mV rms at the centre | at most 2% | 0.049% | slow | 1.95% | extracted core | met |
| `dynamic_range`, 2%-THD level over the noise from 100 Hz to 20 kHz | at least 40 dB | 62.5 dB | fast | 22.5 dB | extracted core | met |
| `supply_current`, reference included, at 27 C | at most 330 nA | 195 nA | tt | 135 nA | extracted core | met |
| `function_tt`, whole channel from power-up, gain at 1 kHz | -1 to 1 dB | -0.48 dB | tt | 0.52 dB | extracted core, gate-level register | met |
| `function`, whole channel, centre over tones two octaves away | at least 15 dB | 18.7 dB | tt | 3.7 dB | extracted core, gate-level register | met |
| `stability`, phase margin of the followers | at least 60 deg | 84.7 deg | fast | 24.7 deg | extracted core | met |
| `startup`, reference settling after three starts | at most 1000 us | 397 us | slow | 603 us | extracted core | met |
| `model_agreement`, model against transistors at the 1 kHz code | at most 3% | 0.042% | slow | 2.96% | model against the extracted core | met |
| `bank_placement`, best code for each bank centre from 700 Hz to 1.4 kHz | at most 4% | 1.76% | tt | 2.24% | model | met |
| `logic_bench`, trim register bench and reset test failures | 0 | 0 | | | SystemVerilog and the model | met |
| `logic_slack`, routed trim register at slow and fast with a 5% derate | at least 0 ns | 0.232 ns | hold, fast | 0.232 ns | routed block | met |
| `logic_violations`, routed trim register, maximal deck | 0 | 0 | | | routed block | met |
| `peak_gain_codes`, peak gain at codes 8 and 63 | -0.5 to 0.5 dB | +0.37 dB | tt, code 8 | 0.13 dB | extracted core | met |
| `q3_codes`, Q3 at the codes for 772.9 and 1386.3 Hz | 2.21 to 2.99 | 2.68 | fast, code 15 | 0.31 | extracted core | met |
| `q3_mismatch`, Q3 over 20 fixed-seed samples | 2.21 to 2.99 | 2.73 | tt, sample 19 | 0.26 | extracted core | met |
| `headroom`, least drain-source margin | at least 0 UT | +0.18 UT | fast | 0.18 UT | extracted core | met |
| `ota_gain`, least OTA DC gain | at least 46 dB | 47.5 dB | fast | 1.5 dB | extracted core, G1 on a schematic copy | met |
| `startup_leak`, start-up current into the running reference at -20 and 70 C | at most 0.1 nA | 0.0021 nA | fast, 70 C | 0.098 nA | extracted core | met |
| `startup_leak_mismatch`, the same over 20 samples at fast | at most 0.1 nA | 0.0029 nA | fast, 70 C, sample 18 | 0.097 nA | extracted core | met |
| `bias_overshoot`, overshoot of `vtn` after a current step | at most 10% | 8.5% | slow, code 63 | 1.5% | extracted core | met |
| `drift_budget_residue`, fitted slope less the budget's terms | at most 20 ppm/K | 14.3 ppm/K | tt | 5.7 ppm/K | extracted core | met |
| `fc_drift_stretch` (stretch) | at most 3% | 1.69% | slow | 1.31% | extracted core | met |
| `dynamic_range_stretch` (stretch) | at least 46 dB | 62.5 dB | fast | 16.5 dB | extracted core | met |
| `core_area` (reported) | | 151,174 um2 | | | drawn core | reported |

The rows after `logic_violations` are the project's own. Stretch rows are printed and gate nothing. The area is the bounding box of the drawn `bp_core`. The reference in the `startup` and `startup_leak` rows is a schematic in every run, because only the filter core is drawn.

The `headroom` row holds tails, mirror outputs, copies and cascodes to their own saturation voltage (the model's vdss) plus 1 UT, never less than 4 UT, and diodes and the followers' output-side inputs to 5 UT, a diode of segments in series across the whole stack. It checks the trimmed code and the code for 1386.3 Hz, both found at 27 C and 1.2 V. It is met at every corner: +1.75 UT at typical (G1's output-side input), +0.38 UT at slow (the lowpass tail at code 59, 1.08 V, `vcm` at 0.78 V and the input 70 mV below) and +0.18 UT at fast (G3's lower flip-mirror diode at code 22 and 1.08 V). The `ota_gain` row reads G2, G3 and the lowpass OTA in place, opened at the `fb` pins and at `x`, and G1 on a copy, because G1 shares `bp` with G3 and only their joint gain (38.8 dB at fast) can be read in place. The least gain in place is 47.5 dB at fast (G3), against 50.4 dB at slow and 50.2 dB at typical, and G1's copy gives 50.1 dB at fast.

The centre at codes 8 and 63, held at each corner, is 365 and 1778 Hz at typical, 295 and 1470 Hz at slow and 574 and 2188 Hz at fast (`codes` testbench, extracted core).

### Large signals

The `dr` testbench's ladder of input levels at the centre gives, besides the dynamic range, the input level at which the gain at the tone falls 1 dB below its small-signal value and the output level at the 2%-THD input. The output-referred range is that output level over the same noise. At the 2%-THD level `bp` is compressed by 4 to 5 dB.

| Corner | 1 dB compression input | 2%-THD input | Output at 2% THD | Output noise | Dynamic range | Output-referred range |
|---|---|---|---|---|---|---|
| tt | 136 mV rms | 268 mV rms | 165 mV rms | 200 uV rms | 62.6 dB | 58.3 dB |
| slow | 116 mV rms | 237 mV rms | 136 mV rms | 177 uV rms | 62.5 dB | 57.7 dB |
| fast | 149 mV rms | 296 mV rms | 185 mV rms | 223 uV rms | 62.5 dB | 58.4 dB |

### Open items

Every row is met, and one item stands in the pending list.

- G1's gain is read on a separately biased copy (50.1 dB at fast), since it cannot be read alone in place.

At the lowest codes the simulator's operating point can lose the reference (code 1 at typical, codes 1 and 2 at slow), so the `model` testbench leaves them unmeasured, and below code 8 at fast the tails no longer follow the DAC. The bank uses no code below 15.

`logic_violations` counts every rule of the platform's maximal KLayout deck but its 15 global density and coverage rules, which the 135 x 135 um register breaks on its own and which are judged on the whole chip after its fill.

## Drift budget

The phase-zero centre of the held code is the product of six factors, whose log-slopes therefore add up exactly to its own:

    fc = Iref (Idac / Iref) (Itail / Idac) (G / Itail) (2 pi C fc / G) (1 / C)

The `budget` testbench reads every factor in the channel on the code trimmed at 27 C and 1.2 V, at -20 and 70 C at 1.2 V and at 1.08 and 1.32 V at 27 C. Iref is the drain current of the reference's NMOS diode (`xref.xn3`), and Idac the summed drain current of the six bit switches into `vtn`. Itail is the geometric mean of the summed tail fingers of G2 and G3. G is the geometric mean of G2 and G3, and C that of C1 and C2, each read in place at the point's own phase zero with the probes of the model testbench. fc is the phase zero of `bp` over `vin` on a fine sweep. The fitted centre comes from the fit of the drift testbench's own sweep, and the residue is its slope less the sum of the terms. The own row `drift_budget_residue` holds the residue's size to at most 20 ppm/K at every corner.

Temperature terms are end-point log-slopes at 1.2 V, (ln x(70 C) - ln x(-20 C)) / 90 K. The 1/C term is the slope of 1/C, minus that of C. Supply terms are 100 ln(x(1.32 V) / x(1.08 V)) at 27 C, in per cent. The figures come from `signoff sim signoff/guavox.toml budget --corner CORNER --samples 0` at each corner on commit 8be2bfa (the circuits of commit 3c5438e), extracted core.

| Term | tt, ppm/K | slow, ppm/K | fast, ppm/K | tt, % | slow, % | fast, % |
|---|---|---|---|---|---|---|
| Iref | +3325 | +3318 | +3349 | +0.210 | +0.112 | +0.613 |
| Idac / Iref | +27 | +16 | +65 | +0.225 | +0.180 | +0.440 |
| Itail / Idac | -129 | +12 | -444 | +0.004 | +0.004 | -0.000 |
| G / Itail | -3691 | -3734 | -3732 | +0.394 | +0.499 | +0.206 |
| 2 pi C fc / G | +0.8 | +0.1 | +2.7 | +0.005 | +0.006 | +0.005 |
| 1 / C | -7.1 | -7.6 | -5.9 | +0.012 | +0.010 | +0.013 |
| Sum (phase zero) | -475 | -395 | -765 | +0.850 | +0.810 | +1.277 |
| Fitted centre | -466 | -386 | -759 | +0.836 | +0.798 | +1.262 |
| Residue | +9.2 | +9.1 | +6.0 | -0.014 | -0.013 | -0.016 |

The table above is the channel before its tail bias was changed, with 0.15 x 400 um tails on a diode. UT alone has an end-point slope of +3380 ppm/K over this span, so an ideal degenerated pair would give G / Itail near -3380 ppm/K. The transconductors departed from it by -311 to -354 ppm/K, nearly alike at the three corners. The fast corner's excess over typical (-290 ppm/K) lay in the tail copy: Itail / Idac was -444 ppm/K at fast against -129 at typical and +12 at slow, while no other term differed by more than 50 ppm/K between the corners. This is where the tails lost their copy to gate current.

The tail bias device now has its drain lifted above its gate, and the tails are 0.15 x 25 um. The same testbench in the sign-off run of commit 2a78c46 (extracted core) gives:

| Term | tt, ppm/K | slow, ppm/K | fast, ppm/K | tt, % | slow, % | fast, % |
|---|---|---|---|---|---|---|
| Iref | +3327 | +3317 | +3348 | +0.204 | +0.110 | +0.619 |
| Idac / Iref | +28 | +13 | +67 | +0.225 | +0.203 | +0.457 |
| Itail / Idac | +258 | +291 | +408 | +0.019 | +0.027 | -0.009 |
| G / Itail | -3767 | -3799 | -3822 | +0.503 | +0.591 | +0.323 |
| 2 pi C fc / G | -0.0 | -0.2 | +0.0 | +0.004 | +0.005 | +0.005 |
| 1 / C | -9.3 | -9.6 | -8.3 | +0.019 | +0.017 | +0.019 |
| Sum (phase zero) | -164 | -187 | -7 | +0.974 | +0.953 | +1.414 |
| Fitted centre | -150 | -177 | -0.3 | +0.930 | +0.940 | +1.387 |
| Residue | +14.3 | +10.6 | +6.8 | -0.043 | -0.013 | -0.026 |

The tail copy now rises with temperature at every corner, by +258 to +408 ppm/K, where it fell by 444 ppm/K at fast. The tails sit at a larger VDS than the bias device, and the likely cause is their drain-induced barrier lowering, which no run has isolated. G / Itail departs from UT alone by -387 to -442 ppm/K, against -311 to -354 ppm/K before. Against the reference's slope and G / Itail, the tail copy's rise leaves the fitted centre moving by -150, -177 and -0.3 ppm/K, for a drift of 1.46%, 1.69% and 1.24% over temperature and supply. Over the supply the reference and the DAC's copy carry 1.08 of the phase zero's 1.41% at fast, and G / Itail carries most of the move at typical and slow. The fitted centre's slope follows the phase zero's within 15 ppm/K.

### Inversion levels

The same runs print gm UT / I of the main devices from the model's gm and drain current at the operating point, summed over each device's fingers, at the corner's own temperature and supply (tt 27 C and 1.2 V, slow -20 C and 1.08 V, fast 70 C and 1.32 V). They are taken at code 32 and at the top bank code, the code for 1386.3 Hz found at 27 C and 1.2 V (45 at typical, 59 at slow and 33 at fast). Devices in `bp_core` are read from its extracted netlist. The figures come from the sign-off run of commit 2a78c46.

| Device | tt, code 32 | tt, code 45 | slow, code 32 | slow, code 59 | fast, code 32 | fast, code 33 |
|---|---|---|---|---|---|---|
| G2 input pair (`xm1`) | 0.794 | 0.771 | 0.798 | 0.758 | 0.783 | 0.781 |
| G2 degeneration diode (`xd1`) | 0.433 | 0.388 | 0.452 | 0.371 | 0.401 | 0.397 |
| G2 tail (`xt`) | 0.666 | 0.624 | 0.681 | 0.604 | 0.640 | 0.636 |
| G1 input pair (`xm1`) | 0.754 | 0.720 | 0.762 | 0.700 | 0.737 | 0.734 |
| G1 degeneration diode (`xd1`) | 0.390 | 0.347 | 0.409 | 0.332 | 0.359 | 0.355 |
| G1 tail (`xt`) | 0.666 | 0.624 | 0.681 | 0.604 | 0.640 | 0.637 |
| Tail bias of `dac6` (`xd`) | 0.666 | 0.624 | 0.681 | 0.603 | 0.641 | 0.637 |
| Reference pair, diode side (`xref.xp1`) | 0.795 | 0.795 | 0.804 | 0.804 | 0.783 | 0.783 |
| Reference pair, resistor side (`xref.xp2`) | 0.833 | 0.833 | 0.841 | 0.841 | 0.824 | 0.824 |

With the 400 um tails the tails and the tail bias diode ran at 0.24 to 0.30 (commit 8be2bfa), in moderate inversion.

## Curves

The curves are generated by `doc/curves.py` (`make datasheet`) from the sign-off run in the CI run of commit e5fd1e9. Every curve except the bank placement comes from the channel's testbenches, which simulate the extracted filter core with the other blocks as schematics, at the typical, slow and fast corners on the code trimmed at each.

### AC response

![AC response of the bandpass and the lowpass](ac_response.png)

Gain from `vin` to `bp` (solid) and to `lp` (dashed), from the `ac` testbench. The legend gives the trimmed code, the fitted centre and Q3 of the bandpass, and the fitted corner of the lowpass at each corner.

### Centre frequency over temperature and supply

![Centre frequency over temperature at three supplies](fc_drift.png)

Centre frequency from the fit of each `drift` run, relative to its value at 27 C and 1.2 V, on the code held from the trim. The solid grey lines are the specification's drift limit and the dotted lines the stretch goal.

### Distortion

![THD against input level](thd_level.png)

THD at `bp` for a tone at the centre against the input level, from the ladder of the `dr` testbench, with the `thd` testbench's 15 mV rms point as an open square. The grey line is the 2% level that sets the dynamic range.

### Output noise

![Output noise density at bp](noise_density.png)

Output noise density at `bp` from the `.noise` analysis of the `dr` testbench, with the 100 Hz to 20 kHz band shaded. The same testbench checks that a lone rppd segment shows its thermal noise before the figure is used.

### Bank placement

The bank centres are 100 * 80^(k/15) Hz for k = 0 to 15, and the specification asks for placement from 700 Hz to 1.4 kHz (772.9, 1035.1 and 1386.3 Hz). The curve shows, at each corner, the model's centre for every code, the nearest code for each of those three centres, and its error. It is drawn from the centres that the `model` testbench writes, with the model's parameters measured on the transistors at that corner.

![Bank placement from the model](bank_placement.png)

### Filter core layout

![Drawn filter core](bp_core_layout.png)

The drawn `bp_core`, rendered by `make picture` from the layout that `make layout` draws. The filter core layout document describes its floorplan and its own sign-off.
