import math
import tomllib
from pathlib import Path

from .errors import BenchError

FORMS = ("whole", "two_run")
TWO_RUN_CPU_S = 25 * 60          # solo whole-deck run past this takes the two-run form
KEYS = {"form", "closed_cpu_s", "time_points", "command", "load"}


def read_forms(path):
    """Recorded solo timings, one table a corner, each checked against the rule."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing timing record {path}")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"garbled timing record {path}: {error}") from None
    if not record:
        raise BenchError(f"timing record {path} holds no corner")
    for corner, entry in record.items():
        if not isinstance(entry, dict) or set(entry) != KEYS:
            raise BenchError(f"corner {corner} in {path} needs exactly {', '.join(sorted(KEYS))}")
        if entry["form"] not in FORMS:
            raise BenchError(f"corner {corner}: unknown form {entry['form']!r}")
        for key in ("closed_cpu_s", "time_points"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise BenchError(f"corner {corner}: {key} must be a positive number")
        for key in ("command", "load"):
            if not isinstance(entry[key], str) or not entry[key].strip():
                raise BenchError(f"corner {corner}: no timing {key}")
        expected = "two_run" if entry["closed_cpu_s"] > TWO_RUN_CPU_S else "whole"
        if entry["form"] != expected:
            raise BenchError(f"corner {corner}: {entry['closed_cpu_s']:g} CPU seconds call for "
                             f"the {expected} form, the record says {entry['form']}")
    return record


def form_for(record, corner):
    if corner not in record:
        raise BenchError(f"no recorded timing for corner {corner}")
    return record[corner]["form"]


def ratio_for(text, default):
    """Divider ratio of the closed run: DEFAULT, or the whole number in TEXT from 4 to 31."""
    if text is None or not text.strip():
        return default
    try:
        ratio = int(text)
    except ValueError:
        raise BenchError(f"LOOP_RATIO must be a whole number, not {text!r}") from None
    if not 4 <= ratio <= 31:
        raise BenchError(f"LOOP_RATIO {ratio} lies outside the divider's 4 to 31")
    return ratio
