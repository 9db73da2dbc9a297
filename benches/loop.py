import os
import resource
import sys
from contextlib import contextmanager
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model
import osc

from pllbench import (BenchError, Corner, average, crossings, figure, frequency, frequency_error_ppm,
                      lock_error, mean_power_mw, mosfet_count, phase_errors, read_wrdata,
                      run_bench, run_ngspice)
from pllbench.loop_agreement import agreement_pct, antisymmetric
from pllbench.spice import vco_bias_wiring
from pllbench.loop_check import count_errors, means_before, sign_errors
from pllbench.loop_fit import divider_delay, held_point, secant_root, swap_blocks
from pllbench.loop_forms import (TWO_RUN_ITERATIONS, check_ratio, form_for, override_for,
                                 projected_iterations, ratio_for, run_counts)
from loop_numbers import ring_at, write_params  # on the path that model put it

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "model" / "spice"

FREF = 50e6
RATIO = 16                       # the closed run's ratio unless LOOP_RATIO names another
OPEN_RATIO = 16                  # the divider that osc.next_stages hangs on the open ring
MID_TAP = dict(force=1, sel1=0, sel0=1)
SECANT_POINTS = 3
SECANT_TOLERANCE = 0.01          # of the target frequency
PHASE_STEP = 2e-9                # reference leads the divider by this much
RUN = 2.5e-6
SETTLED_CYCLES = 20
# 31 steps a VCO cycle at 800 MHz: the loop, not the integrator, sets the closed-loop frequency,
# and the open-loop points that do measure frequency run at 50 steps a cycle.
STEP = 40e-12
START_RUN = 45e-9
# The detector is held from the start and released this long before the first reference edge,
# because the operating point can leave its flip-flops in any state.
HOLD_LEAD = 2e-9
CORE_WAVES = ["refb", "div", "clk_out", "icore", "vctrl", "clk_div", "vbp", "vbn"]

# HELD POINTS
# The open ring and the forced count share step, settle and window, because the switched
# band capacitors can leave the ring drifting for hundreds of nanoseconds after the start.
# The count error moves by 0.02 MHz at most between the windows 40 to 120 ns and 40 to 200 ns
# (tt and ff_cold, CI run).
# Keep the step at 25 ps. At 32 ps the two decks' integration errors part, and the count
# error at ff_cold rose from 0.017 to 0.127 MHz.
HOLD_STEP = 25e-12
HOLD_SETTLE = 40e-9
HOLD_RUN = 120e-9
OPEN_WAVES = ["clk_div", "divider_out", "vctrl", "vbp", "vbn"]

# START POINTS
# The ring and d2s with the divider and the output gate as their estimated input capacitance,
# as the model bench runs them, at a fraction of the full deck's cost a step. Their load moves
# the frequency by about 0.01 % (the model bench's load_shift_pct).
POINT_RUN = 80e-9
POINT_WAVES = ["clk_div", "vctrl", "vbp"]
INPUT_LOADS = ("* estimated inputs of the divider and the output gate\n"
               "cinputdiv clk_div vss 5f\ncinputout clk_out vss 5f\n")

# MODEL RUN
# The model bench's phase modulation testbench, run with no modulation, releases its own hold
# and ladder 100 ns in, so the core's start plusargs place the step well after that.
MODEL_FIRST_EDGE = 10 / FREF

# TWO-RUN FORM
CHECK_CYCLES = 10
CHECK_OFFSET = 250e-12           # added to and taken from the settled phase error
# The transistor ring starts off its locked frequency while vbp settles, so the check runs hold
# the detector this long before their first reference edge. At ff_cold vbp was within 0.01 mV
# of its final value from 40 ns on.
CHECK_WARMUP = 40e-9
SIGN_CYCLES = 3
VCTRL_LEAD = 1e-9                # vctrl is read this long before a reference edge
VCTRL_SPAN = 5e-9                # over four VCO periods, which cancels the ring's ripple on it
MMD_FIT_LATE = (1e-12, 200e-12)  # time constants of the two divider stand-in runs
MMD_FIT_RUN = 80e-9
LEVELS = ("vco", "mmd", "pll_core")


