# Phase noise and jitter

The integrated jitter row (at most 15 ps rms from 10 kHz to 25 MHz, integer mode, N = 16, 800 MHz) is judged on an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so we combine the ring's impulse sensitivity function, taken from charge kicks in a transient, with the device noise that `.noise` gives at the bias points of the cycle, and shape every source by its transfer to the output phase through the loop. Every figure in this note is such an estimate, made on the schematic with the kit's models, junction areas and estimated wire loads. No figure here is a measured or simulated random jitter.

The bench is `benches/noise.py` (bench `noise` in `signoff/pll.toml`), its measurement code is `benches/pllbench/noise_measure.py`, and the budget is `model/noise_budget.py`. The bench measures everything it needs at the corner, writes the budget's inputs to `noise_inputs.json` in its run folder, and prints the budget's result.

## Operating point

We run the ring with its bias generator, band capacitors, C1 and C2 and the d2s buffer, with vctrl set by a bench resistor divider of about the ladder's source resistance. The d2s outputs carry lumped capacitors for the divider's clock input, the output gate and their wires, because the divider and gate cells would make the long transients five times slower.

- Band search is made as the sequencer makes it: every band at both window ends (the ctrlforce taps), then the band with the largest margin beyond 600 and 800 MHz.
- A secant search finds the vctrl that gives 800 MHz within 1.5 MHz in that band.
- The loop numbers come from the same corner and the same point: the oscillator gain from runs 20 mV above and below that vctrl, k and the bias output resistance from a 4 uA bench current pushed into and pulled out of vbp with vctrl held, C1 and C2 from the loop capacitor cell's impedance at 1 MHz, the pump currents from operating points with only the source or only the sink on, and the pumps' on-time from the detector's up and dn pulses with reference and divider edges aligned through kit clock buffers.

## Impulse sensitivity

One transient kicks the nodes that the transistors of the second delay stage drive (its two outputs and its tail) with triangular current pulses of 0.5 fC and 20 ps at the base. There are 24 kicks a node, three cycles apart, stepping through the cycle. A second transient with the same sources at zero charge is the reference. The phase step of each kick is the mean shift of the output's zero crossings, from 1.5 cycles after the kick to the next kick, against the reference run, so the sensitivity comes out per unit charge (rad/C). The phase of each kick is read from the kicked run's own last rising crossing.

The kicks wait for the bias generator's vbn, which rings after the ring starts (see the section on bias ringing). A kick test of the bias generator alone gives the decay time of that ringing, and the kicks start ten decay times into the run, at least 30 ns and at most 150 ns (150 ns at tt). The bench stops with an error when the unkicked cycle periods from there on spread by more than 0.2% peak to peak, because the method needs a steady cycle. In one check at tt, kicks of 1 fC gave the same sensitivity as kicks of 0.5 fC within 0.002 rad/fC rms, against peaks near 0.04 rad/fC.

## Device noise over the cycle

The same stage is taken at 24 instants of one cycle of the reference run. For each instant, a copy of the delay cell has every node, internal ones too, forced by a voltage source to its voltage at that instant, and `.noise` is run from 1 kHz to 100 MHz. The currents of the sources on the driven nodes are summed with weights 1, 2 and 4 into one output, so that each transistor's channel noise reaches it with a known gain (the difference of the weights at its drain and source). ngspice reports each device's contribution and its flicker part, which gives every transistor's white level and flicker density at each instant. We count all four stages as equal and independent.

The free-running phase noise follows Hajimiri's formulation with cyclostationary sources. With gamma(x) the sensitivity of the device (drain node minus source node), S_w(x) its white current density and S_f(x, f) its flicker density at phase x:

- white part: S_phi(f) = mean over x of gamma(x)² S_w(x), divided by (2 pi f)²
- flicker part: S_phi(f) = (mean over x of gamma(x) sqrt(S_f(x, f)))², divided by (2 pi f)²

