# Loop model and the model bench

The real-number model closes the loop around `pll_ctrl` with every analog block reduced to a few fitted numbers. The model bench (`benches/model.py`) measures those numbers on the transistors at the corner, writes them to one parameter file, and then runs the model for the specification's closed-loop rows. Every figure it prints comes from the model, fitted on the extracted vco and the schematics of the other blocks.

## Equations

The ring runs at

f(vctrl, vbp) = F_B(vctrl) + k_B(vctrl) · F_B'(vctrl) · (vbp − vctrl)

where F_B is band B's frequency with vbp settled on vctrl, and k_B is the ring's gain from vbp with vctrl held over its gain from vctrl. The bias amplifier sets vbn from vctrl, so a step on vbp moves only the loads' swing. Frequency falls as vctrl rises.

Both curves are fitted at five points in equal steps across the control window. F_B is a monotone piecewise cubic through its points (cubic Hermite segments with Fritsch-Carlson slopes), and the ring's gain F_B' is that curve's own derivative, so the gain has no step at a point. A straight line through the same points steps by 23 % at 752.7 MHz in the tt glide band. On the tt file with one k at every point, the cubic curve alone takes the ramp error of `make -C model ramp` from 0.177 % to 0.078 %. k_B is the same kind of curve through its five values. Outside the window F_B runs on along its end tangents and k_B holds its end value. The slopes are:

- inside, the mean of the two neighbouring secants, or zero where they differ in sign
- at an end, (3·d0 − d1)/2 from the two nearest secants, zero if its sign differs from d0's, and at most 3·d0 where d0 and d1 differ in sign
- per segment, both slopes scaled down together where α² + β² > 9, with α and β each slope over the segment's secant

k varies across the window much more than the band curves' gain does. In the glide band at tt it falls from 1.19 at the fast end of the window to 0.48 at the slow end, and the 800 MHz point sits near the fast end, where k is 1.06. With a single k fitted at mid window (0.61), the model's loop at N = 16 and tt ran at 1.24 MHz. The noise estimate and the phase-step fit of the transistor loop (Phase noise and jitter, Model agreement) put k at 1.0 to 1.1 there and the loop near 1.9 MHz.

The pumps scale with the replica tail current, which is piecewise linear through the same five points:

- main pump I1 = pump_main_ratio · i_tail(vctrl), into C1 on vctrl
- second pump I2 = pump_second_ratio · I1, into vbp
- feed-forward current = ± code · ffdac_unit_ratio · I1 into C1, + with sign high

An up pulse draws charge from both nodes, so the ring speeds up. The net charge per cycle at zero phase error is spread over the reference cycle as a constant current. vbp relaxes towards vctrl through the bias output resistance r_bias(vctrl) with C2, so in small signal

C1 · dvctrl/dt = i1,  C2 · dvbp/dt = i2 − (vbp − vctrl) / r_bias

and the loop's damping is k · (I2/I1) · r_bias · C1 · ωn / 2 with ωn² = I1 · |F_B'| / (N · C1). The detector resets both outputs one reset pulse after the later edge, treats edges closer than its dead zone as coincident, and raises `wide` when a pulse is longer than its threshold. The divider's edge follows the counted ring edge by its delay.

The model asserts that vctrl stays inside the window while the loop is closed, that the divider's input stays below its highest tested frequency, and that both pumps stay inside compliance. Any assertion fails the bench.

## Parameter file

The file holds one `name value` line a key in SI units, `#` comments, and every key exactly once. The readers in Python (`model/loop_numbers.py`) and SystemVerilog refuse a missing, repeated or unknown key and an unparsable value.

