import re
import resource
import sys
from pathlib import Path

import numpy as np

from pllbench import (BenchError, Corner, average, crossings, figure, read_measures, read_wrdata,
                      run_bench, run_ngspice)
from pllbench.session import Session
from pllbench.spice import drawn_part, vco_bias_wiring
from pump_measure import replica_tail
from osc_figures import (NoFrequency, NotSettled, ShortSwing, band_range, coverage, gain_at,
                         glide_margin, neighbour_overlaps, point_frequency, settle_time,
                         settled_margin, smallest_overlap, startup_failures, step_ratios, value_at, vctrl_at,
                         window_frequency)

BANDS = (0, 1, 2, 3)

# Control points from fast to slow. Taps go through ctrlforce; the two points between taps
# come from a bench divider with about the ladder's source resistance.
POINTS = (
    ("low", dict(force=1, sel1=0, sel0=0)),
    ("lower", dict(force=0, sel1=0, sel0=0, ratio=0.33)),
    ("mid", dict(force=1, sel1=0, sel0=1)),
    ("upper", dict(force=0, sel1=0, sel0=0, ratio=0.46)),
    ("high", dict(force=1, sel1=1, sel0=0)),
)
FIXTURE_OHMS = 50e3
# The sweep deck keeps the fixture and opens it for the taps, because alter cannot remove it.
FIXTURE_OPEN_OHMS = 1e15
# ctrlforce's ladder taps as fractions of vdd, used only as a starting guess for vbp
TAP_GUESS = {(0, 0): 0.26, (0, 1): 0.40, (1, 0): 0.52}
VBN_GUESS = 0.7

GLIDE = (600e6, 800e6)
REFERENCE = 50e6
SETTLED_N = range(8, 17)
TARGET = 800e6
STEPS_PER_CYCLE = 50
SKIP_EDGES = 4
MEASURED_EDGES = 6
FIRST_PERIOD = 1 / 1.8e9          # step fine enough for 2.2 GHz, run long enough for 1.1 GHz
LONGEST_RUN = 600e-9
WAVES = ("clk_div", "clk_out", "vctrl", "ivco", "id2s", "tail")
# d2s and next stages, whose DC state is the same at every band and point
LOAD_NETS = ("clk_div", "clk_out", "divider_out", "gclk", "clk_pad")
LOAD_INSTANCES = ("xd2s.", "xdivider.", "xgate.", "xoutput.")

# COUNT WINDOWS
# Two windows 100 ns apart after a fixed settle, at STEPS_PER_CYCLE of the mid-tap frequency.
# The loop bench's forced count now runs its own 25 ps step and 40 to 200 ns window.
SETTLE = 20e-9
WINDOW = 40e-9
DRIFT_GAP = 100e-9
# band 3 closes every band switch, so it leaves no plate to drift
DRIFT_BANDS = (0, 1, 2)
# The mid point of a drift band is read from the start of its drift run, whose step comes
# from the mid frequency expected from the band's other points. An estimate further off than
# this runs it again.
DRIFT_STEP_TOLERANCE = 0.02
DRIFT_ORDER = ("low", "lower", "upper", "high", "mid")
LADDER_UNITS = {"low": 13, "mid": 20, "high": 26}     # tap positions on the 50-unit ladder

# BIAS START-UP
STARTUP_RUN = 40e-6
STARTUP_STEP = 50e-9
STARTUP_AVERAGE = 0.5e-6
STARTUP_TOLERANCE = 0.03
STARTUP_TAIL = "@m.xbias.xm9.msky130_fd_pr__nfet_01v8[id]"
BIAS_PORTS = ("vctrl", "vbp", "vbn", "vdd", "vss")
STARTUP_TAPS = {"low": (0, 0), "mid": (0, 1), "high": (1, 0)}
# bias and preset steps of the sequencer, 160 reference cycles at 50 MHz
PRESET_TIME = 3.2e-6
FORCE_TOLERANCE = 1e-3


