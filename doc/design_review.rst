Design review
=============

The plan was reviewed before the first circuit, and reviewed again later. Each finding below is a case worked through the plan that would have broken a requirement. The table keeps the case, its severity, the fix or the reason for none, and the bench or test that covers it. Figures for R1, R2, R4 to R6, R8, R9 and S1 to S3 come from the schematic, and those for R3 and R10 to R16 from the sign-off run of the channel with the filter core extracted. The failing cases of R33 to R38 quote the fourth round of the review, whose runs of single kit devices and blocks are schematic and whose code sweeps use the extracted core. The figures of their fixes come from the runs named with them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A weak-inversion NMOS diode has VDS = VGS near 2 UT at 70 C, so its copies run 14% high and the centre drifts beyond 8%, which the 27 C trim can't remove.
     - serious
     - The reference pair is PMOS. The tail bias diode and tail fingers are 0.15 x 400 um, the reference mirror 0.5 x 50 um and the degeneration diodes 0.15 x 200 um, all in moderate inversion to hold 5 UT at ff and 70 C.
     - ``op`` (own row ``headroom``, every corner, also at 1.08 V), ``drift`` at the fast corner
   * - R2
     - The output-side input device of a follower has VDS = VGS, so at ff and 70 C it leaves saturation, and gain, peak gain and Q3 fall.
     - serious
     - ``vcm`` at 0.8 V and narrow fingers for a high Early voltage. The simple OTA still fell short of 46 dB at the fast corner, and the current-mirror OTA of R10 replaced it.
     - ``op`` (own rows ``headroom`` and ``ota_gain``), ``ac`` at the fast corner
   * - R3
     - A model that reads C from the netlist misses the kit's 10% cap_cmim corners and the node parasitics.
     - serious
     - The ``model`` bench measures the capacitance of ``bp``, of ``x`` behind the lead resistor and of ``lp`` by AC admittance at the corner, on the extracted core. It reads 12.64, 13.84 and 11.44 pF for C1 at typical, slow and fast, and the model's centre agrees with the transistors within 0.82% at every corner.
     - ``model_agreement`` at every corner
   * - R4
     - The supply budget left out the OTA load mirrors, whose Early voltage adds 1 to 2% from 1.08 to 1.32 V.
     - serious
     - PMOS loads of 20 um length (Early voltage near 80 V). The reference's output mirror is cascoded, which took the move at 27 C from 2.9% to 0.7% at typical.
     - ``drift`` (``fc_supply``) at every corner
   * - R5
     - A start-up device at VGS = 0 leaks nanoamperes at ff and 70 C into a 20 nA branch, and minimum DAC switches leak against a 1.25 nA unit.
     - serious
     - The start-up injector sits at VGS = -vbn once the reference runs. The DAC switches are 0.3 x 5 um.
     - ``startup`` (own row ``startup_leak``, every corner), ``drift`` at the fast corner
   * - R6
     - The slope factor was taken from short-channel data, which would put the 1 kHz code outside 28 to 34.
     - minor
     - C1 = C2 = C3 = 12 pF, sized from simulated transconductance of the chosen devices. The 1 kHz code is 32 at typical, 39 at slow and 28 at fast.
     - ``ac`` (``code``) at every corner
   * - R7
     - The bank centres were typed 0.4% high.
     - minor
     - The model bench computes them as 100 * 80^(k/15) Hz (``measure/bank.py``), and a test checks 772.87, 1035.10 and 1386.29 Hz.
     - ``bank_placement`` at every corner, ``tests/test_measure_bank.py``
   * - R8
     - The start-up time had no origin, and a 10 ms ramp stays below 1.08 V until 9 ms.
     - minor
     - ``settle_us`` counts from the moment the supply reaches its final value.
     - ``startup``
   * - R9
     - With 40 dB of OTA gain, Q3 loses 6% and peak gain 0.5 dB.
     - minor
     - A floor of 46 dB of DC gain (see R2).
     - ``op`` (own row ``ota_gain``), ``ac``
   * - S1
     - The start-up figure compared the reference with its own final current, so a reference that never starts (a few pA, also its final current) passed at once.
     - serious
     - The final current is the running operating point, solved apart at the same corner. Each of the three starts must come within 1% of it, and a start that doesn't gives a failing figure.
     - ``startup``, and the planted start-up fault
   * - S2
     - It was not settled whether ``vcm`` is fixed or follows the supply. A divider on ``vdd`` gives 0.72 V at 1.08 V and takes the tails out of saturation when cold.
     - serious
     - ``vcm`` is 0.8 V +/- 20 mV, independent of ``vdd``. The benches feed their divider from a fixed source, and the headroom bench runs at both ends of the tolerance.
     - ``op`` (own row ``headroom``)
   * - S3
     - The supply figure, read as the largest deviation from the 1.2 V centre, passes a 3% move as 1.5%.
     - serious
     - ``supply_pct`` is 100 times the highest minus the lowest centre over 1.08, 1.2 and 1.32 V at 27 C, over the centre at 1.2 V.
     - ``drift`` (``fc_supply``), and the measurement test of a 985, 1000 and 1015 Hz sweep
   * - R10
     - In a simple OTA with every node at ``vcm`` the output-side input device has VDS = VGS, about 0.16 V at ff and 70 C, so the OTA tops out at 37 dB and the peak gain at fast was -1.35 dB.
     - serious
     - Current-mirror OTA: the pair drains sit on PMOS diode loads, copied to the output and through a cascoded NMOS flip mirror. Least open-loop gain 48.9 dB at fast and 49.3 dB at slow, including 1.08 V.
     - ``op`` (own row ``ota_gain``), ``ac`` at every corner
   * - R11
     - The mirrors' lag acts as negative damping in the gyrator. Uncompensated, the first current-mirror OTA gave +1.42 dB and Q3 of 3.15 at typical.
     - serious
     - An rppd lead resistor of about 180 kohm in series with C2. Short pair fingers, short ``ota_g1`` loads and the 12 x 20 um loads of ``ota`` hold each OTA's lag at 7 to 12 mrad, so a smaller resistor than the plan's 0.6 Mohm serves. Peak gain -0.29 to +0.04 dB and Q3 2.52 to 2.60 over the corners on the extracted core, and -0.17 to -0.06 dB over 20 mismatch samples.
     - ``ac`` (``peak_gain``, ``q3``) at every corner, ``peak_gain_mismatch``
   * - R12
     - Both pair drains follow ``vdd`` through the diode loads, so the centre moves twice as much with the supply as with the simple OTA.
     - serious
     - The cascoded reference mirror and 20 um loads keep the sum under the limit. The move from 1.08 to 1.32 V is 0.87% at typical, 0.75% at slow and 1.27% at fast.
     - ``drift`` (``fc_supply``) at every corner
   * - R13
     - The added devices raise the output noise.
     - minor
     - None needed. The noise is 175 to 217 uV rms at ``bp``, and the 2%-THD input is 244 to 312 mV rms, so the dynamic range is 62.9 dB or more, above the 46 dB stretch.
     - ``dr`` at every corner
   * - R14
     - The flip mirror's stacked diodes run out of room at high codes when cold.
     - minor
     - ``op`` checks headroom and gain at the code for 1386.3 Hz as well as at the 1 kHz code, both found at 27 C and 1.2 V and held at the corner (R34). Under the flat 4 UT rule of that time the least margin was 0.94 UT at slow, set at code 51 by G1's tail.
     - ``op`` (own row ``headroom``) at every corner
   * - R15
     - The printed peak gain was the fit's gain, 0.17 to 0.31 dB below the response's largest value, and the fit's Q3 was 2.6 to 4.6% below that of the -3 dB points. The fit followed the complex response out to 20 dB below the peak, where finite OTA gain and mirror poles bend the phase, and widened the curve to follow them.
     - minor
     - ``peak_db`` is the largest abs(bp/vin), refined between sweep points. The fit matches the log magnitude within 6 dB of the peak and takes only the sign and a constant phase offset from the complex response. On the first cut's sweeps it gives Q3 of 2.609 and 2.358 against 2.609 and 2.358 from the -3 dB points.
     - measurement tests of biquads with an extra pole, a leaky integrator and a lag (peak within 0.01 dB)
   * - R16
     - The stability bench held a copy of the bandpass and lowpass netlists, which a drawn core would never reach.
     - minor
     - ``fb`` pins on ``bp_core`` and ``lowpass``, tied to ``bp`` and ``lp`` in the channel. The bench opens each follower loop at its pin in the cell itself, and no bench holds a copy of a cell's devices.
     - ``stability`` on the extracted core

   * - R17
     - At slow, code 51 or 52 and the input 70 mV below ``vcm``, G1's tail holds 120 mV of VDS against its own vdss of 170 mV and runs short of its copy, while the headroom row judged it by a flat 4 UT.
     - serious
     - The ``op`` bench reads each device's vdss at every operating point in place and holds tails, mirror outputs, copies and cascodes to vdss + 1 UT, never under 4 UT, and judges a diode of segments in series across the whole stack. ``ota_g1`` has three 220 um degeneration diodes a side and 5 tails in place of two and 6, which gains 1.3 UT. The flip-mirror cascodes are stronger than their upper diodes (1.2 x 40 um on a 0.15 x 80 um diode in ``ota``, 2.4 x 110 um in ``ota_g1``), which lifts every copy above its vdss + 1 UT at fast. The tails stayed short at slow while each shared its inversion level with a tail bias diode that had to keep 5 UT at fast (-3.59 UT at code 52 after R34). The tail bias device's drain is now lifted above its gate by a level shift, the tails are 0.15 x 25 um, and the pairs of ``ota`` are 0.3 um wide, which gives the lowpass tail +0.38 UT at slow and code 59 (R36). The attempts are recorded in the design failure notes.
     - ``op`` (own row ``headroom``), ``codes`` (``q3_codes``) at every corner
   * - R18
     - The fixed lead's phase G R grows with the code while the mirrors' lag does not, so the peak gain was +0.52 to +0.67 dB at code 8 and -0.61 to -0.71 dB at code 63 over the corners on the extracted core.
     - serious
     - The lead is a subthreshold PMOS resistor from ``x`` to ``xc`` whose gate follows ``x`` one VSG down, biased by a diode on a copy of the code current that a long PMOS copy returns to ``x``. The resistor and its diode (four 1 um segments in series) share a well tied to ``x``. Its conductance is that current over UT, so G R holds at every code and corner. The stronger flip-mirror cascodes raise the peak gain more at code 63 than at code 8, which narrows the spread between the codes, and a stronger lead brings both ends down: peak gain +0.21 to +0.33 dB at code 8 and -0.25 to -0.32 dB at code 63 on the extracted core (``codes`` at each corner in the CI run of a60402b), and Q3 2.71 to 2.77 at the codes for 772.9 and 1386.3 Hz.
     - ``codes`` (own rows ``peak_gain_codes``, ``q3_codes``) at every corner, ``dr`` for the lead's linearity
   * - R19
     - The 2%-THD level is reached with ``bp`` compressed by about 5 dB, and at slow its peak lies above the supply, which the dynamic-range figure does not show.
     - minor
     - The row keeps its definition. The ``dr`` bench also prints the input level at 1 dB of compression against the small-signal gain at the tone (``vin_1db_mv``) and the range referred to the output at the 2%-THD level (``dr_out_db``), and the datasheet gives both at each corner.
     - ``dr`` at every corner, measurement tests of a ladder with a known compression
   * - R20
     - The tail drains of ``bp_core`` lay 400 um from a ptap1, which the kit's deck passes because it tests LU.b as an active region touching a tap's halo.
     - serious
     - Tap strips along every column, and a distance check in ``layout/bp_core.py`` from every source and drain region to the nearest tap of the right kind, which refuses to write the layout over 20 um. The farthest is 16.8 um.
     - the layout script's own check, run by ``make layout`` before every sign-off of the core
   * - R21
     - The model took gm from separately biased copies, and its centre lay 0.8% above the transistors' at typical.
     - minor
     - The ``model`` bench reads G2 and G3 in place in the channel at every code and compares the model's phase-zero centre with the transistors'. In place G2 has 0.83% and G3 0.94% less gm than the copies, because the reference in the channel carries 0.47% less current, and the model now agrees within 0.01% at typical.
     - ``model_agreement`` at every corner
   * - R22
     - The logic bench's model checks required a centre proportional to the code and passed only on idealised parameters.
     - serious
     - The bench checks that the centre rises at every code, that codes 1 and 63 bracket the bank's 772.9 and 1386.3 Hz, that 1 kHz lies between codes 20 and 45, and that each loaded code gives its own centre, on ``model/tt.params``, ``slow.params`` and ``fast.params``, which ``model/run_params.py`` generates from the model bench's transistor runs. The documents give the measured tuning curve.
     - ``logic_bench``, and the shift-reversal fault
   * - R23
     - Input and output delays without ``-min`` also served as minimum delays, so the chain's hold was never checked.
     - serious
     - ``flow/trim_reg.sdc`` gives ``serial_in`` and ``serial_out`` minimum delays from the least clock-to-output delay at fast (0.35 ns) and a 0.5 ns clock-skew budget between neighbouring channels, and the flow repairs hold on both.
     - ``logic_slack``
   * - R24
     - The flow ran the minimal DRC deck.
     - minor
     - The flow runs the platform's maximal KLayout deck, ``flow/figures.py`` refuses a report of any other deck, and ``logic_violations`` counts every rule but the 15 density and coverage rules that are judged on the whole chip.
     - ``logic_violations``
   * - R26
     - At ff, -20 C and 1.32 V the start-up pull-up gives 15 nA, and with a weaker pull-down the injector leaks up to 0.26 nA into the reference.
     - minor
     - The pull-down ``xsd`` is 1 x 70 um, 1.4 times ``xn3``, which holds ``kick`` at 33 mV there. A short ``leak`` bench reads the leak at -20 and 70 C at every corner and over 20 mismatch samples at fast.
     - ``leak`` (own rows ``startup_leak`` and ``startup_leak_mismatch``), ``startup``
   * - R27
     - The OTA gain row read copies with balanced inputs, not the OTAs in place.
     - minor
     - The ``op`` bench opens the follower loops at their ``fb`` pins and holds or drives ``x`` through 1 F to read G2, G3 and the lowpass OTA in place, G1's input 70 mV below ``vcm`` included. G1 shares ``bp`` with G3, so only their joint gain can be read in place, and G1's own gain still comes from a copy (a pending item). With the tracking lead G2 first read 42.1 dB at fast: hand decks of the schematic channel showed the lead resistor itself as the main load on ``x`` (a current that moved with ``x`` at a fixed VGS and went with the body tied to ``x``), and the sink the next. The lead now sits in a well on ``x`` and its bias runs on one sink finger, and the least gain in place is 46.6 dB at fast (G3, ``op`` in the CI run of a60402b).
     - ``op`` (own row ``ota_gain``)
   * - R28
     - Each node carries about 0.5 pF that does not switch, so 3 of 12 units give a range ratio near 3.5, and at slow code 63 falls 7.7% short of 5973.2 Hz.
     - serious
     - The capacitance that stays was sized from the drawn core's node capacitance: 1.5 pF of C1 and 3 pF of C2 (two units of each split), since two units each gave a range ratio near 4.8 and Q3 near 3.3 (hand deck). The range ratio is 4.26 to 4.44 over the corners (CI run of e5fd1e9, extracted core). The lead's bias in the 4 kHz range is about a tenth of the 1 kHz range's, and the peak gain and Q3 at the range's bank end codes are still missed at some corners (design failure notes, pending list).
     - ``modes`` (own row ``range_ratio``), ``codes4k`` (own rows ``peak_gain_4k``, ``q3_4k``), ``model`` (own row ``bank_reach``)
   * - R29
     - Power-down leaves C2 charged, so ``bp`` rings at the centre for 6 to 8 ms after every wake.
     - serious
     - ``bp``, ``x``, ``xc`` and ``lp`` are clamped to ``vcm`` by PMOS switches while ``run`` is low. ``run`` rises when a capacitor charged by one DAC unit copy from the reference's start crosses an inverter's threshold, so the clamps hold until the bias has settled whatever the start-up takes. The wake-up at code 8 is 251 us at typical, 587 us at slow and 654 us at fast (CI run of e5fd1e9, extracted core).
     - ``sleep`` (own row ``wake_up``)
   * - R30
     - An off switch at VDS = 0 on a signal node is a conductance of I_off/UT that damps the filter.
     - serious
     - The only switches at VDS = 0 are the PMOS clamps, off at ``vcm`` - ``vdd`` (0.3 pA at ff and 70 C, hand deck). Switched units are shorted to their node by a PMOS that is off at ``vcm`` - ``vdd`` (1.8 pA) and grounded through two NMOS in series whose middle is lifted to ``vdd`` in the 4 kHz range, since one NMOS at zero gate voltage leaked 2 nA (design failure notes). The wide mode's extra G1 tails and the lead's range stacks are cut by lifting their sources to ``vdd``, not by their gates alone.
     - ``ac`` and ``modes`` at the fast corner with every switch in place
   * - R31
     - The start-up pull-up stays on in power-down (6 to 15 nA), and the register leaks about 10 nA, so the sleep current would be near 17 nA against 1 nA.
     - serious
     - The pull-up's gate is ``pd``, a pull-down holds the injector's gate low, the reference's gates go to ``vdd``, and every tail returns through ``foot``, which floats in power-down, since a tail finger at zero gate voltage leaks 0.55 nA at ff and 70 C. The channel draws 0.83 nA at typical and 11.6 nA at fast in power-down (CI run of e5fd1e9, extracted core). The register's 21.4 nA at typical (its Liberty's leakage) is stated apart.
     - ``sleep`` (own rows ``sleep_current``, ``sleep_current_corners``)
   * - R32
     - Lesser points: an NMOS clamp at ``vcm`` has 0.28 V of drive at 1.08 V; doubling G1's own pair costs 0.9 UT of fast headroom; the wake-up is slowest at the lowest bank code; a range change while running steps ``lp`` into the next channel.
     - minor
     - The clamps are PMOS. The wide mode adds tail fingers to G1 rather than doubling its pair, so its diodes keep their density with ``q`` low. A second ``ota_g1`` stalled the operating point at slow (design failure notes). The wake-up is measured at code 8. The README says that a range change is made in power-down.
     - ``sleep`` (``wake_up`` at code 8), ``op`` (``headroom``) with ``q`` low
   * - R33
     - The lead's fingers are 6 um wide and its bias diode's segments 0.5 um, and the kit's narrow-width parameters move differently at each corner. With the lead and its diode alone on an ideal 1.3 nA sink, the lead's conductance over 96 times the diode's current over UT is 0.85 at ss, 0.73 at tt and 0.57 at ff (27 C), so G R moves with the corner, and the peak gain at code 8 spreads from +0.21 dB at fast to +0.32 dB at typical.
     - serious
     - The lead is 19 fingers of its bias segments' own 0.5 x 1 um. With the lead and its diode alone on an ideal sink, its conductance is 0.91 to 0.94 of the designed value at ss, tt and ff from -20 to 70 C, against 0.53 to 0.86 before (hand deck). The matched lead did not narrow the corner spread of the peak gain at code 8, which a lag larger at fast had hidden (design failure notes). The ``codes`` bench gives +0.37 / -0.28 dB at typical, +0.24 / -0.33 dB at slow and +0.30 / -0.29 dB at fast at codes 8 and 63, and Q3 of 2.59 to 2.68 at the bank's end codes (sign-off run of 2a78c46, extracted core).
     - ``codes`` (own rows ``peak_gain_codes``, ``q3_codes``) at every corner, and a one-corner check of the lead's conductance over its bias current in the design failure notes
   * - R34
     - ``op`` searched the code for 1386.3 Hz at the corner's own temperature and supply and found 51 at slow, while ``codes`` searched it at 27 C and 1.2 V, as the specification trims, and found 52, so the headroom figure was taken one code below the code that ``q3_codes`` treats as in use.
     - minor
     - Both benches take the bank's end codes from one search at 27 C and 1.2 V (``benches/bank_codes.ctl``) and hold them at the corner. At slow ``op`` now checks code 52, and the headroom falls from -3.49 UT at code 51 to -3.59 UT at code 52 (the lowpass tail, VDS 5.27 UT against 8.85 UT, 1.08 V, ``vcm`` at 0.78 V and the input 70 mV below; ``op`` at slow on commit 4ee4523, extracted core).
     - ``op`` (own row ``headroom``) at slow, ``codes``
   * - R35
     - Q3 at code 32 is 2.71 to 2.76 over the corners against a target of 2.6, and over the 20 mismatch samples at typical it runs from 2.61 to 2.94 (sigma 0.09), so a part three sigma out reaches 3.02, above the limit of 2.99.
     - serious for yield
     - Q3 is recentred through the G/G1 ratio (R38): 12 tails in ``ota`` against 5 in ``ota_g1``. Q3 at the trimmed code is 2.63 at typical, 2.59 at slow and 2.67 at fast (sign-off run of 2a78c46, extracted core), and the own row ``q3_mismatch`` holds it over the 20 samples, 2.55 to 2.73 at typical (the same run).
     - ``q3_mismatch``, ``ac`` (``q3``) at every corner
   * - R36
     - At fast the centre at 1.2 V moves from +3.6% at -20 C to -3.2% at 70 C (about -760 ppm/K, against -170 ppm/K from rppd alone), and the drift stretch of 3% is missed at fast only (4.24%). Single-block runs place most of the excess in the DAC and tail copy, where gate current on the 400 um tail fingers is the likely cause, and leave about 200 ppm/K at fast unplaced.
     - serious for the stretch
     - The ``budget`` bench splits the centre's slope into the reference current, the DAC and tail copies, G over the tail current, 2 pi C fc / G and C, with a residue under 20 ppm/K (own row ``drift_budget_residue``). On the 400 um tails it placed the fast corner's excess in the tail copy (-444 ppm/K at fast, -129 at typical). The tail bias device's drain is now lifted above its gate by a dense NMOS diode with a one-finger sink and 1 pF across it (own row ``bias_overshoot``), the tails are 0.15 x 25 um, whose gate current takes under 0.2% of the DAC current at ff, and the drift is 1.46%, 1.69% and 1.24% at typical, slow and fast (sign-off run of 2a78c46, extracted core), inside the 3% stretch at every corner. The same change gives the tails their room at slow (R17).
     - ``budget`` at every corner, ``drift`` (own row ``fc_drift_stretch``) at every corner
   * - R37
     - The filter core layout document said that only the lead's devices are drawn with their body off a rail, while the script accepts any PMOS body that its column shares. The pending list gave G1's copy gain as 49.7 dB and the design failure notes 48.6 dB. The CPU time of a whole CI run was not stated, and the modes and drawn blocks will add to it.
     - minor
     - The layout document states the body rule that the script applies. The documents give G1's copy gain from one named run. The README states the CPU-minutes of a whole CI run, 165 CPU-minutes for the run of 2a78c46, which must stay under 180.
     - the README's CPU-minutes of each CI run, ``op`` (``ota_gain``) at fast
   * - R38
     - At the trimmed code the peak is already -0.09 dB with Q3 of 2.74, so the mirrors' lag is cancelled and Q3's excess comes from the G/G1 ratio. A stronger lead would move the peak by about -0.45 dB at every code and take code 63 to about -0.72 dB at slow and -0.77 dB at fast (estimates).
     - serious
     - Q3 is recentred through the G/G1 ratio, last, on the final tail densities and the matched lead of R33: the wider pairs of ``ota`` raised Q3 to 2.83 at typical (schematic), and 12 tails in place of 13 bring it to 2.63 at typical, 2.59 at slow and 2.67 at fast (sign-off run of 2a78c46, extracted core). The peak gain at codes 8 and 63 is +0.37 / -0.28 dB at typical, +0.24 / -0.33 dB at slow and +0.30 / -0.29 dB at fast (sign-off run of 2a78c46).
     - ``ac`` (``q3``), ``q3_mismatch`` and ``codes`` (``peak_gain_codes``) at every corner
