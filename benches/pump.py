import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from osc_figures import NoFrequency, NotSettled, glide_margin, point_frequency
from pllbench import (BenchError, Corner, crossings, figure, frequency, read_measures,
                      read_wrdata, run_bench, run_ngspice)
from pllbench.loop_fit import glide_search, inverse_quadratic
from pllbench.session import Session
from pump_measure import (calibration_error_counts, capacitance_from_admittance, charge_per_cycle,
                          check_pulse_counts, deviation_pct, drift_rate, gain_hz_per_v, hold_steps, largest_magnitude,
                          logic_level, mim_capacitance, next_secant_vctrl, offset_copy,
                          push_rate, read_operating_point, replica_tail, ripple_amplitude, signed_offset_s,
                          spur_dbc, static_offset_s)

FREF = 50e6
PERIOD = 1 / FREF
GAIN_BAND = (0, 0)               # b1 b0: band 0 has the highest gain, so the worst spur
TAPS = {"low": (0, 0), "mid": (0, 1), "high": (1, 0)}   # ctrlforce sel1 sel0
GAIN_TAPS = ("mid", "high")     # around 800 MHz in band 0 at typical
RBIAS_TAPS = ("low", "mid")
GAIN_RUN = 30e-9                 # the high tap's eight periods after the settle at ss_hot, near 550 MHz
GAIN_RUN_LONG = 70e-9            # eight periods or more of the high tap at ss and -40 C, near 150 MHz
GAIN_SETTLE = 10e-9
GAIN_EDGES = 8
LOCK_SETTLED = 40e-9
LOCK_CYCLES = 4                  # two pairs of periods, so drift and an alternating detector read apart
LOCK_RUN = LOCK_SETTLED + LOCK_CYCLES * PERIOD + 1e-9
LOCK_STEP = 20e-12               # the ripple moved 20% from 100 ps to 20 ps steps and 2% from 20 to 10 ps
HOLD_OFFSET = 3e-9
SHORT_OFFSET = 1.9e-9            # about a 2 ns detector pulse with the reset overlap
LONG_OFFSET = 3.9e-9             # about a 4 ns detector pulse
DETECTOR_PULSE = 3               # pulse timed and flag read after the first two whole cycles
WIDE_SAMPLE = (DETECTOR_PULSE - 1) * PERIOD + 1e-9 + PERIOD / 2 - 0.3e-9   # before a falling ref edge
DETECTOR_RUN = WIDE_SAMPLE + 0.5e-9
RB_PROBE = 1e-6                  # drawn out of vbp to read the bias output resistance
CHARGE_STEP = 5e-12
CHARGE_MAX_STEP = 100e-12
CHARGE_FROM = 15e-9              # every cycle from here agrees to 1e-4 fC at the five corner points
CHARGE_CYCLES = 1
FORCED_OFFSETS = {"vos_p15": 0.015, "vos_m15": -0.015}
BUFFER_INPUT = "xm21"            # the pump buffer's input on vctrl
LEVELS = ("vco",)

# output devices of cp, read as magnitudes
PUMP_DEVICES = {
    "main_sink": "@m.xcp.xm7.msky130_fd_pr__nfet_01v8[id]",
    "main_source": "@m.xcp.xm6.msky130_fd_pr__pfet_01v8_lvt[id]",
    "second_sink": "@m.xcp.xm28.msky130_fd_pr__nfet_01v8[id]",
    "second_source": "@m.xcp.xm25.msky130_fd_pr__pfet_01v8_lvt[id]",
}


HOLD_RELEASE = 0.6e-9           # before the first reference edge at 1 ns

# FEED-FORWARD CALIBRATION
COUNT_HZ = 0.78125e6            # one count of 1024 reference cycles at N = 16
PUSH_CODE = 32
# Hold rises with the push, and the count's middle comes 128 + 32 + 512 cycles later.
SHIFT_TIME = (128 + 32 + 512) * PERIOD
CAL_POINTS = {"800": (800e6, 1), "600": (600e6, 0)}     # lock point and ffsign of its push
HOLD_DELAY = 0.4e-9              # the sequencer's flop and gate after the reference edge
HOLD_QUIET = 0.5e-9              # before a reference edge, where vctrl stands still
HOLD_STEP = 100e-12
HOLD_MAX_STEP = 200e-12
GUIDE_SPAN = 1.6e-9              # from the reference edge past the end of the slowest lock pulse
GUIDE_SPACING = 100e-12
HOLD_RUN = 1e-9 + 5 * PERIOD - HOLD_QUIET + 0.1e-9
LEAK_AC_HZ = 50e3
PUSH_START = 5e-9                # ctrlforce released and ffen raised
PUSH_FROM = PUSH_START + 50e-9   # past the DAC mirrors' turn-on
PUSH_RUN = PUSH_START + 300e-9
PUSH_STEP = 100e-12
PUSH_MAX_STEP = 1e-9

