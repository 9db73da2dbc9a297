import json
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

from pllbench import (BenchError, Corner, average, crossings, figure, read_wrdata, run_bench,  # noqa: E402
                      run_ngspice)
from pllbench.noise_measure import (edge_timing, gated, inner_node, instance_nodes, internal_nodes,  # noqa: E402
                                    isf_samples, kick_pwl, kick_schedule, loop_gains, mosfets,
                                    periodic_interpolate, ringing, slew_at, subckt_lines,
                                    weight_factor, white_and_flicker)
from pllbench.spice import vco_bias_wiring  # noqa: E402
from osc_figures import band_range, glide_margin  # noqa: E402
import noise_budget  # noqa: E402

FREF = 50e6
RATIO = 16
TARGET = RATIO * FREF
GLIDE = (600e6, 800e6)
BANDS = (0, 1, 2, 3)
TAPS = {"low": (0, 0), "high": (1, 0)}          # ctrlforce sel1 sel0 at the window ends
FIXTURE_OHMS = 50e3
SETTLE = 8e-9
FREQUENCY_STEPS = 50                             # a cycle, for frequency
JITTER_STEPS = 200                               # a cycle, for edge timing
TOLERANCE = 1.5e6                                # on 800 MHz
GAIN_STEP = 0.02                                 # volts of vctrl either side, for the oscillator gain
PROBE_CURRENT = 4e-6                             # into and out of vbp, for k and the bias output resistance

# IMPULSE SENSITIVITY
# The bias generator can ring for over 100 ns after the ring starts, so the kicks wait ten of
# its decay times from the kick test, within these bounds, and a cycle that never steadies
# stops the bench.
ISF_SETTLE = (30e-9, 150e-9)
STEADY_LIMIT = 0.2                               # percent, peak to peak of the cycle periods
STAGE = "xstage2"
KICK_PHASES = 24
KICK_SPACING = 3                                 # cycles between kicks
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 20e-12
NOISE_PHASES = 24
NOISE_SWEEP = "dec 10 1e3 1e8"

# Loads of d2s that the ring transients lump: the divider's clock input and the output gate
# with their estimated wires. The divider and gate themselves would multiply the run time by five.
LOADS = "cloaddiv clk_div vss 20f\ncloadout clk_out vss 30f"


def start_pool():
    return ThreadPoolExecutor(max_workers=2)


def run_all(pool, jobs):
    """Run (deck, folder, name) jobs at most two at a time and return their logs in order."""
    futures = [pool.submit(run_ngspice, deck, folder, name) for deck, folder, name in jobs]
    return [future.result() for future in futures]


# RING TRANSIENTS
def ring_deck(corner, title, band, vctrl, tstop, step, extra="", probes=""):
    vdd = corner.vdd
    ratio = vctrl / vdd
    if not 0.05 < ratio < 0.95:
        raise BenchError(f"vctrl {vctrl:.3f} V lies outside the fixture's range")
    return corner.preamble(title, levels=("vco",)) + f"""
* SUPPLIES AND BAND
vsupply vdd 0 {vdd}
vground vss 0 0
vb1 b1 0 {(band >> 1 & 1) * vdd}
vb0 b0 0 {(band & 1) * vdd}

* CONTROL
* bench fixture: divider with about the ladder's source resistance, with the loop capacitors
rfixtop vdd vctrl {FIXTURE_OHMS / ratio:.6g}
rfixbottom vctrl vss {FIXTURE_OHMS / (1 - ratio):.6g}
xloopcap vctrl vbp vdd loopcap

* OSCILLATOR AND BUFFER
xvco vctrl vbp vbn b1 b0 outp outn vdd vss vco
xd2s outp outn clk_div clk_out vdd vss d2s

* LOADS
{LOADS}
{extra}
.ic v(outp)={vdd} v(outn)={0.6 * vdd:.4g} v(vctrl)={vctrl:.5f}

.control
set num_threads=1
tran {step:.4e} {tstop:.4e} 0 {step:.4e}
wrdata {title.split()[0]}.txt v(outp) v(outn) v(clk_div) v(vbp) v(vbn) {probes}
.endc
.end
"""


RING_WAVES = ["outp", "outn", "clk_div", "vbp", "vbn"]


def ring_edges(waves, edge="rise", t_from=SETTLE):
    return crossings(waves["time"], waves["outp"] - waves["outn"], 0.0, edge, t_from=t_from)


def settle_time(period):
    return max(SETTLE, 4 * period)


def ring_point(corner, waves, period):
    """Frequency and mean bias levels of one ring run, None if the ring gave no usable clock."""
    edges = ring_edges(waves, t_from=settle_time(period))
    if edges.size < 9:
        return None
    swing = waves["clk_div"][waves["time"] > edges[0]]
    if swing.min() > 0.1 * corner.vdd or swing.max() < 0.9 * corner.vdd:
        return None
    mean = lambda key: average(waves["time"], waves[key], edges[0], edges[-1])
    return {"f": (edges.size - 1) / (edges[-1] - edges[0]), "vbp": mean("vbp"), "vbn": mean("vbn")}


