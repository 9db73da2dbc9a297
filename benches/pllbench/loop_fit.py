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
