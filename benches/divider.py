import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc
from pllbench import BenchError, Corner, crossings, figure, mean_power_mw, read_wrdata, run_bench
from pllbench.session import Session
from divider_measure import (RATIO_WEIGHTS, captured_words, clock_frequency, count_errors, cycle_counts,
                             divides_by, float_clock, held_high, pulse_figures, rail_departure,
                             secant_search, toggle_sweep)

VCO_PERIOD = 1.25e-9             # 800 MHz
STEP = VCO_PERIOD / 50
EDGE = 100e-12
CAPTURE_DELAY = 0.8e-9           # retimed word read this long after a divider edge
LEVELS = ("mmd",)

# RATIO SEQUENCES
HIGH = [15, 16, 15]
LOW = [7, 8, 7]
RAMP = [14, 15, 16, 17, 16, 15, 14]
RANDOM_SEED = 20261220
RANDOM_LENGTH = 10
COUNT_STEP = VCO_PERIOD / 16
PWL_CHANGES = len(RAMP) + RANDOM_LENGTH

# Cell states as (Q1, Q3); a cell holds a = not Q1 and modout_n = not Q3. Active cells start
# as they stand just after a divider edge, so the first edge comes one period after the start.
# That first period is not counted, so it runs at the lowest ratio with the same cells idle.
STATES = [(0, 0), (0, 1), (1, 0), (1, 1)]
START = (0, 1)
FIRST_DELAY = 0.3e-9             # clock buffer and divider, typical
FIRST_TOLERANCE = 1.5            # input cycles
PRESET_END = 0.15e-9             # before the first clock edge
POWER_CASE = "high0"

# OUTPUT GATE TIMELINE
GATE_RATIO = 8
CONTROL_OHMS = 60e3
OPEN_OHMS = osc.FIXTURE_OPEN_OHMS
POWER_UP_RESET = 12e-9
EVENT_START = 32e-9
EVENT_SPACING = 22 * VCO_PERIOD
ENABLE_LOW = 8 * VCO_PERIOD
PHASES = 8
RESET_LENGTH = 16 * VCO_PERIOD
GATE_TAIL = 8e-9
STOP_PULSES = 4                  # clk_out pulses allowed after enable falls
START_CYCLES = GATE_RATIO + 4    # enable rising to the first clk_out edge, in clk periods

# MAXIMUM FREQUENCY
# The sweep runs from the top and stops at the first point where both ratios divide right.
# Lower frequencies are left to the count runs at 800 MHz and the float run below the ring's lowest.
FMAX_POINTS_GHZ = (1.5, 2.25, 2.5, 3.0)    # 2.5 decides the 2.44 GHz row where 3.0 fails
FMAX_RATIOS = (8, 31)
FMAX_PERIODS = 2                 # of the longest ratio; the first is partial
FMAX_STEPS = 16                  # time steps per input cycle

# RING SEARCH
# The gate case needs a clock just under the loop's 800 MHz top, so the search stops at the
# fastest band whose window top comes down to the target and sets vctrl there by secant.
GATE_TARGET = 785e6
GATE_TOLERANCE = 0.005
SECANT_POINTS = 4
TAPS = dict(osc.POINTS)
SEARCH_MARGIN = 1.3              # run length over the osc bench's edge count, as the loop bench
# First guesses of a point's frequency, which set its step and length. A guess more than about
# 20% off costs the point a second run.
MID_OVER_HIGH = 1.7              # mid tap over high tap in one band
BAND_STEP = 0.75                 # high tap of one band over the next faster band's
GATE_WAVES = "v(clk) v(en) v(rst_n) v(clk_out)"

