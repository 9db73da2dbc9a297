import numpy as np

from pllbench import BenchError, crossings, frequency, waveform


class NoFrequency(BenchError):
    """The ring gave no usable clock at this point."""


class ShortSwing(NoFrequency):
    """The clock runs but never reaches CMOS levels."""


class NotSettled(BenchError):
    """The clock was still drifting at the end of the run."""


def point_frequency(time, clock, vdd, skip=6, minimum=8, drift=0.02):
    """Frequency of a CMOS clock from its rising edges after the first SKIP, as
    (hertz, window start, window end)."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if vdd <= 0:
        raise BenchError(f"supply must be positive, not {vdd}")
    edges = crossings(time, clock, 0.5 * vdd, "rise")
    if edges.size < skip + minimum:
        raise NoFrequency(f"{edges.size} rising edges, need {skip + minimum}")
    edges = edges[skip:]
    inside = (time >= edges[0]) & (time <= edges[-1])
    low, high = clock[inside].min(), clock[inside].max()
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise ShortSwing(f"clock swings {low:.3f} to {high:.3f} V, short of CMOS levels")

    # Halves of the window must agree, or the ring is still starting.
    periods = np.diff(edges)
    half = periods.size // 2
    first, second = periods[:half].mean(), periods[half:].mean()
    if abs(first - second) > drift * second:
        raise NotSettled(f"period moved from {first:.4g} to {second:.4g} s within the window")
    return frequency(edges, minimum_edges=minimum), float(edges[0]), float(edges[-1])


def band_range(points):
    """Lowest and highest frequency of one band over the points that gave one."""
    values = [f for _, f in points if f is not None]
    if len(values) < 2:
        raise BenchError(f"band has {len(values)} measured points, need 2")
    if any(not np.isfinite(f) or f <= 0 for f in values):
        raise BenchError("band holds a frequency that is not positive and finite")
    return min(values), max(values)


def coverage(ranges):
    """Lowest and highest frequency of all bands together."""
    if not ranges:
        raise BenchError("no band to cover with")
    return min(low for low, _ in ranges.values()), max(high for _, high in ranges.values())


def neighbour_overlaps(ranges):
    """Overlap of each pair of neighbouring bands, taken in frequency order, as
    {(slower, faster): hertz}; a gap is negative."""
    if len(ranges) < 2:
        raise BenchError("overlap needs two bands or more")
    order = sorted(ranges, key=lambda band: sum(ranges[band]))
    return {(slower, faster): ranges[slower][1] - ranges[faster][0]
            for slower, faster in zip(order, order[1:])}


def smallest_overlap(ranges):
    """Smallest overlap of neighbouring bands, taken in frequency order, as (pair, hertz)."""
    overlaps = neighbour_overlaps(ranges)
    pair = min(overlaps, key=overlaps.get)
    return pair, overlaps[pair]


def step_ratios(ranges):
    """Ratio of the top frequencies of each pair of neighbouring bands, faster over slower,
    as {(slower, faster): ratio}."""
    return {(slower, faster): ranges[faster][1] / ranges[slower][1]
            for slower, faster in neighbour_overlaps(ranges)}


def glide_margin(ranges, bottom, top):
    """Band with the largest margin beyond BOTTOM and TOP, as (band, margin)."""
    if not ranges:
        raise BenchError("no band for the glide")
    if bottom > top:
        raise BenchError(f"glide span {bottom} to {top} runs backwards")
    margins = {band: min(bottom - low, high - top) for band, (low, high) in ranges.items()}
    band = max(margins, key=margins.get)
    return band, margins[band]


def settled_margin(ranges, ratios, reference):
    """Smallest, over the settled RATIOS, of the best band's margin beyond N x REFERENCE at
    both ends, as (N, band, margin); a ratio that no band reaches has a negative margin."""
    if not ratios:
        raise BenchError("no settled ratio")
    if reference <= 0:
        raise BenchError(f"reference must be positive, not {reference}")
    worst = None
    for n in ratios:
        band, margin = glide_margin(ranges, n * reference, n * reference)
        if worst is None or margin < worst[2]:
            worst = (n, band, margin)
    return worst


def _measured(points):
    pairs = sorted((v, f) for v, f in points if f is not None)
    if len(pairs) < 2:
        raise BenchError("fewer than two measured points")
    volts = np.array([v for v, _ in pairs])
    if np.any(np.diff(volts) <= 0):
        raise BenchError("two points share one control voltage")
    return volts, np.array([f for _, f in pairs])


def gain_at(points, vctrl):
    """Slope of frequency against control voltage at VCTRL, from the measured points on
    either side of it (hertz per volt, negative when the ring slows as vctrl rises)."""
    volts, freqs = _measured(points)
    below = np.nonzero(volts < vctrl)[0]
    above = np.nonzero(volts > vctrl)[0]
    if below.size == 0 or above.size == 0:
        raise BenchError(f"no measured point on both sides of {vctrl:.3f} V")
    left, right = below[-1], above[0]
    return float((freqs[right] - freqs[left]) / (volts[right] - volts[left]))


def vctrl_at(points, target):
    """Control voltage at which the band runs at TARGET hertz, interpolated linearly."""
    volts, freqs = _measured(points)
    for index in range(volts.size - 1):
        f0, f1 = freqs[index], freqs[index + 1]
        if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
            return float(volts[index] + (target - f0) * (volts[index + 1] - volts[index]) / (f1 - f0))
    raise BenchError(f"band does not reach {target / 1e6:.1f} MHz inside the window")


def value_at(points, values, target):
    """A figure measured at each point (VALUES, in point order), interpolated at the point
    where the band runs at TARGET hertz."""
    if len(values) != len(points):
        raise BenchError("one value is needed for each point")
    pairs = sorted((f, x) for (_, f), x in zip(points, values) if f is not None and x is not None)
    if len(pairs) < 2:
        raise BenchError("fewer than two points with a value")
    freqs = np.array([f for f, _ in pairs])
    if not freqs[0] <= target <= freqs[-1]:
        raise BenchError(f"{target / 1e6:.1f} MHz lies outside the measured points")
    return float(np.interp(target, freqs, [x for _, x in pairs]))


def window_frequency(time, clock, vdd, start, length, minimum=3):
    """Mean frequency of a CMOS clock over its rising edges inside [start, start + length]."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if vdd <= 0:
        raise BenchError(f"supply must be positive, not {vdd}")
    if length <= 0:
        raise BenchError(f"window length must be positive, not {length}")
    if time.size < 2 or time[0] > start or time[-1] < start + length:
        raise BenchError(f"window {start:g} to {start + length:g} s lies outside the run")
    edges = crossings(time, clock, 0.5 * vdd, "rise", t_from=start, t_to=start + length)
    if edges.size < minimum:
        raise NoFrequency(f"{edges.size} rising edges in the window, need {minimum}")
    inside = (time >= edges[0]) & (time <= edges[-1])
    low, high = clock[inside].min(), clock[inside].max()
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise ShortSwing(f"clock swings {low:.3f} to {high:.3f} V, short of CMOS levels")
    return frequency(edges, minimum_edges=minimum)


def startup_failures(started, running, tolerance):
    """Points at which the current after start-up (STARTED) is more than TOLERANCE, as a
    fraction, away from its value in the running ring (RUNNING); both map point to amperes."""
    if set(started) != set(running) or not started:
        raise BenchError("start-up and running currents must cover the same points")
    failed = []
    for point in sorted(started):
        now, normal = started[point], running[point]
        if now is None or normal is None or not np.isfinite(now) or not np.isfinite(normal):
            raise BenchError(f"no current at {point}")
        if normal <= 0:
            raise BenchError(f"running current at {point} is not positive")
        if abs(now / normal - 1) > tolerance:
            failed.append(point)
    return failed


def settle_time(time, value, target, tolerance):
    """Instant from which VALUE stays within TOLERANCE of TARGET to the end of the run,
    interpolated on the edge of the band; None if it is outside at the end."""
    time, value = waveform(time, value)
    if tolerance <= 0:
        raise BenchError(f"tolerance must be positive, not {tolerance}")
    outside = np.abs(value - target) > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    edge = target + tolerance * np.sign(value[last] - target)
    v0, v1 = value[last], value[last + 1]
    return float(time[last] + (edge - v0) * (time[last + 1] - time[last]) / (v1 - v0))
