# pll_ctrl

`pll_ctrl` is the PLL's controller. It runs on the 50 MHz reference with an asynchronous reset released synchronously on the second reference edge. The divider output clocks only a 14-bit Gray counter, which a two-flop synchroniser brings into the reference domain, so every count the logic uses is a difference of two synchronised samples. The ratio word leaves on the falling reference edge, and `wide` is sampled on the falling edge as well, half a period after the detector's pulse ends.

| file | block |
|---|---|
| `rtl/pll_ctrl.sv` | top level, ramp bookkeeping |
| `rtl/ctrl_sequencer.sv` | start-up sequencer, band search, band table, feed-forward calibration, gated relock |
| `rtl/band_select.sv` | band choice from the table |
| `rtl/lock_detect.sv` | lock and loss of lock |
| `rtl/ctrl_regs.sv` | APB registers, profile copy and write checks |
| `rtl/ff_code.sv` | feed-forward code for `ffdac` |
| `rtl/edge_counter.sv` | Gray counter and synchroniser |
| `rtl/ramp_accum.sv`, `rtl/mash11.sv`, `rtl/reset_sync.sv` | ramp accumulator, MASH 1-1, reset synchroniser |

## Ports

| port | direction | to or from | meaning |
|---|---|---|---|
| `clk` | in | reference | 50 MHz |
| `rst_n_async` | in | system | asynchronous reset, active low |
| `psel`, `penable`, `pwrite`, `paddr[7:0]`, `pwdata[31:0]` | in | APB | register access on `clk` |
| `prdata[31:0]`, `pready`, `pslverr` | out | APB | `pready` is always high, `prdata` is zero outside a read |
| `div`, `wide` | in | `pll_core` | divider output, detector's wide flag |
| `ratio[4:0]` | out | `ratio4..ratio0` | divider ratio, launched on the falling edge |
| `band[1:0]` | out | `b1 b0` | band 0 is fastest, reset selects band 3 |
| `hold` | out | `hold` | high with `ctrlforce`, and on its own during the calibration's pushes and counts |
| `ctrlforce`, `ctrlforce_sel[1:0]` | out | `force`, `sel1 sel0` | ladder tap 00 low, 01 mid, 10 high |
| `ffcode[5:0]`, `ffsign`, `ffen` | out | `ffcode5..0`, `ffsign`, `ffen` | `ffsign` high sources into vctrl, for a falling ramp |
| `out_en` | out | `out_en` | output gate |
| `core_rst_n` | out | `rst_n` | the synchronised reset, which closes the output gate at once |

## Sequencer

After reset the outputs sit in a safe state: output gated, detector held, vctrl preset to mid window, band 3, N = 16. Setting `enable` in CTRL starts the sequence below. Timings are in reference cycles.

| step | what is driven | time |
|---|---|---|
| bias | hold and force to mid, output gated | 128 |
| preset | same | 32 |
| band search | 8 counts, band 3 to band 0, low tap then high tap, N = 16 | 8 × (32 settle + 1024 count) |
| calibration | glide band, two pushes of ffdac with the detector held, see below | about 3250 |
| select | band from the table and TARGET, or `cal_fail` | 1 |
| apply | chosen band, force to mid, ratio to TARGET | 32 |
| wait lock | force and hold released, lock detector running | up to 4096 |
| locked | `out_en` high | |

Band search takes 8448 cycles (169 us), the calibration about 3250 (65 us), and a whole start-up about 12000 cycles before the lock wait. If lock does not come within 4096 cycles the sequencer gates, presets and searches again. When no band holds TARGET it raises `cal_fail` and stays with the output gated, the detector held and vctrl at mid window. A TARGET write or clearing `enable` leaves that state. A failed calibration also ends in `cal_fail`, but only clearing `enable` leaves it, so that no ramp runs on a gain that was not measured.

Every exit from a closed loop passes through a gate step. `out_en` falls first, and band, ratio and force move no earlier than two reference cycles later (three in practice, because the step after the gate makes the change). This holds for loss of lock, a TARGET write and clearing `enable`. A reset acts on every output at once, and the output gate in `pll_core` closes on `rst_n` without waiting for the divider.

