import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import (BenchError, Corner, crossings, figure, mean_power_mw, read_wrdata, run_bench,
                      run_ngspice)
from pllbench.session import Session
from divider_measure import (RATIO_WEIGHTS, captured_words, count_errors, cycle_counts,
                             divides_by, held_high, pulse_figures, rail_departure, toggle_sweep)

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
# Band and vctrl over vdd for about 785 MHz, from the osc bench's points on the resized ring.
# Band 0 does not come down to 785 MHz inside the window at ff_cold, so the glide band serves there.
CONTROL_POINT = {"tt": (0, 0.482), "ss_hot": (0, 0.423), "ff_cold": (2, 0.413)}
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
# Lower frequencies are left to the count runs at 800 MHz and the float run at the ring's lowest.
FMAX_POINTS_GHZ = (1.5, 2.25, 2.5, 3.0)    # 2.5 decides the 2.44 GHz row where 3.0 fails
FMAX_RATIOS = (8, 31)
FMAX_PERIODS = 2                 # of the longest ratio; the first is partial
FMAX_STEPS = 16                  # time steps per input cycle

# FLOATING SET3_N
# set3_n is held dynamically while the divider output is low, so the ring is taken at the bottom
# of its lowest band, where that low phase lasts longest. Frequencies are the osc bench's
# band_cover_low on the schematic, by corner and temperature, from the ring before its flicker
# resize. The resized ring's lowest band sits higher (235, 176, 365, 72 and 387 MHz), so these
# hold the node longer than the ring can and are kept.
LOWEST_RING_HZ = {("tt", 27): 182e6, ("ss_hot", 125): 148e6, ("ff_cold", -40): 268e6,
                  ("ss_hot", -40): 45e6, ("ff_cold", 125): 335e6}
FLOAT_RATIOS = (31, 15)          # set3_n held high, then held low
# Each low phase droops alike, with no build-up from one period to the next, so two whole
# periods after the first edge show the droop and its repeat.
FLOAT_PERIODS = 2                # whole divider periods judged
FLOAT_MARGIN = 4                 # input periods after the last judged edge
FLOAT_STEPS = 32                 # time steps per input cycle
PAIR_FIRST = 31                  # ratio of the first divider in every pair run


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


def ratio_points(sequence):
    """Ratio bit levels that change halfway through each expected divider period, as the
    reference's falling edge does in lock; one list of (instant, level) for each bit. Every
    list has the same length, because ngspice keeps the size of a PWL source when it is altered."""
    edge = first_edge(sequence)
    changes = [(edge - run_in(sequence) * VCO_PERIOD / 2, sequence[0])]
    for previous, word in zip(sequence, sequence[1:]):
        changes.append((edge + previous * VCO_PERIOD / 2, word))
        edge += previous * VCO_PERIOD
    while len(changes) < PWL_CHANGES:
        changes.append((edge + len(changes) * VCO_PERIOD, sequence[-1]))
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

    runs = []
    for label, sequence, states in cases():
        lines = [f"alter @vratio{bit}[pwl] = {vector(points, vdd)}"
                 for bit, points in enumerate(ratio_points(sequence))]
        lines += [f"alter vpreset_{key} dc={level:.4g}" for key, level in preset_levels(sequence, states, vdd).items()]
        stop = first_edge(sequence) + (sum(sequence) + 2) * VCO_PERIOD
        retimed = " ".join(f"v(xmmd.{name})" for name in RATIO_WEIGHTS)
        lines += [f"tran {COUNT_STEP:.4e} {stop:.4e}",
                  f"wrdata count_{label}.txt v(ck) v(div) {retimed} i(vmmd)"]
        runs.append("\n".join(lines))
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
{(newline + newline).join(runs)}
.endc
.end
"""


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


def gate_deck(corner):
    vdd = corner.vdd
    if corner.name not in CONTROL_POINT:
        raise BenchError(f"no control preset for corner {corner.name}")
    band, fraction = CONTROL_POINT[corner.name]
    falls, rises, reset_start, reset_end = gate_timeline()
    enable = [(0, 1)]
    for fall, rise in zip(falls, rises):
        enable += [(fall, 1), (fall + EDGE, 0), (rise, 0), (rise + EDGE, 1)]
    reset = [(0, 0), (POWER_UP_RESET, 0), (POWER_UP_RESET + EDGE, 1), (reset_start, 1),
             (reset_start + EDGE, 0), (reset_end, 0), (reset_end + EDGE, 1)]
    stop = reset_end + GATE_TAIL
    ratio = "\n".join(f"vratio{bit} ratio{bit} 0 {vdd * level}" for bit, level in enumerate(bits(GATE_RATIO)))
    return corner.preamble("output gate", ("vco",) + LEVELS) + f"""
vdd vdd 0 {vdd}
vss vss 0 0
vb1 b1 0 {vdd * (band >> 1 & 1)}
vb0 b0 0 {vdd * (band & 1)}
{ratio}
{buffered('enable', pwl(enable, vdd), 'en')}{buffered('reset', pwl(reset, vdd), 'rst_n')}
* bench fixture: control voltage preset from the supply
rtop vdd vctrl {CONTROL_OHMS * (1 - fraction):.6g}
rbottom vctrl vss {CONTROL_OHMS * fraction:.6g}

