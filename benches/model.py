import argparse
import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import osc
from divider_measure import RATIO_WEIGHTS
from osc_figures import NoFrequency, band_range, glide_margin, point_frequency
from pump_measure import replica_tail
from loop_numbers import monotone_slopes, read_params, ring_at, write_params
from ramp_measure import min_period as shortest_period
from ramp_measure import placed_line, ramp_error_pct, settle_ppm, worst_magnitude

from pllbench import (BenchError, Corner, crossings, figure, read_measures, read_wrdata, run_bench,
                      run_ngspice)
from pllbench.modelfit import (cycle_charges, dac_unit, dead_zone, divider_counts, edge_delays, overlap,
                               pulse_widths, slope, threshold, vbp_share, window_points)
from pllbench.response import bandwidth, gains_db, peaking, timing_deviation, transfer

ROOT = Path(__file__).resolve().parents[1]
FREF = 50e6
PERIOD = 1 / FREF
EDGE = 100e-12
TAPS = {"low": (0, 0), "mid": (0, 1), "high": (1, 0)}   # ctrlforce sel1 sel0
GLIDE = (600e6, 800e6)
PARAMS = "model.params"
RUN_FOLDER = Path("build/signoff/pll.sim.model/spec/model")
MODEL_SOURCES = ["pll_model_pkg.sv", "pfd_model.sv", "pump_model.sv", "ffdac_model.sv", "filter_model.sv",
                 "vco_model.sv", "divider_model.sv", "outgate_model.sv", "pll_core_model.sv"]

# RAMPS
RAMP_LOW_N = 12
RAMP_HIGH_N = 16
RAMP_SECONDS = 10e-6

# PHASE MODULATION SWEEP
RESPONSE_RATIOS = (8, 16)
PM_AMPLITUDE = 100e-12
SWEEP_HERTZ = (0.15e6, 6e6)
SWEEP_POINTS = 18
ACQUIRE = 12e-6                 # from mid window to lock
LOCK_SPAN = 1e-6
LOCK_RIPPLE = 40e-12
SETTLE_SECONDS = 0.8e-6
WINDOW_CYCLES = 1
WINDOW_SECONDS = 1.5e-6

# RING RUNS
ESTIMATE_STEP = 50e-12
ESTIMATE_RUN = 10e-9            # band 0 at the last point
STEPS_PER_CYCLE = 50
RUN_CYCLES = 14
LOADED_POINTS = (2,)
SKIP_EDGES = 4
# Pushed parts skip six edges of fourteen cycles. While vbp settles after a push, the period
# carries a numerical ripple of up to 0.5% at 50 steps a cycle, and shorter parts scattered
# the vbp share by over 1% in band 3 at ff_cold.
PUSH_CYCLES = 14
PUSH_SKIP_EDGES = 6
MEASURED_EDGES = 7
PUSH_EDGE = 50e-12
VBP_STEP_V = 0.02                # vbp moved about this much by a current pushed into it

# PUMP AND BIAS
RB_PROBE = 1e-6                  # drawn out of vbp
DAC_CODES = (0, 16, 32, 63)
AC_HERTZ = 1e6

# DETECTOR
# One reference cycle each offset: the pump output is held by a source, so no cycle carries
# charge into the next.
DETECTOR_CYCLES = 12
ZERO_CYCLES = 2
DEAD_OFFSETS = (10e-12, -10e-12, 20e-12, -20e-12, 40e-12, -40e-12, 80e-12, -80e-12)
# The flag sets between 2.5 ns (ff, 125 C, 1.71 V) and 4.4 ns (ss, -40 C) of up pulse, which
# is the offset plus about 0.55 ns of reset.
WIDE_OFFSETS = (1.4e-9, 1.7e-9, 2.0e-9, 2.3e-9, 2.6e-9, 2.9e-9, 3.2e-9, 3.5e-9, 3.8e-9, 4.1e-9, 4.4e-9)
WIDE_SAMPLE = PERIOD / 2 - 0.3e-9        # after the reference edge, before its falling edge
CHARGE_RELTOL = "1e-4"
CHARGE_SPREAD = 0.1e-15
FIRST_EDGE = 6e-9
HOLD_RELEASE = 5.4e-9

# DIVIDER
DIVIDER_GHZ = (0.8, 1.2, 2.0, 3.0)       # highest passing step is the model's limit
DIVIDER_RATIO = 8
DIVIDER_PERIODS = 4
DIVIDER_STEPS = 32
JUDGED_PERIODS = 3


def logic(name, level, vdd):
    return f"v{name} {name} 0 {vdd if level else 0}"


def supplies(vdd):
    return f"vsupply vdd 0 {vdd}\nvground vss 0 0\n"


def control(runs):
    return "\n.control\nset num_threads=1\n" + "\n".join(runs) + "\n.endc\n.end\n"


# WINDOW TAPS
def tap_deck(corner):
    vdd = corner.vdd
    runs = []
    for tap, (sel1, sel0) in TAPS.items():
        runs += [f"alter vsel1 dc={vdd * sel1}", f"alter vsel0 dc={vdd * sel0}", "op",
                 f"let tap_{tap}_v = v(vctrl)", f"print tap_{tap}_v"]
    return corner.preamble("* model fit: window taps") + supplies(vdd) + "\n".join([
        logic("force", 1, vdd), "vsel1 sel1 0 0", "vsel0 sel0 0 0",
        "xforce force sel1 sel0 vctrl vdd vss ctrlforce",
        "* bias input as the tap's load",
        "xbias vctrl vbp vbn vdd vss bias",
    ]) + control(runs)


def window(corner):
    log = run_ngspice(tap_deck(corner), corner.folder / "taps", "taps")
    values = read_measures(log, [f"tap_{tap}_v" for tap in TAPS])
    low, mid, high = (values[f"tap_{tap}_v"] for tap in TAPS)
    if not low < mid < high:
        raise BenchError(f"window taps out of order: {low:.4f}, {mid:.4f}, {high:.4f} V")
    return low, mid, high


