import re

import numpy as np

from .errors import BenchError
from .measure import crossings, frequency


def swap_blocks(core_text, swaps, name):
    """The core subcircuit renamed NAME, with the instance of each block in SWAPS pointed at
    its replacement (a subcircuit name, optionally followed by parameters)."""
    if not re.search(r"^\.subckt\s+\S+", core_text, re.IGNORECASE | re.MULTILINE):
        raise BenchError("core netlist holds no .subckt")
    lines, swapped, renamed = [], set(), False
    for line in core_text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and not renamed:
            line = line.replace(words[1], name, 1)
            renamed = True
        elif head == ".ends":
            line = f".ends {name}"
        elif head.startswith("x") and words[-1].lower() in swaps:
            block = words[-1].lower()
            if block in swapped:
                raise BenchError(f"core instantiates {block} more than once")
            swapped.add(block)
            line = " ".join(words[:-1] + [swaps[block]])
        lines.append(line)
    missing = set(swaps) - swapped
    if missing:
        raise BenchError(f"core has no instance of {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def held_point(time, clock, divided, ratio, vdd, t_from, t_to):
    """Ring frequency from the clock's rising edges and the divider's count (ratio times its
    frequency) over one window, as (clock hertz, counted hertz)."""
    if ratio < 1 or t_to <= t_from:
        raise BenchError("held point needs a ratio of one or more and a window")
    clock_edges = crossings(time, clock, 0.5 * vdd, "rise", t_from, t_to)
    divider_edges = crossings(time, divided, 0.5 * vdd, "rise", t_from, t_to)
    return frequency(clock_edges), ratio * frequency(divider_edges)


def divider_delay(clock_edges, divider_edges):
    """Median delay from a divider edge's last clock edge to the divider edge."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    delays = []
    for edge in np.asarray(divider_edges, dtype=float):
        before = clock_edges[clock_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if len(delays) < 2:
        raise BenchError(f"{len(delays)} divider edges follow a clock edge, need 2")
    return float(np.median(delays))


def secant_root(x0, y0, x1, y1, target):
    """X at which the line through two points reaches TARGET."""
    if not all(np.isfinite([x0, y0, x1, y1, target])):
        raise BenchError("secant needs finite points")
    if y1 == y0 or x1 == x0:
        raise BenchError("secant points do not move")
    return float(x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def inverse_quadratic(points, target):
    """vctrl at which the parabola through three (f, vctrl) points reaches TARGET hertz."""
    if len(points) != 3:
        raise BenchError("inverse quadratic needs three points")
    hertz = np.array([point[0] for point in points], dtype=float)
    volts = np.array([point[1] for point in points], dtype=float)
    if not (np.all(np.isfinite(hertz)) and np.all(np.isfinite(volts))):
        raise BenchError("inverse quadratic needs finite points")
    if np.unique(hertz).size != 3:
        raise BenchError("inverse quadratic needs three distinct frequencies")
    if not hertz.min() <= target <= hertz.max():
        raise BenchError(f"{target / 1e6:.1f} MHz lies outside the points")
    return float(np.polyval(np.polyfit(hertz, volts, 2), target))


def glide_search(measure, bands, start, bottom, top):
    """Ranges (slow hertz, fast hertz) of the bands that decide which one holds BOTTOM to TOP
    with the largest margin, each from MEASURE(band). Bands run from fast to slow at both
    ends. The search moves to slower bands while the slow end sets a band's margin and to
    faster bands while the fast end does, and stops when that changes, because every band
    left out then has a smaller margin than the nearest band measured."""
    bands = list(bands)
    if start not in bands:
        raise BenchError(f"search starts at band {start}, which is not one of {bands}")
    if bottom >= top:
        raise BenchError(f"glide span {bottom} to {top} is empty")
    ranges = {}
    place, direction = bands.index(start), 0
    while 0 <= place < len(bands) and bands[place] not in ranges:
        band = bands[place]
        slow, fast = measure(band)
        if not (np.isfinite(slow) and np.isfinite(fast)):
            raise BenchError(f"band {band} has a window end that is not finite")
        ranges[band] = (slow, fast)
        step = 1 if bottom - slow < fast - top else -1
        if direction and step != direction:
            break
        direction = step
        place += step
    return {band: ranges[band] for band in bands if band in ranges}