def run_rings(pool, corner, points):
    """Ring runs, each (name, band, vctrl, extra) with at least 14 cycles after the settling
    time; a run that shows the ring slower than guessed is run again longer."""
    guesses = {name: 1 / 1.5e9 for name, _, _, _ in points}
    results = {}
    pending = list(points)
    for _ in range(4):
        jobs = []
        for name, band, vctrl, extra in pending:
            period = guesses[name]
            tstop = settle_time(period) + 14 * period
            deck = ring_deck(corner, f"{name} ring", band, vctrl, tstop, period / FREQUENCY_STEPS, extra)
            jobs.append((deck, corner.folder / "rings", name))
        run_all(pool, jobs)
        again = []
        for name, band, vctrl, extra in pending:
            waves = read_wrdata(corner.folder / "rings" / f"{name}.txt", RING_WAVES)
            point = ring_point(corner, waves, guesses[name])
            seen = ring_edges(waves, t_from=0.5 * settle_time(guesses[name]))
            if point is None and seen.size < 3:
                guesses[name] *= 4
                again.append((name, band, vctrl, extra))
                continue
            if point is None and np.diff(seen).mean() > 1.2 * guesses[name]:
                guesses[name] = float(np.diff(seen).mean())
                again.append((name, band, vctrl, extra))
                continue
            if point is not None and 1 / point["f"] < 0.8 * guesses[name]:
                guesses[name] = 1 / point["f"]
                again.append((name, band, vctrl, extra))
                continue
            results[name] = point
        pending = again
        if not pending:
            return results
    raise BenchError(f"ring runs {[name for name, *_ in pending]} did not settle in four attempts")


def window_taps(pool, corner):
    """vctrl at the ladder taps that end the control window."""
    runs = "\n".join(f"alter vsel1 dc={sel1 * corner.vdd}\nalter vsel0 dc={sel0 * corner.vdd}\nop\n"
                     f"print v(vctrl) > tap_{name}.txt" for name, (sel1, sel0) in TAPS.items())
    deck = corner.preamble("window taps") + f"""
vsupply vdd 0 {corner.vdd}
vground vss 0 0
vforce force 0 {corner.vdd}
vsel1 sel1 0 0
vsel0 sel0 0 0
xforce force sel1 sel0 vctrl vdd vss ctrlforce
xbias vctrl vbp vbn vdd vss bias
.control
set num_threads=1
{runs}
.endc
.end
"""
    run_all(pool, [(deck, corner.folder / "taps", "taps")])
    taps = {}
    for name in TAPS:
        path = corner.folder / "taps" / f"tap_{name}.txt"
        match = re.search(r"=\s*([-+0-9.eE]+)", path.read_text()) if path.is_file() else None
        if not match:
            raise BenchError(f"no vctrl at the {name} tap")
        taps[name] = float(match.group(1))
    return taps


def glide_band(pool, corner, taps):
    """Band search as the sequencer makes it: every band at both window ends, then the band
    with the largest margin beyond 600 and 800 MHz."""
    points = [(f"band{band}_{tap}", band, taps[tap], "") for band in BANDS for tap in TAPS]
    results = run_rings(pool, corner, points)
    ranges = {}
    for band in BANDS:
        measured = [(taps[tap], results[f"band{band}_{tap}"]["f"]) for tap in TAPS
                    if results[f"band{band}_{tap}"] is not None]
        if len(measured) == 2:
            ranges[band] = band_range(measured)
    if not ranges:
        raise BenchError("no band gives a clock at both window ends")
    band, margin = glide_margin(ranges, *GLIDE)
    curve = sorted((taps[tap], results[f"band{band}_{tap}"]["f"]) for tap in TAPS)
    return band, margin, curve


def vctrl_for_target(pool, corner, band, curve):
    """Secant search for the vctrl that gives 800 MHz, from the band's window ends."""
    known = list(curve)
    for attempt in range(5):
        below = [p for p in known if p[1] < TARGET]
        above = [p for p in known if p[1] >= TARGET]
        if not below or not above:
            raise BenchError(f"band {band} does not bracket {TARGET / 1e6:.0f} MHz")
        (v0, f0) = min(below, key=lambda p: TARGET - p[1])
        (v1, f1) = min(above, key=lambda p: p[1] - TARGET)
        vctrl = v0 + (TARGET - f0) * (v1 - v0) / (f1 - f0)
        point = run_rings(pool, corner, [(f"target{attempt}", band, vctrl, "")])[f"target{attempt}"]
        if point is None:
            raise BenchError(f"no clock at vctrl {vctrl:.4f} V in band {band}")
        known.append((vctrl, point["f"]))
        if abs(point["f"] - TARGET) < TOLERANCE:
            return vctrl, point
    raise BenchError("vctrl for 800 MHz not found in five steps")


