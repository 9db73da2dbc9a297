# Model agreement

The real-number model and the transistors must agree within 20% on the loop's response to a phase step. We judge this on the detector phase error, because it is what the loop acts on and what the lock rows read.

The loop bench runs each corner in one of two forms, chosen by the timings of the closed run recorded in `benches/loop_forms.toml`. In the whole form the transistor run is the closed run of the whole transistor deck. In the two-run form it is the settling run, in which the ring, d2s, the divider and the output gate are behavioural stand-ins and every other block is transistors. The model is compared with that run, and the ten transistor cycles that follow it are not part of the figure.

## Figure

The model and the transistor run start from the same state: N = 16 in the band that the sequencer's rule picks for 800 MHz, vctrl preset to the value that the open ring measures for 800 MHz, the detector held until 2 ns before the first reference edge, and the reference source placed so that it leads the first divider edge of the held deck by the 2 ns step. The detector sees the step less the delay of the kit reference buffer (about 150 ps). The phase error is taken at each reference edge as the divider edge minus the reference edge, positive when the divider lags. The responses are aligned on the reference edges, counted from the first edge after the step.

The figure `loop.agreement_pct` is

    100 · max_k |e_model(k) − e_transistor(k)| / max_k |e_transistor(k)|

over every reference edge k that both runs reach, with at least 10 edges in common. A response whose edges are not whole reference periods apart, or that holds no finite error, fails the bench.

## Model run

The loop bench runs the model after the closed run of the whole form or after the settling run of the two-run form, in its own run folder. The top is the model bench's phase modulation testbench with no modulation, at N = 16 in the loop's band, and the core takes its start from three plusargs.

| plusarg | unit | effect |
|---|---|---|
| `+vctrl_start` | V | vctrl and vbp start at this value instead of mid window, and the ladder is kept off whatever `force` says |
| `+hold_release` | s | the detector is held until then whatever `hold` says |
| `+div_first` | s | the ring is started late, so that the first divider edge of the held loop falls here |

The three go together, and the core stops with a fatal error when only some are given or when they leave no room for the ring to start before the release. Without them the core starts from mid window as before. With the tt parameter file, the logic bench's logs at every corner, the model bench's N = 16 response and the figures of `make model-ramp` came out identical before and after the change.

The model's first compared reference edge is at 200 ns, after the testbench has released its own hold and ladder at 100 ns. The detector is released 2 ns earlier, and `div_first` is placed after that edge by the held divider edge's lead over the first buffered reference edge in the transistor run. The transistor divider edge that the detector sees then comes some ps earlier, because the pump has already acted, and the model's does the same.

## Fit

The parameter file is fitted at the corner by the loop bench itself, with no file from another run, and is written to `model.params` in the run folder.

| keys | source |
|---|---|
| window, i_tail, r_bias, pump ratios, c1, c2, ffdac_unit_ratio | the model bench's tap, operating-point and capacitor decks |
| pump_net_charge, pfd_reset, pfd_dead_zone, pfd_wide | the model bench's detector deck, with vctrl held at the start value instead of mid window |
| div_delay, div_fmax | the model bench's divider deck |
| vco_f_b{B}_p{P} | the line through the whole transistor deck's held ring frequency at the start value, with the slope between the two open-ring points that found that value; every band holds the same line, because the run never leaves the loop's band |
| vco_k_vbp | the last secant point and the same point with 10 µA drawn out of vbp, on the ring with d2s and estimated input loads |
| glide_band | the loop's band |

We found what the figure depends on by running the fit and the model on the waveforms of the tt closed run of the CI run before this change (same circuits).

- The ring's start frequency is read from the closed deck itself, over the second half of the 45 ns start run in which the detector is held. At tt it runs at 797.6 MHz where the open ring gives 800.0 MHz at the same vctrl, and the 0.3% makes the phase drift by about 60 ps a reference cycle until the integral path has moved vctrl. With the open ring's 800 MHz the model corrected too fast and the figure was 14.4%. With the held frequency it was 1.8%.
- The detector and pumps are fitted at the start vctrl rather than at mid window, because that is where the loop runs. Their up and down currents part by 6% at the fast end of the window, which leaves the transistor loop with a static phase offset of some tens of ps. This moved the figure only from 1.8% to 1.7%.

The ring's share of gain through vbp comes out at 1.1 near the fast end of the window in the loop's band, against 0.6 at mid window in the model bench's fit. The loop bench's value is read on the deck that the closed run uses, at its own vctrl.

## Two-run form

The settling run uses the stand-ins in `model/spice/` with the transistor blocks' ports, fitted at the corner by the loop bench.

| stand-in | fit |
|---|---|
| ring (`ring_beh` behind the transistor bias) | frequency, vctrl and vbp of the whole transistor deck held at the start value (the same 45 ns start run that the whole form uses), slope with vbp following vctrl from the two open-ring points that found the start value, and the share of that slope through vbp from the vbp probe point, as the model has them |
| d2s, output gate | not fitted |
| divider (`mmd_beh`) | clock-to-output delay of the transistor divider in the forced count run, by a secant over two runs of the stand-in alone |

