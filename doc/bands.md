# Oscillator bands

The ring's range is set by four bands. Each stage output carries a `band_cap` cell with three MIM capacitors a side, each switched to ground by an NMOS and tied to the ring node by a minimum PMOS while open. One `band_decode` cell turns the band index b1 b0 into a thermometer code, so each band adds one more weight to the one before:

| band | b1 b0 | weights switched in | units a side |
|---|---|---|---|
| 0 | 0 0 | none | 0 |
| 1 | 0 1 | C1 (t1 = b1 or b0) | 2.2 |
| 2 | 1 0 | C1, C2 (t2 = b1) | 4.2 |
| 3 | 1 1 | C1, C2, C3 (t3 = b1 and b0) | 8.7 |

A unit is one `cap_mim_m3_1` plate of 2.28 x 2.28 um. C1 is one plate of 2.28 x 5 um (2.2 units), C2 is one plate of 2.28 x 4.56 um (2 units), and C3 one plate of 2.6 x 9 um (4.5 units). Each weight is a single plate rather than a column of units, because the drawn plates' metal3 border and the gaps between units added more to each plate net than the units' matching was worth. Band 3 is the slowest, so reset still drives b1 = b0 = 1.

Each switch is drawn in two fingers with the plate-side drain between them, which halves the drain junction that every open switch hangs on the ring node in band 0. Two fingers need at least 0.84 um, so the switches are 0.84, 0.84 and 1.05 um (0.38, 0.42 and 0.23 um a unit), which puts Ron C at about 19, 17 and 30 ps.

A stage's own load is 3.6 units at tt, 3.0 at ss_hot and 4.3 at ff_cold: the offset of a straight line of 1/f against switched units through the four bands at the fast end of the window (osc bench). It holds the stage's devices, the next stage's gates, the open switches and ties, and the 5 fF wire estimate.

## On the drawn ring

