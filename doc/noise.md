# Phase noise and jitter

The integrated jitter row (at most 15 ps rms from 10 kHz to 25 MHz, integer mode, N = 16, 800 MHz) is judged on an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so we combine the ring's impulse sensitivity function, taken from charge kicks in a transient, with the device noise that `.noise` gives at the bias points of the cycle, and shape every source by its transfer to the output phase through the loop. Every figure in this note is such an estimate, made on the schematic with the kit's models, junction areas and estimated wire loads. No figure here is a measured or simulated random jitter.

The bench is `benches/noise.py` (bench `noise` in `signoff/pll.toml`), its measurement code is `benches/pllbench/noise_measure.py`, and the budget is `model/noise_budget.py`. The bench measures everything it needs at the corner, writes the budget's inputs to `noise_inputs.json` in its run folder, and prints the budget's result.

The bench now kicks the drawn vco as extracted: its stage's inner nodes are the extracted nets (xstage2_tail and the like), and the forced-stage `.noise` still runs the schematic `delay_cell` at the extracted ring's node voltages, as the bias generator's `.noise` runs its schematic cell. The jitter estimates on the extracted vco, from the CI run on 21fc051, are in the README; the tables below are from the schematic, as each names its run.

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

The loop is the one at the 800 MHz point, with the k, oscillator gain and bias output resistance measured there. The model bench now fits k at every band point, and at the 800 MHz point its k agrees with this bench's within 6% at every corner (see Results). When the model fitted k once at mid window, the two differed most at tt, where the 800 MHz point then lay 190 mV below mid window in band 1 and k was 1.11 against the model's 0.61.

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

The fitted vctrl offsets match the loop bench's own drift, which supports the fit. The transistor loop at tt is this bench's loop within about 8% of its proportional gain, and far from the single k that the model bench fitted then. Shaped by that k instead, the estimate would read 13.5 ps at tt (against 9.3), 17.3 ps at ss_hot (17.6) and 13.3 ps at ff_cold (13.5), on the inputs of the runs on the cells before the noise sizing.

## Results

All figures are estimates on the schematic, from the noise bench in the CI run on commit 07199f1 (`.ci/run` on a clean clone, `signoff run signoff/pll.toml`): the sized ring and bias below, the band weights of 1.75, 2 and 3.5 units fitted on the sized ring (doc/bands.md), the detector with the shorter reset overlap, the pump reference's cascode at 0.42/0.6 um and the main pump on a reference of its own. The line before the sizing comes from `signoff sim signoff/pll.toml noise --corner C` on the cells of c88633f.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| glide band, margin (MHz) | 1, 128 | 0, 41 | 2, 75 |
| vctrl for 800 MHz (V) | 0.678 | 0.711 | 0.785 |
| oscillator gain (MHz/V) | -1167 | -1320 | -1382 |
| k, gain from vbp over gain from vctrl | 0.75 | 0.56 | 0.62 |
| bias output resistance at vbp (kOhm) | 0.81 | 1.24 | 0.64 |
| C1, C2 (pF) | 80.0, 9.16 | 89.8, 10.30 | 70.8, 8.07 |
| main and second pump (uA) | 10.8, 208 | 6.8, 132 | 12.8, 244 |
| pump on-time a reference cycle (ps) | 327 | 444 | 256 |
| bias noise referred to vctrl, 100 kHz and 1 MHz (nV/√Hz) | 46.5, 23.7 | 46.1, 27.7 | 42.6, 20.0 |
| vbn ringing after a kick, fraction left after 40 ns | 0.00016 | 0.00034 | 0.00003 |
| unkicked period spread (% peak to peak) | 0.012 | 0.030 | 0.008 |
| free-running ring at 1 MHz (dBc/Hz) | -94.0 | -91.8 | -93.9 |
| free-running ring and bias at 1 MHz (dBc/Hz) | -91.1 | -88.7 | -91.0 |
| loop bandwidth (MHz) and peaking (dB) at the 800 MHz point | 1.75, 0.7 | 1.46, 0.7 | 1.70, 1.2 |
| share of jitter power: ring, bias, pumps (%) | 51.3, 47.7, 0.7 | 52.4, 46.4, 0.8 | 51.5, 48.0, 0.4 |
| integrated jitter, 10 kHz to 25 MHz (ps rms) | 8.3 | 12.7 | 8.5 |
| CPU seconds of the bench | 281 | 276 | 347 |
| integrated jitter before the sizing (ps rms) | 9.3 | 18.1 | 13.5 |

