import numpy as np

from .errors import BenchError


def waveform(time, value):
    """Checked float arrays of one waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise BenchError("waveform must be two equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise BenchError("time is not monotonic")
    return time, value


def crossings(time, value, level, edge="rise", t_from=None, t_to=None):
    """Interpolated instants at which VALUE crosses LEVEL going up (rise) or down (fall)."""
    time, value = waveform(time, value)
    if edge not in ("rise", "fall"):
        raise BenchError(f"unknown edge {edge!r}")
    above = value >= level if edge == "rise" else value <= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    instants = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if t_from is not None:
        instants = instants[instants >= t_from]
    if t_to is not None:
        instants = instants[instants <= t_to]
    return instants


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise BenchError("fewer than two edges: no period")
    return np.diff(edges)


def frequency(edges, t_from=None, t_to=None, minimum_edges=3):
    """Mean frequency from the first to the last edge inside the window."""
    edges = np.asarray(edges, dtype=float)
    if t_from is not None:
        edges = edges[edges >= t_from]
    if t_to is not None:
        edges = edges[edges <= t_to]
    if edges.size < minimum_edges:
        raise BenchError(f"{edges.size} edges in the window, need {minimum_edges}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference, divided):
    """Detector phase error at each reference edge: divider edge minus the reference edge
    nearest to it (positive when the divider lags). Returns (reference instants, errors)."""
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.size < 2 or divided.size < 1:
        raise BenchError("too few edges for a phase error")
    half = 0.5 * np.median(np.diff(reference))
    instants, errors = [], []
    for edge in divided:
        nearest = reference[np.argmin(np.abs(reference - edge))]
        if abs(edge - nearest) <= half:
            instants.append(nearest)
            errors.append(edge - nearest)
    if not errors:
        raise BenchError("no divider edge lies within half a period of a reference edge")
    return np.array(instants), np.array(errors)


def average(time, value, t_from, t_to):
    """Time average of VALUE over [t_from, t_to] by the trapezoid rule."""
    time, value = waveform(time, value)
    if not (time[0] <= t_from < t_to <= time[-1]):
        raise BenchError(f"window {t_from:g} to {t_to:g} lies outside the run "
                         f"{time[0]:g} to {time[-1]:g}")
    grid = np.concatenate(([t_from], time[(time > t_from) & (time < t_to)], [t_to]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (t_to - t_from))


def mean_power_mw(time, supply_current, vdd, t_from, t_to):
    """Power from the supply, for a current INTO the supply source's positive node
    (ngspice's sign: a source delivering power shows a negative current)."""
    return -1e3 * vdd * average(time, supply_current, t_from, t_to)


def worst(values, kind="max"):
    """Largest (kind='max') or smallest (kind='min') of named values, as (name, value)."""
    if not values:
        raise BenchError("nothing to pick a worst from")
    items = list(values.items())
    for name, value in items:
        if value is None or not np.isfinite(value):
            raise BenchError(f"{name} has no finite value")
    pick = max if kind == "max" else min if kind == "min" else None
    if pick is None:
        raise BenchError(f"unknown kind {kind!r}")
    return pick(items, key=lambda item: item[1])


def fourier_amplitude(time, value, frequency_hz, t_from, t_to):
    """Amplitude of the FREQUENCY_HZ component of VALUE over a whole number of its periods
    starting at t_from (the window end is cut down to a whole period)."""
    time, value = waveform(time, value)
    cycles = int(np.floor((t_to - t_from) * frequency_hz + 1e-9))
    if cycles < 1:
        raise BenchError("window shorter than one period")
    t_end = t_from + cycles / frequency_hz
    if not (time[0] <= t_from and t_end <= time[-1] * (1 + 1e-12)):
        raise BenchError("window lies outside the run")
    grid = np.linspace(t_from, t_end, 64 * cycles + 1)
    samples = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency_hz * grid
    weights = np.full(grid.size, 1.0)
    weights[0] = weights[-1] = 0.5
    span = grid.size - 1
    cosine = 2 * np.sum(weights * samples * np.cos(phase)) / span
    sine = 2 * np.sum(weights * samples * np.sin(phase)) / span
    return float(np.hypot(cosine, sine))


def lock_error(reference, divided, t_from):
    """Largest detector phase error, in magnitude and with its sign, over the reference
    edges from t_from on."""
    instants, errors = phase_errors(reference, divided)
    errors = errors[instants >= t_from]
    if errors.size < 2:
        raise BenchError("fewer than two phase errors inside the window")
    return float(errors[np.argmax(np.abs(errors))])


def frequency_error_ppm(edges, target_hz, t_from, t_to):
    """Mean frequency of EDGES over the window against TARGET_HZ, in ppm."""
    if target_hz <= 0:
        raise BenchError("target frequency must be positive")
    return 1e6 * (frequency(edges, t_from, t_to) / target_hz - 1.0)
