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

| row | limit | tt | ss_hot | ff_cold | bench | status |
|---|---|---|---|---|---|---|
| band_cover_low | 400 MHz max | 182 | 148 | 268 | osc | met |
| band_cover_high | 800 MHz min | 1231 | 913 | 1747 | osc | met |
| band_overlap | 20 MHz min | 263 | 148 | 439 | osc | met |
| glide_band | 20 MHz min | 92 | 113 | 156 | osc | met |
| ref_spur | -35 dBc max | -66.2 | -61.1 | -57.2 | pump | met |
| ref_spur_mismatch | -35 dBc max | worst of 8 samples: -50.8 |  |  | pump | met |
| power | 9 mW max | 1.85 |  |  | loop | met |
| lock_tt, lock | 100 ps max | 33 | 51 | 163 | loop | lock_tt met; lock open |
| lock_frequency_tt, lock_frequency | 100 ppm max | 34 | 60 | 18 | loop | met |
| hold_count (project) | 0.78 MHz max | 1.12 | 0.51 | 1.47 | loop | open |
| divider_count (project) | 0 | 0 | 0 | 0 | divider | met |
| gate_min_period (project) | 1.19 ns min | 1.280 | 1.278 | 1.288 | divider | met |
| gate_runts (project) | 0 | 0 | 0 | 0 | divider | met |
| divider_toggle (project) | 1.93 GHz min | 3.00 | 3.00 | 3.00 | divider | met |
| pump_ratio_main (project) | 10% max | 2.9 | 1.9 | 2.0 | pump | met |
| pump_ratio_second (project) | 10% max | 3.9 | 2.9 | 3.0 | pump | met |
| jitter | 15 ps max | | | | noise | open: bench not built |
| bandwidth, peaking at N = 8 and 16 | 1.0 to 2.0 MHz, 2 dB max | | | | model | open: fitted model not built |
| ramp_linearity | 0.2% of span max | | | | model | open; behavioural loop 0.056% at tt |
| min_period | 1.19 ns min | | | | model | open; behavioural loop 1.247 ns at tt |
| settling | 100 ppm max | | | | model | open; behavioural loop 0.19 ppm at tt |
| model_agreement | 20% max | | | | loop | open: model side not built |
| logic and flow rows | | | | | logic, flow | open: not built |

The divider's 3.00 GHz is the top of its sweep, so a lower bound. Values are in the limit's unit.

The loop bench starts the whole transistor deck at N = 16 in the glide band from the vctrl that its own open-loop ring runs measure for 800 MHz, with the reference leading the divider by about 2 ns, and runs 2.5 us. Lock and frequency errors are taken over the last 20 reference cycles.

| loop bench figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 0 | 0 | 1 |
| oscillator gain (MHz/V) | -1638 | -1121 | -1677 |
| measured vctrl for 800 MHz (V) | 0.752 | 0.574 | 0.763 |
| initial phase error (ps) | 1857 | 1823 | 1873 |
| lock error, last 20 cycles (ps) | 33 | 51 | 163 |
| frequency error, last 20 cycles (ppm) | 34 | 60 | 18 |
| power from the core supply (mW) | 1.85 | 1.85 | 6.52 |
| CPU seconds, whole bench | 1290 | 1155 | 2009 |
| time points, closed run | 69703 | 64053 | 78674 |
| MOSFETs in the deck | 419 | 419 | 419 |

The ff_cold closed run took 2009 CPU seconds in the CI run with every bench sharing the cores, and 1419 s when run alone; the first is over the 25 minutes at which the specification's two-run form replaces a corner, so that form is planned for ff_cold with the fitted model. The timed ss_hot run is the column above (1155 s).

The behavioural loop (real-number SystemVerilog models around the MASH and ramp RTL, provisional parameters) runs the specification's 600 to 800 MHz ramp in 10 us at typical. The plot is written by `make model-ramp` (`model/plot_ramp.py`).