# GLIDE BAND SEARCH
# The open ring with d2s and the estimated inputs of the divider and the output gate, vctrl held
# by a source. The band is chosen from the window ends as the sequencer chooses it. A parabola
# through the band's window ends and mid tap places each lock point, and two points either side
# of it give its vctrl and gain.
BANDS = (0, 1, 2, 3)             # fastest first
SEARCH_START = 2                 # the glide band is band 0 to 2 at the corners, and band 0 runs fastest
GLIDE = (600e6, 800e6)
RING_STEPS = 50                  # a period
RING_SKIP = 4                    # edges left for the ring and bias to settle
RING_EDGES = 6
RING_ATTEMPTS = 5
RING_LONGEST = 600e-9
RING_GUESS = 1e9
BRACKET_ROUNDS = 3
GAIN_SPAN = 20e-3                # between the two points either side of a lock point


def logic_sources(levels, vdd):
    return "\n".join(f"v{name} {name} 0 {vdd if level else 0}" for name, level in levels.items())


def clock(name, delay, vdd):
    return (f"v{name}src {name}src 0 pulse(0 {vdd} {delay:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} "
            f"{PERIOD:.4e})\n"
            f"x{name}buf {name}src vss vss vdd vdd {name} sky130_fd_sc_hd__clkbuf_4\n")


# OSCILLATOR GAIN AND PUMP RATIOS
def gain_deck(corner, tail, op_taps, ring_taps, run, name):
    vdd = corner.vdd
    ties = logic_sources({"force": 1, "b1": GAIN_BAND[0], "b0": GAIN_BAND[1], "up": 1, "upb": 0,
                          "dn": 1, "dnb": 0}, vdd)
    probes = " ".join(PUMP_DEVICES.values()) + " replica_tail"
    # The currents are read with both pumps switched on, the frequency with both idle, so that
    # the second pump's source and sink difference does not move vbp while the ring is timed.
    idle = f"alter vup dc=0\nalter vupb dc={vdd}\nalter vdn dc=0\nalter vdnb dc={vdd}"
    pumping = f"alter vup dc={vdd}\nalter vupb dc=0\nalter vdn dc={vdd}\nalter vdnb dc=0"
    runs = []
    for tap, (sel1, sel0) in TAPS.items():
        if tap not in op_taps and tap not in ring_taps:
            continue
        runs.append(f"""alter vsel1 dc={vdd if sel1 else 0}
alter vsel0 dc={vdd if sel0 else 0}""")
        if tap in op_taps:
            runs.append(f"""op
let replica_tail = {tail}
print {probes} v(vctrl) v(vbp) v(xcp.vbuf) > currents_{tap}.txt""")
        if tap in op_taps and tap in RBIAS_TAPS:
            runs.append(f"""alter iprobe dc={RB_PROBE:.3e}
op
print v(vbp) > probe_{tap}.txt
alter iprobe dc=0""")
        if tap in ring_taps:
            runs.append(f"""{idle}
tran 25p {run:.3e}
wrdata {name}_{tap}.txt v(outp) v(outn) v(vctrl)
{pumping}""")
    body = "\n".join(runs)
    return corner.preamble("pump gain and ratios", LEVELS) + f"""
vdd vdd 0 {vdd}
vss vss 0 0
{ties}
vsel1 sel1 0 0
vsel0 sel0 0 0

xforce force sel1 sel0 vctrl vdd vss ctrlforce
xvco vctrl vbp vbn b1 b0 outp outn vdd vss vco
xcp up upb dn dnb vctrl vbp vbn vdd vss cp
xload outp outn clk_div clk vdd vss d2s
iprobe vbp vdd 0

* Start the ring off balance, because its symmetric operating point does not oscillate.
.ic v(outp)={0.9 * vdd:.3f} v(outn)={0.45 * vdd:.3f}

.control
set num_threads=1
{body}
.endc
.end
"""


def ring_edges(path):
    waves = read_wrdata(path, ["outp", "outn", "vctrl"])
    return crossings(waves["time"], waves["outp"] - waves["outn"], 0.0, "rise", t_from=GAIN_SETTLE)


def gain_and_ratios(corner, op_taps):
    tail = replica_tail(corner.netlist.read_text(), "xbias", "xvco")
    folder = corner.folder / "gain"
    run_ngspice(gain_deck(corner, tail, op_taps, GAIN_TAPS, GAIN_RUN, "gain"), folder, "gain")
    ratios_main, ratios_second, taps = {}, {}, {}
    for tap in op_taps:
        probes = list(PUMP_DEVICES.values()) + ["replica_tail", "v(vctrl)", "v(vbp)", "v(xcp.vbuf)"]
        values = read_operating_point(folder / f"currents_{tap}.txt", probes)
        current = {key: abs(values[vector]) for key, vector in PUMP_DEVICES.items()}
        main = 0.5 * (current["main_sink"] + current["main_source"])
        second = 0.5 * (current["second_sink"] + current["second_source"])
        tail_current = abs(values["replica_tail"])
        if min(main, second, tail_current) <= 0:
            raise BenchError(f"a pump or the replica tail carries no current at the {tap} tap")
        ratios_main[tap] = main / tail_current
        ratios_second[tap] = second / main
        taps[tap] = {"vctrl": values["v(vctrl)"], "vbp": values["v(vbp)"], "vbuf": values["v(xcp.vbuf)"],
                     "main": main, "second": second,
                     "sink": current["main_sink"], "source": current["main_source"]}
        if tap in RBIAS_TAPS:
            probed = read_operating_point(folder / f"probe_{tap}.txt", ["v(vbp)"])["v(vbp)"]
            taps[tap]["rbias"] = (taps[tap]["vbp"] - probed) / RB_PROBE

    # Slow taps are timed again over the long run, so only slow corners pay for it.
    edges = {tap: ring_edges(folder / f"gain_{tap}.txt") for tap in GAIN_TAPS}
    slow = [tap for tap in GAIN_TAPS if edges[tap].size < GAIN_EDGES]
    if slow:
        run_ngspice(gain_deck(corner, tail, (), slow, GAIN_RUN_LONG, "gain_long"), folder, "gain_long")
        edges.update({tap: ring_edges(folder / f"gain_long_{tap}.txt") for tap in slow})
    points = []
    for tap in GAIN_TAPS:
        taps[tap]["frequency"] = frequency(edges[tap], minimum_edges=GAIN_EDGES)
        points.append((taps[tap]["vctrl"], taps[tap]["frequency"]))
    return gain_hz_per_v(points), ratios_main, ratios_second, taps


