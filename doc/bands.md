# Oscillator bands

The ring's range is set by four bands. Each stage output carries a `band_cap` cell with three MIM capacitors a side, each switched to ground by an NMOS and tied to the ring node by a minimum PMOS while open. One `band_decode` cell turns the band index b1 b0 into a thermometer code, so each band adds one more weight to the one before:

| band | b1 b0 | weights switched in | units a side |
|---|---|---|---|
| 0 | 0 0 | none | 0 |
| 1 | 0 1 | C1 (t1 = b1 or b0) | 2.2 |
| 2 | 1 0 | C1, C2 (t2 = b1) | 4.2 |
| 3 | 1 1 | C1, C2, C3 (t3 = b1 and b0) | 7.7 |

A unit is one `cap_mim_m3_1` plate of 2.28 x 2.28 um. C1 is one plate of 2.28 x 5 um (2.2 units), C2 is one plate of 2.28 x 4.56 um (2 units), and C3 one plate of 2.28 x 7.98 um (3.5 units). Each weight is a single plate rather than a column of units, because the drawn plates' metal3 border and the gaps between units added more to each plate net than the units' matching was worth. Band 3 is the slowest, so reset still drives b1 = b0 = 1.

Each switch is drawn in two fingers with the plate-side drain between them, which halves the drain junction that every open switch hangs on the ring node in band 0. Two fingers need at least 0.84 um, so the switches are 0.84, 0.84 and 1.05 um (0.48, 0.42 and 0.3 um a unit), which puts Ron C at about 15, 17 and 23 ps.

A stage's own load is 3.6 units at tt, 3.0 at ss_hot and 4.3 at ff_cold: the offset of a straight line of 1/f against switched units through the four bands at the fast end of the window (osc bench). It holds the stage's devices, the next stage's gates, the open switches and ties, and the 5 fF wire estimate.

## On the drawn ring