The ring's vbp centre is read from the stand-in deck itself, held at the same start, because that deck lacks the ring's loads on vbp and the gain through vbp is 840 MHz/V at ff_cold. The two decks' vbp differed there by only 0.026 mV (`loop.fit_vbp_offset_mv`). The stand-in deck's held start (`loop.fit_start_mhz`) reads within 0.4 MHz of the transistor deck's at every corner, which is the scatter of a count of clk_div edges over 22 ns. Before this fit the stand-in was centred on the open ring at the start value, with both gains from open-ring points, and at ff_cold it settled 2.9 mV above the transistor loop. The ten transistor cycles then drifted about 40 ps a cycle.

We also ran the two-run form at tt and ss_hot (`LOOP_FORM=two_run`, same bench), where the whole form is the one that counts, to compare the stand-in with the transistor loop at every corner, with about 3.5 other ngspice processes beside each. The settled vctrl of the whole form is its mean over the last reference cycle, and the drift is the slope of half the sum of the two check runs' phase errors, which cancels their opposite offsets. Every row of the loop bench was met in these runs as well.

| corner | settled vctrl, whole form (V) | settled vctrl, two-run form (V) | drift in the check runs (ps a cycle) | agreement, two-run form (%) | CPU s, two-run bench |
|---|---|---|---|---|---|
| tt | 0.52482 | 0.52458 | -2.3 | 2.18 | 839 |
| ss_hot | 0.71393 | 0.71380 | -4.1 | 3.76 | 809 |
| ff_cold | 0.76791 | 0.76782 | -1.6 | 2.27 | 1491 |

Each figure of the two-run form comes from one run.

| figures | run |
|---|---|
| `loop.step_ps`, `lock_error_ps`, `freq_error_ppm`, `settled_error_ps`, `vctrl_final_v`, `agreement_pct`, `model_step_ps` | settling run (`settle`), 2.5 us from the 2 ns step as in the whole form, with the model from its start |
| `loop.check_count_errors`, `check_periods`, `check_sign_errors`, `check_first_*`, `check_last_*` | the two transistor runs of ten reference cycles (`check_lag`, `check_lead`), started at the settled vctrl, held for 40 ns, with the settled phase error plus and minus 250 ps |
| `loop.power_mw` | `check_lag`, from its third reference edge on |
| `loop.force_*` | forced count run (`forced`), as in the whole form |
| `loop.held_start_mhz`, `fit_start_mhz`, `fit_vbp_offset_mv` | the held start runs of the transistor deck (`start_held`) and of the stand-in deck (`start_settle`, `start_stand_in`) |

## Results

Figures from the schematic, with the model fitted at the same corner. Each run is `signoff sim signoff/pll.toml loop --corner CORNER` on the committed bench, in the form that `benches/loop_forms.toml` picks. The transistor run is the closed run at tt and ss_hot and the settling run at ff_cold.

| corner | form | band | vctrl start (V) | held start (MHz) | step seen, transistor run (ps) | step seen, model (ps) | agreement (%) |
|---|---|---|---|---|---|---|---|
| tt | whole | 1 | 0.52724 | 797.57 | 1840.1 | 1838.7 | 1.77 |
| ss_hot | whole | 0 | 0.71543 | 797.16 | 1819.9 | 1819.8 | 4.40 |
| ff_cold | two-run | 2 | 0.76941 | 797.47 | 1852.5 | 1860.0 | 2.27 |

The other rows of the loop bench in the same runs:

| figure | tt | ss_hot | ff_cold | run at ff_cold |
|---|---|---|---|---|
| `loop.lock_error_ps` | 32.5 | 9.0 | 6.7 | settling |
| `loop.freq_error_ppm` | 1.4 | 2.8 | 6.3 | settling |
| `loop.power_mw` | 5.23 | 2.46 | 4.84 | `check_lag` |
| `loop.force_count_error_mhz` | 0.004 | 0.003 | 0.031 | forced count |
| `loop.check_count_errors` (periods) | 0 (124) | 0 (124) | 0 (24) | `check_lag`, `check_lead` |
| `loop.check_sign_errors` | 0 | 0 | 0 | `check_lag`, `check_lead` |

The whole form at ff_cold (timing run in `benches/loop_forms.toml`) read 1862.3 ps of step, 2.40% agreement, 5.4 ps of lock error and 52.3 ppm. Its settled vctrl, averaged over the last reference cycle, was 0.76791 V. The settling run of the two-run form settled at 0.76782 V, 0.09 mV below it, and its check runs started from 248 ps and -252 ps and ended at -7 ps and -25 ps after ten cycles. Half their sum, which is the drift that both share, moved by 1.6 ps a cycle.

## Run cost