# PUMPS, BIAS, DAC AND CAPACITORS
def static_deck(corner, points, mid, tail):
    """Operating points of the bias generator, both pumps and the DAC at each window point,
    and the loop capacitors."""
    vdd = corner.vdd
    runs = []
    for index, vctrl in enumerate(points):
        runs += [f"alter vhold dc={vctrl:.5f}", "alter iprobe dc=0"]
        for state, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            runs += [f"alter vup dc={vdd * up}", f"alter vupb dc={vdd * (1 - up)}",
                     f"alter vdn dc={vdd * dn}", f"alter vdnb dc={vdd * (1 - dn)}", "op",
                     f"let p{index}_{state}_main = i(vmain)", f"let p{index}_{state}_second = i(vsecond)",
                     f"print p{index}_{state}_main p{index}_{state}_second"]
        runs += ["alter vup dc=0", f"alter vupb dc={vdd}", "alter vdn dc=0", f"alter vdnb dc={vdd}", "op",
                 f"let p{index}_tail = {tail}", f"let p{index}_vbp = v(vbp)",
                 f"print p{index}_tail p{index}_vbp",
                 f"alter iprobe dc={RB_PROBE:.3e}", "op",
                 f"let p{index}_vbp_probed = v(vbp)", f"print p{index}_vbp_probed", "alter iprobe dc=0"]

    # DAC at mid window, both signs
    runs += [f"alter vhold dc={mid:.5f}", f"alter ven dc={vdd}"]
    for sign in (0, 1):
        runs.append(f"alter vsign dc={vdd * sign}")
        for code in DAC_CODES:
            runs += [f"alter vcode{bit} dc={vdd * (code >> bit & 1)}" for bit in range(6)]
            runs += ["op", f"let dac_s{sign}_c{code} = i(vdac)", f"print dac_s{sign}_c{code}"]
    runs += ["alter ven dc=0"]

    # capacitors at mid window
    runs += [f"ac lin 1 {AC_HERTZ:.3e} {AC_HERTZ:.3e}",
             f"let c1_f = -imag(i(vcapc1)) / (2 * pi * {AC_HERTZ:.3e})",
             f"let c2_f = -imag(i(vcapc2)) / (2 * pi * {AC_HERTZ:.3e})",
             "print c1_f c2_f"]

    codes = " ".join(f"code{bit}" for bit in (5, 4, 3, 2, 1, 0))
    return corner.preamble("* model fit: bias, pumps, DAC and capacitors", levels=("vco",)) \
        + supplies(vdd) + "\n".join([
            f"vhold vctrl 0 {mid:.5f}",
            "vb1 b1 0 0", "vb0 b0 0 0",
            "xvco vctrl vbp vbn b1 b0 outp outn vdd vss vco",
            "",
            "* PUMPS THROUGH AMMETERS",
            "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
            "vmain vctrl_pump vctrl 0",
            "xcp up upb dn dnb vctrl_pump vbp_pump vbn vdd vss cp",
            "vsecond vbp_pump vbp 0",
            "iprobe vbp vss 0",
            "",
            "* DAC THROUGH AN AMMETER",
            *[f"vcode{bit} code{bit} 0 0" for bit in range(6)],
            "vsign sign 0 0", "ven en 0 0",
            f"xdac {codes} sign en vbn vctrl_dac vdd vss ffdac",
            "vdac vctrl_dac vctrl 0",
            "",
            "* CAPACITORS ALONE",
            f"vcapc1 capc1 0 {mid:.5f} ac 1",
            f"vcapc2 capc2 0 {mid:.5f} ac 1",
            "xcaps capc1 capc2 vdd loopcap",
        ]) + control(runs)


def estimate_length(band, index):
    """Each slower band runs half as long again, and the faster points, which lie at lower
    vctrl, run shorter."""
    return ESTIMATE_RUN * (1 + 0.5 * band) * (0.6 + 0.1 * index)


def estimate_deck(corner, points, settings, stretch=1):
    """The ring with d2s alone at each (band, point) of SETTINGS, coarse steps, for the run
    lengths."""
    vdd = corner.vdd
    runs = []
    for band, index in settings:
        runs += [f"alter vb1 dc={vdd * (band >> 1 & 1)}", f"alter vb0 dc={vdd * (band & 1)}",
                 f"alter vhold dc={points[index]:.5f}",
                 f"tran {ESTIMATE_STEP:.3e} {stretch * estimate_length(band, index):.3e} 0 {ESTIMATE_STEP:.3e}",
                 f"wrdata estimate_b{band}_p{index}.txt v(clk_div)"]
    return corner.preamble("* model fit: ring estimate", levels=("vco",)) + supplies(vdd) + "\n".join([
        f"vhold vctrl 0 {points[2]:.5f}",
        "vb1 b1 0 0", "vb0 b0 0 0",
        "xvco vctrl vbp vbn b1 b0 outp outn vdd vss vco",
        "xd2s outp outn clk_div clk_out vdd vss d2s",
        "* estimated wire and next-stage input",
        "cdiv clk_div vss 10f", "cout clk_out vss 20f",
        f".ic v(outp)={vdd} v(outn)={0.6 * vdd:.4g}",
    ]) + control(runs)


