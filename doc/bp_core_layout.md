# Filter core layout

The filter core `bp_core` is drawn by `layout/bp_core.py`, a KLayout script that places the kit's device PCells (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, ntap1 and ptap1) one at a time and wires them with hand-written rectangles. It reads every width, length, finger count and capacitor unit from `circuits/bp_core.sp`, `circuits/ota.sp` and `circuits/ota_g1.sp`, so a resized OTA needs no edit of the script. A change of topology (a new device role in the OTA or the lead, a third capacitor, a device kind that the script does not place) stops the script with a message.

    make layout

writes `build/gds/bp_core.gds`, which is never committed. `make picture` writes the picture below from it with `layout/picture.py`.

![bp_core](bp_core_layout.png)

## Floorplan

From left to right the core contains the capacitor array and seven transistor columns. Every device lies along x. In the lead, return, PMOS and flip-mirror columns the source is on the left and the drain on the right. The pair, degeneration and tail columns are mirrored, with the source on the right, so that the pair's sources face the diodes' drains and the diodes' sources face the tails' drains. Each net that a column needs has one vertical Metal2 bus on that side, and each gate net one bus over the gates, reached through a poly pad above every gate. The pads of the degeneration column sit at the drain end, since gate and drain are one net there. All buses drop into one Metal3 routing channel below the core, where every net has a track of its own.

| Column | Devices | Order |
|---|---|---|
| lead | `xlr_k` and `xlb_k` of the core | lead fingers, then the four segments of the bias diode |
| return | `xlp`, `xlc` of the core | the return diode beside its copy |
| PMOS | `xl1`, `xl2`, `xp1`, `xp2` of each OTA | `xp1 xl1 xl2 xp2`, so each copy sits beside its diode |
| flip mirror | `xfd1`, `xfd2`, `xfc`, `xfm` of each OTA | `xfc xfd1 xfd2 xfm` |
| pair | `xm1_k`, `xm2_k` | interdigitated, `xm1` and `xm2` alternating |
| degeneration | `xd1_k`, `xd2_k` | interdigitated alike |
| tail | `xt_k` of all three OTAs, then the segments `xlsa_k`, `xlsb_k`, `xlna_k` and `xlnb_k` of the lead bias | one common column on `vtn` |

Every tenth NMOS row is followed by a ptap1 strip that runs the full length of its column, and the PMOS columns have an ntap1 strip between every two rows in their NWell, because four of the 12 um wide loads of `ota` span more than 20 um. The kit's deck implements LU.b as an active region that touches a tap's 20 um halo, so a 400 um finger tapped at one end passes it with its far end 400 um away. The script therefore measures, for every corner of every source and drain region, the distance to the nearest tap of the right kind (ptap1 for NMOS, ntap1 for PMOS), and stops without writing the layout if any exceeds 20 um, naming the device and the distance. The script prints the largest distance, 16.8 um in the drawn core (the drain of G1's flip-mirror cascode).

C1 (`bp`) and C2 (`xc`) are 24 units in 4 rows of 6, surrounded by a ring of 24 dummy units. Units are paired by point symmetry about the array's centre and the pairs dealt to C1 and C2 in turn from the centre outwards, so both capacitors share one centroid. All bottom plates are one Metal5 sheet on `vss`. Each inner row carries three TopMetal2 lines (C1, `vss` and C2), and each unit's top plate reaches the line of its net through one TopVia2. The C1 lines join a spine on the right of the array and the C2 lines one on the left. The dummy rows carry the `vss` line alone, and every `vss` line drops to the Metal5 sheet beside the array, so each dummy is a shorted capacitor that LVS drops.

The lead's PMOS devices (`xlr_k`, `xlb_k`, `xlp`, `xlc`) are drawn in their own two columns between the array and the OTAs, and its NMOS sink and return segments share the tail column, so their gate `vtn` and their 0.15 x 25 um size match the tails.

The ports `vdd vss vin vcm vtn bp fb` are labelled on their Metal3 tracks in the top cell.

## Bodies and wells

No isolated p-well is drawn, so every NMOS device sits in the substrate and its body must be `vss`. The script stops on an NMOS device whose body is any other net. Every PMOS column has an NWell of its own, and the ntap1 strips of that column tie the well to the body net that its devices share, whatever that net is. A column whose devices differ in kind or in body stops the script, so two PMOS devices with different bodies can never share a well. In the present core the lead column's well is tied to `x`, the body of the lead resistor and its bias diode, and the wells of the return column and of the OTAs' PMOS column to `vdd`.

## Sign-off

`signoff/bp_core.toml` (kind analog) judges the core at the typical, slow and fast corners of the channel. Its one row, `core_q3`, runs `benches/core.sp`: the extracted core at code 32, biased by the schematic `bmref` and `dac6`, with `fb` tied to `bp`, the input through 10 kohm, `vcm` from the channel's divider and the next channel's input as the load. Q3 comes from the same fit as the channel's `q3` row (`measure.post core`). Peak gain would be a poor row here, because the follower makes it unity by topology whatever the layout does, while Q3 moves with the OTAs' matching and the node capacitance. Only `bp_core` is listed there, with `ota.sp` and `ota_g1.sp` as its further schematic files. The bias cells and the load come from the bench's own includes.

Figures from `signoff run signoff/bp_core.toml` in the run of `.ci/run` on a clean clone of commit 2a78c46 (SIGNOFF PASS):

| Check | Result |
|---|---|
| DRC (kit's KLayout decks, one thread each) | no violation |
| LVS (Magic and netgen) | "Circuits match uniquely", 7 ports; the schematic holds 192 MOS devices and 24 capacitor units, and the 24 shorted dummies are dropped |
| Area (`bp_core.area_um2`) | 151,174 um2, 773.9 x 195.3 um |
| Extracted wiring (`bp_core.wiring_fF`) | 3,062 fF |
| Planted fault `bp_core_c2_on_c1_line` | caught by LVS |

| Corner | Q3 at code 32 (extracted) | Centre frequency at code 32 (extracted) | Peak gain (extracted) |
|---|---|---|---|
| tt | 2.625 | 1097 Hz | -0.12 dB |
| slow | 2.591 | 900 Hz | -0.17 dB |
| fast | 2.675 | 1370 Hz | -0.12 dB |

The centre and peak gain come from the same runs' raw files through `measure.post core`, which the row does not judge.

The limit is 2.21 to 2.99. Mismatch was not simulated in this configuration. The bias cells and the load of `benches/core.sp` are schematics, which the spec check notes as kit devices that are in no layout.

Most of the extracted capacitance is gate poly beyond the 0.15 um channels of the long fingers, not routing. With the provisional OTA (0.15 x 150 um pair fingers), `signoff extract signoff/bp_core.toml bp_core` gave, counting every coupling to the net, 477 fF on `bp`, 284 fF on `x`, 206 fF on `xc`, 522 fF on `vcm` and 1,261 fF on `vtn`, against the former estimate of 60 fF on `bp` and on `x`. The 30 um pair fingers brought the total wiring from 5,484 fF to 4,085 fF, and the present core (25 um tails, 0.3 um pairs of `ota`, the 19-finger lead) has 3,062 fF. The estimates that remain in the schematics (`lp` in `lowpass`, `vtn` and `vbp` in `guavox`) were raised after these figures.

The fault `tests/faults/bp_core_c2_on_c1_line.patch` gives C2 the row offset of C1 in the script, so every C2 unit and line lands on C1's line. LVS reports one capacitor where the schematic has two and the net `xc` unmatched.
