# Tile clock PLL

A self-biased ring PLL on SKY130 that clocks one tile of a many-core accelerator at 400 to 800 MHz from a 50 MHz reference, on 1.8 V (1.71 to 1.89 V) from -40 to 125 °C. A tile changes frequency by gliding its clock along a linear ramp, never by stepping it. The ramp is synthesised as in FMCW chirp synthesizers: a ramp accumulator feeds a second-order MASH 1-1 modulator, which drives an extended-range multi-modulus divider (Frequency synthesizer for integrated FMCW radar sensors in the millimeter-wave band, sections 3.2.5, 3.2.6 and 4.3). A feed-forward current DAC puts the ramp's charge straight into the loop capacitor, so the loop tracks only the residual.

```
 ref ──►┌─────┐ up,dn ┌──────┐ vctrl ┌──────────────── vco ─────────────────┐ outp,outn ┌─────┐ clk ┌─────────┐
        │ pfd │──────►│  cp  │──────►│ bias ──► vbp, vbn ──► 4 × delay_cell  │──────────►│ d2s │──┬─►│ outgate │──► clk_out
 div ──►└─────┘       └──────┘       │             4 × band_cap ◄── b1 b0    │           └─────┘  │  └─────────┘
  ▲   hold │ wide      │  second pump into vbp   └──────────────────────────┘                     │     ▲ out_en, rst_n
  │        ▼           ▼  loopcap: C1 on vctrl, C2 on vbp; ctrlforce presets vctrl;              │
  │                       ffdac feeds the ramp's charge into C1                                 │
  └──────────────── mmd: 4 × div23 (TSPC), ratio 4 to 31, word retimed on its own output ◄──────┘
                                     ▲ ratio4..ratio0
 logic (SystemVerilog, 50 MHz): ramp accumulator and MASH 1-1 built; sequencer, band search, lock detect, registers to come
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated with the kit's models, junction areas and estimated wire loads. The corner columns come from one run of `signoff run signoff/pll.toml` (the CI run), unless a cell names another run. A row marked open stands in `signoff/pending` with its reason.

RESULTS_TABLE

The loop bench starts the whole transistor deck at N = 16 in the glide band from the vctrl that its own open-loop ring runs measure for 800 MHz, with the reference leading the divider by about 2 ns, and runs 2.5 us. Lock and frequency errors are taken over the last 20 reference cycles.

| loop bench figure | tt | ss_hot | ff_cold |
|---|---|---|---|
LOOP_TABLE

The behavioural loop (real-number SystemVerilog models around the MASH and ramp RTL, provisional parameters) runs the specification's 600 to 800 MHz ramp in 10 us at typical. The plot is written by `make model-ramp` (`model/plot_ramp.py`).

![600 to 800 MHz ramp, behavioural model](doc/plots/ramp_model.png)

The whole transistor loop at tt from a 2 ns phase step (`benches/plots.py lock` on the loop bench's waveforms) and the oscillator's bands at tt (`benches/plots.py tuning` on the osc bench's figures):

![Lock transient at tt](doc/plots/lock_tt.png)
![Oscillator bands at tt](doc/plots/tuning_tt.png)

## Bring-up

The loop was closed first in the real-number SystemVerilog model around the MASH and ramp RTL, then built block by block in transistors, each block on its own bench (osc, pump, divider). `make swap-ladder` runs the ngspice form of that bring-up at tt: behavioural stand-ins in `model/spice/` with the transistor blocks' ports, swapped for transistors one at a time, 1.5 us from a 2 ns step. Its one recorded run (before the main pump was trimmed) is below; it locks with behavioural and transistor detectors, and misses from the transistor pump on, because the stand-in pump carries 10.8 uA where the transistor pump gives 4.95 uA at 800 MHz, and because 1.5 us is short of settling.

| step | behavioural blocks | lock error (ps) | frequency error (ppm) | CPU (s) |
|---|---|---|---|---|
| 0 | pfd cp mmd outgate d2s vco | -46 | 0.5 | 184 |
| 1 | cp mmd outgate d2s vco | -34 | -97 | 212 |
| 2 | mmd outgate d2s vco | -220 | -154 | 256 |
| 3 | d2s vco | -222 | -69 | 505 |
| 4 | vco | -221 | -76 | 553 |
| 5 | none | -124 | 10 | 728 |

## Getting started

The project needs these tools on PATH: `signoff` (the project's sign-off; only a last line of `SIGNOFF PASS` counts as signed off), ngspice 45, xschem, Icarus Verilog, Verilator, Yosys with `read_slang`, and Python 3 with numpy, matplotlib and pytest. The SKY130 kit is read from `$PDK_ROOT/sky130A`.

| command | what it does |
|---|---|
| `make loop` | the main job: netlists the schematics and runs the whole transistor loop at typical (`signoff sim signoff/pll.toml loop --corner tt`) |
| `make test` | the project's tests: measurement code (pytest) and the RTL self-checking benches (Icarus, after a Verilator lint) |

`make model-ramp` runs the behavioural ramp, `make swap-ladder` the bring-up ladder, and `signoff run signoff/pll.toml` every bench at every corner. The whole run takes about CI_MINUTES minutes on 8 cores, most of it the loop bench at three corners. `.ci/run` does all of this on a clean clone and prints `signoff/pending`, the list of rows and parts not yet met or built.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells: pfd, cp, loopcap, ctrlforce, ffdac, bias, delay_cell, band_cap, d2s, div23, outgate |
| `spice/` | hand-written levels: vco, mmd, pll_core |
| `rtl/` | ramp accumulator, MASH 1-1, reset synchroniser |
| `model/` | real-number models and the behavioural loop |
| `benches/` | signoff command benches (osc, pump, divider, loop) and their measurement library `pllbench` |
| `tests/` | pytest tests of the measurement code, RTL benches in `tests/rtl/` |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and `pending` |
| `doc/` | design review table, failures, controller description, datasheet, plots |