The weights below were fitted on the schematic with 5 fF estimated on each ring node. The drawn ring carries 16.5 to 22.6 fF of wiring a node, which slows band 0 to 0.60 of its bare schematic at ss_hot but band 3 only to 0.86, so the bands close up and the lowest one moves well under 380.5 MHz at the fast corners. At ff, 125 °C, 1.71 V the glide then fell to 9.8 MHz in band 1, whose slow end sat at 590 MHz (ring bench on the extracted vco, crossing run). C1 went from 1.75 to 2.2 units (2.28 x 5 um, as long as the plate's place in the stage allows), which brings band 1 there to 560 to 946 MHz, a margin of 40.1 MHz (`signoff sim signoff/vco.toml ring --corner ff_cold --at temp=125 --at vdd=1.71`). The band figures at the CI corners on the extracted ring are in the README.

## Choice of weights

These weights were fitted on the sized ring (switching pair at L = 0.45 um, loads 3.3/0.4, tails 160/2). The frequencies at both ends of the window came from scratch transients of the vco with ctrlforce and the d2s buffer, in every band, at the three CI corners, the four crossings and the four skews (88 runs with headers written by `benches/crossing_header.py`, on the old weights of 2.5, 2 and 3 units with the switches already in two fingers). At every point 1/f was fitted by a cubic in switched units, and every plan in quarter units was scored by its glide margin at ff, 125 °C, 1.71 V and its smallest overlap at any point, with the lowest band at ff, 125 °C, 1.71 V between 360 and 395 MHz. These scratch runs read band 0 at ss, -40 °C, 1.71 V 0.6% above the osc bench, and the fit's glide margin at ff, 125 °C, 1.71 V came within 5 MHz of the bench on the old and the new weights.

Two conditions set the plan:

- At ff, 125 °C, 1.71 V a band tunes over only 1.65 to one, so one band must be placed with care to hold 580 to 820 MHz. The old weights put band 1 (2.5 units) just too fast and band 2 (4.5 units) too slow there. Band 2 at 3.75 units holds the glide with 62 MHz to spare on the bench.
- The lowest band must hold 400 MHz at every point with the band choice's guard of 25 counts (19.5 MHz), so it must start at 380.5 MHz or lower. The fit first aimed it between 360 and 395 MHz and gave 6.75 units, which met the osc row (389 MHz at ff, 125 °C, 1.71 V and 385.5 MHz at ff_cold) but left no band for N = 8 there, which the logic bench caught (doc/failures.md). C3 went from 3 to 3.5 units, a total of 7.25, which starts band 3 at 372.8 MHz at ff, 125 °C, 1.71 V and 368.3 MHz at ff_cold.

The split of the first 3.75 units between C1 and C2 is free within those limits. 1.75 and 2 units give the most nearly equal steps: 1.46, 1.38 and 1.49 at tt and 1.50, 1.43 and 1.54 at ss_hot with C3 at 3.5 units, against 1.66, 1.34 and 1.38 at tt in the scratch fit of the old weights. The first step is no longer the largest, because the glide at the hot, fast crossing now needs a band near 3.75 units and the first weight of 2.5 units put band 1 beside it.

With two capacitors summed in binary (bands of 0, a, b and a + b units) the steps cannot be set one by one, which is why the decoder is kept. It costs 12 MOSFETs in `band_decode` and one more switch and tie a side in each `band_cap` cell. Its devices never switch while the ring runs.

## Ring stop at the fs skew, slow end

At the kit's fs corner with high R and C, 1.71 V and 125 °C, the ring stops after a few cycles at the window's low tap. On the osc bench it stops in band 1, with the old weights and with these. The cause is not the band cells. At that point the replica bias has left regulation at the low tap (scratch operating points of the vco and ctrlforce at the low tap, which do not depend on the band):

| node | fs, slow end | ss_hot | tt |
|---|---|---|---|
| vctrl (V) | 0.447 | 0.447 | 0.469 |
| replica output (V) | 0.556 | 0.454 | 0.470 |
| vbn (V) | 1.083 | 0.839 | 0.794 |
| replica tail drain (V) | 0.063 | 0.088 | 0.148 |
| replica tail saturation voltage (V) | 0.48 | 0.32 | 0.22 |

The ring tails sit at 50 to 120 mV there, deep in triode, so a stage whose two inputs are both high draws more than its tail current and pulls both outputs down to 0.60 V. With 0.60 V on both inputs the next stage's pair is off and both its outputs rise to vdd. For the common mode the four-stage ring has no inversion, so once the stages' common modes drift apart the ring latches with the stage outputs alternately near 1.70 V and 0.60 V. In the scratch transients the drift grows over about 3 ns from the start of the oscillation, and the state then holds with no differential signal.

The latched state is a DC solution, so no size in the band cells can remove it. They only change which start reaches it. In scratch transients at that point, started from the bench's initial state or from a running ring's phases, bands 1 to 3 latched with switches at 0.35 or 0.47 um a unit and with the ties removed, and band 0 ran. The same latched state holds at ss_hot, low tap, when the ring is started in it. At tt, mid tap, a start with equal common modes settled into an in-phase oscillation of both outputs. The bench starts every band from one differential kick, and at the CI corners and the crossings every band then runs.

A stronger switching pair is what moves it, in the stage and its replica together. In scratch transients at that point:

| change | fs, slow end, low tap | band 0 at ss, -40 °C, 1.71 V, low tap (MHz) |
|---|---|---|
| none, old weights | bands 1 to 3 latch, band 0 runs | 1137 |
| pair at W = 3 um in the stage only, old weights | band 1 runs | 1009 |
| lvt pair in the stage only, old weights | band 1 latches | 1251 |
| none, these weights | bands 1 and 3 latch, band 0 runs | 1150 |
| tails 1.5 times wider in the stage and the replica | bands 1 and 3 latch | 1146 |
| pair at L = 0.4 um in the stage and the replica | bands 1 to 3 latch | 1215 |
| pair at L = 0.35 um in the stage and the replica | bands 1 and 3 run (1151 and 541 MHz) | 1286 |

The old weights here are the first band cells of 2.5, 2 and 3 units with single-finger switches. The scratch runs read band 0 0.6% above the osc bench. A shorter pair is what the noise sizing moved away from (doc/noise.md), the pump's reference cascode is set for the 0.45 um pair, and a faster ring raises the highest frequency that the divider must take. The pair at 2/0.35 and 2.5/0.35 um in the stage, the replica and the output stage was then taken to the osc bench (attempt 3 in doc/failures.md, not kept). Every band ran at fs, slow end, but the lowest band at ff_cold rose to 406.5 and 413.3 MHz against 400, and with 2.5/0.35 um the jitter estimate at ss_hot rose from 12.67 to 13.77 ps. On the weights of that attempt (C3 at 3 units) the fs glide needs band 2 at 820 MHz and ff_cold needs band 3 under 400 MHz, a ratio of 2.05 that none of the pairs tried gives with margin on both. The fs stop stays open (pending `crossing_band_stall_fs`).

## Results

Figures are from the schematic, by the osc bench on the cells of this plan. The CI corners ran as `signoff sim signoff/pll.toml osc --corner C --out build/signoff/NAME`. Every other point ran the bench's command (`python3 benches/osc.py`) directly, with `SIGNOFF_HEADER` set to a header written by `benches/crossing_header.py` from the tt run's header, `SIGNOFF_NETLIST` set to that run's `cells.spice`, and the corner variables and `SPICE_USERINIT_DIR` set as `signoff sim` sets them:

| point | transistors | R and C | vdd (V) | temperature (°C) |
|---|---|---|---|---|
| ss, -40 °C | ss | high | 1.71 | -40 |
| ff, 125 °C | ff | low | 1.71 | 125 |
| ss, low R and C | ss | low | 1.71 | 125 |
| ff, high R and C | ff | high | 1.89 | -40 |
| sf and fs, slow end | sf or fs | high | 1.71 | 125 |
| sf and fs, fast end | sf or fs | low | 1.89 | -40 |

| point | band 0 (MHz) | band 1 (MHz) | band 2 (MHz) | band 3 (MHz) | ratios 1:0, 2:1, 3:2 | overlaps 1-0, 2-1, 3-2 (MHz) | glide band, margin (MHz) | drift (MHz) | start-up, late | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 665 to 1532 | 472 to 1051 | 353 to 761 | 240 to 512 | 1.46, 1.38, 1.49 | 385, 289, 159 | 1, 128.3 | 0.014 | 0, 0 | 334 |
| ss_hot | 559 to 1162 | 379 to 775 | 274 to 542 | 181 to 353 | 1.50, 1.43, 1.54 | 216, 163, 79 | 0, 41.1 | 0.065 | 0, 0 | 281 |
| ff_cold | 912 to 2121 | 677 to 1523 | 525 to 1144 | 368 to 795 | 1.39, 1.33, 1.44 | 611, 467, 270 | 2, 75.2 | 0.086 | 0, 0 | 491 |
| ss, -40 °C | 256 to 1143 | 171 to 722 | 126 to 502 | 80 to 330 | 1.58, 1.44, 1.52 | 467, 331, 204 | 0, 343.0 | 0.114 | 0, 0 | 355 |
| ff, 125 °C | 921 to 1544 | 684 to 1136 | 527 to 862 | 373 to 604 | 1.36, 1.32, 1.43 | 215, 178, 77 | 2, 62.1 | 0.162 | 0, 0 | 421 |
| ss, low R and C | 560 to 1162 | 419 to 855 | 325 to 647 | 232 to 450 | 1.36, 1.32, 1.44 | 295, 229, 125 | 1, 54.7 | 0.035 | 0, 0 | 343 |
| ff, high R and C | 908 to 2119 | 610 to 1362 | 437 to 948 | 280 to 620 | 1.56, 1.44, 1.53 | 454, 337, 183 | 2, 147.6 | 0.075 | 0, 0 | 566 |
| sf, slow end | 533 to 1183 | 356 to 766 | 253 to 532 | 163 to 346 | 1.54, 1.44, 1.54 | 233, 175, 93 | 0, 66.9 | 0.091 | 0, 0 | 349 |
| fs, slow end | no figures: the ring stops in band 1 at the low tap ("run did not settle in eight attempts") | | | | | | | | | 194 |
| sf, fast end | 350 to 1441 | 257 to 1018 | 200 to 761 | 136 to 527 | 1.42, 1.34, 1.44 | 669, 504, 328 | 0, 250.5 | 0.086 | 0, 0 | 352 |
| fs, fast end | 948 to 2092 | 708 to 1524 | 554 to 1152 | 397 to 802 | 1.37, 1.32, 1.44 | 576, 443, 249 | 2, 46.5 | 0.031 | 0, 0 | 393 |
| sf, 27 °C, 1.8 V | 421 to 1267 | 295 to 853 | 219 to 615 | 144 to 413 | 1.49, 1.39, 1.49 | 433, 320, 195 | 0, 179.4 | 0.051 | 0, 0 | 360 |

Every osc row is met at the three CI corners and the four crossings. The smallest overlap there is 77 MHz (ff, 125 °C, 1.71 V, bands 2 and 3), and the smallest glide margin 41 MHz (ss_hot, band 0). The glide margin at ff, 125 °C, 1.71 V is 62.1 MHz in band 2, where the weights scaled from the earlier ring left -10.5 MHz. The lowest band starts at 372.8 MHz there and 368.3 MHz at ff_cold, so N = 8 keeps the band choice's guard at both. The pump bench's own glide search at that point finds band 2 with 59 MHz to spare (README, Crossings). The ring's highest frequency, band 0 at the low tap at ff_cold, is 2121 MHz, under the 2.22 GHz on which the divider's toggle row is based.

At the sf skew and at fs, fast end every band runs at every point, and the smallest overlap is 93 MHz (sf, slow end, bands 2 and 3). At fs, slow end the bench stops at its first point that gives no clock (band 1, low tap), so it has no figures there (see above). 

Ratios are those of the bands' top frequencies (fast end of the window), faster over slower. An overlap is the slower band's top less the faster band's bottom. Drift is `plate_drift`, and start-up and late are the failures of `bias_startup` and `force_preset`. CPU is the bench's own `cpu_s`, children included, on a machine loaded 6 to 17 deep. The CI corners are the runs `signoff sim signoff/pll.toml osc --corner C` on the cells of 07199f1, and every other point ran on the same cells.

## Band 0 speed

Band 0 at the low tap is the ring's fastest point at the slow corners, and the drawn ring is expected to run slower (design review, B7). Every open plate hangs its switch's drain, its tie's channel and the tie's junctions on the ring node in band 0. Drains shared between two fingers raised band 0 at ss_hot from 1149 to 1162 MHz and at ss, -40 °C, 1.71 V from 1130 to 1143 MHz, which is still 6 MHz short of the ss_hot figure it should keep. The ties are the larger part of what is left: with them removed band 0 at ss, -40 °C ran 6.6% faster in a scratch transient, but the open plates then floated down to 0.5 V below ground, near forward bias of the switches' drains, so the ties stay.

## Glide band and its capacitance

The glide band is band 1 (1.75 units) at tt and at ss, low R and C, and band 2 (3.75 units) at ff_cold, at ff, 125 °C, 1.71 V and at ff, high R and C. At ss_hot and at ss, -40 °C it stays band 0, with no switched capacitance. The faster band 0 lowers the ss_hot glide margin from 47 to 41 MHz, because its slow end rose from 553 to 559 MHz.

## Effect on the loop

The glide band at tt holds 800 MHz at a vctrl of 0.677 V, where the ring's gain is -1146 MHz/V and the ring and bias take 4.28 mW (osc bench, tt, `vctrl_800_v`, `kvco_800_mhz_per_v` and `power_mw`). With the old weights band 1 held 800 MHz near 0.572 V at tt (interpolated between the bench's low and lower points of a tt run on the old cells). At ff_cold the glide band stays band 2, now at 3.75 units instead of 4.5, and 800 MHz moves to 0.785 V (-1408 MHz/V). At ss_hot it stays band 0 at 0.710 V.