# FLOATING SET3_N
# set3_n is held dynamically while the divider output is low, and a long hold is what broke the
# N = 31 count. div23's clocked nodes (xa, ya) also float through each clock phase and leak at
# the hot, fast point. The float case runs 30% below the ring's lowest frequency (band 3 at the
# window's top tap), so every such node is held longer than the schematic ring can hold it, with
# room for vctrl pulled past the top tap. The departure itself is set by kicks at clock edges and
# scatters by about 15 mV with the clock, with no trend toward the slow end.
FLOAT_FRACTION = 0.7
FLOAT_RATIOS = (31, 15)          # set3_n held high, then held low
# Each low phase droops alike, with no build-up from one period to the next, so two whole
# periods after the first edge show the droop and its repeat.
FLOAT_PERIODS = 2                # whole divider periods judged
FLOAT_MARGIN = 4                 # input periods after the last judged edge
FLOAT_STEPS = 32                 # time steps per input cycle
PAIR_FIRST = 31                  # ratio of the first divider in every pair run
# The pair's ratio words hold still through each run, so they come from tie resistors as the
# loop bench's control word does, rather than from buffers that switch nothing.
TIE_OHMS = 10


def bits(word):
    return [(word >> bit) & 1 for bit in range(5)]


def random_sequence():
    generator = np.random.default_rng(RANDOM_SEED)
    return [int(value) for value in generator.integers(7, 19, RANDOM_LENGTH)]


def cases():
    """(label, sequence, states of cells 0 to 3) for every count run."""
    found = [(f"high{index}", HIGH, (START, START, START, state)) for index, state in enumerate(STATES)]
    found += [(f"low{index}", LOW, (START, START, state, STATES[3 - index])) for index, state in enumerate(STATES)]
    found.append(("ramp", RAMP + random_sequence(), (START,) * 4))
    return found


def buffered(name, source, node):
    return (f"v{name} {name}_src 0 {source}\n"
            f"x{name}buf {name}_src vss vss vdd vdd {node} sky130_fd_sc_hd__clkbuf_4\n")


def run_in(sequence):
    return 1 << (sequence[0].bit_length() - 1)


def first_edge(sequence):
    return 0.2e-9 + (run_in(sequence) - 1) * VCO_PERIOD + FIRST_DELAY


def count_stop(sequence):
    return first_edge(sequence) + (sum(sequence) + 2) * VCO_PERIOD


def ratio_points(sequence):
    """Ratio bit levels that change halfway through each expected divider period, as the
    reference's falling edge does in lock; one list of (instant, level) for each bit. Every
    list has the same length, because ngspice keeps the size of a PWL source when it is altered."""
    edge = first_edge(sequence)
    changes = [(edge - run_in(sequence) * VCO_PERIOD / 2, sequence[0])]
    for previous, word in zip(sequence, sequence[1:]):
        changes.append((edge + previous * VCO_PERIOD / 2, word))
        edge += previous * VCO_PERIOD
    # Padding changes fall after the run ends, because every PWL corner is a breakpoint that
    # shortens the time step.
    while len(changes) < PWL_CHANGES:
        changes.append((count_stop(sequence) + len(changes) * VCO_PERIOD, sequence[-1]))
    if len(changes) > PWL_CHANGES:
        raise BenchError(f"a ratio sequence of {len(sequence)} words exceeds the PWL size")
    points = []
    for bit in range(5):
        bit_points = [(0.0, bits(run_in(sequence))[bit])]
        for instant, word in changes:
            bit_points += [(instant, bit_points[-1][1]), (instant + EDGE, bits(word)[bit])]
        points.append(bit_points)
    return points


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{instant:.5e} {vdd * value:.4g}" for instant, value in points) + ")"


# DIVIDER COUNTS
def preset_nodes():
    """Nodes preset at the start of a count run, with the mmd-level name of each."""
    nodes = []
    for cell in range(4):
        nodes += [(f"a{cell}", f"xcell{cell}.a"), (f"b{cell}", f"mod{cell}_n")]
    nodes += [(name, name) for name in RATIO_WEIGHTS]
    return nodes


def preset_levels(sequence, states, vdd):
    levels = {}
    for cell, (q1, q3) in enumerate(states):
        levels[f"a{cell}"] = vdd * (1 - q1)
        levels[f"b{cell}"] = vdd * (1 - q3)
    for name, weight in RATIO_WEIGHTS.items():
        levels[name] = 0.0 if run_in(sequence) & weight else vdd
    return levels


def vector(points, vdd):
    return "[ " + " ".join(f"{instant:.5e} {vdd * level:.4g}" for instant, level in points) + " ]"