![600 to 800 MHz ramp, behavioural model](doc/plots/ramp_model.png)

The whole transistor loop at tt from a 2 ns phase step (`benches/plots.py lock` on the loop bench's waveforms) and the oscillator's bands at tt (`benches/plots.py tuning` on the osc bench's figures):

![Lock transient at tt](doc/plots/lock_tt.png)
![Oscillator bands at tt](doc/plots/tuning_tt.png)

## Crossings

The oscillator and pump benches were each run once outside CI at the crossings of the specification's ranges, on the schematic (`signoff sim signoff/pll.toml osc --corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125 --at vdd=1.71`; the pump bench by calling its script with kit headers for the same process, supply and temperature). The divider and loop benches have not been run there yet.

| figure | ss, -40 °C, 1.71 V | ff, 125 °C, 1.71 V |
|---|---|---|
| band coverage (MHz) | 45 to 859 | 335 to 1271 |
| smallest band overlap (MHz) | 226 | 183 |
| glide-band margin (MHz) | 59 (band 0) | 64 (band 1) |
| tail current at the window ends (uA) | 145 and 15.6 | 228 and 79 |
| reference spur (dBc) | -62.1 | -69.0 |
| hold leakage on up and dn (mV) | 0.9 and 0.7 | 1.5 and 1.3 |

These crossing figures predate the last change to the main pump (its source trimmed for zero net charge at tt) for the spur, and the change to the oscillator bench's loads, which moved the typical band figures by under 0.01 MHz.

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

The project needs these tools on PATH: `signoff` (the project's sign-off; only a last line of `SIGNOFF PASS` counts as signed off), ngspice 45, xschem, Icarus Verilog, Verilator, Yosys with `read_slang`, GNU make and Python 3 with its venv module (on Debian, `apt-get install python3-venv`). The SKY130 kit is read from `$PDK_ROOT/sky130A`. Python packages are pinned in `requirements.txt`; the Makefile builds a virtual environment in `build/venv` on first use and runs every Python step with it. The benches call `python3`, so sign-off is run through make, which puts that environment first on PATH.

| command | what it does |
|---|---|
| `make loop` | the main job: netlists the schematics and runs the whole transistor loop at typical (`signoff sim signoff/pll.toml loop --corner tt`) |
| `make test` | the project's tests: measurement code (pytest) and the RTL self-checking benches (Icarus, after a Verilator lint and a Yosys synthesis check) |

Longer jobs are make targets too: `make signoff` runs every bench at every corner (`signoff run signoff/pll.toml`), `make logic-bench` the controller's closed-loop bench, `make model-ramp` the real-number ramp plot and `make swap-ladder` the bring-up ladder (`benches/swap_ladder.py`). `.ci/run` does the set-up, the build, the tests and the whole sign-off on a clean clone, prints `signoff/pending`, the list of rows and parts not yet met or built, and ends with the CPU minutes that the whole run used.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells: pfd, cp, loopcap, ctrlforce, ffdac, bias, delay_cell, band_cap, d2s, div23, mmd_retime, mmd_bypass, mmd_driver, outgate |
| `spice/` | hand-written levels: vco, mmd, pll_core |
| `rtl/` | `pll_ctrl` and its parts: sequencer, band choice, lock detector, register block, feed-forward code, divider edge counter, ramp accumulator, MASH 1-1, reset synchroniser |
| `model/` | real-number block models, the core model with `pll_core`'s ports, the model bench's testbenches (`model/bench/`), the noise budget, behavioural ngspice stand-ins (`model/spice/`) |
| `benches/` | signoff command benches (osc, pump, divider, loop, model, noise), the swap ladder and their measurement library `pllbench` |
| `tests/` | pytest tests of the measurement code, RTL benches and the logic bench in `tests/rtl/`, parameter files in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and `vco.limits.toml`, and `pending` |
| `doc/` | design review table, failures, controller, model, noise and agreement notes, plots |
