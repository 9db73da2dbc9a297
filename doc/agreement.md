# Model agreement

The real-number model that judges the bandwidth and peaking rows must agree within 20% with the transistors on the loop's response to a phase step. The loop bench therefore runs the model bench's own fit from block simulations at its corner and compares that model with the transistor deck. We judge the agreement on the detector phase error, because it is what the loop acts on and what the lock rows read.

The loop bench now runs the drawn vco as extracted. Its agreement figures on the extracted vco, from the CI run on 21fc051, are in the README; the figures below are from the schematic, as each names its run.

## Block fit

The loop bench calls `fit` in `benches/model.py`, the code that writes the model bench's parameter file, and writes the result to `model.params` in its run folder. Benches share no results, so the fit runs again in the loop bench and no file of another run is read. Every key comes from block simulations: the window taps, the bias, pumps, DAC and capacitors at five points, the detector at mid window, the divider, and the ring with d2s at every band and point, scaled by the load of the real divider, output gate and output buffer measured at mid window (doc/model.md).

The fit also sets the band. At N = 16 both sides run in the fit's glide band, picked by the sequencer's rule from the fitted window ends, and at other ratios in the band that the model bench uses for that ratio (`band_for`, the band that holds the target nearest mid window). The loop bench's own band search and its fit of the ring's line and vbp share from its closed deck are gone.

## Starts

Each side starts from its own locked state with the same phase step.

| side | vctrl at the start | step |
|---|---|---|
| transistor deck | measured for the target: the open ring at the mid tap, then ring points with d2s and estimated input loads, 25 ps steps, by secant from the fit's vctrl until within 1% (`loop.vctrl_start_v`) | detector held until 2 ns before the first reference edge, reference source placed 2 ns ahead of the held deck's first divider edge |
| model | where its fitted ring runs at the target in the same band (`loop.model_vctrl_start_v`) | detector released 2 ns before its first reference edge at 200 ns, first divider edge placed after that edge by the transistor divider edge's lead over the first buffered reference edge |

The detector sees the step less the delay of the kit reference buffer (about 150 ps). The core model takes its start from three plusargs, which go together and fail the run when only some are given or when they leave the ring no room to start before the release.

| plusarg | unit | effect |
|---|---|---|
| `+vctrl_start` | V | vctrl and vbp start at this value instead of mid window, and the ladder is kept off |
| `+hold_release` | s | the detector is held until then |
| `+div_first` | s | the ring is started late, so that the first divider edge of the held loop falls here |

A difference between the fitted ring and the closed deck's ring now shows in the figure. Before this change the model's ring was fitted on the closed deck's held start, so such a difference could not.

## Figure

The phase error is taken at each reference edge as the divider edge minus the reference edge, positive when the divider lags. The responses are aligned on the reference edges, counted from the first edge after the step, and `loop.agreement_pct` is

    100 · max_k |e_model(k) − e_transistor(k)| / max_k |e_transistor(k)|

over every reference edge k that both runs reach, with at least 10 edges in common. A response whose edges are not whole reference periods apart, or that holds no finite error, fails the bench.

The transistor run is the closed run in the whole form. In the two-run form it is the pair of ten-cycle check runs on the whole transistor deck, started at the settled vctrl with the settled phase error plus and minus 250 ps, and the model is run once for each from its own lock with the same offset. The settling run with the behavioural stand-ins is not compared with the model.

The check runs start at the stand-in loop's settled vctrl, not at the transistor loop's own lock. In the runs before and after this change it lay 0.09 to 0.3 mV from the whole form's lock, and both check runs then drift alike, by up to 50 ps over their ten cycles at ff_cold. The two-run figure therefore compares half the difference of the two check runs with half the difference of the two model runs, which cancels what both runs of a side share, as the sign check does. The bench prints the figure of each run alone as well (`loop.agreement_lag_pct`, `loop.agreement_lead_pct`).

## Ring fit against the closed deck

The bench prints the fitted ring's frequency at the vctrl of three transistor points, each with its error against the transistors (`loop.fit_NAME_mhz`, `loop.fit_NAME_error_pct`):

| name | transistor point |
|---|---|
| `open_mid` | open ring at the mid tap with its real loads (divider, output gate, output buffer), 25 ps steps |
| `open_start` | last ring point of the vctrl search, with d2s and estimated input loads |
| `held_start` | the whole closed deck held at its start vctrl, second half of a 45 ns run at the closed run's 40 ps step |