# LOOP IN INTEGER LOCK
def ring_loads(vbp, vbn, tag=""):
    return "\n".join(f"xstage{index}{tag} vdd vss stage{index}p{tag} stage{index}n{tag} {vbp} {vbn} "
                     f"vdd vss delay_cell" for index in range(1, 5))


def hold_release(names, vdd):
    # Detectors start in whatever state the operating point leaves, and one that powers up with dn
    # high reads the offset a period the other way. Hold them until just before the first
    # reference edge, as the sequencer does.
    return "\n".join(f"v{name} {name} 0 pwl(0 {vdd} {HOLD_RELEASE:.3e} {vdd} {HOLD_RELEASE + 50e-12:.3e} 0)"
                     for name in names)


def buffered_hold_release(vdd):
    # Under the charge deck's tight tolerance a source's edge on hold stopped one ss_hot mismatch
    # sample with a time step too small at the release, so that deck drives hold through a kit
    # buffer.
    return (f"vholdsrc holdsrc 0 pwl(0 {vdd} {HOLD_RELEASE:.3e} {vdd} {HOLD_RELEASE + 50e-12:.3e} 0)\n"
            f"xholdbuf holdsrc vss vss vdd vdd hold sky130_fd_sc_hd__clkbuf_4")


def loop_deck(corner, vctrl_mid):
    vdd = corner.vdd
    ties = logic_sources({"force": 0, "sel1": 0, "sel0": 1, "ffen": 0, "ffsign": 0,
                          **{f"ffcode{bit}": 0 for bit in range(6)}}, vdd)
    return corner.preamble("pump loop in integer lock") + f"""
vdd vdd 0 {vdd}
vss vss 0 0
{ties}
{hold_release(("hold",), vdd)}
{clock("ref", 1e-9, vdd)}{clock("div", 1e-9, vdd)}
xpfd ref div hold up upb dn dnb wide vdd vss pfd
xcp up upb dn dnb vctrl vbp vbn vdd vss cp
xloopcap vctrl vbp vdd loopcap
xbias vctrl vbp vbn vdd vss bias
xforce force sel1 sel0 vctrl vdd vss ctrlforce
xffdac ffcode5 ffcode4 ffcode3 ffcode2 ffcode1 ffcode0 ffsign ffen vbn vctrl vdd vss ffdac
.ic v(vctrl)={vctrl_mid:.4f}

* RING STAGES AS BIAS LOAD
* The stages are held still, because a running ring needs far finer steps and its kickback
* lies far above the reference. The bias cell rings without this load.
{ring_loads("vbp", "vbn")}

.control
set num_threads=1
tran {LOCK_STEP:.3e} {LOCK_RUN:.3e}
wrdata lock.txt v(vbp) v(vctrl) v(up) v(dn)
.endc
.end
"""


def loop_ripple(corner, vctrl_mid, gain):
    folder = corner.folder / "lock"
    run_ngspice(loop_deck(corner, vctrl_mid), folder, "lock")
    waves = read_wrdata(folder / "lock.txt", ["vbp", "vctrl", "up", "dn"])
    if waves["time"][-1] < LOCK_RUN * 0.999:
        raise BenchError(f"lock run ended at {waves['time'][-1]:g} s")
    ripple = ripple_amplitude(waves["time"], waves["vbp"], FREF, LOCK_SETTLED, LOCK_RUN)
    pulses = crossings(waves["time"], waves["up"], corner.vdd / 2, "rise", t_from=LOCK_SETTLED)
    if pulses.size < LOCK_CYCLES:
        raise BenchError(f"only {pulses.size} up pulses in the settled part of the lock run")
    settled = waves["time"] >= LOCK_SETTLED
    drift = np.polyfit(waves["time"][settled], waves["vctrl"][settled], 1)[0]
    return {
        "spur_dbc": spur_dbc(gain, ripple, FREF),
        "ripple_vbp_uv": ripple * 1e6,
        "vctrl_drift_mv_per_us": drift * 1e-3,
    }


