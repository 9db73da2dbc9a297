# Loop model and the model bench

The real-number model closes the loop around `pll_ctrl` with every analog block reduced to a few fitted numbers. The model bench (`benches/model.py`) measures those numbers on the transistors at the corner, writes them to one parameter file, and then runs the model for the specification's closed-loop rows. Every figure it prints comes from the model, fitted on the schematic.

## Equations

The ring runs at

f(vctrl, vbp) = F_B(vctrl) + k · F_B'(vctrl) · (vbp − vctrl)

where F_B is band B's frequency, piecewise linear through five points across the control window with vbp settled on vctrl, and k is the ring's gain from vbp with vctrl held over its gain from vctrl. The bias amplifier sets vbn from vctrl, so a step on vbp moves only the loads' swing, and k is about 0.5 rather than 1. Frequency falls as vctrl rises.

The pumps scale with the replica tail current, which is piecewise linear through the same five points:

- main pump I1 = pump_main_ratio · i_tail(vctrl), into C1 on vctrl
- second pump I2 = pump_second_ratio · I1, into vbp
- feed-forward current = code · ffdac_unit_ratio · I1, into C1

An up pulse draws charge from both nodes, so the ring speeds up. The net charge per cycle at zero phase error is spread over the reference cycle as a constant current. vbp relaxes towards vctrl through the bias output resistance r_bias(vctrl) with C2, so in small signal

C1 · dvctrl/dt = i1,  C2 · dvbp/dt = i2 − (vbp − vctrl) / r_bias

and the loop's damping is k · (I2/I1) · r_bias · C1 · ωn / 2 with ωn² = I1 · |F_B'| / (N · C1). The detector resets both outputs one reset pulse after the later edge, treats edges closer than its dead zone as coincident, and raises `wide` when a pulse is longer than its threshold. The divider's edge follows the counted ring edge by its delay.

The model asserts that vctrl stays inside the window while the loop is closed, that the divider's input stays below its highest tested frequency, and that both pumps stay inside compliance. Any assertion fails the bench.

## Parameter file

The file holds one `name value` line a key in SI units, `#` comments, and every key exactly once. The readers in Python (`benches/pllbench/params.py`) and SystemVerilog refuse a missing, repeated or unknown key and an unparsable value.

| key | measured by the fit at the corner |
|---|---|
| window_low, window_mid, window_high | ctrlforce's three ladder taps, loaded by the bias input |
| vco_f_b{B}_p{P} | ring and d2s with vctrl held at five equal steps across the window, 50 steps a cycle, clk_div and clk_out both checked; scaled by the load shift of the divider, output gate and output buffer measured at mid window in every band |
| vco_k_vbp | glide band at mid window: ±20 mV on vctrl, then a current pushed into vbp for about ±20 mV with vctrl held |
| i_tail_p{P}, r_bias_p{P} | operating points at the five points; r_bias from 1 µA drawn out of vbp |
| pump_main_ratio, pump_second_ratio | both pumps on in turn through ammeters held at vctrl and vbp, mid window |
| pump_net_charge | detector, pump, loopcap, bias, ctrlforce and ffdac with vctrl held by an ammeter, charge over one reference cycle at zero offset, ref and div through kit clock buffers |
| pfd_reset | time up and dn are both high at zero offset |
| pfd_dead_zone | least-squares fit of q0 + g·offset − g·zone·sign(offset) to the charge per cycle at 0, ±10, ±20, ±40 and ±80 ps, floored at 0 |
| pfd_wide | halfway between the longest up pulse that leaves `wide` low and the shortest that sets it, pulses from 2.0 to 4.0 ns |
| div_delay | mmd at 0.8 GHz and N = 8, loaded by a detector, input edge to output edge |
| div_fmax | highest of 0.8 and 3.0 GHz at which the last three periods count 8, a lower bound |
| ffdac_unit_ratio | slope of the DAC current over codes 0, 16, 32 and 63, both signs, over the main pump |
| c1, c2 | AC current of loopcap alone at 1 MHz, biased at mid window, with the kit's models at the corner |
| glide_band | band with the largest margin beyond 600 and 800 MHz |

Charge per cycle is simulated at reltol 1e-4 and with Gear integration. At ngspice's default tolerance it scatters by about 0.1 fC, the size of what is measured. With trap at ff_cold, and vctrl held by a source, vbn rings at about 60 MHz with an amplitude that grows to 15 mV within 200 ns, and the charge per cycle wanders by 1 fC. Gear shows 0.05 mV there, and so does trap in the pump bench's lock run, where vctrl sits on C1. The fit fails when the zero-offset cycles differ by more than 0.1 fC.

The loaded ring costs about fifteen times more a time step than the ring with d2s alone, and the d2s stage isolates the ring from the divider and the gate. We therefore run every point with d2s and estimated input capacitance, run mid window in each band with the real loads, and carry each band's ratio to its other points. The bench prints the largest shift as `load_shift_pct`.

`python3 benches/model.py --generate tt ss_hot ff_cold` runs the bench through `signoff sim` at each corner and writes `tests/cases/model_CORNER.params` for the logic bench. Those files are generated and must not be edited.

## Closed-loop figures

Every closed-loop run compiles the model sources in `model/` with Icarus and fails on any error, fatal or assertion.