def loop_numbers(pool, corner, band, vctrl):
    """Oscillator gain from vctrl, the ratio k of its gain from vbp with vctrl held, the bias
    output resistance at vbp and the bias gains from vctrl to vbp and vbn, each from a pair of
    runs on either side of the 800 MHz point."""
    probe = "* bench probe at vbp\niprobe vss vbp dc {:.3e}"
    points = run_rings(pool, corner, [("gain_high", band, vctrl + GAIN_STEP, ""),
                                      ("gain_low", band, vctrl - GAIN_STEP, ""),
                                      ("probe_in", band, vctrl, probe.format(PROBE_CURRENT)),
                                      ("probe_out", band, vctrl, probe.format(-PROBE_CURRENT))])
    return loop_gains(points["gain_high"], points["gain_low"], points["probe_in"], points["probe_out"],
                      GAIN_STEP, PROBE_CURRENT)


def bias_ringing(pool, corner, vctrl):
    """The bias generator alone with its loads, vctrl held, after a 5 fC kick into vbn: the
    frequency of vbn's ringing and how much of it is left 40 ns later."""
    stages = "\n".join(f"xstage{i} vdd vss still{i}p still{i}n vbp vbn vdd vss delay_cell" for i in range(1, 5))
    deck = corner.preamble("bias ringing") + f"""
vsupply vdd 0 {corner.vdd}
vground vss 0 0
vcontrol vctrl 0 {vctrl:.5f}
xbias vctrl vbp vbn vdd vss bias
xloopcap vctrl vbp vdd loopcap
* ring stages held still as the bias load
{stages}
{vco_bias_wiring(corner.netlist.read_text(), ("vbn",))}
* bench kick
ikick vss vbn pwl(0 0 2n 0 2.05n 100u 2.1n 0)
.control
set num_threads=1
tran 5p 62n 0 5p
wrdata ringing.txt v(vbn)
.endc
.end
"""
    run_all(pool, [(deck, corner.folder / "ringing", "ringing")])
    waves = read_wrdata(corner.folder / "ringing" / "ringing.txt", ["vbn"])
    return ringing(waves["time"], waves["vbn"], (10e-9, 20e-9), (50e-9, 60e-9))


# IMPULSE SENSITIVITY
def stage_map(corner):
    """Pins of the delay cell mapped to the vco's nodes for the kicked stage, the nodes the
    cell's transistors drive (sensed and kicked), and the cell's internal nodes."""
    netlist = corner.netlist.read_text()
    pins, _ = subckt_lines(netlist, "delay_cell")
    nodes, cell = instance_nodes((ROOT / "spice" / "vco.spice").read_text(), STAGE)
    if cell != "delay_cell" or len(nodes) != len(pins):
        raise BenchError(f"{STAGE} in the vco is not a delay_cell call")
    outside = dict(zip(pins, nodes))
    inside = internal_nodes(netlist, "delay_cell")
    devices = mosfets(netlist, "delay_cell")
    quiet = {"vdd", "vss", "0", outside.get("vbp"), outside.get("vbn")}
    driven = []
    for _, drain, _, source, _ in devices:
        for node in (drain, source):
            mapped = outside.get(node, node)
            if mapped not in quiet and node not in driven:
                driven.append(node)
    # ports of the vco keep their names in the benches' decks
    ports, _ = subckt_lines((ROOT / "spice" / "vco.spice").read_text(), "vco")
    hierarchy = {}
    for node in list(pins) + inside:
        if node in outside and outside[node] in ("vdd", "vss"):
            continue
        if node in outside:
            hierarchy[node] = outside[node] if outside[node] in ports else f"xvco.{outside[node]}"
        else:
            hierarchy[node] = f"xvco.{inner_node(netlist, 'vco', STAGE, node)}"
    return pins, inside, driven, devices, hierarchy