def static_results(corner, folder, points):
    log = (folder / "static.log").read_text(errors="replace")
    names = []
    for index in range(len(points)):
        names += [f"p{index}_{state}_{pump}" for state in ("up", "dn") for pump in ("main", "second")]
        names += [f"p{index}_tail", f"p{index}_vbp", f"p{index}_vbp_probed"]
    names += [f"dac_s{sign}_c{code}" for sign in (0, 1) for code in DAC_CODES] + ["c1_f", "c2_f"]
    values = read_measures(log, names)

    result = {"main": [], "second": [], "tail": [], "rbias": []}
    for index in range(len(points)):
        up_main, dn_main = values[f"p{index}_up_main"], values[f"p{index}_dn_main"]
        up_second, dn_second = values[f"p{index}_up_second"], values[f"p{index}_dn_second"]
        # up must pull both nodes down and dn push them up
        if not (up_main < 0 < dn_main and up_second < 0 < dn_second):
            raise BenchError(f"pump currents at point {index} have the wrong signs: main {up_main:.3g}/"
                             f"{dn_main:.3g} A, second {up_second:.3g}/{dn_second:.3g} A")
        tail = abs(values[f"p{index}_tail"])
        if tail <= 0:
            raise BenchError(f"replica tail carries no current at point {index}")
        result["main"].append(0.5 * (dn_main - up_main))
        result["second"].append(0.5 * (dn_second - up_second))
        result["tail"].append(tail)
        rbias = (values[f"p{index}_vbp"] - values[f"p{index}_vbp_probed"]) / RB_PROBE
        if rbias <= 0:
            raise BenchError(f"bias output resistance at point {index} is not positive ({rbias:.4g} Ohm)")
        result["rbias"].append(rbias)

    # DAC UNIT WITH ITS SIGN
    # The ammeter reads the current that the DAC puts onto vctrl.
    currents = {sign: [values[f"dac_s{sign}_c{code}"] for code in DAC_CODES] for sign in (0, 1)}
    result["dac_unit"] = dac_unit(DAC_CODES, currents[0], currents[1])
    if result["dac_unit"] < 0:
        raise BenchError(f"ffdac sinks with sign high ({result['dac_unit']:.4g} A a code), where pll_ctrl "
                         f"drives sign high to source into vctrl")
    result["c1"], result["c2"] = values["c1_f"], values["c2_f"]
    if min(result["c1"], result["c2"]) <= 0:
        raise BenchError(f"loop capacitors read {result['c1']:.4g} and {result['c2']:.4g} F")
    return result


def estimate_results(corner, folder, settings):
    found, short = {}, []
    for band, index in settings:
        waves = read_wrdata(folder / f"estimate_b{band}_p{index}.txt", ["clk_div"])
        edges = crossings(waves["time"], waves["clk_div"], corner.vdd / 2, "rise")
        if edges.size < 4:
            short.append((band, index))
            continue
        found[band, index] = (edges.size - 2) / (edges[-1] - edges[1])
    return found, short


def estimates(corner, points):
    """Frequency of the ring with d2s at every band and point, from short fixed-step runs. A
    ring too slow for its run is estimated again over three times the length."""
    settings = [(band, index) for band in range(4) for index in range(len(points))]
    folder = corner.folder / "estimate"
    run_ngspice(estimate_deck(corner, points, settings), folder, "estimate")
    found, short = estimate_results(corner, folder, settings)
    if short:
        folder = corner.folder / "estimate_again"
        run_ngspice(estimate_deck(corner, points, short, stretch=3), folder, "estimate_again")
        more, short = estimate_results(corner, folder, short)
        found.update(more)
        if short:
            raise BenchError("ring gives fewer than 4 edges at " + ", ".join(
                f"band {band} point {index}" for band, index in short))
    return found


# RING WITH ITS LOADS
def segments(run):
    """Label, start, end, current pushed into vbp and edges skipped of each part of one ring
    run. The ring starts with vbp where the bias sets it, and a run with a push then holds vbp
    below and above that for two more parts of the same transient."""
    held = run["cycles"] * run["period"] + 2e-9
    parts = [("held", 0.0, held, 0.0, SKIP_EDGES)]
    if run.get("push"):
        length = run["push_cycles"] * run["period"]
        parts += [("low", held, held + length, -run["push"], PUSH_SKIP_EDGES),
                  ("high", held + length, held + 2 * length, run["push"], PUSH_SKIP_EDGES)]
    return parts


def push_wave(run):
    """The push current of RUN as a fixed-size PWL vector, zero through the held part."""
    parts = segments(run)
    points = [(0.0, 0.0), (parts[0][2], 0.0)]
    for _, start, end, current, _ in parts[1:]:
        points += [(start + PUSH_EDGE, current), (end, current)]
    while len(points) < 6:
        points.append((points[-1][0] + PUSH_EDGE, 0.0))
    return "[ " + " ".join(f"{time:.6e} {current:.4e}" for time, current in points) + " ]"


def ring_deck(corner, runs, mid, loaded):
    """Ring and d2s at every run's setting, with the divider, output gate and output buffer
    as loads or, when not LOADED, with their estimated input capacitance. ctrlforce is left
    out because vctrl is held by a source, so the switched-off ladder would only add devices
    to every step."""
    vdd = corner.vdd
    lines = []
    for run in runs:
        period = run["period"]
        band = run["band"]
        step = period / STEPS_PER_CYCLE
        lines += [f"alter vb1 dc={vdd * (band >> 1 & 1)}", f"alter vb0 dc={vdd * (band & 1)}",
                  f"alter vhold dc={run['vctrl']:.5f}", f"alter @ipush[pwl] = {push_wave(run)}",
                  f"tran {step:.4e} {segments(run)[-1][2]:.4e} 0 {step:.4e}",
                  f"wrdata {run['name']}.txt v(clk_div) v(clk_out) v(vbp)"]
    if loaded:
        loads = [osc.next_stages().rstrip()]
    else:
        loads = ["* estimated inputs of the divider and the output gate",
                 "cinputdiv clk_div vss 5f", "cinputout clk_out vss 5f"]
    title = "ring with its loads" if loaded else "ring with d2s"
    return corner.preamble(f"* model fit: {title}", levels=("vco", "mmd")) + supplies(vdd) \
        + "\n".join([
            f"vvco vdd_vco 0 {vdd}",
            f"vhold vctrl 0 {mid:.5f}",
            "vb1 b1 0 0", "vb0 b0 0 0",
            "xvco vctrl vbp vbn b1 b0 outp outn vdd_vco vss vco",
            "xd2s outp outn clk_div clk_out vdd vss d2s",
            "* current pushed into vbp with vctrl held",
            "ipush vss vbp pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0)",
            "",
            "* LOADS",
            *loads,
            "* estimated wire to the divider",
            "cwirediv clk_div vss 10f",
            "* estimated wire to the output gate",
            "cwireout clk_out vss 20f",
            f".ic v(outp)={vdd} v(outn)={0.6 * vdd:.4g}",
        ]) + control(lines)


