import math
import re
from pathlib import Path

from .errors import BenchError

POINTS = range(5)
BANDS = range(4)

KEYS = (
    ["corner", "vdd", "fref", "window_low", "window_mid", "window_high"]
    + [f"vco_f_b{band}_p{point}" for band in BANDS for point in POINTS]
    + ["vco_k_vbp"]
    + [f"i_tail_p{point}" for point in POINTS]
    + [f"r_bias_p{point}" for point in POINTS]
    + ["pump_main_ratio", "pump_second_ratio", "pump_net_charge", "c1", "c2",
       "pfd_reset", "pfd_dead_zone", "pfd_wide", "div_delay", "div_fmax", "ffdac_unit_ratio",
       "glide_band"]
)
WORDS = {"corner"}
INTEGERS = {"glide_band"}


def _value(key, text):
    if key in WORDS:
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", text):
            raise BenchError(f"{key} must be a word, not {text!r}")
        return text
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{key} has no number ({text!r})") from None
    if not math.isfinite(value):
        raise BenchError(f"{key} is not finite")
    if key in INTEGERS:
        if value != int(value):
            raise BenchError(f"{key} must be a whole number, not {text}")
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
        value = _value(key, str(values[key]))
        if isinstance(value, float):
            lines.append(f"{key} {value:.6e}")
        else:
            lines.append(f"{key} {value}")
    return "\n".join(lines) + "\n"


def write_params(path, values, comments=()):
    Path(path).write_text(format_params(values, comments))


def parse_params(text):
    """Values of a parameter file. A missing, unknown or repeated key, or a line that is not
    exactly a name and a value, is an error."""
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"line {number}: expected a name and a value, got {raw!r}")
        key, text_value = words
        if key not in KEYS:
            raise BenchError(f"line {number}: unknown key {key}")
        if key in values:
            raise BenchError(f"line {number}: repeated key {key}")
        values[key] = _value(key, text_value)
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise BenchError(f"parameter file lacks {', '.join(missing)}")
    return values


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing parameter file {path}")
    return parse_params(path.read_text())