def isf_runs(pool, corner, band, vctrl, period, driven, hierarchy, settle):
    schedule = kick_schedule(settle, period, len(driven), KICK_PHASES, KICK_SPACING)
    tstop = schedule[-1][0] + (KICK_SPACING + 1) * period
    step = period / JITTER_STEPS
    probes = " ".join(f"v({hierarchy[node]})" for node in hierarchy) + " v(clk_out)"
    decks = []
    for name, charge in (("reference", 0.0), ("kicked", KICK_CHARGE)):
        sources = ["* KICKS"]
        for index, node in enumerate(driven):
            instants = [t for t, which, _ in schedule if which == index]
            sources.append(f"ikick{index} vss {hierarchy[node]} pwl({kick_pwl(instants, charge, KICK_WIDTH)})")
        deck = ring_deck(corner, f"{name} isf", band, vctrl, tstop, step, "\n".join(sources),
                         probes if name == "reference" else "")
        decks.append((deck, corner.folder / "isf", name))
    run_all(pool, decks)
    reference = read_wrdata(corner.folder / "isf" / "reference.txt",
                            RING_WAVES + list(hierarchy) + ["clk_out"])
    kicked = read_wrdata(corner.folder / "isf" / "kicked.txt", RING_WAVES)
    for waves in (reference, kicked):
        if waves["time"][-1] < tstop * 0.999:
            raise BenchError(f"an isf run ended at {waves['time'][-1]:g} s")

    edges = lambda waves: (ring_edges(waves, "rise"), ring_edges(waves, "fall"))
    cycles = np.diff(ring_edges(reference, "rise", settle - 10 * period))
    measured_period = float(np.mean(cycles))
    spread = 100 * float(np.ptp(cycles)) / measured_period
    figure("period_spread_pct", spread)
    if spread > STEADY_LIMIT:
        raise BenchError(f"unkicked ring periods spread by {spread:.2f}% peak to peak after "
                         f"{settle * 1e9:.0f} ns (at most {STEADY_LIMIT}%), so the ring has no steady "
                         "cycle to take an impulse sensitivity from; the bias generator's vbn rings with it")
    instants = np.array([t for t, _, _ in schedule])
    phases, steps = isf_samples(edges(reference), edges(kicked), instants, KICK_CHARGE, measured_period)
    isf = {}
    for index, node in enumerate(driven):
        order = [i for i, (_, which, _) in enumerate(schedule) if which == index]
        isf[node] = (phases[order], steps[order])
    return reference, isf, measured_period


# FORCED-STAGE NOISE
def stage_noise(pool, corner, reference, period, settle, pins, inside, driven, devices, hierarchy):
    """Channel noise of each transistor of the kicked stage at NOISE_PHASES instants of one
    cycle: every node of the cell forced to its voltage at that instant, and the currents of
    the sources on the driven nodes summed with weights 1, 2, 4 ... into one sense output."""
    rising = ring_edges(reference, "rise", settle - 2 * period)
    start = rising[0]
    instants = start + period * np.arange(NOISE_PHASES) / NOISE_PHASES
    voltage = lambda node, t: float(np.interp(t, reference["time"], reference[node]))
    weights = {node: float(2 ** index) for index, node in enumerate(driven)}

    sources, names = [], {}
    for node in list(pins) + inside:
        names[node] = f"vforce{len(names)}"
        if node in ("vdd",):
            sources.append(f"{names[node]} cell_{node} 0 {corner.vdd}")
        elif node in ("vss",):
            sources.append(f"{names[node]} cell_{node} 0 0")
        elif node == pins[0]:
            sources.append(f"{names[node]} cell_{node} 0 dc 0 ac 1")
        elif node in pins:
            sources.append(f"{names[node]} cell_{node} 0 dc 0")
        else:
            sources.append(f"{names[node]} xcell.{node} 0 dc 0")
    cell = "xcell " + " ".join(f"cell_{pin}" for pin in pins) + " delay_cell"
    sense = " + ".join(f"{weights[node]:g}*i({names[node]})" for node in driven)
    vectors = []
    for instance, _, _, _, model in devices:
        base = f"onoise.m.xcell.{instance}.m{model}"
        vectors += [base, base + ".1overf"]
    steps = []
    for index, instant in enumerate(instants):
        for node in list(pins) + inside:
            if node in ("vdd", "vss"):
                continue
            steps.append(f"alter {names[node]} dc={voltage(node, instant):.6f}")
        steps.append(f"noise v(sense) {names[pins[0]]} {NOISE_SWEEP} 1\nsetplot previous\n"
                     f"wrdata phase{index}.txt {' '.join(vectors)}\ndestroy all")
    deck = corner.preamble("forced stage noise") + "\n".join(sources) + f"""
{cell}
bsense sense 0 v = {sense}
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""
    run_all(pool, [(deck, corner.folder / "stage", "stage")])

    frequency = None
    table = {instance: {"white": [], "flicker": []} for instance, *_ in devices}
    for index in range(NOISE_PHASES):
        data = read_wrdata(corner.folder / "stage" / f"phase{index}.txt", vectors)
        frequency = data["time"]
        for instance, drain, _, source, model in devices:
            factor = weight_factor(weights, drain, source)
            base = f"onoise.m.xcell.{instance}.m{model}"
            white, flicker = white_and_flicker((data[base] / factor) ** 2, (data[base + ".1overf"] / factor) ** 2)
            table[instance]["white"].append(white)
            table[instance]["flicker"].append(flicker.tolist())
    return frequency, table


# BIAS AND PUMPS
def bias_and_pumps(pool, corner, vctrl, loop):
    """Pump currents, the bias generator's noise referred to vctrl and the pumps' output
    current noise with both pumps on, with vctrl held by the bench at its 800 MHz level."""
    netlist = corner.netlist.read_text()
    vdd = corner.vdd
    bias_devices = mosfets(netlist, "bias")
    pump_devices = mosfets(netlist, "cp")
    # vctrl-referred: the ring moves with vbn and vbp in proportion to its partial gains
    vbn_weight = (1 - loop["k"] * loop["bias_gain_vbp"]) / loop["bias_gain_vbn"]
    vbp_weight = loop["k"]
    bias_vectors = [f"onoise.m.xbias.{i}.m{m}" for i, *_, m in bias_devices]
    pump_vectors = []
    for instance, *_, model in pump_devices:
        pump_vectors += [f"onoise.m.xcp.{instance}.m{model}", f"onoise.m.xcp.{instance}.m{model}.1overf"]
    states = {"source": (0, 1), "sink": (1, 0), "both": (1, 1)}     # up, dn
    runs = []
    for name, (up, dn) in states.items():
        runs.append(f"alter vup dc={up * vdd}\nalter vupb dc={(1 - up) * vdd}\n"
                    f"alter vdn dc={dn * vdd}\nalter vdnb dc={(1 - dn) * vdd}\nop\n"
                    f"print i(vmain) i(vsecond) v(vbp) v(vbn) > {name}.txt")
    runs.append("ac lin 1 1e3 1e3\nprint mag(v(equivalent)) > gain.txt")
    for output, vectors, name in (("equivalent", bias_vectors, "bias"), ("main", pump_vectors, "main"),
                                  ("second", pump_vectors, "second")):
        runs.append(f"noise v({output}) vcontrol {NOISE_SWEEP} 1\nsetplot previous\n"
                    f"wrdata {name}_noise.txt {' '.join(vectors)}\ndestroy all")
    stages = "\n".join(f"xstage{i} vdd vss still{i}p still{i}n vbp vbn vdd vss delay_cell" for i in range(1, 5))
    deck = corner.preamble("bias and pump noise") + f"""
