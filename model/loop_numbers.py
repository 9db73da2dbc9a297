import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from pllbench import BenchError, run_bench  # noqa: E402

PARAMS = Path(__file__).resolve().parents[1] / "tests" / "cases" / "model_tt.params"
POINTS = 5
BANDS = 4

# PARAMETER FILE
# The writer keeps this order, so a regenerated file compares line by line.
KEYS = (
    ["corner", "vdd", "fref", "window_low", "window_mid", "window_high"]
    + [f"vco_f_b{band}_p{point}" for band in range(BANDS) for point in range(POINTS)]
    + [f"vco_k_vbp_b{band}_p{point}" for band in range(BANDS) for point in range(POINTS)]
    + [f"i_tail_p{point}" for point in range(POINTS)]
    + [f"r_bias_p{point}" for point in range(POINTS)]
    + ["pump_main_ratio", "pump_second_ratio", "pump_net_charge", "c1", "c2",
       "pfd_reset", "pfd_dead_zone", "pfd_wide", "div_delay", "div_fmax", "ffdac_unit_ratio",
       "glide_band"]
)
NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")
WORD = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
GRID = np.logspace(4, 9, 20001)


def parse_value(key, text):
    if key == "corner":
        if not WORD.fullmatch(text):
            raise BenchError(f"{key} must be a word, not {text!r}")
        return text
    if not NUMBER.fullmatch(text):
        raise BenchError(f"{key} has no number ({text!r})")
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{key} is not finite")
    if key == "glide_band":
        if value not in range(BANDS):
            raise BenchError(f"glide_band {text} is not a band")
        return int(value)
    return value


def format_params(values, comments=()):
    """Text of a parameter file: comment lines, then one 'name value' line for every key."""
    missing = [key for key in KEYS if key not in values]
    unknown = [key for key in values if key not in KEYS]
    if missing or unknown:
        raise BenchError(f"parameter set missing {missing} or holding unknown {unknown}")
    lines = [f"# {line}" for line in comments]
    for key in KEYS:
        value = parse_value(key, str(values[key]))
        lines.append(f"{key} {value:.6e}" if isinstance(value, float) else f"{key} {value}")
    return "\n".join(lines) + "\n"


def write_params(path, values, comments=()):
    Path(path).write_text(format_params(values, comments))


def parse_params(text, source="parameter file"):
    """Values of a parameter file. A missing, unknown or repeated key, or a line that is not
    exactly a name and a value, is an error."""
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"{source} line {number}: expected a name and a value, got {raw!r}")
        key, value = words
        if key not in KEYS:
            raise BenchError(f"{source} line {number}: unknown key {key}")
        if key in values:
            raise BenchError(f"{source} line {number}: repeated key {key}")
        try:
            values[key] = parse_value(key, value)
        except BenchError as error:
            raise BenchError(f"{source} line {number}: {error}") from None
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise BenchError(f"{source} lacks {', '.join(missing)}")
    return values


def read_params(path=PARAMS):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing parameter file {path}")
    return parse_params(path.read_text(), str(path))


# MONOTONE CURVES
def end_slope(near, far):
    """Three-point slope at an end of the curve, kept to the sign of the nearest secant."""
    slope = 0.5 * (3.0 * near - far)
    if slope * near <= 0.0:
        return 0.0
    if near * far < 0.0 and abs(slope) > 3.0 * abs(near):
        return 3.0 * near
    return slope