# HOLD AND WIDE FLAG
def detector_deck(corner, vctrl_mid):
    vdd = corner.vdd
    clocks = "".join(clock(name, delay, vdd) for name, delay in (
        ("refh", 1e-9), ("divh", 1e-9 + HOLD_OFFSET),
        ("refs", 1e-9), ("divs", 1e-9 + SHORT_OFFSET),
        ("refl", 1e-9), ("divl", 1e-9 + LONG_OFFSET)))
    copies = []
    for tag in ("h", "s", "l"):
        copies.append(f"xpfd{tag} ref{tag} div{tag} hold{tag} up{tag} upb{tag} dn{tag} dnb{tag} wide{tag} "
                      f"vdd vss pfd\n"
                      f"xcp{tag} up{tag} upb{tag} dn{tag} dnb{tag} vpark vpark vbn vdd vss cp")
    parked = "\n".join(copies)
    half, pulse = vdd / 2, DETECTOR_PULSE
    return corner.preamble("pump hold and wide flag") + f"""
vdd vdd 0 {vdd}
vss vss 0 0
vholdh holdh 0 {vdd}
{hold_release(("holds", "holdl"), vdd)}
{clocks}
* PUMP BIAS AT MID WINDOW
vpark vpark 0 {vctrl_mid:.4f}
xbias vpark vbp vbn vdd vss bias
{ring_loads("vbp", "vbn")}

* DETECTORS, PUMPS PARKED ON A FIXED NODE
{parked}

.control
set num_threads=1
tran 100p {DETECTOR_RUN:.3e}
meas tran hold_up_max_v max v(uph) from=10n to={DETECTOR_RUN:.3e}
meas tran hold_dn_max_v max v(dnh) from=10n to={DETECTOR_RUN:.3e}
meas tran short_pulse trig v(ups) val={half} rise={pulse} targ v(ups) val={half} fall={pulse}
meas tran long_pulse trig v(upl) val={half} rise={pulse} targ v(upl) val={half} fall={pulse}
meas tran wide_short find v(wides) at={WIDE_SAMPLE:.4e}
meas tran wide_long find v(widel) at={WIDE_SAMPLE:.4e}
wrdata detector.txt v(ups) v(upl) v(dns) v(dnl)
.endc
.end
"""


def detector_flags(corner, vctrl_mid):
    folder = corner.folder / "detector"
    log = run_ngspice(detector_deck(corner, vctrl_mid), folder, "detector")
    values = read_measures(log, ["hold_up_max_v", "hold_dn_max_v", "short_pulse", "long_pulse",
                                 "wide_short", "wide_long"])
    waves = read_wrdata(folder / "detector.txt", ["ups", "upl", "dns", "dnl"])
    check_pulse_counts(waves["time"], {key: waves[key] for key in ("ups", "upl", "dns", "dnl")},
                       corner.vdd / 2, DETECTOR_PULSE)
    return {
        "hold_up_max_v": values["hold_up_max_v"],
        "hold_dn_max_v": values["hold_dn_max_v"],
        "wide_pulse_short_ns": values["short_pulse"] * 1e9,
        "wide_pulse_long_ns": values["long_pulse"] * 1e9,
        "wide_at_2ns": logic_level(values["wide_short"], corner.vdd),
        "wide_at_4ns": logic_level(values["wide_long"], corner.vdd),
    }


# NET CHARGE AT ZERO PHASE ERROR
def charge_deck(corner, vctrl_mid, forced):
    """ref and div in phase into one detector and pump per case, vctrl held at mid window by a
    source whose current is the pump's net charge. The forced-offset cases use copies of cp."""
    vdd = corner.vdd
    netlist = corner.netlist.read_text()
    copies = "".join(offset_copy(netlist, "cp", BUFFER_INPUT, "vctrl", offset, f"cp_{tag}")
                     for tag, offset in forced.items())
    cases = {"nominal": "cp", **{tag: f"cp_{tag}" for tag in forced}}
    blocks = []
    for tag, cell in cases.items():
        stages = ring_loads(f"vbp_{tag}", f"vbn_{tag}", f"_{tag}")
        blocks.append(f"""xpfd_{tag} ref div hold up_{tag} upb_{tag} dn_{tag} dnb_{tag} wide_{tag} vdd vss pfd
xcp_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} vctrl_{tag} vbp_{tag} vbn_{tag} vdd vss {cell}
xbias_{tag} vctrl_{tag} vbp_{tag} vbn_{tag} vdd vss bias
{stages}
vheld_{tag} vctrl_{tag} 0 {vctrl_mid:.4f}""")
    cases_text = "\n\n".join(blocks)
    saved = " ".join(f"i(vheld_{tag})" for tag in cases) + " v(up_nominal) v(dn_nominal)"
    run = CHARGE_FROM + CHARGE_CYCLES * PERIOD + 0.5e-9
    return corner.preamble("pump net charge at zero phase error") + f"""
vdd vdd 0 {vdd}
vss vss 0 0
{buffered_hold_release(vdd)}
{clock("ref", 1e-9, vdd)}{clock("div", 1e-9, vdd)}
* FORCED-OFFSET COPIES OF CP
{copies}
* ONE DETECTOR, PUMP AND BIAS A CASE
{cases_text}

* The net charge is tens of aC against pulses of a few fC. A tight charge tolerance sets the
* steps through each pulse, and away from the edges they grow to the maximum step.
.options reltol=1e-4 chgtol=1e-18

.control
set num_threads=1
tran {CHARGE_STEP:.3e} {run:.4e} 0 {CHARGE_MAX_STEP:.3e}
wrdata charge.txt {saved}
.endc
.end
""", list(cases)