def ring_vectors(corner, clock="clk_out"):
    """Vectors to save and to write for a ring run, in the order of WAVES. The replica tail is a
    sum over its fingers once the vco is drawn."""
    tail = replica_tail(corner.netlist.read_text(), "xbias", "xvco")
    base = f"v(clk_div) v({clock}) v(vctrl) i(vvco) i(vd2s)"
    return f"{base} {' '.join(term for term in re.split(r'[-+]', tail) if term.startswith('@'))}", f"{base} {tail}"


def next_stages():
    """The ring's real loads: the divider at N = 16 on clk_div, and the enabled output gate on
    clk_out driving the kit output buffer."""
    return "\n".join([
        "xdivider clk_div vdd vss vss vss vss divider_out vdd vss mmd",
        "xgate clk_out vdd vdd divider_out gclk vdd vss outgate",
        "xoutput gclk vss vss vdd vdd clk_pad sky130_fd_sc_hd__clkbuf_16",
        "* estimated wire to the output buffer",
        "cwiregclk gclk vss 50f",
    ]) + "\n"


def circuit(corner, band, setting, load):
    vdd = corner.vdd
    guess = setting["ratio"] if "ratio" in setting else TAP_GUESS[setting["sel1"], setting["sel0"]]
    lines = [
        "* SUPPLIES",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vvco vdd_vco 0 {vdd}",
        f"vd2s vdd_d2s 0 {vdd}",
        "",
        "* CONTROL",
        f"vforce force 0 {setting['force'] * vdd}",
        f"vsel1 sel1 0 {setting['sel1'] * vdd}",
        f"vsel0 sel0 0 {setting['sel0'] * vdd}",
        f"vb1 b1 0 {(band >> 1 & 1) * vdd}",
        f"vb0 b0 0 {(band & 1) * vdd}",
        "xforce force sel1 sel0 vctrl vdd vss ctrlforce",
    ]
    if "ratio" in setting:
        top, bottom = fixture_ohms(setting)
        lines += [
            "* bench fixture: divider between the ladder taps",
            f"rfixtop vdd vctrl {top:.6g}",
            f"rfixbottom vctrl vss {bottom:.6g}",
        ]
    lines += [
        "",
        "* OSCILLATOR AND BUFFER",
        "xvco vctrl vbp vbn b1 b0 outp outn vdd_vco vss vco",
        "xd2s outp outn clk_div clk_out vdd_d2s vss d2s",
        "",
        "* LOADS",
        load.rstrip(),
        "* estimated wire to the divider",
        "cwirediv clk_div vss 10f",
        "* estimated wire to the output gate",
        "cwireout clk_out vss 20f",
        "",
        "* A guess for the bias nodes. Without it the operating point at ff_cold in band 1 at",
        "* the high tap failed gmin and source stepping and hung in ngspice's transient op.",
        f".nodeset v(vbn)={VBN_GUESS} v(vbp)={guess * vdd:.4g}",
        f".ic v(outp)={vdd} v(outn)={0.6 * vdd:.4g}",
    ]
    return "\n".join(lines) + "\n"


def fixture_ohms(setting):
    if "ratio" not in setting:
        return FIXTURE_OPEN_OHMS, FIXTURE_OPEN_OHMS
    return FIXTURE_OHMS / setting["ratio"], FIXTURE_OHMS / (1 - setting["ratio"])


def transient(corner, band, name, setting, load, tmax, tstop):
    stem = f"osc_band{band}_{name}"
    data = corner.folder / f"{stem}.dat"
    if data.exists():
        data.unlink()
    deck = corner.preamble(f"* oscillator band {band} at {name}", levels=("vco", "mmd"))
    deck += circuit(corner, band, setting, load)
    saved, written = ring_vectors(corner)
    deck += "\n".join([
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}",
        f"wrdata {data.name} {written}",
        ".endc",
        ".end",
    ]) + "\n"
    run_ngspice(deck, corner.folder, stem)
    return read_wrdata(data, WAVES)


