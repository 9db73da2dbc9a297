import numpy as np

from .errors import BenchError


def sine_fit(time, value, frequency_hz):
    """Complex amplitude A of VALUE ~ Re(A exp(j 2 pi f t)) + offset + drift, by least squares.
    |A| is the amplitude and angle(A) the phase of the cosine."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise BenchError("sine fit needs two equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("sine fit input holds a value that is not finite")
    if not frequency_hz > 0:
        raise BenchError(f"sine fit frequency {frequency_hz!r} is not positive")
    if time.size < 8 or np.ptp(time) * frequency_hz < 0.75:
        raise BenchError("sine fit needs eight samples or more over most of a period")
    phase = 2 * np.pi * frequency_hz * time
    centre = time - time.mean()
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(time), centre])
    solution, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < 4:
        raise BenchError("sine fit is singular")
    return complex(solution[0], -solution[1])


def transfer(time_in, value_in, time_out, value_out, frequency_hz):
    """Ratio of the output's complex amplitude at FREQUENCY_HZ to the input's."""
    stimulus = sine_fit(time_in, value_in, frequency_hz)
    if abs(stimulus) == 0:
        raise BenchError("input carries no modulation at the fit frequency")
    return sine_fit(time_out, value_out, frequency_hz) / stimulus


def timing_deviation(edges, start, period):
    """Each edge's departure from the nearest instant of the grid start + k * period, with k."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise BenchError("timing deviation needs two edges or more")
    if not period > 0:
        raise BenchError(f"grid period {period!r} is not positive")
    index = np.rint((edges - start) / period)
    deviation = edges - (start + index * period)
    if np.any(np.diff(index) != 1):
        raise BenchError("edges skip or repeat a grid period")
    return index.astype(int), deviation


def gains_db(responses):
    values = np.abs(np.asarray(responses, dtype=complex))
    if values.size == 0 or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise BenchError("response holds a zero or a value that is not finite")
    return 20 * np.log10(values)


def _sweep(frequencies, decibels):
    frequencies = np.asarray(frequencies, dtype=float)
    decibels = np.asarray(decibels, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != decibels.shape or frequencies.size < 3:
        raise BenchError("a sweep needs three points or more, one gain for each frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(decibels))):
        raise BenchError("sweep holds a value that is not finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise BenchError("sweep frequencies must be positive and rise")
    return frequencies, decibels


def bandwidth(frequencies, decibels, level=-3.0):
    """Lowest frequency at which the gain falls through LEVEL dB, interpolated linearly in
    decibels against log frequency. The sweep must start above the level and reach below it."""
    frequencies, decibels = _sweep(frequencies, decibels)
    if decibels[0] <= level:
        raise BenchError(f"sweep starts at {decibels[0]:.2f} dB, not above {level} dB")
    below = np.nonzero(decibels <= level)[0]
    if below.size == 0:
        raise BenchError(f"gain never falls to {level} dB within the sweep")
    right = below[0]
    left = right - 1
    x0, x1 = np.log(frequencies[left]), np.log(frequencies[right])
    y0, y1 = decibels[left], decibels[right]
    return float(np.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


def peaking(frequencies, decibels):
    """Largest gain above 0 dB, refined by a parabola in log frequency through the highest
    point and its neighbours; 0 when the gain never rises above 0 dB."""
    frequencies, decibels = _sweep(frequencies, decibels)
    top = int(np.argmax(decibels))
    best = float(decibels[top])
    if 0 < top < decibels.size - 1:
        x = np.log(frequencies[top - 1:top + 2])
        y = decibels[top - 1:top + 2]
        a, b, c = np.polyfit(x, y, 2)
        if a < 0:
            vertex = -b / (2 * a)
            if x[0] <= vertex <= x[2]:
                best = max(best, float(c - b * b / (4 * a)))
    return max(best, 0.0)


def second_order(frequency_hz, natural_hz, damping):
    """Closed-loop response of a type II loop with its zero, 2 zeta wn s + wn^2 over
    s^2 + 2 zeta wn s + wn^2, as complex values."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    wn = 2 * np.pi * natural_hz
    return (2 * damping * wn * s + wn ** 2) / (s ** 2 + 2 * damping * wn * s + wn ** 2)