xvco vctrl vbp vbn b1 b0 outp outn vdd vss vco
xd2s outp outn clk_div clk vdd vss d2s
xmmd clk_div ratio4 ratio3 ratio2 ratio1 ratio0 div vdd vss mmd
xgate clk en rst_n div clk_out vdd vss outgate
xload clk_out vss vss vdd vdd clk_load sky130_fd_sc_hd__clkbuf_16
* estimated wire to the tile clock tree
cload clk_out vss 50f
* the ring starts from an unbalanced state, and the gate flops start enabled so that only
* reset holds the output at power-up
.ic v(outp)={vdd} v(outn)={0.6 * vdd:.4g} v(xgate.sync_n)=0 v(xgate.first)={vdd} v(xgate.second_n)=0

.control
set num_threads=1
tran {STEP:.4e} {stop:.4e}
wrdata gate.txt v(clk) v(en) v(rst_n) v(clk_out)
.endc
.end
"""


def gate_figures(corner, folder):
    vdd = corner.vdd
    waves = read_wrdata(folder / "gate.txt", ["clk", "en", "rst_n", "clk_out"])
    time, output = waves["time"], waves["clk_out"]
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
    return min_period, min_high, reset_high, runts, failures


# SHARED DIVIDER PAIR
# The toggle and float runs share one ngspice session on a pair of dividers, so the kit's
# models are parsed once for the four runs.
def pair_ratios(ratios):
    """RATIOS in the pair's slot order, with N = 31 on the first divider."""
    if PAIR_FIRST not in ratios or len(ratios) != 2:
        raise BenchError(f"ratios {ratios} do not fit the divider pair")
    return (PAIR_FIRST, ratios[1 - ratios.index(PAIR_FIRST)])


def float_clock(corner):
    key = (corner.name, round(corner.temp))
    if key not in LOWEST_RING_HZ:
        raise BenchError(f"no lowest ring frequency for {corner.name} at {corner.temp:g} C")
    return LOWEST_RING_HZ[key]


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
            lines.append(buffered(f"n{slot}_{bit}", f"dc {vdd * level}", f"n{slot}_{bit}").rstrip())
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


def float_run(corner):
    vdd = corner.vdd
    period = 1 / float_clock(corner)
    stop = ((FLOAT_PERIODS + 1) * max(FLOAT_RATIOS) + FLOAT_MARGIN) * period
    lines = [f"alter @vclock[pulse] = {clock_pulse(period, vdd)}"]
    lines += second_ratio_lines(pair_ratios(FLOAT_RATIOS)[1], vdd)
    lines += [f"tran {period / FLOAT_STEPS:.4e} {stop:.4e}",
              "wrdata float.txt " + " ".join(f"v(ck{slot}) v(div{slot}) v(xmmd{slot}.set3_n)" for slot in (0, 1))]
    return "float.txt", lines


def run_pair(corner):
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
        run(*float_run(corner))
    finally:
        session.close()
    return {ratio: value / 1e9 for ratio, value in fmax.items()}, float_figures(corner, folder)


def toggle_passes(corner, path, frequency):
    order = pair_ratios(FMAX_RATIOS)
    waves = read_wrdata(path, ["div0", "div1"])
    passed = {}
    for ratio in FMAX_RATIOS:
        edges = crossings(waves["time"], waves[f"div{order.index(ratio)}"], corner.vdd / 2, "rise")
        judged = FMAX_PERIODS * max(FMAX_RATIOS) // ratio - 1
        passed[ratio] = divides_by(edges, ratio, frequency, judged)
    return passed


def float_figures(corner, folder):
    vdd = corner.vdd
    names = []
    for ratio in pair_ratios(FLOAT_RATIOS):
        names += [f"ck{ratio}", f"div{ratio}", f"set{ratio}"]
    waves = read_wrdata(folder / "float.txt", names)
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


def main():
    corner = Corner.from_env()
    folder = corner.folder

    def counts():
        run_ngspice(count_deck(corner), folder, "count")
        return count_figures(corner, folder)

    def gate_and_pair():
        run_ngspice(gate_deck(corner), folder, "gate")
        return (gate_figures(corner, folder),) + run_pair(corner)

    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(counts)
        second = pool.submit(gate_and_pair)
        errors, capture_errors, power = first.result()
        gate, fmax, (departures, float_errors) = second.result()

    min_period, min_high, reset_high, runts, failures = gate
    figure("count_errors", errors)
    figure("capture_errors", capture_errors)
    figure("min_period_ns", min_period * 1e9)
    figure("min_high_ns", min_high * 1e9)
    figure("reset_high_v", reset_high)
    figure("runts", runts)
    figure("gate_failures", failures)
    for ratio in FMAX_RATIOS:
        figure(f"fmax_n{ratio}_ghz", fmax[ratio])
    figure("fmax_ghz", min(fmax.values()))
    figure("mmd_power_mw", power)
    figure("float_clock_mhz", float_clock(corner) / 1e6)
    for ratio, value in departures.items():
        figure(f"set3_departure_n{ratio}_v", value)
    figure("set3_droop_v", max(departures.values()))
    figure("float_count_errors", float_errors)


if __name__ == "__main__":
    run_bench(main)
