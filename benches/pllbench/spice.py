import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import BenchError

ROOT = Path(__file__).resolve().parents[2]

# ngspice lines that void a run
FATAL = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find a valid modelname|"
                   r"unknown subckt|no such vector|timestep too small|singular matrix|"
                   r"simulation\(s\) aborted|unable to find definition|too few nodes",
                   re.IGNORECASE)


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str

    @classmethod
    def from_env(cls, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(key)]
        if missing:
            raise BenchError("not run by signoff: missing " + ", ".join(missing))
        header = Path(environ["SIGNOFF_HEADER"])
        netlist = Path(environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        text = netlist.read_text()
        if ".subckt" not in text.lower():
            raise BenchError(f"{netlist} holds no subcircuit")
        folder = Path(environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return cls(environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]),
                   float(environ["SIGNOFF_TEMP"]), header, netlist, folder,
                   environ.get("SIGNOFF_SEED", ""))

    def preamble(self, title, levels=()):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        supplied = self.netlist.read_text()
        for level in levels:
            # a drawn level comes extracted in the netlist, and a second copy would hide it
            if re.search(rf"^\.subckt\s+{re.escape(level)}\b", supplied, re.IGNORECASE | re.MULTILINE):
                continue
            path = ROOT / "spice" / f"{level}.spice"
            if not path.is_file():
                raise BenchError(f"missing netlist {path}")
            lines.append(f".include {path}")
        lines.append(".options method=trap")
        return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name):
    """Write DECK as FOLDER/NAME.sp, run ngspice in batch mode and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "num_threads=1" not in deck:
        raise BenchError(f"deck {name} does not set num_threads=1")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log = log_path.read_text(errors="replace")
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit {result.returncode}"
        raise BenchError(f"ngspice failed on {path}: {detail}")
    return log


def read_measures(log, names):
    """Values of .meas/print lines 'name = value' in an ngspice log; each must be present."""
    values = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log,
                             re.MULTILINE | re.IGNORECASE)
        if not matches:
            raise BenchError(f"measure {name} found no event")
        values[name] = float(matches[-1])
    failed = re.findall(r"^\s*(\S+)\s*failed", log, re.MULTILINE)
    for name in names:
        if name.lower() in (f.lower() for f in failed):
            raise BenchError(f"measure {name} failed")
    return values


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time and one array per name, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"garbled waveform file {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise BenchError(f"{path} has shape {data.shape}, expected {2 * len(names)} columns")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise BenchError(f"{path}: time is not monotonic")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def mosfet_count(*texts):
    """Transistors instantiated by subcircuit calls to sky130 MOSFET models, expanded through
    the hierarchy of the given netlists (X lines of every .subckt, m= multipliers counted)."""
    subckts, top = {}, []
    current = None
    for text in texts:
        for raw in _join_continuations(text):
            words = raw.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                subckts[current] = []
            elif head == ".ends":
                current = None
            elif head.startswith("x"):
                (subckts[current] if current else top).append(words)
    memo = {}

    def count(name):
        if name in memo:
            return memo[name]
        memo[name] = 0
        memo[name] = sum(_instance_count(words, count) for words in subckts.get(name, []))
        return memo[name]

    def _instance_count(words, counter):
        params = [w for w in words[1:] if "=" in w]
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes[-1].lower() if nodes else ""
        multiplier = 1
        for param in params:
            key, _, value = param.partition("=")
            if key.lower() == "m":
                try:
                    multiplier = int(float(value))
                except ValueError:
                    raise BenchError(f"unparsed multiplier {param}") from None
        if re.match(r"sky130_fd_pr__[np]fet", model):
            return multiplier
        if model in subckts:
            return multiplier * counter(model)
        return 0

    return sum(_instance_count(words, count) for words in top), {k: count(k) for k in subckts}


def _join_continuations(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_value(word):
    """A SPICE number with an optional scale letter (2f, 8.8e-17, 1.5p)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)[a-z]*", word.lower())
    if not match:
        raise BenchError(f"unparsed value {word}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def wiring_capacitance(netlist, subckt, node):
    """Sum of the plain capacitors on NODE inside SUBCKT, in farads: the wiring that extraction
    gave a drawn block, taken as to ground. A schematic block carries none."""
    inside, found, total = False, False, 0.0
    for line in _join_continuations(netlist):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = found = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c") and len(words) >= 4 and node in words[1:3]:
            total += spice_value(words[3])
    if not found:
        raise BenchError(f"no subcircuit {subckt} in the netlist")
    return total


def vco_bias_wiring(netlist, nodes=("vbp", "vbn")):
    """Capacitor lines that give a stand-in for the vco's bias load the wiring that the drawn
    vco's extraction puts on vbp and vbn (none for its schematic)."""
    lines = []
    for node in nodes:
        farads = wiring_capacitance(netlist, "vco", node)
        if farads > 0:
            lines.append(f"cwire{node} {node} vss {farads:.4g}")
    return "\n".join(["* wiring of the drawn vco's bias nets, from its extraction"] + lines)



def drawn_part(netlist, parent, cell, prefix, ports):
    """A subcircuit CELL_drawn with PORTS holding the transistors of the flat drawn PARENT whose
    every node is a port or an inner net of its CELL (named PREFIX...), with the capacitors
    among those nets that touch an inner one; None where PARENT is a schematic that calls
    CELL. A stand-in deck can then run the drawn bias generator alone, where the ring it
    feeds cannot be held still."""
    lines, inside, found = [], False, False
    for line in _join_continuations(netlist):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == parent.lower():
            inside = found = True
        elif head == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    if not found:
        raise BenchError(f"no subcircuit {parent} in the netlist")
    own = lambda node: node.startswith(prefix)
    known = lambda node: node in ports or own(node)
    kept, reached = [], False
    for words in lines:
        head = words[0].lower()
        plain = [word for word in words[1:] if "=" not in word]
        if head.startswith("x"):
            model = plain[-1].lower()
            if model == cell.lower():
                return None
            if "fet" in model and all(known(node) for node in plain[:-1]):
                kept.append(" ".join(words))
                reached = reached or any(own(node) for node in plain[:-1])
        elif head.startswith("c"):
            if all(known(node) for node in plain[:2]) and any(own(node) for node in plain[:2]):
                kept.append(" ".join(words))
        else:
            raise BenchError(f"unread element in {parent}: {' '.join(words)}")
    if not reached:
        raise BenchError(f"no transistor on a {prefix}* net in {parent}")
    name = f"{cell}_drawn"
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + kept + [f".ends {name}"]) + "\n"