# HELD LOADS
def first_point(path):
    """Node voltages at the first point of an ASCII raw file, by name (v(...) vectors only)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[names_at + index].split()[1] for index in range(count)]
        values = [float(lines[values_at].split()[1])]
        values += [float(lines[values_at + index].strip()) for index in range(1, count)]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"garbled raw file {path}") from None
    return {name: value for name, value in zip(names, values) if name.startswith("v(")}


def held_load_lines(voltages):
    """.ic lines that hold the ring's loads at their DC state. Device-internal nodes (with #)
    cannot take an initial condition and are left out."""
    held = [(name, value) for name, value in voltages.items()
            if "#" not in name and (name[2:-1] in LOAD_NETS or name[2:-1].startswith(LOAD_INSTANCES))]
    if not held:
        raise BenchError("no load node to hold")
    words = [f"{name}={value:.9g}" for name, value in sorted(held)]
    return "\n".join(("" if index else ".ic ") + ("+ " if index else "") + " ".join(words[index:index + 6])
                      for index in range(0, len(words), 6)) + "\n"


def held_loads(corner, load):
    """DC state of the d2s and its loads with the ring's outputs held as circuit() holds them.
    It depends on neither band nor control point, so it is solved once here."""
    deck = corner.preamble("* oscillator loads at DC", levels=("vco", "mmd"))
    deck += circuit(corner, 0, dict(POINTS)["mid"], load)
    deck += "\n".join([
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "tran 1e-12 1e-12 0 1e-12",
        "write osc_loads.raw",
        ".endc",
        ".end",
    ]) + "\n"
    path = corner.folder / "osc_loads.raw"
    if path.exists():
        path.unlink()
    run_ngspice(deck, corner.folder, "osc_loads")
    return held_load_lines(first_point(path))


# SWEEP SESSION
class Sweep:
    """The oscillator with its loads in one session; band, control point and fixture are
    set by alter before each run."""

    def __init__(self, corner, load, held):
        self.corner = corner
        deck = corner.preamble("* oscillator sweep", levels=("vco", "mmd"))
        setting = dict(POINTS)["mid"] | dict(ratio=TAP_GUESS[0, 1])
        deck += circuit(corner, 0, setting, load)
        # The loads are held at their own DC state, so each run's operating point solves only
        # the ring and its bias. With the divider and gate latches free it took five times the
        # Newton iterations, most of them in gmin stepping.
        deck += held
        deck += "\n".join([".control", "set num_threads=1", ".endc", ".end"]) + "\n"
        self.session = Session(deck, corner.folder, "osc_sweep")
        # KLU factors this matrix faster than the default solver and gives the same waveforms.
        # It must not be used for .noise, which it breaks.
        saved, self.written = ring_vectors(corner)
        self.session.command("option klu", f"save {saved}")

    def run(self, band, name, setting, tmax, tstop):
        vdd = self.corner.vdd
        top, bottom = fixture_ohms(setting)
        stem = f"osc_band{band}_{name}"
        data = self.corner.folder / f"{stem}.dat"
        if data.exists():
            data.unlink()
        self.session.command(
            f"alter vb1 dc={(band >> 1 & 1) * vdd}",
            f"alter vb0 dc={(band & 1) * vdd}",
            f"alter vforce dc={setting['force'] * vdd}",
            f"alter vsel1 dc={setting['sel1'] * vdd}",
            f"alter vsel0 dc={setting['sel0'] * vdd}",
            f"alter rfixtop {top:.6g}",
            f"alter rfixbottom {bottom:.6g}",
            f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}",
            f"wrdata {data.name} {self.written}",
            "destroy all",
        )
        return read_wrdata(data, WAVES)

    def close(self):
        self.session.close()


# POINTS
def point_figures(corner, band, name, waves, hertz, start, end):
    """Figures of one settled point, or None where clk_out gives no clock."""
    time = waves["time"]

    # The output driver must give the same clock at CMOS levels.
    try:
        output, _, _ = point_frequency(time, waves["clk_out"], corner.vdd, SKIP_EDGES, MEASURED_EDGES)
    except NoFrequency as reason:
        print(f"band {band} at {name}: no frequency on clk_out ({reason})", file=sys.stderr)
        return dict(f=None, vctrl=average(time, waves["vctrl"], start, end),
                    vco_mw=None, d2s_mw=None, tail_ua=None)
    if abs(output - hertz) > 0.01 * hertz:
        raise BenchError(f"band {band} at {name}: clk_out runs at {output / 1e6:.1f} MHz, "
                         f"clk_div at {hertz / 1e6:.1f} MHz")

    mean = lambda key: average(time, waves[key], start, end)
    return dict(f=hertz, vctrl=mean("vctrl"),
                vco_mw=-1e3 * corner.vdd * mean("ivco"),
                d2s_mw=-1e3 * corner.vdd * mean("id2s"),
                tail_ua=1e6 * mean("tail"))


def settle_point(corner, band, name, run, period, margin):
    """Run one point through RUN(tmax, tstop), lengthening the run or shortening the step
    until the clock is settled and sampled at STEPS_PER_CYCLE, and return its figures
    (frequency None if no clock)."""
    edges = SKIP_EDGES + MEASURED_EDGES + 2
    tmax, tstop = period / STEPS_PER_CYCLE, margin * edges * period
    for _ in range(8):
        tstop = min(tstop, LONGEST_RUN)
        waves = run(tmax, tstop)
        time = waves["time"]
        try:
            hertz, start, end = point_frequency(time, waves["clk_div"], corner.vdd,
                                                SKIP_EDGES, MEASURED_EDGES)
        except NotSettled:
            tstop *= 2
            continue
        except NoFrequency as reason:
            seen = crossings(time, waves["clk_div"], 0.5 * corner.vdd, "rise")
            if isinstance(reason, ShortSwing) or tstop >= LONGEST_RUN:
                print(f"band {band} at {name}: no frequency ({reason})", file=sys.stderr)
                return dict(f=None, vctrl=average(time, waves["vctrl"], 0.5 * tstop, tstop),
                            vco_mw=None, d2s_mw=None, tail_ua=None)
            if seen.size >= 3:
                estimate = float(np.mean(np.diff(seen[seen.size // 2:])))
                tstop = 1.3 * edges * estimate
                tmax = min(tmax, estimate / STEPS_PER_CYCLE)
            else:
                tstop *= 3
            continue
        if tmax > 1.25 / (STEPS_PER_CYCLE * hertz):
            tmax = 1 / (STEPS_PER_CYCLE * hertz)
            continue
        return point_figures(corner, band, name, waves, hertz, start, end)
    raise BenchError(f"band {band} at {name}: run did not settle in eight attempts")


def measure_point(corner, band, name, setting, load, period, margin):
    """One point in its own deck, for benches that need a single point."""
    run = lambda tmax, tstop: transient(corner, band, name, setting, load, tmax, tstop)
    return settle_point(corner, band, name, run, period, margin)


def expected_mid(results, band):
    """Mid frequency of a band from its other points, by a polynomial through them at the mid
    tap's level, which lies between the low and high taps as its place on the ladder does."""
    low, high = results[band, "low"]["vctrl"], results[band, "high"]["vctrl"]
    share = (LADDER_UNITS["mid"] - LADDER_UNITS["low"]) / (LADDER_UNITS["high"] - LADDER_UNITS["low"])
    level = low + share * (high - low)
    known = [(results[band, name]["vctrl"], results[band, name]["f"])
             for name in ("low", "lower", "upper", "high") if results[band, name]["f"] is not None]
    if len(known) < 2:
        raise BenchError(f"band {band} has {len(known)} measured points to place its mid point by")
    volts, hertz = zip(*known)
    return float(np.polyval(np.polyfit(volts, hertz, min(3, len(known) - 1)), level))


