# Filter core layout

The filter core `bp_core` is drawn by `layout/bp_core.py`, a KLayout script that places the kit's device PCells (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, ntap1 and ptap1) one at a time and wires them with hand-written rectangles. It reads every width, length, finger count, capacitor unit and port from `circuits/bp_core.sp`, `circuits/ota.sp` and `circuits/ota_g1.sp`, so a resized device needs no edit of the script. A change of topology (a new device role in the OTA or the core, a third capacitor, a device kind that the script does not place) stops the script with a message.

    make layout

writes `build/gds/bp_core.gds`, which is never committed. `make picture` writes the picture below from it with `layout/picture.py`.

![bp_core](bp_core_layout.png)

## Ports

Every port of the `.subckt` line is labelled on its Metal3 track in the top cell.

| Port | Use |
|---|---|
| `vdd`, `vss` | supply and ground, `vss` also being the body of every NMOS device |
| `vin` | input, to G1 |
| `vcm` | common-mode reference, and the level that the clamps hold |
| `vtn` | gate of every tail finger and of the lead's bias segments |
| `foot` | sources of the tails and of the lead's bias, opened by `dac6` in power-down |
| `bp` | bandpass output and the top plate of C1 |
| `fb` | G1's inverting input, tied to `bp` by the channel |
| `rng` | high for the 4 kHz range, which switches out the units on `p1` and `p2` |
| `q` | high for the wide mode (Q3 near 1.3), which returns G1's extra tail fingers through `wfoot` |
| `run` | low to clamp `bp`, `x` and `xc` to `vcm` |

## Floorplan

From left to right the core contains the capacitor array and nine transistor columns. Every device lies along x. In the lead, return, PMOS, flip-mirror and switch columns the source is on the left and the drain on the right. The pair, degeneration and tail columns are mirrored, with the source on the right, so that the pair's sources face the diodes' drains and the diodes' sources face the tails' drains. Each net that a column needs has one vertical Metal2 bus on that side, and each gate net one bus over the gates, reached through a poly pad above every gate. The pads of the degeneration column sit at the drain end of its shortest gate, since gate and drain are one net in its diodes. A pad that would come within 0.5 um of either end of its gate is lifted 0.15 um, clear of the contacts' Metal1, and joined to the gate by a poly strip, which lets a column of 0.13 um switches carry several gate nets. All buses drop into one Metal3 routing channel below the core, where every net has a track of its own.

| Column | Devices | Order |
|---|---|---|
| lead | `xlr_k` and `xlb_k` of the core | lead fingers, then the four segments of the bias diode |
| return | `xlp`, `xlc` of the core | the return diode beside its copy |
| PMOS | `xl1`, `xl2`, `xp1`, `xp2` of each OTA | `xp1 xl1 xl2 xp2`, so each copy sits beside its diode |
| flip mirror | `xfd1`, `xfd2`, `xfc`, `xfm` of each OTA | `xfc xfd1 xfd2 xfm` |
| pair | `xm1_k`, `xm2_k` | interdigitated, `xm1` and `xm2` alternating |
| degeneration | `xd1_k`, `xd2_k`, and any lead bias segment more than twice as long as a tail (none in the present core) | interdigitated alike |
| tail | `xt_k` and G1's `xtw_k`, then the lead's bias segments (`xlna_k`, `xlnb_k`, `xlnc_k` and their `xls` twins) | one common column on `vtn` |
| NMOS switches | `xirn`, `xlm`, `xm1a`, `xm1b`, `xm2a`, `xm2b`, `xwn` | by name |
| PMOS switches | `xirp`, `xkb`, `xkc`, `xkx`, `xlu`, `xm1c`, `xm2c`, `xr1`, `xr2`, `xwp` | by name |

The lead's PMOS devices (`xlr_k`, `xlb_k`, `xlp`, `xlc`) are drawn in their own two columns between the array and the OTAs. Its NMOS bias segments share their gate `vtn` with the tails. A segment up to twice as long as the tails is placed in the tail column, and a longer one in the degeneration column, the longest in the core, so the 220 um segments do not stretch the tail column.

