import math
import re

import numpy as np

from .errors import BenchError
from .measure import crossings

SUPPLIES = ("vdd", "vss", "0")


# NETLIST READING
def subckt_lines(netlist, name):
    """Element lines of subcircuit NAME with continuations joined, and its pin list."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", netlist,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    text = re.sub(r"\n\+", " ", match.group(0))
    lines = [line.split("*")[0].strip() for line in text.splitlines()]
    lines = [line for line in lines if line]
    pins = [word for word in lines[0].split()[2:] if "=" not in word]
    return pins, lines[1:]


def mosfets(netlist, name):
    """Transistors of subcircuit NAME as (instance, drain, gate, source, model)."""
    _, lines = subckt_lines(netlist, name)
    found = []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0].lower().startswith("x") and re.match(
                r"sky130_fd_pr__[np]fet", words[5]):
            found.append((words[0].lower(), words[1], words[2], words[3], words[5]))
    if not found:
        raise BenchError(f"subcircuit {name} holds no transistor")
    return found


def internal_nodes(netlist, name):
    """Nodes of subcircuit NAME that are not its pins, from every element line."""
    pins, lines = subckt_lines(netlist, name)
    nodes = []
    for line in lines:
        words = line.split()
        if words[0].startswith("."):
            continue
        count = 4 if words[0].lower().startswith("x") and len(words) > 5 and "fet" in words[5] else 2
        for node in words[1:1 + count]:
            if "=" not in node and node not in pins and node not in SUPPLIES and node not in nodes:
                nodes.append(node)
    return nodes


def instance_nodes(text, instance):
    """Nodes of one subcircuit call in a hand-written level, with its subcircuit name."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split("*")[0].split()
        if words and words[0].lower() == instance.lower():
            nodes = [word for word in words[1:] if "=" not in word]
            return nodes[:-1], nodes[-1]
    raise BenchError(f"no instance {instance}")


def inner_node(netlist, parent, instance, node):
    """Name of NODE inside INSTANCE of subcircuit PARENT as a deck one level up reaches it,
    below the caller's instance of PARENT. A drawn PARENT comes extracted and flat, its inner
    nets named instance_node; a schematic PARENT calls INSTANCE."""
    match = re.search(rf"^\.subckt\s+{re.escape(parent)}\b", netlist, re.IGNORECASE | re.MULTILINE)
    if not match:
        return f"{instance}.{node}"
    _, lines = subckt_lines(netlist, parent)
    calls = [line for line in lines if line.split()[0].lower() == instance.lower()]
    if calls:
        return f"{instance}.{node}"
    flat = f"{instance}_{node}"
    if not any(flat in line.split()[1:] for line in lines):
        raise BenchError(f"no net {flat} in the flat {parent}")
    return flat


# KICKS
def kick_schedule(start, period, nodes, phases, spacing):
    """Kick instants, node index and phase index. Kicks walk over one cycle by period/phases
    and take the nodes in turn, SPACING cycles apart."""
    if nodes < 1 or phases < 2 or spacing < 2 or period <= 0:
        raise BenchError("kick schedule needs a node, two phases, two cycles apart")
    schedule = []
    for index in range(nodes * phases):
        node, phase = index % nodes, index // nodes
        schedule.append((start + index * spacing * period + phase * period / phases, node, phase))
    return schedule


def kick_pwl(instants, charge, width):
    """Triangular current pulses of CHARGE coulombs, WIDTH seconds at the base, centred on
    the instants, as ngspice PWL pairs."""
    peak = 2.0 * charge / width
    points = ["0 0"]
    for instant in sorted(instants):
        points += [f"{instant - width / 2:.6e} 0", f"{instant:.6e} {peak:.6e}",
                   f"{instant + width / 2:.6e} 0"]
    return " ".join(points)


