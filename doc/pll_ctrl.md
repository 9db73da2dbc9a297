# pll_ctrl

`pll_ctrl` is the PLL's controller. It runs on the 50 MHz reference with an asynchronous reset released synchronously. The divider output clocks only a Gray counter, which is synchronised into the reference domain. The MASH 1-1 modulator (`rtl/mash11.sv`) and the ramp accumulator (`rtl/ramp_accum.sv`) are built and tested; the sequencer, band search, lock detection, register block and feed-forward code are described here and are not built yet.

## Sequencer

After reset the sequencer powers up the bias, holds the detector, presets vctrl to mid window and runs band search. It then selects a band, releases vctrl and the hold, waits for lock and enables the output. `hold` is high whenever `ctrlforce` is active, so band search measures the open-loop ring. Reset selects the slowest band.

On loss of lock or reset the sequencer drops `out_en` and waits two reference cycles before it changes band, ratio or force. When no band holds the target it stops with `cal_fail` and the output gated.

These rules close cases found in review:

- When a ramp ends, its stop N is copied into TARGET, so a later relock returns to the frequency the tile was left at, never to an older and faster one.
- Loss of lock during a ramp ends the ramp, and the relock targets the lower of the ramp's start and stop N, the one frequency that every supply state along the ramp supports. That N is written into TARGET.
- A TARGET write while the output is enabled is a gated relock: `out_en` falls, the sequencer waits two reference cycles, changes band and ratio, waits for lock and enables the output again. It is included in the minimum-period run.
- The lowest band reaches 365 MHz at every corner, so a glide from N = 9 to N = 8 in that band is accepted by the range check.

## Band search

Every band is measured at both window ends with the divider at 16, 1024 reference cycles a count (0.78 MHz a count). For targets from 600 to 800 MHz the glide band is selected, otherwise the band that centres the target.

## Lock detection

Lock is 4 windows of 32 reference cycles with 32 divider edges (±1) and `wide` low for 64 cycles. Loss of lock is a count off by 2, or `wide` high for 8 consecutive cycles outside ramps. During a ramp and for 2.5 us after it only the count is judged. `wide` is sampled on the falling edge of the reference.

## Registers

| address | register | fields |
|---|---|---|
| 0x00 | CTRL | enable, profile select, go (self-clearing) |
| 0x04 | TARGET | settled N, 8 to 16 |
| 0x08 | STATUS | lock, lol (sticky), cal_done, cal_fail, ramp_busy, rejected (sticky), band |
| 0x10 to 0x2C | BAND_TABLE | count at each window edge for each band, read-only |
| 0x30 to 0x3C | PROFILE0 to 3 | stop N [4:0], rate [31:8] |
| 0x40 to 0x4C | FF_GAIN0 to 3 | feed-forward gain for each band, reset to the design value |

At `go` the selected profile is copied and checked against the current band table. The register block rejects, with `pslverr` and the sticky `rejected` bit, a stop outside 8 to 16 or equal to N, a rate of zero or above the stated limit, a stop outside the current band's calibrated range less 20 MHz (rounded down in whole counts), a TARGET outside 8 to 16, and any write to CTRL, TARGET or the active profile while a ramp runs.