def count_deck(corner):
    vdd = corner.vdd
    first_sequence = cases()[0][1]
    sources = "".join(buffered(f"ratio{bit}", pwl(points, vdd), f"ratio{bit}")
                      for bit, points in enumerate(ratio_points(first_sequence)))

    # Transmission gates stand in for initial conditions: unlike .ic they can be re-aimed
    # between runs without a reset, which would parse the whole netlist again.
    fixtures = []
    for key, node in preset_nodes():
        fixtures += [f"vpreset_{key} preset_{key} 0 0",
                     f"xpn_{key} preset_{key} preset xmmd.{node} vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42",
                     f"xpp_{key} preset_{key} preset_n xmmd.{node} vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42"]

    newline = "\n"
    return corner.preamble("divider counts", LEVELS) + f"""
vdd vdd 0 {vdd}
vss vss 0 0
vmmd vddm 0 {vdd}
vclock clock_src 0 pulse(0 {vdd} 0.2n {EDGE:.3e} {EDGE:.3e} {VCO_PERIOD / 2 - EDGE:.4e} {VCO_PERIOD:.4e})
xclockbuf clock_src vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_4
{sources}
xmmd ck ratio4 ratio3 ratio2 ratio1 ratio0 div vddm vss mmd
xload div vss vss vdd vdd div_load sky130_fd_sc_hd__clkbuf_4
* estimated wire to the detector
cload div vss 10f

* PRESET FIXTURES
vpreset preset 0 pwl(0 {vdd} {PRESET_END:.3e} {vdd} {PRESET_END + 20e-12:.3e} 0)
vpreset_n preset_n 0 pwl(0 0 {PRESET_END:.3e} 0 {PRESET_END + 20e-12:.3e} {vdd})
{newline.join(fixtures)}

.control
set num_threads=1
.endc
.end
"""


def count_runs(corner):
    """Commands of every count run, each as (label, lines)."""
    vdd = corner.vdd
    retimed = " ".join(f"v(xmmd.{name})" for name in RATIO_WEIGHTS)
    runs = []
    for label, sequence, states in cases():
        lines = [f"alter @vratio{bit}[pwl] = {vector(points, vdd)}"
                 for bit, points in enumerate(ratio_points(sequence))]
        lines += [f"alter vpreset_{key} dc={level:.4g}" for key, level in preset_levels(sequence, states, vdd).items()]
        lines += [f"tran {COUNT_STEP:.4e} {count_stop(sequence):.4e}",
                  f"wrdata count_{label}.txt v(ck) v(div) {retimed} i(vmmd)", "destroy all"]
        runs.append((label, lines))
    return runs


def run_counts(corner):
    """Every count run in one session, and its CPU seconds."""
    session = Session(count_deck(corner), corner.folder, "count")
    try:
        for label, lines in count_runs(corner):
            (corner.folder / f"count_{label}.txt").unlink(missing_ok=True)
            session.command(*lines)
        cpu = session.cpu_seconds()
    finally:
        session.close()
    return cpu


def count_figures(corner, folder):
    vdd = corner.vdd
    errors = capture_errors = 0
    power = None
    names = ["ck", "div"] + list(RATIO_WEIGHTS) + ["supply"]
    for label, sequence, _ in cases():
        waves = read_wrdata(folder / f"count_{label}.txt", names)
        time = waves["time"]
        clock = crossings(time, waves["ck"], vdd / 2, "rise")
        divider = crossings(time, waves["div"], vdd / 2, "rise", t_from=COUNT_STEP)
        if divider.size < len(sequence) + 1:
            raise BenchError(f"{label}: {divider.size} divider edges for {len(sequence)} periods")
        if abs(divider[0] - first_edge(sequence)) > FIRST_TOLERANCE * VCO_PERIOD:
            raise BenchError(f"{label}: first divider edge at {divider[0]:.4g} s, the stimulus expects "
                             f"{first_edge(sequence):.4g} s")
        divider = divider[:len(sequence) + 1]
        counts = cycle_counts(clock, divider)
        words = captured_words(time, {key: waves[key] for key in RATIO_WEIGHTS},
                               divider[:-1] + CAPTURE_DELAY, vdd)
        errors += count_errors(counts, words)
        capture_errors += int(np.sum(words != np.array(sequence)))
        if label == POWER_CASE:
            power = mean_power_mw(time, waves["supply"], vdd, divider[0], divider[-1])
    return errors, capture_errors, power


