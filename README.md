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
| `bmref` | `circuits/bmref.sp` | PMOS beta-multiplier in weak inversion, K = 8, 2.8 Mohm of rppd, cascoded NMOS mirror, start-up whose injector is off once the reference runs (its pull-up draws 6 to 8 nA) |
| `dac6` | `circuits/dac6.sp` | 63 PMOS unit copies of the reference device (1.25 nA each), a switch and an inverter per bit, the 26-finger tail bias diode |
| `ota` | `circuits/ota.sp` | current-mirror OTA: NMOS pair of 13 fingers a side (0.15 x 30 um) with 9 diode fingers a side as degeneration and 13 tail fingers, PMOS diode loads copied to the output and to a cascoded NMOS flip mirror |
| `ota_g1` | `circuits/ota_g1.sp` | the damping transconductor: the same OTA with 6 pair and tail fingers, 2 diode fingers a side and short loads |
| `bp_core` | `circuits/bp_core.sp`, drawn by `layout/bp_core.py` | G1 follower, G2-G3 gyrator, C1 and C2 of 12 x 1 pF, a 180 kohm rppd lead resistor in series with C2, and `fb`, G1's inverting input |
| `lowpass` | `circuits/lowpass.sp` | one `ota` follower with its inverting input on `fb`, and C3 of 12 x 1 pF |
| `guavox` | `circuits/guavox.sp` | the channel |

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

## Results

Figures from the schematic (no layout yet), from `signoff run signoff/guavox.toml` on this tree (its table, build/signoff/guavox/spec/table.md), worst over the typical, slow and fast corners.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Centre-frequency drift over -20 to 70 C and 1.08 to 1.32 V | at most 8% | 4.77% | fast | met |
| Centre-frequency move across 1.08 to 1.32 V at 27 C | at most 2% | 1.19% | fast | met |
| Peak gain | 0 +/- 1 dB | -1.35 dB | fast | missed (pending) |
| Peak gain over 20 mismatch samples | 0 +/- 1 dB | -0.38 dB | typical | met |
| Q3 | 2.21 to 2.99 | 2.25 | fast | met |
| THD, 15 mV rms at the centre | at most 2% | 0.15% | fast | met |
| Dynamic range | at least 40 dB | 59.0 dB | fast | met |
| Total current | at most 330 nA | 152 nA | typical | met |
| Whole channel from power-up, gain at 1 kHz | 0 +/- 1 dB | -0.13 dB | typical | met |
| Whole channel, rejection two octaves away | at least 15 dB | 18.8 dB | fast | met |
| Phase margin of the followers | at least 60 deg | 88.8 deg | slow | met |
| Start-up, three starts | at most 1000 us | 222 us | slow | met |
| Headroom (own row) | at least 0 UT | -0.61 UT | fast | missed (pending) |
| OTA DC gain (own row) | at least 46 dB | 37.4 dB | fast | missed (pending) |
| Start-up leakage (own row) | at most 0.1 nA | 0.004 nA | fast | met |
| Model agreement, bank placement, logic rows | | | | not built (pending) |

The trimmed 1 kHz code is 32 at typical, 39 at slow and 28 at fast.

## Use

The simulator (ngspice 45), the kit under `$PDK_ROOT/ihp-sg13g2` and the sign-off command `signoff` must be installed. `signoff` is a required tool: it runs the benches at the typical, slow and fast corners and judges each figure, and only its last line `SIGNOFF PASS` means signed off (`SIGNOFF OPEN` lists the rows still pending in `signoff/pending`).

Run the whole channel from power-up at typical:

    make channel

Run the tests and the whole sign-off (this is the test command that CI runs):

    make check

Both commands first run `make setup`, which installs `patch` if it is missing and the Python packages pinned in `requirements.txt` (numpy, scipy, spicelib and pytest), and stops with an error if ngspice, `signoff` or the kit is missing. spicelib is a maintained reader of ngspice raw files, used by the measurement code in `measure/`.

`make BENCH CORNER=slow` runs one bench at one corner with nominal devices.

`make crossings` runs the shortest bench of each block (`startup`, `op` and `ac`) at the corners where the specification's ranges cross, which `crossings/guavox.toml` adds to the sign-off configuration, and writes `doc/crossings.md`. CI does not run it, because CI runs only the configurations in `signoff/`. It took under 6 minutes on two cores on the provisional circuit.