The weights were first fitted on the schematic with 5 fF estimated on each ring node (below). The drawn ring carries 17.3 to 23.6 fF of extracted capacitance on each ring node (the sum of the extraction's capacitors there), which slows band 0 far more than band 3, so the drawn plan sets two weights where a band is tightest:

- C1 (2.2 units, 2.28 x 5 um, as long as the plate's place in the stage allows) holds the glide in band 1 at ff, 125 °C, 1.71 V: 556 to 938 MHz, a margin of 44.5 MHz (`signoff sim signoff/vco.toml ring --corner ff_cold --at temp=125 --at vdd=1.71`).
- C3 (4.5 units, 2.6 x 9 um) holds N = 8 in band 3 at ff transistors, low R and C, 125 °C and 1.89 V, where the lowest band's slow end is the highest of the specification's ranges: band 3 starts there at 365.8 MHz, which leaves 34.2 MHz to 400 MHz (osc bench, row `band_every_n_hot_high`).

C3 is wider than the other plates so that it ends short of the metal5 hop that crosses its column at 21.2 um; a plate reaching under the hop couples the ring nodes of two stages through it (doc/failures.md). While band 3 is off the tie still hangs C3's bottom plate on the ring node, which with the plate's own wiring adds 0.5 to 0.8 fF to each ring node: band 0 at ss_hot's fast end runs at 906.3 MHz on the ring bench, and the glide margin at ss, -40 °C, 1.71 V is 56.2 MHz in band 0 (`--corner ss_hot --at temp=-40`).

N = 8 runs in band 3 at ff_cold, near the band's slow end, where the ring's share of gain through vbp is lowest. The model bench's `peaking_n8` there is 1.99 dB against 2 on these cells (`python3 benches/model.py --generate tt ss_hot ff_cold`). Its fitted vbp share at band 3's fourth point is 0.418; on the same plate drawn 2.28 x 10.26 um, with band 3's frequencies within 0.2% of these, the fit gave 0.451 and 1.79 dB (model bench run directly on each extraction). With only the band-3 shares of the earlier 3.5-unit plate put into the ff_cold file, the model's response at N = 8 gives 1.76 dB (the bench's response run on the edited file), so the row's margin there is within the scatter of that fit.

## Choice of weights

These weights were fitted on the sized ring (switching pair at L = 0.45 um, loads 3.3/0.4, tails 160/2). The frequencies at both ends of the window came from scratch transients of the vco with ctrlforce and the d2s buffer, in every band, at the three CI corners, the four crossings and the four skews (88 runs with headers written by `benches/crossing_header.py`, on the old weights of 2.5, 2 and 3 units with the switches already in two fingers). At every point 1/f was fitted by a cubic in switched units, and every plan in quarter units was scored by its glide margin at ff, 125 °C, 1.71 V and its smallest overlap at any point, with the lowest band at ff, 125 °C, 1.71 V between 360 and 395 MHz. These scratch runs read band 0 at ss, -40 °C, 1.71 V 0.6% above the osc bench, and the fit's glide margin at ff, 125 °C, 1.71 V came within 5 MHz of the bench on the old and the new weights.

Two conditions set the plan:

- At ff, 125 °C, 1.71 V a band tunes over only 1.65 to one, so one band must be placed with care to hold 580 to 820 MHz. The old weights put band 1 (2.5 units) just too fast and band 2 (4.5 units) too slow there. Band 2 at 3.75 units holds the glide with 62 MHz to spare on the bench.
- The lowest band must hold 400 MHz at every point with the band choice's guard of 25 counts (19.5 MHz), so it must start at 380.5 MHz or lower; the osc rows `band_every_n` and `band_every_n_hot_high` ask 20 MHz at both ends for every N from 8 to 16. The schematic fit put C3 at 3.5 units, and the drawn ring needs 4.5 (above).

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

Figures are from the extracted vco (signoff's extraction, fingers folded), by the osc bench on the cells of this version. The CI corners and the points named as a corner with a temperature or supply ran as `signoff sim signoff/pll.toml osc --corner C [--at temp=T --at vdd=V] --out build/signoff/NAME`. Every other point ran the bench's command (`python3 benches/osc.py`) directly, with `SIGNOFF_HEADER` set to a header written by `benches/crossing_header.py` from the tt run's header, `SIGNOFF_NETLIST` set to that run's `cells.spice`, and the corner variables and `SPICE_USERINIT_DIR` set as `signoff sim` sets them:

| point | transistors | R and C | vdd (V) | temperature (°C) |
|---|---|---|---|---|
| ss, -40 °C | ss | high | 1.71 | -40 |
| ff, 125 °C | ff | low | 1.71 | 125 |
| ff, 125 °C, 1.89 V | ff | low | 1.89 | 125 |
| ss, low R and C | ss | low | 1.71 | 125 |
| ff, high R and C | ff | high | 1.89 | -40 |
| sf and fs, slow end | sf or fs | high | 1.71 | 125 |
| sf and fs, fast end | sf or fs | low | 1.89 | -40 |

| point | band 0 (MHz) | band 1 (MHz) | band 2 (MHz) | band 3 (MHz) | ratios 1:0, 2:1, 3:2 | overlaps 1-0, 2-1, 3-2 (MHz) | glide band, margin (MHz) | worst settled N, band, margin (MHz) | drift (MHz) | start-up, late | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 516 to 1173 | 380 to 831 | 306 to 650 | 204 to 437 | 1.41, 1.28, 1.48 | 314, 270, 132 | 0, 83.8 | 8, 2, 94.5 | 0.023 | 0, 0 | 346 |
| ss_hot | 439 to 903 | 312 to 626 | 244 to 474 | 160 to 309 | 1.44, 1.32, 1.53 | 187, 162, 65 | 0, 103.1 | 8, 1, 88.5 | 0.081 | 0, 0 | 302 |
| ff_cold | 699 to 1607 | 536 to 1186 | 442 to 954 | 304 to 661 | 1.36, 1.24, 1.44 | 487, 418, 219 | 2, 154.1 | 8, 3, 96.1 | 0.034 | 0, 0 | 486 |
| ff, 125 °C, 1.89 V (`--corner ff_cold --at temp=125 --at vdd=1.89`) | 843 to 1433 | 641 to 1082 | 524 to 872 | 366 to 607 | 1.32, 1.24, 1.44 | 239, 231, 83 | 2, 71.8 | 8, 3, 34.2 | 0.094 | 0, 0 | 287 |
| ff, 125 °C (`--corner ff_cold --at temp=125 --at vdd=1.71`) | 731 to 1246 | 557 to 935 | 457 to 753 | 320 to 524 | 1.33, 1.24, 1.44 | 205, 196, 67 | 1, 42.8 | 10, 2, 42.8 | 0.074 | 0, 0 | 364 |
| ss, -40 °C (`--corner ss_hot --at temp=-40`) | 192 to 857 | 136 to 568 | 107 to 434 | 67 to 286 | 1.51, 1.31, 1.52 | 376, 298, 178 | 0, 56.5 | 16, 0, 56.5 | 0.146 | 0, 0 | 335 |
| tt, 125 °C, 1.89 V (`--corner tt --at temp=125 --at vdd=1.89`) | 687 to 1253 | 504 to 911 | 402 to 712 | 272 to 480 | 1.38, 1.28, 1.48 | 224, 208, 78 | 1, 96.0 | 9, 2, 47.9 | 0.038 | 0, 0 | 358 |
| ss, high R and C, 125 °C, 1.89 V (`--corner ss_hot --at temp=125 --at vdd=1.89`) | 538 to 1069 | 381 to 752 | 297 to 568 | 193 to 371 | 1.42, 1.32, 1.53 | 213, 188, 74 | 0, 61.8 | 8, 2, 103.5 | 0.041 | 0, 0 | 312 |
| ss, high R and C, -40 °C, 1.89 V (`--corner ss_hot --at temp=-40 --at vdd=1.89`) | 310 to 1095 | 219 to 735 | 172 to 561 | 107 to 369 | 1.49, 1.31, 1.52 | 425, 343, 197 | 0, 290.0 | 8, 1, 181.5 | 0.107 | 0, 0 | 359 |
| ss, low R and C | 442 to 909 | 340 to 683 | 282 to 549 | 199 to 379 | 1.33, 1.24, 1.45 | 240, 209, 98 | 0, 108.6 | 16, 0, 108.6 | 0.034 | 0, 0 | 304 |
| ff, high R and C | 693 to 1596 | 488 to 1074 | 378 to 818 | 239 to 538 | 1.49, 1.31, 1.52 | 381, 330, 160 | 1, 112.4 | 9, 3, 88.4 | 0.092 | 0, 0 | 472 |
| sf, slow end | 412 to 907 | 286 to 609 | 220 to 461 | 140 to 302 | 1.49, 1.32, 1.53 | 197, 176, 82 | 0, 107.2 | 16, 0, 107.2 | 0.083 | 0, 0 | 301 |
| fs, slow end | no figures: the ring stops in band 1 at the low tap ("run did not settle in eight attempts") | | | | | | | | | | |
| sf, fast end | 257 to 1081 | 196 to 791 | 162 to 636 | 107 to 438 | 1.37, 1.24, 1.45 | 534, 440, 276 | 0, 281.1 | 8, 2, 235.9 | 0.078 | 0, 0 | 397 |
| fs, fast end | 739 to 1595 | 571 to 1193 | 475 to 961 | 336 to 666 | 1.34, 1.24, 1.44 | 454, 390, 191 | 2, 124.7 | 8, 3, 63.9 | 0.043 | 0, 0 | 445 |
| sf, 27 °C, 1.8 V | 316 to 965 | 230 to 675 | 183 to 528 | 117 to 355 | 1.43, 1.28, 1.49 | 358, 298, 172 | 0, 164.5 | 16, 0, 164.5 | 0.111 | 0, 0 | 323 |

Every osc row, `band_every_n` among them, is met at every point that gives figures. The smallest overlap is 65 MHz (ss_hot, bands 2 and 3), the smallest glide margin 42.8 MHz (ff, 125 °C, 1.71 V, band 1) and the smallest margin of a settled N 34.2 MHz (N = 8 in band 3 at ff, 125 °C, 1.89 V). The ring's highest frequency, band 0 at the low tap at ff_cold, is 1607 MHz, under the 2.22 GHz on which the divider's toggle row is based. At fs, slow end the bench stops at its first point that gives no clock (band 1, low tap; see above).

Ratios are those of the bands' top frequencies (fast end of the window), faster over slower. An overlap is the slower band's top less the faster band's bottom. The worst settled N is the N from 8 to 16 whose best band has the least margin beyond N x 50 MHz at both ends (`settle_margin_mhz`). Drift is `plate_drift`, and start-up and late are the failures of `bias_startup` and `force_preset`. CPU is the bench's own `cpu_s`, children included, on a machine loaded 10 to 16 deep.

## Band 0 speed

Band 0 at the low tap is the ring's fastest point at the slow corners, and the drawn ring is expected to run slower (design review, B7). Every open plate hangs its switch's drain, its tie's channel and the tie's junctions on the ring node in band 0. Drains shared between two fingers raised band 0 at ss_hot from 1149 to 1162 MHz and at ss, -40 °C, 1.71 V from 1130 to 1143 MHz, which is still 6 MHz short of the ss_hot figure it should keep. The ties are the larger part of what is left: with them removed band 0 at ss, -40 °C ran 6.6% faster in a scratch transient, but the open plates then floated down to 0.5 V below ground, near forward bias of the switches' drains, so the ties stay.

## Glide band and its capacitance

On the extracted ring the glide band is band 0, with no switched capacitance, at tt, ss_hot, ss at -40 °C, ss with low R and C and every sf point; band 1 (2.2 units) at ff, 125 °C, 1.71 V, at ff with high R and C and at tt, 125 °C, 1.89 V; and band 2 (4.2 units) at ff_cold, at ff, 125 °C, 1.89 V and at fs, fast end (table above). Band 3 is no point's glide band.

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