def net_charges(corner, vctrl_mid, forced):
    folder = corner.folder / "charge"
    deck, cases = charge_deck(corner, vctrl_mid, forced)
    run_ngspice(deck, folder, "charge")
    waves = read_wrdata(folder / "charge.txt", cases + ["up", "dn"])
    edges = int((waves["time"][-1] - 1e-9) / PERIOD) + 1
    check_pulse_counts(waves["time"], {"up": waves["up"], "dn": waves["dn"]}, corner.vdd / 2, edges)
    # A source reads positive for current into its + terminal, so charge that the pump puts on vctrl.
    return {tag: charge_per_cycle(waves["time"], waves[tag], PERIOD, CHARGE_FROM, CHARGE_CYCLES)
            for tag in cases}


# VCTRL UNDER HOLD FOR THE FEED-FORWARD CALIBRATION
def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# GLIDE BAND AND LOCK POINTS
def open_ring_deck(corner):
    vdd = corner.vdd
    return corner.preamble("pump open ring for the glide band", LEVELS) + f"""
vdd vdd 0 {vdd}
vss vss 0 0
vb1 b1 0 0
vb0 b0 0 0
vpoint vctrl 0 {0.4 * vdd:.4f}

xvco vctrl vbp vbn b1 b0 outp outn vdd vss vco
xload outp outn clk_div clk vdd vss d2s
* estimated inputs and wires of the divider and the output gate
cinputdiv clk_div vss 15f
cinputout clk vss 25f

.nodeset v(vbn)=0.7 v(vbp)={0.4 * vdd:.4f}
.ic v(outp)={vdd} v(outn)={0.6 * vdd:.4g} v(xvco.ring1p)={vdd} v(xvco.ring1n)={0.6 * vdd:.4g}
+ v(xvco.ring2p)={vdd} v(xvco.ring2n)={0.6 * vdd:.4g} v(xvco.ring3p)={vdd} v(xvco.ring3n)={0.6 * vdd:.4g}

.control
set num_threads=1
.endc
.end
"""


