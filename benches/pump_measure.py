import math
import re

import numpy as np

from pllbench import BenchError, crossings, fourier_amplitude, waveform, worst

MIM_AREA_F_PER_UM2 = 2e-15  # cap_mim_m3_1 nominal area capacitance
MIM_GROWTH_UM = 0.15  # drawn to effective width and length


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} has no finite value")
    return value


def ripple_amplitude(time, value, frequency_hz, t_from, t_to):
    """Amplitude of the FREQUENCY_HZ component of VALUE over the whole pairs of periods from
    t_from, after removing a straight-line drift fitted to the mean of each pair. A line fitted
    to the samples would take up part of a sawtooth ripple, and the means of single periods
    would read a detector that alternates from period to period as drift."""
    time, value = waveform(time, value)
    frequency = _finite("ripple frequency", frequency_hz)
    if frequency <= 0:
        raise BenchError("ripple needs a positive frequency")
    period = 1 / frequency
    pairs = int(np.floor((t_to - t_from) * frequency / 2 + 1e-9))
    if pairs < 2:
        raise BenchError("ripple needs two whole pairs of periods to tell drift from ripple")
    t_end = t_from + 2 * pairs * period
    if not (time[0] <= t_from and t_end <= time[-1] * (1 + 1e-12)):
        raise BenchError("ripple window lies outside the run")
    grid = np.linspace(t_from, t_end, 128 * pairs + 1)
    samples = np.interp(grid, time, value)
    halves = (samples[1:] + samples[:-1]) / 2
    means = halves.reshape(pairs, 128).mean(axis=1)
    centres = t_from + (2 * np.arange(pairs) + 1) * period
    slope, offset = np.polyfit(centres, means, 1)
    return fourier_amplitude(time, value - (slope * time + offset), frequency, t_from, t_end)


def spur_dbc(kvco_hz_per_v, ripple_v, reference_hz):
    """Reference spur of a narrow-band FM tone: control ripple of amplitude RIPPLE_V at the
    reference frequency through the oscillator gain."""
    gain = abs(_finite("oscillator gain", kvco_hz_per_v))
    ripple = _finite("ripple amplitude", ripple_v)
    reference = _finite("reference frequency", reference_hz)
    if gain == 0 or ripple <= 0 or reference <= 0:
        raise BenchError("spur needs a nonzero gain, a positive ripple and a positive reference")
    return 20 * math.log10(gain * ripple / (2 * reference))


def gain_hz_per_v(points):
    """Slope of a straight line through (control voltage, frequency) points, least squares."""
    if len(points) < 2:
        raise BenchError("oscillator gain needs two points or more")
    volts = np.array([_finite("control voltage", v) for v, _ in points])
    hertz = np.array([_finite("frequency", f) for _, f in points])
    if np.ptp(volts) < 1e-3:
        raise BenchError("oscillator gain points lie at one control voltage")
    return float(np.polyfit(volts, hertz, 1)[0])


def deviation_pct(ratios):
    """Largest departure in percent of the 'low' and 'high' ratios from the 'mid' one, signed."""
    for key in ("low", "mid", "high"):
        if key not in ratios:
            raise BenchError(f"ratio at the {key} tap is missing")
        _finite(f"ratio at {key}", ratios[key])
    middle = ratios["mid"]
    if middle <= 0:
        raise BenchError("ratio at mid window is not positive")
    departures = {key: 100 * (ratios[key] / middle - 1) for key in ("low", "high")}
    name, _ = worst({key: abs(value) for key, value in departures.items()}, "max")
    return departures[name]


def logic_level(value, vdd):
    """A sampled logic node as 0 or 1; a level between a quarter and three quarters of the
    supply is no valid level."""
    level = _finite("logic sample", value)
    if level < 0.25 * vdd:
        return 0
    if level > 0.75 * vdd:
        return 1
    raise BenchError(f"logic sample {level:.3f} V is neither 0 nor 1")