def part_result(corner, waves, start, end, skip):
    """Frequency of both outputs and mean vbp over the settled edges of one part of a run."""
    inside = (waves["time"] >= start) & (waves["time"] <= end)
    time = waves["time"][inside]
    hertz, first, last = point_frequency(time, waves["clk_div"][inside], corner.vdd, skip, MEASURED_EDGES)
    output, _, _ = point_frequency(time, waves["clk_out"][inside], corner.vdd, skip, MEASURED_EDGES)
    measured = (waves["time"] >= first) & (waves["time"] <= last)
    return dict(f=hertz, output=output, vbp=float(np.mean(waves["vbp"][measured])))


def ring_results(corner, folder, runs):
    found, failed = {}, []
    for run in runs:
        waves = read_wrdata(folder / f"{run['name']}.txt", ["clk_div", "clk_out", "vbp"])
        try:
            parts = {label: part_result(corner, waves, start, end, skip)
                     for label, start, end, _, skip in segments(run)}
        except NoFrequency:
            failed.append(run)
            continue
        except BenchError as reason:
            print(f"{run['name']}: {reason}", file=sys.stderr)
            failed.append(run)
            continue
        for label, part in parts.items():
            if abs(part["output"] - part["f"]) > 0.01 * part["f"]:
                raise BenchError(f"{run['name']} {label}: clk_out at {part['output'] / 1e6:.1f} MHz, "
                                 f"clk_div at {part['f'] / 1e6:.1f} MHz")
        found[run["name"]] = dict(parts, waves=waves, held_end=segments(run)[0][2])
    return found, failed


def ring_sweep(corner, runs, mid, loaded, name):
    """Run the ring at every setting, once more with twice the cycles where it had not settled."""
    folder = corner.folder / name
    run_ngspice(ring_deck(corner, runs, mid, loaded), folder, name)
    found, failed = ring_results(corner, folder, runs)
    if failed:
        again = [dict(run, cycles=2 * run["cycles"], push_cycles=2 * run.get("push_cycles", 0))
                 for run in failed]
        folder = corner.folder / f"{name}_again"
        run_ngspice(ring_deck(corner, again, mid, loaded), folder, f"{name}_again")
        more, failed = ring_results(corner, folder, again)
        found.update(more)
        if failed:
            raise BenchError("ring gives no settled clock at " + ", ".join(run["name"] for run in failed))
    return found


def ring_runs(points, rbias, guesses):
    """Every band and point, each with a current pushed out of and into vbp after its held
    part."""
    return [dict(name=f"ring_b{band}_p{index}", band=band, vctrl=vctrl, period=1 / guesses[band, index],
                 cycles=RUN_CYCLES, push=VBP_STEP_V / rbias[index], push_cycles=PUSH_CYCLES)
            for band in range(4) for index, vctrl in enumerate(points)]


def load_ratio(corner, ring, loaded, name):
    """Loaded over unloaded frequency, both measured from the start of their runs up to the
    same instant, so that both see the same part of the ring's start."""
    end = min(ring[name]["held_end"], loaded[name]["held_end"])
    with_loads = part_result(corner, loaded[name]["waves"], 0.0, end, SKIP_EDGES)
    without = part_result(corner, ring[name]["waves"], 0.0, end, SKIP_EDGES)
    return with_loads["f"] / without["f"]


def vbp_shares(ring, points):
    """Share of the ring's gain through vbp at every band and point: the pushed parts' gain from
    vbp over the slope, at that point, of the model's curve through the unloaded points."""
    step = points[1] - points[0]
    shares = {}
    for band in range(4):
        curve = [ring[f"ring_b{band}_p{index}"]["held"]["f"] for index in range(len(points))]
        for index, gain in enumerate(monotone_slopes(curve) / step):
            pushed = [ring[f"ring_b{band}_p{index}"][side] for side in ("low", "high")]
            share = vbp_share([part["f"] for part in pushed], [part["vbp"] for part in pushed], gain)
            if not 0 < share < 3:
                raise BenchError(f"vbp share {share:.3g} in band {band} at point {index}")
            shares[band, index] = share
    return shares


def glide_of(frequencies):
    ranges = {band: band_range([(None, frequencies[band, index]) for index in range(5)]) for band in range(4)}
    return glide_margin(ranges, *GLIDE)


# DETECTOR
def detector_cycles(kind):
    """Role and divider offset of every reference cycle of one detector run. Both runs have the
    same number of cycles, because ngspice keeps the size of an altered PWL source."""
    if kind == "charge":
        cycles = [("warm", 0.0)] + [("zero", 0.0)] * ZERO_CYCLES
        cycles += [("dead", offset) for offset in DEAD_OFFSETS] + [("zero", 0.0)]
    else:
        cycles = [("warm", 0.0)] + [("wide", offset) for offset in WIDE_OFFSETS]
    if len(cycles) != DETECTOR_CYCLES:
        raise BenchError(f"detector run {kind} has {len(cycles)} cycles, not {DETECTOR_CYCLES}")
    return cycles


def reference_edges():
    return np.array([FIRST_EDGE + index * PERIOD for index in range(DETECTOR_CYCLES)])


def clock_points(edges, vdd):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + EDGE, 0.0)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {level:.4g}" for time, level in points) + ")"


def vector(points):
    return "[ " + " ".join(f"{time:.5e} {level:.4g}" for time, level in points) + " ]"


