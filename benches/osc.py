import sys

import numpy as np

from pllbench import (BenchError, Corner, average, crossings, figure, read_measures, read_wrdata,
                      run_bench, run_ngspice)
from osc_figures import (NoFrequency, NotSettled, ShortSwing, band_range, coverage, gain_at,
                         glide_margin, point_frequency, smallest_overlap, startup_failures, value_at,
                         vctrl_at, window_frequency)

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
# ctrlforce's ladder taps as fractions of vdd, used only as a starting guess for vbp
TAP_GUESS = {(0, 0): 0.26, (0, 1): 0.40, (1, 0): 0.52}
VBN_GUESS = 0.7

GLIDE = (600e6, 800e6)
TARGET = 800e6
STEPS_PER_CYCLE = 50
SKIP_EDGES = 4
MEASURED_EDGES = 6
FIRST_PERIOD = 1 / 1.5e9
LONGEST_RUN = 600e-9
TAIL = "@m.xvco.xbias.xm9.msky130_fd_pr__nfet_01v8[id]"
WAVES = ("clk_div", "clk_out", "vctrl", "ivco", "id2s", "tail")

# COUNT WINDOWS
# The loop bench's forced count takes the same settle, window and step (STEPS_PER_CYCLE of
# the mid-tap frequency), so the two counts differ only by what the circuits do.
SETTLE = 20e-9
WINDOW = 40e-9
DRIFT_GAP = 100e-9
# band 3 closes every band switch, so it leaves no plate to drift
DRIFT_BANDS = (0, 1, 2)

# BIAS START-UP
STARTUP_RUN = 40e-6
STARTUP_STEP = 50e-9
STARTUP_AVERAGE = 0.5e-6
STARTUP_TOLERANCE = 0.03
STARTUP_TAIL = "@m.xbias.xm9.msky130_fd_pr__nfet_01v8[id]"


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
        ratio = setting["ratio"]
        lines += [
            "* bench fixture: divider between the ladder taps",
            f"rfixtop vdd vctrl {FIXTURE_OHMS / ratio:.6g}",
            f"rfixbottom vctrl vss {FIXTURE_OHMS / (1 - ratio):.6g}",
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


def transient(corner, band, name, setting, load, tmax, tstop):
    stem = f"osc_band{band}_{name}"
    data = corner.folder / f"{stem}.dat"
    if data.exists():
        data.unlink()
    deck = corner.preamble(f"* oscillator band {band} at {name}", levels=("vco", "mmd"))
    deck += circuit(corner, band, setting, load)
    deck += "\n".join([
        ".control",
        "set num_threads=1",
        f"save v(clk_div) v(clk_out) v(vctrl) i(vvco) i(vd2s) {TAIL}",
        f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}",
        f"wrdata {data.name} v(clk_div) v(clk_out) v(vctrl) i(vvco) i(vd2s) {TAIL}",
        ".endc",
        ".end",
    ]) + "\n"
    run_ngspice(deck, corner.folder, stem)
    return read_wrdata(data, WAVES)


def measure_point(corner, band, name, setting, load, period, margin):
    """Run one point, lengthening the run or shortening the step until the clock is settled
    and sampled at STEPS_PER_CYCLE, and return its figures (frequency None if no clock)."""
    edges = SKIP_EDGES + MEASURED_EDGES + 2
    tmax, tstop = period / STEPS_PER_CYCLE, margin * edges * period
    for _ in range(8):
        tstop = min(tstop, LONGEST_RUN)
        waves = transient(corner, band, name, setting, load, tmax, tstop)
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

        # The output driver must give the same clock at CMOS levels.
        try:
            output, _, _ = point_frequency(time, waves["clk_out"], corner.vdd,
                                           SKIP_EDGES, MEASURED_EDGES)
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
    raise BenchError(f"band {band} at {name}: run did not settle in eight attempts")


def count_windows(corner, band, setting, load, hertz):
    """Frequencies in the two count windows DRIFT_GAP apart, after SETTLE, at the step of
    STEPS_PER_CYCLE cycles of HERTZ."""
    tstop = SETTLE + DRIFT_GAP + WINDOW
    waves = transient(corner, band, "drift", setting, load, 1 / (STEPS_PER_CYCLE * hertz), tstop)
    first = window_frequency(waves["time"], waves["clk_div"], corner.vdd, SETTLE, WINDOW)
    second = window_frequency(waves["time"], waves["clk_div"], corner.vdd, SETTLE + DRIFT_GAP, WINDOW)
    return first, second