The model bench (`signoff sim signoff/pll.toml model --corner C`, run by `python3 benches/model.py --generate tt ss_hot ff_cold` on the cells of 07199f1, which fits its blocks at the corner) meets every row at the three corners:

| row | limit | tt | ss_hot | ff_cold | CI run on the weights scaled from the earlier ring (tt, ss_hot, ff_cold) |
|---|---|---|---|---|---|
| bandwidth_n8 (MHz) | 1.0 to 2.0 | 1.62 | 1.68 | 1.43 | 1.58, 1.48, 1.44 |
| bandwidth_n16 (MHz) | 1.0 to 2.0 | 1.69 | 1.51 | 1.86 | 1.80, 1.50, 1.78 |
| peaking_n8 (dB) | 2 max | 0.82 | 0.52 | 1.66 | 0.78, 0.69, 1.69 |
| peaking_n16 (dB) | 2 max | 0.83 | 0.70 | 1.12 | 0.84, 0.68, 1.12 |
| ramp_linearity (% of span) | 0.2 max | 0.077 | 0.074 | 0.079 | 0.104, 0.075, 0.090 |
| min_period (ns) | 1.19 min | 1.227 | 1.239 | 1.215 | 1.219, 1.239, 1.213 |
| settling (ppm) | 100 max | 24.8 | 50.7 | 3.5 | 6.2, 54.6, 4.7 |