The flicker part keeps only the cycle average of the effective sensitivity, since slow noise reaches the phase through it alone.

## Other sources

- Bias generator: `.noise` of the bias cell at the 800 MHz vctrl, loaded by four held ring stages, C2 and the pumps. Its output is the mix of vbn and vbp that moves the ring as vctrl would, (1 − k·g_p)/g_n·v(vbn) + k·v(vbp), where g_n and g_p are the measured gains from vctrl to vbn and vbp. Divided by that output's gain from vctrl at 1 kHz, it is the bias cell's noise referred to vctrl, which reaches the ring with the full oscillator gain.
- Pumps: `.noise` of cp with both pumps on, the main pump's output current into vctrl and the second pump's into vbp. Because the pumps conduct only during the detector's reset pulse, the white part is scaled by the on-time over the reference period and the flicker part by its square.
- Reference buffer, d2s and divider: each gate is biased at its trip point and only its last stage's devices are counted at its output, whose noise is divided by that output's slew. The variance is multiplied by the number of stages in the edge's path (two for the kit buffer, four for d2s, four more for the divider's cells). These lines are simple estimates, not a transient noise analysis.

## Loop

Each source is shaped by its transfer function to the output phase, as in Frequency synthesizer for integrated FMCW radar sensors in the millimeter-wave band, section 3.3. The budget uses the continuous-time type II loop with the self-biased filter. The ring sees vctrl with the weight 1 − k and vbp with the weight k, and vbp follows vctrl plus the second pump's current through the bias output resistance, with the C2 pole:

- vbp = (vctrl + R_b·i_2) / (1 + s·R_b·C2), vctrl = i_1 / (s·C1)
- open loop T(s) = K_v·[(1 − k)·vctrl + k·vbp] / (s·N), with i_1 = I_1 and i_2 = I_2 per radian of phase error

Ring and bias noise leave through 1/(1 + T), the reference and divider through T/(1 + T), and the d2s output driver adds at the output without the loop. Main pump noise enters through C1 and second pump noise through R_b and C2, both then through 1/(1 + T). The jitter is the square root of the output phase density integrated from 10 kHz to 25 MHz, over 2 pi times 800 MHz.

The loop is the one at the 800 MHz point, with the k, oscillator gain and bias output resistance measured there. The model bench fits k once, at mid window in the glide band, and uses it at every vctrl. At ss_hot and ff_cold the 800 MHz point lies near mid window and the two agree within 5%. At tt it lies 190 mV below mid window in band 1, where k is 1.11 against the model's 0.61, so the model bench's tt loop at N = 16 (1.24 MHz, 1.58 dB) is not the loop that shapes this jitter.

