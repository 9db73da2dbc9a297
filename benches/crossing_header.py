import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import BenchError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = {"low": "low", "high": "high", "nom": "typical"}    # parameters file name, rescap file name
KIT = r"\S*/libs\.tech/combined"


def _swap(text, pattern, replacement, what, count=1):
    """Replace PATTERN, which must match exactly COUNT lines of the header."""
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != count:
        raise BenchError(f"header has {len(matches)} {what} lines, expected {count}")
    return re.sub(pattern, replacement, text, flags=re.MULTILINE)


def crossing_header(text, process=None, res=None, cap=None, vdd=None, temp=None):
    """A header that signoff wrote for one corner, with the transistor, resistor and capacitor
    corners, the supply and the temperature swapped for those given. None keeps the header's own."""
    if ".include" not in text:
        raise BenchError("header includes no model file")
    if process is not None:
        if process not in PROCESSES:
            raise BenchError(f"unknown transistor corner {process!r}")
        text = _swap(text, rf"^(\.include {KIT}/continuous/parameters_fet_)(\w+)(\.spice)$",
                     rf"\g<1>{process}\g<3>", "transistor parameter")
        text = _swap(text, rf"^(\.include {KIT}/corners/)(\w+)(\.spice)$",
                     rf"\g<1>{process}\g<3>", "transistor corner")
        text = _swap(text, rf"^(\.include {KIT}/corners/)(\w+)(/specialized_cells\.spice)$",
                     rf"\g<1>{process}\g<3>", "specialized cell")

    for kind, level in (("res", res), ("cap", cap)):
        if level is None:
            continue
        if level not in LEVELS:
            raise BenchError(f"unknown {kind} corner {level!r}")
        text = _swap(text, rf"^(\.include {KIT}/continuous/parameters_{kind}_)(\w+)(\.spice)$",
                     rf"\g<1>{level}\g<3>", f"{kind} parameter")

    # The rescap files name both corners at once.
    if res is not None or cap is not None:
        pattern = rf"^(\.include {KIT}/rescap/)res_(\w+?)__cap_(\w+?)((__lin)?\.spice)$"
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 2:
            raise BenchError(f"header has {len(found)} rescap lines, expected 2")

        def rescap(match):
            res_name = LEVELS[res] if res is not None else match.group(2)
            cap_name = LEVELS[cap] if cap is not None else match.group(3)
            return f"{match.group(1)}res_{res_name}__cap_{cap_name}{match.group(4)}"

        text = re.sub(pattern, rescap, text, flags=re.MULTILINE)

    if vdd is not None:
        text = _swap(text, r"^\.param vdd=\S+$", f".param vdd={float(vdd):g}", "supply")
    if temp is not None:
        text = _swap(text, r"^\.temp \S+$", f".temp {float(temp):g}", "temperature")

    lines = text.splitlines()
    if not lines[0].startswith("*"):
        raise BenchError("header does not begin with its title comment")
    lines[0] = f"* crossing {describe(text)}"
    return "\n".join(lines) + "\n"


def describe(text):
    """Transistor, resistor and capacitor corners, supply and temperature that a header sets."""
    found = {}
    for key, pattern in (("process", r"parameters_fet_(\w+)\.spice"), ("res", r"parameters_res_(\w+)\.spice"),
                         ("cap", r"parameters_cap_(\w+)\.spice"), ("vdd", r"^\.param vdd=(\S+)$"),
                         ("temp", r"^\.temp (\S+)$")):
        values = set(re.findall(pattern, text, re.MULTILINE))
        if len(values) != 1:
            raise BenchError(f"header sets {key} {len(values)} times")
        found[key] = values.pop()
    return " ".join(f"{key}={value}" for key, value in found.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a crossing header from one that signoff wrote.")
    parser.add_argument("header", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--process", choices=PROCESSES)
    parser.add_argument("--res", choices=tuple(LEVELS))
    parser.add_argument("--cap", choices=tuple(LEVELS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    options = parser.parse_args(argv)
    if not options.header.is_file():
        raise BenchError(f"missing header {options.header}")
    text = crossing_header(options.header.read_text(), options.process, options.res, options.cap,
                           options.vdd, options.temp)
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    print(describe(text))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"crossing header: {error}", file=sys.stderr)
        sys.exit(1)