| key | measured by the fit at the corner |
|---|---|
| window_low, window_mid, window_high | ctrlforce's three ladder taps, loaded by the bias input |
| vco_f_b{B}_p{P} | ring and d2s with vctrl held at five equal steps across the window, 50 steps a cycle, clk_div and clk_out both checked; scaled by the load shift of the divider, output gate and output buffer measured at mid window in every band |
| vco_k_vbp_b{B}_p{P} | every band and point: in the same transient as the held frequency, a current pushed out of and then into vbp for about ±20 mV with vctrl held, 14 cycles each with the first 6 edges skipped, on the ring with d2s; the gain from vbp over the slope at that point of the model's curve through the unloaded points |
| i_tail_p{P}, r_bias_p{P} | operating points at the five points; r_bias from 1 µA drawn out of vbp |
| pump_main_ratio, pump_second_ratio | both pumps on in turn through ammeters held at vctrl and vbp, mid window |
| pump_net_charge | detector, pump, loopcap, bias, ctrlforce and ffdac with vctrl held by an ammeter, charge over one reference cycle at zero offset, ref and div through kit clock buffers |
| pfd_reset | time up and dn are both high at zero offset |
| pfd_dead_zone | least-squares fit of q0 + g·offset − g·zone·sign(offset) to the charge per cycle at 0, ±10, ±20, ±40 and ±80 ps, floored at 0 |
| pfd_wide | halfway between the longest up pulse that leaves `wide` low and the shortest that sets it, offsets from 1.4 to 4.4 ns in 0.3 ns steps (up pulses of about 1.95 to 4.95 ns) |
| div_delay | mmd at 0.8 GHz and N = 8, loaded by a detector, input edge to output edge |
| div_fmax | highest of 0.8, 1.2, 2.0 and 3.0 GHz up to which the last three periods count 8, a lower bound |
| ffdac_unit_ratio | the DAC's current onto vctrl through an ammeter at codes 0, 16, 32 and 63 with each sign, mid window: half the slope with sign high less the slope with sign low, over the main pump. It keeps its sign, positive where sign high sources, and the fit stops where it is negative, because `pll_ctrl` drives sign high to source, or where both signs move vctrl one way |
| c1, c2 | AC current of loopcap alone at 1 MHz, biased at mid window, with the kit's models at the corner |
| glide_band | band with the largest margin beyond 600 and 800 MHz |

Charge per cycle is simulated at reltol 1e-4 and with Gear integration. At ngspice's default tolerance it scatters by about 0.1 fC, the size of what is measured. With trap at ff_cold, and vctrl held by a source, vbn rings at about 60 MHz with an amplitude that grows to 15 mV within 200 ns, and the charge per cycle wanders by 1 fC. Gear shows 0.05 mV there, and so does trap in the pump bench's lock run, where vctrl sits on C1. The fit fails when the zero-offset cycles differ by more than 0.1 fC.

The loaded ring costs about fifteen times more a time step than the ring with d2s alone, and the d2s stage isolates the ring from the divider and the gate. We therefore run every point with d2s and estimated input capacitance, run mid window in each band with the real loads, and carry each band's ratio to its other points. The bench prints the largest shift as `load_shift_pct`. The load scales a band's points by nearly one ratio, so k is taken on the unloaded curve. The ratio is taken between runs of the same length from the start, because over a shorter start it reads several times more. ctrlforce is left out of the ring decks, where vctrl is held by a source.

The loop bench runs the same `fit` at its own corner and compares the model it gives with the transistor deck (Model agreement). There the fitted ring agrees with the open ring at the mid tap, loaded by the real divider, output gate and buffer, within 0.07% at every corner, and with the closed deck held at its start within 0.02% at tt, 0.25% at ss_hot and 0.11% at ff_cold once that deck runs at a 10 ps step.

`python3 benches/model.py --generate tt ss_hot ff_cold` runs the bench through `signoff sim` at each corner and writes `tests/cases/model_CORNER.params` for the logic bench. With `--at NAME=VALUE` (as `signoff sim --at`) it runs at that setting too and names the file after signoff's run folder, as in `model_ff_cold_temp_125.0_vdd_1.89.params`. Those files are generated and must not be edited.

## Closed-loop figures

Every closed-loop run compiles the model sources in `model/` with Icarus and fails on any error, fatal or assertion.