def detector_deck(corner, mid):
    vdd = corner.vdd
    reference = reference_edges()
    stop = reference[-1] + PERIOD
    divided = {kind: clock_points([edge + offset for edge, (_, offset) in zip(reference, detector_cycles(kind))], vdd)
               for kind in ("charge", "wide")}
    runs = []
    # Charge per cycle needs the tighter tolerance: at ngspice's default it scatters by 0.1 fC,
    # the size of what is measured.
    for kind, tolerance in (("charge", CHARGE_RELTOL), ("wide", "1e-3")):
        runs += [f"alter @vdivsrc[pwl] = {vector(divided[kind])}", f"option reltol={tolerance}",
                 f"tran 20p {stop:.5e} 0 100p", f"wrdata detector_{kind}.txt v(up) v(dn) v(wide) i(vq)"]
    ring_loads = "\n".join(f"xstage{index} vdd vss stage{index}p stage{index}n vbp vbn vdd vss delay_cell"
                           for index in range(1, 5))
    codes = " ".join(["vss"] * 6)
    # Gear, not trap: with vctrl held by a source, trap lets vbn ring at about 60 MHz at ff_cold,
    # growing to 15 mV over 200 ns, and the charge per cycle wanders by 1 fC. Gear shows 0.05 mV.
    preamble = corner.preamble("* model fit: detector and main pump").replace(".options method=trap",
                                                                             ".options method=gear")
    return preamble + supplies(vdd) + "\n".join([
        f"vrefsrc refsrc 0 {pwl(clock_points(reference, vdd))}",
        f"vdivsrc divsrc 0 {pwl(divided['charge'])}",
        "xrefbuf refsrc vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        "xdivbuf divsrc vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_4",
        f"vhold hold 0 pwl(0 {vdd} {HOLD_RELEASE:.3e} {vdd} {HOLD_RELEASE + 50e-12:.3e} 0)",
        "",
        "* DETECTOR AND PUMP, vctrl held by the ammeter",
        "xpfd ref div hold up upb dn dnb wide vdd vss pfd",
        "xcp up upb dn dnb vctrl vbp vbn vdd vss cp",
        f"vq vctrl 0 {mid:.5f}",
        "xloopcap vctrl vbp vdd loopcap",
        "xbias vctrl vbp vbn vdd vss bias",
        "xforce vss vss vss vctrl vdd vss ctrlforce",
        f"xdac {codes} vss vss vbn vctrl vdd vss ffdac",
        "* ring stages held still as the bias load",
        ring_loads,
    ]) + control(runs)


def detector_results(corner, folder):
    reference = reference_edges()
    starts = reference - PERIOD / 4
    found = {}
    for kind in ("charge", "wide"):
        waves = read_wrdata(folder / f"detector_{kind}.txt", ["up", "dn", "wide", "charge"])
        cycles = detector_cycles(kind)
        found[kind] = dict(
            roles=np.array([role for role, _ in cycles]),
            lead=-np.array([offset for _, offset in cycles]),       # divider ahead of the reference
            charges=cycle_charges(waves["time"], waves["charge"], starts, PERIOD),
            widths=pulse_widths(waves["time"], waves["up"], corner.vdd / 2, starts, PERIOD),
            both=overlap(waves["time"], waves["up"], waves["dn"], corner.vdd / 2, starts, PERIOD),
            samples=np.interp(reference + WIDE_SAMPLE, waves["time"], waves["wide"]))

    charge, wide = found["charge"], found["wide"]
    zero = charge["roles"] == "zero"
    net = float(np.mean(charge["charges"][zero]))
    if np.ptp(charge["charges"][zero]) > CHARGE_SPREAD:
        raise BenchError("charge at zero offset moves from cycle to cycle: "
                         + ", ".join(f"{value * 1e15:.3f}" for value in charge["charges"][zero]) + " fC")
    reset = float(np.mean(charge["both"][zero]))

    # A leading divider (dn first) must raise vctrl.
    long_pulses = wide["roles"] == "wide"
    small = charge["roles"] != "warm"
    zone, gain = dead_zone(charge["lead"][small], charge["charges"][small])

    samples = wide["samples"][long_pulses]
    if np.any((samples > 0.25 * corner.vdd) & (samples < 0.75 * corner.vdd)):
        raise BenchError("wide sampled between logic levels")
    flags = (samples > 0.5 * corner.vdd).astype(int)
    return dict(net_charge=net, reset=reset, dead_zone=zone, pump_gain=gain,
                wide=threshold(wide["widths"][long_pulses], flags))


# DIVIDER
def ratio_bits(ratio):
    return [(ratio >> bit) & 1 for bit in range(5)]


def divider_deck(corner):
    vdd = corner.vdd
    nodes = " ".join(f"ratio{bit}" for bit in (4, 3, 2, 1, 0))
    ties = [f"vratio{bit} ratio{bit} 0 {vdd * level}" for bit, level in enumerate(ratio_bits(DIVIDER_RATIO))]
    conditions = [f".ic v(xmmd.xcell{cell}.a)={vdd} v(xmmd.mod{cell}_n)=0" for cell in range(4)]
    conditions.append(".ic " + " ".join(f"v(xmmd.{node})={0 if DIVIDER_RATIO & weight else vdd}"
                                        for node, weight in RATIO_WEIGHTS.items()))
    runs = []
    for index, ghz in enumerate(DIVIDER_GHZ):
        period = 1e-9 / ghz
        stop = (DIVIDER_PERIODS * DIVIDER_RATIO + 4) * period
        runs += [f"alter @vclock[pulse] = [ 0 {vdd} 0.1n {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e} ]",
                 f"tran {period / DIVIDER_STEPS:.4e} {stop:.4e} 0 {period / DIVIDER_STEPS:.4e}",
                 f"wrdata divider_{index}.txt v(ck) v(div)"]
    period = 1e-9 / DIVIDER_GHZ[0]
    return corner.preamble("* model fit: divider delay and toggle rate", levels=("mmd",)) + supplies(vdd) \
        + "\n".join([
            f"vclock clock_src 0 pulse(0 {vdd} 0.1n {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
            "xclockbuf clock_src vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_4",
            *ties,
            f"xmmd ck {nodes} div vdd vss mmd",
            "* detector as the divider's load",
            "xload vss div vdd load_up load_upb load_dn load_dnb load_wide vdd vss pfd",
            "* estimated wire to the detector",
            "cwire div vss 10f",
            *conditions,
        ]) + control(runs)