def monotone_slopes(values):
    """Fritsch-Carlson slopes, per step, of the curve through VALUES at equal steps. Between
    two points the curve never leaves the span of their values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise BenchError("a monotone curve needs three finite points or more")
    secants = np.diff(values)
    slopes = np.zeros_like(values)
    for k in range(1, values.size - 1):
        if secants[k - 1] * secants[k] > 0.0:
            slopes[k] = 0.5 * (secants[k - 1] + secants[k])
    slopes[0] = end_slope(secants[0], secants[1])
    slopes[-1] = end_slope(secants[-1], secants[-2])

    for k, secant in enumerate(secants):
        if secant == 0.0:
            slopes[k] = slopes[k + 1] = 0.0
            continue
        alpha, beta = slopes[k] / secant, slopes[k + 1] / secant
        if alpha * alpha + beta * beta > 9.0:
            scale = 3.0 / math.hypot(alpha, beta)
            slopes[k] = scale * alpha * secant
            slopes[k + 1] = scale * beta * secant
    return slopes


def monotone_curve(values, position):
    """Value and slope (per step) at POSITION, in steps from the first point, of the cubic
    Hermite curve through VALUES with Fritsch-Carlson slopes. Beyond the end points the end
    tangents run on."""
    values = np.asarray(values, dtype=float)
    slopes = monotone_slopes(values)
    x = np.asarray(position, dtype=float)
    last = values.size - 1
    k = np.clip(np.floor(x), 0, last - 1).astype(int)
    t = np.clip(x - k, 0.0, 1.0)
    y0, y1, m0, m1 = values[k], values[k + 1], slopes[k], slopes[k + 1]
    value = ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * m0
             + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * m1)
    slope = ((6 * t**2 - 6 * t) * (y0 - y1) + (3 * t**2 - 4 * t + 1) * m0 + (3 * t**2 - 2 * t) * m1)
    value = np.where(x < 0, values[0] + slopes[0] * x, value)
    value = np.where(x > last, values[-1] + slopes[-1] * (x - last), value)
    slope = np.where(x < 0, slopes[0], np.where(x > last, slopes[-1], slope))
    if np.ndim(position) == 0:
        return float(value), float(slope)
    return value, slope


def ring_at(found, band, vctrl):
    """Frequency (Hz), gain from vctrl (Hz/V, negative) and vbp share of band BAND at VCTRL,
    on the model's curves through a parameter set's points."""
    step = (found["window_high"] - found["window_low"]) / (POINTS - 1)
    position = (vctrl - found["window_low"]) / step
    hertz, slope = monotone_curve([found[f"vco_f_b{band}_p{point}"] for point in range(POINTS)], position)
    if 0.0 <= position <= POINTS - 1:
        share, _ = monotone_curve([found[f"vco_k_vbp_b{band}_p{point}"] for point in range(POINTS)], position)
    else:
        share = found[f"vco_k_vbp_b{band}_p{0 if position < 0 else POINTS - 1}"]
    return hertz, slope / step, share


# LOOP FORMULAS
def read_parameters(path=PARAMS):
    """Mid-window loop values of a parameter file, under the names the loop formulas use."""
    found = read_params(path)
    step = (found["window_high"] - found["window_low"]) / (POINTS - 1)
    mid = POINTS // 2
    i_main = found["pump_main_ratio"] * found[f"i_tail_p{mid}"]
    values = {"FREF": found["fref"], "I_MAIN": i_main, "I_SECOND": found["pump_second_ratio"] * i_main,
              "R_BIAS": found[f"r_bias_p{mid}"], "C1": found["c1"], "C2": found["c2"],
              "GLIDE_BAND": found["glide_band"]}
    for band in range(4):
        values[f"F_MID_BAND{band}"] = found[f"vco_f_b{band}_p{mid}"]
        values[f"KVCO_BAND{band}"] = -ring_at(found, band, found["window_low"] + mid * step)[1]
    return values


def loop_gain(frequency, n, kvco, i_main, i_second, r_bias, c1, c2):
    # vbp follows vctrl plus the second pump's drop through the R_BIAS*C2 pole
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    control = (i_main / (s * c1) + i_second * r_bias) / (1.0 + s * r_bias * c2)
    return kvco * control / (n * s)


def response(n, kvco, i_main, i_second, r_bias, c1, c2):
    """Closed-loop bandwidth (Hz) and peaking (dB) of the output phase over the reference's."""
    gain = loop_gain(GRID, n, kvco, i_main, i_second, r_bias, c1, c2)
    magnitude = 20.0 * np.log10(np.abs(gain / (1.0 + gain)))
    below = np.nonzero(magnitude < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise BenchError("no -3 dB point inside the frequency grid")
    k = below[0]
    fraction = (-3.0 - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
    bandwidth = 10 ** (np.log10(GRID[k - 1]) + fraction * (np.log10(GRID[k]) - np.log10(GRID[k - 1])))
    return float(bandwidth), float(max(magnitude.max(), 0.0))


def second_order(n, kvco, i_main, i_second, r_bias, c1):
    """Natural frequency (Hz) and damping without the C2 pole."""
    omega = math.sqrt(i_main * kvco / (n * c1))
    return omega / (2 * math.pi), i_second * r_bias * kvco / (n * 2.0 * omega)


def design(n, kvco, i_main, r_bias, c1, bandwidth, pole_ratio):
    """Second pump current and C2 that give BANDWIDTH with the C2 pole at POLE_RATIO times it."""
    c2 = 1.0 / (2 * math.pi * pole_ratio * bandwidth * r_bias)
    low, high = 1e-7, 1e-2
    for _ in range(80):
        middle = math.sqrt(low * high)
        if response(n, kvco, i_main, middle, r_bias, c1, c2)[0] < bandwidth:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high), c2


def band_for(values, n):
    """Glide band for targets from 600 to 800 MHz, otherwise the band centred nearest."""
    target = n * values["FREF"]
    if 600e6 <= target <= 800e6:
        band = int(values["GLIDE_BAND"])
    else:
        centres = {int(name[-1]): value for name, value in values.items() if name.startswith("F_MID_BAND")}
        if not centres:
            raise BenchError("no band centres in the parameters")
        band = min(centres, key=lambda index: abs(centres[index] - target))
    gain = values.get(f"KVCO_BAND{band}")
    if gain is None:
        raise BenchError(f"no gain for band {band}")
    return band, gain


def main():
    parser = argparse.ArgumentParser(description="Loop numbers of the behavioural model")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--design", action="store_true",
                        help="solve the second pump and C2 for the bandwidth and pole ratio below")
    parser.add_argument("--bandwidth", type=float, default=1.5e6)
    parser.add_argument("--pole-ratio", type=float, default=5.0)
    parser.add_argument("--n", type=int, nargs="+", default=[8, 12, 16])
    arguments = parser.parse_args()
    p = read_parameters(arguments.params)

    i_second, c2 = p["I_SECOND"], p["C2"]
    if arguments.design:
        n = max(arguments.n)
        i_second, c2 = design(n, band_for(p, n)[1], p["I_MAIN"], p["R_BIAS"], p["C1"],
                              arguments.bandwidth, arguments.pole_ratio)
        print(f"design at N = {n}: I_SECOND = {i_second:.4g} A, C2 = {c2:.4g} F")

    print(f"I_MAIN {p['I_MAIN'] * 1e6:.2f} uA, I_SECOND {i_second * 1e6:.2f} uA, R_BIAS {p['R_BIAS']:.0f} ohm, "
          f"C1 {p['C1'] * 1e12:.2f} pF, C2 {c2 * 1e12:.2f} pF")
    pole = 1.0 / (2 * math.pi * p["R_BIAS"] * c2)
    for n in arguments.n:
        band, kvco = band_for(p, n)
        natural, zeta = second_order(n, kvco, p["I_MAIN"], i_second, p["R_BIAS"], p["C1"])
        bandwidth, peaking = response(n, kvco, p["I_MAIN"], i_second, p["R_BIAS"], p["C1"], c2)
        print(f"N = {n}, band {band} at {kvco / 1e6:.0f} MHz/V: natural {natural / 1e6:.3f} MHz, "
              f"damping {zeta:.2f} without the C2 pole, bandwidth {bandwidth / 1e6:.3f} MHz, "
              f"peaking {peaking:.2f} dB, C2 pole {pole / 1e6:.2f} MHz ({pole / bandwidth:.1f}x)")

if __name__ == "__main__":
    run_bench(main)