The jitter row (15 ps) is met at every corner, and the 10 ps stretch row at tt and ff_cold. ss_hot, the worst corner, reads 12.7 ps, 0.7 ps above the 12 ps that we aimed at so that the drawn ring keeps the row. At tt and ff_cold the jitter rose by 1.0 and 1.5 ps against the weights scaled by 1.175 (7.3 and 7.0 ps in the CI run on 41dda55), because the glide band's 800 MHz point now sits about 105 and 60 mV higher in vctrl, where the ring runs on less current. The glide band at ss_hot is still band 0, with no switched capacitance, because the ring's span does not allow a switched glide band there (doc/bands.md). The CPU seconds are those of the CI run.

The phase noise by source at tt, from the tt run above (`python3 model/plot_phase_noise.py --data` on its `phase_noise.txt`):

![Phase noise by source at tt, estimate](plots/phase_noise_tt.png)

## Bias generator noise

At the offsets that carry the jitter (0.2 to 3 MHz) the bias generator's noise is mostly white. At ss_hot the flicker part of the replica and output-stage tails was 25% of their noise at 1 MHz and 11% at 3 MHz (the bias deck of the CI run at 9a00eeb, with the flicker printed apart), so their length no longer buys much. With those two tails and the amplifier's mirror at L = 4 um, W/L kept, the estimate at ss_hot read 19.5 ps against 19.2, and the slower mirror left 0.058 of a vbn kick after 40 ns. The white current noise of the replica tail reaches every ring tail at once through vbn, with the gain of the mirror from the replica to a ring tail. The replica is therefore built as two stages in parallel (M6 to M9 of `bias` at twice a stage's width, same lengths), which halves that gain and so the power of the replica's white noise at the ring tails.

The output stage's noise reaches vbp through the bias output resistance, and the amplifier's reaches vbn through the amplifier's own loop. Both fall in power as 1/m when the stage or the whole amplifier is built of m units in parallel, because the noise current grows m times while the resistance, or the input-referred noise, falls m times. Doubling only the amplifier's tail raises its mirror's noise current along with its gain, and moved the bias noise at 1 MHz by 3% at most in earlier scratch runs. In scratch `.noise` runs of the bias cell at ss_hot on the cells of c88633f, three output units took the bias noise at 1 MHz from 35.3 to 31.0 nV/√Hz, two amplifier units to 32.5 and a replica of four stages to 32.1.

## Sizing for noise

The sizing spends power where the budget puts the jitter at ss_hot. Every step below was judged with `signoff sim signoff/pll.toml noise --corner ss_hot`, the first on the cells of c88633f and the others on scratch sizes between those and the present cells (schematic, estimates):

| step | jitter (ps) | ring, bias, pumps (%) | loop (MHz) |
|---|---|---|---|
| cells of c88633f | 18.1 | 50.1, 49.0, 0.8 | 1.44 |
| output stage three half stages with the second pump scaled to hold R_b·I2, amplifier two units, pair at L = 0.4 um, loads and tails 1.25 times | 13.3 | 61.0, 37.3, 1.5 | 1.39 |
| pair at L = 0.45 um, loads and tails 1.375 times | 12.8 | 59.5, 38.8, 1.5 | 1.29 |
| second pump 15% stronger (the wider ring's gain had fallen 9%), amplifier three units, C2 3.3 times | 11.6 | 60.8, 36.9, 2.0 | 1.56 |
| the same with the band units scaled by 1.175 (below) | 11.1 | 59.4, 38.1, 2.0 | 1.57 |
| second pump back 5% to 18 units, for the N = 16 bandwidth at ff_cold | 11.5 | 59.6, 38.1, 1.9 | 1.49 |
| amplifier back to one unit, for power (present cells) | 12.6 | 53.0, 45.2, 1.5 | 1.50 |

The levers work as follows:

- The switching pair's flicker falls as 1/L² at a given current, so the pair went from L = 0.3 to 0.45 um at the same width. Its larger gate slowed band 0 by about 20%, and the loads and tails were widened 1.375 times to carry the current that restores the speed. On the osc bench (`signoff sim signoff/pll.toml osc --corner ss_hot`, the same with `--at temp=-40`, and `--corner ff_cold`) band 0 then reaches 1157 MHz at ss_hot and 1143 MHz at ss, -40 °C, against 1169 and 1145 MHz for the old cells, and 2127 MHz at ff_cold against 2211 MHz, so the ring is no faster there. The bias replica follows the stage (M6 to M9).
- The vbp output stage (M10 to M12) is three half stages in parallel. Its noise current grows three times and the output resistance falls three times, so its noise on vbp falls three times in power. The second pump (M25, M28) grew from 4.35 to 18 units to hold R_b·I2, and C2 from 3 to 10 units to hold R_b·C2 near its old value.
- The amplifier (M1 to M5) at three units in parallel took 1.1 ps off at ss_hot, since scaling every device of it, not only its tail, lowers the noise that its mirror puts on vbn. Its tail M3 is driven from vctrl, which sits near 0.5 V at tt, so the three units cost about 1 mW there and put the loop bench at 9.36 mW. It is back at one unit, and `signoff sim signoff/pll.toml loop --corner tt` on the present cells (stand-in `band_cap`) reads 8.31 mW against 5.23 mW before the sizing, so the sizing costs about 3.1 mW at tt and misses the 6 mW stretch row.

C1 was sized last, from the resized ring's gain, k and R_b as the model bench fits them. The proportional path k·R_b·I2/I1 rose from 9.6 to 11.9 kOhm at tt, mid window, and the damping with it, so C1 stays at 44 units (80 pF at tt). The model bench's rows on the merged cells (`signoff sim signoff/pll.toml model --corner C` on 41dda55, schematic fit):

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bandwidth_n8 (MHz) | 1.0 to 2.0 | 1.58 | 1.48 | 1.44 |
| bandwidth_n16 (MHz) | 1.0 to 2.0 | 1.80 | 1.50 | 1.78 |
| peaking_n8 (dB) | 2 max | 0.78 | 0.69 | 1.69 |
| peaking_n16 (dB) | 2 max | 0.84 | 0.68 | 1.12 |
| min_period (ns) | 1.19 min | 1.219 | 1.239 | 1.213 |
| settling (ppm) | 100 max | 6.2 | 54.6 | 4.7 |
| ramp_linearity (% of span) | 0.2 max | 0.104 | 0.075 | 0.090 |

With C2 kept at 3 units, each second-pump pulse moved vbp within one ring cycle and the shortest period at tt fell to 1.162 ns, which is why C2 grew with the output stage.

The tripled output stage and second pump first cost the pump bench's static offset at tt (56 ps against 50, 3.9 ps before) and put the loop bench's phase error at tt at 154 ps. With the detector's reset overlap halved (Design failures, section Static offset under mismatch) the pump bench reads 24.0 ps at tt, 32.8 ps at ss_hot and 33.1 ps at ff_cold on the merged cells. The main pump over replica tail departed 15% from mid window at tt, because the longer pair's gate voltage left the replica tail less drain voltage than the pump reference's cascode assumed; the cascode at 0.42/0.6 um gives 4.0%, 1.2% and 2.6% at tt, ss_hot and ff_cold (`signoff sim signoff/pll.toml pump --corner C`).

Two levers were left. A replica of four stages would halve XM9, the largest share of the bias cell at ss_hot (44%), for about two more tail currents (about 1.4 mW at tt). A stronger proportional path at ss_hot alone is out of reach, because the same gain puts the N = 16 loop at ff_cold near 2.0 MHz (1.95 MHz with the second pump 5% stronger).

The wider stage changes the band steps. With the band units unchanged, no band reaches 400 MHz inside the window at ff_cold. Scratch transients at tt, 0.6 V give band 0 over band 1 as 1.80 on the old cells, 1.86 with the units scaled by 1.25 and 1.95 by 1.375, so the units must scale by about 1.175 to keep the old band steps. The sizing steps above therefore used a stand-in netlist of the earlier `band_cap` (weights of 3 and 4 units) with each MIM unit at 2.276 um (2.1 um times √1.175) and its switches 1.175 times wider. The results table is on the schematic of `band_cap` with the new weights, whose unit is 2.28 x 2.28 um.

## Bias generator ringing

The bias generator has a lightly damped mode on vbn. With vctrl held, its loads in place and a 5 fC kick into vbn, it rings at 465 MHz at tt and 7% of the swing is left 40 ns later. At ss_hot it rings at 432 MHz and 14% is left, and the running ring, near twice that frequency, pumps it: the cycle periods alternate by a growing amount, 2.7% peak to peak after 150 ns. At ff_cold vbn oscillates on its own at 819 MHz with 75 mV peak to peak, and the ring's period swings by 1.6% at the beat. The bench prints this test at every corner before the sensitivity runs, as `bias_ringing_left` and, when vbn rings, `bias_ringing_mhz`.

These figures are from the cells before the flicker resize. A ring with no steady cycle has no impulse sensitivity function in the sense used here, so the bench then gave no jitter figure at ss_hot and ff_cold. The resized bias generator, with about 12 pF on vbn from the long tails, leaves at most 0.0002 of a kick after 40 ns at all three corners on the present cells, and the ring's periods spread by at most 0.007%.

## Assumptions and limits

- The four stages are taken as equal, with the second stage's sensitivity and noise. The last stage drives d2s and so differs a little.
- The divider and output gate on d2s are lumped capacitors in the ring transients.
- The band switches' noise is not counted. In band 0, the glide band at ss_hot, they are off; at tt and ff_cold the glide band's switches are on.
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