# OUTPUT GATE
def gate_timeline():
    falls = [EVENT_START + index * EVENT_SPACING + index * VCO_PERIOD / PHASES for index in range(PHASES)]
    rises = [fall + ENABLE_LOW for fall in falls]
    reset_start = EVENT_START + PHASES * EVENT_SPACING + 0.3 * VCO_PERIOD
    return falls, rises, reset_start, reset_start + RESET_LENGTH


def gate_deck(corner, point=None):
    """The ring, divider and output gate: with POINT (band, fixture ratio) the gate run's deck,
    otherwise the search deck, which adds ctrlforce and leaves band and fixture to alter. The
    gate run leaves ctrlforce out, because its idle ladder cost a third more CPU there."""
    vdd = corner.vdd
    band, ratio = point or (0, None)
    if ratio is None:
        top = bottom = OPEN_OHMS
        control = """* CONTROL
vforce force 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
xforce force sel1 sel0 vctrl vdd vss ctrlforce
* bench fixture: control voltage divided from the supply, opened for the ctrlforce taps"""
    else:
        top, bottom = CONTROL_OHMS * (1 - ratio), CONTROL_OHMS * ratio
        control = "* bench fixture: control voltage divided from the supply"
    falls, rises, reset_start, reset_end = gate_timeline()
    enable = [(0, 1)]
    for fall, rise in zip(falls, rises):
        enable += [(fall, 1), (fall + EDGE, 0), (rise, 0), (rise + EDGE, 1)]
    reset = [(0, 0), (POWER_UP_RESET, 0), (POWER_UP_RESET + EDGE, 1), (reset_start, 1),
             (reset_start + EDGE, 0), (reset_end, 0), (reset_end + EDGE, 1)]
    word = "\n".join(f"vratio{bit} ratio{bit} 0 {vdd * level}" for bit, level in enumerate(bits(GATE_RATIO)))
    return corner.preamble("output gate", ("vco",) + LEVELS) + f"""
vdd vdd 0 {vdd}
vss vss 0 0
vvco vdd_vco 0 {vdd}
vd2s vdd_d2s 0 {vdd}
vb1 b1 0 {vdd * (band >> 1 & 1)}
vb0 b0 0 {vdd * (band & 1)}
{word}
{buffered('enable', pwl(enable, vdd), 'en')}{buffered('reset', pwl(reset, vdd), 'rst_n')}
{control}
rtop vdd vctrl {top:.6g}
rbottom vctrl vss {bottom:.6g}

xvco vctrl vbp vbn b1 b0 outp outn vdd_vco vss vco
xd2s outp outn clk_div clk vdd_d2s vss d2s
xmmd clk_div ratio4 ratio3 ratio2 ratio1 ratio0 div vdd vss mmd
xgate clk en rst_n div clk_out vdd vss outgate
xload clk_out vss vss vdd vdd clk_load sky130_fd_sc_hd__clkbuf_16
* estimated wire to the tile clock tree
cload clk_out vss 50f
* the ring starts from an unbalanced state, and the gate flops start enabled so that only
* reset holds the output at power-up
.nodeset v(vbn)={osc.VBN_GUESS} v(vbp)={osc.TAP_GUESS[0, 1] * vdd:.4g}
.ic v(outp)={vdd} v(outn)={0.6 * vdd:.4g} v(xgate.sync_n)=0 v(xgate.first)={vdd} v(xgate.second_n)=0

.control
set num_threads=1
.endc
.end
"""