def divider_results(corner, folder):
    passed, delay = [], None
    for index, ghz in enumerate(DIVIDER_GHZ):
        waves = read_wrdata(folder / f"divider_{index}.txt", ["ck", "div"])
        clock = crossings(waves["time"], waves["ck"], corner.vdd / 2, "rise")
        divided = crossings(waves["time"], waves["div"], corner.vdd / 2, "rise")
        if divided.size < JUDGED_PERIODS + 1:
            passed.append(False)
            continue
        judged = divided[-(JUDGED_PERIODS + 1):]
        counts = divider_counts(clock, judged)
        passed.append(bool(np.all(counts == DIVIDER_RATIO)))
        if index == 0 and passed[0]:
            delay = float(np.median(edge_delays(clock, judged)))
    if not passed[0] or delay is None:
        raise BenchError(f"divider does not count {DIVIDER_RATIO} at {DIVIDER_GHZ[0]} GHz")
    highest = DIVIDER_GHZ[0]
    for ghz, ok in zip(DIVIDER_GHZ, passed):
        if not ok:
            break
        highest = ghz
    return delay, highest * 1e9


# FIT
def interpolate(points, values, at):
    return float(np.interp(at, points, values))


def block_values(corner, taps, points, static, detector, divider):
    """Parameters of the window, bias, pumps, capacitors, detector and divider, every key but
    the ring's curves, its vbp share and the glide band."""
    low, mid, high = taps
    div_delay, div_fmax = divider
    main_mid = interpolate(points, static["main"], mid)
    tail_mid = interpolate(points, static["tail"], mid)
    second_mid = interpolate(points, static["second"], mid)
    values = {"corner": corner.name, "vdd": corner.vdd, "fref": FREF,
              "window_low": low, "window_mid": mid, "window_high": high,
              "pump_main_ratio": main_mid / tail_mid,
              "pump_second_ratio": second_mid / main_mid,
              "pump_net_charge": detector["net_charge"],
              "c1": static["c1"], "c2": static["c2"],
              "pfd_reset": detector["reset"], "pfd_dead_zone": detector["dead_zone"],
              "pfd_wide": detector["wide"],
              "div_delay": div_delay, "div_fmax": div_fmax,
              "ffdac_unit_ratio": static["dac_unit"] / main_mid}
    for index in range(5):
        values[f"i_tail_p{index}"] = static["tail"][index]
        values[f"r_bias_p{index}"] = static["rbias"][index]
    return values


def fit(corner):
    """Measure every block at the corner and return the model's parameter set."""
    folder = corner.folder
    low, mid, high = window(corner)
    points = window_points(low, high)
    tail = replica_tail(corner.netlist.read_text(), "xbias", "xvco")

    with ThreadPoolExecutor(max_workers=2) as pool:
        detector_job = pool.submit(run_ngspice, detector_deck(corner, mid), folder / "detector", "detector")
        run_ngspice(static_deck(corner, points, mid, tail), folder / "static", "static")
        static = static_results(corner, folder / "static", points)
        guesses = estimates(corner, points)
        rbias_mid = interpolate(points, static["rbias"], mid)
        runs = ring_runs(points, static["rbias"], guesses)
        # The loaded runs repeat the held part in full. Over a shorter start the ratio reads
        # several times the shift of the whole held part at tt.
        loaded_runs = [dict(run, push=0.0) for run in runs if int(run["name"][-1]) in LOADED_POINTS]
        detector_job.result()
        loaded_job = pool.submit(ring_sweep, corner, loaded_runs, mid, True, "loaded")
        ring = ring_sweep(corner, runs, mid, False, "ring")

        main_mid = interpolate(points, static["main"], mid)
        detector = detector_results(corner, folder / "detector")
        run_ngspice(divider_deck(corner), folder / "divider", "divider")
        div_delay, div_fmax = divider_results(corner, folder / "divider")
        loaded = loaded_job.result()

    # The d2s stage isolates the ring from the divider and the gate, so their load moves the
    # frequency by a small fraction. It is measured at mid window in every band and carried
    # to the other points, because the loaded ring costs six times more a cycle.
    frequencies, shifts = {}, []
    for band in range(4):
        ratios = [load_ratio(corner, ring, loaded, f"ring_b{band}_p{index}") for index in LOADED_POINTS]
        shifts += ratios
        for index in range(5):
            frequencies[band, index] = ring[f"ring_b{band}_p{index}"]["held"]["f"] \
                * interpolate(LOADED_POINTS, ratios, index)
    glide, margin = glide_of(frequencies)

    values = block_values(corner, (low, mid, high), points, static, detector, (div_delay, div_fmax))
    values["glide_band"] = glide
    for (band, index), hertz in frequencies.items():
        values[f"vco_f_b{band}_p{index}"] = hertz
    for (band, index), share in vbp_shares(ring, points).items():
        values[f"vco_k_vbp_b{band}_p{index}"] = share
    extra = {"glide_margin_mhz": margin / 1e6, "rbias_mid_kohm": rbias_mid / 1e3,
             "load_shift_pct": 100 * max(abs(ratio - 1) for ratio in shifts),
             "icp_main_ua": main_mid * 1e6, "pump_gain_ua": detector["pump_gain"] * 1e6}
    return values, extra


