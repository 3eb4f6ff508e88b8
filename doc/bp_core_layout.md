# Filter core layout

The filter core `bp_core` is drawn by `layout/bp_core.py`, a KLayout script that places the kit's device PCells (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd, ntap1 and ptap1) one at a time and wires them with hand-written rectangles. It reads every width, length, finger count, resistor and capacitor unit from `circuits/bp_core.sp`, `circuits/ota.sp` and `circuits/ota_g1.sp`, so a resized OTA needs no edit of the script. A change of topology (a new device role in the OTA, a third capacitor, a resistor that is no series chain) stops the script with a message.

    make layout

writes `build/gds/bp_core.gds`, which is never committed. `make picture` writes the picture below from it with `layout/picture.py`.

![bp_core](bp_core_layout.png)

## Floorplan

From left to right the core contains the capacitor array, the lead resistor and five transistor columns. Every device lies along x with its source on the left and its drain on the right. Each net that a column needs has one vertical Metal2 bus on that side, and each gate net one bus over the gates, reached through a poly pad above every gate. All buses drop into one Metal3 routing channel below the core, where every net has a track of its own.

| Column | Devices | Order |
|---|---|---|
| PMOS | `xl1`, `xl2`, `xp1`, `xp2` of each OTA | `xp1 xl1 xl2 xp2`, so each copy sits beside its diode |
| flip mirror | `xfd1`, `xfd2`, `xfc`, `xfm` of each OTA | `xfc xfd1 xfd2 xfm` |
| pair | `xm1_k`, `xm2_k` | interdigitated, `xm1` and `xm2` alternating |
| degeneration | `xd1_k`, `xd2_k` | interdigitated alike |
| tail | `xt_k` of all three OTAs | one common column on `vtn` |

A ptap1 follows every tenth NMOS row, so each device lies well within the 20 um of LU.b. The PMOS column has an ntap1 between every two rows in one NWell, because four of the 12 um wide loads of `ota` span more than the 20 um of LU.a.

C1 (`bp`) and C2 (`xc`) are 24 units in 4 rows of 6, surrounded by a ring of 24 dummy units. Units are paired by point symmetry about the array's centre and the pairs dealt to C1 and C2 in turn from the centre outwards, so both capacitors share one centroid. All bottom plates are one Metal5 sheet on `vss`. Each inner row carries three TopMetal2 lines (C1, `vss` and C2), and each unit's top plate reaches the line of its net through one TopVia2. The C1 lines join a spine on the right of the array and the C2 lines one on the left. The dummy rows carry the `vss` line alone, and every `vss` line drops to the Metal5 sheet beside the array, so each dummy is a shorted capacitor that LVS drops.

Each 170 um rppd is drawn as 4 straight segments of 42.5 um, joined head to head in Metal1. No segment is bent, because a bent rppd extracts at least w longer.

The ports `vdd vss vin vcm vtn bp fb` are labelled on their Metal3 tracks in the top cell.

## Sign-off

`signoff/bp_core.toml` (kind analog) judges the core at the typical, slow and fast corners of the channel. Its one row, `core_peak_gain`, runs `benches/core.sp`: the extracted core at code 32, biased by the schematic `bmref` and `dac6`, with `fb` tied to `bp`, the input through 10 kohm, `vcm` from the channel's divider and the next channel's input as the load. Only `bp_core` is listed there, with `ota.sp` and `ota_g1.sp` as its further schematic files. The bias cells and the load come from the bench's own includes.

Figures from `signoff run signoff/bp_core.toml` in a run of `.ci/run` (`make check`) on a clean clone of commit 58dfeed (SIGNOFF PASS):

| Check | Result |
|---|---|
| DRC (kit's KLayout decks, one thread each) | no violation |
| LVS (Magic and netgen) | match: 160 MOS devices, 24 capacitor units and 24 shorted dummies, 8 rppd segments, 7 ports |
| Area (`bp_core.area_um2`) | 205,013 um2, 1080.4 x 189.8 um |
| Extracted wiring (`bp_core.wiring_fF`) | 4,085 fF |
| Planted fault `bp_core_c2_on_c1_line` | caught by LVS |

| Corner | Peak gain (extracted) | Phase-zero frequency at code 32 (extracted) |
|---|---|---|
| tt | -0.255 dB | 1141 Hz |
| slow | -0.276 dB | 994 Hz |
| fast | -0.216 dB | 1270 Hz |

The limit is 0 +/- 1 dB. Mismatch was not simulated in this configuration. The bias cells and the load of `benches/core.sp` are schematics, which the spec check notes as kit devices that are in no layout.

Most of the extracted capacitance is gate poly beyond the 0.15 um channels of the long fingers, not routing. With the provisional OTA (0.15 x 150 um pair fingers), `signoff extract signoff/bp_core.toml bp_core` gave, counting every coupling to the net, 477 fF on `bp`, 284 fF on `x`, 206 fF on `xc`, 522 fF on `vcm` and 1,261 fF on `vtn`, against the former estimate of 60 fF on `bp` and on `x`. The final OTA's shorter pair fingers bring the total wiring from 5,484 fF to 4,085 fF. The estimates that remain in the schematics (`lp` in `lowpass`, `vtn` and `vbp` in `guavox`) were raised after these figures.

The fault `tests/faults/bp_core_c2_on_c1_line.patch` gives C2 the row offset of C1 in the script, so every C2 unit and line lands on C1's line. LVS reports one capacitor where the schematic has two and the net `xc` unmatched.