class RingSession:
    """The search deck in one ngspice session, for open-ring runs at ctrlforce taps or fixture
    points."""

    def __init__(self, corner):
        self.corner = corner
        self.session = Session(gate_deck(corner), corner.folder, "ring")
        saved, self.written = osc.ring_vectors(corner, clock="clk")
        self.session.command(f"save {saved}")

    def control(self, band, setting):
        vdd = self.corner.vdd
        if "ratio" in setting:
            top, bottom = CONTROL_OHMS * (1 - setting["ratio"]), CONTROL_OHMS * setting["ratio"]
        else:
            top = bottom = OPEN_OHMS
        return [f"alter vb1 dc={(band >> 1 & 1) * vdd}", f"alter vb0 dc={(band & 1) * vdd}",
                f"alter vforce dc={setting['force'] * vdd}", f"alter vsel1 dc={setting['sel1'] * vdd}",
                f"alter vsel0 dc={setting['sel0'] * vdd}", f"alter rtop {top:.6g}", f"alter rbottom {bottom:.6g}"]

    def run(self, band, name, setting, tmax, tstop):
        path = self.corner.folder / f"ring_band{band}_{name}.txt"
        path.unlink(missing_ok=True)
        self.session.command(*self.control(band, setting), f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}",
                             f"wrdata {path.name} {self.written}", "destroy all")
        return read_wrdata(path, osc.WAVES)

    def point(self, band, name, setting, period):
        """Settled ring point as the osc bench measures it (frequency None without a clock)."""
        run = lambda tmax, tstop: self.run(band, name, setting, tmax, tstop)
        return osc.settle_point(self.corner, band, name, run, period, SEARCH_MARGIN)

    def close(self):
        self.session.close()


def run_gate(corner, band, ratio):
    """The gate run at the search's point, and its CPU seconds."""
    path = corner.folder / "gate.txt"
    path.unlink(missing_ok=True)
    session = Session(gate_deck(corner, (band, ratio)), corner.folder, "gate")
    try:
        session.command(f"save {GATE_WAVES}", f"tran {STEP:.4e} {gate_timeline()[3] + GATE_TAIL:.4e}",
                        f"wrdata {path.name} {GATE_WAVES}")
        cpu = session.cpu_seconds()
    finally:
        session.close()
    return cpu


def ring_search(ring):
    """Band and fixture ratio for GATE_TARGET, and the ring's lowest frequency, as
    (band, ratio, hertz at the fixture, lowest hertz)."""
    vdd = ring.corner.vdd
    tops, period = {}, 1 / GATE_TARGET
    for band in osc.BANDS:
        tops[band] = ring.point(band, "high", TAPS["high"], period)
        if tops[band]["f"] is None:
            raise BenchError(f"band {band} gives no clock at the high tap")
        if tops[band]["f"] <= GATE_TARGET:
            break
        period = 1 / (BAND_STEP * tops[band]["f"])
    else:
        raise BenchError(f"no band comes down to {GATE_TARGET / 1e6:.0f} MHz at the high tap")

    # SECANT FROM THE MID AND HIGH TAPS
    middle = ring.point(band, "mid", TAPS["mid"], 1 / (MID_OVER_HIGH * tops[band]["f"]))
    known = [(point["vctrl"], point["f"]) for point in (middle, tops[band]) if point["f"]]
    attempts = iter(range(1, SECANT_POINTS + 1))

    def measure(volts):
        ratio = volts / vdd
        if not 0.05 <= ratio <= 0.95:
            raise BenchError(f"vctrl {volts:.3f} V lies outside the fixture's range")
        point = ring.point(band, f"fixture{next(attempts)}", dict(force=0, sel1=0, sel0=0, ratio=ratio),
                           1 / GATE_TARGET)
        return volts, point["f"]

    volts, hertz = secant_search(measure, known, GATE_TARGET, GATE_TOLERANCE, SECANT_POINTS)

    # LOWEST BAND AT THE HIGH TAP
    lowest_band = osc.BANDS[-1]
    lowest = tops.get(lowest_band)
    if lowest is None:
        guess = tops[band]["f"] * BAND_STEP ** (osc.BANDS.index(lowest_band) - osc.BANDS.index(band))
        lowest = ring.point(lowest_band, "high", TAPS["high"], 1 / guess)
    if lowest["f"] is None:
        raise BenchError(f"band {lowest_band} gives no clock at the high tap")
    return band, volts / vdd, hertz, lowest["f"]


