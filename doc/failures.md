# Design failures

Each entry is a failure met while building the loop: what failed, its cause and the fix. Circuit figures are from schematic simulations at the corner named; the logic and model entries are from the real-number loop.

## Oscillator, bias and bands

| what failed | cause | fix |
|---|---|---|
| First ring ran near 2.5 GHz and tuned only 1.7:1 across the window | 3 um lvt loads at L = 0.35 um were too strong for the stage capacitance | lvt loads of 2/0.5 um, giving 2.4 to 3:1 at a lower frequency |
| Glide margin at ss, -40 C, 1.71 V was 12.6 MHz | low window tap at 0.28 of vdd | low tap moved to 0.26 of vdd on a 50-unit ladder; the ff_cold maximum rose to 1.75 GHz |
| clk_div stuck high at a 700 MHz point at ss, -40 C | d2s tail biased from its own mirror node starved at the cold slow corner | tail gate driven from vdd, full swing at every corner |
| Replica off by 170 mV at ff, 125 C | 1/1 um bias amplifier mirror pushed the input pair into triode | mirror widened to 4/1 um |
| Start-up device leaked 8 nA into vbn at ss, -40 C | sense transistor did not turn the kick off | lvt sense device of 2/0.5 um with an 8 um pull-up |
| Ladder source resistance of 123 kOhm, about 6 us with C1 | res_xhigh_po ladder | res_high_po ladder with wider switches, 45 kOhm at the mid tap |
| At ss, -40 C, 1.71 V ctrlforce pulled vctrl only to 1.09 V in 60 us against the 0.885 V high tap, and at tt it did not reach the high tap in 40 us (osc bench start-up case through ctrlforce) | regular-Vt tap and output gates of 1 um barely conduct between 0.9 and 1.1 V at the cold slow corner, and the 45 kOhm ladder with C1 alone has a 3.6 us time constant, longer than the sequencer's 3.2 us of bias and preset steps | res_high_po 5.73 um ladder units, lvt tap gates and lvt output PMOS; every tap within 1 mV in 0.9 to 2.5 us at tt, ss_hot, ff_cold and both crossings (osc bench, row force_preset) |
| The first ctrlforce resize, with lvt output gates and a regular 48 um top gate, leaked 0.3 to 0.4 nA out of vctrl at ss_hot and 150 nA at ff, 125 C, 1.71 V (scratch operating points) | with force low the ladder floats toward whichever end gate leaks more, so the output gate sees most of vctrl | hvt top gate, bottom gate and output NMOS at L = 0.5 um; 0.11 nA at ss_hot and 64 pA at ff, 125 C, about 0.3 ps of static phase offset against the main pump |
| Taps fell by up to 3.3 mV at ff_cold once the ladder resistance went down 15 times | the end gates' share of the ladder rose from 0.56% and 0.19% to 1.0% and 0.3% | end gates of 80 and 90 um; taps within 0.9 mV of their old place |
| The osc bench took 9 to 19 CPU minutes a corner in the CI run | 27 ngspice processes a corner, each parsing the kit's models for 6 to 7 s, a separate mid-point run before each drift run, and first-step reruns | one ngspice session in pipe mode, mid points read from the drift runs, step predictions from neighbouring points; 5.2, 5.0 and 10.4 CPU minutes on a loaded machine |
| The osc bench's operating point of the ring with its loads spent most of its Newton iterations in gmin stepping (2318 at ff_cold, band 2, high tap), about 7 CPU s in each of 20 transients | the d2s, divider, gate and kit load had to be solved from nothing in every run | their DC state is the same at every band and point, so the bench solves it once and holds it by `.ic` (about 450 iterations); with KLU in the sweep session the bench took 283, 227 and 540 CPU s at tt, ss_hot and ff_cold against 282, 269 and 657 at the same load, and the three 160 ns plate-drift runs (148, 106 and 319 s) keep it over its 3-minute budget |
| With band weights of 3 and 4 units the bands stepped by 1.86, 1.16 and 1.40 at tt, bands 0 and 1 overlapped by only 35 MHz at ss_hot (osc bench), and at fs transistors with high R and C at 1.71 V and 125 C a gap of 114 MHz opened between bands 0 and 1 around 800 MHz (osc bench's sweep at the band ends, scratch script) | two capacitors summed in binary give bands of 0, a, b and a + b units, which cannot step by equal ratios, and 3 and 4 units put bands 1 and 2 one unit apart; at the fs skew a band tunes over only 1.55 to 1.70 to one, less than the 1.95 step from band 0 to band 1 | three weights of 2.5, 2 and 3 units switched as a thermometer by a new `band_decode` cell (28 MOSFETs), fitted for equal overlaps at the fs skew (doc/bands.md) |
| The first thermometer cell slowed band 0 by 3%, to 1525 MHz at tt and 1131 MHz at ss_hot (osc bench) | the third tie a side, and switches at 0.4 um a unit, hang on the ring node in band 0 | switches at 0.2 um a unit (minimum width for the 2-unit weights): 1567 and 1165 MHz, within 0.4% of the old ring |
| Thermometer weights of 2, 2 and 3 units, fitted on the old bands, left the lowest band at ff, 125 C, 1.71 V at 398 MHz, and at fs, 125 C, 1.71 V with high R and C an overlap of 43 MHz with no band holding 580 to 820 MHz (osc bench) | the fit came from the old switches, and the narrower switches made the switched bands a little faster | weights fitted again on the bench runs of that plan: 2.5, 2 and 3 units |
| On the weights of 2.5, 2 and 3 units the model bench gave `bandwidth_n16` 2.016 MHz at tt and `peaking_n8` 2.167 dB at ff_cold, both just past their limits (1.924 MHz and 1.91 dB before) | the tt glide band now holds 800 MHz at 0.631 V instead of 0.525 V, where the ring's gain is -1182 MHz/V instead of -813 MHz/V (osc bench), and the N = 8 point at ff_cold moved within band 3 | open, both rows pending: the loop filter is to be sized again on the new gains with the ring resize |
| On the sized ring, with the weights of 2.5, 2 and 3 units scaled by 1.175, no band held 580 to 820 MHz at ff, 125 C, 1.71 V (band 1 short by 10.5 MHz, osc bench run directly) | a band tunes only 1.65 to one there, and the 2.5-unit first weight put band 1 just too fast while band 2 at 4.5 units was too slow; the weights had been fitted on the ring before its sizing | weights of 1.75, 2 and 3 units fitted on scratch transients of the sized ring at eleven points: band 2 (3.75 units) holds the glide there with 62.2 MHz, the lowest band starts at 389 MHz, and every osc row is met at the CI corners and crossings (doc/bands.md) |
| Band 0 at ss, -40 C, 1.71 V reached 1130 MHz against the 1149 MHz at ss_hot (osc bench) | every open switch's drain and every tie hangs on the ring node in band 0 | switches in two fingers with the plate-side drain shared: 1143 MHz at ss, -40 C and 1162 MHz at ss_hot. Still 6 MHz short; the ties are the larger part of what is left, and removing them let the open plates float 0.5 V below ground (scratch transient) |
| At fs, 125 C, 1.71 V with high R and C the ring stopped after a few cycles in band 1 at the window's low tap, with the old and the new weights (osc bench run directly; "run did not settle in eight attempts") | the replica bias leaves regulation at the low tap there (replica output 0.556 V against vctrl 0.447 V, vbn 1.08 V, replica tail drain 63 mV against 0.48 V of saturation voltage), so the ring tails are in triode and a stage with both inputs high pulls both outputs to 0.60 V, which turns the next pair off; the four-stage ring has no common-mode inversion and latches with stage outputs alternately at 1.70 and 0.60 V. The band cells only choose which start reaches that state: in scratch transients bands 1 to 3 latched with switches at 0.35 or 0.47 um a unit and without ties, and the latched state also holds at ss_hot once entered | open (pending `crossing_band_stall_fs`): the stage and its replica need more tail headroom at the window's fast end. A pair of W = 3 um instead of 2 um let band 1 run there but cost 11% of band 0 at ss, -40 C (scratch) |
| Attempt 3 on the fs stop, after switch width and pair width: the switching pair at 2.5/0.35 um instead of 2/0.45 um (about the same gate area) in the stage (M5, M6), the replica (M8) and the output stage (M11) let every band run at fs, 125 °C, 1.71 V with high R and C (overlap 51.2 MHz, glide margin 24.3 MHz), but the lowest band at ff_cold rose from 385.3 to 413.3 MHz against 400 (osc bench, `signoff sim signoff/pll.toml osc --corner ff_cold`, schematic) | the shorter pair makes the whole ring faster, the slow end of the window included: band 3 at the high tap rose from 388.9 to 429.3 MHz at ff, 125 °C, 1.71 V (also past 400), band 0 at the low tap from 1532.6 to 1630.6 MHz at tt and from 1143.1 to 1211.6 MHz at ss, -40 °C, 1.71 V, and the tt 800 MHz point moved from 0.677 to 0.725 V with its gain from -1146 to -1492 MHz/V. With weights of 1.75, 2 and 3 units the fs skew needs band 2 above 820 MHz at the low tap and ff_cold needs band 3 below 400 MHz at the high tap, a ratio of 2.05. The pairs tried give: 2/0.4 latched at fs in band 1 at the low tap as 2/0.45 did; 2.5/0.4 ran every band at fs but band 2 reached only 778.5 MHz there (glide margin -21.5 MHz), with 392.8 MHz at ff_cold; 2/0.35 gave 833.6 MHz at fs and 406.5 MHz at ff_cold, a ratio of 2.05 with nothing to spare. The noise bench gave 13.8 ps at ss_hot for 2.5/0.35 against 12.7 (estimate, ring 46.8% and bias 52.2% of the jitter power, the pair 76% of the ring's share) | not kept, cells back at 2/0.45 um, so `crossing_band_stall_fs` stays open. The CI corners tt and ss_hot met every osc row with 2.5/0.35 (glide margins 105.5 and 27.1 MHz against 128.3 and 41.0), and the ff hot glide margin fell from 62.2 to 25.6 MHz. The pump bench was not run. The fs points and the ff_cold points of 2/0.35 and 2.5/0.4 were run directly on the osc bench with a crossing_header.py header or the CI corner's own header and the pair lines changed in the netlist, and the noise figure likewise at ss_hot |

## Bias generator layout

Found while drawing `vco_bias` (its procedures in layout/vco.tcl) with Magic's full DRC rules, the kit's KLayout deck, netgen LVS against the bias and band_decode netlists without their wire-load capacitors, and `signoff run --only drc,lvs` on a scratch configuration of that cell.

| what failed | cause | fix |
|---|---|---|
| Magic DRC, 352 errors "this layer can't abut or partially overlap between subcells" and mcon.2 where neighbouring devices shared one guard ring line | the generator's ring contacts of two cells overlapped | rings of neighbouring devices 0.5 um apart, their metal1 joined by straps in the cell |
| mcon.1 and mcon.2 at every ring corner once the generator put contacts and metal1 on all four ring sides | the corner contacts of two sides overlap | contacts and metal1 on one ring side only, the bottom for NMOS and the top for PMOS, away from the gate contacts |
| met1.1 at the diode connections of XM6 and XM10 | the strap from the drain strip and the strap to the gate bar only abutted under the generator's gate pad | the pieces overlap |
| met1.2 on XM10's gate bar | the via pad stands 0.015 um above the bar, 0.065 um from the diode strap | the bar is widened to the via pad's height under the whole diode |
| via.5a at 744 places | the generator's strips are 0.23 um wide under a 0.26 um via1 | each via1 gets a metal1 pad 0.03 um longer along its strip or bar |
| nwell.2a, 0.51 um between the wells of XM13 and of the decoder | separate wells of one net closer than 1.27 um | one well painted across the gap; the decoder has since moved beside the start-up devices, away from XM13 |
| GDS boundary of 128.98 by 114.32 um around a 64.49 by 57.16 um drawing, so signoff read an area of 14745 um2 | FIXED_BBOX was set in lambda and read as internal units | set from the box under `snap internal`, as the generator does |
| LVS: XM13's gate and XM14's gate floating | the vss via for XM13 landed on the mirror's top ring side, which carries no metal1 once only the bottom side has contacts, and XM14 had no gate via | XM13's gate taken down to the mirror's ring strap, XM14's gate via added |
| signoff LVS: a decoder NMOS "reaches the rest of its net only through the well or substrate" (netgen alone matched, because Magic merges the substrate) | the decoder's ring strap ended on the mirror's ring side, which carries no metal1 | a metal1 strap from the decoder's ring strap down to the vss rail; the decoder's NMOS now sit on the start-up row's vss strap |

## Flicker resize of the oscillator

The current-setting NMOS of the ring and the bias generator went to L = 2 um, and the ring was sized about 30% fast on the schematic to leave room for the drawn ring. Figures in this table are from the schematic, in scratch transients of the vco and d2s with vctrl held by a source at the tap voltages and in scratch `.noise` and `.ac` runs of the bias cell with the four stages held still as loads, unless a row names the osc bench.

| what failed | cause | fix |
|---|---|---|
| With the tails at 116/2 and the loads kept at 2/0.5, band 0 reached 840 MHz at ss_hot and 806 MHz at ss, -40 C, against 1.13 GHz | the loads carried too little current for the stage capacitance, and widening every device only gains while the fixed wire and band capacitance still count (1.11 times for 1.5 times the width) | loads of lvt 2.4/0.4, which give 1167 and 1144 MHz (osc bench) |
| Band 0 fell from 838 to 600 MHz at ss, -40 C when each open plate was pulled to vdd by a 0.42/8 PMOS gated by the band bit | the long device's channel, about 27 fF of gate tied to the band bit, hung on the plate and through the MIM capacitor on the ring node | see the next row |
| A pull-up of 370 kOhm of poly and a minimum switch cost only 2%, but the plate then sits at vdd and swings half the ring swing above it | up to 2.6 V from gate to drain of the band switch at ff_cold, beyond the 1.8 V device | a minimum PMOS across each switched capacitor, gated by its band bit, ties an open plate to the ring node. Band 0 is 5% slower than with floating plates |
| With loads at L = 0.35 um the tuning ratio of a band at ff, 125 C, 1.71 V fell from 1.71 to 1.57, and no band held 565 to 835 MHz there | the replica tail ran out of headroom at the window's low end (its drain at 0.25 V, and the gain from vctrl to vbp 4 dB below one), and short loads compress the current ratio | loads at 0.4 um and tails at W/L 58 instead of 29, ratio 1.76 |
| With binary band weights no unit size gave both a glide band at ff, 125 C, 1.71 V and a lowest band under 400 MHz there (best case 15 MHz overlap, 30 MHz glide margin) | the first binary step, from no capacitance to one unit, is the largest in ratio and exceeds the narrow hot, fast band | weights of 3 and 4 units of 2.1 um. The glide band is then band 0 at ss_hot, band 1 at tt and band 2 at ff_cold and at ff, 125 C |
| vbp lagged vctrl by 13 degrees at 1.5 MHz at ss, -40 C, top tap, against under 1 degree before | the long tails put about 10 pF on vbn, and the amplifier ran on 2 uA there | amplifier tail 24/1 instead of 3/1, lag 5.5 degrees at ss, -40 C and 5.6 degrees at ff, 125 C, 1.2 at tt, at the cost of 0.5 mW at tt, 800 MHz |
| The oscillator point read 1.0 MHz below the count in a 20 to 60 ns window at ss_hot, band 0, mid tap (843.6 against 844.6 MHz), while the same run drifted only 0.08 MHz between windows 100 ns apart (osc bench) | the point counts edges 4 to 10 from the start, before the ring and bias have settled, and is not a plate drift | the osc bench prints each open-plate band's count in the window the loop bench's forced count can use (SETTLE, WINDOW, STEPS_PER_CYCLE in `benches/osc.py`) |
| The osc bench hung at ff_cold in band 1 at the high tap once the schematics had been redrawn (same devices in a new order) | ngspice's operating point failed gmin and source stepping there and fell back to its transient operating point, which had not finished after 15 minutes | every oscillator deck gives `.nodeset` guesses for vbn (0.7 V) and vbp (the tap voltage) |

## Layout of the ring

Found while drawing the stages, the ring and the top cell in `layout/vco.tcl`, with Magic's full rule set, the kit's KLayout deck and Magic with netgen for LVS.

| what failed | cause | fix |
|---|---|---|
| 68 Magic errors capm.11 (MIM capacitor closer than 1.34 um to unrelated metal3) and met3.3d on the first stage | the band capacitors of different weights stood 0.5 um apart, the bottom-plate vias sat 0.3 um below the first capacitor, and the tie's vdd strap ran 0.35 um from the plates | weights 1.15 um apart, the vias 1.4 um below the column and the strap 1.6 um out; the two rows of the ring stand 1.24 um apart for the same rule |
| 30 Magic errors met1.6 (metal1 area under 0.083 um²) on the stage | the generator contacts each gate at both ends, and a contact left without a wire (0.36 by 0.23 um on the loads, 0.29 by 0.23 um on the ties) is below the minimum area | the spare contacts are filled out to 0.32 um |
| LVS of `vco_ring`: 49 nets against 43, with t1, b1 and t3 each split three ways | a stage carries the bits of its two band halves on separate lines at its left and right edges, and the middle gap joined only the neighbouring stages' lines | one metal3 strap a bit in the middle gap, down to both rows and up to the run over the top of the ring |
| Magic extraction of the flattened ring (capacitance only) gave 6.5 fF from outp to outn on the crossed top hop and 3.4 fF between the ring2 nodes | the metal5 pair of each horizontal hop ran 3.2 um apart (1.6 um gap) for 36 to 50 um | outp run over the stages' vdd bus and outn over the tails, 11.1 um apart: 2.7 and 1.4 fF |
| LVS of `vco` with the bias block moved up into the ring's height: vss and vbn one net (54 against 55 nets), then a KLayout via2.1a error once they were apart | the via stack at the end of the bias block's vss rail landed first on the lower left stage's vbn stub and then 0.1 um off the via of its vss stub, which merged two cuts into one oversized cut | the rail's via sits exactly on the vss stub's via |
| Extracted ring at 0.535 of the bare schematic in band 0 (ring with d2s on the extracted vco, tt, vctrl 0.468 V), against 0.75 for the band plan | 20 to 29 fF of wiring on each ring node and 6 to 12 fF on each plate net: the plate lines ran 9 to 17 um down the capacitor column to switch rows below it, vdd and vbp ran under band 3, outp and outn carried a 17 um metal5 stub to the pins, and the hops lay on top plates | switch rows moved into the column between the weights (plate lines 2 to 3 um), vdd and vbp taken out above the column, pins on the last stage's vias, hops in the gaps between weights: 0.556, with plates at 4 to 7 fF and ring nodes still at 19 to 26 fF, and the ring is still short of the plan |
| Band capacitors over the tail, in two columns beside the pair, made the ring slower (0.541 against 0.544) | each plate gained about 1.5 fF to vbn, the tail node and vss through the tail's gates and strips, more than the shorter trunk saved | the column stays beside the tail |
| KLayout m4.5ab (3 um wide metal4 closer than 0.4 um to other metal4) in the over-tail columns | a metal4 block joining the top plates of the two columns made one shape wider than 3 um | one metal4 stub a capacitor to a 0.3 um spine |
| Magic met3.2 between the vdd and vbp jogs up to the stage top | jogs at 4.3 and 4.9 um with 0.5 um via pads left 0.1 um | the vbp jog at 5.2 um |
| Magic met3.2 between the two rows' vdd vias on the ring's centre line | the vdd line at 24.0 um in each stage put the upper and lower rows' pads 0.1 um apart | the line at 24.3 um, so both rows share it |
| LVS of `vco`: b1 and vdd shorted after the tie wells' vdd strap was moved to metal2 | the strap crossed the metal2 band-bit lines that run between the rows | its top on metal3; the strap went back to metal3 since the move gained nothing (0.553 both ways) |
| Ring bench on the extracted vco at ss_hot: band 0 reached about 750 MHz at the window's fast end (975 MHz at tt and vctrl 0.468 V, ring with d2s on the extracted vco), so no band held 600 to 800 MHz with margin | the band weights were columns of unit plates whose metal3 borders and gaps made most of each plate's 4 to 12 fF, and the switching pair at L = 0.45 um left little speed for the wiring | each weight one plate (C2 2.28 x 4.56 um, C3 2.28 x 7.98 um) and the pair, replica and output switches at L = 0.35 um: 1076 MHz at tt, plates at 4 to 6 fF, glide margin 128.8, 26.3 and 145.6 MHz at tt, ss_hot and ff_cold (`signoff run signoff/vco.toml`, extracted) |
| 48 Magic met1.6 and 16 KLayout m1.6 errors on the switching pair once its L went from 0.45 to 0.35 um | the generator's gate contact pad shrinks with L, and the contact at the unwired end of each finger fell below the minimum metal1 area | the spare contacts filled out to 0.41 by 0.32 um, as on the wired ends |
| With one plate a weight the ring couplings rose to 2.04 fF from outp to outn, 1.87 fF from ring2p to ring3n and 1.57 fF from outn to ring1p (extracted, capacitance only) | the upper horizontal hop had run in the gap between the second and third units of band 3, which the single plate closes, so the metal5 line lay over the top plates of the stage it passes, which carry the other phase | the hop at 21.2 um in the stage, above band 3 and across the loads' gate lines: 1096 MHz at tt and vctrl 0.468 V; at 20.3 um, over the plate's metal3 border, 1091 MHz, and at 21.8 um 1113 MHz |
| The pair's input line (inp) ran 0.72 um from its own inverted output (outn) across the pair, and the outp and outn drain lines ran 0.3 um apart over 4 um, 1.24 fF from ring2p to ring3n | both gate lines and both drain lines were stacked on metal2 within 1.3 um over the four fingers | inp raised to 15.84 um on metal2 stubs from the gate contacts (1.2 um clear of outn), the outp drains joined by a 1.56 um line at the centre and a metal3 jog to the riser: 1111 MHz at tt; ring bench at ss_hot: band 0 at 850.6 MHz at the window's fast end, glide margin 50.6 MHz (`signoff sim signoff/vco.toml ring --corner ss_hot`, extracted) |
| Magic met3.1 and KLayout m3.1 at the corner of the outp jog | the jog stopped on the riser's centre line, and without the old via pad there the corner left a 0.15 um step | the jog carried to the riser's outer edge |
| Magic met2.2 at four places once the four loads became one device of four fingers on shared vdd strips | the drain line at 0.3 um ran between 0.32 um via pads, leaving a 0.025 um notch beside the diode gate's riser | the line 0.32 um wide. The shared loads took band 0 from 1111 to 1145 MHz at tt and vctrl 0.468 V (ring with d2s on the extracted vco), and band 0 at ss, -40 °C, 1.71 V to 829.0 MHz at the window's fast end, glide margin 29.0 MHz (`signoff sim signoff/vco.toml ring --corner ss_hot --at temp=-40`, extracted) |
| Magic met3.2 and KLayout m3.2 at four places once the pair became one device of four fingers on shared tail strips | the drains now reach the 0.3 um metal3 risers through via2 pads at 14.34 um, 0.16 um below the pads of the hop vias at 15.0 um, which left a notch on either side | the risers 0.5 um wide between the two vias. The fingers run inp, inp, inn, inn, so each output has one drain strip and the pair mirrors like the stage (ABBA would give outn two strips and outp one). Band 0 at tt and vctrl 0.468 V rose from 1145 to 1199 MHz (ring with d2s on the extracted vco). The ring bench on the extracted vco gave band 0 at 921.7 MHz at ss_hot (glide margin 121.7 MHz) and 871.2 MHz at ss, -40 °C, 1.71 V (glide margin 71.2 MHz), and a glide margin of 139.9 MHz at ff_cold (`signoff sim signoff/vco.toml ring`, window's fast end) |

## Extracted ring in the loop

Found once the loop's benches took the drawn vco as extracted (capacitance only, signoff's extraction with its fingers folded), on branch runs of `signoff run signoff/pll.toml` and single benches.

| what failed | cause | fix |
|---|---|---|
| The benches took about twice their CPU time on the extracted vco (model bench 550 against 291 CPU s at tt; a ring transient 25 against 11.8 s) | Magic gives every finger a transistor of its own: 265 in the vco against 127 in its schematic | `make extract` folds parallel fingers of one size into one instance with m (layout/merge_fingers.py), and `signoff/pll.toml` takes that netlist as the vco's `extracted`. A ring transient at ss_hot gave 736.93 MHz folded and unfolded |
| The osc and divider benches stopped on the folded vco: the run's data file had 10 columns, not 12 | the replica tail's forty fingers folded into one instance listed with its source first, so its current was written as `-@m...[id]`, which wrdata reads as an option | the fold puts a supply on the source side, and a tail of reversed fingers only is written `0-@m...` |
| The replica tail current read by the pump and model benches was half the real one at first (main over tail ratio 0.0375 against 0.0187) | half of the drawn tail's fingers are extracted with drain and source swapped, and the search took only fingers with their source on vss | fingers of either orientation are summed, a reversed one with its sign turned |
| `bias_startup` failed at tt, ss_hot and ff_cold (2 of 3 taps): the start-up current at the low and mid taps 4.5 and 3.0 % above the running ring's at tt (975.0 and 523.3 against 932.8 and 508.0 uA) | the start-up deck ran the schematic bias generator with held schematic stages, and the drawn one gives 3 % less replica current at the same vctrl at DC (937.4 against 966.3 uA at tt and 0.469 V, both in one operating point). Giving the schematic the drawn finger counts (the tails and the bias mirrors in 8 to 20 um fingers, the same model bins) did not close it | the start-up deck takes the drawn bias generator out of the extracted vco, its transistors and capacitors on `xbias_` nets, with held schematic stages as its load. Start-up and running currents then agree within 0.5 % at tt (937.4 against 932.8 uA at the low tap) |
| The model bench stopped at ss_hot in the CI run on e0e24fb: "loop not in lock before the sweep: divider edges move 63 ps", so no bandwidth, peaking, ramp, minimum-period or settling figure came out there | at N = 8 the model loop fitted on the extracted ring was still settling from mid window after 8 us (its divider edges drifted 290, 140 and 63 ps in the sixth, seventh and eighth microsecond, halving each microsecond), against the bench's 40 ps over 1 us | the bench lets the loop acquire for 12 us before the sweep |
| At ff transistors, low R and C, 125 °C and 1.89 V band 3 started at 393.3 MHz, so N = 8 kept 6.7 MHz against 20 and the logic bench's TARGET 8 case on that point's fit ended in `cal_fail` (rows `band_every_n_hot_high` and `logic_bench`) | band 3 was sized at ff_cold and at ff, 125 °C, 1.71 V; at 125 °C the slow end rises with the supply | C3 from 3.5 to 4.5 units (one plate of 2.6 x 9 um): band 3 starts there at 365.8 MHz (osc bench) |
| C3 first drawn as 2.28 x 10.26 um slowed bands 0 to 2 by about 1.3% at ff, 125 °C, 1.89 V and put `peaking_n16` there at 2.02 dB against 2 (model bench at that point; 1.90 dB on the old plate) | the plate's far end lay under the metal5 hop, which added 0.26 fF to each of three ring-to-ring couplings and to the plate's coupling to the other side's ring node | the plate widened to 2.6 um and kept to 9 um, clear of the hop: those couplings rise by 0.1 fF, and `peaking_n16` there is 1.93 dB |

## Detector, pumps and capacitors

| what failed | cause | fix |
|---|---|---|
| Main pump to tail ratio drifted 25% across the window | fixed 1.2 uA bias floor and a minimum-width reference device | floor that senses vbn, reference of W = 0.84 um, L = 0.3 um with a cascode; drift 3% |
| Second pump source and sink 25 to 30% apart | kit models do not scale current linearly with width across bins, and the standard PMOS switch lacked gate drive | low-Vt PMOS mirrors and switches, source width trimmed |
| Reference spur at -40 dBc | each pulse moved -7.9 fC of net switch charge into C2 | idle paths for the second pump driven by upb and dn; net charge 0.05 fC a cycle, spur -66 dBc |
| `wide` threshold spread from 2.2 to 4.9 ns over corners | MIM timing capacitor tracked the resistor's corners the same way | PMOS gate capacitor against a 10 um poly resistor; 2.6 to 4.1 ns at all five points |
| Model error at ss, -40 C ("Pclm not positive") | pfet_01v8 at W = 0.42 um, L = 20 um lies outside the model's bins | L = 15 um |
| Model error "Vsat not positive" | nfet_01v8 W = 6 um with nf = 3 at L = 1 um | nf = 1 on that device |
| First closed loop at tt ran away to 920 MHz with 10 ns cycle slips, every pump bench figure passing | the detector's output stage was precharged by its own clock, so up ended when ref fell and never lasted beyond half a reference period; for a large error the up pulses stayed 10 ns wide while dn pulses were cut to the reset delay, a net pull towards higher frequency | precharge device replaced by a weak long-L keeper on upb and dnb, so each output holds from its clock edge until reset; checked with a 16 ns error at all three corners |
| The pump bench's reference spur moved with the time step: vbp ripple 166.9 against 203.8 uV at tt on 100 ps and 20 ps steps, and one ff_cold mismatch sample gave a false 18 ns up pulse (-7.5 dBc) | the second pump's source and sink pulses nearly cancel, so a few ps of edge error changes the net kick on vbp, and ngspice's default charge tolerance leaves those nodes without step control | lock deck on a 20 ps maximum step, within 2% of 10 ps; spur -47.2, -52.6 and -44.5 dBc at tt, ss_hot and ff_cold (was -49.0, -51.4 and -41.5) |
| The ripple over a few periods read 14% low over two periods | a line fitted to the samples takes part of a sawtooth's fundamental | drift fitted to the means of pairs of periods, with known-answer tests |
| Each pump mismatch sample ran the whole pump bench, 4 to 5 CPU minutes, eight times | a sample run did not know it was one | a sample (SIGNOFF_SEED set) runs only the gain and lock decks that its two sampled rows need, 24 to 33 CPU s; a corner run takes about 1 CPU minute with the detector copies in their own short deck and the net charge over one settled cycle |
| Eight mismatch samples of the pump buffer's offset gave 12.5 mV at 3 sigma in a CI run after ctrlforce was resized (7.1 mV before, same circuit) | the samples draw new device values once the netlist ahead of cp changes, so eight samples of a design with little margin can fall either side of the row; the buffer's systematic offset also followed vctrl across the window, +4.6 mV at the low tap to -8.1 mV at the high tap, because a 5-transistor follower with 4 x 12/1 input devices and a 4 x 4/2 mirror has a loop gain of only about 37 | input pair 4 x 24/2 and mirror 4 x 8/4: systematic +2.1 to -4.4 mV across the window, samples within 8.2 mV at 3 sigma about the mean at tt, ss_hot and ff_cold (pump bench with 8 samples a corner); the bench prints vctrl less the buffer output, whose mean is positive at every corner, so a sign change fails the row rather than passing it. A 16-unit pair and mirror was tried first and raised the systematic offset to -4.0 mV at mid window |
| The pump bench's hold check read a 29 uV rising step of vctrl at ss, -40 C on 200 ps steps, against -0.02 uV on a fixed 20 ps step | the up and dn halves of each lock pulse move vctrl by tens of uV and cancel, and a coarse step leaves its error in the cycle's change | breakpoints every 100 ps for 1.6 ns after each reference edge; within 0.1 uV of the fixed 20 ps run at tt and at ss, -40 C, for under a third of its CPU |
| ffdac steered the wrong way. With code 32 and ffsign high vctrl fell at 41.3 kV/s at tt (27.6 at ss_hot, 67.8 at ff_cold), and with ffsign low it rose (pump bench rows `ffdac_source` and `ffdac_sink`, schematic). The ring's gain is negative, so the calibration's first push sped the ring up where the controller expects it to slow. On copies of the parameter files below with the unit's sign reversed, the logic bench's typical case never enabled the output at tt, ss_hot or ff_cold (37 of 151 checks failed) | M30, which joins vctrl to the NMOS sink array, was gated by sign, and M31 and the park device M34, which feed and park the PMOS source mirror, by signb. The model bench's fit kept only the magnitude of each sign's slope, and ffdac_model took its sign from the controller's port table, so the model and logic benches calibrated around a DAC that the circuit did not have, and the pump bench ran ffdac only off or idle | M30 on signb, M31 and M34 on sign, with M37 of the next row: +39.9 and -41.3 kV/s at tt, +27.2 and -27.6 at ss_hot, +63.5 and -67.7 at ff_cold. The fit keeps the unit's sign, the model takes it, and the fit stops where sign high sinks. On parameter files fitted again on the extracted vco the logic bench reads 287, 192 and 450 counts at tt, ss_hot and ff_cold |
| With the steering gates exchanged, the loop bench's forced run at ss_hot (vctrl forced to mid window, detector held, ring running, ffen and ffsign low) stopped at 54 ns with a time step too small, after 22 Newton iterations a time point against 4.3 before (CI run on 1d5c0e9; the same deck alone with ffsign high ran, as did the old cell) | a disabled DAC with sign low now joins vctrl through M30 to the sink array, whose six bit nodes float between off switches and off sinks a few uV above ground, and the reset state of `ff_code` is sign low, so the real loop idles there too. The old cell joined vctrl to the sink array only with sign high, which no loop bench ran | M37, as M30, in series with it and gated by en, so a disabled DAC parts vctrl from the sink array at either sign: the forced deck ran as the old cell did (4808 time points, 20782 iterations) |
| With M37 in place the loop bench at ss_hot read 43.3 ps of lock error, 33.1 ppm and 7.59 mW against 3.7 ps, 8.5 ppm and 5.10 mW before (`signoff sim signoff/pll.toml loop --corner ss_hot` on 3daf353); a 200 ns copy of its closed deck drew 7.58 mW, and 5.10 mW with the old cell | the closed deck's operating point settled on a false solution in the detector's wide-flag network (ramp at -943 V, w2 at 5107 V), which held for the whole run; the change in ffdac only moved Newton's path there | the loop bench's decks set that network's three nodes (w1, ramp, w2) to its idle level by `.nodeset`; the 200 ns copy then drew 5.10 mW with the new cell |

## Main pump at zero phase error

The attempts below were made on a scratch deck, not a project bench: pfd, cp and bias with the four ring stages held as the bias load, ref and div in phase through kit clock buffers, vctrl held at 0.417 of vdd by a source whose current gives the net charge, 5 ps steps, charge taken over four cycles. Rows 1 to 6 use today's ring (L = 0.3 um tails), where the new L = 2 um reference gives a 12.6 uA main pump at tt. Rows 7 and 8 use a scratch copy of bias and delay_cell with 58/2 um tails, where the pump is 0.05 of a tail (5.3 uA at tt). The five points are tt, ss_hot, ff_cold, ss at -40 C and 1.71 V, and ff at 125 C and 1.71 V, in that order.

| attempt | what failed | cause | fix |
|---|---|---|---|
| 1. Source switch on dnb, sink switch on up, idle branches into vbuf on dn and upb | -1.19 fC a cycle at tt (-95 ps) | dnb and upb lead dn and up by an inverter, so both idle branches break before make on one edge; the sink node fell to 0.17 V at every turn-on and was recharged from vctrl | idle sink gated by a local inverter of up |
| 2. As 1, idle sink on a local inverter of up | -2, -1, +13, -71 and +38 ps | the source's window is set by dnb's slow rising edge against a PMOS threshold, the sink's by up's sharp edge against an NMOS threshold, and the two shift apart at the crossings | switch both sides from signals of one kind |
| 3. Source switch on a local inverter of dn | +67 to +124 ps at all five points | a PMOS window against an NMOS window, now the other way | not kept |
| 4. Transmission gates driven by dn, dnb, up and upb | -175 to +48 ps | dnb and upb are the detector's first stage, with slow edges | not kept |
| 5. NMOS (lvt) steering on both sides, output switch on up or dn, idle switch on a local inverter of it | -15 to -2 ps at mid window, but -272 ps at the window top at ss, -40 C | the source's NMOS switch has 0.82 V of gate drive above a 0.89 V vctrl, so the source node rose 0.57 V above vctrl and squeezed the source | a PMOS of equal gate area beside every NMOS switch, driven by the local inverter |
| 6. As 5 with the PMOS halves | +7 ps at the window top at ss, -40 C; -13 to -2 ps at mid window | none at 12.6 uA | kept |
| 7. As 6 with the pump at 0.05 of an L = 2 um tail | -74 ps at tt | the switches' charge does not fall with the current | switches halved to 0.42/0.15 um: -7, +0.1, +0.7, -22 and +3 ps; with 15 mV forced on the buffer +10 and -24 ps at tt |
| 8. As 7, at the window ends | -171 ps at the top at ss, -40 C; +82 at its bottom; +45 at the bottom at ff, 125 C; -73 at the top at ff_cold | source and sink differ by 5 to 9% from channel-length modulation at L = 1 um, and the buffer sits up to 13 mV off while it absorbs that difference | mirrors at L = 2 um with the drains kept at W = 2 um: -100, +49, +48 and -59 ps; cascoded mirrors were tried once with a cascode bias that left the range at the crossings and are not done |

The drawn pump on the pump bench (`signoff sim signoff/pll.toml pump --corner C --samples 0`, with `--at temp=-40` on ss_hot and `--at temp=125 --at vdd=1.71` on ff_cold for the crossings) at mid window is shown below. The figures are taken on a copy of the project with the ring's resized bias.sch, delay_cell.sch, band_cap.sch and vco.spice, whose tails are 116/2 um; the pump reference is 12/2 um to match. The pump is 0.050 to 0.052 of a tail.

| figure | tt | ss_hot | ff_cold | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| main pump (uA) | 9.60 | 7.30 | 13.87 | 5.09 | 11.11 |
| net charge a cycle (fC) | +0.069 | +0.112 | +0.209 | -0.010 | +0.274 |
| with +15 and -15 mV on the buffer (fC) | +0.140, -0.002 | +0.198, +0.027 | +0.271, +0.147 | +0.066, -0.086 | +0.344, +0.205 |
| static offset, nominal and worst forced (ps) | 7.2, 14.6 | 15.3, 27.1 | 15.1, 19.6 | 2.0, 16.8 | 24.7, 30.9 |
| reference spur (dBc) | -49.0 | -51.4 | -41.4 | -43.6 | -62.3 |

The detector's dn pulse is 5 to 32 ps wider than its up pulse at half supply at every point on the scratch deck, and a pump with equal source and sink turns that into up to the same number of picoseconds of offset.

| what failed | cause | fix |
|---|---|---|
| Pump bench at ss, -40 C stopped with 6 edges in the gain window | the high tap in band 0 runs near 150 MHz there | gain run 70 ns |
| The first planted fault (source idle NMOS gated by dn) was not caught: 8 ps against 33 | the split lasts only the 0.5 ns pulse, and the pump current that the bench divides by moved with the fault | fault on the buffer's feedback, caught by the forced-offset row (175 ps against 39 ps at tt, today's ring) |
| The forced-offset copy refused that fault's netlist | it looked for the one gate on vctrl, and the fault adds a second | the copy finds the buffer input by name (M21) |
| With today's ring the drawn pump carried 0.10 to 0.23 of a tail, the ratio row missed (16 to 36%), ss_hot reached 56 ps of offset and the spur fell to -39 dBc at ss, -40 C | the L = 2 um reference does not track 0.3 um tails | none in cp; the rows hold with the ring's 116/2 um tails (above) |
| With a second pump of 3.9 to 4.0 times the main pump, no C1 met both the 1.4 MHz floor and 2 dB on the linear loop | on the resized ring k runs from 0.375 (ff_cold, N = 8) to 0.71, so the proportional path falls short of the floor at the low-k point once C1 is large enough for the peaking | 4.35 units and C1 = 80 pF: 1.43 to 1.98 MHz and 1.81 dB at most |
| Buffer offset 16.4 mV at three sigma over 8 mismatch samples at tt (samples -3.5 to +7.6 mV, sigma 4.3 mV) | the 12/1 um input pair and 4/2 um mirror have too little gate area for the kit's threshold mismatch | four of each in parallel (48/1 um pair, 16/2 um mirror): mean plus three sigma 7.1 mV (mean -0.07 mV, sigma 2.4 mV, samples -4.0 to +2.4 mV) on `signoff sim signoff/pll.toml pump --corner tt --samples 8` (schematic) |

## Static offset under mismatch

Row `pump_static_offset_mismatch` judges the pump bench's static offset (net charge a cycle over the main pump current, vctrl held at mid window) in 8 mismatch samples at tt, as mean plus and minus three sigma against 50 ps. On the cells before this work the samples ran from -36.1 to +13.6 ps (sigma 15.9 ps, mean less three sigma -53.5 ps, `signoff sim signoff/pll.toml pump --corner tt --samples 8`, schematic), with both pumps conducting for 576, 738 and 460 ps of the detector's reset at tt, ss_hot and ff_cold. One sigma of threshold on M6, M4, M7 and M5 alone moved the offset by 11.2, 10.1, 5.9 and 5.6 ps (scratch charge deck at tt, a gate-series source on one device per copy). The detector's own mismatch was found later to be as large: 16 mismatched detectors on one ref and div in a scratch deck at tt give a dn less up pulse width with sigma 20.4 ps on the old cells. The row stays pending.

| attempt | what failed | cause | fix |
|---|---|---|---|
| 1. Reset inverter at L = 0.15 um (was 0.5) and twice as wide, reset hold devices (Mr5, Md5) twice as wide: overlap 289, 393 and 222 ps at tt, ss_hot and ff_cold, no dead zone (charge over lead 0.83 to 1.11 of the pump current at 10 to 80 ps either way, scratch run of the model bench's detector deck) | the nominal offset read -12.9 ps at tt | the switches leave about -0.13 fC a cycle on vctrl at every overlap, which the old detector's dn pulse, 10 ps longer than its up pulse, had offset | main source 2.5% wider and main sink 2.5% narrower: nominal +0.4, +4.6 and +8.4 ps at tt, ss_hot and ff_cold, main pump current within 0.5% of before. Kept |
| 1, samples | the first 8 samples gave -16.0 to +5.8 ps (sigma 7.3 ps, -25.2 and +18.4 ps at three sigma), but the same circuit gave -25.0 to +36.6 ps (sigma 25.7 ps, -71.6 and +82.5 ps) once the charge deck drove hold through a kit buffer, which draws every later device anew; seven samples at ss_hot ran from -35.6 to +62.2 ps (sigma 43 ps) | the detector's mismatch: 16 mismatched detectors give a dn less up width with sigma 11.9 ps (20.4 before), and 16 whole copies of detector, pump, bias and held stages give an offset with sigma 12.5 ps, against 20.6 ps on the old cells with the same draws (scratch decks at tt), so three sigma is near 40 ps before the mean and 8 samples fall either side of 50 | open |
| 2. Main pump mirrors at 4/4 um (M6, and M7 from a 4/4 branch of its own so that the second pump's reference stays), or 2 x 2 series-parallel units of 2/2 um | the main pump fell 5 to 8% and the net charge moved by -0.13 to -0.18 fC a cycle at tt | the longer channel carries less current at the same W/L, and the larger drains change the switches' charge | not kept |
| 3. Reset pull devices (Mr3, Md3) twice as wide as well, overlap 273 ps at tt | the detector fired again about 2 ns after each reset at ss, -40 C, 1.71 V, and the bench timed that pulse as its 4 ns pulse (`wide_long` missed) | with ref high the precharge node a_r floats above vdd and shares its charge through Mr2 with n1_r when the short reset ends; the wider pull device lifts n1_r to about 0.9 V, and Mr7 pulls upb down against the weak keeper | kept at minimum width; no second pulse at the five points, sf or the passives crossings, and the bench now stops when a detector output rises other than once a reference edge |
| 4. Detector clock path (Mr6 to Mr9, Md6 to Md9) two and four times as wide | dn less up width sigma 9.5 and 10.9 ps against 11.9 (16 detectors, scratch) | the reset edge's spread grows as the rising edge's falls | not taken to the bench |
| Without the wider reset hold devices (inverter change alone, overlap 349 ps at tt) | 16 whole copies give sigma 15.4 ps against 12.5 | less overlap cut and a wider detector spread (14.2 ps) | not kept |
| 5. Main pump and buffer on a reference of their own, main source and sink at 1 unit ± 5.75% ("Static offset at the hot, low-supply crossing") | samples -27.6 to +34.2 ps (mean +6.0, sigma 23.9 ps), -65.8 and +77.9 ps at three sigma against -54.8 and +112.1 before (`signoff sim signoff/pll.toml pump --corner tt --samples 8`, schematic) | the nominal offset at tt fell from +24.0 to +0.5 ps, so the mean no longer adds to the spread on the high side; the spread is still the detector's and the main pump's own mismatch | kept; row open |
| One ss_hot mismatch sample stopped the charge deck at the release of hold, and then the lock deck at 101 ns, with a time step too small (`--corner ss_hot --samples 8`) | trapezoidal ringing of up and dn between pulses that grows over 20 ps steps with the doubled reset hold devices; the same sample with Gear, with the old detector or without the wider hold devices runs, and at ngspice's default tolerance up and dn stay low through the release | the charge deck drives hold through a kit buffer, which cures that deck; the lock deck at that sample is open (the row's samples run at tt, where all 8 run) |

## Static offset at the hot, low-supply crossing

At ff transistors, low R and C, 1.71 V and 125 °C the pump bench read a static offset of 45.7 ps (+0.512 fC a cycle) and 52.0 ps with 15 mV on the buffer. We separated the net charge on a scratch copy of the bench's charge deck (pfd, cp, bias and the four held stages, ref and div in phase, vctrl held at mid window, 0.686 V, by a source; an ammeter in series with cp's vbp pin; schematic). The second pump's own net charge goes into vbp, where the bias output stage absorbs it, so it can only reach vctrl through something it shares with the main pump.

| case at ff, 125 °C, 1.71 V (scratch) | net charge on vctrl (fC a cycle) |
|---|---|
| cells as drawn | +0.514 |
| second pump's mirrors gated off, switches kept | -0.006 |
| vbp held by a source | +0.532 |
| second source's gate on a one-way copy of pref | +0.206 |
| second sink's gate on a one-way copy of nref | +0.102 |
| both on a reference branch of their own | -0.206 |

The one-way copies are controlled sources in the scratch deck only. The detector's pulses are the same in every case (up 337 ps, dn 326 ps wide at half supply) but the second, where the idle switches carry no current and up and dn move to 308 and 315 ps. Holding vbp changes nothing, so vbp is not the path. The second source idles through M27 into vss with its drain at 1.39 V, where M25 is in triode, and swings to vbp (0.69 V) at every pulse; the second sink idles at 0.80 V and dips to 0.21 V at turn-on before it reaches vbp. The gate charge of those 18-unit mirrors moved pref by 29 mV and nref by 42 mV during the pulse, and through them the main pump's current by several percent while it was switched onto vctrl. The same coupling gives +0.42 fC at tt, so it is also most of the +24 ps that the pump bench has read at tt since the noise sizing (Noise, above).

| attempt | what failed | cause | fix |
|---|---|---|---|
| 1. Main pump (M6, M7) and buffer tail (M20) on a copy of the reference (M34 to M39 as M1 to M5 and the floor M33), the second pump left on pref and nref | -0.19, -0.21 and -0.22 fC a cycle at tt, ff, 125 °C, 1.71 V and ss_hot, about -20 ps (scratch, as above) | with the kick gone, the main switches' charge and the detector's up pulse, about 11 ps longer than dn with the second pump's switch loads on dnb and up, are larger than the source's 5% over the sink returns over the reset overlap | kept, with attempt 2 |
| 2. As 1, main source 1 unit + 5.75% and main sink 1 unit - 5.75% (2.115 and 1.885 um) | none; the trim moves the net charge by +0.14 to +0.17 fC for each 0.05 um either way at all three points, with zero between 2.112 and 2.119 um | | kept. Figures below |

Pump bench on the final cells (`signoff sim signoff/pll.toml pump --corner C --samples 0`, and the ff and ss crossings by `cross.sh` with a `crossing_header.py` header; schematic). The main pump's current moves by less than 1% and the second pump's by less than 0.6%.

| figure | tt | ss_hot | ff_cold | ff, 125 °C, 1.71 V, low R and C | ss, -40 °C, 1.71 V, high R and C |
|---|---|---|---|---|---|
| static offset, before (ps) | 24.0 | 32.8 | 33.1 | 45.7 | |
| static offset (ps) | 0.5 | 1.4 | 9.8 | 1.0 | 6.8 |
| with 15 mV on the buffer, before (ps) | 31.4 | 44.9 | 37.6 | 52.0 | |
| with 15 mV on the buffer (ps) | 7.9 | 13.4 | 14.2 | 7.2 | 22.0 |
| reference spur, before (dBc) | -43.9 | -48.8 | -42.0 | -56.2 | |
| reference spur (dBc) | -44.1 | -49.0 | -42.3 | -55.3 | -40.2 |
| main pump ratio across the window (%) | 3.9 | 1.4 | 2.4 | 6.4 | 0.4 |
| second over main pump across the window (%) | 1.5 | 2.0 | 1.2 | 3.0 | 3.0 |
| sink less source, main pump (%) | -12.1 | -12.2 | -12.0 | -12.0 | -13.1 |

At the two other crossings (ss, 125 °C, 1.71 V, low R and C, and ff, -40 °C, 1.89 V, high R and C, by `cross.sh`) the static offset reads 1.4 and 9.8 ps, 13.5 and 14.2 ps with 15 mV on the buffer, and the spur -47.1 and -43.7 dBc. The model bench at ff_cold on these cells (`signoff sim signoff/pll.toml model --corner ff_cold`, schematic) reads peaking_n8 1.67 dB against 2 (1.69 before) and meets every row. The second pump's mirrors still idle far from vbp, which costs only ripple on vbp now. Parking them nearer vbp (a wider M27, or idle paths into a node held near vbp) was not tried.

## Whole loop

| what failed | cause | fix |
|---|---|---|
| Closed loop at tt ran 32 minutes for 2.5 us, over the 25 minutes that trigger the two-run form | 474 MOSFETs at about 11 ms a time point with 25 ps steps (100,000 points) | pfd, mmd and outgate cut by 57 devices, and the closed run steps at 40 ps (31 a VCO cycle), since the loop sets its frequency; the open-loop points still run at 50 steps a cycle |
| Lock at tt, attempt 1 (detector fixed, main pump at 0.05 of a tail): lock error 162 ps, frequency error 34 ppm | a static offset from the pumps' net charge at zero phase error, -0.51 fC a cycle (-88 ps at 5.8 uA; scratch transient of pfd and cp with vctrl and vbp held by sources, ref and div in phase, 5 ps steps, not a project bench), on top of a slow tail: damping near 1.35 with the measured 1.64 GHz/V leaves a pole near 0.7 us | see attempts 2 and 3 |
| Lock at tt, attempt 2 (main pump doubled for damping near 1): lock error 217 ps | the net charge grew to -1.88 fC a cycle with the larger mirror drains, so the offset rose to -210 ps; idle paths steering the main pump into vbp only took it to -1.25 fC | main pump back to one unit |
| Lock at tt, attempt 3 (main pump source trimmed from 2.0 to 2.35 um for zero net charge at tt) | the trim holds at tt only: the same test gives +1.1 fC a cycle at ss_hot and +0.6 fC at ff_cold, where the untrimmed pump gave +0.31 and -0.20 | met at tt (33 ps, 34 ppm) and at ss_hot (51 ps); ff_cold settles with a +140 ps offset (163 ps), so the every-corner lock row stays open for a pump whose net charge is zero at every corner |
| The 2 ns phase step came out as 4.7 to 16 ns | the first divider edge was taken from a held run whose DC start put the divider's dynamic nodes in another state | the start run is the closed deck itself with the reference edge moved past its end |

| Divider count with vctrl forced and the detector held reads 1.1 MHz (tt) and 1.5 MHz (ff_cold) above the open-loop oscillator bench, more than one 0.78 MHz count | not found: vctrl agrees within 0.1 mV; attempt 1 gave the oscillator bench the real divider and output gate as loads, which moved its figure by 0.01 MHz | open, row `hold_count` pending |
| Divider count with vctrl forced, attempt 2 (open ring and forced core on one 25 ps step and one 40 to 200 ns window, band by the sequencer's rule): 0.19 MHz at tt, 1.24 MHz at ss_hot, 1.51 MHz at ff_cold | at ff_cold the core hangs C1, C2, the held pumps and the feed-forward DAC on vctrl, vbp and vbn, which the open ring lacks: with them added to the open ring in a scratch deck it reads the forced count within 0.01 MHz (617.587 against 617.59 MHz). At ss_hot the pumps and DAC leak at 125 C and raise vctrl by 1.1 mV through the ladder, which moves the ring by only 0.1 MHz; the other 1.2 MHz is not found (tie resistors on the band and ratio bits, the detector's load on div and the missing wire loads were not probed) | open, row `hold_count` pending; the oscillator bench must load the bias nodes as the core does |
| The first tt timing run of the whole deck slipped cycles (81.6 ps, 42 ppm, vctrl moving the wrong way) | the operating point left the detector's flip-flops in an arbitrary state | the detector is held from t = 0 and released 2 ns before the first reference edge in every closed run |
| Some open-ring points never found an operating point and ran ngspice's transient operating point for many minutes | only the output stage's nodes were given initial values | the three inner ring stages are set as well |
| At ff_cold the loop bench locked in band 1, and a single secant from mid window extrapolated vctrl by 140 mV | the band was chosen as the one nearest 800 MHz at mid window, not by the sequencer's rule | band by the sequencer's rule (band 2 at ff_cold, 152 MHz margin), and the secant repeats until two points bracket 800 MHz |
| The two-run form at ff_cold drifted about 40 ps a cycle in its ten transistor cycles | the behavioural ring settles 2.9 mV above the transistor loop (0.6164 against 0.6135 V), because the loop's C2 and pump mirrors shift vbp and vbn | the stand-in ring is centred on the whole transistor deck's held start (frequency, vctrl, and vbp read from the stand-in deck), with the secant slope split by the measured vbp share as the model has it; it settles 0.09, 0.24 and 0.13 mV below the transistor loop at ff_cold, tt and ss_hot, and the check runs drift 1.6, 2.3 and 4.1 ps a cycle (loop bench, two-run form) |
| The loop bench's band search took 252 CPU s at ff_cold (CI run) | it walked from band 0, whose runs near 2.2 GHz need 11 ps steps, through all four bands | the search starts in band 2 and stops where the side that limits the margin changes; same band by the sequencer's rule, 63 to 97 s at ff_cold |
| The whole form at ff_cold read 52.3 ppm of frequency error against 1.4 and 2.8 at tt and ss_hot | the figure uses the first and last clk_out edge, and at ff_cold single edges scatter by 6 ps rms (held as well as closed, 10 % of steps under 20 ps); a least-squares fit over the window gives -0.7 ppm | open: a fit over every edge of the window in `frequency_error_ppm`; ff_cold now takes the two-run form |
| Spur and gain on the pump bench were taken in band 1, whose low end sits near 800 MHz at tt | the bench read the band code as b1 b0 = 0 1 where band 0 (no switched capacitance) is the glide band at tt | gain measured in band 0, the highest-gain band, between its mid and high taps around 800 MHz; the spur went from -75 to -72 dBc |
| The first agreement figure at tt was 14.4% (loop bench on the CI run's tt waves) | the closed deck held at its start vctrl runs 0.3% slower than the open ring at the same vctrl (797.6 against 800.0 MHz), which drifts the phase by about 60 ps a reference cycle until the integral path has moved vctrl, and the model started at 800 MHz | the model's ring is fitted on the closed deck's own held start run, and the detector at the start vctrl; 1.7%, 4.0% and 5.1% at tt, ss_hot and ff_cold |
| A closed run on 80 ps steps instead of 40 ps read 138 ps of lock error and 160 ppm at tt (17.5 ps and 17.4 ppm on 40 ps, same start) | the ring runs 1.2% slow on the coarser step | 40 ps kept |
| Held mid and forced runs on 32 ps steps moved the forced count error at ff_cold from 0.017 to 0.127 MHz | the count window catches the coarser ring differently | 25 ps kept |
| Two tt closed runs whose starts were 1.3 mV apart gave 17.5 and 34.5 ps of lock error | vctrl still moves at 2.5 us, so the last 20 cycles hold a slow tail of the static offset | both inside the 100 ps row; the lock figure is read as the worst of the last 20 cycles |
| The whole deck's closed run costs about 15 ms of CPU a time point, and one CI run was 147 to 171 CPU minutes against 120 (CPU attempt 1: KLU in place of Sparse 1.3 on the tt closed deck, 0.3 us from the same start, run side by side) | 138 against 140 CPU s, identical waveforms: the time goes into the BSIM4 device evaluations of 460 MOSFETs, not into the matrix solve | not kept |
| CPU attempt 2 on the same 0.3 us deck: device bypass (`.options bypass=1`) | 81 against 107 CPU s at the same load, but the divider and clk_out edges moved by up to 46 ps against the run without bypass, which is half the lock row | not kept; the deck's size stays the lever (`deck_size`) |
| The loop bench stopped at any corner that its record of solo timings did not name (sf, 27 °C, 1.8 V, and the crossings unless `LOOP_FORM` was given), and the record no longer matched the deck: the tt closed deck of the CI run on 41dda55 took 1596 CPU s there and 830 s when run again at a lower load | the form was read by corner name from CPU seconds measured earlier, which move with the machine's load and go stale when the circuits change | the bench counts the held start's Newton iterations before the closed run, projects them to 2.5 us and takes the two-run form past 640,000 (Model agreement, Choice of form); 352,833, 313,056 and 697,278 at tt, ss_hot and ff_cold from the held start decks of that CI run |

## Divider and output gate

| what failed | cause | fix |
|---|---|---|
| Divider counted 7 instead of 9 | the output node of cells 1 to 3 floats for several input periods and was kicked 0.6 V by the clock PMOS's channel | clock PMOS moved next to the switching node, so devices gated by floating nodes keep their channel at a rail |
| Modulus pulse lost | charge sharing when the clock NMOS sat at the top of the evaluate stack dropped the precharged node to 0.8 V | clock NMOS back at vss |
| 99 runts at 800 MHz on clk_out | dlclkp_1 alone into clkbuf_16 and 50 fF peaked at 1.2 V with 0.28 ns pulses | two-inverter driver after the gate |
| Divider counted 23 and 15 for N = 31 with the ring at 148 MHz (ss, 125 C) and at 45 MHz (ss, -40 C), found by the divider bench's float case | b2 and the shared foot charged near vdd minus a threshold while clk3 was low, and xb fell as out rose before yb discharged | attempt 1, a clocked device on top of the stack, broke the 800 MHz counts by charge sharing; attempt 2, an own 2.52 um foot with the stack at 1.68 um, counted right but set3_n dipped 0.397 V; kept: the same with M22 at 0.84 um, every divider row met at five points |
| The output gate's shortest clk_out period read 0.98 to 1.02 ns after the flicker resize (CI run), against 1.19 ns | the gate case presets vctrl from a table of vdd fractions for about 785 MHz in band 0, and on the faster resized ring those fractions gave near 1 GHz | fractions taken again from the osc bench's points on the resized ring, with the glide band at ff_cold where band 0 stays above 900 MHz inside the window; 1.276, 1.270 and 1.269 ns at tt, ss_hot and ff_cold (gate deck alone on the CI run's corner netlists) |
| With the classic extension gates, 16 counted as 8 and 8 as 4 across ratio 15/16 and 7/8 | a bypassed cell keeps dividing and is at an unrelated state when its ratio returns | `set_n` holds each bypassed cell in its start-of-cycle state; `count_errors` 0 at every corner |
| The divider bench took 8.2, 9.2 and 13.6 CPU minutes at tt, ss_hot and ff_cold | the kit was parsed by four ngspice processes, and the float run cost about 25 ms a time point | the toggle and float runs share one ngspice session on a divider pair, with the second divider's retimed word preset by transmission gates; count and toggle runs on 16 steps a cycle |
| Gate and float runs on 32 and 16 steps a cycle moved the shortest clk_out period at ff_cold by 15 ps and the set3_n droop at ss_hot by 9 mV | the coarser steps, for about 13% less CPU in those decks, because Newton iterations at the clock edges and not the step bound set the cost | gate deck kept at 50 steps a cycle and float run at 32 |
| The divider bench took 424 and 716 CPU s at tt and ff_cold (load 1 to 4.5) | the toggle sweep ran all three points though 3.0 GHz passed, the 15-16-15 and 7-8-7 runs carried a doubled leading word and a full-ratio uncounted first period, and the gate run had 20 ns after the last reset | sweep from the top down to the first point where both ratios pass, uncounted period at the lowest ratio with the same cells idle, 8 ns tail: 348 and 538 CPU s |
| Gate events moved from 32 to 20 ns gave gate_failures 1 at ss, -40 C | with a 1.85 ns clock the final reset came 16.6 ns after the last enable rise, inside the 12-period restart window | events kept from 32 ns; the timeline is fitted to about 785 MHz and stays phase-marginal on slower clocks |
| divider_toggle read 2.25 GHz at ss, -40 C, under its 2.44 GHz limit | no sweep point between 2.25 and 3.0 GHz, and the divider gives no output edge at 3.0 GHz there | 2.5 GHz point, run only where 3.0 GHz fails: 2.5 GHz |
| The divider bench stopped at any corner but tt, ss_hot and ff_cold, and after a change of the ring it would have run its gate and float cases on stale figures without failing (design review B21) | the gate case read its band and vctrl fraction for about 785 MHz, and the float case the ring's lowest frequency, from tables copied from earlier osc bench runs by corner name | the gate deck's session first runs the open ring through ctrlforce: the high tap of each band from band 0 until one comes down to 785 MHz, vctrl there by secant from its mid and high taps to within 0.5%, and band 3 at the high tap for the ring's lowest frequency. The float case runs 30% below that frequency. At ss_hot its set3_n departure moved from 0.228 to 0.221 V with the clock (123 against 148 MHz), because the departure is set by kicks at clock edges and scatters by about 15 mV with the clock (0.218 to 0.233 V from 123 to 600 MHz in float runs alone) |
| The ring search added four to six open-ring runs to the divider bench, each with an operating point solved by gmin stepping (40 to 118 CPU s a corner), against 348 and 538 CPU s for the whole bench at tt and ff_cold in the CI run | the pair deck took its ratio words through ten clock buffers that never switch (100 of its 410 MOSFETs), and the count runs' padding PWL corners fell inside the runs, each a breakpoint that cuts the time step | ratio words from 10 ohm ties, as the loop bench's control word (float run alone 47 against 69 CPU s at tt and 39 against 63 at ss_hot, the N = 31 departure within 3 mV); padding after the end of each run (1777 against 1876 time points in a 15-16-15 run, 13.6 against 16.6 CPU s); first guesses of the mid tap and band 3 from the measured high tap, which spared a second run at tt and ff_cold; the gate run in its own deck without ctrlforce, whose idle ladder made that run cost 83 against 64 CPU s at tt (run alone). KLU in the count deck (16.4 against 16.6 s) and held inner ring stages in the operating point (2172 against 2195 Newton iterations) gave nothing. The bench then took 405, 335 and 536 CPU s at tt, ss_hot and ff_cold (old bench 408 s at tt on the same machine) |
| At ff, 125 °C, 1.71 V the divider bench's float run at ratio 31, with its clock 30% below the ring's lowest frequency (254 MHz), gave no divider edge in 383 ns, so the bench stopped without figures (run directly with a crossing_header.py header) | not set3_n, which stayed within 0.25 V of vdd. In a scratch transient of the divider alone there (245 MHz, ratio 31), xa of the fourth cell floated low while clk3 was high, and the leakage of the clock PMOS M4 lifted it by 0.55 V in 14 ns. M9 then drained ya, a rose and the cell's output fell inside its clock's high phase, so the fourth cell divided by one and no modulus pulse reached the first cell. The same cells counted right down to 275 MHz there | attempt 2, kept: M4 is hvt, with no device added: scratch transients count 31 and 15 right down to 200 MHz there (180 MHz gives no divider edge) and the toggle pair at ss, -40 °C, 1.71 V still reaches 2.6 GHz. The divider bench then met every row at tt, ss_hot and ff_cold (`signoff sim`) and at ff, 125 °C, ss, -40 °C and sf, 27 °C (run directly): float run at 253.4 MHz at ff, 125 °C with set3_n departing 0.238 V and no count error, toggle 2.5 GHz at ss, -40 °C, as before |
| Attempt 1: a weak NMOS keeper on xa, in three forms (scratch transients at ff, 125 °C, 1.71 V from 180 to 335 MHz, and of the toggle pair at ss, -40 °C, 1.71 V, high R and C, where the cell before reached 2.6 GHz and failed at 2.7) | every form races ya at the clock edge when xa is high. From xa to foot gated by ya: L = 0.15 counted 3 for 31 at 300 MHz, L = 0.3 and 1 um failed at 2.5 GHz, L = 0.5 failed at 2.55 GHz and counted 27 for 31 at 54 MHz (ss, -40 °C). From xa to foot gated by clk: 30 for 31 at 2.5 GHz. From xa to a5 gated by clk: L = 0.3 failed at 2.5 GHz, and L = 0.5 counted 23 for 31 at 245 MHz (ff, 125 °C), because with ya low it draws current from a through M12 while the first stage pulls xa low, and L = 1 um reached only 2.55 GHz. At L = 0.7 it reached 2.6 GHz and the bench met the float run at ff, 125 °C (253.4 MHz, departure 0.239 V), but at ss, -40 °C its float run at 54 MHz stopped with two divider edges: foot charged to 1.27 V through the long low phase, the keeper pulled xa of the second cell low before ya fell, and ya stuck at 1.04 V | not kept; each form also added four devices to the loop deck |

## Logic and model

| what failed | cause | fix |
|---|---|---|
| Without feed-forward the behavioural ramp left 2.6 ns of mean offset and settled at +115 and -129 ppm | a type II loop tracks a ramp with a standing phase offset | feed-forward current into C1 during the ramp; 0.19 and 0.28 ppm |
| Icarus rejected tasks with array arguments and arrays of real constants in a package | tool limitation | module-level expected arrays and one constant per band read through functions |
| The closed loop in Icarus ran at about 1 s of CPU per simulated microsecond | automatic functions and system calls on every 50 ps step | the ring is stepped on its own edges with its frequency cached, about 0.025 s per microsecond |
| The register block's rate limit of 268435 refused twice the specification's ramp rate word (2 x 134218) | off by one | limit 268436 |
| The first model fit took 6.5 CPU minutes | the ring with divider, output gate and buffer costs about 7 ms a time step against 0.4 ms with d2s alone | loaded runs only at mid window in each band, their ratio applied to the band's other points (the load moves the frequency by at most 0.03%, printed as `load_shift_pct`) |
| The detector's charge a cycle scattered by 0.1 fC at ngspice's default tolerance, and wandered by 1 fC at ff_cold | trap ringing on vbn with vctrl held by a source | reltol 1e-4 and Gear for that run; the fit fails if the zero-offset cycles differ by more than 0.1 fC |
| The bandwidth sweep refused ss_hot after 6 us of acquisition | 21 ps of divider-edge movement still present | acquisition 8 us, lock check 40 ps |
| After the flicker resize, the new pumps and C1 = 80 pF, the model bench gave a ramp error of 0.203% at tt (row 0.2%) and 0.303% with 496 ppm of settling at ss_hot | FF_GAIN 2400 in every band gave codes 4 to 8, which carried 0.7 to 0.85 of the 1.7 uA that the ramp needs out of C1 at tt and 0.35 of 1.23 uA at ss_hot. The loop held the rest as a mean detector offset of 1.3 to 1.4 ns at tt and 2.6 to 2.9 ns at ss_hot (probe of the model ramp run), and the 24-bit shift left no 12-bit gain for the 10 to 30 codes needed | shift 21 with a rounded code, INV as N^-1.5, per-band FF_GAIN from the tt fit, and each band's gain scaled by its typical over measured count span after band search. Model bench (`signoff sim signoff/pll.toml model`) on the schematic: 0.134% and 23.6 ppm at tt, 0.095% and 47.8 ppm at ss_hot, 0.069% and 3.0 ppm at ff_cold |
| The ffdac model computed its current only when code, sign or enable changed, so a push of 128 cycles at one code used a stale current | the transistor ffdac mirrors vbn and follows vctrl all the time | the model follows vctrl; with the same codes the model bench's ramp error at tt rose from 0.134% to 0.187% |
| With the calibrated gain the model bench's ramp error read 0.187% at tt (row 0.2%) | the feed-forward code was rounded to whole codes and held for each integer of N, and one code is 4 to 10% of the ramp's charge; a dither without an interpolated table read 0.193% | the 1/N^1.5 table is interpolated with 8 fraction bits of N and the code's fraction is dithered by a first-order accumulator; 0.163%, 0.078% and 0.074% at tt, ss_hot and ff_cold (model bench). The tt figure was then set by the model's piecewise-linear band curve, whose gain steps by 23% at 752.7 MHz in band 1 |
| One push of ffdac from a single end of the glide gave a gain error of -9% to +11% at ss_hot (estimate from the model's equations) | the ring's gain and the pump current change along the glide | pushes from both ends, 800 MHz sourcing and 600 MHz sinking, within 1.7% of the model's need at tt, ss_hot and ff_cold (logic bench) |
| The committed tt parameter file differed from a fresh fit in four detector keys | it was generated before the last pump change | the files in tests/cases are generated again from the final circuits |
| The model's band curve was piecewise linear through five points, so the ring's gain stepped at every point (23% at 752.7 MHz in the tt glide band), and that step alone set the ramp row at tt (0.164%) | a straight line between fitted points | monotone cubic band curves (Fritsch-Carlson) whose derivative is the gain; 0.085% at tt |
| The model's share of ring gain through vbp was one number fitted at mid window, 0.61 at tt, where the 800 MHz point has 1.06 (0.51 at ss_hot against 0.52), so the N = 16 rows at tt were judged on a 1.24 MHz loop where the transistor loop runs near 1.9 MHz | k was fitted once, at one point | k fitted at every band and point and interpolated as the band curve is; the model's N = 16 loop at tt is now 1.92 MHz, and peaking_n8 at ff_cold reads 1.90 dB against 2 |
| The planted fault with C1 at a quarter was not caught in the CI run: the model bench stopped at tt, ss_hot and ff_cold | the feed-forward calibration read four times the typical count change and ended in cal_fail, as it should, so the ramp testbench never saw the output enabled and stopped, and a stopped bench gives no figure | the planted circuit fault for a model row is now the second pump drawn with two units in place of four (tests/faults/pump_second_half.patch, aimed at peaking_n8) |
| Model bench, vbp share from pushed parts of 11 cycles with 3 edges skipped put peaking_n8 at ff_cold at 1.930 dB | at 50 steps a cycle the period carries a ripple of up to 10 ps while vbp settles, so the share in band 3 scatters by 1 to 2 % with the window | 14 cycles with 6 skipped, within 1 % of 30-cycle parts; peaking_n8 1.905 dB |
| A loaded-ring window of 10 cycles read load_shift_pct 0.061 % at tt against 0.0085 % | the loads change the ring's start, so a short loaded run does not compare with a long unloaded one | the loaded runs keep the 14-cycle held part |
| Ring decks rerun by hand outside signoff gave frequencies 1.7 % off | they lacked the run's `.spiceinit` (`set ngbehavior=hsa`) | set `SPICE_USERINIT_DIR` to the run's spice folder |
| Loop bench at ss, -40 C: the fitted model stopped on 124 divider assertions (input period 1.235 ns under its limit) | the model bench's divider fit tried only 0.8 and 3.0 GHz; the divider there reaches 2.25 GHz, so its fitted limit fell to 0.8 GHz, under the loop's own overshoot | divider fit at 0.8, 1.2, 2.0 and 3.0 GHz |
| Loop bench at ff, 125 C, 1.71 V: the detector fit found `wide` set at every swept pulse | the flag sets at a 2.5 ns up pulse there, and the sweep began at a 2.0 ns offset (2.54 ns pulse) | offsets from 1.4 to 4.4 ns in 0.3 ns steps; over corners and crossings the flag sets between 2.5 and 4.4 ns |
| With the band weights of 1.75, 2 and 3 units the logic bench failed `target_write_n8` on the ff_cold parameter file: after a TARGET write to N = 8 the output was never enabled again (CI run on 2b7fe0d) | band 3 started at 385.5 MHz at ff_cold and 389 MHz at ff, 125 °C, 1.71 V, so no band held 400 MHz with the band choice's 25-count (19.5 MHz) guard, which asks for 380.5 MHz or less; the osc row (400 MHz) was met, and the band plan had aimed the lowest band between 360 and 395 MHz | C3 at 3.5 units (three plates of 2.28 x 2.66 um): band 3 starts at 368.3 MHz at ff_cold and 372.8 MHz at ff, 125 °C, 1.71 V (osc bench), and the logic bench on parameter files generated again gives 0 failures |
| The same logic bench run failed `cal_reading_high` at tt: the calibration reading was 759 counts, inside its 768 bound, so `cal_fail` was rightly not raised | the case scaled the ffdac unit by a fixed 2.6, which put the old fit's reading of 307 beyond 768 but the new fit's 292 just inside it | each factor is worked out from the fit's own reading, to put it 30% beyond its bound |


## Noise

| what failed | cause | fix |
|---|---|---|
| The first noise-bench runs kicked the ring 10 ns into the transient and gave 60.1 ps at ss_hot from an unsteady cycle | the bias generator's vbn still rang | the kicks wait ten decay times of the bias ringing (30 to 150 ns), and the bench stops if the periods without kicks spread by more than 0.2% |
| On the cells before the flicker resize, vbn rang at 465 MHz at tt and 432 MHz at ss_hot and oscillated on its own at 819 MHz (75 mV peak to peak) at ff_cold; at ss_hot the running ring pumped the mode into a growing period-2 alternation | the replica loop of the bias generator is barely damped with 10 fF on vbn (checked with Gear and with the start-up device removed; 200 fF on vbn damped it in a scratch run) | the resized bias (long tails, about 10 pF on vbn, amplifier tail 24/1) does not ring at tt (0.0002 of the swing left after 40 ns); the noise bench prints the ringing left at every corner |
| Replica and output-stage tails and the amplifier's mirror at L = 4 um, W/L kept, gave 19.5 ps at ss_hot against 19.2 (noise bench, attempt 2) | at 0.2 to 3 MHz the tails' noise is mostly white (flicker is 25% of it at 1 MHz at ss_hot), and length does not reduce it; the slower mirror left 0.058 of a vbn kick after 40 ns, and the 800 MHz point moved 19 mV lower in vctrl | not kept |
| With the replica built as two stages in parallel the jitter at ss_hot was 17.6 ps (9.3 at tt, 13.5 at ff_cold; noise bench, attempt 3) | the replica's white noise at the ring tails halves, but the amplifier and output stage are unchanged, and the ring alone gives about 12 ps | kept, at 0.56 mW more at tt; row still open. The budget says a proportional path about 35% stronger at ss_hot alone, or a switching pair at L = 0.4 um paid in speed, would close it |
| The jitter at ss_hot was 18.1 ps against 15, and 12 ps is wanted on the schematic so that the drawn ring keeps the row (noise bench at ss_hot on the cells of c88633f: ring 50.1%, bias 49.0%, pumps 0.8% of the jitter power; inside the bias cell at 1 MHz the output-stage tail XM12 28%, the replica tail XM9 28%, the amplifier's mirror XM4 and XM5 26%, XM10 6%; at tt 9.3 ps with ring 50.7%, bias 48.4%, XM12 55% and XM10 18% of the bias) | at ss_hot the glide band is band 0, where the ring runs on its smallest current, and the switching pair's flicker at L = 0.3 um was about 38% of the jitter power; the vbp output stage, at half a tail, drove its noise through a 5.2 kOhm output resistance | attempt 4, kept: pair at L = 0.45 um (W kept), loads 3.3/0.4 and tails 160/2 (1.375 times) so that band 0 keeps its speed; output stage at three half stages; second pump at 18 units with switches twice as wide, and C2 at 10 units, so that R_b·I2 and R_b·C2 stay near their old values; C1 kept at 80 pF. With the band units scaled by 1.175 as a stand-in and the amplifier at three units, the noise bench gave 11.5 ps at ss_hot (ring 59.6%, bias 38.1%, pumps 1.9%; XM9 43.7%, XM12 17.7%, XM4 and XM5 20.0%, XM6 and XM7 10.5%, XM10 4.5% of the bias), 5.9 ps at tt (ring 65.9%, bias 32.2%, pumps 1.3%) and 7.4 ps at ff_cold (ring 60.3%, bias 38.4%, pumps 1.1%). The amplifier went back to one unit for power (next rows), which gives 12.6 ps at ss_hot (ring 53.0%, bias 45.2%, pumps 1.5%; XM4 and XM5 40.7%, XM9 29.7%, XM12 12.1% of the bias). The 15 ps row is met at every corner; the 12 ps aim is missed by 0.6 ps |
| With the amplifier at three units the loop bench read 9.36 mW at tt, 800 MHz, against 9 mW, and the osc bench 7.49 mW for the ring and bias (both with the stand-in band units) | the amplifier's tail M3 is driven from vctrl, which sits near 0.5 V at tt, so each unit draws far more at tt than the 11 uA it was sized for at ss cold | amplifier back to one unit: the loop bench reads 8.31 mW at tt (against 5.23 mW before the sizing, so the sizing costs about 3.1 mW; the 6 mW stretch row is missed) |
| After the sizing the pump bench at tt read a static offset of 56 ps (64 ps with 15 mV on the buffer) against 50, from 0.55 fC a cycle at zero offset against 0.03 before, and the loop bench's phase error at tt rose from 28 ps after 0.6 us to 154 ps at the end of the closed run, against 100 | it comes with the tripled output stage and second pump: with the output stage at one unit of the new size and the second pump at 6 units the pump bench read 17.2 ps (24.4 ps with 15 mV on the buffer) and a spur of -51.8 dBc, while the amplifier (56 ps with one unit or three) and switches three times as wide (56 ps) did not move it, and the old switch width gave 98 ps (scratch pump runs at tt). The larger vbp steps likely reach vctrl through vbn and the main pump's reference; not separated in the time | with the detector's reset overlap cut from 576 to about 290 ps at tt (static offset under mismatch, below), both pumps conduct for half as long at zero phase error; on the merged cells the pump bench reads 24.0 ps and 31.4 ps with 15 mV on the buffer at tt (`signoff sim signoff/pll.toml pump --corner tt`, scratch copy of 297cbd0) |
| The pump bench's main pump over replica tail departed 15% from mid window at tt (0.02157 at the low tap against 0.01875), against 10 | likely the longer switching pair: at the window's fast end its larger gate voltage leaves the replica tail less drain voltage than the pump reference's cascode assumes | the reference's cascode M2 set again for the 0.45 um pair: 0.42/0.45 um read 9.6%, 0.6/0.45 um 12.8% and 0.42/0.6 um 4.0% at tt (pump bench on scratch copies); 0.42/0.6 um kept |
| With the output stage tripled and the second pump scaled to hold R_b·I2 but C2 kept at 2.76 pF, the model's shortest clk_out period at tt fell from 1.220 to 1.162 ns against 1.19 (model bench, tt) | R_b·C2 fell from 7.6 to 1.9 ns, so each second-pump pulse moved vbp within one ring cycle, and the period dipped 4% once a reference cycle at the top of the ramp | C2 at 10 units (9.2 pF at tt), 1.217 ns at tt |
| The amplifier's mirror at 8/4 (strong inversion, 0.71 times the bias noise at 1 MHz in a `.noise` run of the bias cell) left the ring still at the top tap at ss_hot | the mirror's larger gate voltage left vbn too little range at the window's fast end (scratch transient of the vco and d2s) | not kept; the amplifier is scaled by units instead |
| The widened ring with the band units kept gave no band reaching 400 MHz inside the window at ff_cold (model bench), and with the units scaled by 1.375 band 1 missed 800 MHz at tt | the wire loads and the pair's width did not grow with the loads, so the stage capacitance rose by less than the loads' width; band 0 over band 1 at tt, 0.6 V was 1.80 before, 1.86 with the units scaled by 1.25 and 1.95 by 1.375 (scratch transients) | every band capacitor scaled by 1.175 in area (unit plate 2.28 x 2.28 um) |
| With the band weights of 2.5, 2 and 3 units scaled by 1.175 and their switches at 0.2 um a unit, the osc and model benches stopped at ss_hot: in band 1 at the window's low tap the ring ran four cycles and stopped (osc bench, ss_hot) | the switch's on-resistance in series with the plate, about 150 ps with 29 fF at ss_hot, took the stage's loop gain below one at the fast end of the window, where the wider ring's pair at L = 0.45 um has the least headroom; with the amplifier at three units it stopped the same way | switches at 0.35 um a unit (Ron C about 20 ps): every osc row met at ss_hot with band 0 at 1149 MHz (0.47 um a unit gave 1131 MHz) |
| On the sized ring with the band units scaled by 1.175, the glide band at ff, 125 °C, 1.71 V lost its margin: -10.5 MHz in band 1, where the weights gave 42 MHz in band 2 on the ring before the sizing (osc bench run directly with a crossing_header.py header); the pump bench's glide search there stops with no band holding 600 to 800 MHz | the weights were fitted on the earlier ring and scaled by one factor, but the sized ring's tuning span at the hot, low-supply crossing is narrower, and the wider switches add drain to every band | open (pending `crossing_glide_ff_hot`): the weights are to be fitted again on the sized ring at the crossings and skews |
| At the fs skew, slow end (1.71 V, 125 °C, high R and C), the sized ring still stops after a few cycles in band 1 at the low tap with switches at 0.35 um a unit (osc bench run directly) | first taken for the switch resistance, as at ss_hot with 0.2 um a unit; scratch runs later showed a common-mode latch of the ring once the replica bias leaves regulation at the low tap, whatever the switches (oscillator section) | open (pending `crossing_band_stall_fs`) after three attempts, recorded in the oscillator section |
| At ff, 125 °C, 1.71 V the pump bench reads 45.7 ps of static offset and 52.0 ps with 15 mV on the buffer, against 50 (run directly with a crossing_header.py header) | not the second pump's own source and sink difference: its 18-unit mirrors shared pref and nref with the main pump, and their gate charge moved the main pump's current during each pulse ("Static offset at the hot, low-supply crossing") | main pump and buffer on a reference of their own, main source and sink trimmed again: 1.0 and 7.2 ps there |
| The noise bench read k = 1.09 and a 1.90 MHz loop at tt, the model bench 0.61 and 1.24 MHz | the model fitted k once at mid window, 190 mV from the 800 MHz point | the jitter keeps the loop at the 800 MHz point, which a fit of the loop bench's closed-loop phase step confirms (k = 1.00 at tt, 0.48 at ss_hot); the model now fits k at every band point |