## Band search and band choice

Each count is the number of divider edges in 1024 reference cycles at N = 16, so one count is 0.78125 MHz of ring frequency and N is exactly 64 counts. The fast entry of a band is counted at the low tap and the slow entry at the high tap. Counts are clipped at 4095.

The band for a settled N is chosen from the table with a guard of 25 counts, which is 20 MHz rounded down to whole counts:

- For N = 12 to 16 the band that holds 600 to 800 MHz with the guard at both ends and the largest margin is chosen (the glide band).
- Otherwise, or when no band holds the whole glide, the band that holds N with the guard and whose centre lies nearest N is chosen.
- Ties keep the slower band.

## Feed-forward calibration

The span scale described under Ramps corrects the ring's gain only. The ramp's charge also follows C1, the ffdac unit and the main pump, which move with the corner, so after every band search the controller measures the product that the feed-forward code needs in the glide band (the band that `band_select` chooses for N = 16). The loop is locked at one end of the glide, the detector is held, and ffdac is enabled at code 32 for 128 reference cycles. vctrl then floats on C1 and moves by the DAC's charge, and the edge counter reads the frequency where it stopped. The frequency change over the charge is |Kvco| × ffdac unit / C1, the inverse of what the code must supply.

| step | what is driven | time |
|---|---|---|
| apply | glide band, force to mid, ratio 16 (first point) or 12 (second point) | 32 |
| lock | force and hold released, lock detector running | up to 4096 |
| dwell | loop closed and locked | 256 |
| push | hold high, `ffen` high at code 32, `ffsign` high (first point) or low (second point) | 128 |
| settle | hold high, ffdac off, ratio 16 | 32 |
| count | hold high, divider edges counted as in the band search | 1024 |

The first point locks at 800 MHz and sources into vctrl, so the ring slows towards 600 MHz. The second locks at 600 MHz and sinks, so the ring speeds up towards 800 MHz. Both counts are taken at N = 16, where a locked loop would count 1024 at 800 MHz and 768 at 600 MHz, so the reading is

    reading = (1024 − count_high) + (count_low − 768)

in counts of 0.78125 MHz. The two pushes together cover the glide from both ends, so the reading follows the mean of the need over the glide. One push from either end would weigh the part of the glide nearest its start, where Kvco and the tail current differ from their means.

The calibration ends in `cal_fail` when the lock does not come within 4096 cycles, when either count lies outside the band's table (vctrl has left the window) or on the wrong side of its start, or when the reading lies outside 128 to 768 counts. At the lower bound the spec's ramp needs 39 codes at N = 12, and a ramp at the rate limit already saturates the code below a reading of 157. At the upper bound one code is about a quarter of the spec's ramp at N = 16. A band table in which no band holds the whole glide skips the calibration, and every band keeps its span scale.

The readings from `make -s logic-bench` (model) are below, with the glide band's gain from the reading, from the span scale and the gain that meets the model's mean need over the glide at the spec's rate. The parameter files are the model bench's fits on the extracted vco (`python3 benches/model.py --generate tt ss_hot ff_cold`, and `--generate ff_cold --at temp=125 --at vdd=1.89`), with the DAC unit's sign as fitted.

| parameters | glide band | reading | model's reading | gain from the reading | from the span | need |
|---|---|---|---|---|---|---|
| `model_tt` | 0 | 288 | 287.8 | 692.4 | 1040.4 | 695.6 |
| `model_ss_hot` | 0 | 194 | 193.9 | 1028.1 | 1472.7 | 1047.8 |
| `model_ff_cold` | 2 | 451 | 450.1 | 442.1 | 481.9 | 447.4 |
| `model_ff_cold_temp_125.0_vdd_1.89` | 2 | 287 | 287.4 | 695.0 | 711.5 | 695.1 |

The transistor loop can take the same steps. `hold` and `force` are separate inputs of `pll_core`, the detector's hold keeps both pumps off (the pump bench's `hold_up` and `hold_dn` rows), and ffdac is mirrored from the bias, so it sources or sinks into vctrl whatever the loop does.