def gate_figures(corner, folder):
    vdd = corner.vdd
    waves = read_wrdata(folder / "gate.txt", ["clk", "en", "rst_n", "clk_out"])
    time, output = waves["time"], waves["clk_out"]
    clock = clock_frequency(time, waves["clk"], vdd, POWER_UP_RESET)
    if abs(clock - GATE_TARGET) > 2 * GATE_TOLERANCE * GATE_TARGET:
        raise BenchError(f"the gate run's clock is at {clock / 1e6:.1f} MHz, its search found "
                         f"{GATE_TARGET / 1e6:.0f} MHz")
    min_period, min_high, runts = pulse_figures(time, output, vdd)

    reset_falls = crossings(time, waves["rst_n"], vdd / 2, "fall")
    reset_rises = crossings(time, waves["rst_n"], vdd / 2, "rise")
    if reset_rises.size != 2 or reset_falls.size != 1:
        raise BenchError(f"rst_n shows {reset_falls.size} falls and {reset_rises.size} rises, expected 1 and 2")
    clock_edges = crossings(time, waves["clk"], vdd / 2, "rise")
    windows = []
    for start, end in ((time[0], reset_rises[0]), (reset_falls[0], reset_rises[1])):
        running = clock_edges[(clock_edges > start) & (clock_edges < end)]
        if running.size < 2:
            raise BenchError(f"the clock does not run while rst_n is low from {start:.4g} s")
        windows.append((running[0], end))
    reset_high = held_high(time, output, windows, VCO_PERIOD)

    enable_falls = crossings(time, waves["en"], vdd / 2, "fall")
    enable_rises = crossings(time, waves["en"], vdd / 2, "rise")
    if enable_falls.size != PHASES or enable_rises.size != PHASES:
        raise BenchError(f"en shows {enable_falls.size} falls and {enable_rises.size} rises, expected {PHASES}")
    output_edges = crossings(time, output, vdd / 2, "rise")
    clock_period = float(np.median(np.diff(clock_edges)))
    failures = 0
    for fall, rise in zip(enable_falls, enable_rises):
        late = np.sum((output_edges > fall) & (output_edges < rise))
        resumed = np.sum((output_edges > rise) & (output_edges < rise + START_CYCLES * clock_period))
        failures += int(late > STOP_PULSES or resumed == 0)
    return min_period, min_high, reset_high, runts, failures, clock


# SHARED DIVIDER PAIR
# The toggle and float runs share one ngspice session on a pair of dividers, so the kit's
# models are parsed once for the four runs.
def pair_ratios(ratios):
    """RATIOS in the pair's slot order, with N = 31 on the first divider."""
    if PAIR_FIRST not in ratios or len(ratios) != 2:
        raise BenchError(f"ratios {ratios} do not fit the divider pair")
    return (PAIR_FIRST, ratios[1 - ratios.index(PAIR_FIRST)])


def clock_pulse(period, vdd):
    return f"[ 0 {vdd} 0.2n {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e} ]"


def second_ratio_lines(ratio, vdd):
    lines = [f"alter vn1_{bit} dc={vdd * level}" for bit, level in enumerate(bits(ratio))]
    lines += [f"alter vpreset_{name} dc={0 if ratio & weight else vdd}" for name, weight in RATIO_WEIGHTS.items()]
    return lines


