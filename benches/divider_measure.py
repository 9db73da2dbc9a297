import numpy as np

from pllbench import BenchError, crossings, frequency, waveform
from pllbench.loop_fit import secant_root

RATIO_WEIGHTS = {"r4_n": 16, "p3_n": 8, "p2_n": 4, "p1_n": 2, "p0_n": 1}
RUNT_WIDTH = 0.4e-9
RUNT_HEIGHT = 0.9
PULSE_FLOOR = 0.1


# DIVIDER COUNTS
def cycle_counts(clock_edges, divider_edges):
    """Input clock rising edges inside each divider period (d_k, d_k+1]."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size < 2:
        raise BenchError("fewer than two divider edges: no period to count")
    if clock_edges.size < 2 or clock_edges[0] > divider_edges[0] or clock_edges[-1] < divider_edges[-1]:
        raise BenchError("the clock edges do not span the divider edges")
    upper = np.searchsorted(clock_edges, divider_edges, side="right")
    return np.diff(upper)


def captured_words(time, levels, instants, vdd):
    """Ratio word held by the retiming flops at each instant. LEVELS maps the retimed nodes
    (active-low bits) to their waveforms; a level that is not a clean logic value fails."""
    missing = [name for name in RATIO_WEIGHTS if name not in levels]
    if missing:
        raise BenchError(f"retimed ratio nodes missing: {', '.join(missing)}")
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise BenchError("no capture instant")
    time = np.asarray(time, dtype=float)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise BenchError("a capture instant lies outside the run")
    words = np.zeros(instants.size, dtype=int)
    for name, weight in RATIO_WEIGHTS.items():
        _, value = waveform(time, levels[name])
        sampled = np.interp(instants, time, value)
        unclear = (sampled > 0.2 * vdd) & (sampled < 0.8 * vdd)
        if np.any(unclear):
            index = int(np.argmax(unclear))
            raise BenchError(f"{name} is at {sampled[index]:.2f} V at {instants[index]:.4g} s")
        words += weight * (sampled < 0.5 * vdd)
    return words


def count_errors(counts, words):
    counts = np.asarray(counts, dtype=int)
    words = np.asarray(words, dtype=int)
    if counts.size == 0 or counts.shape != words.shape:
        raise BenchError(f"{counts.size} counted periods against {words.size} captured words")
    return int(np.sum(counts != words))


def rail_departure(time, value, rail, start):
    """Largest distance of VALUE from RAIL from START to the end of the run."""
    time, value = waveform(time, value)
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"fewer than two points after {start:g} s")
    return float(np.max(np.abs(value[inside] - rail)))


# OUTPUT PULSES
def pulses(time, value, vdd):
    """Excursions above PULSE_FLOOR of vdd, each as (start, end, peak, width at half vdd).
    Excursions cut by either end of the run are dropped."""
    time, value = waveform(time, value)
    above = value > PULSE_FLOOR * vdd
    starts = np.nonzero(~above[:-1] & above[1:])[0] + 1
    ends = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    found = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            break
        end = later[0]
        segment = slice(start - 1, end + 1)
        rises = crossings(time[segment], value[segment], 0.5 * vdd, "rise")
        falls = crossings(time[segment], value[segment], 0.5 * vdd, "fall")
        width = falls[-1] - rises[0] if rises.size and falls.size else 0.0
        found.append((time[start], time[end], float(value[start:end].max()), float(width)))
    return found


def pulse_figures(time, value, vdd):
    """Shortest period between rising half-vdd crossings, shortest high time, and runts
    (pulses below RUNT_HEIGHT of vdd or narrower than RUNT_WIDTH)."""
    found = pulses(time, value, vdd)
    if len(found) < 2:
        raise BenchError(f"{len(found)} output pulses: too few to judge")
    runts = sum(1 for _, _, peak, width in found if peak < RUNT_HEIGHT * vdd or width < RUNT_WIDTH)
    edges = crossings(time, value, 0.5 * vdd, "rise")
    if edges.size < 2:
        raise BenchError("fewer than two output rising edges")
    widths = [width for _, _, _, width in found if width > 0]
    if not widths:
        raise BenchError("no output pulse reaches half vdd")
    return float(np.min(np.diff(edges))), float(min(widths)), runts


def held_high(time, value, windows, settle):
    """Largest value inside each (start, end) window after SETTLE, worst over the windows."""
    time, value = waveform(time, value)
    if not windows:
        raise BenchError("no window to judge")
    worst = None
    for start, end in windows:
        inside = (time >= start + settle) & (time <= end)
        if not np.any(inside):
            raise BenchError(f"window {start:g} to {end:g} holds no point after settling")
        peak = float(value[inside].max())
        worst = peak if worst is None else max(worst, peak)
    return worst


# MAXIMUM FREQUENCY
def highest_passing(results):
    """Highest frequency below the first failing one, from (frequency, passed) pairs."""
    if not results:
        raise BenchError("no frequency point")
    ordered = sorted(results)
    if not ordered[0][1]:
        raise BenchError(f"the divider already fails at the lowest point, {ordered[0][0]:.4g} Hz")
    best = ordered[0][0]
    for frequency, passed in ordered:
        if not passed:
            break
        best = frequency
    return best


def toggle_sweep(points, run_point):
    """Highest passing point for each ratio, from RUN_POINT(point) giving {ratio: passed}.
    Points run from the top down and stop at the first one where every ratio passes."""
    if not points:
        raise BenchError("no frequency point")
    results = {}
    for point in sorted(points, reverse=True):
        passed = run_point(point)
        if not passed or (results and passed.keys() != results.keys()):
            raise BenchError(f"point {point} judged ratios {sorted(passed)}")
        for ratio, verdict in passed.items():
            results.setdefault(ratio, []).append((point, verdict))
        if all(passed.values()):
            break
    return {ratio: highest_passing(found) for ratio, found in results.items()}


def divides_by(divider_edges, ratio, frequency, periods=2):
    """Whether each of the last PERIODS divider periods is RATIO input cycles long, within
    a quarter of a cycle."""
    if frequency <= 0 or ratio < 1:
        raise BenchError("ratio and frequency must be positive")
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size < periods + 1:
        return False
    cycles = np.diff(divider_edges[-(periods + 1):]) * frequency
    return bool(np.all(np.abs(cycles - ratio) < 0.25))


# RING SEARCH
def secant_search(measure, known, target, tolerance, attempts):
    """Point (x, hertz) within TOLERANCE of TARGET, each new x by secant through the two known
    points nearest the target. MEASURE(x) gives the point as measured, since the x it reaches
    can differ from the x it was given."""
    points = list(known)
    if len(points) < 2:
        raise BenchError(f"secant search needs two starting points, not {len(points)}")
    if target <= 0 or tolerance <= 0 or attempts < 1:
        raise BenchError("target, tolerance and attempts must be positive")
    for _ in range(attempts):
        first, second = sorted(points, key=lambda point: abs(point[1] - target))[:2]
        point = measure(secant_root(first[0], first[1], second[0], second[1], target))
        if point[1] is None or not np.isfinite(point[1]):
            raise BenchError(f"no frequency at {point[0]:.4g}")
        points.append(point)
        if abs(point[1] - target) <= tolerance * target:
            return point
    raise BenchError(f"not within {tolerance:.1%} of {target / 1e6:.1f} MHz after {attempts} points")


def float_clock(lowest, fraction):
    """Input clock of a float run, FRACTION of the ring's lowest frequency."""
    if lowest is None or not np.isfinite(lowest) or lowest <= 0:
        raise BenchError(f"the ring's lowest frequency is not positive: {lowest}")
    if not 0 < fraction <= 1:
        raise BenchError(f"float fraction {fraction} lies outside 0 to 1")
    return fraction * lowest


def clock_frequency(time, clock, vdd, t_from, minimum=8):
    """Mean frequency of a clock's rising edges after T_FROM."""
    edges = crossings(time, clock, 0.5 * vdd, "rise", t_from=t_from)
    return frequency(edges, minimum_edges=minimum)