The pump bench holds the push's direction on transistors in the rows `ffdac_source` and `ffdac_sink`. The detector is held, vctrl is released from ctrlforce's mid tap on the circuits that `pll_core` has on it, and ffdac runs at code 32 with each sign. vctrl must rise by 10 kV/s or more with `ffsign` high and fall as fast with it low.

| run (pump bench, schematic) | vctrl with `ffsign` high (kV/s) | with `ffsign` low (kV/s) |
|---|---|---|
| tt | +39.9 | -41.3 |
| ss_hot | +27.2 | -27.6 |
| ff_cold | +63.5 | -67.7 |

### Hold on the transistor circuits

Two transistor effects are outside the model. While vctrl floats, the open `ctrlforce` switch, the held pumps and the idle ffdac leak onto it, and at its edges hold can move charge onto vctrl through the detector and the pumps. The pump bench measures both at the glide band's 800 and 600 MHz lock points, on the circuits that the loop has around vctrl: the held detector, both pumps, `loopcap` with the kit's C1 and C2 at the corner, the bias cell loaded by the four stages held still, `ctrlforce` open and ffdac off at code 32 with the push's sign.

- The drift is the current into vctrl, held at the lock point by a source with hold high, over the capacitance on vctrl from an AC run of the same source at 50 kHz.
- The steps come from one transient in which ref and div run in phase through kit clock buffers. Hold, driven through a kit buffer too, rises 0.4 ns after a reference edge, inside the detector's lock pulse, and falls two cycles later. A step is the change of vctrl over its edge's cycle less the change over the cycle before.

Hold rises with the push and stays high through the count, because `ctrlforce` takes it over when the count ends. It falls only when the loop is released to lock again, so only the rising step enters the reading. At the middle of the count vctrl stands off the point that the push alone would leave by the rising step plus the drift over the 672 cycles (13.44 us) since the push began. With the ring's signed gain K at each point the reading is off by

    error = (K600 × shift600 − K800 × shift800) / 0.78125 MHz

counts. The pump bench finds the glide band and both lock points at the corner it runs. It times the open ring with d2s and the estimated inputs of the divider and the output gate, vctrl held by a source, at the window taps band by band, and picks the band as the sequencer does. A parabola through the band's low, mid and high taps places each lock point, and two runs 20 mV apart either side of it give vctrl and K there. The search takes 9 to 11 ring runs in one ngspice session and 10 to 20 CPU s, and its vctrl for 800 MHz lies within 1 mV of the loop bench's own search at tt, ss_hot and ff_cold.

| run (pump bench, schematic) | glide band (margin, MHz) | C on vctrl (pF) | drift at 800, 600 MHz (uV/us) | rising step at 800, 600 MHz (uV) | reading error (counts) |
|---|---|---|---|---|---|
| tt | 1 (42) | 80.6 | -0.10, 0.14 | -0.01, 0.04 | -0.004 |
| ss_hot | 0 (52) | 90.4 | -6.6, -1.1 | -0.01, 0.04 | -0.14 |
| ff_cold | 2 (99) | 71.4 | -0.17, 0.25 | -0.44, -0.06 | -0.011 |
| ss, -40 °C, 1.71 V | 0 (340) | 90.4 | -0.09, 0.17 | -0.01, 0.00 | -0.010 |
| ff, 125 °C, 1.71 V | 2 (40) | 71.4 | -10.5, -0.79 | -0.14, 0.31 | -0.11 |
| ss, low R and C, 1.71 V, 125 °C | 0 (51) | 71.4 | -8.3, -1.4 | -0.01, 0.06 | -0.18 |
| ff, high R and C, 1.89 V, -40 °C | 1 (125) | 90.4 | -0.13, 0.20 | -0.30, 0.00 | -0.008 |

The first three rows come from `signoff sim signoff/pll.toml pump --corner C`, the temperature crossings from the same with `--corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125 --at vdd=1.71`, and the passives crossings from the bench's command run on headers written by `benches/crossing_header.py`, all on the detector with the 0.29 ns reset overlap. The glide band's margin can read up to 12 MHz below the osc bench's (ff, 125 °C, 1.71 V), because the ring here carries estimated loads and its vctrl is held by a source.