def drift_point(corner, sweep, band, hertz):
    """The mid point and both count windows from one run of SETTLE + DRIFT_GAP + WINDOW at
    the step of STEPS_PER_CYCLE cycles of the mid frequency. The point is read from the first
    edges only, as a point run of its own would be."""
    setting = dict(POINTS)["mid"]
    tstop = SETTLE + DRIFT_GAP + WINDOW
    for _ in range(3):
        tmax = 1 / (STEPS_PER_CYCLE * hertz)
        waves = sweep.run(band, "mid", setting, tmax, tstop)
        time, clock = waves["time"], waves["clk_div"]
        edges = crossings(time, clock, 0.5 * corner.vdd, "rise")
        last = SKIP_EDGES + MEASURED_EDGES + 2
        if edges.size <= last + 1:
            raise BenchError(f"band {band} at mid: {edges.size} rising edges in the drift run")
        cut = 0.5 * (edges[last] + edges[last + 1])
        early = {key: wave[time <= cut] for key, wave in waves.items()}
        measured, start, end = point_frequency(early["time"], early["clk_div"], corner.vdd,
                                               SKIP_EDGES, MEASURED_EDGES)
        if abs(measured / hertz - 1) <= DRIFT_STEP_TOLERANCE:
            point = point_figures(corner, band, "mid", early, measured, start, end)
            first = window_frequency(time, clock, corner.vdd, SETTLE, WINDOW)
            second = window_frequency(time, clock, corner.vdd, SETTLE + DRIFT_GAP, WINDOW)
            return point, first, second
        hertz = measured
    raise BenchError(f"band {band} at mid: the drift run's step did not meet the mid frequency")