vsupply vdd 0 {vdd}
vground vss 0 0
vcontrol vctrl 0 dc {vctrl:.5f} ac 1
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* BIAS WITH ITS LOADS
xbias vctrl vbp vbn vdd vss bias
xloopcap vctrl vbp vdd loopcap
* ring stages held still as the bias load
{stages}

* PUMPS THROUGH AMMETERS
vmain vctrl pumpctrl 0
vsecond vbp pumpbp 0
xcp up upb dn dnb pumpctrl pumpbp vbn vdd vss cp
hmain main 0 vmain 1
hsecond second 0 vsecond 1
bequivalent equivalent 0 v = {vbn_weight:.6g}*v(vbn) + {vbp_weight:.6g}*v(vbp)

.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""
    run_all(pool, [(deck, corner.folder / "bias", "bias")])
    folder = corner.folder / "bias"

    def printed(name, key):
        text = (folder / name).read_text() if (folder / name).is_file() else ""
        match = re.search(rf"^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            raise BenchError(f"{name} lacks {key}")
        return float(match.group(1))

    source = (abs(printed("source.txt", "i(vmain)")), abs(printed("source.txt", "i(vsecond)")))
    sink = (abs(printed("sink.txt", "i(vmain)")), abs(printed("sink.txt", "i(vsecond)")))
    gain = printed("gain.txt", "mag(v(equivalent))")
    if gain <= 0:
        raise BenchError("no gain from vctrl to the bias outputs")

    data = read_wrdata(folder / "bias_noise.txt", bias_vectors)
    frequency = data["time"]
    bias = sum(data[v] ** 2 for v in bias_vectors) / gain ** 2
    at_1mhz = np.argmin(np.abs(frequency - 1e6))
    bias_devices_1mhz = {instance: float(data[vector][at_1mhz] ** 2 / gain ** 2)
                         for (instance, *_), vector in zip(bias_devices, bias_vectors)}
    pumps = {}
    for name in ("main", "second"):
        data = read_wrdata(folder / f"{name}_noise.txt", pump_vectors)
        total = sum(data[v] ** 2 for v in pump_vectors[0::2])
        flicker = sum(data[v] ** 2 for v in pump_vectors[1::2])
        pumps[name] = white_and_flicker(total, flicker)
    return {
        "frequency": frequency, "bias": bias, "pumps": pumps, "bias_devices_1mhz": bias_devices_1mhz,
        "i_main": 0.5 * (source[0] + sink[0]), "i_second": 0.5 * (source[1] + sink[1]),
        "mismatch_pct": 100 * (sink[0] / source[0] - 1),
    }


def capacitances(pool, corner):
    """C1 and C2 from the loop capacitor cell's impedance at 1 MHz."""
    deck = corner.preamble("loop capacitors") + f"""
vsupply vdd 0 0
ic1 0 vctrl dc 0 ac 1
ic2 0 vbp dc 0 ac 1
rdc1 vctrl 0 1e12
rdc2 vbp 0 1e12
xloopcap vctrl vbp vdd loopcap
.control
set num_threads=1
ac lin 1 1e6 1e6
print mag(v(vctrl)) mag(v(vbp)) > caps.txt
.endc
.end
"""
    run_all(pool, [(deck, corner.folder / "caps", "caps")])
    text = (corner.folder / "caps" / "caps.txt").read_text()
    values = [float(v) for v in re.findall(r"=\s*([-+0-9.eE]+)", text)]
    if len(values) != 2 or min(values) <= 0:
        raise BenchError("loop capacitor impedances not read")
    return [1 / (2 * math.pi * 1e6 * value) for value in values]


# DETECTOR PULSES AND TIMING LINES
def detector_pulse(pool, corner, vctrl):
    """Width of the up and dn pulses in lock: reference and divider edges at the same instant
    through kit buffers. Also the slew of the buffered reference."""
    vdd, period = corner.vdd, 1 / FREF
    clocks = "\n".join(
        f"v{name}src {name}src 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})\n"
        f"x{name}buf {name}src vss vss vdd vdd {name} sky130_fd_sc_hd__clkbuf_4" for name in ("ref", "div"))
    deck = corner.preamble("detector pulse") + f"""
vsupply vdd 0 {vdd}
vground vss 0 0
vcontrol vctrl 0 {vctrl:.5f}
vhold hold 0 pwl(0 {vdd} 0.6n {vdd} 0.65n 0)
{clocks}
xpfd ref div hold up upb dn dnb wide vdd vss pfd
xcp up upb dn dnb vctrl vbp vbn vdd vss cp
xbias vctrl vbp vbn vdd vss bias
xloopcap vctrl vbp vdd loopcap
.control
set num_threads=1
tran 5p {3.2 * period:.4e}
meas tran up_width trig v(up) val={vdd / 2} rise=3 targ v(up) val={vdd / 2} fall=3
meas tran dn_width trig v(dn) val={vdd / 2} rise=3 targ v(dn) val={vdd / 2} fall=3
meas tran ref_rise trig v(ref) val={0.3 * vdd} rise=3 targ v(ref) val={0.7 * vdd} rise=3
.endc
.end
"""
    log = run_all(pool, [(deck, corner.folder / "pfd", "pfd")])[0]
    values = {}
    for name in ("up_width", "dn_width", "ref_rise"):
        match = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
        if not match or float(match[-1]) <= 0:
            raise BenchError(f"measure {name} found no event")
        values[name] = float(match[-1])
    return values


def output_stage(netlist, cell, output):
    """Transistors of CELL that drive OUTPUT, as (instance, model)."""
    found = [(i, m) for i, d, _, s, m in mosfets(netlist, cell) if output in (d, s)]
    if not found:
        raise BenchError(f"no transistor of {cell} drives {output}")
    return found


def timing_lines(pool, corner, reference, pulse):
    """Edge timing noise of the reference buffer and of d2s's two outputs. Each gate is biased
    at its trip point and only the devices of its last stage are counted at its output, whose
    noise is divided by that output's slew; the result is scaled by the number of stages in
    the edge's path. This is an estimate: a trip-point .noise of the whole chain would count
    the gain of the later stages, which a passing edge does not see."""
    netlist = corner.netlist.read_text()
    vdd = corner.vdd
    common = float(np.mean(0.5 * (reference["outp"] + reference["outn"])))
    deck = corner.preamble("trip points") + f"""
vsupply vdd 0 {vdd}
vground vss 0 0
vin in 0 0
xrefbuf in vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
cwireref ref vss 10f
vinp inp 0 {common:.5f}
vinn inn 0 {common:.5f}
xd2s inp inn clk_div clk_out vdd vss d2s
{LOADS}
.control
set num_threads=1
dc vin 0 {vdd} 1m
wrdata buffer.txt v(ref)
dc vinp {common - 0.2:.4f} {common + 0.2:.4f} 0.1m
wrdata d2s.txt v(clk_div) v(clk_out)
.endc
.end
"""
    run_all(pool, [(deck, corner.folder / "timing", "trip")])
    folder = corner.folder / "timing"

    def trip(path, name):
        data = read_wrdata(folder / path, [name] if path == "buffer.txt" else ["clk_div", "clk_out"])
        found = np.concatenate([crossings(data["time"], data[name], vdd / 2, edge) for edge in ("rise", "fall")])
        if found.size != 1:
            raise BenchError(f"{name} crosses mid supply {found.size} times in its sweep")
        return float(found[0])

    buffer_trip = trip("buffer.txt", "ref")
    d2s_trip = trip("d2s.txt", "clk_div")
    buffer_stage = output_stage(netlist, "sky130_fd_sc_hd__clkbuf_4", "X")
    d2s_div = output_stage(netlist, "d2s", "clk_div")
    d2s_out = output_stage(netlist, "d2s", "clk_out")
    lines = {}
    analyses = []
    for name, output, instance, stage in (("reference", "ref", "xrefbuf", buffer_stage),
                                          ("divider", "clk_div", "xd2s", d2s_div),
                                          ("output", "clk_out", "xd2s", d2s_out)):
        vectors = []
        for device, model in stage:
            base = f"onoise.m.{instance}.{device.lower()}.m{model}"
            vectors += [base, base + ".1overf"]
        lines[name] = vectors
        source = "vin" if name == "reference" else "vinp"
        analyses.append(f"noise v({output}) {source} dec 10 1e3 1e10 1\nsetplot previous\n"
                        f"wrdata {name}_noise.txt {' '.join(vectors)}\ndestroy all")
    deck = corner.preamble("edge noise") + f"""
vsupply vdd 0 {vdd}
vground vss 0 0
vin in 0 dc {buffer_trip:.6f} ac 1
xrefbuf in vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
cwireref ref vss 10f
vinp inp 0 dc {d2s_trip:.6f} ac 1
vinn inn 0 {common:.5f}
xd2s inp inn clk_div clk_out vdd vss d2s
{LOADS}
.control
set num_threads=1
{chr(10).join(analyses)}
.endc
.end
"""
    run_all(pool, [(deck, folder, "edges")])

    slews = {
        "reference": 0.4 * vdd / pulse["ref_rise"],
        "divider": slew_at(reference["time"], reference["clk_div"], vdd / 2, SETTLE),
        "output": slew_at(reference["time"], reference["clk_out"], vdd / 2, SETTLE),
    }
    # stages in each edge's path: the kit buffer's two; d2s's amplifier and three inverters,
    # and for the divider also its four cells, each taken as one more stage like d2s's last
    stages = {"reference": 2, "divider": 8, "output": 4}
    rates = {"reference": FREF, "divider": FREF, "output": TARGET}
    result = {}
    for name, vectors in lines.items():
        data = read_wrdata(folder / f"{name}_noise.txt", vectors)
        total = sum(data[v] ** 2 for v in vectors[0::2])
        flicker = sum(data[v] ** 2 for v in vectors[1::2])
        sigma, density = edge_timing(data["time"], total, flicker, slews[name], rates[name])
        result[name] = {"frequency": data["time"], "density": stages[name] * density,
                        "sigma": math.sqrt(stages[name]) * sigma}
    return result


# BUDGET INPUTS
def to_list(value):
    return value.tolist() if isinstance(value, np.ndarray) else value


def main():
    corner = Corner.from_env()
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    pool = start_pool()

    # GLIDE BAND AND 800 MHZ
    taps = window_taps(pool, corner)
    band, margin, curve = glide_band(pool, corner, taps)
    figure("band", band)
    figure("glide_margin_mhz", margin / 1e6)
    vctrl, centre = vctrl_for_target(pool, corner, band, curve)
    figure("vctrl_v", vctrl)
    figure("f_mhz", centre["f"] / 1e6)

    # LOOP NUMBERS
    loop = loop_numbers(pool, corner, band, vctrl)
    c1, c2 = capacitances(pool, corner)
    pumps = bias_and_pumps(pool, corner, vctrl, loop)
    bias_density = np.sqrt(np.asarray(pumps["bias"]))
    for label, hertz in (("1mhz", 1e6), ("100khz", 1e5)):
        figure(f"bias_vctrl_nv_{label}",
               1e9 * float(np.exp(np.interp(math.log(hertz), np.log(pumps["frequency"]), np.log(bias_density)))))
    pulse = detector_pulse(pool, corner, vctrl)
    duty = 0.5 * (pulse["up_width"] + pulse["dn_width"]) * FREF
    figure("kvco_mhz_per_v", abs(loop["kvco"]) / 1e6)
    figure("k", loop["k"])
    figure("rbias_kohm", loop["r_bias"] / 1e3)
    figure("bias_gain_vbp", loop["bias_gain_vbp"])
    figure("bias_gain_vbn", loop["bias_gain_vbn"])
    figure("c1_pf", c1 * 1e12)
    figure("c2_pf", c2 * 1e12)
    figure("icp_ua", pumps["i_main"] * 1e6)
    figure("icp_second_ua", pumps["i_second"] * 1e6)
    figure("pump_on_ps", 0.5 * (pulse["up_width"] + pulse["dn_width"]) * 1e12)

    # BIAS RINGING
    ring_hz, left = bias_ringing(pool, corner, vctrl)
    if ring_hz is not None:
        figure("bias_ringing_mhz", ring_hz / 1e6)
    figure("bias_ringing_left", left)
    decay = 0.0 if left <= 0 else 40e-9 / math.log(1 / left) if left < 1 else math.inf
    settle = min(max(10 * decay, ISF_SETTLE[0]), ISF_SETTLE[1])
    figure("isf_settle_ns", settle * 1e9)

    # IMPULSE SENSITIVITY
    pins, inside, driven, devices, hierarchy = stage_map(corner)
    try:
        reference, isf, period = isf_runs(pool, corner, band, vctrl, 1 / centre["f"], driven, hierarchy, settle)
    except BenchError:
        figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start)
        raise
    for node, (_, values) in isf.items():
        figure(f"isf_{node}_peak_rad_per_fc", float(np.max(np.abs(values))) * 1e-15)

    # DEVICE NOISE OVER THE CYCLE
    frequency, table = stage_noise(pool, corner, reference, period, settle, pins, inside, driven, devices,
                                   hierarchy)
    noise_phases = np.arange(NOISE_PHASES) / NOISE_PHASES
    node_isf = {node: periodic_interpolate(*isf[node], noise_phases) for node in driven}
    ring = {"stages": len(re.findall(r"^x\S+ .* delay_cell\s*$", (ROOT / "spice" / "vco.spice").read_text(),
                                     re.MULTILINE)),
            "frequency": to_list(frequency), "devices": {}}
    if ring["stages"] < 2:
        raise BenchError("the vco holds fewer than two delay cells")
    for instance, drain, _, source, _ in devices:
        gamma = node_isf.get(drain, 0 * noise_phases) - node_isf.get(source, 0 * noise_phases)
        ring["devices"][instance] = {"isf": to_list(gamma), "white": table[instance]["white"],
                                     "flicker": table[instance]["flicker"]}

    # BIAS, PUMP AND TIMING LINES
    pump_lines = {}
    for name in ("main", "second"):
        white, flicker = gated(*pumps["pumps"][name], duty)
        pump_lines[name] = {"frequency": to_list(pumps["frequency"]), "density": to_list(white + flicker)}
    timing = timing_lines(pool, corner, reference, pulse)
    inputs = {
        "corner": corner.name,
        "ring": ring,
        "bias": {"frequency": to_list(pumps["frequency"]), "density": to_list(pumps["bias"])},
        "pump_main": pump_lines["main"],
        "pump_second": pump_lines["second"],
        "reference": {k: to_list(v) for k, v in timing["reference"].items() if k != "sigma"},
        "divider": {k: to_list(v) for k, v in timing["divider"].items() if k != "sigma"},
        "output": {k: to_list(v) for k, v in timing["output"].items() if k != "sigma"},
        "loop": {"kvco": abs(loop["kvco"]), "k": loop["k"], "i_main": pumps["i_main"],
                 "i_second": pumps["i_second"], "r_bias": loop["r_bias"], "c1": c1, "c2": c2,
                 "ratio": RATIO, "f_ref": FREF},
    }
    (corner.folder / "noise_inputs.json").write_text(json.dumps(inputs))

    # BUDGET
    try:
        result = noise_budget.budget(inputs)
        bandwidth, peaking = noise_budget.bandwidth_and_peaking(
            {key: float(inputs["loop"][key]) for key in noise_budget.LOOP_KEYS})
    except noise_budget.BudgetError as error:
        raise BenchError(f"budget: {error}") from None
    offsets = result["offsets"]
    free = result["free_running"]
    at_1mhz = lambda density: float(noise_budget.single_sideband_dbc(np.interp(1e6, offsets, density)))
    figure("ring_dbc_1mhz", at_1mhz(free["ring_white"] + free["ring_flicker"]))
    figure("ring_bias_dbc_1mhz", at_1mhz(free["ring_white"] + free["ring_flicker"] + free["bias"]))
    figure("loop_bw_mhz", bandwidth / 1e6)
    figure("loop_peaking_db", peaking)
    for name in ("reference", "divider", "output"):
        figure(f"{name}_edge_fs", timing[name]["sigma"] * 1e15)

    # DEVICE SHARES AT 1 MHZ
    bias_total = sum(pumps["bias_devices_1mhz"].values())
    for instance, density in pumps["bias_devices_1mhz"].items():
        if density > 0.01 * bias_total:
            figure(f"bias_{instance}_pct", 100 * density / bias_total)
    per_device = {}
    for instance, device in ring["devices"].items():
        alone = dict(ring, devices={instance: device})
        white, flicker = noise_budget.ring_phase_noise(np.array([1e6]), alone)
        per_device[instance] = float(white[0] + flicker[0])
    for instance, density in per_device.items():
        figure(f"ring_{instance}_pct", 100 * density / sum(per_device.values()))
    for name, share in result["shares_pct"].items():
        figure(f"share_{name}_pct", share)
    figure("jitter_ps", result["jitter_s"] * 1e12)
    np.savetxt(corner.folder / "phase_noise.txt",
               np.column_stack([offsets] + [result["sources"][n] for n in noise_budget.SOURCES]
                               + [free["ring_white"] + free["ring_flicker"]]),
               header="offset_hz " + " ".join(noise_budget.SOURCES) + " free_running_ring")
    figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start)


if __name__ == "__main__":
    run_bench(main)