# RUN COST
class Cost:
    def __init__(self):
        self.runs = {}

    def add(self, tally, cpu, points):
        spent, counted = self.runs.get(tally, (0.0, 0))
        self.runs[tally] = (spent + cpu, counted + points)

    @contextmanager
    def timing(self, tally):
        before = child_cpu()
        yield
        self.add(tally, child_cpu() - before, 0)

    def run(self, deck, folder, name, tally):
        before = child_cpu()
        log = run_ngspice(deck, folder, name)
        self.add(tally, child_cpu() - before, time_points(log))
        return log


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return child_cpu() + usage.ru_utime + usage.ru_stime


def time_points(log):
    lines = [line for line in log.splitlines() if "Transient timepoints" in line]
    if not lines:
        raise BenchError("ngspice printed no time-point count")
    return int(lines[-1].split("=")[-1])


# DECKS
DETECTOR_IDLE = ("w1", "ramp", "w2")


def core_deck(corner, band, ratio, title, vctrl, run, hold, ref_delay, step=STEP, force=0, sel=(0, 1),
              core="pll_core", definitions="", kick=True, release=None, held=False):
    vdd = corner.vdd
    logic = {f"ratio{bit}": level for bit, level in enumerate(model.ratio_bits(ratio))}
    logic.update({"b1": band >> 1 & 1, "b0": band & 1, "hold": hold, "force": force,
                  "sel1": sel[0], "sel0": sel[1], "ffsign": 0, "ffen": 0, "out_en": 1, "rst_n": 1})
    logic.update({f"ffcode{bit}": 0 for bit in range(6)})
    if release is not None:
        del logic["hold"]
    ties = "\n".join(f"r{name} {name} {'vdig' if level else '0'} 10" for name, level in logic.items())
    if release is not None:
        ties += (f"\nvhold holdsource 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 100e-12:.4e} 0)"
                 "\nrhold hold holdsource 10")
    ports = " ".join(["refb", "ratio4", "ratio3", "ratio2", "ratio1", "ratio0", "b1", "b0",
                      "hold", "force", "sel1", "sel0"] + [f"ffcode{bit}" for bit in (5, 4, 3, 2, 1, 0)]
                     + ["ffsign", "ffen", "out_en", "rst_n", "clk_out", "div", "wide", "vdda", "0"])
    initial = []
    if kick:
        # ring kicked off its balanced point
        initial += [f"v(xcore.outp)={vdd}", f"v(xcore.outn)={0.6 * vdd:.4g}"]
    if vctrl is not None:
        initial.append(f"v(xcore.vctrl)={vctrl:.5f}")
    initial = ".ic " + " ".join(initial) if initial else ""
    # The detector's wide-flag network starts idle. Left to itself the operating point at ss_hot
    # once settled on a false solution with its ramp node near -940 V, and the closed run then
    # drew 1.5 mA more from start to end.
    initial += "\n.nodeset " + " ".join(f"v(xcore.xpfd.{node})={vdd}" for node in DETECTOR_IDLE)
    if held:
        initial += "\n" + held_ring("xcore.xvco", vdd)
    levels = LEVELS if core == "pll_core" else ()
    vectors = ("v(refb) v(div) v(clk_out) i(vcore) v(xcore.vctrl) v(xcore.clk_div) "
               "v(xcore.vbp) v(xcore.vbn)")
    return corner.preamble(title, levels) + definitions + f"""
* SUPPLIES
vcore vdda 0 {vdd}
vbench vbench 0 {vdd}
vlogic vdig 0 {vdd}

* REFERENCE THROUGH A KIT BUFFER
vref refsrc 0 pulse(0 {vdd} {ref_delay:.4e} 100p 100p {0.5 / FREF - 100e-12:.4e} {1 / FREF:.4e})
xrefbuf refsrc 0 0 vbench vbench refb sky130_fd_sc_hd__clkbuf_4

* CONTROL WORD FROM TIE RESISTORS
{ties}

xcore {ports} {core}

* OUTPUT LOAD
xload clk_out 0 0 vbench vbench clk_load sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 50f
{initial}

.control
set num_threads=1
option method=trap
save {vectors}
tran {step:.3e} {run:.4e} 0 {step:.3e}
rusage tranpoints traniter accept rejected
wrdata waves.txt {vectors}
.endc
.end
"""


def core_waves(folder):
    return read_wrdata(Path(folder) / "waves.txt", CORE_WAVES)