class OpenRing:
    """The ring in one ngspice session, timed at a band and a held vctrl."""

    def __init__(self, corner):
        self.corner = corner
        self.folder = corner.folder / "glide"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.session = Session(open_ring_deck(corner), self.folder, "open_ring")
        self.session.command("save v(clk_div)")
        self.runs = 0

    def frequency(self, band, vctrl, guess):
        """Frequency of clk_div, or None where the ring gives no clock. A run that is too short,
        too coarse for the clock it finds or not yet settled is run again."""
        vdd = self.corner.vdd
        self.session.command(f"alter vb1 dc={(band >> 1 & 1) * vdd}", f"alter vb0 dc={(band & 1) * vdd}",
                             f"alter vpoint dc={vctrl:.5f}")
        periods = 1.3 * (RING_SKIP + RING_EDGES + 2)
        step, stop = 1 / (RING_STEPS * guess), periods / guess
        data = self.folder / "ring.txt"
        for _ in range(RING_ATTEMPTS):
            stop = min(stop, RING_LONGEST)
            data.unlink(missing_ok=True)
            self.session.command(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", "wrdata ring.txt v(clk_div)",
                                 "destroy all")
            self.runs += 1
            waves = read_wrdata(data, ["clk_div"])
            try:
                hertz, _, _ = point_frequency(waves["time"], waves["clk_div"], vdd, RING_SKIP, RING_EDGES)
            except NotSettled:
                stop *= 2
                continue
            except NoFrequency:
                if stop >= RING_LONGEST:
                    return None
                seen = crossings(waves["time"], waves["clk_div"], 0.5 * vdd, "rise")
                if seen.size >= 3:
                    period = float(np.mean(np.diff(seen[seen.size // 2:])))
                    step, stop = min(step, period / RING_STEPS), periods * period
                else:
                    stop *= 3
                continue
            if step > 1.25 / (RING_STEPS * hertz):
                step = 1 / (RING_STEPS * hertz)
                continue
            return hertz
        raise BenchError(f"band {band} at {vctrl:.4f} V did not settle in {RING_ATTEMPTS} runs")

    def close(self):
        self.session.close()


def glide_points(ring, taps):
    """Glide band, its margin and, at each calibration lock point, vctrl and the ring's signed
    gain in Hz/V, timed on RING. TAPS holds the window taps' vctrl."""
    ends = {"fast": taps["low"]["vctrl"], "slow": taps["high"]["vctrl"]}
    measured = {}

    def window(band):
        fast = ring.frequency(band, ends["fast"], RING_GUESS)
        # A band that misses the top of the glide cannot win, whatever its low end.
        if not fast or fast <= GLIDE[1]:
            return 0.0, fast or 0.0
        slow = ring.frequency(band, ends["slow"], GLIDE[0])
        measured[band] = (fast, slow)
        return slow or 0.0, fast

    ranges = glide_search(window, BANDS, SEARCH_START, *GLIDE)
    band, margin = glide_margin(ranges, *GLIDE)
    if margin <= 0:
        raise BenchError("no band holds 600 to 800 MHz, so the sequencer would stop with cal_fail")
    fast, slow = measured[band]
    middle = ring.frequency(band, taps["mid"]["vctrl"], (fast + slow) / 2)
    if middle is None:
        raise BenchError(f"band {band} gives no clock at the mid tap")
    curve = [(fast, ends["fast"]), (middle, taps["mid"]["vctrl"]), (slow, ends["slow"])]

    found = {}
    for tag, (target, _) in CAL_POINTS.items():
        centre = inverse_quadratic(curve, target)
        for _ in range(BRACKET_ROUNDS):
            either_side = []
            for volts in (centre - GAIN_SPAN / 2, centre + GAIN_SPAN / 2):
                hertz = ring.frequency(band, volts, target)
                if hertz is None:
                    raise BenchError(f"band {band} gives no clock at {volts:.4f} V")
                either_side.append((volts, hertz))
            centre = next_secant_vctrl(either_side, target)
            if min(hertz for _, hertz in either_side) <= target <= max(hertz for _, hertz in either_side):
                break
        else:
            raise BenchError(f"band {band}: no two points {GAIN_SPAN * 1e3:.0f} mV apart bracket "
                             f"{target / 1e6:.0f} MHz after {BRACKET_ROUNDS} rounds")
        found[tag] = {"vctrl": centre, "gain": gain_hz_per_v(either_side)}
    return band, margin, found


def around_vctrl(tag, vctrl_node, ffsign):
    """The circuits that the loop has on vctrl, with ctrlforce open and ffdac off at the push code."""
    stages = ring_loads(f"vbp_{tag}", f"vbn_{tag}", f"_{tag}")
    return f"""xcp_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} {vctrl_node} vbp_{tag} vbn_{tag} vdd vss cp
xloopcap_{tag} {vctrl_node} vbp_{tag} vdd loopcap
xbias_{tag} {vctrl_node} vbp_{tag} vbn_{tag} vdd vss bias
xforce_{tag} force sel1 sel0 {vctrl_node} vdd vss ctrlforce
xffdac_{tag} ffcode5 ffcode4 ffcode3 ffcode2 ffcode1 ffcode0 {ffsign} ffen vbn_{tag} {vctrl_node} vdd vss ffdac
{stages}"""


def push_ties(vdd):
    code = {f"ffcode{bit}": PUSH_CODE >> bit & 1 for bit in range(6)}
    return logic_sources({"force": 0, "sel1": 0, "sel0": 1, "ffen": 0, "signhigh": 1, "signlow": 0,
                          **code}, vdd)


def calibration_point(tag, sign):
    """Held detector and the circuits on vctrl at one calibration point."""
    return f"""xpfd_{tag} ref div hold up_{tag} upb_{tag} dn_{tag} dnb_{tag} wide_{tag} vdd vss pfd
{around_vctrl(tag, f"vctrl_{tag}", "signhigh" if sign else "signlow")}"""


def leak_deck(corner, points):
    vdd = corner.vdd
    cases = "\n\n".join(f"""{calibration_point(tag, sign)}
vheld_{tag} vctrl_{tag} 0 dc {points[tag]["vctrl"]:.5f} ac 1""" for tag, (_, sign) in CAL_POINTS.items())
    tags = list(CAL_POINTS)
    leak = "\n".join(f"let leak_{tag} = vheld_{tag}#branch" for tag in tags)
    admittance = "\n".join(f"let susceptance_{tag} = imag(vheld_{tag}#branch)" for tag in tags)
    return corner.preamble("pump leakage onto held vctrl") + f"""
vdd vdd 0 {vdd}
vss vss 0 0
{push_ties(vdd)}
{logic_sources({"hold": 1, "ref": 0, "div": 0}, vdd)}

* HELD DETECTOR AND VCTRL AT EACH LOCK POINT
{cases}

.control
set num_threads=1
op
{leak}
print {" ".join(f"leak_{tag}" for tag in tags)} > leak.txt
ac lin 1 {LEAK_AC_HZ:.4e} {LEAK_AC_HZ:.4e}
{admittance}
print {" ".join(f"susceptance_{tag}" for tag in tags)} > admittance.txt
.endc
.end
"""


def hold_deck(corner, points):
    vdd = corner.vdd
    rise = 1e-9 + 2 * PERIOD + HOLD_DELAY
    fall = 1e-9 + 4 * PERIOD + HOLD_DELAY
    cases = "\n\n".join(calibration_point(tag, sign) for tag, (_, sign) in CAL_POINTS.items())
    initial = " ".join(f"v(vctrl_{tag})={points[tag]['vctrl']:.5f}" for tag in CAL_POINTS)
    corners = [edge + offset for edge in 1e-9 + PERIOD * np.arange(1, 5)
               for offset in np.arange(0, GUIDE_SPAN + 1e-15, GUIDE_SPACING)]
    guide = " ".join(f"{instant:.5e} 0" for instant in corners)
    saved = " ".join(f"v(vctrl_{tag})" for tag in CAL_POINTS)
    return corner.preamble("pump hold edges on a floating vctrl") + f"""
vdd vdd 0 {vdd}
vss vss 0 0
{push_ties(vdd)}
{clock("ref", 1e-9, vdd)}{clock("div", 1e-9, vdd)}
* HOLD THROUGH A KIT BUFFER
* Released before the first reference edge, raised after the third and dropped after the fifth.
vholdsrc holdsrc 0 pwl(0 {vdd} {HOLD_RELEASE:.4e} {vdd} {HOLD_RELEASE + 100e-12:.4e} 0 {rise:.4e} 0
+ {rise + 100e-12:.4e} {vdd} {fall:.4e} {vdd} {fall + 100e-12:.4e} 0)
xholdbuf holdsrc vss vss vdd vdd hold sky130_fd_sc_hd__clkbuf_4

* STEP GUIDE
* The up and dn halves of a lock pulse move vctrl by tens of uV each, and 200 ps steps through
* them leave up to 30 uV in a cycle's change at ss, -40 C. This source's breakpoints keep the
* steps short through each pulse, and the steps then read within 0.1 uV of a fixed 20 ps run.
vguide guide 0 pwl(0 0 {guide})

* LOOP AROUND VCTRL AT EACH LOCK POINT
{cases}
.ic {initial}

.control
set num_threads=1
tran {HOLD_STEP:.3e} {HOLD_RUN:.4e} 0 {HOLD_MAX_STEP:.3e}
wrdata hold.txt {saved} v(hold) v(up_800) v(dn_800)
.endc
.end
"""


def push_deck(corner):
    """Both calibration pushes from ctrlforce's mid tap, one copy of the circuits on vctrl for each
    ffsign, with the detector held."""
    vdd = corner.vdd
    code = {f"ffcode{bit}": PUSH_CODE >> bit & 1 for bit in range(6)}
    ties = logic_sources({"sel1": 0, "sel0": 1, "signhigh": 1, "signlow": 0, "hold": 1, "ref": 0, "div": 0,
                          **code}, vdd)
    cases = "\n\n".join(calibration_point(tag, sign) for tag, sign in (("high", 1), ("low", 0)))
    return corner.preamble("pump ffdac push from the mid tap") + f"""
vdd vdd 0 {vdd}
vss vss 0 0
{ties}

* FORCE RELEASED AND FFDAC ENABLED THROUGH KIT BUFFERS
vforcesrc forcesrc 0 pwl(0 {vdd} {PUSH_START:.4e} {vdd} {PUSH_START + 100e-12:.4e} 0)
xforcebuf forcesrc vss vss vdd vdd force sky130_fd_sc_hd__clkbuf_4
venablesrc enablesrc 0 pwl(0 0 {PUSH_START:.4e} 0 {PUSH_START + 100e-12:.4e} {vdd})
xenablebuf enablesrc vss vss vdd vdd ffen sky130_fd_sc_hd__clkbuf_4

* HELD DETECTOR AND VCTRL FOR EACH SIGN
{cases}

.control
set num_threads=1
tran {PUSH_STEP:.3e} {PUSH_RUN:.4e} 0 {PUSH_MAX_STEP:.3e}
wrdata push.txt v(vctrl_high) v(vctrl_low)
.endc
.end
"""


def push_rates(corner):
    """vctrl's slope in V/s with ffsign high and low."""
    folder = corner.folder / "push"
    run_ngspice(push_deck(corner), folder, "push")
    waves = read_wrdata(folder / "push.txt", ["high", "low"])
    if waves["time"][-1] < PUSH_RUN * 0.999:
        raise BenchError(f"push run ended at {waves['time'][-1]:g} s")
    return {tag: push_rate(waves["time"], waves[tag], PUSH_FROM, PUSH_RUN) for tag in ("high", "low")}


def calibration_hold(corner, points):
    tags = list(CAL_POINTS)
    folder = corner.folder / "calibration"

    run_ngspice(leak_deck(corner, points), folder, "leak")
    leak = read_operating_point(folder / "leak.txt", [f"leak_{tag}" for tag in tags])
    susceptance = read_operating_point(folder / "admittance.txt", [f"susceptance_{tag}" for tag in tags])

    run_ngspice(hold_deck(corner, points), folder, "hold")
    waves = read_wrdata(folder / "hold.txt", [f"vctrl_{tag}" for tag in tags] + ["hold", "up", "dn"])
    quiet = 1e-9 + PERIOD * np.arange(1, 6) - HOLD_QUIET
    for tag in tags:
        point = points[tag]
        point["capacitance"] = capacitance_from_admittance(susceptance[f"susceptance_{tag}"], LEAK_AC_HZ)
        point["drift"] = drift_rate(leak[f"leak_{tag}"], point["capacitance"])
        point["rise"], point["fall"] = hold_steps(waves["time"], waves[f"vctrl_{tag}"], quiet)
        # The falling edge comes when the loop closes to lock again, so only the rising one
        # enters the reading.
        point["shift"] = point["rise"] + point["drift"] * SHIFT_TIME
    high, low = points["800"], points["600"]
    errors = {
        "800": calibration_error_counts(high["shift"], 0.0, high["gain"], low["gain"], COUNT_HZ),
        "600": calibration_error_counts(0.0, low["shift"], high["gain"], low["gain"], COUNT_HZ),
        "both": calibration_error_counts(high["shift"], low["shift"], high["gain"], low["gain"], COUNT_HZ),
    }
    return points, errors


def main():
    corner = Corner.from_env()
    netlist = corner.netlist.read_text()
    for cell in ("pfd", "cp", "loopcap", "ffdac", "bias", "ctrlforce", "delay_cell", "d2s"):
        if not re.search(rf"^\.subckt\s+{cell}\b", netlist, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"netlist {corner.netlist} lacks cell {cell}")

    # A mismatch sample carries a seed and is judged only on the buffer offset, the static
    # offset and the spur.
    if corner.seed:
        gain, _, _, taps = gain_and_ratios(corner, GAIN_TAPS)
        figure("buffer_offset_mv", 1e3 * (taps["mid"]["vctrl"] - taps["mid"]["vbuf"]))
        charge = net_charges(corner, taps["mid"]["vctrl"], {})["nominal"]
        figure("net_charge_fc", charge * 1e15)
        figure("static_offset_ps", static_offset_s(charge, taps["mid"]["main"]) * 1e12)
        figure("static_offset_signed_ps", signed_offset_s(charge, taps["mid"]["main"]) * 1e12)
        figure("spur_dbc", loop_ripple(corner, taps["mid"]["vctrl"], gain)["spur_dbc"])
        return

    gain, ratios_main, ratios_second, taps = gain_and_ratios(corner, tuple(TAPS))
    figure("kvco_mhz_per_v", abs(gain) / 1e6)
    for tap in TAPS:
        figure(f"vctrl_{tap}_v", taps[tap]["vctrl"])
    for tap in GAIN_TAPS:
        figure(f"f_{tap}_mhz", taps[tap]["frequency"] / 1e6)
    for tap in TAPS:
        figure(f"ratio_main_tail_{tap}", ratios_main[tap])
    for tap in TAPS:
        figure(f"ratio_second_main_{tap}", ratios_second[tap])
    figure("ratio_main_dev_pct", abs(deviation_pct(ratios_main)))
    figure("ratio_second_dev_pct", abs(deviation_pct(ratios_second)))
    figure("icp_ua", taps["mid"]["main"] * 1e6)
    figure("icp_second_ua", taps["mid"]["second"] * 1e6)
    figure("updown_mismatch_pct", 100 * (taps["mid"]["sink"] / taps["mid"]["source"] - 1))
    figure("rbias_kohm", taps["mid"]["rbias"] / 1e3)
    figure("buffer_offset_mv", 1e3 * (taps["mid"]["vctrl"] - taps["mid"]["vbuf"]))
    figure("icp_low_ua", taps["low"]["main"] * 1e6)
    figure("rbias_low_kohm", taps["low"]["rbias"] / 1e3)
    figure("c1_pf", mim_capacitance(netlist, "loopcap", "vctrl") * 1e12)
    figure("c2_pf", mim_capacitance(netlist, "loopcap", "vbp") * 1e12)

    charges = net_charges(corner, taps["mid"]["vctrl"], FORCED_OFFSETS)
    figure("net_charge_fc", charges["nominal"] * 1e15)
    for tag in FORCED_OFFSETS:
        figure(f"net_charge_{tag}_fc", charges[tag] * 1e15)
    figure("static_offset_ps", static_offset_s(charges["nominal"], taps["mid"]["main"]) * 1e12)
    figure("static_offset_signed_ps", signed_offset_s(charges["nominal"], taps["mid"]["main"]) * 1e12)
    _, forced = largest_magnitude({tag: charges[tag] for tag in FORCED_OFFSETS})
    figure("static_offset_vos_ps", static_offset_s(forced, taps["mid"]["main"]) * 1e12)

    results = loop_ripple(corner, taps["mid"]["vctrl"], gain)
    results.update(detector_flags(corner, taps["mid"]["vctrl"]))
    for name, value in results.items():
        figure(name, value)

    # FEED-FORWARD DAC SIGN
    rates = push_rates(corner)
    figure("ffdac_rise_kv_per_s", rates["high"] / 1e3)
    figure("ffdac_fall_kv_per_s", -rates["low"] / 1e3)

    # FEED-FORWARD CALIBRATION UNDER HOLD
    started = child_cpu()
    ring = OpenRing(corner)
    try:
        band, margin, points = glide_points(ring, taps)
    finally:
        ring.close()
    figure("cal_glide_band", band)
    figure("cal_glide_margin_mhz", margin / 1e6)
    figure("cal_ring_runs", ring.runs)
    figure("cal_search_cpu_s", child_cpu() - started)
    points, errors = calibration_hold(corner, points)
    for tag, point in points.items():
        figure(f"cal_vctrl_{tag}_v", point["vctrl"])
        figure(f"cal_kvco_{tag}_mhz_per_v", point["gain"] / 1e6)
        figure(f"cal_c_vctrl_{tag}_pf", point["capacitance"] * 1e12)
        figure(f"cal_drift_{tag}_uv_per_us", point["drift"])
        figure(f"cal_hold_rise_{tag}_uv", point["rise"] * 1e6)
        figure(f"cal_hold_fall_{tag}_uv", point["fall"] * 1e6)
        figure(f"cal_error_{tag}_counts", errors[tag])
    figure("cal_error_counts", errors["both"])
    figure("cal_cpu_s", child_cpu() - started)


if __name__ == "__main__":
    run_bench(main)