def phase_shift(reference, kicked, period):
    """Phase of each kicked edge against the same edge of the unkicked run, in radians,
    positive when the kicked edge comes early. Both runs hold edges of one direction from
    the same instant on. Returns (edge instants, shifts)."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    count = min(reference.size, kicked.size)
    if count < 4:
        raise BenchError(f"{count} edges to compare, need 4")
    if abs(reference.size - kicked.size) > 1:
        raise BenchError(f"runs have {reference.size} and {kicked.size} edges")
    delay = kicked[:count] - reference[:count]
    if np.max(np.abs(delay)) > 0.4 * period:
        raise BenchError("a kicked edge moved by 0.4 of a period or more; kicks are too large")
    return reference[:count], -2 * math.pi * delay / period


def isf_samples(reference, kicked, instants, charge, period, settle=1.5):
    """Impulse sensitivity per unit charge (rad/C) at each kick and the phase of the kick
    within the cycle (0 to 1, from the last rising output edge before it).

    REFERENCE and KICKED are (rising, falling) output edges of the two runs. The phase is
    read from the edges that follow SETTLE cycles after each kick and come before the next."""
    if charge == 0:
        raise BenchError("kick charge is zero")
    shifts = [phase_shift(reference[i], kicked[i], period) for i in (0, 1)]
    times = np.concatenate([shifts[0][0], shifts[1][0]])
    shift = np.concatenate([shifts[0][1], shifts[1][1]])
    instants = np.asarray(instants, dtype=float)
    if np.any(np.diff(instants) <= (settle + 0.5) * period):
        raise BenchError("kicks lie too close together to settle between them")
    ends = np.append(instants[1:] - 0.2 * period, instants[-1] + (settle + 1.2) * period)

    before = (times > instants[0] - 2 * period) & (times < instants[0] - 0.2 * period)
    if not np.any(before):
        raise BenchError("no edge before the first kick")
    levels = [float(np.mean(shift[before]))]
    for instant, end in zip(instants, ends):
        inside = (times >= instant + settle * period) & (times <= end)
        if not np.any(inside):
            raise BenchError(f"no edge to read the kick at {instant:g} s")
        levels.append(float(np.mean(shift[inside])))
    sensitivity = np.diff(levels) / charge

    rising = np.asarray(kicked[0], dtype=float)
    phases = []
    for instant in instants:
        earlier = rising[rising <= instant]
        if earlier.size == 0:
            raise BenchError(f"no rising edge before the kick at {instant:g} s")
        phases.append(((instant - earlier[-1]) / period) % 1.0)
    return np.array(phases), sensitivity


def periodic_interpolate(phases, values, query):
    """Linear interpolation over one cycle (phases 0 to 1) that wraps at the ends."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 3 or phases.shape != values.shape:
        raise BenchError("periodic interpolation needs three samples or more, one value each")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise BenchError("a sample is not finite")
    return np.interp(np.asarray(query, dtype=float) % 1.0, phases % 1.0, values, period=1.0)


# LOOP NUMBERS
def loop_gains(high, low, pushed, pulled, step, current):
    """Oscillator gain, k, bias output resistance and the bias gains from four ring runs, each
    a dict of f, vbp and vbn: vctrl raised and lowered by STEP, and CURRENT pushed into and
    pulled out of vbp with vctrl held. Each slope is taken across its pair of runs."""
    for name, point in (("high", high), ("low", low), ("pushed", pushed), ("pulled", pulled)):
        if point is None or any(key not in point for key in ("f", "vbp", "vbn")):
            raise BenchError(f"ring run {name} gave no frequency or bias levels")
    if step <= 0 or current <= 0:
        raise BenchError("vctrl step and probe current must be positive")
    kvco = (high["f"] - low["f"]) / (2 * step)
    if kvco == 0:
        raise BenchError("frequency does not move with vctrl")
    rise_vbp = pushed["vbp"] - pulled["vbp"]
    if rise_vbp <= 0:
        raise BenchError("vbp did not rise with the current pushed into it")
    if abs(pushed["vbn"] - pulled["vbn"]) > 0.2 * rise_vbp:
        raise BenchError("the vbp probe moved vbn; k cannot be read with vctrl held")
    return {
        "kvco": kvco,
        "k": (pushed["f"] - pulled["f"]) / rise_vbp / kvco,
        "r_bias": rise_vbp / (2 * current),
        "bias_gain_vbp": (high["vbp"] - low["vbp"]) / (2 * step),
        "bias_gain_vbn": (high["vbn"] - low["vbn"]) / (2 * step),
    }