def mim_capacitance(netlist, subckt, node):
    """Nominal capacitance in farads of the cap_mim_m3_1 devices on NODE inside SUBCKT."""
    body = re.search(rf"^\.subckt\s+{re.escape(subckt)}\b.*?^\.ends", netlist,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise BenchError(f"no subcircuit {subckt} in the netlist")
    text = re.sub(r"\n\+", " ", body.group(0))
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or "cap_mim_m3_1" not in line:
            continue
        if node not in words[1:3]:
            continue
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        try:
            width, length = float(params["w"]), float(params["l"])
            count = float(params.get("m", params.get("mf", 1)))
        except (KeyError, ValueError):
            raise BenchError(f"unparsed capacitor line: {line.strip()}") from None
        total += count * MIM_AREA_F_PER_UM2 * (width + MIM_GROWTH_UM) * (length + MIM_GROWTH_UM)
    if total <= 0:
        raise BenchError(f"no cap_mim_m3_1 on {node} in {subckt}")
    return total


def replica_tail(netlist, instance="xbias", parent=None):
    """ngspice expression of the replica tail current in the bias cell placed as INSTANCE: the
    NMOS on vbn with its source on vss whose drain net is named as the replica's tail. With
    PARENT (the vco's instance) and a drawn vco, which comes extracted and flat, it is the sum
    over the tail's fingers, whose drain net is INSTANCE_rtail."""
    if parent is not None:
        vco = re.search(r"^\.subckt\s+vco\b.*?^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if vco and not re.search(rf"^{re.escape(instance)}\s", vco.group(0), re.IGNORECASE | re.MULTILINE):
            fingers = _replica_fingers(vco.group(0), f"{instance}_")
            # a leading minus would read as an option to wrdata
            terms = "".join(f"{'-' if reversed_ else '+'}@m.{parent}.{name}.m{model}[id]"
                            for name, model, reversed_ in fingers)
            return terms[1:] if terms.startswith("+") else "0" + terms
        instance = f"{parent}.{instance}"
    body = re.search(r"^\.subckt\s+bias\b.*?^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise BenchError("no bias subcircuit in the netlist")
    fingers = _replica_fingers(body.group(0), "")
    if len(fingers) != 1 or fingers[0][2]:
        raise BenchError(f"cannot tell the replica tail among {[name for name, *_ in fingers]}")
    name, model, _ = fingers[0]
    return f"@m.{instance}.{name}.m{model}[id]"


def _replica_fingers(body, prefix):
    """(instance, model, reversed) of the NMOS on vbn and vss whose other end is the replica's
    tail, among those whose tail net starts with PREFIX. Extraction may list a finger's source
    first, so such a finger is marked reversed and its current counts with the opposite sign."""
    text = re.sub(r"\n\+", " ", body)
    tails = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "nfet" not in words[5]:
            continue
        drain, gate, source = words[1:4]
        if gate != "vbn" or "vss" not in (drain, source) or drain == source:
            continue
        tail = source if drain == "vss" else drain
        if tail.startswith(prefix) and tail[len(prefix):] not in ("vbn", "vdd", "vss"):
            tails.append((words[0].lower(), words[5], tail[len(prefix):], drain == "vss"))
    replicas = [(name, model, reversed_) for name, model, tail, reversed_ in tails
                if re.search(r"rep|rtail", tail, re.IGNORECASE)]
    if not replicas or len({tail for _, _, tail, _ in tails if re.search(r"rep|rtail", tail, re.IGNORECASE)}) != 1:
        raise BenchError(f"cannot tell the replica tail among {[t[0] for t in tails]}")
    return replicas


def read_operating_point(path, names):
    """Values of 'vector = number' lines that ngspice printed to PATH, each name required."""
    if not path.is_file():
        raise BenchError(f"missing operating point file {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def charge_per_cycle(time, current, period, t_from, cycles):
    """Mean charge a cycle that CURRENT carries over CYCLES whole periods from t_from, by the
    trapezoid rule on the simulator's own time points."""
    time, current = waveform(time, current)
    period = _finite("period", period)
    if period <= 0 or int(cycles) != cycles or cycles < 1:
        raise BenchError("charge needs a positive period and a whole number of cycles")
    t_to = t_from + cycles * period
    if not (time[0] <= t_from and t_to <= time[-1] * (1 + 1e-12)):
        raise BenchError("charge window lies outside the run")
    inside = (time > t_from) & (time < t_to)
    grid = np.concatenate(([t_from], time[inside], [t_to]))
    samples = np.interp(grid, time, current)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2)) / cycles


def static_offset_s(charge, pump_current):
    """Phase offset that the loop settles at to cancel CHARGE a cycle with PUMP_CURRENT, as a
    magnitude in seconds."""
    charge = _finite("net charge", charge)
    current = _finite("pump current", pump_current)
    if current <= 0:
        raise BenchError("pump current must be positive")
    return abs(charge) / current


def signed_offset_s(charge, pump_current):
    """The same offset with its sign, positive when the net charge goes onto vctrl."""
    current = _finite("pump current", pump_current)
    if current <= 0:
        raise BenchError("pump current must be positive")
    return _finite("net charge", charge) / current


def next_secant_vctrl(points, target_hz):
    """vctrl at which the line through the two (vctrl, hertz) POINTS nearest TARGET_HZ in
    frequency reaches it."""
    target = _finite("target frequency", target_hz)
    pairs = [(_finite("control voltage", v), _finite("frequency", f)) for v, f in points]
    if len(pairs) < 2:
        raise BenchError("secant needs two points or more")
    (v0, f0), (v1, f1) = sorted(pairs, key=lambda pair: abs(pair[1] - target))[:2]
    if v0 == v1 or f0 == f1:
        raise BenchError(f"secant points at {v0:.4f} and {v1:.4f} V do not move the frequency")
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def largest_magnitude(values):
    """(name, value) of the named value farthest from zero, its sign kept."""
    name, _ = worst({key: abs(_finite(key, value)) for key, value in values.items()}, "max")
    return name, float(values[name])


def check_pulse_counts(time, waves, level, expected):
    """Fail unless each named wave in WAVES rises through LEVEL exactly EXPECTED times, so that a
    detector that fires again after its reset, or not at all, stops the bench."""
    if not waves:
        raise BenchError("no detector output to count")
    for name, value in waves.items():
        count = crossings(time, value, level, "rise").size
        if count != expected:
            raise BenchError(f"{name} rises {count} times where the reference gives {expected} edges")


def _subckt_span(lines, subckt):
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{re.escape(subckt)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise BenchError(f"no subcircuit {subckt} in the netlist")
    end = next((i for i in range(start, len(lines)) if re.match(r"^\.ends\b", lines[i], re.IGNORECASE)), None)
    if end is None:
        raise BenchError(f"subcircuit {subckt} has no .ends")
    return start, end


def offset_copy(netlist, subckt, device, node, offset_v, name):
    """Copy of SUBCKT named NAME in which DEVICE, a MOSFET whose gate is NODE, sees NODE plus
    OFFSET_V through a series source, as an input offset forced on the amplifier it belongs to."""
    lines = re.sub(r"\n\+", " ", netlist).splitlines()
    start, end = _subckt_span(lines, subckt)
    body = lines[start:end + 1]
    forced = f"{node}_forced"
    hits = [index for index, line in enumerate(body)
            if line.split() and line.split()[0].lower() == device.lower()]
    if len(hits) != 1:
        raise BenchError(f"expected one {device} in {subckt}, found {len(hits)}")
    words = body[hits[0]].split()
    if len(words) < 6 or "fet" not in words[5].lower() or words[2] != node:
        raise BenchError(f"{device} in {subckt} is not a MOSFET with its gate on {node}")
    words[2] = forced
    body[hits[0]] = " ".join(words)
    header = body[0].split()
    header[1] = name
    body[0] = " ".join(header)
    offset = _finite("forced offset", offset_v)
    body.insert(-1, f"vforced {forced} {node} {offset:.6g}")
    return "\n".join(body) + "\n"


def sample_at(time, value, instants):
    """VALUE interpolated at each of INSTANTS, every one inside the run."""
    time, value = waveform(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1] * (1 + 1e-12):
        raise BenchError("a sample time lies outside the run")
    return np.interp(instants, time, value)


def hold_steps(time, vctrl, quiet):
    """(rise, fall) steps of vctrl at the two hold edges, from its values at five quiet instants a
    reference period apart: a locked cycle, the cycle in which hold rises, a held cycle and the
    cycle in which hold falls. Each step is its cycle's change less that of the cycle before, so
    the locked pulses' net charge and the leakage drop out."""
    if len(quiet) != 5 or np.any(np.diff(quiet) <= 0):
        raise BenchError("hold steps need five rising quiet instants")
    changes = np.diff(sample_at(time, vctrl, quiet))
    return float(changes[1] - changes[0]), float(changes[3] - changes[2])


def capacitance_from_admittance(current_imag, frequency_hz):
    """Capacitance on a node driven by a 1 V AC source, from the imaginary part of the source's
    current (ngspice's sign, positive into the source's + terminal)."""
    imag = _finite("AC current", current_imag)
    frequency = _finite("AC frequency", frequency_hz)
    if frequency <= 0:
        raise BenchError("AC frequency must be positive")
    capacitance = -imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise BenchError(f"node reads no positive capacitance ({capacitance:.3g} F)")
    return capacitance


def drift_rate(held_current, capacitance):
    """dV/dt in V/s of a node left floating, from the current that a source holding it took
    (ngspice's sign, so the current the circuit drives into the node) and its capacitance."""
    current = _finite("held current", held_current)
    capacitance = _finite("node capacitance", capacitance)
    if capacitance <= 0:
        raise BenchError("node capacitance must be positive")
    return current / capacitance


def calibration_error_counts(shift_high_v, shift_low_v, gain_high, gain_low, count_hz):
    """Error of the calibration reading (1024 - count_high) + (count_low - 768) when vctrl, over
    the count, stands SHIFT_HIGH_V from where the push alone leaves it after the 800 MHz point and
    SHIFT_LOW_V after the 600 MHz point. GAIN_* are the ring's signed gains in Hz/V there."""
    values = [_finite(name, value) for name, value in (
        ("800 MHz shift", shift_high_v), ("600 MHz shift", shift_low_v),
        ("800 MHz gain", gain_high), ("600 MHz gain", gain_low), ("count", count_hz))]
    shift_high, shift_low, high, low, count = values
    if count <= 0:
        raise BenchError("a count must be a positive frequency")
    return (low * shift_low - high * shift_high) / count


def push_rate(time, vctrl, t_from, t_to):
    """Slope in V/s of VCTRL over t_from to t_to, least squares on a uniform grid so that the
    simulator's uneven steps weigh nothing."""
    time, vctrl = waveform(time, vctrl)
    start, stop = _finite("window start", t_from), _finite("window end", t_to)
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise BenchError("push window lies outside the run")
    grid = np.linspace(start, stop, 201)
    return float(np.polyfit(grid, np.interp(grid, time, vctrl), 1)[0])