def startup_tail(corner, name, vctrl):
    """Replica tail current STARTUP_RUN after a start from vctrl and vbp at vdd and vbn at 0,
    with a bench divider of the ladder's source resistance pulling vctrl to VCTRL through C1.
    The four stages are held still by their inputs and load vbp and vbn as the running ring
    does."""
    vdd = corner.vdd
    ratio = vctrl / vdd
    if not 0 < ratio < 1:
        raise BenchError(f"start-up target {vctrl:.3f} V lies outside the supply")
    stem = f"osc_startup_{name}"
    data = corner.folder / f"{stem}.dat"
    if data.exists():
        data.unlink()
    deck = corner.preamble(f"* bias start-up at {name}", levels=())
    deck += "\n".join([
        "* SUPPLIES",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* CONTROL",
        "* ctrlforce's switch is too weak at ss, -40 C to charge C1 from vdd within the run, so a",
        "* bench divider with the ladder's source resistance takes its place",
        f"rfixtop vdd vctrl {FIXTURE_OHMS / ratio:.6g}",
        f"rfixbottom vctrl vss {FIXTURE_OHMS / (1 - ratio):.6g}",
        "xfilter vctrl vbp vdd loopcap",
        "",
        "* BIAS AND STAGES",
        "xbias vctrl vbp vbn vdd vss bias",
    ] + [f"xstage{index} vdd vss stage{index}p stage{index}n vbp vbn vdd vss delay_cell"
         for index in (1, 2, 3, 4)] + [
        "* estimated wires of vbp and vbn, as in vco",
        "cwirebp vbp vss 10f",
        "cwirebn vbn vss 10f",
        f".ic v(vctrl)={vdd} v(vbp)={vdd} v(vbn)=0",
        ".control",
        "set num_threads=1",
        f"save v(vctrl) v(vbn) {STARTUP_TAIL}",
        f"tran {STARTUP_STEP:.4g} {STARTUP_RUN:.4g} 0 {STARTUP_STEP:.4g}",
        f"wrdata {data.name} v(vctrl) v(vbn) {STARTUP_TAIL}",
        ".endc",
        ".end",
    ]) + "\n"
    run_ngspice(deck, corner.folder, stem)
    waves = read_wrdata(data, ("vctrl", "vbn", "tail"))
    end = waves["time"][-1]
    if end < 0.999 * STARTUP_RUN:
        raise BenchError(f"start-up run at {name} ended at {end:g} s")
    return average(waves["time"], waves["tail"], end - STARTUP_AVERAGE, end)


def bias_resistance(corner):
    """Output resistance of the bias generator at vbp, mid window, from a 10 uA step."""
    deck = corner.preamble("* bias output resistance", levels=())
    deck += "\n".join([
        f"vsupply vdd 0 {corner.vdd}",
        "vground vss 0 0",
        f"vforce force 0 {corner.vdd}",
        "vsel1 sel1 0 0",
        f"vsel0 sel0 0 {corner.vdd}",
        "xforce force sel1 sel0 vctrl vdd vss ctrlforce",
        "xbias vctrl vbp vbn vdd vss bias",
        "iprobe vss vbp dc 0",
        ".control",
        "set num_threads=1",
        "dc iprobe 0 10e-6 10e-6",
        "let rout_ohm = (v(vbp)[1] - v(vbp)[0]) / 10e-6",
        "print rout_ohm",
        ".endc",
        ".end",
    ]) + "\n"
    log = run_ngspice(deck, corner.folder, "osc_bias_rout")
    return read_measures(log, ["rout_ohm"])["rout_ohm"]


def predicted_period(periods, band, index):
    """Expected period at a point, with a margin on the run length, from the points already
    measured. A band tracks the shape of the band before it, so its guesses are close."""
    previous = periods.get((band, index - 1))
    before = periods.get((band - 1, index))
    before_previous = periods.get((band - 1, index - 1))
    if previous and before and before_previous:
        return previous * before / before_previous, 1.15
    if previous:
        return previous * 1.3, 1.25
    if before and periods.get((band - 2, index)):
        return before * before / periods[band - 2, index], 1.2
    if before:
        return before * 1.5, 1.3
    return FIRST_PERIOD, 1.0


def main():
    corner = Corner.from_env()
    load = next_stages()

    # BAND SWEEP
    results, periods = {}, {}
    for band in BANDS:
        for index, (name, setting) in enumerate(POINTS):
            period, margin = predicted_period(periods, band, index)
            point = measure_point(corner, band, name, setting, load, period, margin)
            results[band, name] = point
            if point["f"] is not None:
                periods[band, index] = 1 / point["f"]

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
    glide, margin = glide_margin(ranges, *GLIDE)
    figure("glide_margin_mhz", margin / 1e6)
    figure("glide_band", glide)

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
    figure("bias_rout_ohm", bias_resistance(corner))

    # PLATE DRIFT
    drifts = {}
    for band in DRIFT_BANDS:
        point = results[band, "mid"]
        if point["f"] is None:
            raise BenchError(f"band {band} has no mid-tap frequency to count at")
        first, second = count_windows(corner, band, dict(POINTS)["mid"], load, point["f"])
        figure(f"band{band}_window_mhz", first / 1e6)
        drifts[band] = abs(second - first)
        figure(f"band{band}_drift_mhz", drifts[band] / 1e6)
    figure("drift_mhz", max(drifts.values()) / 1e6)

    # BIAS START-UP
    taps = ("low", "mid", "high")
    started = {name: startup_tail(corner, name, results[0, name]["vctrl"]) for name in taps}
    running = {name: results[0, name]["tail_ua"] and 1e-6 * results[0, name]["tail_ua"] for name in taps}
    for name in taps:
        figure(f"startup_{name}_ua", 1e6 * started[name])
    figure("startup_tail_ua", 1e6 * started["mid"])
    figure("startup_failures", len(startup_failures(started, running, STARTUP_TOLERANCE)))


if __name__ == "__main__":
    run_bench(main)