Every error is under 0.2 counts against a reading of about 307, so neither effect needs a correction. The rising steps stay under 0.5 uV, because hold ends the lock pulse when the detector's own reset would. The largest errors, at the hot corners, come from the idle ffdac, which leaks out of vctrl at the 800 MHz point (0.73 nA at ff, 125 °C, 1.71 V in an earlier run; ctrlforce about 0.07 nA, the pumps almost nothing). The drift is taken at the lock point over all 672 cycles, although ffdac drives for the first 128 of them. The charge of ffdac's own enable edges is not measured, and the calibration sequence itself has not run on the transistor loop.

## Lock detection

Lock is declared after 4 consecutive windows of 32 reference cycles, each with 31 to 33 divider edges, while `wide` has been low for the last 64 samples. Once locked, loss of lock is a window with 30 edges or fewer or 34 or more, or `wide` high for 8 consecutive samples. During a ramp and for 125 cycles (2.5 us) after it only the count is judged. Loss of lock sets the sticky `lol` bit.

## Ramps

A `go` in CTRL copies the selected profile and checks it against the current band table and settled N. The ramp accumulator starts from TARGET, takes its direction from the sign of stop minus N and ends on reaching or passing the stop, where the modulator freezes. The ramp's stop N is then copied into TARGET, so a later relock returns to the frequency where the ramp left the tile.

Loss of lock during a ramp ends it. TARGET is set to the lower of the ramp's start and stop N, the one frequency that every supply state along the ramp supports, and the sequencer relocks there after the gate step. Up to that point the ramp runs on for the two gate cycles.

The feed-forward code is

    ffcode = min(63, GAIN[band] × INV(N) × rate[18:8] / 2^21)
    INV(N) = T[n] − f × (T[n] − T[n+1]),   T[n] = round(2^12 / n^1.5)

with n the integer part of the ramp's N and f its fraction, taken from accumulator bits 23 to 16. Both are delayed like the ratio word, so the code moves with the divider's mean ratio. The table is interpolated because the need falls smoothly along the ramp, and a table that stepped at each integer crossing would leave a sawtooth of up to 12% of the ramp's charge inside every integer step of N.

The product is kept to 1/256 of a code, and its fraction is dithered by a first-order accumulator on the falling reference edge. Each cycle the fraction is added to an 8-bit residue, and the carry raises the code by one for that cycle, so the code alternates between the two whole codes on either side of the product and its mean is the product. The residue starts every ramp at one half, so the charge sent stays within half a code of the product at every cycle. One code is 4 to 10% of the ramp's charge, so a code rounded to whole steps would leave up to half of that uncorrected. The dither moves at the reference rate, far above the loop bandwidth, and each carry is one code for one cycle.

`ffen` follows the ramp's busy flag with the same delay, and `ffsign` is high for a falling ramp. During a calibration push the code is exactly 32 without dither, and `ffen` and `ffsign` come from the sequencer, through the same falling-edge flops.

GAIN is FF_GAIN of the band scaled by the band search. After every band search the controller scales each band's gain by its typical span over its measured span (fast count minus slow count), because the ramp's charge follows 1/Kvco and the span is Kvco across the window. The calibrated glide band is scaled by its typical reading over the reading instead. The scale is kept in steps of 1/1024 and clipped at 4095/1024, and a band whose fast count is not above its slow count keeps unity. FF_GAIN reads back what was written, not the scaled value.

| band | typical span | typical reading |
|---|---|---|
| 0 | 1176 | 268 |
| 1 | 589 | 307 |
| 2 | 505 | 318 |
| 3 | 367 | 388 |

The typical reading of band 1 is the reading of the schematic ring's fit at tt, where band 1 glided and the calibrated gain equalled FF_GAIN. The others are 307 × 649 / FF_GAIN of the band, so the calibrated gain is 649 × 307 / reading in whichever band glides, as the need does not depend on the band once Kvco, the unit and C1 are measured together.

