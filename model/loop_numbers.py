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
    + ["vco_k_vbp"]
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
        values[f"KVCO_BAND{band}"] = (found[f"vco_f_b{band}_p{mid - 1}"] - found[f"vco_f_b{band}_p{mid + 1}"]) / (2 * step)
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