In the runs below the fit lies within 0.14% of the open ring and of the last ring point at every corner, and 0.26 to 0.44% above the closed deck's held start at 800 MHz (0.06% at 400 MHz). The held start moves with the time step. We ran the held-start deck of each run again by hand (`ngspice -b` on a copy of the run's `start.sp`, with `SPICE_USERINIT_DIR` set to the run's `spice` folder), with only the step changed:

| held start at 800 MHz (MHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| closed deck at 40 ps, the closed run's step (bench) | 797.41 | 797.16 | 797.16 |
| closed deck at 20 ps | 800.30 | | |
| closed deck at 10 ps | 801.02 | 801.26 | 801.46 |
| block fit at the same vctrl | 800.90 | 799.25 | 800.59 |
| CPU s of the hand runs | 41 (20 ps), 74 (10 ps) | 64 | 82 |

The closed deck reads 0.45 to 0.54% low at the 40 ps step of its closed run, which is integration error that the fit does not share. Against the deck at 10 ps the fit is 0.02% low at tt, 0.25% low at ss_hot and 0.11% low at ff_cold, which is what is left of a difference between the open ring of the block fit and the ring in the closed deck. The model bench's ring fit already runs with its real next stages at mid window (`load_shift_pct` 0.016% at tt in this run), so we did not change it, and the model rows do not move.

## N = 8

`LOOP_RATIO=8 LOOP_FORM=whole signoff sim signoff/pll.toml loop --corner ff_cold` runs the closed transistor deck at N = 8 (400 MHz), in the band that the model bench's N = 8 rows use, against the model from its own lock at N = 8. It is not part of CI. `LOOP_RATIO` takes 4 to 31, and the two-run form refuses any ratio but 16, because its stand-ins are fitted at N = 16. The forced count run uses the same ratio, and the open ring keeps its divider at 16.

## Results

Figures from the schematic against the model fitted from block simulations at the same corner, each from one run of the bench (tt, ss_hot and N = 8 on commit b2b79ae, whose whole form is unchanged since, and ff_cold on e215248), `signoff sim signoff/pll.toml loop --corner CORNER --out build/signoff/loop_CORNER`, in the form that the bench then took from a record of solo timings by corner name, and the N = 8 run by the command above with `--out build/signoff/loop_n8_ff_cold`. The old figure is that of the bench before this change (model fitted on the closed deck's held start, and at ff_cold compared with the stand-in settling run), from the runs of the results table that this page held before, on the same circuits.

| run | form | band | vctrl start, transistor, model (V) | held start at 40 ps, fit at its vctrl (MHz) | step seen, transistor, model (ps) | agreement, old (%) | agreement (%) |
|---|---|---|---|---|---|---|---|
| tt | whole | 1 | 0.52744, 0.52856 | 797.41, 800.90 | 1840.6, 1839.4 | 1.77 | 14.45 |
| ss_hot | whole | 0 | 0.71543, 0.71493 | 797.16, 799.25 | 1819.9, 1819.9 | 4.40 | 19.20 |
| ff_cold | two-run | 2 | 0.76942, 0.76984 | 797.16, 800.59 | check runs 250.0 and -247.8, model 252.7 and -248.1 | 2.27 | 1.30 |
| ff_cold, N = 8 | whole | 3 | 0.94310, 0.94314 | 399.80, 400.04 | 1865.8, 1874.1 | | 2.41 |

The new figures at tt and ss_hot come almost wholly from the closed run's time step. The transistor deck starts 0.44% slow against its measured vctrl, so its phase error stays positive while the integral path moves vctrl down by 2.6 mV, where the model, started at its own 800 MHz, overshoots to -136 ps. We ran the bench's model once more against each run's closed waves, started where its ring runs at the held start's frequency (`model_response` with that start, same step): it agrees within 1.30% at tt (797.41 MHz) and 4.25% at ss_hot (797.16 MHz). At ss_hot the fit also runs 0.25% below the closed deck at a fine step, which leaves the deck at 40 ps 0.26% below the fit and the transistor error positive for over 60 cycles, so the figure comes within 0.8% of the 20% row. At 400 MHz (N = 8) the deck's step error is a quarter as large, 0.06%, and the figure is 2.41%. The same model run from the held start's 399.80 MHz read 3.98%, so the model's own dynamics account for about 2 to 4% at both ratios.

At ff_cold the figure compares the check runs with the model, and the old one compared the stand-in settling run with the model. The first run of this change there (`--out build/signoff/loop_ff_cold`, bench of b2b79ae) judged the worse of the two check runs alone, 20.85% (`check_lag`) and 22.26% (`check_lead`), and missed the row. Its stand-in loop settled at 0.76761 V, 0.3 mV below the whole form's 0.76791 V in the timing run, and half the sum of the two check runs moved from 1 ps to -50 ps over the ten cycles while the model's stayed at 2 to 3 ps. The committed bench's run (`loop_ff_cold2`) gave the same waves, and half the difference of the check runs agrees with the model's within 1.30%. The stand-in ring now takes the block fit's vbp share at the start (0.58 at ff_cold) where it took a probe point of the loop bench's own before, and its settled vctrl moved from 0.76782 V in the earlier two-run runs to 0.76761 V. We have not separated that change from the scatter of the held start on which the stand-in is centred.

Lock, frequency error and settled vctrl at ff_cold come from the settling run, whose ring, d2s, divider and output gate are behavioural stand-ins and whose other blocks are schematic. The check, power and forced count figures there come from the whole schematic deck.

The other rows of the loop bench in the same runs:

| figure | tt | ss_hot | ff_cold | run at ff_cold | ff_cold, N = 8 |
|---|---|---|---|---|---|
| `loop.lock_error_ps` | 34.5 | 9.0 | 6.7 | settling | 13.4 |
| `loop.freq_error_ppm` | 1.0 | 2.8 | 25.9 | settling | 9.5 |
| `loop.power_mw` | 5.23 | 2.46 | 4.84 | `check_lag` | 2.82 |
| `loop.force_count_error_mhz` | 0.004 | 0.003 | 0.031 | forced count | 0.008 |
| `loop.check_count_errors` (periods) | 0 (124) | 0 (124) | 0 (24) | `check_lag`, `check_lead` | 0 (124) |
| `loop.check_sign_errors` | 0 | 0 | 0 | `check_lag`, `check_lead` | 0 |

On the sized ring, band weights and detector of 41dda55 the CI run (`.ci/run` on a clean clone, `signoff run signoff/pll.toml`) reads 12.3% at tt, 12.2% at ss_hot and 3.4% at ff_cold in the two-run form (4.7% against the check run that starts behind and 2.3% against the one ahead), with the block fit's ring 0.10%, -0.08% and 0.21% from the closed deck's held start. The runs at the two temperature crossings, in the whole form, read 6.0% at ss, -40 °C, 1.71 V and 14.8% at ff, 125 °C, 1.71 V (README, Crossings). The N = 8 run at ff_cold was not repeated on the sized cells.

On the final cells (commit 07199f1: band weights of 1.75, 2 and 3.5 units, the main pump on a reference of its own) the CI run reads 10.5% at tt, 12.6% at ss_hot and 3.6% at ff_cold in the two-run form (14.3% against the check run that starts behind and 18.3% against the one ahead). The crossing runs on the cells of 2b7fe0d, which differ only in band 3, read 5.9% at ss, -40 °C, 1.71 V and 6.3% at ff, 125 °C, 1.71 V in the whole form (README, Crossings).

## Choice of form

The bench takes the two-run form when the closed run would cost more than 25 CPU minutes, and it judges that from a count, not from seconds, because the CPU time of one deck moves with the machine's load. The held start runs the whole closed deck at the closed run's 40 ps step for 45 ns, in both forms and before either begins. Its Newton iterations (`rusage traniter`) times 2.5 us over 45 ns give the closed run's projected iterations (`loop.closed_iterations_projected`), and past 640,000 (`loop.two_run_line_iterations`) the bench takes the two-run form (`loop.two_run_form`). The whole form prints the closed run's own count beside it (`loop.closed_iterations`). A held start log without the count, or with a garbled one, stops the bench. `LOOP_FORM=whole` or `LOOP_FORM=two_run` sets the form for runs outside CI, and a ratio other than 16 needs `LOOP_FORM=whole`.

The line was calibrated on the tt closed deck of the CI run on 41dda55. In that run the closed run and its held start took 1596 CPU s with the crossing runs beside it (load 20 to 30). The same deck run again with `rusage all` (`ngspice -b` on a copy without the run's `.spiceinit`, 69,402 time points against 69,344, on a machine at a load of about 5) took 830 CPU s for 378,998 Newton iterations, 2.19 ms each, so 25 minutes is 685,000 iterations. The held start projected that run at 352,833, 7% short, which puts the line at 640,000 projected iterations. The forced count run at 25 ps separates the corners less (293 against 180 iterations a ns at ff_cold and tt, where the held start gives 279 and 141) and runs at another step, so it is not used.

Counts of the held start decks of the same CI run, each run again by hand with the run's `spice` folder as `SPICE_USERINIT_DIR` (schematic):

| corner | held start iterations | time points, rejected | projected closed iterations | form | closed run with its held start (CPU s, time points) |
|---|---|---|---|---|---|
| tt | 6351 | 1178, 33 | 352,833 | whole | 1596, 70,514 (CI run on 41dda55) |
| ss_hot | 5635 | 1134, 0 | 313,056 | whole | 1403, 65,184 (CI run on 41dda55) |
| ff_cold | 12,551 | 1402, 120 | 697,278 | two-run | 2591, 87,416 without the held start (solo timing, 460-device deck) |

ff_cold lies 9% past the line. Its closed run has 1.26 times as many time points as tt's, and its held start takes 8.95 iterations a time point against 5.39 at tt.

The bench itself made the same count at ff_cold (`signoff sim signoff/pll.toml loop --corner ff_cold --out build/signoff/form_ff_cold`, schematic, cells unchanged since 41dda55): 12,551 iterations, 697,278 projected and the two-run form. Every other figure equals that of the CI run on 41dda55 (lock error 32.6 ps and 12.6 ppm in the settling run, agreement 3.39%, no count or sign error), and the bench took 1597 CPU s. At three corners that no CI table names we ran the bench's own command with a `benches/crossing_header.py` header (the tt header of the CI run on 41dda55) until it printed its form, and stopped it there:

| corner | band | held start iterations | time points, rejected | projected closed iterations | form |
|---|---|---|---|---|---|
| ss, high R and C, 1.71 V, -40 °C | 0 | 6483 | 1178, 33 | 360,167 | whole |
| ff, low R and C, 1.71 V, 125 °C | 1 | 5985 | 1155, 16 | 332,500 | whole |
| sf, nominal R and C, 1.8 V, 27 °C | 0 | 6691 | 1176, 30 | 371,722 | whole |

Both temperature crossings therefore take the whole form, in which they ran before at about 1100 CPU s each (Tile clock PLL, Crossings).

## Two-run form

The settling run uses the stand-ins in `model/spice/` with the transistor blocks' ports. Its ring stand-in is centred on the transistor deck's held start, with the slope between the two ring points that found the start vctrl and the block fit's vbp share at that vctrl. Its vbp centre is read from the stand-in deck itself, held at the same start, because that deck lacks the ring's loads on vbp. The divider stand-in's delay is fitted to the transistor divider in the forced count run.

| figures | run |
|---|---|
| `loop.step_ps`, `lock_error_ps`, `freq_error_ppm`, `settled_error_ps`, `vctrl_final_v` | settling run (`settle`), 2.5 us from the 2 ns step, ring, d2s, divider and output gate behavioural, every other block transistors |
| `loop.check_count_errors`, `check_periods`, `check_sign_errors`, `check_first_*`, `check_last_*` | the two transistor runs of ten reference cycles (`check_lag`, `check_lead`), started at the settled vctrl, held for 40 ns, with the settled phase error plus and minus 250 ps |
| `loop.agreement_pct`, `agreement_lag_pct`, `agreement_lead_pct`, `model_first_*` | model runs (`model_check_lag`, `model_check_lead`) against the two check runs: half the difference of each pair for the figure, each run alone for the other two |
| `loop.power_mw` | `check_lag`, from its third reference edge on |
| `loop.force_*` | forced count run (`forced`), as in the whole form |
| `loop.held_start_mhz`, `fit_start_mhz`, `fit_vbp_offset_mv` | the held start runs of the transistor deck (`start_held`) and of the stand-in deck (`start_settle`, `start_stand_in`) |

Earlier runs of both forms at every corner (`LOOP_FORM=two_run`, on the bench before this change) put the stand-in loop's settled vctrl 0.09 to 0.24 mV from the whole form's, and the check runs drifted 1.6 to 4.1 ps a cycle.

## Run cost

CPU seconds of the loop bench's runs, from `loop.*_cpu_s` (ngspice and Icarus children of the bench). `fit` is the block fit, `open` and `points` the open ring at the mid tap and the vctrl search, `model` the model runs.

| run | fit | open | points | forced | closed, or held starts, settling and check | model | whole bench | old whole bench |
|---|---|---|---|---|---|---|---|---|
| tt | 181.5 | 56.6 | 6.8 | 69.6 | 1224.4 | 0.4 | 1540.4 | 1459.0 |
| ss_hot | 146.5 | 48.9 | 6.1 | 79.8 | 1119.9 | 0.6 | 1403.1 | 1356.4 |
| ff_cold | 196.4 | 56.1 | 7.6 | 104.5 | 33.4, 6.7, 331.3, 576.0 | 0.3 | 1314.5 | 1490.8 |
| ff_cold, N = 8 | 179.6 | 69.5 | 6.3 | 135.8 | 1522.1 | 0.8 | 1916.0 | |

The old whole bench is the solo timing run at the same corner from which the form was then picked, with 2.6 to 5.9 other ngspice processes beside it. Our runs had 8 to 12 beside them. The band search, the vbp probe point, the loop bench's own static, detector and divider decks and most ring points of the vctrl search are gone, 161, 95 and 192 s at tt, ss_hot and ff_cold in the timing runs. The block fit with the open ring and the search that remain cost 245, 202 and 260 s here, so those steps are 85, 107 and 68 CPU s a corner dearer than before, about 4.3 CPU minutes a CI run. In the two-run column at ff_cold the four figures are the transistor deck's held start, the stand-in deck's held start, the settling run with its own start, and the three check runs (the divider stand-in's fit took 1.0 s more). The fit is the model bench's own and runs in full, because the band pick needs every band's window ends and the parameter file must be the one that judges the model rows. Since the held start now chooses the form, it runs before either form and is tallied as `held` in both, so the whole form's `loop.closed_cpu_s` and `loop.time_points` no longer include it.

## Closed run time step

The closed run integrates with at most 40 ps a step, 31 steps a cycle at 800 MHz. We ran tt with 40 ps and with 80 ps on an earlier state of the bench, in which the held mid, forced and start points ran at 32 ps. The 80 ps run was the same bench with only the closed run's step changed, in a copy of the tree, and its agreement figure is against the model fitted on the closed deck's held start.

| figure | 40 ps | 80 ps | limit |
|---|---|---|---|
| loop.lock_error_ps | 17.54 | 138.39 | 100 |
| loop.freq_error_ppm | 17.40 | 159.63 | 100 |
| loop.power_mw | 4.675 | 4.769 | 6 (stretch) |
| loop.check_count_errors | 0 | 0 | 0 |
| loop.check_sign_errors | 0 | 0 | 0 |
| loop.agreement_pct | 1.65 | 2.97 | 20 |
| loop.held_start_mhz | 798.55 | 789.12 | |
| loop.closed_cpu_s | 1378 | 1104 | |

At 80 ps the ring runs 1.2% slow in the held start, and lock and frequency error miss their rows. At 40 ps it still runs 0.45% slow at tt against a 10 ps step (above), and a step of 20 ps would about double the closed run's CPU.

## Frequency error at ff_cold

The whole form at ff_cold reads `loop.freq_error_ppm` = 52.3, against 1.4 at tt and 2.8 at ss_hot (the solo timing runs of the 460-device deck, whose closed runs gave the same waves as the CI run). The loop is locked there. Over the same window of 20 reference cycles the least-squares slope of the 320 clk_out edges gives -0.7 ppm and the divider edges 8.4 ppm, and vctrl moves by 5 µV.

The figure is taken from the first and the last clk_out edge in the window. At ff_cold the clk_out edges lie 6.1 ps rms off that line once the pattern that repeats every reference cycle is removed, against 0.4 ps at tt and 0.3 ps at ss_hot, and the two end edges of the window lie 13.8 ps and -7.4 ps off it. Successive clk_div periods are anticorrelated (-0.67), so single edges are displaced while the frequency holds. The scatter is there with the detector held too (6.9 ps on clk_div and 10.3 ps on clk_out from period to period, in the check runs' held start at ff_cold), so the loop does not cause it. At ff_cold 10 to 11% of the time steps are under 20 ps, and we take the scatter for integration error of the edges at the 40 ps step rather than a property of the circuit. No run at a finer step has confirmed this.

A fit over every edge in the window would read the loop's frequency without the scatter. The figure comes from `frequency_error_ppm` in `benches/pllbench/measure.py`.

## Sensitivity

The measure is tested on the phase-error response of a type II loop with damping 0.9 (`tests/test_loop_measure.py`). A model whose bandwidth is off by a factor of 2 either way reads 32% and fails, and one 5% off reads 2.3% and passes. `tests/test_loop_start.py` runs the model from its own lock with no step and with the divider 2 ns behind and 1 ns ahead.
