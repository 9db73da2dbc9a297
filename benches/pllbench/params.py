import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
from loop_numbers import KEYS, format_params, parse_params, read_params, write_params  # noqa: E402,F401
