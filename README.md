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

RESULTS_TABLE

The behavioural loop (real-number SystemVerilog models around the MASH and ramp RTL, provisional parameters) runs the specification's 600 to 800 MHz ramp in 10 us at typical. The plot is written by `make model-ramp` (`model/plot_ramp.py`).

![600 to 800 MHz ramp, behavioural model](doc/plots/ramp_model.png)

PLOTS

## Getting started

The project needs these tools on PATH: `signoff` (the project's sign-off; only a last line of `SIGNOFF PASS` counts as signed off), ngspice 45, xschem, Icarus Verilog, Verilator, Yosys with `read_slang`, and Python 3 with numpy, matplotlib and pytest. The SKY130 kit is read from `$PDK_ROOT/sky130A`.

| command | what it does |
|---|---|
| `make loop` | the main job: netlists the schematics and runs the whole transistor loop at typical (`signoff sim signoff/pll.toml loop --corner tt`) |
| `make test` | the project's tests: measurement code (pytest) and the RTL self-checking benches (Icarus, after a Verilator lint) |

`make model-ramp` runs the behavioural ramp, and `signoff run signoff/pll.toml` runs every bench at every corner. `.ci/run` does all of this on a clean clone and prints `signoff/pending`, the list of rows and parts not yet met or built.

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
