# Model agreement

The real-number model and the transistors must agree within 20% on the loop's response to a phase step. We judge this on the detector phase error, because it is what the loop acts on and what the lock rows read.

## Figure

Both runs start from the same state: N = 16 in the glide band, vctrl preset to the value that the open ring measures for 800 MHz, the detector held until 2 ns before the first reference edge, and the reference source placed so that it leads the first divider edge by the step. The detector sees the step less the delay of the kit reference buffer (about 150 ps). The phase error is taken at each reference edge as the divider edge minus the reference edge, positive when the divider lags. The responses are aligned on the reference edges, counted from the first edge after the step.

The figure `loop.agreement_pct` is

    100 · max_k |e_model(k) − e_transistor(k)| / max_k |e_transistor(k)|

over every reference edge k that both runs reach, with at least 10 edges in common. A response whose edges are not whole reference periods apart, or that holds no finite error, fails the bench.

| corner form | transistor response | model response |
|---|---|---|
| whole | the closed run on the whole transistor deck, 2 ns step, 2.5 us | the closed-loop model from the same vctrl and the same 2 ns step |
| two-run | the check runs on the whole transistor deck, half the difference of the lagging and leading runs (a 250 ps step from lock, ten cycles) | the closed-loop model from the settled vctrl with a 250 ps step |

In the two-run form the settling run is not used for this figure, because its oscillator and divider are the stand-ins that the model also fits.

## Sensitivity

The measure is tested on the phase-error response of a type II loop with damping 0.9 (`tests/test_loop_measure.py`). A model whose bandwidth is off by a factor of 2 either way reads 32% and fails, one 5% off reads 2.3% and passes.

## Status

The closed-loop model of the core reads a fitted parameter file but always starts from mid window, with no way to preset vctrl or place the first reference edge. The loop bench therefore does not run it yet, `loop.agreement_pct` is not printed, and the row `model_agreement` stays open.