def edges_of(waves, name, vdd, t_from=0.0):
    edges = crossings(waves["time"], waves[name], vdd / 2, "rise", t_from=t_from)
    if edges.size < 3:
        raise BenchError(f"{name} has {edges.size} rising edges")
    return edges


# HELD DECKS
def held_ring(instance, vdd):
    """Initial state of the three inner stages, as the first stage's kick would leave them. With
    only the ring's outputs set, the operating point of some fixture points fails every
    stepping method and falls back to a transient operating point that runs for many minutes."""
    nodes = " ".join(f"v({instance}.ring{stage}p)={vdd} v({instance}.ring{stage}n)={0.6 * vdd:.4g}"
                     for stage in (1, 2, 3))
    return f".ic {nodes}"


# OPEN RING
def open_ring(corner, cost, load, band, name, setting):
    """Open-loop ring with its real loads over the held window."""
    folder = corner.folder / f"open_{name}"
    vectors = " ".join(f"v({wave})" for wave in OPEN_WAVES)
    deck = corner.preamble(f"* loop open ring {name}", levels=("vco", "mmd"))
    deck += osc.circuit(corner, band, setting, load)
    deck += "\n".join([
        held_ring("xvco", corner.vdd),
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran {HOLD_STEP:.3e} {HOLD_RUN:.4e} 0 {HOLD_STEP:.3e}",
        "rusage tranpoints",
        f"wrdata waves.txt {vectors}",
        ".endc",
        ".end",
    ]) + "\n"
    cost.run(deck, folder, name, tally="open")
    waves = read_wrdata(folder / "waves.txt", OPEN_WAVES)
    return held_figures(corner, waves, "clk_div", "divider_out", OPEN_RATIO)


def held_figures(corner, waves, clock, divided, ratio):
    ring, counted = held_point(waves["time"], waves[clock], waves[divided], ratio, corner.vdd,
                               HOLD_SETTLE, HOLD_RUN)
    mean = lambda key: average(waves["time"], waves[key], HOLD_SETTLE, HOLD_RUN)
    return dict(f=ring, count=counted, vctrl=mean("vctrl"), vbp=mean("vbp"), vbn=mean("vbn"))


def fixture(corner, vctrl):
    return dict(force=0, sel1=0, sel0=0, ratio=vctrl / corner.vdd)


def ring_point(corner, cost, band, name, vctrl, extra=""):
    """Ring and d2s with estimated input loads at a fixture vctrl: frequency, vctrl and vbp
    over the held settle and a window to POINT_RUN."""
    folder = corner.folder / f"point_{name}"
    vectors = " ".join(f"v({wave})" for wave in POINT_WAVES)
    deck = corner.preamble(f"* loop ring point {name}", levels=("vco",))
    deck += osc.circuit(corner, band, fixture(corner, vctrl), INPUT_LOADS + extra)
    deck += "\n".join([
        held_ring("xvco", corner.vdd),
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran {HOLD_STEP:.3e} {POINT_RUN:.4e} 0 {HOLD_STEP:.3e}",
        "rusage tranpoints",
        f"wrdata waves.txt {vectors}",
        ".endc",
        ".end",
    ]) + "\n"
    cost.run(deck, folder, name, tally="points")
    waves = read_wrdata(folder / "waves.txt", POINT_WAVES)
    edges = crossings(waves["time"], waves["clk_div"], 0.5 * corner.vdd, "rise", HOLD_SETTLE, POINT_RUN)
    mean = lambda key: average(waves["time"], waves[key], HOLD_SETTLE, POINT_RUN)
    return dict(f=frequency(edges), vctrl=mean("vctrl"), vbp=mean("vbp"))


def vctrl_for_target(corner, cost, band, known, guess, target):
    """vctrl for TARGET from a first guess, each further point by secant through the two
    points nearest the target, until the last lies within SECANT_TOLERANCE of it. Returns
    vctrl, the gain between those two points and the last point."""
    points = list(known)
    volts = guess
    for attempt in range(1, SECANT_POINTS + 1):
        current = ring_point(corner, cost, band, f"secant{attempt}", volts)
        points.append(current)
        first, second = sorted(points, key=lambda point: abs(point["f"] - target))[:2]
        volts = secant_root(first["vctrl"], first["f"], second["vctrl"], second["f"], target)
        if abs(current["f"] - target) <= SECANT_TOLERANCE * target:
            return volts, (second["f"] - first["f"]) / (second["vctrl"] - first["vctrl"]), current
    raise BenchError(f"ring not within {SECANT_TOLERANCE:.0%} of {target / 1e6:.0f} MHz "
                     f"after {SECANT_POINTS} points")