The ramp needs I_ff = C1 × df/dt / |Kvco| out of C1, and one code is `ffdac_unit_ratio` times the main pump, which follows the tail current. Along a band the need in codes falls about as N^-1.5 in the fitted loop, so INV follows N^-1.5. We derived FF_GAIN from the schematic ring's tt fit (`python3 benches/model.py --generate tt` on that ring) with the fitted C1 (80.0 pF), ffdac unit (1.007% of the main pump) and the piecewise-linear band curves and tail current. For each band the gain makes the mean feed-forward current equal the mean need over the part of the 600 to 800 MHz glide that the band holds at tt, or over its whole range from N = 8 when it holds none of it.

| band | N range used | FF_GAIN | codes at 20 MHz/us | mean need at tt |
|---|---|---|---|---|
| 0 | 14 to 16 | 744 | 13 to 15 | 0.81 uA |
| 1 | 12 to 16 | 649 | 12 to 16 | 1.68 uA |
| 2 | 12 to 14 | 627 | 14 to 16 | 2.14 uA |
| 3 | 8 to 10 | 514 | 20 to 23 | 2.84 uA |

The calibration sets the mean only. The need moves by up to 20% inside a band because Kvco changes along the window, so the loop still carries a phase offset that varies along the ramp. While the model's band curves were piecewise linear through five points, Kvco and the need stepped at each point (by 23% at 752.7 MHz in band 1 of the tt fit), and that step set the worst window of `ramp_error_pct` at tt. The curves are now monotone cubics, whose gain has no step. Outside the glide band the span scale is all there is, so a ramp there still carries the corner's error in C1, the ffdac unit and the main pump.

The model bench runs the whole controller around the closed-loop model on the schematic fits (`signoff sim signoff/pll.toml model --corner X`). With the interpolated table and the dither it reads:

| corner | `ramp_error_pct` | `settle_ppm` |
|---|---|---|
| tt | 0.163 | 1.3 |
| ss_hot | 0.078 | 56.7 |
| ff_cold | 0.074 | 4.2 |

The worst tt windows, up and down, both hold 752.7 MHz, the point where band 1's curve bends.

## Registers

| address | register | bits | field | access | reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable | read/write | 0 |
| | | 2:1 | profile select | read/write | 0 |
| | | 3 | go, reads 0 | write | 0 |
| 0x04 | TARGET | 4:0 | settled N, 8 to 16 | read/write | 16 |
| 0x08 | STATUS | 0 | lock (locked with the output enabled) | read | 0 |
| | | 1 | lol, sticky | read, write 1 to clear | 0 |
| | | 2 | cal_done | read | 0 |
| | | 3 | cal_fail | read | 0 |
| | | 4 | ramp_busy | read | 0 |
| | | 5 | rejected, sticky | read, write 1 to clear | 0 |
| | | 9:8 | band | read | 3 |
| 0x0C | FF_CAL | 11:0 | calibration reading in counts | read | 0 |
| | | 13:12 | calibrated band | read | 0 |
| | | 14 | reading valid since the last band search | read | 0 |
| 0x10 + 8b | BAND_TABLE | 11:0 | count of band b at the low tap | read | 0 |
| 0x14 + 8b | BAND_TABLE | 11:0 | count of band b at the high tap | read | 0 |
| 0x30 + 4p | PROFILE0 to 3 | 4:0 | stop N | read/write | 16 |
| | | 31:8 | rate in 2^-24 of N per reference cycle | read/write | 0 |
| 0x40 + 4b | FF_GAIN0 to 3 | 11:0 | feed-forward gain of band b at its typical span, or at its typical reading when calibrated | read/write | 744, 649, 627, 514 |

