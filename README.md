# Guavox

Guavox is one channel of a cochlear filter bank for hearing aids and always-on speech chips, designed on IHP SG13G2 (the open `ihp-sg13g2` kit). It is a subthreshold gm-C bandpass with a first-order lowpass beside it. A 6-bit code sets the centre frequency near 1 kHz, and once the code is trimmed at 27 C the centre holds within 8% over 1.08 to 1.32 V and -20 to 70 C, at under 330 nA.

Every transconductor tail is a copy of one weak-inversion beta-multiplier current, Iref = UT ln(8) / R, scaled by the code. A degenerated subthreshold pair has a transconductance proportional to I/UT, so UT cancels and the centre frequency rests on an rppd resistor and a cap_cmim capacitor.

```
                 +--------+   vbp   +--------+   vtn
   vdd, vss ---->| bmref  |-------->|  dac6  |-----------+----------------+
                 +--------+         +--------+           |                |
                                      ^ b5..b0           v                v
                                                   +-----------+    +-----------+
   vin ------------------------------------------->|  bp_core  |    |  lowpass  |
   vcm ------------------------------------------->| G1 G2 G3  |    |  G  C3    |
                                                   | C1 C2     |    |           |
                                                   +-----------+    +-----------+
                                                         |                ^
                                                         +--> bp     vin -+--> lp
```

## Blocks