# TWO-RUN FORM FITS
def ring_stand_in(centre, gain, k_vbp, wiring):
    """Ring stand-in with the transistor bias generator, through the centre point with the
    slope GAIN (vbp following vctrl), K_VBP of which acts through vbp."""
    gain_vctrl, gain_vbp = (1 - k_vbp) * gain, k_vbp * gain
    return f"""
.subckt vco_fit vctrl vbp vbn b1 b0 outp outn vdd vss
xbias vctrl vbp vbn vdd vss bias
xring vctrl vbp outp outn vdd vss ring_beh fcentre={centre['f']:.6e} vcentre={centre['vctrl']:.6f}
+ vbpcentre={centre['vbp']:.6f} gvctrl={gain_vctrl:.6e} gvbp={gain_vbp:.6e} fmin=100e6
* gates of the four stages' loads on vbp and tails on vbn, estimated from their areas
cgatevbp vbp vdd 80f
cgatevbn vbn vss 100f
{wiring}
.ends vco_fit
"""


def divider_stand_in_delay(corner, cost, late):
    """Clock-to-output delay of the divider stand-in at N = 16 for one time constant."""
    folder = corner.folder / "mmd_fit"
    name = f"late{late * 1e12:.0f}"
    period = 1 / (RATIO * FREF)
    deck = "\n".join([
        "* divider stand-in delay",
        f".include {BEHAVIOURAL / 'mmd_beh.spice'}",
        f"vsupply vdd 0 {corner.vdd}",
        f"vclock clk 0 pulse(0 {corner.vdd} {period / 2:.4e} 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})",
        "rratio4 ratio4 vdd 10",
        f"xdivider clk ratio4 0 0 0 0 div vdd 0 mmd_beh tlate={late:.4e}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {period / 100:.3e} {MMD_FIT_RUN:.4e} 0 {period / 100:.3e}",
        "rusage tranpoints",
        "wrdata waves.txt v(clk) v(div)",
        ".endc",
        ".end",
    ]) + "\n"
    cost.run(deck, folder / name, name, tally="mmd_fit")
    waves = read_wrdata(folder / name / "waves.txt", ["clk", "div"])
    return divider_delay(edges_of(waves, "clk", corner.vdd), edges_of(waves, "div", corner.vdd))


def fit_divider(corner, cost, delay):
    first, second = MMD_FIT_LATE
    delays = [divider_stand_in_delay(corner, cost, late) for late in MMD_FIT_LATE]
    late = secant_root(first, delays[0], second, delays[1], delay)
    if late < first:
        raise BenchError(f"divider stand-in is slower ({delays[0] * 1e12:.0f} ps) than the "
                         f"transistor divider ({delay * 1e12:.0f} ps)")
    return late


def settling_definitions(corner, ring, late):
    core = swap_blocks((ROOT / "spice" / "pll_core.spice").read_text(), {
        "vco": "vco_fit",
        "d2s": "d2s_beh",
        "mmd": f"mmd_beh tlate={late:.4e}",
        "outgate": "outgate_beh",
    }, "pll_core_settle")
    models = "\n".join(f".include {BEHAVIOURAL / name}"
                       for name in ("vco_beh.spice", "d2s_beh.spice", "mmd_beh.spice", "outgate_beh.spice"))
    return "\n* STAND-INS\n" + models + "\n" + ring + core


# CLOSED RUNS
def first_divider_edge(corner, cost, loop, vstart, tally, hold=0, after=0.0, **deck_options):
    """First divider edge from AFTER on of the closed deck's own start state, from the same
    deck with the reference edge moved past its end."""
    folder = corner.folder / f"start_{tally}"
    run = after + START_RUN
    deck = core_deck(corner, loop.band, loop.ratio, f"* loop start {tally}", vstart, run, hold=hold,
                     ref_delay=2 * run, **deck_options)
    cost.run(deck, folder, "start", tally=tally)
    waves = core_waves(folder)
    starts = crossings(waves["time"], waves["div"], corner.vdd / 2, "rise", t_from=after)
    if starts.size < 1:
        raise BenchError(f"divider gave no edge in the {tally} start run")
    return starts[0]