We checked this against the transistor loop. The loop bench's closed run starts with a 1.84 ns phase step and runs 124 reference cycles. A sampled linear loop with this bench's numbers (pump pulses as wide as the phase error, vbp relaxing to vctrl through the bias output resistance and C2), with k, the starting vctrl offset and a static offset left free, was fitted to the divider edges of that run (scratch fit of the CI run's `waves.txt` at 9a00eeb, before the changes below):

| figure | tt | ss_hot |
|---|---|---|
| fitted k | 1.00 | 0.48 |
| rms misfit over 124 cycles (ps) | 2.5 | 3.3 |
| fitted starting vctrl offset (mV) | -2.5 | -1.5 |
| the loop bench's own vctrl, final minus start (mV) | -2.4 | -1.4 |
| this bench's k in the CI run | 1.09 | 0.49 |
| rms misfit with this bench's k (ps) | 14 | 7 |
| model bench's k in the CI run | 0.61 | 0.52 |
| rms misfit with the model bench's k (ps) | 100 | 16 |

The fitted vctrl offsets match the loop bench's own drift, which supports the fit. The transistor loop at tt is this bench's loop within about 8% of its proportional gain, and far from the model bench's. Shaped by the model bench's k instead, the estimate would read 13.5 ps at tt (against 9.3), 17.3 ps at ss_hot (17.6) and 13.3 ps at ff_cold (13.5), on the inputs of the runs in the results below.

## Results

All figures are estimates on the schematic, from `signoff sim signoff/pll.toml noise --corner C` on the replica of two stages described in the next section. Figures marked CI run are from before that change and before the two-sided loop numbers (CI run of `signoff run signoff/pll.toml` at 9a00eeb).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| glide band | 1 | 0 | 2 |
| vctrl for 800 MHz (V) | 0.526 | 0.715 | 0.769 |
| oscillator gain (MHz/V) | -788 | -1484 | -1423 |
| k, gain from vbp over gain from vctrl | 1.11 | 0.50 | 0.57 |
| bias output resistance at vbp (kOhm) | 2.74 | 5.18 | 2.59 |
| C1, C2 (pF) | 80.0, 2.76 | 89.8, 3.10 | 70.8, 2.44 |
| main and second pump (uA) | 15.9, 67.5 | 6.8, 29.4 | 13.4, 58.0 |
| pump on-time a reference cycle (ps) | 586 | 749 | 466 |
| bias noise referred to vctrl, 100 kHz and 1 MHz (nV/√Hz) | 87.6, 41.5 | 58.7, 34.6 | 55.9, 25.8 |
| vbn ringing after a kick, fraction left after 40 ns | 0.0006 | 0.0004 | 0.0001 |
| unkicked period spread (% peak to peak) | 0.003 | 0.011 | 0.004 |
| free-running ring at 1 MHz (dBc/Hz) | -92.5 | -89.7 | -89.5 |
| free-running ring and bias at 1 MHz (dBc/Hz) | -89.6 | -86.2 | -87.4 |
| loop bandwidth (MHz) and peaking (dB) at the 800 MHz point | 1.90, 0.6 | 1.44, 0.8 | 1.62, 1.5 |
| share of jitter power: ring, bias, pumps (%) | 50.7, 48.4, 0.7 | 47.3, 51.7, 0.8 | 62.4, 37.3, 0.3 |
| integrated jitter, 10 kHz to 25 MHz (ps rms) | 9.3 | 17.6 | 13.5 |
| the same in the CI run (ps rms) | 9.5 | 19.2 | 13.9 |
| CPU seconds of the bench (CI run) | 244 (252) | 240 (248) | 234 (272) |

The jitter row (15 ps) is met at tt and ff_cold and missed at ss_hot, where the oscillator gain is highest and the loop narrowest. Inside the bias cell at 1 MHz the output-stage tail XM12 gives 55% of its noise at tt and 28% at ss_hot, the replica tail XM9 28% at ss_hot, and the amplifier's mirror XM4 and XM5 26% there. Inside the ring the switching pair XM5 and XM6 gives 80 to 90%, and the tail XM7 3 to 9%. The ring part moved by 13% in power between two runs at ss_hot whose vctrl differed by 2 mV, which is about the accuracy of the kick method.

The phase noise by source at tt, from the tt run above (`python3 model/plot_phase_noise.py --data` on its `phase_noise.txt`):

![Phase noise by source at tt, estimate](plots/phase_noise_tt.png)

## Bias generator noise

At the offsets that carry the jitter (0.2 to 3 MHz) the bias generator's noise is mostly white. At ss_hot the flicker part of the replica and output-stage tails is 25% of their noise at 1 MHz and 11% at 3 MHz (the CI run's bias deck, with the flicker printed apart), so their length no longer buys much. With those two tails and the amplifier's mirror at L = 4 um, W/L kept, the estimate at ss_hot read 19.5 ps against 19.2, and the slower mirror left 0.058 of a vbn kick after 40 ns. The white current noise of the replica tail reaches every ring tail at once through vbn, with the gain of the mirror from the replica to a ring tail. The replica is therefore built as two stages in parallel (M6 to M9 of `bias` at twice a stage's width, same lengths), which halves that gain and so the power of the replica's white noise at the ring tails, for the cost of one tail current (0.56 mW at tt, 800 MHz, on the osc bench). The amplifier's and output stage's shares do not fall this way: doubling the amplifier's tail or halving its mirror's W/L moved the bias noise at 1 MHz by 3% at most in scratch runs, and the output stage's current sets the bias output resistance and so the loop.