def predicted_period(periods, band, index):
    """Expected period at a point, with a margin on the run length, from the points already
    measured. A band tracks the shape of the band before it, so its guesses are close."""
    below = [j for j in range(index) if (band, j) in periods]
    above = [j for j in range(index + 1, len(POINTS)) if (band, j) in periods]
    if below and above:
        j, k = below[-1], above[0]
        share = (index - j) / (k - j)
        return periods[band, j] ** (1 - share) * periods[band, k] ** share, 1.1
    previous = periods.get((band, below[-1])) if below else None
    steps = index - below[-1] if below else 1
    before = periods.get((band - 1, index))
    before_previous = periods.get((band - 1, index - steps))
    if previous and before and before_previous:
        return previous * before / before_previous, 1.15
    if previous:
        return previous * 1.3 ** steps, 1.25
    if before and periods.get((band - 2, index)):
        # The ratio from one band to the next varies (0.67 to 0.76 at tt), so the last one
        # is capped to keep the first step fine enough.
        slower = min(max(before / periods[band - 2, index], 1.0), 1.25)
        return before * slower, 1.3
    if before:
        return before * 1.5, 1.3
    return FIRST_PERIOD, 1.6


# BIAS START-UP AND OUTPUT RESISTANCE
def startup_bias(netlist):
    """The bias generator for the start-up deck, as (subcircuit text, its cell, its replica
    tail current): the drawn one taken out of an extracted vco, else the schematic cell."""
    drawn = drawn_part(netlist, "vco", "bias", "xbias_", BIAS_PORTS)
    if drawn is None:
        return "", "bias", STARTUP_TAIL
    tail = replica_tail(netlist, "xbias", "xvco").replace("@m.xvco.", "@m.xbias.")
    return drawn, "bias_drawn", tail


def startup_deck(corner):
    """Bias generator and the four held stages behind C1, forced through ctrlforce from
    vctrl and vbp at vdd and vbn at 0, one run a tap. The stages are held still by their
    inputs and load vbp and vbn as the running ring does. A drawn bias generator is run as
    extracted, so that it starts as the one in the running ring."""
    vdd = corner.vdd
    deck = corner.preamble("* bias start-up through ctrlforce", levels=())
    drawn, bias_cell, tail = startup_bias(corner.netlist.read_text())
    deck += drawn

    # Output resistance at vbp comes from the same deck at the mid tap. The held stages draw
    # no DC current from vbp, so they leave it as the bias generator alone gives it.
    runs = []
    for name, (sel1, sel0) in STARTUP_TAPS.items():
        runs += [
            f"alter vsel1 dc={sel1 * vdd}",
            f"alter vsel0 dc={sel0 * vdd}",
            "op",
            f"let tap_{name} = v(vctrl)",
            f"print tap_{name}",
            f"tran {STARTUP_STEP:.4g} {STARTUP_RUN:.4g} 0 {STARTUP_STEP:.4g}",
            f"wrdata osc_startup_{name}.dat v(vctrl) v(vbn) {tail}",
            "destroy all",
        ]
    deck += "\n".join([
        "* SUPPLIES",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* CONTROL",
        f"vforce force 0 {vdd}",
        "vsel1 sel1 0 0",
        "vsel0 sel0 0 0",
        "xforce force sel1 sel0 vctrl vdd vss ctrlforce",
        "xfilter vctrl vbp vdd loopcap",
        "",
        "* BIAS AND STAGES",
        f"xbias vctrl vbp vbn vdd vss {bias_cell}",
    ] + [f"xstage{index} vdd vss stage{index}p stage{index}n vbp vbn vdd vss delay_cell"
         for index in (1, 2, 3, 4)] + [
        vco_bias_wiring(corner.netlist.read_text()),
        "* drawn out of vbp for the bias generator's output resistance",
        "iprobe vss vbp dc 0",
        f".ic v(vctrl)={vdd} v(vbp)={vdd} v(vbn)=0",
        ".control",
        "set num_threads=1",
    ] + runs + [
        "alter vsel1 dc=0",
        f"alter vsel0 dc={vdd}",
        "dc iprobe 0 10e-6 10e-6",
        "let rout_ohm = (v(vbp)[1] - v(vbp)[0]) / 10e-6",
        "print rout_ohm",
        ".endc",
        ".end",
    ]) + "\n"
    return deck


