# Oscillator bands

The ring's range is set by four bands. Each stage output carries a `band_cap` cell with three MIM capacitors a side, each switched to ground by an NMOS and tied to the ring node by a minimum PMOS while open. One `band_decode` cell turns the band index b1 b0 into a thermometer code, so each band adds one more weight to the one before:

| band | b1 b0 | weights switched in | units a side | stage loads at tt |
|---|---|---|---|---|
| 0 | 0 0 | none | 0 | 0 |
| 1 | 0 1 | C1 (t1 = b1 or b0) | 2.5 | 0.71 |
| 2 | 1 0 | C1, C2 (t2 = b1) | 4.5 | 1.29 |
| 3 | 1 1 | C1, C2, C3 (t3 = b1 and b0) | 7.5 | 2.14 |

A unit is one `cap_mim_m3_1` plate of 2.28 x 2.28 um, 1.175 times the 2.1 x 2.1 um plate that the weights were first fitted with, because the ring stage's own load grew by that much when its loads and tails were widened for noise (doc/noise.md). C2 and C3 are two and three such plates (MF 2 and 3). C1 is two plates of 2.28 x 2.88 um, 1.25 units each. Band 3 is the slowest, so reset still drives b1 = b0 = 1. Each switch has 0.35 um of width a unit (0.88, 0.7 and 1.05 um), which puts Ron C near 20 ps. At 0.2 um a unit the widened ring stopped after four cycles in band 1 at the window's low tap at ss_hot, because the switch's resistance in series with the plate took the stage's gain below one there (doc/failures.md).

A stage's own load is 3.5 units at tt, 2.9 at ss_hot and 4.2 at ff_cold: the offset of a straight line of 1/f against switched units through the old bands (0, 3, 4 and 7 units) at the fast end of the window, on the osc bench's sweep. It holds the stage's devices, the next stage's gates, the open switches and the 5 fF wire estimate. When the stage is widened by a factor s, its load grows by nearly s, and every weight should grow with it (2.5s, 2s and 3s units, with the switch widths in proportion), which keeps the ratios below.

## Choice of weights

With two capacitors summed in binary (bands of 0, a, b and a + b units) equal frequency ratios cannot be had. The old weights of 3 and 4 units stepped by 1.86, 1.16 and 1.40 at tt. The best binary pair for a 3.5-unit stage load is 2 and 5 units, which would still step by 1.56, 1.57 and 1.23 at tt (first-pass fit below). A thermometer code lets each step be set on its own.

The skewed fs point at the slow end bounds the plan. Its bands tune over only 1.55 to 1.70 to one, against 2.2 to 2.4 at tt, and the old weights left a 114 MHz gap there between bands 0 and 1, around 800 MHz (the bench's sweep at the band ends, scratch script). The lowest band at ff, 125 °C, 1.71 V fixes the total: it must stay under 400 MHz, near 380.

The weights were fitted in two passes. In each, the osc bench's results at both ends of the window were fitted by a cubic of 1/f in switched units at every point, and every plan in quarter units was scored by its smallest overlap and glide margin with the lowest band at ff, 125 °C, 1.71 V between 370 and 395 MHz. The first pass used the old weights (0, 3, 4 and 7 units, from the bench's own sweep at the band ends, driven by a scratch script outside the project) and gave 2, 2 and 3 units. On the bench that plan left the lowest band at ff, 125 °C, 1.71 V at 398 MHz, and at fs, slow end, an overlap of 43 MHz with no glide band (-17 MHz). The second pass, on those bench runs at ten points, gave the present 2.5, 2 and 3 units.

The first step is larger than the others at most points. Band 0 has no closed switch and no series resistance in its load, so it tunes over a wider span than the switched bands (about 2.4 to one at tt against 2.2 to 2.3), and the weights even out the overlaps rather than the ratios. At the fs skew the switched bands step the other way, so its steps are the most nearly equal.

The thermometer code costs 28 MOSFETs in the whole-loop deck: 12 in `band_decode` (a NOR, a NAND and two inverters) and one more switch and tie a side in each of the four `band_cap` cells. The deck goes from 460 to 488 against the plan's 350. The decoder's devices never switch while the ring runs. We took that cost because no binary pair keeps the bands overlapping at the fs skew: 2 and 5 units leave a 16 MHz gap there in the first-pass fit.

The third tie a side slowed band 0 by 3% with the switches at their old 0.4 um a unit (1525 against 1573 MHz at tt, osc bench), because every open switch's drain and every tie's channel hang on the ring node in band 0. Switches at 0.2 um a unit brought band 0 back within 0.6% of the old ring (1564 MHz at tt, 1163 MHz at ss_hot), so the ring's highest frequency did not rise.