- **Bandwidth and peaking** (`model/bench/phase_modulation_tb.sv`). The loop starts from mid window in integer mode at N = 8 and N = 16 and acquires lock for 12 µs (8 µs left 63 ps of settling at N = 8 at ss_hot on the extracted ring), after which its divider edges must lie within 40 ps of each other over 1 µs. The reference edges then carry a 100 ps cosine phase modulation stepped from 0.15 to 6 MHz in 18 logarithmic steps. Each step holds whole cycles, so phase and slope run on from one step to the next, and its first 0.8 µs (whole cycles) are left to settle. The divider edges' timing over the rest of the step, against the ideal grid, is fitted by least squares to a sine at the modulation frequency with an offset and a drift, and so is the reference's. Their ratio is the closed-loop transfer of the output phase over N times the reference phase. Bandwidth is the lowest frequency where it falls through −3 dB, interpolated in log frequency, and peaking is its largest value above 0 dB, refined by a parabola through the highest step and its neighbours. N = 16 runs in the glide band, and N = 8 in the band that holds 400 MHz nearest mid window.
- **Ramps, minimum period and settling** (`model/bench/ramp_tb.sv`). `pll_ctrl` starts the loop at N = 12 through band search, glides 600 to 800 MHz and back in 10 µs each, takes a TARGET write to N = 14 while enabled, and relocks after a 60 mV kick on vctrl and vbp. The kick raises vctrl and so slows the ring, so a short period after it can only come from the controller's reaction. Every clk_out edge is logged.
  - `ramp_error_pct`: mean frequency over 1 µs windows, 20 ns apart, against the ideal line, first and last microsecond excluded, in % of span, the worse direction. The ideal line has the programmed rate and end frequencies and is placed in time by least squares on the window means, because the ramp's latency through the logic is not a linearity error.
  - `min_period_ns`: shortest clk_out period over the whole run.
  - `settle_ppm`: mean frequency over 0.5 µs starting 2 µs after the placed line ends, against the stop frequency, the worse direction.

The measurement code is in `benches/pllbench/response.py`, `ramp.py`, `modelfit.py` and `params.py`, with known-answer tests in `tests/test_model_*.py`. The curves have their own in `tests/test_monotone_curve.py`, which also compiles the SystemVerilog package and compares its curves with the Python ones at 61 points a band.

## Results

The figures below come from the model, fitted on the schematic, in the runs of `python3 benches/model.py --generate tt ss_hot ff_cold`, which run `signoff sim signoff/pll.toml model --corner CORNER` at each corner. The columns headed "single k" come from one run of the same command at each corner on the bench as it stood before the curves changed, with piecewise-linear band curves and one k at mid window. The fits of the other blocks did not change between the two.

| fitted value | tt | ss_hot | ff_cold |
|---|---|---|---|
| k at mid window, glide band | 0.618 | 0.526 | 0.591 |
| k at 800 MHz, glide band | 1.055 | 0.511 | 0.574 |
| ring gain at mid window, at 800 MHz (MHz/V) | −1074, −803 | −1461, −1492 | −1398, −1424 |
| C1, C2 (pF) | 80.0, 2.76 | 89.8, 3.10 | 70.8, 2.44 |
| main pump (µA), over tail | 9.77, 0.0256 | 7.45, 0.0255 | 14.08, 0.0258 |
| second pump over main | 4.32 | 4.32 | 4.32 |
| r_bias at mid window (kΩ) | 3.58 | 4.91 | 2.54 |
| net charge a cycle at zero offset (fC) | 0.033 | 0.078 | 0.150 |
| detector reset pulse (ps), dead zone (ps), wide threshold (ns) | 569, 1.2, 3.28 | 734, 1.5, 3.46 | 448, 0.9, 2.75 |
| divider delay (ps), toggle rate tested (GHz) | 135, 3.0 | 182, 3.0 | 105, 3.0 |
| glide band, margin (MHz) | 1, 45 | 0, 51 | 2, 99 |

The vbp share at each point, band by band from point 0 (window_low, fastest) to point 4:

| band | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 0.76, 0.65, 0.55, 0.55, 0.57 | 0.64, 0.62, 0.54, 0.50, 0.50 | 0.81, 0.67, 0.57, 0.57, 0.59 |
| 1 | 1.19, 0.93, 0.65, 0.53, 0.48 | 0.96, 0.98, 0.73, 0.54, 0.45 | 1.23, 0.88, 0.63, 0.54, 0.50 |
| 2 | 1.27, 0.95, 0.63, 0.50, 0.45 | 1.04, 1.03, 0.73, 0.52, 0.41 | 1.30, 0.90, 0.62, 0.52, 0.46 |
| 3 | 1.40, 0.91, 0.52, 0.41, 0.37 | 1.24, 1.04, 0.61, 0.42, 0.36 | 1.40, 0.85, 0.53, 0.44, 0.39 |

| row | limit | tt | tt, single k | ss_hot | ss_hot, single k | ff_cold | ff_cold, single k |
|---|---|---|---|---|---|---|---|
| bandwidth_n8 (MHz) | 1.0 to 2.0 | 1.423 | 1.471 | 1.564 | 1.049 | 1.389 | 1.813 |
| bandwidth_n16 (MHz) | 1.0 to 2.0 | 1.924 | 1.237 | 1.485 | 1.490 | 1.689 | 1.712 |
| peaking_n8 (dB) | 2 max | 1.32 | 1.16 | 0.63 | 1.21 | 1.90 | 1.09 |
| peaking_n16 (dB) | 2 max | 0.67 | 1.58 | 0.85 | 0.84 | 1.50 | 1.46 |
| ramp_linearity (% of span) | 0.2 max | 0.085 | 0.164 | 0.073 | 0.078 | 0.068 | 0.072 |
| min_period (ns) | 1.19 min | 1.220 | 1.234 | 1.243 | 1.243 | 1.226 | 1.225 |
| settling (ppm) | 100 max | 36.9 | 1.27 | 53.0 | 57.3 | 0.73 | 4.48 |
| bench CPU (s) | | 322 | 215 | 282 | 207 | 340 | 246 |

Every row is met at every corner, and the model's loop at N = 16 and tt now runs at 1.92 MHz, as the transistor loop does. Two rows are close to their limits. At tt, bandwidth_n16 is 0.08 MHz inside 2.0 MHz, because k near the fast end of the glide band is about 1. At ff_cold, peaking_n8 is 0.10 dB inside 2 dB. The N = 8 run there lies in a band whose k falls from 0.9 towards 0.5 across the window, which lowers the proportional path's share of the loop gain.

`make -C model ramp` on the regenerated tt file gives a ramp error of 0.090 %, against 0.177 % on the file and curves from before the change.

## Run cost

The bench prints its own CPU seconds, children included, as `cpu_s`. The fit runs seven ngspice processes, at most two at once, each with its runs in one `.control` block. The ring with d2s runs 20 transients, one a band and point, each with its held part and both pushes (about 43 cycles), about 60 CPU s a corner. The loaded ring costs 35 to 50 s, more than half of it in the divider. The phase-modulation sweeps are Icarus runs of 80 µs, whose steps hold whole half cycles, with the modulation's phase carried from step to step and the fit window on each step's last whole cycles after at least 0.8 µs. The ramp run covers 284 µs, 240 of them the controller's own start-up. The bench took 191, 214 and 229 CPU s at tt, ss_hot and ff_cold on a machine loaded 7 to 10 deep, against 264, 252 and 324 s before these cuts on the same machine.

## Planted fault

`tests/faults/pump_second_half.patch` draws the second pump's current sources in cp with two units instead of four. The fit reads the half-size pump ratio, the proportional path into vbp weakens and the peaking at N = 8 leaves its row; the entry in `signoff/pll.toml` aims it at `peaking_n8`, and signoff's faults check runs it at every corner. Earlier versions drew C1 at a tenth and then at a quarter. Once the feed-forward calibration was added, C1 at a quarter gave four times the typical calibration reading, the controller ended in cal_fail, the ramp testbench never saw the output enabled and stopped, and a stopped bench is no catch. With one unit in place of four the model loop was not in lock before the bandwidth sweep, which stopped the bench as well. With two units the model bench gives peaking_n8 of 3.38, 1.77 and 4.60 dB at tt, ss_hot and ff_cold, with no stop (`signoff sim signoff/pll.toml model` on a patched copy).