def closed_run(corner, cost, loop, name, vstart, run, ref_delay, tally, **deck_options):
    if ref_delay <= 0:
        raise BenchError(f"{name}: the first divider edge comes too early for the step")
    folder = corner.folder / name
    deck = core_deck(corner, loop.band, loop.ratio, f"* loop {name}", vstart, run, hold=0,
                     ref_delay=ref_delay, **deck_options)
    cost.run(deck, folder, name, tally=tally)
    waves = core_waves(folder)
    if waves["time"][-1] < run * 0.999:
        raise BenchError(f"{name} ended at {waves['time'][-1]:g} s")
    return waves


def lock_figures(corner, loop, waves):
    reference = edges_of(waves, "refb", corner.vdd)
    divided = edges_of(waves, "div", corner.vdd)
    output = edges_of(waves, "clk_out", corner.vdd)
    t_end = waves["time"][-1]
    t_settled = t_end - SETTLED_CYCLES / FREF
    instants, errors = phase_errors(reference, divided)
    return dict(step=errors[0], instants=instants, errors=errors,
                lock=lock_error(reference, divided, t_settled),
                ppm=frequency_error_ppm(output, loop.target, t_settled, t_end), t_settled=t_settled)


def cycle_figures(corner, loop, waves):
    """Phase error at each reference edge, vctrl before it, and the divider count errors."""
    reference = edges_of(waves, "refb", corner.vdd)
    divided = edges_of(waves, "div", corner.vdd)
    instants, errors = phase_errors(reference, divided)
    vctrl = means_before(waves["time"], waves["vctrl"], instants, VCTRL_LEAD, VCTRL_SPAN)
    clock = crossings(waves["time"], waves["clk_div"], corner.vdd / 2, "rise")
    wrong, judged = count_errors(clock, divided, loop.ratio)
    return dict(instants=instants, errors=errors, vctrl=vctrl, count_errors=wrong, periods=judged)


def held_start(corner, tally):
    """Ring frequency, vctrl and vbp over the second half of a start run, the deck held at its
    start."""
    waves = core_waves(corner.folder / f"start_{tally}")
    window = (START_RUN / 2, START_RUN)
    edges = crossings(waves["time"], waves["clk_div"], corner.vdd / 2, "rise", *window)
    mean = lambda key: average(waves["time"], waves[key], *window)
    return dict(f=frequency(edges), vctrl=mean("vctrl"), vbp=mean("vbp"))


# BLOCK FIT
class Loop:
    """The loop under test: the model bench's block fit at the corner, the band and ratio of
    the run, and the start of each side."""

    def __init__(self, ratio, values, params):
        self.ratio = ratio
        self.target = ratio * FREF
        self.values = values
        self.params = params
        self.band = model.band_for(values, self.target)
        self.model_vstart = model.vctrl_at(values, self.band, self.target)
        self.vstart = self.gain = None

    def ring(self, vctrl):
        """Frequency, gain and vbp share of the fitted ring in the loop's band at VCTRL."""
        return ring_at(self.values, self.band, vctrl)


def block_fit(corner, cost, ratio):
    """The model bench's fit from block simulations at this corner, written where the model
    runs read it."""
    with cost.timing("fit"):
        values, extra = model.fit(corner)
        params = corner.folder / model.PARAMS
        write_params(params, values, [f"model fit at {corner.name}"])
    figure("fit_glide_margin_mhz", extra["glide_margin_mhz"])
    figure("fit_load_shift_pct", extra["load_shift_pct"])
    return Loop(ratio, model.read_params(params), params)


def compare_ring(loop, name, point):
    """The fitted ring against a transistor ring point at the point's own vctrl."""
    fitted = loop.ring(point["vctrl"])[0]
    figure(f"fit_{name}_mhz", fitted / 1e6)
    figure(f"fit_{name}_error_pct", 100 * (fitted / point["f"] - 1))