## Results

Figures are from the schematic, by the osc bench on the cells of this plan on the ring before its noise sizing (commit 100b78c), with the 2.1 um unit and switches at 0.2 um a unit. The osc figures on the sized ring with the scaled weights are in the README (CI run and crossings). The CI corners and the temperature crossings ran as `signoff sim signoff/pll.toml osc --corner C --out build/signoff/NAME`, with `--at temp=-40` on ss_hot and `--at temp=125 --at vdd=1.71` on ff_cold. Every other point ran the bench's command (`python3 benches/osc.py`) directly, with `SIGNOFF_HEADER` set to a header written by `benches/crossing_header.py` from the tt run's header and `SIGNOFF_NETLIST` set to that run's `cells.spice`:

| point | transistors | R and C | vdd (V) | temperature (°C) | crossing_header.py options |
|---|---|---|---|---|---|
| ss, low R and C | ss | low | 1.71 | 125 | `--process ss --res low --cap low --vdd 1.71 --temp 125` |
| ff, high R and C | ff | high | 1.89 | -40 | `--process ff --res high --cap high --vdd 1.89 --temp -40` |
| sf and fs, slow end | sf or fs | high | 1.71 | 125 | `--process fs --res high --cap high --vdd 1.71 --temp 125` |
| sf and fs, fast end | sf or fs | low | 1.89 | -40 | `--process fs --res low --cap low --vdd 1.89 --temp -40` |
| sf and fs, nominal | sf or fs | nominal | 1.8 | 27 | `--process fs --res nom --cap nom --vdd 1.8 --temp 27` |

The skews take the supply, temperature and passives of ss_hot and ff_cold, the two ends at which the CI corners judge the bands. At 125 °C and 1.71 V the ring's tuning span is narrowest, so the overlaps are tightest there, and at -40 °C and 1.89 V the ring is fastest and its lowest band highest. The nominal points are where a skew is usually first checked.

| point | band 0 (MHz) | band 1 (MHz) | band 2 (MHz) | band 3 (MHz) | ratios 1:0, 2:1, 3:2 | overlaps 1-0, 2-1, 3-2 (MHz) | glide band, margin (MHz) | drift (MHz) | start-up, late | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 648 to 1564 | 422 to 964 | 323 to 720 | 227 to 519 | 1.62, 1.34, 1.39 | 316, 298, 196 | 1, 164 | 0.025 | 0, 0 | 376 |
| ss_hot | 544 to 1163 | 344 to 719 | 256 to 511 | 174 to 353 | 1.62, 1.41, 1.45 | 176, 168, 97 | 0, 56 | 0.011 | 0, 0 | 295 |
| ff_cold | 890 to 2195 | 611 to 1422 | 483 to 1098 | 350 to 813 | 1.54, 1.30, 1.35 | 533, 487, 331 | 2, 117 | 0.034 | 0, 0 | 488 |
| ss, -40 °C, 1.71 V | 242 to 1146 | 144 to 637 | 106 to 464 | 69 to 326 | 1.80, 1.37, 1.42 | 394, 320, 220 | 0, 346 | 0.125 | 0, 0 | 336 |
| ff, 125 °C, 1.71 V | 924 to 1632 | 648 to 1102 | 513 to 842 | 380 to 620 | 1.48, 1.31, 1.36 | 177, 194, 106 | 2, 42 | 0.005 | 0, 0 | 367 |
| ss, low R and C | 534 to 1138 | 375 to 769 | 302 to 596 | 226 to 441 | 1.48, 1.29, 1.35 | 235, 221, 139 | 0, 66 | 0.034 | 0, 0 | 264 |
| ff, high R and C | 874 to 2162 | 529 to 1240 | 379 to 894 | 249 to 624 | 1.74, 1.39, 1.43 | 366, 366, 245 | 2, 94 | 0.080 | 0, 0 | 391 |
| sf, slow end | 518 to 1190 | 311 to 688 | 223 to 494 | 148 to 345 | 1.73, 1.39, 1.43 | 169, 182, 122 | 0, 82 | 0.077 | 0, 0 | 264 |
| fs, slow end | 884 to 1511 | 588 to 1055 | 438 to 728 | 301 to 484 | 1.43, 1.45, 1.51 | 171, 140, 46 | 1, 12 | 0.018 | 0, 0 | 299 |
| sf, fast end | 339 to 1458 | 226 to 924 | 176 to 710 | 122 to 519 | 1.58, 1.30, 1.37 | 585, 483, 343 | 0, 261 | 0.030 | 0, 0 | 352 |
| fs, fast end | 896 to 2077 | 627 to 1377 | 507 to 1069 | 380 to 795 | 1.51, 1.29, 1.34 | 481, 442, 287 | 2, 93 | 0.046 | 0, 0 | 374 |
| sf, 27 °C, 1.8 V | 408 to 1297 | 255 to 778 | 190 to 579 | 128 to 414 | 1.67, 1.34, 1.40 | 370, 324, 224 | 0, 192 | 0.165 | 0, 0 | 288 |
| fs, 27 °C, 1.8 V | 867 to 1739 | 585 to 1124 | 456 to 835 | 328 to 598 | 1.55, 1.35, 1.40 | 257, 250, 142 | 2, 35 | 0.025 | 0, 0 | 325 |

