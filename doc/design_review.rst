Design review
=============

The plan was reviewed before circuit design by reviewers who had only the requirements and the plan. Each finding below was worked as a concrete failing case, and the plan was fixed before the first cell was drawn. A second review of the plan added five cases (R1 to R5). The last column names the test or run that covers each finding, or the later part it comes with.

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
     - ``ffdac`` and the latched ``wide`` flag are built; the ``pump`` bench holds ``wide`` low after a 2 ns pulse and latched after a 4 ns pulse at every corner (rows ``wide_short`` and ``wide_long``). The behavioural ramp with feed-forward keeps the detector's mean at -0.1 ns. The model bench at every corner and the logic bench's whole-glide case come with ``pll_ctrl`` and the fitted model (pending).
   * - 2
     - The worst 1 us window error is 0.35% at 1.0 MHz bandwidth against 0.2%.
     - serious
     - Feed-forward, and a design floor of 1.4 MHz at N = 16.
     - ``model.ramp_error_pct`` at every corner with the fitted model (pending); the behavioural loop's ramp at typical is run now.
   * - 3
     - After a ramp down to 600 MHz at ss_hot the loop must unwind 3 ns of stored offset: -105 ppm with C1 11.5% high.
     - serious
     - Feed-forward, so no offset is stored at the end of a ramp.
     - Model settling in both directions at every corner and with C1 raised 11.5% (pending, with the fitted model).
   * - 4
     - With the detector and pump live during band search the proportional path moves the ring by about 100 MHz, so band edges read wrong and the specification's profile is refused.
     - serious
     - ``hold`` on the detector, asserted whenever ``ctrlforce`` is active; window ends are ladder taps.
     - ``pump`` bench: ``hold_up_max_v`` and ``hold_dn_max_v`` with ``hold`` high and the clocks running. ``loop`` bench: ``force_count_mhz`` against ``force_osc_mhz``, the divider count with vctrl forced to mid window against the open-loop oscillator at the same tap.
   * - 5
     - At 256 cycles a count the band table reads 3.1 MHz a count and refuses the 600 to 800 MHz profile on a band that meets its row.
     - serious
     - 1024 cycles a count, guard rounded down in whole counts, glide band designed to 35 MHz margin.
     - Glide band designed to 35 MHz margin (``osc`` bench). Logic bench calibration case comes with ``pll_ctrl`` (pending).
   * - 6
     - Loss of lock at ff_cold while locked at 800 MHz: band search starts in the top band while the output gate still passes 32 periods of 0.9 to 1.1 ns; power-up leaves the gate's flops unknown.
     - serious
     - Enable falling and reset act through the clock gate's latch at once (falling enable retimed, see R5); the sequencer waits two reference cycles; reset selects the slowest band.
     - ``divider`` bench: d2s, mmd and outgate sweeping the enable instant over one VCO period, ``min_period_ns`` and ``reset_high_v``. Model runs with forced loss of lock come with ``pll_ctrl`` (pending).
   * - 7
     - A profile rewritten during a ramp steps the clock or ramps past 840 MHz.
     - serious
     - Profile copied and checked at ``go``; writes rejected while a ramp runs; end on reaching or passing stop.
     - Ramp accumulator ends at or past stop in both directions (``tests/rtl``). Register cases come with ``pll_ctrl`` (pending).
   * - 8
     - An NMOS-input bias amplifier puts 17 ps of jitter on the ring against 15 ps.
     - serious
     - PMOS-input replica amplifier, 16/1 um inputs or larger.
     - Built in ``bias``. The noise bench comes later (pending).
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
     - Rule written into ``pll_ctrl``'s description; its logic case comes with ``pll_ctrl`` (pending).
   * - R3
     - A TARGET write while locked steps the live clock.
     - serious
     - A TARGET write while the output is enabled is a gated relock.
     - Comes with ``pll_ctrl`` and the minimum-period run (pending).
   * - R4
     - A glide down to 400 MHz is refused when the lowest band reaches only 390 MHz.
     - minor
     - Lowest band designed to reach 365 MHz at every corner.
     - ``osc`` bench ``cover_low_mhz``: the lowest band reaches 148 to 268 MHz at the CI corners and 335 MHz at ff, 125 C, 1.71 V. The logic case from N = 9 to 8 comes with ``pll_ctrl`` (pending).
   * - R5
     - An unsynchronised falling enable can put a runt pulse on clk_out.
     - serious
     - Falling enable retimed through two clk flip-flops before the clock gate; reset stays immediate.
     - ``divider`` bench sweeps the enable's rising and falling instants over one VCO period with a reset pulse mid-run: no runt, shortest period 1.278 ns at every corner.