def startup_figures(corner, log):
    """Per tap: replica tail current at the end of the run, the tap's level and the time at
    which vctrl comes within FORCE_TOLERANCE of it (None if it never does)."""
    results = {}
    levels = read_measures(log, [f"tap_{name}" for name in STARTUP_TAPS] + ["rout_ohm"])
    for name in STARTUP_TAPS:
        waves = read_wrdata(corner.folder / f"osc_startup_{name}.dat", ("vctrl", "vbn", "tail"))
        end = waves["time"][-1]
        if end < 0.999 * STARTUP_RUN:
            raise BenchError(f"start-up run at {name} ended at {end:g} s")
        tail = average(waves["time"], waves["tail"], end - STARTUP_AVERAGE, end)
        tap = levels[f"tap_{name}"]
        reached = settle_time(waves["time"], waves["vctrl"], tap, FORCE_TOLERANCE)
        results[name] = dict(tail=tail, tap=tap, reached=reached)
    return results, levels["rout_ohm"]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = Corner.from_env()
    load = next_stages()

    # BAND SWEEP
    # Drift bands run their mid point last, so that its step comes from both neighbours.
    results, periods, windows = {}, {}, {}
    drift_cpu = 0.0
    index_of = {name: index for index, (name, _) in enumerate(POINTS)}
    held = held_loads(corner, load)
    held_cpu = child_cpu()
    sweep = Sweep(corner, load, held)
    try:
        for band in BANDS:
            order = DRIFT_ORDER if band in DRIFT_BANDS else [name for name, _ in POINTS]
            for name in order:
                index, setting = index_of[name], dict(POINTS)[name]
                period, margin = predicted_period(periods, band, index)
                if band in DRIFT_BANDS and name == "mid":
                    before = sweep.session.cpu_seconds()
                    point, first, second = drift_point(corner, sweep, band, expected_mid(results, band))
                    windows[band] = (first, second)
                    drift_cpu += sweep.session.cpu_seconds() - before
                else:
                    run = lambda tmax, tstop: sweep.run(band, name, setting, tmax, tstop)
                    point = settle_point(corner, band, name, run, period, margin)
                results[band, name] = point
                if point["f"] is not None:
                    periods[band, index] = 1 / point["f"]
        sweep_cpu = sweep.session.cpu_seconds()
    finally:
        sweep.close()

    # PER-POINT FIGURES
    missing = 0
    for band in BANDS:
        for name, _ in POINTS:
            point = results[band, name]
            if point["f"] is None:
                missing += 1
                print(f"band{band}_{name}_mhz: no frequency", file=sys.stderr)
            else:
                figure(f"band{band}_{name}_mhz", point["f"] / 1e6)
    figure("missing_points", missing)
    for name, _ in POINTS:
        figure(f"vctrl_{name}_v", results[0, name]["vctrl"])

    # BAND FIGURES
    curves = {band: [(results[band, name]["vctrl"], results[band, name]["f"]) for name, _ in POINTS]
              for band in BANDS}
    ranges = {band: band_range(curves[band]) for band in BANDS}
    low, high = coverage(ranges)
    figure("cover_low_mhz", low / 1e6)
    figure("cover_high_mhz", high / 1e6)
    _, overlap = smallest_overlap(ranges)
    figure("overlap_mhz", overlap / 1e6)
    ratios = step_ratios(ranges)
    for (slower, faster), hertz in neighbour_overlaps(ranges).items():
        figure(f"overlap_{faster}{slower}_mhz", hertz / 1e6)
        figure(f"ratio_{faster}{slower}", ratios[slower, faster])
    glide, margin = glide_margin(ranges, *GLIDE)
    figure("glide_margin_mhz", margin / 1e6)
    figure("glide_band", glide)
    n, band, margin = settled_margin(ranges, SETTLED_N, REFERENCE)
    figure("settle_margin_mhz", margin / 1e6)
    figure("settle_margin_n", n)
    figure("settle_margin_band", band)

    # GAIN AND OPERATING POINT
    # These figures inform the loop design and gate nothing, so a point the ring cannot
    # reach is reported and skipped rather than failing the bench.
    def informative(name, compute):
        try:
            figure(name, compute())
        except BenchError as reason:
            print(f"{name}: not measured ({reason})", file=sys.stderr)

    def mid(band):
        point = results[band, "mid"]
        return point["vctrl"] if point["f"] is not None else results[0, "mid"]["vctrl"]

    for band in BANDS:
        informative(f"band{band}_kvco_mhz_per_v", lambda: gain_at(curves[band], mid(band)) / 1e6)
    informative("kvco_mhz_per_v", lambda: gain_at(curves[glide], mid(glide)) / 1e6)
    informative("vctrl_800_v", lambda: vctrl_at(curves[glide], TARGET))
    informative("kvco_800_mhz_per_v", lambda: gain_at(curves[glide], vctrl_at(curves[glide], TARGET)) / 1e6)
    glide_points = [results[glide, name] for name, _ in POINTS]
    for name, key in (("power_mw", "vco_mw"), ("d2s_power_mw", "d2s_mw"), ("tail_800_ua", "tail_ua")):
        informative(name, lambda: value_at(curves[glide], [p[key] for p in glide_points], TARGET))
    for end in ("low", "high"):
        tails = [results[band, end]["tail_ua"] for band in BANDS if results[band, end]["tail_ua"]]
        informative(f"tail_{end}_ua", lambda: float(np.mean(tails)) if tails else None)
    figure("max_mhz", max(p["f"] for p in results.values() if p["f"]) / 1e6)

    # BIAS START-UP
    log = run_ngspice(startup_deck(corner), corner.folder, "osc_startup")
    started, rout = startup_figures(corner, log)
    figure("bias_rout_ohm", rout)

    # PLATE DRIFT
    drifts = {}
    for band in DRIFT_BANDS:
        first, second = windows[band]
        figure(f"band{band}_window_mhz", first / 1e6)
        drifts[band] = abs(second - first)
        figure(f"band{band}_drift_mhz", drifts[band] / 1e6)
    figure("drift_mhz", max(drifts.values()) / 1e6)

    # BIAS START-UP FIGURES
    taps = tuple(STARTUP_TAPS)
    running = {name: results[0, name]["tail_ua"] and 1e-6 * results[0, name]["tail_ua"] for name in taps}
    for name in taps:
        figure(f"startup_{name}_ua", 1e6 * started[name]["tail"])
    figure("startup_tail_ua", 1e6 * started["mid"]["tail"])
    figure("startup_failures", len(startup_failures({name: started[name]["tail"] for name in taps},
                                                    running, STARTUP_TOLERANCE)))

    # FORCE TO THE TAPS
    late = 0
    for name in taps:
        reached = started[name]["reached"]
        if reached is None:
            print(f"force_{name}_us: vctrl never came within {FORCE_TOLERANCE * 1e3:g} mV of "
                  f"its tap", file=sys.stderr)
            late += 1
            continue
        figure(f"force_{name}_us", reached * 1e6)
        late += reached > PRESET_TIME
    figure("force_late", late)
    total = child_cpu()
    print(f"cpu by stage: held loads {held_cpu:.0f} s, band points {sweep_cpu - drift_cpu:.0f} s, "
          f"drift runs {drift_cpu:.0f} s, bias start-up {total - sweep_cpu - held_cpu:.0f} s",
          file=sys.stderr)
    figure("cpu_s", total)


if __name__ == "__main__":
    run_bench(main)