# DEVICE NOISE
def white_and_flicker(total, flicker):
    """Split a device's drain noise (A^2/Hz over a frequency grid) into a white level and the
    flicker density. The white level is the median of what is left after the flicker."""
    total = np.asarray(total, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if total.shape != flicker.shape or total.size < 2:
        raise BenchError("total and flicker densities must be equal arrays")
    if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))):
        raise BenchError("a noise density is not finite")
    if np.any(total < 0) or np.any(flicker < 0):
        raise BenchError("a noise density is negative")
    return float(np.median(np.clip(total - flicker, 0.0, None))), flicker


def weight_factor(weights, drain, source):
    """Gain from a device's channel current to the weighted sense output."""
    factor = abs(weights.get(drain, 0.0) - weights.get(source, 0.0))
    if factor == 0:
        raise BenchError(f"device between {drain} and {source} is not sensed")
    return factor


def gated(white, flicker, duty):
    """Pump noise seen through a switch that conducts for the fraction DUTY of each cycle:
    white noise scales with the duty, slow noise with its square."""
    if not 0 < duty <= 1:
        raise BenchError(f"duty {duty} lies outside (0, 1]")
    return white * duty, np.asarray(flicker, dtype=float) * duty ** 2


def edge_timing(frequency, total, flicker, slew, edge_rate):
    """Timing noise density (s^2/Hz) of a switching output from the voltage noise (V^2/Hz)
    of the gate biased at its trip point. The white part is integrated over the sweep,
    divided by the slew and spread over the band below half the edge rate, and the flicker
    part is divided by the slew squared."""
    frequency = np.asarray(frequency, dtype=float)
    white, flicker = white_and_flicker(total, flicker)
    if slew <= 0 or edge_rate <= 0:
        raise BenchError("slew and edge rate must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("noise frequencies must rise")
    thermal = np.clip(np.asarray(total, dtype=float) - flicker, 0.0, None)
    variance = float(np.sum(0.5 * (thermal[1:] + thermal[:-1]) * np.diff(frequency)))
    sigma = math.sqrt(variance) / slew
    return sigma, 2 * sigma ** 2 / edge_rate + flicker / slew ** 2


def ringing(time, value, early, late):
    """Frequency of a node's ringing after a kick (None when it settles without ringing) and
    the ratio of its peak-to-peak swing in the LATE window to that in the EARLY one (below 1
    when it dies away)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    swings = []
    for start, end in (early, late):
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 8:
            raise BenchError(f"fewer than 8 samples from {start:g} to {end:g} s")
        swings.append(float(np.ptp(value[inside])))
    if swings[0] <= 0:
        raise BenchError("the node does not move after the kick")
    inside = (time >= early[0]) & (time <= late[1])
    centred = value[inside] - np.mean(value[inside])
    above = centred >= 0
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if rises.size < 3:
        return None, swings[1] / swings[0]
    moments = time[inside][rises]
    return float((rises.size - 1) / (moments[-1] - moments[0])), swings[1] / swings[0]


def slew_at(time, value, level, t_from):
    """Mean slope magnitude at the LEVEL crossings after t_from, both edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    slopes = []
    for edge in ("rise", "fall"):
        for instant in crossings(time, value, level, edge, t_from=t_from)[:8]:
            index = np.searchsorted(time, instant)
            slopes.append(abs((value[index] - value[index - 1]) / (time[index] - time[index - 1])))
    if len(slopes) < 4:
        raise BenchError("too few edges for a slew")
    return float(np.mean(slopes))
