import math

import numpy as np

from .errors import BenchError
from .measure import crossings, waveform


def window_points(low, high, count=5):
    """Control voltages from LOW to HIGH in equal steps, both ends included."""
    if not high > low:
        raise BenchError(f"window {low:.4g} to {high:.4g} V is empty")
    return [low + index * (high - low) / (count - 1) for index in range(count)]


def cycle_charges(time, current, starts, period):
    """Charge of CURRENT over each cycle [start, start + period], trapezoid rule on the
    simulator's own points with both ends interpolated."""
    time, current = waveform(time, current)
    charges = []
    for start in starts:
        end = start + period
        if start < time[0] or end > time[-1]:
            raise BenchError(f"cycle {start:g} to {end:g} s lies outside the run")
        inside = (time > start) & (time < end)
        grid = np.concatenate(([start], time[inside], [end]))
        samples = np.interp(grid, time, current)
        charges.append(float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))))
    return np.array(charges)


def pulse_widths(time, value, level, starts, period):
    """Width of the first high pulse of VALUE inside each cycle, 0 where it stays low. A pulse
    that is still high at the end of its cycle is an error."""
    time, value = waveform(time, value)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for start in starts:
        end = start + period
        rise = rises[(rises >= start) & (rises < end)]
        if rise.size == 0:
            widths.append(0.0)
            continue
        fall = falls[falls > rise[0]]
        if fall.size == 0 or fall[0] > end:
            raise BenchError(f"pulse from {rise[0]:g} s does not end inside its cycle")
        widths.append(float(fall[0] - rise[0]))
    return np.array(widths)


def overlap(time, first, second, level, starts, period):
    """Time both signals spend above LEVEL inside each cycle."""
    time, first = waveform(time, first)
    _, second = waveform(time, second)
    both = ((first > level) & (second > level)).astype(float)
    result = []
    for start in starts:
        end = start + period
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"cycle from {start:g} s holds fewer than two samples")
        t, b = time[inside], both[inside]
        result.append(float(np.sum(0.5 * (b[1:] + b[:-1]) * np.diff(t))))
    return np.array(result)


def dead_zone(offsets, charges):
    """Dead zone of a detector and pump from the charge per cycle at signed phase offsets
    (zero offsets included), by least squares on q = q0 + g * offset - g * zone * sign(offset).
    Returns (zone, gain), the zone floored at 0."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1:
        raise BenchError("dead zone needs one charge for each offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise BenchError("dead zone input holds a value that is not finite")
    if np.count_nonzero(offsets > 0) < 2 or np.count_nonzero(offsets < 0) < 2:
        raise BenchError("dead zone needs two offsets or more of each sign")
    basis = np.column_stack([np.ones_like(offsets), offsets, np.sign(offsets)])
    (_, gain, step), _, _, _ = np.linalg.lstsq(basis, charges, rcond=None)
    if not gain > 0:
        raise BenchError(f"charge does not rise with the offset ({gain:.3g} C/s)")
    return max(0.0, float(-step / gain)), float(gain)


def threshold(widths, flags):
    """Pulse width where a flag turns on: halfway between the widest unflagged and the
    narrowest flagged pulse. Flags must split the widths cleanly."""
    widths = np.asarray(widths, dtype=float)
    flags = np.asarray(flags)
    if widths.shape != flags.shape or widths.size == 0:
        raise BenchError("threshold needs one flag for each width")
    if not np.all(np.isin(flags, (0, 1))):
        raise BenchError("flags must be 0 or 1")
    off, on = widths[flags == 0], widths[flags == 1]
    if off.size == 0 or on.size == 0:
        raise BenchError("the sweep does not bracket the threshold")
    if off.max() >= on.min():
        raise BenchError(f"flag is set at {on.min():.4g} s but clear at {off.max():.4g} s")
    return float(0.5 * (off.max() + on.min()))


def gain_ratio(f_vbp, vbp, f_vctrl, vctrl):
    """Gain from vbp with vctrl held over gain from vctrl, each from a pair of points."""
    values = [np.asarray(pair, dtype=float) for pair in (f_vbp, vbp, f_vctrl, vctrl)]
    if any(pair.shape != (2,) for pair in values):
        raise BenchError("gain ratio needs two points of each kind")
    f_vbp, vbp, f_vctrl, vctrl = values
    if abs(vbp[1] - vbp[0]) < 1e-4 or abs(vctrl[1] - vctrl[0]) < 1e-4:
        raise BenchError("gain points lie less than 0.1 mV apart")
    from_vbp = (f_vbp[1] - f_vbp[0]) / (vbp[1] - vbp[0])
    from_vctrl = (f_vctrl[1] - f_vctrl[0]) / (vctrl[1] - vctrl[0])
    if from_vctrl == 0:
        raise BenchError("frequency does not move with vctrl")
    return float(from_vbp / from_vctrl)


def vbp_share(f_vbp, vbp, gain):
    """Gain from vbp with vctrl held, from a pair of points, over GAIN, the curve's gain from
    vctrl at the same point (Hz/V)."""
    f_vbp, vbp = (np.asarray(pair, dtype=float) for pair in (f_vbp, vbp))
    if f_vbp.shape != (2,) or vbp.shape != (2,):
        raise BenchError("vbp share needs two points")
    if not (np.all(np.isfinite(f_vbp)) and np.all(np.isfinite(vbp)) and math.isfinite(gain)):
        raise BenchError("vbp share input holds a value that is not finite")
    if abs(vbp[1] - vbp[0]) < 1e-4:
        raise BenchError("vbp points lie less than 0.1 mV apart")
    if gain == 0:
        raise BenchError("frequency does not move with vctrl")
    return float((f_vbp[1] - f_vbp[0]) / (vbp[1] - vbp[0]) / gain)


def divider_counts(clock_edges, divider_edges):
    """Input edges counted in each divider period, each input edge taken as the latest one at
    or before the divider edge that it caused."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size < 2:
        raise BenchError("fewer than two divider edges")
    positions = np.searchsorted(clock_edges, divider_edges, side="right")
    return np.diff(positions)


def edge_delays(clock_edges, divider_edges):
    """Delay from the latest input edge before each divider edge to that divider edge."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    delays = []
    for edge in np.asarray(divider_edges, dtype=float):
        before = clock_edges[clock_edges < edge]
        if before.size == 0:
            raise BenchError(f"no input edge before the divider edge at {edge:g} s")
        delays.append(edge - before[-1])
    return np.array(delays)


def slope(x, y):
    """Least-squares slope of Y against X."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or np.ptp(x) == 0:
        raise BenchError("slope needs two distinct points or more")
    return float(np.polyfit(x, y, 1)[0])


def dac_unit(codes, sink_currents, source_currents):
    """Unit current of the feed-forward DAC in A a code, signed positive when sign high sources
    onto vctrl, from the current it puts onto vctrl at each of CODES with sign low and with sign
    high. A DAC that moves vctrl one way for both signs has no unit."""
    sink, source = slope(codes, sink_currents), slope(codes, source_currents)
    if not (math.isfinite(sink) and math.isfinite(source)):
        raise BenchError("DAC currents are not finite")
    if source * sink >= 0:
        raise BenchError(f"ffdac moves vctrl one way for both signs: {source:.4g} A a code with sign high, "
                         f"{sink:.4g} A with sign low")
    return 0.5 * (source - sink)
