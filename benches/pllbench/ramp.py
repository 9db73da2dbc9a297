from dataclasses import dataclass

import numpy as np

from .errors import BenchError


@dataclass(frozen=True)
class RampLine:
    """Ideal frequency ramp from (t_start, f_start) to (t_stop, f_stop), flat outside."""
    t_start: float
    f_start: float
    t_stop: float
    f_stop: float

    def __post_init__(self):
        if not self.t_stop > self.t_start:
            raise BenchError("ramp stops before it starts")
        if self.f_stop == self.f_start:
            raise BenchError("ramp with no span")

    @property
    def span(self):
        return abs(self.f_stop - self.f_start)

    def mean(self, t_from, t_to):
        """Mean of the line's frequency over [t_from, t_to]."""
        if not t_to > t_from:
            raise BenchError("empty averaging window")
        rate = (self.f_stop - self.f_start) / (self.t_stop - self.t_start)
        return self.f_start + rate * (self._ramped(t_to) - self._ramped(t_from)) / (t_to - t_from)

    def _ramped(self, time):
        # integral of (clipped time - t_start) from t_start on
        duration = self.t_stop - self.t_start
        if time <= self.t_start:
            return 0.0
        if time <= self.t_stop:
            return (time - self.t_start) ** 2 / 2
        return duration ** 2 / 2 + duration * (time - self.t_stop)


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise BenchError("fewer than two edges")
    if not np.all(np.isfinite(edges)):
        raise BenchError("an edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise BenchError("edge times do not rise")
    return edges


def mean_frequency(edges, t_from, t_to):
    """Cycles counted between two instants over their distance, the count interpolated
    linearly inside a period."""
    edges = _edges(edges)
    if not t_to > t_from:
        raise BenchError("empty averaging window")
    if edges[0] > t_from or edges[-1] < t_to:
        raise BenchError(f"the edges do not cover {t_from:g} to {t_to:g} s")
    count = np.arange(edges.size, dtype=float)
    return float((np.interp(t_to, edges, count) - np.interp(t_from, edges, count)) / (t_to - t_from))


def window_errors(edges, line, window=1e-6, margin=1e-6, step=20e-9):
    """Error of the mean frequency over each window inside the ramp against the line's mean
    there, in percent of the span, signed. Returns (window starts, errors)."""
    first, last = line.t_start + margin, line.t_stop - margin - window
    if last < first:
        raise BenchError("the ramp is too short for one window inside its margins")
    starts = np.arange(first, last + 0.5 * step, step)
    errors = np.array([100 * (mean_frequency(edges, a, a + window) - line.mean(a, a + window)) / line.span
                       for a in starts])
    return starts, errors


def ramp_error_pct(edges, line, **window):
    """Largest window error in magnitude, in percent of the span."""
    _, errors = window_errors(edges, line, **window)
    return float(np.max(np.abs(errors)))


def shortest_period(edges, t_from=None, t_to=None):
    edges = _edges(edges)
    if t_from is not None:
        edges = edges[edges >= t_from]
    if t_to is not None:
        edges = edges[edges <= t_to]
    if edges.size < 2:
        raise BenchError("fewer than two edges inside the window")
    return float(np.min(np.diff(edges)))


def settle_ppm(edges, t_end, target_hz, delay=2e-6, span=0.5e-6):
    """Signed error in ppm of the mean frequency over SPAN, DELAY after the ramp's end,
    against the target."""
    if not target_hz > 0:
        raise BenchError(f"target {target_hz!r} Hz is not positive")
    t_from = t_end + delay
    return 1e6 * (mean_frequency(edges, t_from, t_from + span) / target_hz - 1)


def worst_magnitude(values):
    """Entry of largest magnitude in a name-to-value mapping, as (name, value)."""
    if not values:
        raise BenchError("nothing to pick a worst from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise BenchError(f"{name} has no finite value")
    return max(values.items(), key=lambda item: abs(item[1]))


def placed_line(edges, f_start, f_stop, duration, t_guess, window=1e-6, margin=1e-6, step=20e-9,
                iterations=4):
    """Ideal line of the programmed rate and end frequencies, placed in time by least squares
    on the window means inside the ramp. The ramp's latency is not a linearity error."""
    if not duration > 0 or f_stop == f_start:
        raise BenchError("ramp needs a duration and a span")
    rate = (f_stop - f_start) / duration
    t_start = t_guess
    for _ in range(iterations):
        starts = np.arange(t_start + margin, t_start + duration - margin - window + 0.5 * step, step)
        if starts.size == 0:
            raise BenchError("the ramp is too short for one window inside its margins")
        centres = starts + 0.5 * window
        means = np.array([mean_frequency(edges, a, a + window) for a in starts])
        t_start = float(np.mean(centres - (means - f_start) / rate))
    return RampLine(t_start, f_start, t_start + duration, f_stop)