Every osc row is met at the three CI corners and the four crossings. The smallest overlap there is 97 MHz (ss_hot, bands 2 and 3), and the smallest glide margin 42 MHz (ff, 125 °C, 1.71 V). The lowest band at ff, 125 °C, 1.71 V starts at 380 MHz. The ring's highest frequency, band 0 at the bottom of the window at ff_cold, is 2195 MHz against 2211 MHz in the CI run on the old weights, so the divider's toggle row is not moved. At the skews every overlap is at least 46 MHz (fs, slow end). At fs, slow end, band 1 holds 600 to 800 MHz with only 12 MHz to spare below 600 MHz, under the 20 MHz that `glide_band` asks at the CI points (no row judges the skews); with the old weights no band held 800 MHz there.

Ratios are those of the bands' top frequencies (fast end of the window), faster over slower. An overlap is the slower band's top less the faster band's bottom. Drift is `plate_drift`, and start-up and late are the failures of `bias_startup` and `force_preset`. CPU is the bench's own `cpu_s`, children included, on a machine loaded 8 to 14 deep. The same bench on the old weights took 342 and 291 CPU s at tt and ss_hot on the same machine (279, 240 and 458 s at tt, ss_hot and ff_cold in the last CI run). The rise at tt is in the three 160 ns plate-drift runs (213 s against 201 s): bands 1 and 2 now run faster, so each drift run holds more cycles at 50 steps a cycle, and the ring carries 28 more devices. The drift runs were not shortened.

## Glide band and its capacitance

The glide band is band 1 (2.5 units) at tt and band 2 (4.5 units) at ff_cold and at ff, 125 °C, 1.71 V. At ss_hot and at ss, -40 °C it stays band 0, with no switched capacitance. Band 1 there would need a first step under 1.42 to reach 820 MHz, and in the first-pass fit even a 1.2-unit first weight left band 0 the band with the larger margin at ss_hot, while it opened a 27 MHz gap at fs, slow end. The ring's own span does not allow a glide band with capacitance at the slow corners. A faster stage would.

## Effect on the loop

The glide band at tt now holds 800 MHz at a vctrl of 0.631 V instead of 0.525 V, where the ring's gain is -1182 MHz/V instead of -813 MHz/V and the ring and bias take 3.19 mW instead of 4.14 mW (osc bench, tt, `kvco_800_mhz_per_v` and `power_mw`). At ss_hot the 800 MHz point does not move (band 0, 0.710 V against 0.714 V). The model bench on these weights (`signoff sim signoff/pll.toml model --corner C`, 247, 240 and 292 CPU s at tt, ss_hot and ff_cold) gives `bandwidth_n16` 2.016 MHz at tt against its 2.0 MHz limit (1.924 MHz on the old weights in the CI run) and `peaking_n8` 2.167 dB at ff_cold against 2 dB (1.91 dB), where the N = 8 point at 400 MHz lies in band 3. Every other model row is met at the three corners. Both rows had little margin before, and the loop filter is to be sized again on the new gains with the ring resize (design review, B9). The noise and loop benches were not run on these weights.

## Drawn ring

The plan takes the drawn ring to run at 0.8 of its schematic, the design review's figure (B7). The derate is not measured, since no stage is drawn yet. Band 0 reaches 1163 MHz at ss_hot and 1146 MHz at ss, -40 °C, 1.71 V on the schematic, or 930 and 917 MHz at 0.8. The drawn wire adds to each stage's own load and not to the MIM weights, so the drawn ring's steps will be smaller than these. If the whole derate were capacitance, the weights would need to grow by 1.25 to keep the ratios. That is to be settled on the extracted stage.