The rate limit is 268436 (0.016 of N a cycle, 40 MHz/us at 50 MHz, twice the specification's ramp). The specification's 600 to 800 MHz ramp in 10 us is rate 134218.

A write that breaks a rule below is answered with `pslverr`, sets the sticky `rejected` bit and changes nothing, including the other fields of the same word:

- TARGET outside 8 to 16, judged on the whole 32-bit word.
- A profile with a stop outside 8 to 16, a rate of zero or a rate above the limit.
- A reserved bit set in CTRL (bits 31 to 4), a profile (bits 7 to 5) or FF_GAIN (bits 31 to 12). Bits of STATUS other than the two sticky ones are ignored.
- A `go` unless the loop is locked with the output enabled and `enable` stays set in the same write.
- A `go` whose copied profile has a stop outside 8 to 16 or equal to the settled N, a rate of zero or above the limit, or a stop outside the current band's table range less the guard of 25 counts.
- Any write to CTRL or TARGET, or to the profile that the running ramp was copied from, while a ramp runs. Other profiles and FF_GAIN can be written during a ramp.
- A write to FF_CAL or BAND_TABLE, to an unmapped address or to an address that is not word aligned.

A read of an unmapped address returns zero with `pslverr` and leaves `rejected` alone.

A TARGET write while `enable` is set and the sequencer has a band table is a gated relock: `out_en` falls, the sequencer waits the gate step, chooses the band for the new N from the table, presets vctrl, releases, waits for lock and enables the output. A write of the value already held does nothing. During band search a TARGET write is only stored, and the band choice that follows uses it.

At every point of the osc bench's table in doc/bands.md (extracted vco) the band chosen for N = 9 starts at 365.8 MHz or lower (band 3 at ff, 125 °C, 1.89 V is the highest), so a glide from N = 9 down to N = 8 in that band passes the range check.

## Model around the controller

The logic bench closes the loop through `model/pll_core_model.sv`, which has exactly the ports of `spice/pll_core.spice` (`ref` and `force` are escaped identifiers in SystemVerilog) and is built from the block models in `model/`. At time 0 it reads the parameter file named by `+params=FILE`, one `name value` pair a line in SI units with `#` starting a comment. The keys are `corner`, `vdd`, `fref`, `window_low`, `window_mid`, `window_high`, `vco_f_b{B}_p{P}` (band B = 0 to 3 at vctrl = window_low + P·(window_high − window_low)/4, P = 0 to 4), `vco_k_vbp_b{B}_p{P}` at the same points, `i_tail_p{P}`, `r_bias_p{P}`, `pump_main_ratio`, `pump_second_ratio`, `pump_net_charge`, `c1`, `c2`, `pfd_reset`, `pfd_dead_zone`, `pfd_wide`, `div_delay`, `div_fmax`, `ffdac_unit_ratio` and `glide_band`. A missing, unknown or repeated key, a value that is not a number, a second value on a line, a band frequency that does not fall with vctrl and a glide band that is not 0 to 3 each stop the run. `make -C rtl params-test` tries eight such files.

The models assert the range they were fitted over: vctrl inside the window while the loop is closed, the divider input below `div_fmax` (averaged over 16 periods) and both pumps inside their compliance. The ring's frequency is f = F_B(vctrl) + k·F_B'(vctrl)·(vbp − vctrl), with F_B a monotone piecewise cubic through the five points of band B and k = k_B(vctrl) the same kind of curve through `vco_k_vbp_b{B}_p{P}` (doc/model.md). `ctrlforce` holds vctrl and vbp at a tap, ffdac's current follows the main pump at the present vctrl with the fitted unit's sign, and a pump pulse that begins while the other edge is still inside `pfd_dead_zone` moves no net charge.

The parameter files in `tests/cases/` (`model_tt`, `model_ss_hot`, `model_ff_cold`) are the model bench's fits on the extracted vco, written by `python3 benches/model.py --generate tt ss_hot ff_cold`. `model_ff_cold_temp_125.0_vdd_1.89` is the same fit at ff transistors, low R and C, 125 °C and 1.89 V, where band 3's slow end is the highest of the specification's ranges, written by `python3 benches/model.py --generate ff_cold --at temp=125 --at vdd=1.89`. `model_slow_ring.params` is an earlier tt file with every band at 0.3 of its frequency, a ring that cannot reach 800 MHz.

## Verification

`make -s logic-bench` builds the bench once and runs it six times on five parameter files, then runs the reset test. Each run is bounded at 3 ms of simulated time. A failed check raises the count, and a run that does not build, dies or ends without its summary stops the bench with an error.

| run | parameters | cases |
|---|---|---|
| typical | `model_tt` | reset state; every rejection rule before lock; start-up to lock at N = 16, 12 and 8 with the band table against the fit within 2 counts, the band against an independent choice, the calibration reading against the model within 3 counts and the glide band's gain within 3% of the model's need; `go` with a zero rate, with stop equal to N and with a stop outside the band; loss of lock with the output enabled; each of the four profiles up and down; two TARGET writes while enabled; `go`, TARGET and the active profile rewritten (stop behind, ahead, rate times 4) during a ramp, another profile written; reset in the middle of a ramp; loss of lock during a ramp; loss of lock after a downward ramp; the glide from N = 9 to 8; `go` after recalibration to another band |
| corner | `model_ss_hot`, `model_ff_cold`, `model_ff_cold_temp_125.0_vdd_1.89` | start-up at N = 16 with the corner's band table and calibration, loss of lock at 800 MHz with the output enabled, the full glide 800 to 600 MHz and back, a TARGET write to N = 8 |
| cal_fail | `model_slow_ring` | band search ends in `cal_fail`, with no clk_out edge, the output gated and `go` refused |
| cal_bounds | `model_tt` | the ffdac unit scaled after the file is read so that the fit's own reading lies 30% below 128 and then 30% above 768 counts, each ending in `cal_fail` with the reading beyond its bound, the output gated and a TARGET write not leaving it; then the fitted unit and a start-up at N = 16 |
| reset test | none | `pll_ctrl` alone in Icarus, every output bit checked for X or Z with reset asserted before any clock edge, with reset held over clock edges, and after release |

Every run also requires that the shortest clk_out period is 1.19 ns or more (periods between a forced disturbance and the gate closing are left out), that no band, force or settled ratio change comes within two reference cycles of `out_en` falling, and that no model assertion fired. Loss of lock is forced by stepping vctrl and vbp by 0.15 V towards mid window. A ramp must keep `out_en` high and lock held, take within 3 cycles of |stop − N|/rate, leave the ratio and TARGET at the stop, and settle to within 0.5% of N × 50 MHz. Over every ramp `ffen` must be high for exactly the ramp's cycles, two cycles late, and the code sent must match the exact product of the gain, the interpolated table and the rate, worked out in the bench from N for the same cycle. The mean over the ramp must lie within 0.03 codes of it and the mean over every whole 64-cycle segment within 0.04 codes, so the 63-cycle ramps at twice the rate are judged on their mean only. One code of dither over a segment and the truncation of N and of the code to 1/256 add up to about 0.035 codes, while a rounded code without dither misses by up to 0.25 codes in a segment.

| figure | value | run |
|---|---|---|
| `logic.failures` | 0 | `make -s logic-bench` on the provisional parameter files (model) |
| `logic.unknown_outputs` | 0 | same run, reset test |
| checks | typical 347, ss_hot 62, ff_cold 62, cal_fail 12, cal_bounds 40 | same run |
| worst mean code over a 64-cycle segment | 0.015 codes from the product | same run, 15 ramps |
| CPU | 90 s for the whole bench | same run, one core |

Not covered yet: band search repeated from random start phases (20 calibrations with the fitted glide band), which would double the bench's CPU time.

`tests/faults/go_stop_equal_n.patch` removes the stop-equal-to-N rule from the `go` check. With it applied the bench reports 5 failures, 3 in `reject_go_checks` and 2 in `lol_output_enabled`, which runs after the wrongly accepted `go`.

`make -C rtl test` also runs `tests/rtl/tb_ff_code.sv` on `ff_code` alone. It checks the first 16 codes of two hand-worked dither sequences (16.375 codes at N = 16, and 12.75 codes a quarter of the way from N = 12 to 13), the running charge within half a code and the mean within 0.005 codes of the exact product over 1024 cycles for seven sets of gain, N and rate in both directions, clipping at 63, the code moving two falling edges after N, and the push code held whole with its sign. With the dither's carry removed from `ff_code` the logic bench reports 28 failures.

Verilator (`-Wall`) lints every module clean, and Yosys (`read_slang`, `synth`) finds no latch in `pll_ctrl` (`make -C rtl lint synth`).