def model_response(corner, loop, name, lead, span):
    """Phase error of the closed-loop model from its own locked state: vctrl where its fitted
    ring runs at the target, the detector released HOLD_LEAD before a reference edge and the
    held divider edge LEAD after it, over SPAN from that edge."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.txt").write_text("0 1e6\n")
    sources = model.model_sources(model.MODEL_SOURCES + ["bench/phase_modulation_tb.sv"])
    model.simulate(sources, folder, "closed", [
        f"+params={loop.params}", "+sweep=sweep.txt", "+edges=edges.csv", f"+ratio={loop.ratio}",
        f"+band={loop.band}", "+amplitude=0", f"+stop={MODEL_FIRST_EDGE + span + 0.5 / FREF:.6e}",
        f"+vctrl_start={loop.model_vstart:.6f}", f"+hold_release={MODEL_FIRST_EDGE - HOLD_LEAD:.6e}",
        f"+div_first={MODEL_FIRST_EDGE + lead:.6e}"])
    reference, divided = model.read_edges(folder / "edges.csv")
    reference = reference[reference > MODEL_FIRST_EDGE - 0.5 / FREF]
    return phase_errors(reference, divided)


def model_agreement(corner, cost, loop, name, locked, lead):
    """Agreement of the model, started with the same step, with the transistor run whose
    phase errors are LOCKED and whose held divider edge came LEAD after its first buffered
    reference edge."""
    span = locked["instants"][-1] - locked["instants"][0]
    with cost.timing("model"):
        response = model_response(corner, loop, name, lead, span)
    return response, agreement_pct((locked["instants"], locked["errors"]), response, 1 / FREF)


# FORMS
def whole_form(corner, cost, loop, t_first):
    ref_delay = t_first - PHASE_STEP
    waves = closed_run(corner, cost, loop, "closed", loop.vstart, RUN, ref_delay, "closed",
                       release=ref_delay - HOLD_LEAD)
    figure("closed_iterations", run_counts(read_log(corner, "closed", "closed"))["iterations"])
    locked = lock_figures(corner, loop, waves)
    cycles = cycle_figures(corner, loop, waves)
    figure("step_ps", locked["step"] * 1e12)
    figure("lock_error_ps", abs(locked["lock"]) * 1e12)
    figure("freq_error_ppm", abs(locked["ppm"]))
    figure("power_mw", mean_power_mw(waves["time"], waves["icore"], corner.vdd,
                                     locked["t_settled"], waves["time"][-1]))
    figure("vctrl_final_v", waves["vctrl"][-1])
    figure("check_count_errors", cycles["count_errors"])
    figure("check_periods", cycles["periods"])
    figure("check_sign_errors", sign_errors(cycles["errors"], cycles["vctrl"], SIGN_CYCLES))

    # MODEL FROM ITS OWN LOCK
    # The model sees the step as the transistor detector does, less the reference buffer's delay.
    lead = t_first - edges_of(waves, "refb", corner.vdd)[0]
    response, agreement = model_agreement(corner, cost, loop, "model_closed", locked, lead)
    figure("model_step_ps", response[1][0] * 1e12)
    figure("agreement_pct", agreement)
    return corner.folder / "closed" / "closed.sp"


def two_run_form(corner, cost, loop, forced, held):
    # RING AND DIVIDER FITS
    # The stand-in ring is centred on the transistor deck's held start, where the closed run
    # begins, so that it settles where the transistor loop would. Its vbp centre is read from
    # its own deck, which lacks the ring's loads on vbp.
    vstart, gain = loop.vstart, loop.gain
    k_vbp = loop.ring(vstart)[2]
    delay = divider_delay(crossings(forced["time"], forced["clk_div"], corner.vdd / 2, "rise"),
                          crossings(forced["time"], forced["div"], corner.vdd / 2, "rise"))
    figure("divider_delay_ps", delay * 1e12)
    late = fit_divider(corner, cost, delay)
    figure("fit_divider_late_ps", late * 1e12)
    settle = dict(core="pll_core_settle", kick=False)
    wiring = vco_bias_wiring(corner.netlist.read_text())
    definitions = settling_definitions(corner, ring_stand_in(held, gain, k_vbp, wiring), late)
    first_divider_edge(corner, cost, loop, vstart, "stand_in", hold=1, definitions=definitions, **settle)
    stand_in = held_start(corner, "stand_in")
    figure("fit_vbp_offset_mv", (stand_in["vbp"] - held["vbp"]) * 1e3)
    centre = dict(held, vbp=stand_in["vbp"] + held["vctrl"] - stand_in["vctrl"])
    settle["definitions"] = settling_definitions(corner, ring_stand_in(centre, gain, k_vbp, wiring), late)

    # RUN A: SETTLING WITH STAND-INS
    t_first = first_divider_edge(corner, cost, loop, vstart, "settle", hold=1, **settle)
    ref_delay = t_first - PHASE_STEP
    waves = closed_run(corner, cost, loop, "settle", vstart, RUN, ref_delay, "settle",
                       release=ref_delay - HOLD_LEAD, **settle)
    locked = lock_figures(corner, loop, waves)
    figure("fit_start_mhz", held_start(corner, "settle")["f"] / 1e6)
    buffer_delay = edges_of(waves, "refb", corner.vdd)[0] - ref_delay
    figure("step_ps", locked["step"] * 1e12)
    figure("lock_error_ps", abs(locked["lock"]) * 1e12)
    figure("freq_error_ppm", abs(locked["ppm"]))
    settled_error = locked["errors"][-1]
    settled_vctrl = float(means_before(waves["time"], waves["vctrl"], locked["instants"][-1:],
                                       VCTRL_LEAD, VCTRL_SPAN)[0])
    figure("settled_error_ps", settled_error * 1e12)
    figure("vctrl_final_v", settled_vctrl)

    # RUN B: TEN CYCLES ON TRANSISTORS
    t_first = first_divider_edge(corner, cost, loop, settled_vctrl, "check", hold=1, after=CHECK_WARMUP)
    runs = {}
    for sign, name in ((1, "check_lag"), (-1, "check_lead")):
        ref_delay = t_first - buffer_delay - settled_error - sign * CHECK_OFFSET
        release = ref_delay - HOLD_LEAD
        if t_first < release + 0.5e-9:
            raise BenchError(f"{name}: the first divider edge comes before the detector is released")
        run = ref_delay + (CHECK_CYCLES + 0.5) / FREF
        runs[name] = closed_run(corner, cost, loop, name, settled_vctrl, run, ref_delay, "check",
                                release=release)
    cycles = {name: cycle_figures(corner, loop, waves) for name, waves in runs.items()}
    lag, lead = cycles["check_lag"], cycles["check_lead"]
    shared = min(lag["errors"].size, lead["errors"].size)
    figure("check_count_errors", lag["count_errors"] + lead["count_errors"])
    figure("check_periods", lag["periods"] + lead["periods"])
    figure("check_sign_errors", sign_errors(lag["errors"][:shared], lag["vctrl"][:shared], SIGN_CYCLES,
                                            lead["errors"][:shared], lead["vctrl"][:shared]))
    figure("check_first_lag_ps", lag["errors"][0] * 1e12)
    figure("check_first_lead_ps", lead["errors"][0] * 1e12)
    figure("check_last_lag_ps", lag["errors"][-1] * 1e12)
    figure("check_last_lead_ps", lead["errors"][-1] * 1e12)
    waves = runs["check_lag"]
    t_from = lag["instants"][2]
    figure("power_mw", mean_power_mw(waves["time"], waves["icore"], corner.vdd, t_from,
                                     waves["time"][-1]))

    # MODEL AGAINST THE CHECK RUNS
    # Each check run is matched by a model run from the model's own lock with the same offset.
    # The check runs start at the stand-in loop's settled vctrl, which lies some tenths of a mV
    # from the transistor loop's lock, so both drift alike by up to 50 ps over ten cycles. The
    # figure therefore compares half the difference of the two runs on each side, which cancels
    # what both runs share, as the sign check does.
    responses = {}
    for name, waves in runs.items():
        offset = t_first - edges_of(waves, "refb", corner.vdd)[0]
        responses[name], agreement = model_agreement(corner, cost, loop, f"model_{name}", cycles[name], offset)
        figure(f"model_first_{name[6:]}_ps", responses[name][1][0] * 1e12)
        figure(f"agreement_{name[6:]}_pct", agreement)
    transistor = antisymmetric(*((cycles[name]["instants"], cycles[name]["errors"]) for name in runs), 1 / FREF)
    model_side = antisymmetric(*responses.values(), 1 / FREF)
    figure("agreement_pct", agreement_pct(transistor, model_side, 1 / FREF))
    return corner.folder / "check_lag" / "check_lag.sp"


def read_log(corner, folder, name):
    path = corner.folder / folder / f"{name}.log"
    if not path.is_file():
        raise BenchError(f"missing log {path}")
    return path.read_text(errors="replace")


def main():
    corner = Corner.from_env()
    cpu_start = bench_cpu()
    cost = Cost()
    ratio = ratio_for(os.environ.get("LOOP_RATIO"), RATIO)
    override = override_for(os.environ.get("LOOP_FORM"))
    check_ratio(ratio, RATIO, override)
    figure("ratio", ratio)
    load = osc.next_stages()

    # BLOCK FIT AND BAND
    # The model bench's fit at this corner picks the band by the sequencer's rule from its
    # window ends (the model bench's rule for N = 8 as well), and both sides run in it.
    loop = block_fit(corner, cost, ratio)
    figure("band", loop.band)
    figure("model_vctrl_start_v", loop.model_vstart)

    # MEASURED VCTRL FOR THE TARGET
    # The fitted ring's vctrl is the first guess.
    mid = open_ring(corner, cost, load, loop.band, "mid", MID_TAP)
    compare_ring(loop, "open_mid", mid)
    loop.vstart, loop.gain, last = vctrl_for_target(corner, cost, loop.band, [mid], loop.model_vstart,
                                                    loop.target)
    compare_ring(loop, "open_start", last)
    figure("kvco_mhz_per_v", loop.gain / 1e6)
    figure("vctrl_start_v", loop.vstart)
    figure("model_vctrl_offset_mv", (loop.model_vstart - loop.vstart) * 1e3)
    figure("model_k_vbp", loop.ring(loop.vstart)[2])

    # FORCED COUNT AGAINST THE OPEN RING
    folder = corner.folder / "forced"
    deck = core_deck(corner, loop.band, ratio, "* loop forced", None, HOLD_RUN, hold=1, ref_delay=1e-6,
                     step=HOLD_STEP, force=1, sel=(0, 1), held=True)
    cost.run(deck, folder, "forced", tally="forced")
    forced = core_waves(folder)
    held = held_figures(corner, forced, "clk_div", "div", ratio)
    figure("force_osc_mhz", mid["count"] / 1e6)
    figure("force_count_mhz", held["count"] / 1e6)
    figure("force_count_error_mhz", abs(held["count"] - mid["count"]) / 1e6)
    figure("force_ring_error_mhz", (held["f"] - mid["f"]) / 1e6)
    figure("force_vctrl_error_mv", (held["vctrl"] - mid["vctrl"]) * 1e3)
    figure("force_vbp_error_mv", (held["vbp"] - mid["vbp"]) * 1e3)
    figure("force_vbn_error_mv", (held["vbn"] - mid["vbn"]) * 1e3)

    # HELD START AND FORM
    # The held start runs the closed deck at the closed run's step, so its Newton iterations
    # per simulated second, scaled to the closed run, give that run's cost before it starts.
    t_first = first_divider_edge(corner, cost, loop, loop.vstart, "held", hold=1)
    start = held_start(corner, "held")
    figure("held_start_mhz", start["f"] / 1e6)
    compare_ring(loop, "held_start", start)
    counts = run_counts(read_log(corner, "start_held", "start"))
    projected = projected_iterations(counts, START_RUN, RUN)
    figure("held_iterations", counts["iterations"])
    figure("held_rejected_points", counts["rejected"])
    figure("closed_iterations_projected", projected)
    figure("two_run_line_iterations", TWO_RUN_ITERATIONS)
    form = override or form_for(projected)
    figure("two_run_form", int(form == "two_run"))

    # LOOP
    if form == "whole":
        deck_path = whole_form(corner, cost, loop, t_first)
        tallies = ("closed",)
    else:
        deck_path = two_run_form(corner, cost, loop, forced, start)
        tallies = ("settle", "check")

    # RUN COST
    for tally, (cpu, points) in cost.runs.items():
        figure(f"{tally}_cpu_s", cpu)
        if points:
            figure(f"{tally}_time_points", points)
    figure("time_points", sum(cost.runs[tally][1] for tally in tallies))
    figure("cpu_s", bench_cpu() - cpu_start)
    levels = [(ROOT / "spice" / f"{level}.spice").read_text() for level in LEVELS]
    deck_total, per_cell = mosfet_count(corner.netlist.read_text(), *levels, deck_path.read_text())
    figure("mosfets_core", per_cell["pll_core"])
    figure("mosfets_deck", deck_total)


if __name__ == "__main__":
    run_bench(main)