| Cell | File | Contents |
|---|---|---|
| `bmref` | `circuits/bmref.sp` | PMOS beta-multiplier in weak inversion, K = 8, 2.8 Mohm of rppd, cascoded NMOS mirror, start-up whose injector is off once the reference runs (its pull-up draws 5 to 15 nA over the corners and -20 to 70 C and is off in power-down), and the pull-up that takes the pair's gates to `vdd` in power-down |
| `dac6` | `circuits/dac6.sp` | 63 PMOS unit copies of the reference device (1.25 nA each), a switch and an inverter per bit, the tail bias (27 fingers of the tails' own 0.15 x 25 um, whose drains are lifted above `vtn` by a dense NMOS diode with a one-finger sink, and 1 pF across that diode to damp the loop), the `foot` switch through which every tail returns, and the wake-up timer that drives `run` |
| `ota` | `circuits/ota.sp` | current-mirror OTA: NMOS pair of 13 fingers a side (0.3 x 30 um) with 9 diode fingers a side as degeneration and 12 tail fingers of 0.15 x 25 um on `foot`, PMOS diode loads copied to the output and to a cascoded NMOS flip mirror whose cascode is stronger than its upper diode |
| `ota_g1` | `circuits/ota_g1.sp` | the damping transconductor: the same OTA with 6 pair fingers a side of 0.15 x 30 um, 3 diode fingers a side of 220 um, 5 tail fingers on `foot`, 9 more on `wfoot` for the wide mode, and short loads |
| `bp_core` | `circuits/bp_core.sp`, drawn by `layout/bp_core.py` | G1 follower, G2-G3 gyrator, C1 and C2 of 12 x 1 pF with their range switches, a subthreshold PMOS lead of 19 fingers in series with C2 whose conductance follows the code current, in a well of its own on `x` with its four-segment bias diode of the fingers' own 0.5 x 1 um, the lead's range-switched bias, the wide-mode switches, the clamps of `bp`, `x` and `xc`, and `fb`, G1's inverting input |
| `lowpass` | `circuits/lowpass.sp` | one `ota` follower with its inverting input on `fb`, C3 of 12 x 1 pF with its range switches, and the clamp of `lp` |
| `guavox` | `circuits/guavox.sp` | the channel, which ties `fb` of `bp_core` to `bp` and that of `lowpass` to `lp`; the testbenches instantiate `guavox_open`, the same channel with both follower inputs brought out, and make these ties or open the loops themselves |
| `trim_reg` | `rtl/trim_reg.sv`, routed by `flow/run.sh` | 8-bit serial trim register (`q`, `rng` and the code) with a load strobe, reset to code 32 in the 1 kHz range at Q3 = 2.6 |
| `guavox_model` | `model/guavox_model.sv` | real-number model of the channel's state equations, for Icarus (the model reference document, `doc/model.md`) |

## Trim register

The trim register `trim_reg` holds the channel's 6-bit code and its two mode bits, `rng` and `q`. An 8-bit word is shifted in serially and copied to the outputs on a load strobe, so a channel keeps its setting while a bank's words shift through. The power-down pin `pd` is driven by the system, not by the register. The ports are listed in the order of the module and of its SPICE view, which puts `vdd` and `vss` first.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | serial clock, rising edge, 1 MHz |
| `reset_n` | input | asynchronous reset, active low |
| `serial_in` | input | serial data, taken on each rising edge of `clk` while `load` is low |
| `load` | input | load strobe. While it is high, the next rising edge copies the shift register to the outputs, and the shift register holds. |
| `serial_out` | output | last stage of the shift register, which holds the first bit shifted in, to the next channel's `serial_in` |
| `b5` to `b0` | output | code to the DAC |
| `rng` | output | 4 kHz range when high, 1 kHz range when low |
| `q` | output | wide mode (Q3 = 1.3) when high, Q3 = 2.6 when low |

The outputs from `b5` to `q` change only on a load edge or on reset. The word is shifted in with `q` first and `b0` last. Reset sets both the shift register and the outputs to code 32 in the 1 kHz range at Q3 = 2.6.

| Bit shifted | Stage | Output | Reset |
|---|---|---|---|
| 1st | 7 (`serial_out`) | `q` | 0 |
| 2nd | 6 | `rng` | 0 |
| 3rd | 5 | `b5` | 1 |
| 4th to 8th | 4 to 0 | `b4` to `b0` | 0 |

The 16 channels of a bank chain their registers from `serial_out` to `serial_in`, and the word of the last channel in the chain is shifted first. A bank's 128 bits and the load edge take 129 us at 1 MHz, which is ample for words written once at power-up, so only hold timing is close. The chain's hold is constrained in `flow/trim_reg.sdc`. The bank clock must reach the `clk` pins of neighbouring channels within 0.5 ns of each other (the clock-skew budget), and `serial_out` must change no sooner than 0.35 ns after the clock at fast, so `serial_in` gets a -min input delay of -0.15 ns and `serial_out` a -min output delay of -0.35 ns.

`make flow` takes the register through the stock OpenROAD flow for ihp-sg13g2 into `build/flow`, times the routed block at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, runs the reset test on the routed netlist, runs the kit's maximal KLayout deck (`sg13g2_maximal`, one thread) on it, and writes its SPICE view `build/flow/trim_reg.sp`, the kit's standard-cell transistors with the extracted net capacitance. `flow/make_tracks.tcl` and `flow/fastroute.tcl` replace the platform's own track and global-routing scripts. The figures below come from a run of `make flow` on the 8-bit register over commit c1ad8ec. The routed block has 82 cells, of which 16 are flip-flops and 24 are delay cells from hold repair. It has no routing, design-rule or electrical violation, and its netlist passes the reset test.

| Corner | Setup slack | Hold slack | Worst hold path |
|---|---|---|---|
| slow | 797.68 ns | 0.836 ns | `shift[5]` to `shift[6]` |
| fast | 798.91 ns | 0.237 ns | `shift[1]` to `held[1]` |

At fast, the chain's hold checks are met with 0.37 ns at `serial_in` and 0.24 ns at `serial_out`.

The register leaks 25.65 nW at the typical corner (1.2 V, 25 C), or 21.4 nA from `vdd`. The figure is the sum of `cell_leakage_power`, the Liberty's average over the input states, in the kit's `sg13g2_stdcell_typ_1p20V_25C.lib` over the cells of the routed netlist `6_final.v`, and `flow/figures.py` prints it as `leakage_nw`. The delay cells take 9.6 nW of it and the flip-flops 8.2 nW. The register stays powered while `pd` is asserted, and the channel's current figures do not include it, so its leakage is added to the channel's sleep current, not contained in it.

The whole-channel bench `chan` runs the SPICE view. Its trim search drives the code and mode pins from the bench's sources while the register's outputs are open. The transient run then connects the outputs to the pins through 10 ohm and cuts the sources off, resets the register at power-up, shifts `q` = 0, `rng` = 0 and the trimmed code in through 1 kohm with 10 ns edges, and loads them at 1 ms, so the channel runs with the logic that acts in it. The bench's post refuses a run whose pins do not hold code 32 half a clock period before the load edge, or do not end on the trimmed code.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V | |
| `vss` | ground | 0 V | |
| `vin` | input | DC at `vcm` | channel input |
| `vcm` | input | 0.8 V +/- 20 mV, independent of `vdd` | signal reference, gates only |
| `b5` to `b0` | input | CMOS | code; 0 turns the transconductors off |
| `bp` | output | DC at `vcm` | bandpass tap |
| `lp` | output | DC at `vcm` | lowpass output to the next channel |
| `rng` | input | CMOS | 1: the 4 kHz range, every centre about 4.4 times higher on the same code |
| `q` | input | CMOS | 1: the wide mode, Q3 = 1.3 |
| `pd` | input | CMOS | 1: power-down; the reference, the DAC and every transconductor off, `bp`, `x`, `xc` and `lp` clamped to `vcm` |

## Modes

`rng` and `q` come from the trim register, and `pd` from the system.

In the 4 kHz range (`rng` = 1) the switched units of C1, C2 and C3 are taken out, their bottom plates shorted to their own node, so every current, inversion level and headroom figure stays as in the 1 kHz range and the power does not rise. 1.5 pF of C1 and 3 pF of C2 stay (two units of each are split). Each node keeps about 0.7 to 0.8 pF that does not switch (2.34 pF at `bp` and 3.67 pF at `x` in the 4 kHz range at typical, by AC admittance in the `model` bench), and two units each gave a range ratio near 4.8 and Q3 near 3.3 (hand deck), so C2 keeps more than C1. The range ratio is then 4.26 to 4.44 over the corners. The lead's bias falls to about a tenth, since the mirrors' lag grows with the centre frequency. Switching `rng` while running steps `bp`, `x` and `lp` by up to 0.75 of the signal swing, and the step on `lp` reaches the next channel, so a range change is made in power-down.

In the wide mode (`q` = 1) nine more tail fingers join G1's five, whose sources sit on `wfoot`, lifted to `vdd` while `q` is low. G1's pair and diodes leave weak inversion at 2.8 times the current, which doubles G1, so Q3 is 1.3 and the peak gain stays at unity.

In power-down (`pd` = 1) the reference's gates go to `vdd`, its start-up pull-up is off, `vtn` is pulled to vss and `foot`, the return of every tail, floats, because a tail finger at zero gate voltage still leaks 0.55 nA at ff and 70 C. `bp`, `x`, `xc` and `lp` are clamped to `vcm` by PMOS switches while `run` is low. `run` rises when a 0.3 pF capacitor, charged by one DAC unit copy from the reference's start, crosses an inverter's threshold, so the filter wakes from rest once its bias has settled. The trim register keeps its word in power-down on its own supply in a bank, and its leakage is stated apart (Trim register).

Every switch on `bp`, `x`, `xc` and `lp` is a PMOS that is off at `vcm` - `vdd`, or an NMOS whose source is lifted when it is off, because an off switch at VDS = 0 is a conductance of I_off/UT, and the kit's lv NMOS at zero gate voltage leaks nanoamperes at ff and 70 C.

## Results

The filter core `bp_core` is drawn by `layout/bp_core.py` (see the filter core layout document, `doc/bp_core_layout.md`), and every bench of the channel simulates its extracted netlist. The reference, the DAC, the transconductor cells outside the core and the lowpass stay schematics with estimated wire loads, and the whole-channel bench runs the trim register's routed gate-level netlist as the kit's standard-cell transistors. The figures below come from `signoff run signoff/guavox.toml` in a run of `.ci/run` (`make check`) on a clean clone of commit e5fd1e9, worst over the typical, slow and fast corners (the run's table is `build/signoff/guavox/spec/table.md`), except the whole-channel rows, whose runs timed out there (below) and which come from `signoff sim signoff/guavox.toml chan --corner tt` on the same circuits. The sign-off prints "met on the schematic" for the channel's rows because the other blocks are schematics. The datasheet (`doc/datasheet.md`) gives the rows with their margins and the main curves.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Centre-frequency drift over -20 to 70 C and 1.08 to 1.32 V | at most 8% | 1.69% | slow | met |
| Centre-frequency move across 1.08 to 1.32 V at 27 C | at most 2% | 1.39% | fast | met |
| Peak gain | 0 +/- 1 dB | -0.19 dB | slow | met |
| Peak gain over 20 mismatch samples | 0 +/- 1 dB | -0.12 dB | typical, sample 14 | met |
| Q3 | 2.21 to 2.99 | 2.68 | fast | met |
| THD, 15 mV rms at the centre | at most 2% | 0.051% | slow | met |
| Dynamic range | at least 40 dB | 62.3 dB | fast | met |
| Total current | at most 330 nA | 191 nA | typical | met |
| Whole channel from power-up, gain at 1 kHz | 0 +/- 1 dB | -0.07 dB | typical, lone run | met (timed out in the CI run) |
| Whole channel, rejection two octaves away | at least 15 dB | 19.8 dB | typical, lone run | slow and fast not run (timed out in the CI run) |
| Phase margin of the followers | at least 60 deg | 84.7 deg | fast | met |
| Start-up, three starts | at most 1000 us | 392 us | slow | met |
| Model against transistors, centre at the 1 kHz code | at most 3% | 0.036% | slow | met |
| Bank placement, 700 Hz to 1.4 kHz | at most 4% | 0.98% | typical | met |
| Trim register bench and reset test failures | 0 | 0 | | met |
| Worst slack of the routed register, slow and fast, 5% derate | at least 0 ns | 0.237 ns | hold, fast | met |
| Routing and design-rule violations of the routed register | 0 | 0 | | met |
| Peak gain at codes 8 and 63 (own row) | 0 +/- 0.5 dB | +0.40 dB | typical, code 8 | met |
| Q3 at the codes for 772.9 and 1386.3 Hz (own row) | 2.21 to 2.99 | 2.68 | fast | met |
| Q3 over 20 mismatch samples (own row) | 2.21 to 2.99 | 2.86 | typical, sample 6 | met |
| Headroom (own row) | at least 0 UT | +0.06 UT | fast | met |
| OTA DC gain (own row) | at least 46 dB | 46.5 dB | fast (G2) | met |
| Start-up leakage at -20 and 70 C (own row) | at most 0.1 nA | 0.0021 nA | fast, 70 C | met |
| Start-up leakage over 20 mismatch samples at fast (own row) | at most 0.1 nA | 0.0027 nA | fast, 70 C, sample 16 | met |
| Tail bias overshoot (own row) | at most 10% | 3.7% | typical | met |
| Drift budget residue (own row) | at most 20 ppm/K | 11.3 ppm/K | typical | met |
| Wide mode, peak gain (own row) | 0 +/- 1 dB | -0.11 dB | slow | met |
| Wide mode, Q3 (own row) | 1.105 to 1.495 | 1.28 | fast | met |
| Range ratio (own row) | 4.2 to 4.6 | 4.26 | fast | met |
| 4 kHz range, peak gain at its bank end codes (own row) | 0 +/- 1 dB | +1.29 dB | fast, code 8 | missed, pending |
| 4 kHz range, Q3 at its bank end codes (own row) | 2.21 to 2.99 | no fit at the top code | typical and fast | missed, pending |
| 4 kHz range, drift (own row) | at most 8% | 1.50% | typical | met |
| 4 kHz range, THD (own row) | at most 2% | 0.18% | fast | met |
| 4 kHz range, dynamic range (own row) | at least 46 dB | 50.5 dB | fast | met |
| Sleep current at typical (own row) | at most 1 nA | 0.83 nA | typical | met |
| Sleep current at every corner (own row) | at most 20 nA | 11.6 nA | fast | met |
| Wake-up at code 8 (own row) | at most 1000 us | 654 us | fast | met |
| Bank reach, 772.9 Hz to 5973.3 Hz over both ranges (own row) | at most 4% | 2.39% | slow | met |
| Drift, stretch | at most 3% | 1.69% | slow | met |
| Dynamic range, stretch | at least 46 dB | 62.3 dB | fast | met |
| Core area (reported) | | 185,740 um2 | | reported |

The trimmed 1 kHz code is 28 at typical, 37 at slow and 21 at fast. The drawn core's own configuration, `signoff/bp_core.toml`, passes there with its layout fault caught by LVS (SIGNOFF PASS, core Q3 2.60 to 2.67 at code 32).

The 4 kHz range misses its peak gain and Q3 at the bank end codes of that range: +0.82 dB at typical (code 10), +0.17 and -1.08 dB at slow (codes 12 and 56) and +1.29 dB at fast (code 8), and at the top code at typical and fast the response departs from second order, so the fit refuses it (residual 0.050 to 0.054 against 0.05). The mirrors' lag grows with the centre frequency at a fixed current, and the lead that cancels it spreads by 1.2 to 2 dB over the codes of that range at every corner. Six recorded attempts are in the design failure notes, and both rows stand in `signoff/pending`.

The mode rows are the project's own, each on its own trim at 27 C and 1.2 V and held at the corner. The range ratio is 4.36 at typical, 4.44 at slow and 4.26 at fast. The wide mode's Q3 is 1.28 to 1.30. The sleep current is 0.83 nA at typical, 0.22 nA at slow and 11.6 nA at fast, and the wake-up at code 8 is 251 us at typical, 587 us at slow and 654 us at fast. The register's 21.4 nA at typical is stated apart (Trim register). The bank reach puts each of the eight centres from 772.9 Hz to 5973.3 Hz within 1.47%, 2.39% and 1.98% at typical, slow and fast (model, with the parameters of both ranges measured at the corner).

Two runs of `.ci/run` on clean clones of e5fd1e9, one with `../shared` beside it and one with nothing beside it, were started together with an empty HOME on 8 cores. The first ended in SIGNOFF FAIL on two counts: the whole-channel transient did not finish within the 30-minute time-out at any corner on the shared machine, and the planted mode fault of that commit was not caught, because it left the range ratio unmeasured rather than missed. It used 207 CPU-minutes (user 12,401 s). The second was stopped after its drawn core passed. The mode fault now puts C2's range switches on `rng`, which the `modes` bench measures as a range ratio of 1.25 at typical. A lone run of `.ci/run` on a clean clone of commit 8d863b4, the circuits of e5fd1e9 with that fault, with `../shared` beside it and an empty HOME, exited 0 in 51 minutes on 8 cores and used 250 CPU-minutes (user 14,878 s and system 95 s): the drawn core SIGNOFF PASS, and the channel SIGNOFF OPEN with 36 of 38 rows met, the two pending rows missed, the whole-channel rows met at every corner (gain -0.07 dB, rejection 19.8 to 19.9 dB) and all four channel faults caught. That is over the 30-minute aim and the 180 CPU-minute budget, and on a 2-core machine the same work would take at least 125 minutes (250 CPU-minutes over two cores, an estimate, not run), over the 120-minute bound. No run with nothing beside the clone has finished on these circuits.

## Use

The simulator (ngspice 45), Icarus Verilog, Yosys, OpenROAD with the stock flow under `$FLOW_HOME`, the kit under `$PDK_ROOT/ihp-sg13g2` and the sign-off command `signoff` must be installed. `signoff` is a required tool: it runs the benches at the typical, slow and fast corners and judges each figure, and only its last line `SIGNOFF PASS` means signed off (`SIGNOFF OPEN` lists the rows still pending in `signoff/pending`).

Run the whole channel from power-up at typical:

    make channel

Run the tests and the whole sign-off (this is the test command that CI runs):

    make check

Both commands first run `make setup`, which installs `patch` and Icarus Verilog if they are missing and the Python packages pinned in `requirements.txt` (numpy, scipy, spicelib and pytest), and stops with an error if ngspice, Yosys, OpenROAD, the stock flow, `signoff` or the kit is missing. spicelib is a maintained reader of ngspice raw files, used by the measurement code in `measure/`.

`make BENCH CORNER=slow` runs one bench at one corner with nominal devices, and `make model CORNER=slow` the model bench. `make model-params` runs the model bench at the three corners on a committed checkout and writes `model/tt.params`, `slow.params` and `fast.params`, which the logic bench reads, with `model/run_params.py` (each file names its run). `make layout` draws the filter core into `build/gds/bp_core.gds`, which every bench then simulates extracted, and `make picture` renders `doc/bp_core_layout.png` from it. `make flow` builds the routed trim register (about two minutes), and `make trim-spice` shifts, loads and resets two chained copies of its SPICE view at typical (about 28 minutes on one thread). `make check` draws the core and runs the flow before the sign-off. `make datasheet RUN=build/signoff/guavox` redraws the datasheet's curves from a finished sign-off run, with matplotlib from `requirements-doc.txt`.

`make crossings` runs the shortest bench of each block (`startup`, `leak`, `op` and `ac`) at the corners where the specification's ranges cross, which `crossings/guavox.toml` adds to the sign-off configuration, and writes `doc/crossings.md`. CI does not run it, because CI runs only the configurations in `signoff/`. It took 19 minutes and 38 CPU-minutes on 8 cores.