Every tenth NMOS row is followed by a ptap1 strip that runs the full length of its column, and the PMOS columns have an ntap1 strip between every two rows in their NWell, because four of the 12 um wide loads of `ota` span more than 20 um. The kit's deck implements LU.b as an active region that touches a tap's 20 um halo, so a 400 um finger tapped at one end passes it with its far end 400 um away. The script therefore measures, for every corner of every source and drain region, the distance to the nearest tap of the right kind (ptap1 for NMOS, ntap1 for PMOS), and stops without writing the layout if any exceeds 20 um, naming the device and the distance. The script prints the largest distance, 16.8 um in the drawn core (the drain of G1's flip-mirror cascode).

## Capacitor array

C1 (`bp`) and C2 (`xc`) are 24 unit cells in 4 rows of 6, surrounded by a ring of 24 dummy units. A cell holds one 25.8 x 25.8 um unit, or the parts of a split unit, whose names end in a letter after the unit's number (`xc1_1a` and `xc1_1b`, for example). The parts are stacked along their length 2 um apart, so the rows are 27 um tall. C1 fills the outer two rows and C2 the inner two. Within each capacitor the cells are paired by point symmetry about the array's centre and dealt from the centre outwards, those with the largest share on `vss` first, and a split cell in the upper half stacks its parts upside down. The units that stay in the 4 kHz range, the units that switch out, and each whole capacitor therefore have the array's centre as their area-weighted centroid in both axes. The script computes these six centroids from the drawn positions and stops if any is off.

| Cells, from the centre | C1 (`bp`) | C2 (`xc`) |
|---|---|---|
| first pair | `xc1_1`, `xc1_2`, split 19 um on `vss` and 6 um on `p1` | `xc2_1`, `xc2_2` on `vss` |
| second pair | whole units on `p1` | `xc2_3`, `xc2_4`, split 12.5 um on `vss` and 12.5 um on `p2` |
| other pairs | whole units on `p1` | whole units on `p2` |

Each inner row carries one TopMetal2 line, its capacitor's own. Every part's top plate reaches the line through one TopVia2, or through a TopMetal2 stub from the middle of a part that the line misses. The C1 lines join a spine on the right of the array and the C2 lines one on the left, so no strap of one capacitor runs over or under a unit of the other. The script checks this as well. The dummy rows carry a `vss` line across the array, the inner rows a short `vss` line from each end dummy outwards, and every `vss` line drops to the Metal5 sheet beside the array, so each dummy is a shorted capacitor that LVS drops.

The ring's bottom plates and a Metal5 frame around the array are one sheet on `vss`. Every inner bottom plate is an island, at least 1.2 um from its neighbours and 0.8 um from the other part of a split cell. Metal4 straps under each row join the plates of one net through Via4, at the middle of the shortest part that they serve. The `p1` straps end on a Metal4 spine on the right and the `p2` straps on one on the left, each dropping to its Metal3 track, and the straps of the plates on `vss` end on the ring at the far side.

## Bodies and wells

No isolated p-well is drawn, so every NMOS device sits in the substrate and its body must be `vss`. The script stops on an NMOS device whose body is any other net. Every PMOS column has an NWell of its own, and the ntap1 strips of that column tie the well to the body net that its devices share, whatever that net is. A column whose devices differ in kind or in body stops the script, so two PMOS devices with different bodies can never share a well. In the present core the lead column's well is tied to `x`, the body of the lead resistor and its bias diode, and the wells of the return column, the OTAs' PMOS column and the PMOS switch column to `vdd`.

## Sign-off

`signoff/bp_core.toml` (kind analog) judges the core at the typical, slow and fast corners of the channel. Its one row, `core_q3`, runs `benches/core.sp`: the extracted core at code 32 in the 1 kHz range and the normal mode, biased by the schematic `bmref` and `dac6`, with `fb` tied to `bp`, the input through 10 kohm, `vcm` from the channel's divider and the next channel's input as the load. Q3 comes from the same fit as the channel's `q3` row (`measure.post core`). Peak gain would be a poor row here, because the follower makes it unity by topology whatever the layout does, while Q3 moves with the OTAs' matching and the node capacitance. Only `bp_core` is listed there, with `ota.sp` and `ota_g1.sp` as its further schematic files. The bias cells and the load come from the bench's own includes.

Figures from `signoff run signoff/bp_core.toml` in a run of `.ci/run` on a clean clone of commit e5fd1e9 (SIGNOFF PASS):

| Check | Result |
|---|---|
| DRC (kit's KLayout decks, one thread each) | no violation |
| LVS (Magic and netgen) | "254 devices and 11 ports match", that is 226 MOS devices and 28 capacitor parts, with the 24 shorted dummies dropped |
| Area (`bp_core.area_um2`) | 185,740 um2, 836.1 x 222.2 um |
| Extracted wiring (`bp_core.wiring_fF`) | 3,960 fF |
| Planted fault `bp_core_c2_on_c1_line` | caught by LVS |

| Corner | Q3 at code 32 (extracted) | Centre frequency at code 32 (extracted) | Peak gain (extracted) |
|---|---|---|---|
| tt | 2.632 | 1106 Hz | -0.11 dB |
| slow | 2.600 | 907 Hz | -0.15 dB |
| fast | 2.673 | 1379 Hz | -0.14 dB |

The centre and peak gain come from the same runs' raw files through `measure.post core`, which the row does not judge.

The limit is 2.21 to 2.99. Mismatch was not simulated in this configuration, and neither the 4 kHz range nor the wide mode is simulated on the drawn core. The bias cells and the load of `benches/core.sp` are schematics, which the spec check notes as kit devices that are in no layout.

Most of the extracted capacitance is gate poly beyond the 0.15 um channels of the long fingers, not routing. With the provisional OTA (0.15 x 150 um pair fingers), `signoff extract signoff/bp_core.toml bp_core` gave, counting every coupling to the net, 477 fF on `bp`, 284 fF on `x`, 206 fF on `xc`, 522 fF on `vcm` and 1,261 fF on `vtn`, against the former estimate of 60 fF on `bp` and on `x`. The 30 um pair fingers brought the total wiring from 5,484 fF to 4,085 fF, and the core without the modes (25 um tails, 0.3 um pairs of `ota`, the 19-finger lead) had 3,062 fF. The estimates that remain in the schematics (`lp` in `lowpass`, `vtn` and `vbp` in `guavox`) were raised after these figures. The present core has 3,960 fF, with G1's wide-mode tails, the lead's range-switched bias, the switches and the split bottom plates.

The fault `tests/faults/bp_core_c2_on_c1_line.patch` runs the C2 lines out to C1's spine in the script, so every C2 part's top plate joins `bp` and `xc` keeps no capacitor. LVS then finds three distinct capacitors in the layout against four in the schematic, and the net `xc` unmatched.