The noise bench ran at the three corners (`signoff sim signoff/pll.toml noise --corner C --out build/signoff/NAME`, on these weights with C3 still at 3 units; band 3 is no corner's glide band, and doc/noise.md has the CI run's figures). Its jitter estimates are 8.28 ps at tt, 12.67 ps at ss_hot and 8.21 ps at ff_cold, against 7.3, 12.7 and 7.0 ps on the old weights in the CI run. The rise at tt and ff_cold follows the glide band's 800 MHz point, which now sits 105 mV higher in vctrl at tt and about 56 mV higher at ff_cold (estimated from the scratch band curves of the old weights), where the ring runs on less current. At ss_hot the glide band is band 0 and its 800 MHz point did not move. The ring's share of the jitter power is 51.4%, 52.5% and 48.3% and the bias's 47.6%, 46.4% and 51.1%, on loops of 1.75, 1.46 and 1.70 MHz. The bench took 319, 305 and 378 CPU s.

## Drawn ring

The plan takes the drawn ring to run at 0.8 of its schematic, the design review's figure (B7). The derate is not measured, since no stage is drawn yet. Band 0 reaches 1162 MHz at ss_hot and 1143 MHz at ss, -40 °C, 1.71 V on the schematic, or 930 and 914 MHz at 0.8. The drawn wire adds to each stage's own load and not to the MIM weights, so the drawn ring's steps will be smaller than these. If the whole derate were capacitance, the weights would need to grow by 1.25 to keep the ratios. That is to be settled on the extracted stage.