def pair_deck(corner):
    vdd = corner.vdd
    fmax_pair, float_pair = pair_ratios(FMAX_RATIOS), pair_ratios(FLOAT_RATIOS)
    if (fmax_pair[1] & 16) != (float_pair[1] & 16):
        raise BenchError("set3_n of the second divider must start on the same rail in every run")
    lines, conditions = [], []
    for slot, ratio in enumerate(fmax_pair):
        nodes = " ".join(f"n{slot}_{bit}" for bit in (4, 3, 2, 1, 0))
        for bit, level in enumerate(bits(ratio)):
            lines += [f"vn{slot}_{bit} n{slot}_{bit}_tie 0 dc {vdd * level}",
                      f"rn{slot}_{bit} n{slot}_{bit}_tie n{slot}_{bit} {TIE_OHMS}"]
        lines += [f"xclock{slot} clock_src vss vss vdd vdd ck{slot} sky130_fd_sc_hd__clkbuf_4",
                  f"xmmd{slot} ck{slot} {nodes} div{slot} vdd vss mmd",
                  f"xload{slot} div{slot} vss vss vdd vdd load{slot} sky130_fd_sc_hd__clkbuf_4",
                  "* estimated wire to the detector",
                  f"cload{slot} div{slot} vss 10f"]
        conditions += [f".ic v(xmmd{slot}.xcell{cell}.a)={vdd} v(xmmd{slot}.mod{cell}_n)=0" for cell in range(4)]
        conditions.append(f".ic v(xmmd{slot}.set3_n)={vdd if ratio & 16 else 0}")
    conditions.append(".ic " + " ".join(f"v(xmmd0.{node})={0 if PAIR_FIRST & weight else vdd}"
                                        for node, weight in RATIO_WEIGHTS.items()))

    # The second divider's retimed word changes between runs, and .ic cannot be altered, so
    # transmission gates preset it until just before the first clock edge.
    fixtures = []
    for name in RATIO_WEIGHTS:
        fixtures += [f"vpreset_{name} preset_{name} 0 0",
                     f"xpn_{name} preset_{name} preset xmmd1.{name} vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42",
                     f"xpp_{name} preset_{name} preset_n xmmd1.{name} vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42"]
    newline = "\n"
    return corner.preamble("divider pair for toggle and float runs", LEVELS) + f"""
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_src 0 pulse(0 {vdd} 0.2n {EDGE:.3e} {EDGE:.3e} {VCO_PERIOD / 2 - EDGE:.4e} {VCO_PERIOD:.4e})
{newline.join(lines)}
{newline.join(conditions)}

* PRESET FIXTURES
vpreset preset 0 pwl(0 {vdd} {PRESET_END:.3e} {vdd} {PRESET_END + 20e-12:.3e} 0)
vpreset_n preset_n 0 pwl(0 0 {PRESET_END:.3e} 0 {PRESET_END + 20e-12:.3e} {vdd})
{newline.join(fixtures)}

.control
set num_threads=1
.endc
.end
"""


def toggle_points():
    return [ghz * 1e9 for ghz in FMAX_POINTS_GHZ]


def fmax_run(corner, frequency):
    vdd = corner.vdd
    name = f"fmax_{toggle_points().index(frequency)}.txt"
    period = 1 / frequency
    stop = (FMAX_PERIODS * max(FMAX_RATIOS) + 4) * period
    lines = [f"alter @vclock[pulse] = {clock_pulse(period, vdd)}"]
    lines += second_ratio_lines(pair_ratios(FMAX_RATIOS)[1], vdd)
    lines += [f"tran {period / FMAX_STEPS:.4e} {stop:.4e}", f"wrdata {name} v(div0) v(div1)"]
    return name, lines


def float_run(corner, clock, name):
    vdd = corner.vdd
    period = 1 / clock
    stop = ((FLOAT_PERIODS + 1) * max(FLOAT_RATIOS) + FLOAT_MARGIN) * period
    lines = [f"alter @vclock[pulse] = {clock_pulse(period, vdd)}"]
    lines += second_ratio_lines(pair_ratios(FLOAT_RATIOS)[1], vdd)
    lines += [f"tran {period / FLOAT_STEPS:.4e} {stop:.4e}",
              f"wrdata {name} " + " ".join(f"v(ck{slot}) v(div{slot}) v(xmmd{slot}.set3_n)" for slot in (0, 1))]
    return name, lines


def run_pair(corner, clock):
    folder = corner.folder
    session = Session(pair_deck(corner), folder, "pair")

    def run(name, lines):
        (folder / name).unlink(missing_ok=True)
        session.command(*lines, "destroy all")
        return folder / name

    def toggle_point(frequency):
        return toggle_passes(corner, run(*fmax_run(corner, frequency)), frequency)

    try:
        fmax = toggle_sweep(toggle_points(), toggle_point)
        path = run(*float_run(corner, clock, "float.txt"))
        cpu = session.cpu_seconds()
    finally:
        session.close()
    return {ratio: value / 1e9 for ratio, value in fmax.items()}, float_figures(corner, path), cpu


