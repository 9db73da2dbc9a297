Design review
=============

The plan was reviewed before circuit design by reviewers who had only the requirements and the plan. Each finding below was worked as a concrete failing case, and the plan was fixed before the first cell was drawn. A second review of the plan added five cases (R1 to R5), and a review of the first loop as built added B1 to B11, and a review of the calibrated loop added B13 to B22. B12 was found by the noise bench. The last column names the test or run that covers each finding, or the later part it comes with.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 20 MHz/us ramp leaves a type II loop 2.5 to 3.3 ns behind at N = 12; with a VCO period from the modulator the detector pulses reach 4 to 5 ns, ``wide`` trips loss of lock and band search restarts mid-glide.
     - serious
     - Feed-forward of the ramp charge into C1 (``ffdac``); loss of lock judged on the count alone during a ramp and 2.5 us after; ``wide`` latched each cycle and sampled on the falling reference edge.
     - ``pump`` bench rows ``wide_short`` and ``wide_long`` at every corner. ``model`` bench: glides 600 to 800 and 800 to 600 MHz with ``pll_ctrl`` at every corner (``ramp_error_pct``, ``settle_ppm``). ``logic`` bench: whole glides with lock held and ``out_en`` high on the tt, ss_hot and ff_cold parameter files. The runs with the loop fit forced to 1.0 and 2.0 MHz are not built.
   * - 2
     - The worst 1 us window error is 0.35% at 1.0 MHz bandwidth against 0.2%.
     - serious
     - Feed-forward, and a design floor of 1.4 MHz at N = 16.
     - ``model.ramp_error_pct`` at every corner with the fitted model. The make target sweeping bandwidth and damping with feed-forward on and off is not built.
   * - 3
     - After a ramp down to 600 MHz at ss_hot the loop must unwind 3 ns of stored offset: -105 ppm with C1 11.5% high.
     - serious
     - Feed-forward, so no offset is stored at the end of a ramp.
     - ``model.settle_ppm``, the worse of both ramp directions, at every corner. The case with C1 raised 11.5% is not built.
   * - 4
     - With the detector and pump live during band search the proportional path moves the ring by about 100 MHz, so band edges read wrong and the specification's profile is refused.
     - serious
     - ``hold`` on the detector, asserted whenever ``ctrlforce`` is active; window ends are ladder taps.
     - ``pump`` bench: ``hold_up_max_v`` and ``hold_dn_max_v`` with ``hold`` high and the clocks running. ``loop`` bench: ``force_count_mhz`` against ``force_osc_mhz``, the divider count with vctrl forced to mid window against the open-loop oscillator at the same tap.
   * - 5
     - At 256 cycles a count the band table reads 3.1 MHz a count and refuses the 600 to 800 MHz profile on a band that meets its row.
     - serious
     - 1024 cycles a count, guard rounded down in whole counts, glide band designed to 35 MHz margin.
     - Glide band designed to 35 MHz margin (``osc`` bench). The ``logic`` bench checks the band table against the fit within 2 counts at every start-up on three parameter files; the 20 calibrations from random start phases are not built.
   * - 6
     - Loss of lock at ff_cold while locked at 800 MHz: band search starts in the top band while the output gate still passes 32 periods of 0.9 to 1.1 ns; power-up leaves the gate's flops unknown.
     - serious
     - Enable falling and reset act through the clock gate's latch at once (falling enable retimed, see R5); the sequencer waits two reference cycles; reset selects the slowest band.
     - ``divider`` bench: d2s, mmd and outgate sweeping the enable instant over one VCO period, ``min_period_ns`` and ``reset_high_v``. ``logic`` bench: loss of lock forced at 800 MHz on the ff_cold file and reset mid-ramp, with a monitor of the two-cycle wait on every run; ``model.min_period_ns`` includes a forced loss of lock.
   * - 7
     - A profile rewritten during a ramp steps the clock or ramps past 840 MHz.
     - serious
     - Profile copied and checked at ``go``; writes rejected while a ramp runs; end on reaching or passing stop.
     - Ramp accumulator ends at or past stop in both directions (``tests/rtl``). ``logic`` bench cases ``reject_while_ramping``, ``reject_go_other_band`` and ``reject_go_checks``.
   * - 8
     - An NMOS-input bias amplifier puts 17 ps of jitter on the ring against 15 ps.
     - serious
     - PMOS-input replica amplifier, 16/1 um inputs or larger.
     - Built in ``bias``. ``noise`` bench prints the bias cell's vctrl-referred density and its share at every corner.
   * - 9
     - About 680 MOSFETs with kit flip-flops run 25 to 40 minutes a corner.
     - serious
     - Under 350 MOSFETs with custom TSPC flip-flops, a 2.5 us run from the measured vctrl, CPU seconds and points logged.
     - ``loop`` bench prints ``mosfets_deck``, ``cpu_s`` and ``time_points`` at every corner. The deck holds 419 MOSFETs, still over 350 (pending), and the closed run takes 16 to 24 CPU minutes a corner, under the 25 minutes that call for the two-run form.
   * - 10
     - Standard-Vt loads put the slowest ring at ss and -40 C, with the zero-current state inside the window.
     - serious
     - pfet_01v8_lvt loads and replica at about 0.35 um.
     - ``osc`` bench at the CI corners and once at both crossings (ss, -40 C, 1.71 V: 45 to 859 MHz, glide margin 59 MHz; ff, 125 C, 1.71 V: 335 to 1271 MHz, glide margin 64 MHz), with the tail current at the window ends.
   * - 11
     - C1, C2 and the bias power were under-budgeted.
     - minor
     - Main pump at 0.05 of a tail current, bias output stage at half a tail current, budgets raised.
     - ``pump`` bench prints C1, C2 and the pump ratios.
   * - 12
     - A fixed pump current cannot follow a tail current that swings 2.4 to 1 across the window.
     - minor
     - The rule is stated as ratios, each within 10% of mid-window.
     - ``pump`` bench sweeps the window and prints both ratios and their deviation.
   * - R1
     - Ramp across 15/16: the bypassed fourth cell keeps counting, so the first period at 16 can end after 8 VCO cycles.
     - serious
     - ``div23`` has an active-low ``set_n`` that holds a bypassed cell in its start-of-cycle state, so the cell before it sees its modulus input asserted and no extension gates are needed.
     - ``divider`` bench ``count_errors`` through 15-16-15, 7-8-7, a ramp-like sequence and a seeded random sequence from 7 to 18, from every idle-cell state: 0 at every corner. With the classic extension gates and no hold, the same bench counted 16 as 8 and 8 as 4 (5 errors at tt, run on a scratch copy).
   * - R2
     - After a ramp a relock returns to the old TARGET and can overclock the tile.
     - serious
     - TARGET takes the stop N when a ramp ends; a loss of lock mid-ramp relocks at the lower of start and stop N.
     - Built in ``pll_ctrl``; ``logic`` bench cases for loss of lock after a downward ramp and during a ramp.
   * - R3
     - A TARGET write while locked steps the live clock.
     - serious
     - A TARGET write while the output is enabled is a gated relock.
     - Built in ``pll_ctrl``; ``logic`` bench case for a TARGET write while enabled, and the same write in the model bench's minimum-period run.
   * - R4
     - A glide down to 400 MHz is refused when the lowest band reaches only 390 MHz.
     - minor
     - Lowest band designed to reach 365 MHz at every corner.
     - ``osc`` bench ``cover_low_mhz`` at every corner. After the flicker resize the lowest band reaches 387 MHz at ff, 125 C, 1.71 V (osc bench at that crossing), above the 365 MHz aimed for and below 400 MHz. ``logic`` bench case for the glide from N = 9 to 8 in the lowest band.
   * - R5
     - An unsynchronised falling enable can put a runt pulse on clk_out.
     - serious
     - Falling enable retimed through two clk flip-flops before the clock gate; reset stays immediate.
     - ``divider`` bench sweeps the enable's rising and falling instants over one VCO period with a reset pulse mid-run: no runt, shortest period 1.278 ns at every corner.
   * - B1
     - The ring's gain from vbp is 0.46 to 0.70 of its gain from vctrl, so damping is about half the plan's and the linear loop peaks 1.8 to 3.4 dB.
     - serious
     - Second pump at 4.35 times the main pump from the measured k, C1 80 pF.
     - ``model`` bench fits k from a run that drives vbp with vctrl held and prints it (``model.k_vbp``); rows ``bandwidth_n8``, ``bandwidth_n16``, ``peaking_n8`` and ``peaking_n16`` at every corner.
   * - B2
     - The main pump is trimmed for zero net charge at tt only, so ff_cold settles 140 ps off.
     - serious
     - Equal source and sink, NMOS steering with PMOS halves of equal gate area, idle branches into a node that a buffer holds at vctrl.
     - ``pump`` bench prints the net charge a cycle and the static offset at every corner (row ``pump_static_offset``); rows ``lock`` and ``lock_frequency`` at every corner. The pump and loop benches ran once at the crossings (README, Crossings).
   * - B3
     - The band capacitors' open plates float and drift, and the oscillator point and the forced count use different steps and windows.
     - serious
     - A minimum PMOS across each switched capacitor ties an open plate to the ring node; the loop bench measures both on one step and window and picks its band by the sequencer's rule.
     - ``osc`` bench row ``plate_drift`` at every corner (0.92 MHz on the old cells in a scratch run); row ``hold_count`` at every corner and at both temperature crossings.
   * - B4
     - The divider's dynamic ``set3_n`` and the bias start-up were not checked at the corners.
     - moderate
     - Modulus stack of ``div23`` with its own foot, after the check found 31 counted as 23. The clock PMOS on ``xa`` (M4) is a high-threshold device, because at ff, 125 C, 1.71 V its leakage lifted the floating ``xa`` in the fourth cell during a long clock-high phase and that cell divided by one.
     - ``divider`` bench float case, rows ``divider_float`` and ``divider_float_count``, at every corner and at the four crossings (README, Crossings); ``osc`` bench row ``bias_startup`` from vctrl and vbp at vdd and vbn at 0 at every corner, with vctrl forced through ``ctrlforce``; row ``force_preset`` counts the taps that vctrl does not reach within the sequencer's 3.2 us of bias and preset steps.
   * - B5
     - The whole transistor loop sits near the 25 minute limit, so its form would change from run to run.
     - moderate
     - The two-run form is built. The bench takes it when the Newton iterations of its own held start (the whole closed deck for 45 ns at the closed run's step), projected to the 2.5 us closed run, pass 640,000, which is 25 CPU minutes at the 2.19 ms an iteration of a tt closed run on this machine. The choice no longer reads a timing recorded by corner name.
     - ``loop`` bench prints ``two_run_form``, ``cpu_s`` and ``time_points``; rows ``check_count`` and ``check_sign``. The bench prints ``closed_iterations_projected`` and ``two_run_line_iterations`` beside ``two_run_form``: ff_cold projects 697,278 iterations and takes the two-run form, tt and ss_hot 352,833 and 313,056 and the whole form, and the ss, -40 C and ff, 125 C crossings and sf, 27 C the whole form (cells of 41dda55, doc/agreement.md); the stand-in is fitted on the transistor deck's held start and the model runs from the settling run's start.
   * - B6
     - Flicker noise of the bias generator's and the ring's 0.3 um tails puts the jitter at three to four times the limit.
     - serious
     - Every current-setting NMOS of the bias generator and the ring at L = 2 um, W/L 58 (29 for the output-stage tail); the replica is two stages in parallel, which halves its white noise at the ring tails.
     - ``noise`` bench, row ``jitter`` at every corner with each source's share and the bias cell's vctrl-referred density. The row is met at tt and ff_cold and missed at ss_hot after three recorded attempts (doc/failures.md).
   * - B7
     - The drawn ring's top band misses 800 MHz at the slow corners.
     - serious
     - The ring is drawn (layout/vco.tcl) and its derate measured with the ring bench, the extracted vco loaded by d2s (capacitance only). The first drawing ran at 0.535 of its bare schematic in band 0 at tt, with 20 to 29 fF of wiring on each ring node against the 5 fF estimated, and reached 724 MHz at ss_hot. The wiring was compacted, each band weight drawn as one plate, the switching pair (and its copies in the replica and the bias output stage) shortened from 0.45 to 0.35 um, and the pair and loads drawn as shared-diffusion devices (doc/failures.md, Layout of the ring). Band 0 at the window's fast end now reaches 916.6 MHz at ss_hot against 1523.7 MHz on the bare schematic, a derate of 0.60, and 866.3 MHz at ss, -40 C, 1.71 V; band 3 keeps 0.86. C1 grew from 1.75 to 2.2 units so that band 1 holds the glide at ff, 125 C, 1.71 V (doc/bands.md).
     - ``ring`` bench of ``signoff/vco.toml`` at every corner on the extracted vco (CI run on e0e24fb: glide margins 82.6, 116.6 and 160.6 MHz at tt, ss_hot and ff_cold), with ``--schematic`` at ss_hot for the derate, and at ss, -40 C, 1.71 V and ff, 125 C, 1.71 V (``signoff sim signoff/vco.toml ring --corner ss_hot --at temp=-40``: 66.3 MHz in band 0; ``--corner ff_cold --at temp=125 --at vdd=1.71``: 40.1 MHz in band 1); ``osc`` rows of ``signoff/pll.toml`` at every corner on the extracted vco.
   * - B8
     - Gate area does not cure the kit's nfet flicker; length does.
     - serious
     - As B6, stated as a length.
     - ``noise`` bench shares at every corner.
   * - B9
     - A faster ring lowers the damping again.
     - serious
     - C1 sized last from the resized ring's gain, k and Rb: 80 pF, C2 2.74 pF, about 41,000 um2.
     - ``model`` bench bandwidth and peaking rows at every corner.
   * - B10
     - Devices that mirror or sense vbn were sized against a 0.3 um tail.
     - moderate
     - Pump reference 12/2 um, floor sense 20/2 um, ffdac reference 12/2 um, start-up sense 4/2 um.
     - ``pump`` bench ratio rows at every corner, and once at the four crossings on the present cells (README, Crossings).
   * - B11
     - The pump buffer's offset becomes static phase offset once the drains grow.
     - moderate
     - Switched sources kept at one 2/2 um unit; buffer input pair 4 x 24/2 um and mirror 4 x 8/4 um, sized for area and for gain, because the buffer's systematic offset follows vctrl across the window (+4.6 to -8.1 mV with the first 4 x 12/1 and 4 x 4/2, +2.1 to -4.4 mV now, scratch operating points at tt).
     - ``pump`` bench rows ``pump_static_offset_vos`` (with 15 mV forced either way) and ``pump_buffer_offset`` (8 mismatch samples).
   * - B12
     - The bias generator's vbn rang at 0.43 to 0.47 GHz and oscillated at 0.82 GHz at ff_cold on the cells before the resize, and the ring pumped that mode at ss_hot.
     - serious
     - The resized bias (long tails, amplifier tail 24/1) leaves at most 0.0006 of a kick after 40 ns at tt, ss_hot and ff_cold.
     - ``noise`` bench prints the ringing left after a kick and the spread of the ring's periods, and refuses an unsteady cycle; row ``jitter`` at every corner.
   * - B13
     - The static phase offset under mismatch reaches -106 ps at tt and -138 ps at ss_hot at three sigma, past the lock row, and no row judged it.
     - moderate
     - Detector reset overlap cut from 576, 738 and 460 ps to 289, 393 and 222 ps at tt, ss_hot and ff_cold (reset inverter at L = 0.15 um, wider reset hold devices) with no dead zone; main pump source and sink balanced for the switches' charge. The main pump and the buffer tail take their gates from a reference of their own, because the 18-unit second pump's mirrors, on the shared reference, moved the main pump's current during every pulse (+0.72 fC a cycle at ff, 125 C, 1.71 V).
     - ``pump`` bench prints ``static_offset_ps`` and ``static_offset_signed_ps`` in its 8 mismatch samples at tt; row ``pump_static_offset_mismatch`` (three sigma about the mean, -50 to +50 ps). Open after five recorded attempts (doc/failures.md): with the main pump on its own reference the nominal offset at tt fell from +24.0 to +0.5 ps, and the samples give -65.8 and +77.9 ps at three sigma (``--samples 8`` at tt, schematic), from the detector's and the main mirrors' own mismatch.
   * - B14
     - The agreement row compared the transistor deck with a model fitted on that same deck, never with the block-fitted model that judges bandwidth and peaking; N = 8 never ran on transistors.
     - serious
     - The loop bench runs the model bench's own fit from block simulations at its corner (the ring fit loaded by d2s, the divider, the output gate and its buffer) and starts deck and model each from its own lock with the same 2 ns step; in the two-run form the model is compared with the ten-cycle transistor check runs, through half the difference of the two runs.
     - ``loop.agreement_pct`` at every corner (doc/agreement.md); one whole-form run at N = 8 at ff_cold outside CI (``LOOP_RATIO=8 LOOP_FORM=whole``) gave 2.41% on the cells before the resize.
   * - B15
     - A TARGET write during APPLY is stored but the loop locks at the old ratio.
     - serious
     - Not mended yet (pending ``controller_review``).
     - Logic bench case writing TARGET on every cycle of APPLY; not built.
   * - B16
     - The feed-forward product has half a reference cycle and misses timing by 12 ns before placement.
     - serious
     - Not mended yet (pending ``controller_review``).
     - ``flow`` bench setup slack at the slow and fast corners; not built.
   * - B17
     - The gain scale is not worked out again when ``cal_fail`` is left by a TARGET write.
     - moderate
     - Not mended yet (pending ``controller_review``).
     - Logic bench case leaving ``cal_fail`` by a TARGET write and ramping; not built.
   * - B18
     - A loss of lock in the calibration's dwell is ignored and a wrong reading is accepted.
     - moderate
     - Not mended yet (pending ``controller_review``).
     - Logic bench cases with a vctrl kick at several points of the dwell; not built.
   * - B19
     - A clearing write of STATUS on the recording edge loses ``lol``; ``wide`` enters unsynchronised and ``hold`` can glitch.
     - minor
     - Not mended yet (pending ``controller_review``).
     - Logic bench case with the clearing write on the recording edge; not built.
   * - B20
     - Band weights of 3 and 4 units stepped by 1.86, 1.16 and 1.40 at tt, left 35 MHz between bands 0 and 1 at ss_hot and a 118 MHz gap at a skewed process corner.
     - serious
     - Weights of 1.75, 2 and 3.5 units (unit plate 2.28 x 2.28 um; band 3 must start at 380.5 MHz or lower so that N = 8 keeps the band choice's 25-count guard) switched as a thermometer by a new ``band_decode`` cell, fitted on the sized ring at the CI corners, the four crossings and the four skews (doc/bands.md); switches of 0.84, 0.84 and 1.05 um in two fingers; logic bench case ``target_write_n8`` on the ff_cold fit.
     - ``osc`` bench at every corner, the four crossings and the sf and fs skews (README, Crossings; doc/bands.md). At fs, 125 C, 1.71 V with high R and C the ring latches in band 1 at the low tap, because the replica bias leaves regulation there; open after three attempts (pending ``crossing_band_stall_fs``).
   * - B21
     - The pump and divider benches read band curves, control voltages and the ring's lowest frequency copied from earlier runs by corner name.
     - serious
     - ``GLIDE_CURVES``, ``CONTROL_POINT`` and ``LOWEST_RING_HZ`` removed; the pump and divider benches find their band, vctrl and the ring's lowest frequency with their own open-ring runs through ctrlforce at the corner they run. The loop bench picks its form from its own held start's iteration count at the corner it runs (B5).
     - ``pump`` and ``divider`` benches run at corners that no table named: sf at 1.8 V and 27 C, tt at 85 C and the four crossings (README, Crossings).
   * - B22
     - The jitter at ss_hot sat at the limit (17.6 to 18.1 ps), with the bias generator's vbp output stage and replica tail its largest sources.
     - serious
     - Switching pair at L = 0.45 um, loads 3.3/0.4 um and tails 160/2 um (1.375 times), bias output stage at three half stages with the second pump at 18 units and C2 at 10 units so that R_b·I2 holds, replica tail scaled with the tails; about 3 mW more at tt.
     - ``noise`` bench at every corner with each source's share (doc/noise.md): 8.3, 12.7 and 8.5 ps at tt, ss_hot and ff_cold in the CI run on 07199f1 (band weights refitted, B20), estimates, against the 12 ps design aim that leaves room for the drawn ring.
   * - B23
     - ffdac's steering gates were swapped, so ffsign high sank current and start-up ended in ``cal_fail``.
     - serious
     - Gates exchanged, sink path enabled by en; the model takes the fitted sign.
     - Pump rows ``ffdac_source`` and ``ffdac_sink``; the model fit's sign check.
   * - B24
     - Band 3 started at 393.3 MHz at ff, 125 C, 1.89 V, so no band held N = 8.
     - serious
     - C3 at 4.5 units (2.6 x 9 um).
     - Osc rows ``band_every_n`` and ``band_every_n_hot_high``; logic bench on that point's fit.