- **Bandwidth and peaking** (`model/bench/phase_modulation_tb.sv`). The loop starts from mid window in integer mode at N = 8 and N = 16 and acquires lock for 8 µs, after which its divider edges must lie within 40 ps of each other over 1 µs. The reference edges then carry a 100 ps cosine phase modulation stepped from 0.15 to 6 MHz in 18 logarithmic steps. Each step holds whole cycles, so phase and slope run on from one step to the next, and its first 0.8 µs (whole cycles) are left to settle. The divider edges' timing over the rest of the step, against the ideal grid, is fitted by least squares to a sine at the modulation frequency with an offset and a drift, and so is the reference's. Their ratio is the closed-loop transfer of the output phase over N times the reference phase. Bandwidth is the lowest frequency where it falls through −3 dB, interpolated in log frequency, and peaking is its largest value above 0 dB, refined by a parabola through the highest step and its neighbours. N = 16 runs in the glide band, and N = 8 in the band that holds 400 MHz nearest mid window.
- **Ramps, minimum period and settling** (`model/bench/ramp_tb.sv`). `pll_ctrl` starts the loop at N = 12 through band search, glides 600 to 800 MHz and back in 10 µs each, takes a TARGET write to N = 14 while enabled, and relocks after a 60 mV kick on vctrl and vbp. The kick raises vctrl and so slows the ring, so a short period after it can only come from the controller's reaction. Every clk_out edge is logged.
  - `ramp_error_pct`: mean frequency over 1 µs windows, 20 ns apart, against the ideal line, first and last microsecond excluded, in % of span, the worse direction. The ideal line has the programmed rate and end frequencies and is placed in time by least squares on the window means, because the ramp's latency through the logic is not a linearity error.
  - `min_period_ns`: shortest clk_out period over the whole run.
  - `settle_ppm`: mean frequency over 0.5 µs starting 2 µs after the placed line ends, against the stop frequency, the worse direction.

The measurement code is in `benches/pllbench/response.py`, `ramp.py`, `modelfit.py` and `params.py`, with known-answer tests in `tests/test_model_*.py`.

## Results

The figures below come from the model, fitted on the schematic, one run of `signoff sim signoff/pll.toml model --corner CORNER` at each corner on a scratch merge of this bench with the controller's branch (`pll_ctrl` and the core model). The generator's runs before that merge gave the same figures.

| fitted value | tt | ss_hot | ff_cold |
|---|---|---|---|
| k (vbp over vctrl gain) | 0.564 | 0.559 | 0.462 |
| C1, C2 (pF) | 56.4, 2.76 | 63.3, 3.10 | 49.9, 2.44 |
| main pump (µA), over tail | 6.16, 0.0528 | 4.53, 0.0502 | 9.40, 0.0559 |
| second pump over main | 2.57 | 2.60 | 2.57 |
| r_bias at mid window (kΩ) | 5.31 | 7.32 | 3.70 |
| ring gain at mid window, glide band (MHz/V) | −1619 | −1120 | −1256 |
| net charge a cycle at zero offset (fC) | 0.27 | 0.64 | 0.45 |
| detector reset pulse (ps), dead zone (ps), wide threshold (ns) | 549, 0, 3.25 | 702, 0, 3.43 | 434, 0, 2.93 |
| divider delay (ps), toggle rate tested (GHz) | 132, 3.0 | 178, 3.0 | 102, 3.0 |
| glide band, margin (MHz) | 0, 92 | 0, 112 | 2, 156 |

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bandwidth_n8 (MHz) | 1.0 to 2.0 | 1.22 | 1.05 | 1.35 |
| bandwidth_n16 (MHz) | 1.0 to 2.0 | 1.15 | 0.91 | 1.38 |
| peaking_n8 (dB) | 2 max | 2.18 | 1.66 | 3.26 |
| peaking_n16 (dB) | 2 max | 2.14 | 2.26 | 4.49 |
| ramp_linearity (% of span) | 0.2 max | 0.088 | 0.272 | 0.057 |
| min_period (ns) | 1.19 min | 1.242 | 1.241 | 1.241 |
| settling (ppm) | 100 max | 28.5 | 135 | 0.05 |
| bench CPU (s) | | 196 | 172 | 222 |

The damping that these fits give, k · (I2/I1) · r_bias · C1 · ωn / 2, is 0.72 at tt and N = 16, which the 2.1 dB of peaking matches. The second pump still stands at 2.6 times the main pump, and k is 0.46 to 0.56, so peaking passes 2 dB at five of the six points, as the review of the first loop found.

## Run cost

The bench prints its own CPU seconds, children included, as `cpu_s`. The fit runs seven ngspice processes, at most two at once, each with its runs in one `.control` block. The two sweeps and the ramp run are Icarus runs of about 90 and 220 µs of model time.

## Planted fault

`tests/faults/loop_c1_quarter.patch` draws C1 with 11 units instead of 44. The fit reads the quarter through its AC run, the damping halves and the peaking at N = 16 leaves its row; the entry in `signoff/pll.toml` aims it at `peaking_n16`, and signoff's faults check runs it at every corner. A first version drew C1 at a tenth and aimed at `bandwidth_n16`: at ss_hot and ff_cold the bandwidth rose to 2.76 and 3.91 MHz, but at tt vctrl left the control window during acquisition, the model's assertion stopped the bench, and a stopped bench is no catch.
