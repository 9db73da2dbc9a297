# Phase noise and jitter

The integrated jitter row (at most 15 ps rms from 10 kHz to 25 MHz, integer mode, N = 16, 800 MHz) is judged on an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so we combine the ring's impulse sensitivity function, taken from charge kicks in a transient, with the device noise that `.noise` gives at the bias points of the cycle, and shape every source by its transfer to the output phase through the loop. Every figure in this note is such an estimate, made on the schematic with the kit's models, junction areas and estimated wire loads. No figure here is a measured or simulated random jitter.

The bench is `benches/noise.py` (bench `noise` in `signoff/pll.toml`), its measurement code is `benches/pllbench/noise_measure.py`, and the budget is `model/noise_budget.py`. The bench measures everything it needs at the corner, writes the budget's inputs to `noise_inputs.json` in its run folder, and prints the budget's result.

## Operating point

We run the ring with its bias generator, band capacitors, C1 and C2 and the d2s buffer, with vctrl set by a bench resistor divider of about the ladder's source resistance. The d2s outputs carry lumped capacitors for the divider's clock input, the output gate and their wires, because the divider and gate cells would make the long transients five times slower.

- Band search is made as the sequencer makes it: every band at both window ends (the ctrlforce taps), then the band with the largest margin beyond 600 and 800 MHz.
- A secant search finds the vctrl that gives 800 MHz within 1.5 MHz in that band.
- The loop numbers come from the same corner: the oscillator gain from a 20 mV step of vctrl, k and the bias output resistance from a 4 uA bench current into vbp with vctrl held, C1 and C2 from the loop capacitor cell's impedance at 1 MHz, the pump currents from operating points with only the source or only the sink on, and the pumps' on-time from the detector's up and dn pulses with reference and divider edges aligned through kit clock buffers.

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

## Results

All figures are estimates on the schematic. The runs are `signoff sim signoff/pll.toml noise --corner CORNER` on the circuit of this branch.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| glide band | 0 | 0 | 2 |
| vctrl for 800 MHz (V) | 0.752 | 0.571 | 0.615 |
| oscillator gain (MHz/V) | -1640 | -1038 | -1208 |
| k, gain from vbp over gain from vctrl | 0.51 | 0.69 | 0.55 |
| bias output resistance at vbp (kOhm) | 5.77 | 6.15 | 2.98 |
| C1, C2 (pF) | 56.4, 2.76 | 63.3, 3.10 | 49.9, 2.44 |
| main and second pump (uA) | 5.5, 14.1 | 6.2, 16.3 | 13.9, 36.2 |
| pump on-time a reference cycle (ps) | 562 | 720 | 446 |
| bias noise referred to vctrl, 100 kHz and 1 MHz (nV/√Hz) | 276, 107 | 298, 117 | 239, 92 |
| vbn ringing after a kick (MHz, fraction left after 40 ns) | 465, 0.07 | 432, 0.14 | 819, 1.02 |
| unkicked period spread after the 150 ns wait (% peak to peak) | 0.09 | 2.66 | 1.56 |
| free-running ring at 1 MHz (dBc/Hz) | -83.0 | | |
| free-running ring and bias at 1 MHz (dBc/Hz) | -76.9 | | |
| loop bandwidth (MHz) and peaking (dB) | 1.09, 2.4 | | |
| edge timing noise: reference, divider path, output (fs rms) | 38, 278, 236 | | |
| share of jitter power: ring, bias, pumps (%) | 24.2, 75.7, 0.07 | | |
| share of jitter power: divider, reference, output (%) | 0.0015, 0.00004, 0.0026 | | |
| integrated jitter, 10 kHz to 25 MHz (ps rms) | 71.1 | no estimate | no estimate |
| CPU seconds of the bench (ss_hot and ff_cold up to the stop) | 221 | 216 | 198 |

At ss_hot and ff_cold the bench stops at the steadiness check, before the impulse sensitivity is read, because the ring has no steady cycle there (next section). The ff_cold loop numbers were read while vbn oscillates.

The phase noise by source at tt, from the same tt run (`python3 model/plot_phase_noise.py` on its `phase_noise.txt`):

![Phase noise by source at tt, estimate](plots/phase_noise_tt.png)

At tt the bias generator's vctrl-referred noise of 276 nV/√Hz at 100 kHz and 107 nV/√Hz at 1 MHz sets three quarters of the jitter. Of that noise at 1 MHz, 60% comes from the replica tail XM9 and 32% from the vbp output-stage tail XM12, both 0.3 um nfets. Inside the ring the switching pair (XM5, XM6) gives 72% of the free-running phase noise at 1 MHz and the tail XM7 24%, nearly all of it flicker. The loop fitted from the same run has 1.09 MHz bandwidth and 2.4 dB peaking, below the 1.5 MHz design target, so it suppresses less of the ring and bias noise than it should.

## Bias generator ringing

The bias generator has a lightly damped mode on vbn. With vctrl held, its loads in place and a 5 fC kick into vbn, it rings at 465 MHz at tt and 7% of the swing is left 40 ns later. At ss_hot it rings at 432 MHz and 14% is left, and the running ring, near twice that frequency, pumps it: the cycle periods alternate by a growing amount, 2.7% peak to peak after 150 ns. At ff_cold vbn oscillates on its own at 819 MHz with 75 mV peak to peak, and the ring's period swings by 1.6% at the beat. The bench prints this test at every corner before the sensitivity runs, as `bias_ringing_left` and, when vbn rings, `bias_ringing_mhz`.

A ring with no steady cycle has no impulse sensitivity function in the sense used here, so the bench gives no jitter figure at ss_hot and ff_cold until the bias generator is stable there. The jitter row stays open at those corners for that reason.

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