def fit_figures(values, extra):
    glide = values["glide_band"]
    _, gain_mid, k_mid = ring_at(values, glide, values["window_mid"])
    _, gain_top, k_top = ring_at(values, glide, vctrl_at(values, glide, GLIDE[1]))
    figure("k_vbp", k_mid)
    figure("k_vbp_800", k_top)
    figure("kvco_mid_mhz_per_v", gain_mid / 1e6)
    figure("kvco_800_mhz_per_v", gain_top / 1e6)
    figure("c1_pf", values["c1"] * 1e12)
    figure("c2_pf", values["c2"] * 1e12)
    figure("pump_main_ratio", values["pump_main_ratio"])
    figure("pump_second_ratio", values["pump_second_ratio"])
    figure("icp_main_ua", extra["icp_main_ua"])
    figure("rbias_mid_kohm", extra["rbias_mid_kohm"])
    figure("net_charge_fc", values["pump_net_charge"] * 1e15)
    figure("pfd_reset_ps", values["pfd_reset"] * 1e12)
    figure("pfd_dead_zone_ps", values["pfd_dead_zone"] * 1e12)
    figure("pfd_wide_ns", values["pfd_wide"] * 1e9)
    figure("div_delay_ps", values["div_delay"] * 1e12)
    figure("div_fmax_ghz", values["div_fmax"] / 1e9)
    figure("ffdac_unit_ratio", values["ffdac_unit_ratio"])
    figure("glide_band", values["glide_band"])
    figure("glide_margin_mhz", extra["glide_margin_mhz"])
    figure("load_shift_pct", extra["load_shift_pct"])


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime



# CLOSED-LOOP FIGURES
def model_sources(names):
    paths = [ROOT / "model" / name for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError("model sources missing: " + ", ".join(missing))
    return [str(path) for path in paths]


def simulate(sources, folder, name, plusargs):
    """Compile SOURCES with Icarus and run them, failing on any error or assertion."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), *sources],
                                  stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed on {name}; see {log}")
        ran = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, stdout=handle,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if ran.returncode != 0 or re.search(r"^(ERROR|FATAL|Error|Fatal)|\$fatal|\$error", text, re.MULTILINE):
        tail = " / ".join(text.strip().splitlines()[-3:])
        raise BenchError(f"model run {name} failed: {tail}")
    return text


def read_edges(path):
    """Reference and divider rising edges in seconds from a 'kind,time_ps' log."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing edge log {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "kind,time_ps":
        raise BenchError(f"edge log {path} lacks its header")
    edges = {0: [], 1: []}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            kind, time = int(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path} line {number} is garbled: {line!r}") from None
        if len(fields) != 2 or kind not in edges:
            raise BenchError(f"{path} line {number} is garbled: {line!r}")
        edges[kind].append(time * 1e-12)
    reference, divided = (np.array(edges[kind]) for kind in (0, 1))
    if reference.size < 10 or divided.size < 10:
        raise BenchError(f"{path} holds {reference.size} reference and {divided.size} divider edges")
    return reference, divided


def vctrl_at(values, band, target):
    """vctrl at which BAND runs at TARGET on the model's curve, by bisection over the window."""
    low, high = values["window_low"], values["window_high"]
    if not ring_at(values, band, high)[0] <= target <= ring_at(values, band, low)[0]:
        raise BenchError(f"band {band} does not reach {target / 1e6:.0f} MHz inside the window")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if ring_at(values, band, middle)[0] > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def band_for(values, target):
    """The band that runs at TARGET with vctrl nearest mid window, the glide band for targets
    inside the glide span."""
    if GLIDE[0] <= target <= GLIDE[1]:
        return values["glide_band"]
    points = window_points(values["window_low"], values["window_high"])
    best = None
    for band in range(4):
        curve = [values[f"vco_f_b{band}_p{index}"] for index in range(5)]
        if not min(curve) <= target <= max(curve):
            continue
        vctrl = float(np.interp(target, curve[::-1], points[::-1]))
        if best is None or abs(vctrl - values["window_mid"]) < best[1]:
            best = (band, abs(vctrl - values["window_mid"]))
    if best is None:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz inside the window")
    return best[0]


def sweep_segments():
    """Start, modulation frequency and fit window of every step of the sweep. Each step holds
    whole half cycles and the testbench carries the phase on, so the reference phase and its
    slope run on without a jump from one step to the next. The fit window is the step's last
    whole cycles, after at least SETTLE_SECONDS."""
    segments, start = [], ACQUIRE
    for hertz in np.geomspace(*SWEEP_HERTZ, SWEEP_POINTS):
        window = math.ceil(max(WINDOW_CYCLES, WINDOW_SECONDS * hertz)) / hertz
        halves = math.ceil(2 * hertz * (SETTLE_SECONDS + window) - 1e-9)
        window_end = start + halves / (2 * hertz)
        segments.append((start, float(hertz), window_end - window, window_end))
        start = window_end
    return segments


def response(params_path, ratio, band, folder):
    segments = sweep_segments()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.txt").write_text("".join(f"{start:.9e} {hertz:.6e}\n" for start, hertz, _, _ in segments))
    simulate(model_sources(MODEL_SOURCES + ["bench/phase_modulation_tb.sv"]), folder, "phase_modulation",
             [f"+params={params_path}", "+sweep=sweep.txt", "+edges=edges.csv", f"+ratio={ratio}",
              f"+band={band}", f"+amplitude={PM_AMPLITUDE:.4e}", f"+stop={segments[-1][3] + 0.1e-6:.6e}"])
    reference, divided = read_edges(folder / "edges.csv")
    ref_index, ref_deviation = timing_deviation(reference, 0.0, PERIOD)
    settled = divided[(divided > ACQUIRE - LOCK_SPAN) & (divided < ACQUIRE)]
    if settled.size < 10:
        raise BenchError("too few divider edges before the sweep")
    _, offset = timing_deviation(settled, 0.0, PERIOD)
    if np.ptp(offset) > LOCK_RIPPLE:
        raise BenchError(f"loop not in lock before the sweep: divider edges move {np.ptp(offset) * 1e12:.0f} ps")
    sweep = divided[divided > ACQUIRE]
    _, div_deviation = timing_deviation(sweep, 0.0, PERIOD)

    rows = []
    for _, hertz, window_start, window_end in segments:
        inside_ref = (reference >= window_start) & (reference < window_end)
        inside_div = (sweep >= window_start) & (sweep < window_end)
        ratio_complex = transfer(reference[inside_ref], ref_deviation[inside_ref],
                                 sweep[inside_div], div_deviation[inside_div], hertz)
        rows.append((hertz, ratio_complex))
    frequencies = np.array([hertz for hertz, _ in rows])
    decibels = gains_db([value for _, value in rows])
    with open(folder / "response.csv", "w") as handle:
        handle.write("hertz,gain_db,phase_deg\n")
        for (hertz, value), level in zip(rows, decibels):
            handle.write(f"{hertz:.6e},{level:.4f},{np.degrees(np.angle(value)):.2f}\n")
    return bandwidth(frequencies, decibels), peaking(frequencies, decibels)


def loop_figures(corner, params_path, values):
    results = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {ratio: pool.submit(response, params_path, ratio, band_for(values, ratio * FREF),
                                   corner.folder / f"response_n{ratio}") for ratio in RESPONSE_RATIOS}
        for ratio, job in jobs.items():
            results[ratio] = job.result()
    for ratio in RESPONSE_RATIOS:
        figure(f"bw_n{ratio}_mhz", results[ratio][0] / 1e6)
        figure(f"peak_n{ratio}_db", results[ratio][1])




def read_events(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing event log {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "event,time_ps":
        raise BenchError(f"event log {path} lacks its header")
    events = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            name, time = fields[0], float(fields[1]) * 1e-12
        except (IndexError, ValueError):
            raise BenchError(f"{path} line {number} is garbled: {line!r}") from None
        if len(fields) != 2 or name in events:
            raise BenchError(f"{path} line {number} is garbled or repeated: {line!r}")
        events[name] = time
    return events


def read_output_edges(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing edge log {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "time_ps":
        raise BenchError(f"edge log {path} lacks its header")
    try:
        edges = np.array([float(line) for line in lines[1:]]) * 1e-12
    except ValueError as error:
        raise BenchError(f"edge log {path} is garbled: {error}") from None
    if edges.size < 100:
        raise BenchError(f"edge log {path} holds {edges.size} edges")
    return edges


def ramp_figures(corner, params_path):
    folder = corner.folder / "ramp"
    sources = model_sources(MODEL_SOURCES) + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    simulate(sources + model_sources(["bench/ramp_tb.sv"]), folder, "ramp",
             [f"+params={params_path}", "+edges=edges.csv", "+events=events.csv"])
    edges = read_output_edges(folder / "edges.csv")
    events = read_events(folder / "events.csv")
    for name in ("up_go", "up_done", "down_go", "down_done", "end"):
        if name not in events:
            raise BenchError(f"event {name} missing from the ramp run")

    errors, settling = {}, {}
    for direction, (low, high) in (("up", (RAMP_LOW_N, RAMP_HIGH_N)), ("down", (RAMP_HIGH_N, RAMP_LOW_N))):
        inside = edges[(edges > events[f"{direction}_go"]) & (edges < events[f"{direction}_done"] + 3e-6)]
        line = placed_line(inside, low * FREF, high * FREF, RAMP_SECONDS, events[f"{direction}_go"])
        errors[direction] = ramp_error_pct(inside, line)
        settling[direction] = settle_ppm(inside, line.t_stop, high * FREF)
        print(f"{direction}: line from {line.t_start * 1e6:.3f} us, window error {errors[direction]:.4f} %, "
              f"settling {settling[direction]:+.2f} ppm", file=sys.stderr)
    figure("ramp_error_pct", worst_magnitude(errors)[1])
    figure("min_period_ns", shortest_period(edges) * 1e9)
    figure("settle_ppm", abs(worst_magnitude(settling)[1]))


# GENERATED PARAMETER FILES
def generate(corners, at=()):
    """Run the bench through signoff at each corner, at the settings AT (NAME=VALUE) if any,
    and keep its fit under tests/cases, named after signoff's run folder."""
    for corner in corners:
        command = ["signoff", "sim", "signoff/pll.toml", "model", "--corner", corner]
        for setting in at:
            command += ["--at", setting]
        finished = subprocess.run(command, cwd=ROOT)
        if finished.returncode != 0:
            print(f"{' '.join(command)} exited with {finished.returncode}; its fit is kept if complete",
                  file=sys.stderr)
        folders = [path for path in (ROOT / RUN_FOLDER).glob(f"{corner}*") if (path / PARAMS).is_file()] \
            if at else [ROOT / RUN_FOLDER / corner]
        if len(folders) != 1:
            raise BenchError(f"{len(folders)} run folders hold a fit at {corner}, expected 1")
        values = read_params(folders[0] / PARAMS)
        if values["corner"] != corner:
            raise BenchError(f"the run folder holds the fit of {values['corner']}, not {corner}")
        point = folders[0].name
        invocation = " ".join(["python3 benches/model.py --generate", corner] + [f"--at {a}" for a in at])
        target = ROOT / "tests" / "cases" / f"model_{point}.params"
        where = f"{corner} with {', '.join(at)}" if at else corner
        write_params(target, values, [
            f"generated by {invocation}; do not edit",
            f"block fits of the model bench at {where}, on the extracted vco and the schematics of the other blocks",
        ])
        print(f"wrote {target.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="block fits at the corner, then the closed-loop model")
    parser.add_argument("--generate", nargs="+", metavar="CORNER",
                        help="run the bench through signoff at each corner and write tests/cases/model_CORNER.params")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="with --generate: run at this setting too, as signoff sim --at, and name the file "
                             "after signoff's run folder")
    arguments = parser.parse_args()
    if arguments.at and not arguments.generate:
        parser.error("--at needs --generate")
    if arguments.generate:
        generate(arguments.generate, arguments.at)
        return

    corner = Corner.from_env()
    values, extra = fit(corner)
    write_params(corner.folder / PARAMS, values, [f"model fit at {corner.name}"])
    fit_figures(values, extra)
    values = read_params(corner.folder / PARAMS)
    with ThreadPoolExecutor(max_workers=1) as pool:
        ramps = pool.submit(ramp_figures, corner, corner.folder / PARAMS)
        loop_figures(corner, corner.folder / PARAMS, values)
        ramps.result()
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run_bench(main)
