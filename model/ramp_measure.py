import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from pllbench import BenchError, figure, run_bench  # noqa: E402

VCO_COLUMNS = ("time_ps", "freq_hz")
REFERENCE_COLUMNS = ("time_ps", "n", "ratio", "phase_error_ps", "busy")

# The word for the N formed at reference edge k is launched two cycles later
# on the falling edge, captured at the divider edge near k + 3 and counted
# until k + 4, so its frequency belongs to the instant k + 3.5.
WORD_DELAY_CYCLES = 3.5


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

    def frequency(self, time):
        fraction = np.clip((np.asarray(time, dtype=float) - self.t_start) / (self.t_stop - self.t_start), 0.0, 1.0)
        return self.f_start + fraction * (self.f_stop - self.f_start)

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


# READERS
def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"log {path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != columns:
        raise BenchError(f"log {path} does not start with the header {','.join(columns)}")
    try:
        data = np.array([[float(cell) for cell in row] for row in rows[1:]], dtype=float)
    except ValueError as error:
        raise BenchError(f"log {path} holds a value that is not a number: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(columns):
        raise BenchError(f"log {path} needs two rows or more of {len(columns)} numbers")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"log {path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"time in log {path} does not increase")
    return {name: data[:, index] for index, name in enumerate(columns)}


def read_vco_edges(path):
    """Rising-edge instants of the VCO in seconds."""
    return read_columns(path, VCO_COLUMNS)["time_ps"] * 1e-12


def read_reference_log(path):
    log = read_columns(path, REFERENCE_COLUMNS)
    log["time"] = log["time_ps"] * 1e-12
    log["phase_error"] = log["phase_error_ps"] * 1e-12
    return log


# IDEAL LINE
def ramp_line(log, delay_cycles=WORD_DELAY_CYCLES):
    """Programmed ramp from the accumulator log: from the last edge at the start N to the
    first edge at the stop N, both moved on by the word's delay to the counted period."""
    busy = log["busy"] > 0.5
    if not busy.any():
        raise BenchError("no ramp in the reference log")
    first = int(np.argmax(busy))
    ended = np.nonzero(~busy[first:])[0]
    if ended.size == 0:
        raise BenchError("the ramp never ends in the reference log")
    last = first + int(ended[0])
    time = log["time"]
    reference_hz = 1.0 / float(np.median(np.diff(time)))
    shift = delay_cycles / reference_hz
    n_start, n_stop = log["n"][first], log["n"][last]
    if n_start == n_stop:
        raise BenchError("the ramp starts and stops at the same N")
    return RampLine(time[first] + shift, n_start * reference_hz, time[last] + shift, n_stop * reference_hz)


# RAMP FIGURES
def checked_edges(edges):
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
    edges = checked_edges(edges)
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


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise BenchError("nothing to pick a worst from")
    if not np.all(np.isfinite(values)):
        raise BenchError("a value to pick from is not finite")
    return float(values[np.argmax(np.abs(values))])


def worst_magnitude(values):
    """Entry of largest magnitude in a name-to-value mapping, as (name, value)."""
    if not values:
        raise BenchError("nothing to pick a worst from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise BenchError(f"{name} has no finite value")
    return max(values.items(), key=lambda item: abs(item[1]))


def ramp_error_pct(edges, line, **window):
    """Largest window error in magnitude, the figure held to the specification's limit."""
    return abs(worst_signed(window_errors(edges, line, **window)[1]))


def min_period(edges, t_from=None, t_to=None):
    edges = checked_edges(edges)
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


def settling_ppm(edges, line, **window):
    """Signed error of the mean frequency after the ramp against its stop frequency."""
    return settle_ppm(edges, line.t_stop, line.f_stop, **window)


def main():
    parser = argparse.ArgumentParser(description="Ramp figures of the behavioural loop")
    parser.add_argument("--logs", default="build/model", help="folder holding ramp_vco.csv and ramp_ref.csv")
    arguments = parser.parse_args()
    folder = Path(arguments.logs)
    edges = read_vco_edges(folder / "ramp_vco.csv")
    line = ramp_line(read_reference_log(folder / "ramp_ref.csv"))

    # Not the model rows: no controller, and the ring clock is read ungated from its preset.
    print("ramp of the real-number loop around the ramp RTL alone, tt parameter file, ring clock ungated")
    print(f"ramp {line.f_start / 1e6:.0f} to {line.f_stop / 1e6:.0f} MHz over "
          f"{(line.t_stop - line.t_start) * 1e6:.3f} us from {line.t_start * 1e6:.3f} us")
    worst = worst_signed(window_errors(edges, line)[1])
    settle = settling_ppm(edges, line)
    print(f"worst window {worst:+.4f} % of span, settling {settle:+.2f} ppm (signed, positive is fast)")
    figure("ramp.error_pct", abs(worst))
    figure("ramp.ring_min_period_ns", 1e9 * min_period(edges))
    figure("ramp.settle_ppm", abs(settle))


if __name__ == "__main__":
    run_bench(main)
