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
 logic (SystemVerilog, 50 MHz): pll_ctrl with sequencer, band search, FF calibration, lock detect, APB registers, ramp accumulator, MASH 1-1
```

## Results

Every transistor figure below simulates the drawn vco as extracted (capacitance only, signoff's extraction with each transistor's fingers folded) with the schematics of the other blocks, with the kit's models, junction areas and the other blocks' estimated wire loads; the model's figures come from the real-number model fitted to those benches. The corner columns come from one run of `.ci/run` on a clean clone of commit 2cdf9d7 (`signoff run` on `signoff/vco.toml` and `signoff/pll.toml`); later commits change only the documents, the plots and `signoff/pending`. A row marked open stands in `signoff/pending` with its reason. That run ended SIGNOFF PASS for the vco and SIGNOFF OPEN for the loop: 49 of 55 specification items passed, every miss on its pending row (the static offset under mismatch and the five flow rows), and the four planted faults were caught (three in `signoff/pll.toml`, the layout one in `signoff/vco.toml`). It used 198.7 CPU minutes on 8 cores, with a new user's `make test` and `make loop` on another clone beside it.

| row | limit | tt | ss_hot | ff_cold | bench, view | status |
|---|---|---|---|---|---|---|
| band_cover_low | 400 MHz max | 204 | 160 | 304 | osc, extracted vco | met |
| band_cover_high | 800 MHz min | 1173 | 903 | 1607 | osc, extracted vco | met |
| band_overlap | 20 MHz min | 132 | 65 | 219 | osc, extracted vco | met |
| glide_band | 20 MHz min | 84 (band 0) | 103 (band 0) | 154 (band 2) | osc, extracted vco | met |
| jitter | 15 ps max | 10.1 | 9.9 | 7.1 | noise, estimate on the extracted vco | met |
| jitter_stretch | 10 ps max, stretch | 10.1 | 9.9 | 7.1 | noise, estimate on the extracted vco | missed at tt by 0.1 ps (a stretch row, which gates nothing) |
| ref_spur | -35 dBc max | -46.2 | -51.0 | -44.6 | pump, extracted vco | met |
| ref_spur_mismatch | -35 dBc max | worst of 8 samples: -43.5 |  |  | pump, extracted vco | met |
| power | 9 mW max | 4.87 | 5.10 | 9.02 | loop, extracted vco (judged at tt) | met |
| power_stretch | 6 mW max, stretch | 4.87 |  |  | loop, extracted vco | met |
| bandwidth_n8 | 1.0 to 2.0 MHz | 1.49 | 1.57 | 1.38 | model fitted on the extracted vco | met |
| bandwidth_n16 | 1.0 to 2.0 MHz | 1.77 | 1.48 | 1.91 | model | met |
| peaking_n8 | 2 dB max | 0.98 | 0.60 | 1.99 | model | met |
| peaking_n16 | 2 dB max | 0.84 | 0.84 | 0.97 | model | met |
| ramp_linearity | 0.2% of span max | 0.079 | 0.104 | 0.083 | model | met |
| min_period | 1.19 ns min | 1.230 | 1.236 | 1.204 | model | met |
| settling | 100 ppm max | 26.8 | 46.6 | 9.6 | model | met |
| lock_tt, lock | 100 ps max | 4.6 | 5.2 | 11.1 | loop, extracted vco (ff_cold: behavioural stand-in settling run) | met |
| lock_frequency_tt, lock_frequency | 100 ppm max | 6.5 | 6.7 | 18.8 | loop, extracted vco (ff_cold: behavioural stand-in settling run) | met |
| model_agreement | 20% max | 12.9 | 18.7 | 4.0 | loop, block-fitted model against the transistor deck | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic, RTL | met |
| flow rows | | | | | flow | open: not built |

Project rows, each a check of a block that the specification's rows rely on:

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| hold_count | 0.78 MHz max | 0.003 | 0.052 | 0.057 | loop |
| check_count, check_sign | 0 | 0, 0 | 0, 0 | 0, 0 | loop |
| plate_drift | 0.39 MHz max | 0.023 | 0.081 | 0.034 | osc |
| band_every_n | 20 MHz min | 94.5 | 88.5 | 96.1 | osc |
| band_every_n_hot_high (ff, low R and C, 125 °C, 1.89 V) | 20 MHz min | | | 34.2 | osc |
| bias_startup, force_preset | 0 | 0, 0 | 0, 0 | 0, 0 | osc |
| pump_ratio_main | 10% max | 1.11 | 5.54 | 0.98 | pump |
| pump_ratio_second | 10% max | 1.25 | 1.62 | 1.05 | pump |
| pump_static_offset | 50 ps max | 0.1 | 0.7 | 10.5 | pump |
| pump_static_offset_vos | 50 ps max | 7.7 | 12.8 | 15.0 | pump |
| pump_buffer_offset | 10 mV max (3 sigma about the mean, 8 samples at tt) | 4.2 (mean plus 3 sigma; mean less 3 sigma -1.5) |  |  | pump |
| pump_static_offset_mismatch | -50 to 50 ps (3 sigma about the mean, 8 samples at tt) | -66.9 and +80.2 |  |  | pump, open after five attempts |
| ffdac_source, ffdac_sink | 10 kV/s min | 39.9, 41.3 | 27.2, 27.6 | 63.5, 67.7 | pump |
| divider_count, divider_float_count | 0 | 0, 0 | 0, 0 | 0, 0 | divider |
| divider_float | 0.34 V max | 0.245 | 0.239 | 0.304 | divider |
| gate_min_period | 1.19 ns min | 1.266 | 1.265 | 1.266 | divider |
| divider_toggle | 2.44 GHz min | 3.00 | 3.00 | 3.00 | divider |

`peaking_n8` at ff_cold, where N = 8 runs near band 3's slow end, is 1.99 dB, a margin within the scatter of the model bench's vbp-share fit in band 3 (doc/bands.md, On the drawn ring). The divider's 3.00 GHz is the top of its sweep, so a lower bound; its sweep runs from the top down and stops at the first point that passes. The hold, wide and gate rows not listed are met at every corner. Values are in the limit's unit. The pump and divider benches find their glide band, their control voltages and the ring's lowest frequency with their own open-ring runs at the corner they run, so they follow the ring wherever it goes (design review B21). The static offset under mismatch is open: the detector's reset overlap was halved and the main pump given a reference of its own, away from the second pump's large mirrors, which took the nominal offset at tt from +24 to +0.5 ps, but the detector's and the main mirrors' own mismatch leaves three sigma near 70 ps (doc/failures.md, sections Static offset under mismatch and Static offset at the hot, low-supply crossing).

The drawn ring runs at 0.59 of its bare schematic in band 0 (section Drawn ring), so the switching pair and its copies in the bias generator went from 0.45 to 0.35 um and C1 from 1.75 to 2.2 units. The glide band is band 0 at tt and ss_hot and band 2 at ff_cold, and the jitter estimate at every corner came under the 10 ps stretch row or to within a few tenths of it, because the ring now meets 800 MHz at a higher current than the schematic did. The loop takes 4.87 mW at tt against 5.81 mW on the schematic. The bandwidth and peaking rows hold without refitting the loop filter: the loop bench measures the oscillator gain at its own corner (table below), and the model bench fits the model to it.

The loop bench runs the model bench's block fit at its corner (the ring loaded by d2s, the divider, the output gate and its buffer), picks the band as the sequencer does, starts the whole transistor deck at N = 16 from the vctrl that its own open-loop ring runs measure for 800 MHz, with the reference leading the divider by about 2 ns, and runs 2.5 us. Lock and frequency errors are taken over the last 20 reference cycles. The block-fitted model then runs from its own lock with the same step, and `loop.agreement_pct` compares the two phase responses (doc/agreement.md). The bench takes its form from the Newton iterations of its own held start (the whole closed deck for 45 ns at the closed run's step), projected to the 2.5 us closed run: past 640,000, which is 25 CPU minutes at the 2.19 ms an iteration of a tt closed run on this machine, it takes the two-run form (doc/agreement.md, Choice of form). In the two-run form a behavioural ring and divider fitted on the transistor deck's held start settle the loop for 2.5 us, and two runs of ten reference cycles on transistors, started in lock with the phase error 250 ps either side, show the count and the sign of the correction; the model is compared with half the difference of those two runs, which removes the drift that both share from the stand-in's start.

| loop bench figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band (margin beyond 600 and 800 MHz, MHz) | 0 (84) | 0 (103) | 2 (154) |
| oscillator gain (MHz/V) | -1486 | -1000 | -1060 |
| measured vctrl for 800 MHz (V) | 0.745 | 0.544 | 0.671 |
| initial phase error (ps) | 1839 | 1816 | 1852 |
| form | whole | whole | two-run |
| projected closed-run iterations | 353,500 | 314,278 | 702,333 |
| CPU seconds: closed run (whole form), or settling and check runs (two-run form) | 992 | 886 | 241, 507 |
| time points, closed run or settling and check runs | 69390 | 64123 | 78112, 21006 |

In the CI run above ff_cold took the two-run form again, and tt and ss_hot the whole form. The deck held 649 MOSFETs counting each m (core 599) when counted on e0e24fb, and ffdac's enable device M37 adds one; the extracted vco gives 265 fingers in 103 instances. The bench's own `mosfets_deck` figure still reads the vco's schematic level and prints 502 (pending `deck_size`).

The jitter is an estimate: the ring's impulse sensitivity from charge kicks and `.noise` of each block at the cycle's bias points, shaped by the loop at the 800 MHz point (doc/noise.md). The model's figures come from block fits made by the model bench at the same corner (doc/model.md), with `pll_ctrl` in the loop for the ramps, the minimum period and settling. The glide band's feed-forward gain is calibrated by ffdac pushes with the detector held, and the code is dithered to its exact value (doc/pll_ctrl.md).

![Phase noise by source at tt, estimate](doc/plots/phase_noise_tt.png)

The real-number loop around the ramp RTL alone (no controller, the tt parameter file in tests/cases, the model bench's fit on the extracted vco) runs the specification's 600 to 800 MHz ramp in 10 us; the plot is written by `make model-ramp`.

![600 to 800 MHz ramp, real-number model](doc/plots/ramp_model.png)

The whole transistor loop at tt from a 2 ns phase step, with the block-fitted model from its own lock with the same step (loop bench, drawn by `benches/plots.py lock --model`), and the oscillator's bands at tt from the osc bench (`benches/plots.py tuning`), both from the tt runs of the CI run above:

![Lock transient at tt](doc/plots/lock_tt.png)
![Oscillator bands at tt](doc/plots/tuning_tt.png)

## Drawn ring

The `vco` (bias generator, band decoder, four stages and their band capacitors) is drawn in Magic by `layout/vco.tcl` with the kit's device generators; `make layout` writes `build/layout/vco.gds` (GDS and extraction output are not committed). The four stages stand in two rows of two, so that every hop is short, with p and n of each hop drawn alike; each stage holds its pair and its loads as shared-diffusion devices in the middle of the ring, its long tail on the outer side of its row and one MIM plate a band weight in the columns beside it, with the band switch and plate tie at the plate's corner. The bias generator and the band decoder sit to the left.

![Drawn vco](doc/plots/vco_layout.png)

| figure | value | run |
|---|---|---|
| drawn area (`vco.area_um2`) | 9,559.8 um2 (133.3 x 71.7 um) | `signoff run signoff/vco.toml`, CI run on e0e24fb |
| DRC (Magic full rules, kit KLayout deck), LVS | no error, match | same |
| extracted ring nodes | 17.3 to 23.6 fF a node (the sum of the extraction's capacitors on each) | Magic, capacitance only |
| band 0 at the window's fast end, ss_hot: bare schematic, extracted | 1523.5, 906.3 MHz (0.59) | `signoff sim signoff/vco.toml ring --corner ss_hot --schematic`, and `signoff run signoff/vco.toml` |
| band 3 at the window's fast end, ss_hot: bare schematic, extracted | 359.7, 310.2 MHz (0.86) | same |

`signoff/vco.toml` is of kind analog: its one row, `glide_band`, runs the ring bench (`benches/ring.py`: the extracted vco loaded by d2s, vctrl held by a source at the window's ends, 13 and 26 of the ctrlforce ladder's 50 units) at every corner, and its planted fault (`tests/faults/band_switch_gate_open.patch`, a band switch finger with its gate strap left out) must fail LVS. `signoff/pll.toml` takes the same extraction with each transistor's fingers folded into one instance with m (`make extract`, `layout/merge_fingers.py`), which halves the time of a ring run and gave the same frequency to five digits at ss_hot; the leaf cells of the vco stay listed only for the benches that study one stage or the bias generator alone.

The first drawing ran at 0.535 of its bare schematic in band 0 at tt, with 20 to 29 fF of wiring on each ring node against the 5 fF estimated, and reached only 724 MHz at ss_hot (design review B7). The wiring was compacted, each band weight drawn as one plate, the switching pair and its copies in the bias generator shortened from 0.45 to 0.35 um, and the pair and loads drawn as shared-diffusion devices; C1 grew to 2.28 x 5 um so that band 1 keeps the glide at ff, 125 °C, 1.71 V, and C3 to 2.6 x 9 um so that band 3 holds N = 8 at ff, 125 °C, 1.89 V (doc/failures.md, sections Layout of the ring and Extracted ring in the loop; doc/bands.md).

## Crossings

On the extracted vco of this version, outside CI: the ring bench at ss, -40 °C, 1.71 V gives a glide margin of 56.2 MHz in band 0 (band 0 reaches 856.2 MHz at the window's fast end; `signoff sim signoff/vco.toml ring --corner ss_hot --at temp=-40`), and at ff, 125 °C, 1.71 V 44.5 MHz in band 1 (555.5 to 937.7 MHz; `--corner ff_cold --at temp=125 --at vdd=1.71`). The osc bench ran at the crossings, the sf and fs skews and at tt, ss and ff with 125 °C and 1.89 V (doc/bands.md, Results): every osc row, `band_every_n` among them, is met wherever the ring gives figures, with the smallest overlap 65 MHz, the smallest glide margin 42.8 MHz, and N = 8 at ff, 125 °C, 1.89 V 34.2 MHz inside band 3. The model bench at ff, 125 °C, 1.89 V (`python3 benches/model.py --generate ff_cold --at temp=125 --at vdd=1.89`) meets every model row there, `peaking_n16` with 1.93 dB, and the logic bench's corner run on that fit has no failure. The divider bench at ff with low R and C and 125 °C meets every divider row at 1.71 and at 1.89 V (`signoff sim signoff/pll.toml divider --corner ff_cold --at temp=125 --at vdd=V`; `divider_float` 0.239 and 0.279 V at the ring's lowest frequency). At the fs skew's slow end band 1 still stops at the window's low tap (pending `crossing_band_stall_fs`). The pump, divider and loop benches were not run again at the crossings on the extracted vco; the table below is from the schematic. None of the crossings was run again after ffdac's steering was mended and its sink path given an enable device (doc/failures.md, Detector, pumps and capacitors).

The oscillator, pump, divider and loop benches were run once outside CI at the crossings of the specification's ranges, on the schematic. The oscillator, pump and divider rows are from the cells of this version (commit 07199f1, the CI run above); the loop rows are from the cells of 2b7fe0d, which differ only in C3 of `band_cap` (3 against 3.5 units), a capacitance switched in band 3 alone, while the loop runs in band 0 at ss, -40 °C and band 2 at ff, 125 °C. They were not run again on the final cells. Every crossing run used the bench's own command (`python3 benches/BENCH.py`) with a header written by `benches/crossing_header.py` from a tt run's header and `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`, the corner variables and `SPICE_USERINIT_DIR` set as `signoff sim` sets them, because `signoff sim --at` cannot choose the kit's resistor and capacitor corner. The temperature crossings are ss transistors with high R and C at 1.71 V and -40 °C, and ff transistors with low R and C at 1.71 V and 125 °C; the passives crossings are ss with low R and C at 1.71 V and 125 °C, and ff with high R and C at 1.89 V and -40 °C. The sf column (1.8 V, 27 °C, nominal R and C) is a corner that no table names. Each bench found its band, control voltages and the ring's lowest frequency at the point itself, and the loop bench chose its own form there.

| figure | ss, -40 °C, 1.71 V | ff, 125 °C, 1.71 V | ss, low R and C | ff, high R and C | sf, 27 °C, 1.8 V |
|---|---|---|---|---|---|
| band coverage (MHz) | 80 to 1143 | 373 to 1544 | 232 to 1162 | 280 to 2119 | 144 to 1267 |
| smallest band overlap (MHz) | 204 | 77 | 125 | 183 | 195 |
| glide-band margin (MHz) | 343.0 (band 0) | 62.1 (band 2) | 54.7 (band 1) | 147.6 (band 2) | 179.4 (band 0) |
| plate drift (MHz), bias start-up failures, late presets | 0.114, 0, 0 | 0.162, 0, 0 | 0.035, 0, 0 | 0.075, 0, 0 | 0.051, 0, 0 |
| ctrlforce: time for vctrl to reach the low, mid and high taps (us) | 1.61, 2.27, 2.51 | 1.14, 1.34, 1.26 | 1.29, 1.57, 1.46 | 1.41, 1.73, 1.70 | 1.31, 1.66, 1.64 |
| reference spur (dBc) | -40.1 | -55.3 | -47.0 | -43.6 | -50.6 |
| static offset, nominal and with 15 mV on the buffer (ps) | 6.8, 22.0 | 1.0, 7.2 | 1.4, 13.5 | 9.8, 14.2 | 12.1, 21.7 |
| pump ratio deviations, main and second (%) | 0.38, 3.05 | 6.38, 2.97 | 1.42, 1.98 | 2.24, 1.21 | 1.43, 2.86 |
| pump buffer offset at mid window (mV) | 0.50 | 1.46 | 1.37 | 1.02 | 1.76 |
| calibration glide band, reading error at 800 and 600 MHz (counts) | 0, -0.010, -0.006 | 2, -0.174, 0.010 | 1, -0.147, 0.022 | 2, -0.006, -0.004 | 0, -0.014, -0.008 |
| divider count errors, float count errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| set3_n departure while floating (V), float clock (MHz) | 0.250, 56 | 0.245, 261 | 0.219, 163 | 0.305, 196 | 0.269, 101 |
| shortest clk_out period at the gate (ns), runts, gate failures | 1.266, 0, 0 | 1.264, 0, 0 | 1.264, 0, 0 | 1.267, 0, 0 | 1.268, 0, 0 |
| divider toggle reached (GHz) | 2.5 | 3.0 | 3.0 | 3.0 | 3.0 |
| loop (cells of 2b7fe0d): form, band, lock error (ps), frequency error (ppm) | whole, 0, 1.8, 1.3 | whole, 2, 15.5, 11.5 |  |  |  |
| loop (cells of 2b7fe0d): power (mW), model agreement (%) | 3.70, 5.9 | 7.25, 6.3 |  |  |  |
| loop (cells of 2b7fe0d): forced count error (MHz), count and sign errors in the closed run | 0.030, 0, 0 | 0.014, 0, 0 |  |  |  |
| loop (cells of 2b7fe0d): projected iterations of the closed run, closed run CPU (s) | 360278, 1383 | 337778, 1299 |  |  |  |

Every osc row is met at the four crossings, and every pump, divider and loop figure is inside its row's limit. At ff, 125 °C, 1.71 V the glide band is band 2 with 62.1 MHz of margin, and the pump bench's own glide search finds the same band there. The lowest band starts at 372.8 MHz there, so N = 8 keeps the band choice's 25-count guard. The static offset there is 1.0 ps, and 7.2 ps with 15 mV on the buffer, since the main pump has a reference of its own. The divider's float run there, at 261 MHz and ratio 31, counts right with the high-threshold clock PMOS in `div23` (doc/failures.md). At ss, -40 °C the divider reached 2.5 GHz, the highest sweep point that passed, where the ring's highest is 1143 MHz. The bench CPU seconds of these runs, on a machine with 6 to 17 other processes, were 344 to 567 (osc), 88 to 112 (pump) and 432 to 802 (divider), and the loop bench took 1769 s at ss, -40 °C and 1641 s at ff, 125 °C.

The osc bench also ran at the kit's sf and fs corners at both ends (slow end: 1.71 V, 125 °C, high R and C; fast end: 1.89 V, -40 °C, low R and C); doc/bands.md gives those figures. At fs, slow end the ring latches in band 1 at the window's low tap, so the bench gives no figures there (pending `crossing_band_stall_fs`, three attempts in doc/failures.md).

## Bring-up

The loop was closed first in the real-number model around the MASH and ramp RTL, then built block by block in transistors, each block on its own bench (osc, pump, divider). `make swap-ladder` runs the ngspice form of that bring-up at tt: behavioural stand-ins in `model/spice/` with the transistor blocks' ports, swapped for transistors one at a time, 1.5 us from a 2 ns step. Its one recorded run, on the first loop's cells before the main pump was trimmed, is below; it locks with behavioural and transistor detectors, and misses from the transistor pump on, because the stand-in pump carries 10.8 uA where the transistor pump gave 4.95 uA at 800 MHz, and because 1.5 us is short of settling. It has not been run on the resized cells.

| step | behavioural blocks | lock error (ps) | frequency error (ppm) | CPU (s) |
|---|---|---|---|---|
| 0 | pfd cp mmd outgate d2s vco | -46 | 0.5 | 184 |
| 1 | cp mmd outgate d2s vco | -34 | -97 | 212 |
| 2 | mmd outgate d2s vco | -220 | -154 | 256 |
| 3 | d2s vco | -222 | -69 | 505 |
| 4 | vco | -221 | -76 | 553 |
| 5 | none | -124 | 10 | 728 |

## Getting started

The project needs these tools on PATH: `signoff` (the project's sign-off; only a last line of `SIGNOFF PASS` counts as signed off), ngspice 45, xschem, Magic with the kit's device generators, Netgen, KLayout, Icarus Verilog, Verilator, Yosys with `read_slang`, GNU make and Python 3 with its venv module (on Debian, `apt-get install python3-venv`). The SKY130 kit is read from `$PDK_ROOT/sky130A`. Python packages are pinned in `requirements.txt`; the Makefile builds a virtual environment in `build/venv` on first use and runs every Python step with it. The benches call `python3`, so sign-off is run through make, which puts that environment first on PATH.

| command | what it does |
|---|---|
| `make loop` | the main job: netlists the schematics, draws and extracts the vco, and runs the whole transistor loop at typical on the extracted vco (`signoff sim signoff/pll.toml loop --corner tt`) |
| `make test` | the project's tests: measurement code (pytest) and the RTL self-checking benches (Icarus, after a Verilator lint and a Yosys synthesis check) |

Longer jobs are make targets too: `make signoff` runs every check and bench at every corner on both configurations (`signoff run signoff/vco.toml`, then `signoff run signoff/pll.toml`), `make layout` draws the vco, `make extract` extracts it through signoff and folds its fingers, `make layout-plot` draws `doc/plots/vco_layout.png`, `make logic-bench` the controller's closed-loop bench, `make model-ramp` the real-number ramp plot and `make swap-ladder` the bring-up ladder (`benches/swap_ladder.py`). `.ci/run` does the set-up, the build, the tests and the whole sign-off on a clean clone, prints `signoff/pending`, the list of rows and parts not yet met or built, and ends with the CPU minutes that the whole run used.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells: pfd, cp, loopcap, ctrlforce, ffdac, bias, delay_cell, band_cap, band_decode, d2s, div23, mmd_retime, mmd_bypass, mmd_driver, outgate |
| `spice/` | hand-written levels: vco, mmd, pll_core |
| `layout/` | `vco.tcl`, the vco drawn in Magic; `merge_fingers.py`, which folds the extraction's fingers for the benches; `plot_layout.py`, the layout picture |
| `rtl/` | `pll_ctrl` and its parts: sequencer, band choice, lock detector, register block, feed-forward code, divider edge counter, ramp accumulator, MASH 1-1, reset synchroniser |
| `model/` | real-number block models, the core model with `pll_core`'s ports, the model bench's testbenches (`model/bench/`), the noise budget, behavioural ngspice stand-ins (`model/spice/`) |
| `benches/` | signoff command benches (osc, pump, divider, loop, model, noise, and ring for the drawn vco), the swap ladder and their measurement library `pllbench` |
| `tests/` | pytest tests of the measurement code, RTL benches and the logic bench in `tests/rtl/`, parameter files in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `pll.toml`, `vco.toml`, the locked `pll.limits.toml` and `vco.limits.toml`, and `pending` |
| `doc/` | design review table, failures, controller, model, noise and agreement notes, plots |