What the estimate at ss_hot needs, from the budget on the ss_hot inputs above:

| change at ss_hot | estimate (ps) | loop (MHz) |
|---|---|---|
| none | 17.6 | 1.44 |
| no bias noise at all | 12.2 | 1.44 |
| flicker of the switching pair times 0.56 (L = 0.4 um) | 16.2 | 1.44 |
| flicker of the switching pair times 0.36 (L = 0.5 um) | 15.6 | 1.44 |
| proportional path 20% stronger | 15.8 | 1.71 |
| proportional path 35% stronger | 14.8 | 1.92 |
| pair at L = 0.4 um and proportional path 20% stronger | 14.6 | 1.71 |

The ring alone holds about 12 ps at ss_hot, so the row cannot be met with margin from the bias generator. A longer switching pair is paid in speed, which band 0 does not have at the slow points (1169 MHz at ss_hot on the osc bench, against the 1.13 GHz the drawn ring needs), and a stronger proportional path must be found at ss_hot alone: the same gain at ff_cold puts its N = 8 loop past 2.0 MHz, and the tt loop at 800 MHz already runs at 1.9 MHz.

## Bias generator ringing

The bias generator has a lightly damped mode on vbn. With vctrl held, its loads in place and a 5 fC kick into vbn, it rings at 465 MHz at tt and 7% of the swing is left 40 ns later. At ss_hot it rings at 432 MHz and 14% is left, and the running ring, near twice that frequency, pumps it: the cycle periods alternate by a growing amount, 2.7% peak to peak after 150 ns. At ff_cold vbn oscillates on its own at 819 MHz with 75 mV peak to peak, and the ring's period swings by 1.6% at the beat. The bench prints this test at every corner before the sensitivity runs, as `bias_ringing_left` and, when vbn rings, `bias_ringing_mhz`.

These figures are from the cells before the flicker resize. A ring with no steady cycle has no impulse sensitivity function in the sense used here, so the bench then gave no jitter figure at ss_hot and ff_cold. The resized bias generator, with about 12 pF on vbn from the long tails and a 24/1 amplifier tail, leaves at most 0.0006 of a kick after 40 ns at all three corners, and the ring's periods spread by at most 0.011%.

## Assumptions and limits

- The four stages are taken as equal, with the second stage's sensitivity and noise. The last stage drives d2s and so differs a little.
- The divider and output gate on d2s are lumped capacitors in the ring transients.
- The band switches' noise is not counted. In band 0, the glide band at tt, they are off.
- Supply noise and the detector's own timing noise are not counted. The pumps' noise is taken as uncorrelated between the main and second pump.
- The loop is continuous-time, without the detector's sampling delay.
- The two pair transistors' shares of the ring's phase noise differ by about 20% although the cell is symmetric, which gives an idea of the accuracy of the ring part.

## Running it

| command | result |
|---|---|
| `signoff sim signoff/pll.toml noise --corner tt` | the bench at one corner, figures prefixed `noise.` |
| `python3 model/noise_budget.py build/signoff/pll.sim.noise/spec/noise/tt/noise_inputs.json` | the budget again from the bench's inputs |
| `python3 model/plot_phase_noise.py` | `doc/plots/phase_noise_tt.png` from the tt run's `phase_noise.txt` |
| `python3 -m pytest -q tests/test_noise_budget.py tests/test_noise_measure.py` | known-answer tests of the budget and the measurement code |

The bench runs at most two ngspice processes at once.
