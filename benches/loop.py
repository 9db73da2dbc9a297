import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc

from pllbench import (BenchError, Corner, crossings, figure, frequency, frequency_error_ppm,
                      lock_error, mean_power_mw, mosfet_count, phase_errors, read_wrdata,
                      run_bench, run_ngspice)

FREF = 50e6
RATIO = 16
TARGET = RATIO * FREF
MID_TAP = dict(force=1, sel1=0, sel0=1)
SECANT_STEP = 0.05               # volts
PHASE_STEP = 2e-9                # reference leads the divider by this much
RUN = 2.5e-6
SETTLED_CYCLES = 20
# 31 steps a VCO cycle at 800 MHz: the loop, not the integrator, sets the closed-loop frequency,
# and the open-loop points that do measure frequency run at 50 steps a cycle.
STEP = 40e-12
FORCED_RUN = 200e-9
FORCED_SETTLE = 40e-9
START_RUN = 45e-9
WAVE_NAMES = ["refb", "div", "clk_out", "icore", "vctrl"]
LEVELS = ("vco", "mmd", "pll_core")
ROOT = Path(__file__).resolve().parents[1]


def core_deck(corner, band, title, vctrl, run, hold, ref_delay, step=STEP, force=0, sel=(0, 1)):
    vdd = corner.vdd
    logic = {"ratio4": 1, "ratio3": 0, "ratio2": 0, "ratio1": 0, "ratio0": 0,
             "b1": band >> 1 & 1, "b0": band & 1, "hold": hold, "force": force,
             "sel1": sel[0], "sel0": sel[1], "ffsign": 0, "ffen": 0, "out_en": 1, "rst_n": 1}
    logic.update({f"ffcode{bit}": 0 for bit in range(6)})
    ties = "\n".join(f"r{name} {name} {'vdig' if level else '0'} 10" for name, level in logic.items())
    ports = " ".join(["refb", "ratio4", "ratio3", "ratio2", "ratio1", "ratio0", "b1", "b0",
                      "hold", "force", "sel1", "sel0"] + [f"ffcode{bit}" for bit in (5, 4, 3, 2, 1, 0)]
                     + ["ffsign", "ffen", "out_en", "rst_n", "clk_out", "div", "wide", "vdda", "0"])
    # ring kicked off its balanced point
    initial = f".ic v(xcore.outp)={vdd} v(xcore.outn)={0.6 * vdd:.4g}"
    if vctrl is not None:
        initial += f" v(xcore.vctrl)={vctrl:.4f}"
    return corner.preamble(title, LEVELS) + f"""
* SUPPLIES
vcore vdda 0 {vdd}
vbench vbench 0 {vdd}
vlogic vdig 0 {vdd}

* REFERENCE THROUGH A KIT BUFFER
vref refsrc 0 pulse(0 {vdd} {ref_delay:.4e} 100p 100p {0.5 / FREF - 100e-12:.4e} {1 / FREF:.4e})
xrefbuf refsrc 0 0 vbench vbench refb sky130_fd_sc_hd__clkbuf_4

* CONTROL WORD FROM TIE RESISTORS
{ties}

xcore {ports} pll_core

* OUTPUT LOAD
xload clk_out 0 0 vbench vbench clk_load sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 50f
{initial}

.control
set num_threads=1
option method=trap
tran {step:.3e} {run:.4e} 0 {step:.3e}
rusage tranpoints
wrdata waves.txt v(refb) v(div) v(clk_out) i(vcore) v(xcore.vctrl)
.endc
.end
"""


def edges_of(waves, name, vdd, t_from=0.0):
    edges = crossings(waves["time"], waves[name], vdd / 2, "rise", t_from=t_from)
    if edges.size < 3:
        raise BenchError(f"{name} has {edges.size} rising edges")
    return edges


def ring_point(corner, load, band, name, setting):
    """Open-loop ring and d2s alone at one control setting, as the oscillator bench runs it."""
    point = osc.measure_point(corner, band, f"loop_{name}", setting, load, 1 / TARGET, 1.5)
    if point["f"] is None:
        raise BenchError(f"ring gives no clock in band {band} at {name}")
    return point


def core_held(corner, band, name, vctrl, run, **controls):
    """Whole core with the detector held: divider edges and the ring clock."""
    folder = corner.folder / name
    deck = core_deck(corner, band, f"loop {name}", vctrl, run, hold=1, ref_delay=1e-6, **controls)
    run_ngspice(deck, folder, name)
    return read_wrdata(folder / "waves.txt", WAVE_NAMES)