def toggle_passes(corner, path, frequency):
    order = pair_ratios(FMAX_RATIOS)
    waves = read_wrdata(path, ["div0", "div1"])
    passed = {}
    for ratio in FMAX_RATIOS:
        edges = crossings(waves["time"], waves[f"div{order.index(ratio)}"], corner.vdd / 2, "rise")
        judged = FMAX_PERIODS * max(FMAX_RATIOS) // ratio - 1
        passed[ratio] = divides_by(edges, ratio, frequency, judged)
    return passed


def float_figures(corner, path):
    vdd = corner.vdd
    names = []
    for ratio in pair_ratios(FLOAT_RATIOS):
        names += [f"ck{ratio}", f"div{ratio}", f"set{ratio}"]
    waves = read_wrdata(path, names)
    time = waves["time"]
    departures, errors = {}, 0
    for ratio in FLOAT_RATIOS:
        clock = crossings(time, waves[f"ck{ratio}"], vdd / 2, "rise")
        if clock.size < 2:
            raise BenchError(f"ratio {ratio}: the clock does not run")
        divider = crossings(time, waves[f"div{ratio}"], vdd / 2, "rise", t_from=clock[0], t_to=clock[-1])
        if divider.size < FLOAT_PERIODS + 1:
            raise BenchError(f"ratio {ratio}: {divider.size} divider edges, need {FLOAT_PERIODS + 1}")
        counts = cycle_counts(clock, divider)
        errors += count_errors(counts, np.full(counts.size, ratio))
        rail = vdd if ratio & 16 else 0.0
        departures[ratio] = rail_departure(time, waves[f"set{ratio}"], rail, divider[0])
    return departures, errors


def bench_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(part.ru_utime + part.ru_stime for part in usage)


def main():
    corner = Corner.from_env()
    folder = corner.folder

    def counts():
        cpu = run_counts(corner)
        return count_figures(corner, folder) + (cpu,)

    def gate_and_pair():
        ring = RingSession(corner)
        try:
            search = ring_search(ring)
            search_cpu = ring.session.cpu_seconds()
        finally:
            ring.close()
        band, ratio, _, lowest = search
        gate_cpu = run_gate(corner, band, ratio)
        gate = gate_figures(corner, folder)
        clock = float_clock(lowest, FLOAT_FRACTION)
        return (search, gate, clock, search_cpu, gate_cpu) + run_pair(corner, clock)

    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(counts)
        second = pool.submit(gate_and_pair)
        errors, capture_errors, power, count_cpu = first.result()
        search, gate, clock, search_cpu, gate_cpu, fmax, (departures, float_errors), pair_cpu = second.result()

    band, fraction, hertz, lowest = search
    min_period, min_high, reset_high, runts, failures, gate_clock = gate
    figure("count_errors", errors)
    figure("capture_errors", capture_errors)
    figure("gate_band", band)
    figure("gate_vctrl_v", fraction * corner.vdd)
    figure("gate_search_mhz", hertz / 1e6)
    figure("gate_clock_mhz", gate_clock / 1e6)
    figure("min_period_ns", min_period * 1e9)
    figure("min_high_ns", min_high * 1e9)
    figure("reset_high_v", reset_high)
    figure("runts", runts)
    figure("gate_failures", failures)
    for ratio in FMAX_RATIOS:
        figure(f"fmax_n{ratio}_ghz", fmax[ratio])
    figure("fmax_ghz", min(fmax.values()))
    figure("mmd_power_mw", power)
    figure("ring_lowest_mhz", lowest / 1e6)
    figure("float_clock_mhz", clock / 1e6)
    for ratio, value in departures.items():
        figure(f"set3_departure_n{ratio}_v", value)
    figure("set3_droop_v", max(departures.values()))
    figure("float_count_errors", float_errors)

    # RUN COST
    figure("count_cpu_s", count_cpu)
    figure("search_cpu_s", search_cpu)
    figure("gate_cpu_s", gate_cpu)
    figure("pair_cpu_s", pair_cpu)
    figure("cpu_s", bench_cpu())


if __name__ == "__main__":
    run_bench(main)