CPU seconds of the loop bench's runs, from `loop.*_cpu_s` (ngspice and Icarus children of the bench). The CI run is the last whole CI run, fully loaded on 8 cores. The runs of this change are those of the results, with the load beside each given as the mean number of other ngspice processes on the machine.

| corner | run | load | band | open and start points | forced | fit and model | closed, or settling and check | whole bench |
|---|---|---|---|---|---|---|---|---|
| tt | CI run | full | 49.7 | 90.5 | 97.2 | 38.3 | 1409.7 | 1686.7 |
| tt | whole | 5.9 | 51.6 | 71.2 | 81.5 | 37.9 | 1215.4 | 1459.0 |
| ss_hot | CI run | full | 36.8 | 90.3 | 98.8 | 30.3 | 1250.5 | 1508.2 |
| ss_hot | whole | 3.1 | 22.1 | 38.4 | 52.0 | 34.9 | 1207.4 | 1356.4 |
| ff_cold | CI run | full | 252.0 | 114.7 | 161.5 | 51.6 | 2241.5 | 2823.0 |
| ff_cold | two-run | 2.9 | 63.3 | 51.5 | 94.6 | 77.5 | 47.2 + 7.2 + 346.6 + 801.9 | 1490.8 |

The band search starts in band 2 and stops where the side that sets the margin changes, so at ff_cold it runs bands 2 and 3 alone, where the search from band 0 ran all four and band 0 near 2.2 GHz needed steps of about 11 ps. At tt and ss_hot it adds the low tap of band 2. In the two-run column at ff_cold the four figures are the transistor deck's held start, the stand-in deck's held start, the settling run with its own start, and the three check runs.

The two-run form at ff_cold costs about half of the whole form there, 1490.8 against 2949.7 CPU s for the whole bench in the timing run at a similar load (2.6), whose closed run alone took 2591.4 s. Of its 802 s of checks, each of the two runs of ten reference cycles on the whole transistor deck takes about 350 s by its share of the time points.

## Closed run time step

The closed run integrates with at most 40 ps a step, 31 steps a cycle at 800 MHz. We ran tt with 40 ps and with 80 ps on an earlier state of this change, in which the held mid, forced and start points ran at 32 ps. The 80 ps run was the same bench with only the closed run's step changed, in a copy of the tree.

| figure | 40 ps | 80 ps | limit | a tenth of the margin at 40 ps |
|---|---|---|---|---|
| loop.lock_error_ps | 17.54 | 138.39 | 100 | 8.2 |
| loop.freq_error_ppm | 17.40 | 159.63 | 100 | 8.3 |
| loop.power_mw | 4.675 | 4.769 | 6 (stretch) | 0.13 |
| loop.check_count_errors | 0 | 0 | 0 | 0 |
| loop.check_sign_errors | 0 | 0 | 0 | 0 |
| loop.agreement_pct | 1.65 | 2.97 | 20 | 1.8 |
| loop.held_start_mhz | 798.55 | 789.12 | | |
| loop.closed_cpu_s | 1378 | 1104 | | |

At 80 ps the ring runs 1.2% slow in the held start, and lock and frequency error miss their rows. We keep 40 ps.

Note that the 40 ps run here and the tt run in the results started 1.3 mV apart and read 17.5 and 34.5 ps of lock error. vctrl is still moving at the end of the 2.5 µs run, so the lock error depends on the start by that much.

## Frequency error at ff_cold

The whole form at ff_cold reads `loop.freq_error_ppm` = 52.3, against 1.4 at tt and 2.8 at ss_hot (the timing runs in `benches/loop_forms.toml`, whose closed runs gave the same waves as the CI run). The loop is locked there. Over the same window of 20 reference cycles the least-squares slope of the 320 clk_out edges gives -0.7 ppm and the divider edges 8.4 ppm, and vctrl moves by 5 µV.

The figure is taken from the first and the last clk_out edge in the window. At ff_cold the clk_out edges lie 6.1 ps rms off that line once the pattern that repeats every reference cycle is removed, against 0.4 ps at tt and 0.3 ps at ss_hot, and the two end edges of the window lie 13.8 ps and -7.4 ps off it. Successive clk_div periods are anticorrelated (-0.67), so single edges are displaced while the frequency holds. The scatter is there with the detector held too (6.9 ps on clk_div and 10.3 ps on clk_out from period to period, in the check runs' held start at ff_cold), so the loop does not cause it. At ff_cold 10 to 11% of the time steps are under 20 ps, against 3% at tt, and we take the scatter for integration error of the edges at the 40 ps step rather than a property of the circuit. No run at a finer step has confirmed this.

A fit over every edge in the window would read the loop's frequency without the scatter. The figure comes from `frequency_error_ppm` in `benches/pllbench/measure.py`.

## Status

The row `model_agreement` is judged in either form, against the run named above.

## Sensitivity

The measure is tested on the phase-error response of a type II loop with damping 0.9 (`tests/test_loop_measure.py`). A model whose bandwidth is off by a factor of 2 either way reads 32% and fails, one 5% off reads 2.3% and passes.