def main():
    corner = Corner.from_env()
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    load = osc.next_stages()

    # BAND FOR 800 MHZ, AS BAND SEARCH WOULD PICK IT
    middle = {band: ring_point(corner, load, band, "mid", MID_TAP) for band in osc.BANDS}
    band = min(middle, key=lambda index: abs(middle[index]["f"] - TARGET))
    figure("band", band)

    # MEASURED VCTRL FOR 800 MHZ
    v0, f0 = middle[band]["vctrl"], middle[band]["f"]
    # the ring speeds up as vctrl falls
    v_other = v0 - SECANT_STEP if f0 < TARGET else v0 + SECANT_STEP
    other = ring_point(corner, load, band, "secant", dict(force=0, sel1=0, sel0=0, ratio=v_other / corner.vdd))
    v1, f1 = other["vctrl"], other["f"]
    if f1 == f0:
        raise BenchError("oscillator frequency does not move with vctrl")
    vstart = v0 + (TARGET - f0) * (v1 - v0) / (f1 - f0)
    figure("kvco_mhz_per_v", (f1 - f0) / (v1 - v0) / 1e6)
    figure("vctrl_start_v", vstart)

    # FORCED COUNT AGAINST THE OPEN RING
    # same step as the oscillator bench, which sets the integrator's own frequency error
    waves = core_held(corner, band, "forced", None, FORCED_RUN, force=1, sel=(0, 1),
                      step=1 / (osc.STEPS_PER_CYCLE * f0))
    divided = edges_of(waves, "div", corner.vdd, t_from=FORCED_SETTLE)
    figure("force_osc_mhz", f0 / 1e6)
    counted = RATIO * frequency(divided)
    figure("force_count_mhz", counted / 1e6)
    figure("force_count_error_mhz", abs(counted - f0) / 1e6)

    # FIRST DIVIDER EDGE FROM THE START STATE
    # Same deck as the closed run with the reference edge moved past its end, so the state up
    # to the first divider edge is the closed run's own.
    folder = corner.folder / "start"
    deck = core_deck(corner, band, "loop start", vstart, START_RUN, hold=0, ref_delay=2 * START_RUN)
    run_ngspice(deck, folder, "start")
    waves = read_wrdata(folder / "waves.txt", WAVE_NAMES)
    starts = crossings(waves["time"], waves["div"], corner.vdd / 2, "rise")
    if starts.size < 1:
        raise BenchError("divider gave no edge in the start run")
    first_divider_edge = starts[0]

    # CLOSED LOOP FROM A PHASE STEP
    ref_delay = first_divider_edge - PHASE_STEP
    if ref_delay <= 0:
        raise BenchError(f"first divider edge at {first_divider_edge:g} s is too early for the step")
    deck = core_deck(corner, band, "loop closed", vstart, RUN, hold=0, ref_delay=ref_delay)
    log = run_ngspice(deck, corner.folder / "closed", "closed")
    waves = read_wrdata(corner.folder / "closed" / "waves.txt", WAVE_NAMES)
    reference = edges_of(waves, "refb", corner.vdd)
    divided = edges_of(waves, "div", corner.vdd)
    output = edges_of(waves, "clk_out", corner.vdd)
    t_end = waves["time"][-1]
    if t_end < RUN * 0.999:
        raise BenchError(f"run ended at {t_end:g} s")
    t_settled = t_end - SETTLED_CYCLES / FREF
    first = phase_errors(reference, divided)[1][0]

    figure("step_ps", first * 1e12)
    figure("lock_error_ps", abs(lock_error(reference, divided, t_settled)) * 1e12)
    figure("freq_error_ppm", abs(frequency_error_ppm(output, TARGET, t_settled, t_end)))
    figure("power_mw", mean_power_mw(waves["time"], waves["icore"], corner.vdd, t_settled, t_end))
    figure("vctrl_final_v", waves["vctrl"][-1])

    # RUN COST
    points_line = [line for line in log.splitlines() if "Transient timepoints" in line]
    if not points_line:
        raise BenchError("ngspice printed no time-point count")
    figure("time_points", float(points_line[-1].split("=")[-1]))
    figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start)
    levels = [(ROOT / "spice" / f"{level}.spice").read_text() for level in LEVELS]
    deck_total, per_cell = mosfet_count(corner.netlist.read_text(), *levels, deck)
    figure("mosfets_core", per_cell["pll_core"])
    figure("mosfets_deck", deck_total)


if __name__ == "__main__":
    run_bench(main)
