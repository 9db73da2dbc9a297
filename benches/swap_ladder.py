import argparse
import multiprocessing
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import BenchError, crossings, lock_error, phase_errors, read_wrdata, run_ngspice

MODELS = ROOT / "model" / "spice"
NETLISTS = ROOT / "build" / "netlist"
LEVELS = ROOT / "spice"

FREF = 50e6
RATIO = 16
TARGET = RATIO * FREF
VDD = 1.8
VCTRL_START = 0.752              # volts, 800 MHz in the glide band
PHASE_STEP = 2e-9                # reference leads the divider by this much
HOLD_LEAD = 1e-9                 # detector released this long before the first reference edge
RUN = 1.5e-6
START_RUN = 45e-9
SETTLED_CYCLES = 10
STEP = 20e-12
LOCK_LIMIT = 100e-12
FREQUENCY_LIMIT = 100.0          # ppm
WAVE_NAMES = ["refb", "div", "clk_out", "vctrl"]

# SWAP ORDER
BLOCKS = ("pfd", "cp", "mmd", "outgate", "d2s", "vco")
SWAPS = (("pfd",), ("cp",), ("mmd", "outgate"), ("d2s",), ("vco",))

# Leaf netlists and hand-written levels each block needs in transistors
TRANSISTOR_PARTS = {
    "pfd": (("pfd",), ()),
    "cp": (("cp",), ()),
    "mmd": (("div23", "mmd_retime", "mmd_bypass", "mmd_driver"), ("mmd",)),
    "outgate": (("outgate",), ()),
    "d2s": (("d2s",), ()),
    "vco": (("bias", "delay_cell", "band_cap", "band_decode"), ("vco",)),
}
STATIC_CELLS = ("loopcap", "ctrlforce", "ffdac")

# KIT MODELS AT TT
TT_PARAMETERS = (
    ".param MC_MM_SWITCH=0",
    ".param MC_PR_SWITCH=0",
    ".param corner_factor=1",
    ".param process_mc_factor=1",
    ".param mismatch_factor=1",
)
TT_MODEL_FILES = (
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def ladder():
    """Behavioural blocks of each step, from all of them down to none."""
    steps = [set(BLOCKS)]
    for swap in SWAPS:
        steps.append(steps[-1] - set(swap))
    return [tuple(block for block in BLOCKS if block in step) for step in steps]


def tt_header(pdk_root):
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise BenchError(f"no kit models under {combined}")
    lines = ["* tt", *TT_PARAMETERS]
    for name in TT_MODEL_FILES:
        path = combined / name
        if not path.is_file():
            raise BenchError(f"missing kit model file {path}")
        lines.append(f".include {path}")
    lines += [".option seed=1", ".temp 27", f".param vdd={VDD}"]
    return "\n".join(lines) + "\n"


def mixed_core(core_text, behavioural, name="pll_core_mix"):
    """The core with each listed block's instance pointed at its NAME_beh stand-in."""
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        raise BenchError(f"no behavioural model for {', '.join(sorted(unknown))}")
    if not re.search(r"^\.subckt\s+pll_core\s", core_text, re.IGNORECASE | re.MULTILINE):
        raise BenchError("core netlist holds no .subckt pll_core")
    lines, swapped = [], set()
    for line in core_text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1].lower() == "pll_core":
            line = line.replace(words[1], name, 1)
        elif head == ".ends":
            line = f".ends {name}"
        elif head.startswith("x") and words[-1].lower() in behavioural:
            block = words[-1].lower()
            if block in swapped:
                raise BenchError(f"core instantiates {block} more than once")
            swapped.add(block)
            line = " ".join(words[:-1] + [f"{block}_beh"])
        lines.append(line)
    missing = set(behavioural) - swapped
    if missing:
        raise BenchError(f"core has no instance of {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def includes(behavioural, pdk_root):
    cells = list(STATIC_CELLS)
    levels, models = [], []
    for block in BLOCKS:
        if block in behavioural:
            models.append(MODELS / f"{block}_beh.spice")
        else:
            leaves, above = TRANSISTOR_PARTS[block]
            cells += leaves
            levels += above
    paths = [Path(pdk_root) / STANDARD_CELLS]
    paths += [NETLISTS / f"{cell}.spice" for cell in cells]
    paths += [LEVELS / f"{level}.spice" for level in levels]
    paths += models
    for path in paths:
        if not path.is_file():
            hint = " (run make netlist)" if path.parent == NETLISTS else ""
            raise BenchError(f"missing netlist {path}{hint}")
    return paths


# DECK
def deck(title, paths, behavioural, run, ref_delay):
    logic = {"ratio4": 1, "ratio3": 0, "ratio2": 0, "ratio1": 0, "ratio0": 0, "b1": 0, "b0": 0,
             "force": 0, "sel1": 0, "sel0": 1, "ffsign": 0, "ffen": 0, "out_en": 1, "rst_n": 1}
    logic.update({f"ffcode{bit}": 0 for bit in range(6)})
    ties = "\n".join(f"r{net} {net} {'vdig' if level else '0'} 10" for net, level in logic.items())
    ports = " ".join(["refb", "ratio4", "ratio3", "ratio2", "ratio1", "ratio0", "b1", "b0",
                      "hold", "force", "sel1", "sel0"]
                     + [f"ffcode{bit}" for bit in (5, 4, 3, 2, 1, 0)]
                     + ["ffsign", "ffen", "out_en", "rst_n", "clk_out", "div", "wide", "vdda", "0"])
    release = ref_delay - HOLD_LEAD
    initial = f".ic v(xcore.vctrl)={VCTRL_START}"
    if "vco" not in behavioural:
        # start the ring away from its balanced point
        initial += f" v(xcore.outp)={VDD} v(xcore.outn)={0.6 * VDD:.4g}"
    included = "\n".join(f".include {path}" for path in paths)
    return f"""{title}
{included}

* SUPPLIES
vcore vdda 0 {VDD}
vbench vbench 0 {VDD}
vlogic vdig 0 {VDD}

* REFERENCE THROUGH A KIT BUFFER
vref refsrc 0 pulse(0 {VDD} {ref_delay:.4e} 100p 100p {0.5 / FREF - 100e-12:.4e} {1 / FREF:.4e})
xrefbuf refsrc 0 0 vbench vbench refb sky130_fd_sc_hd__clkbuf_4

* CONTROL WORD FROM TIE RESISTORS
{ties}

* DETECTOR HOLD
* Released just before the first reference edge, as the sequencer does, so that no step starts
* from whatever flip-flop state the operating point left in the detector.
vhold hold 0 pwl(0 {VDD} {release:.4e} {VDD} {release + 100e-12:.4e} 0)

xcore {ports} pll_core_mix

* OUTPUT LOAD
xload clk_out 0 0 vbench vbench clk_load sky130_fd_sc_hd__clkbuf_16
* estimated wire
cwire clk_out 0 50f
{initial}

.options method=trap
.control
set num_threads=1
tran {STEP:.3e} {run:.4e} 0 {STEP:.3e}
wrdata waves.txt v(refb) v(div) v(clk_out) v(xcore.vctrl)
.endc
.end
"""


# MEASUREMENT
def rising_edges(waves, name):
    edges = crossings(waves["time"], waves[name], VDD / 2, "rise")
    if edges.size < 3:
        raise BenchError(f"{name} has {edges.size} rising edges")
    return edges


def aligned_ppm(output, reference, cycles, target_hz):
    """Output frequency error over the last CYCLES reference periods, from the output phase
    interpolated at reference edges."""
    output = np.asarray(output, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if target_hz <= 0:
        raise BenchError("target frequency must be positive")
    if reference.size < cycles + 1:
        raise BenchError(f"{reference.size} reference edges, need {cycles + 1}")
    window = reference[-(cycles + 1)::cycles]
    if output.size < 2 or output[0] > window[0] or output[-1] < window[1]:
        raise BenchError("output edges do not span the last reference cycles")
    count = np.interp(window, output, np.arange(output.size))
    return float(1e6 * ((count[1] - count[0]) / (window[1] - window[0]) / target_hz - 1.0))


def settled_figures(waves, run=RUN):
    """Initial and settled detector phase error (s) and output frequency error (ppm)."""
    t_end = waves["time"][-1]
    if t_end < run * 0.999:
        raise BenchError(f"run ended at {t_end:g} s of {run:g} s")
    reference = rising_edges(waves, "refb")
    divided = rising_edges(waves, "div")
    output = rising_edges(waves, "clk_out")
    t_settled = t_end - SETTLED_CYCLES / FREF
    return {
        "initial": float(phase_errors(reference, divided)[1][0]),
        "lock": lock_error(reference, divided, t_settled),
        # The ripple that each detector pulse leaves on vbp repeats every reference cycle, so
        # the frequency is taken between reference edges, where it cancels.
        "ppm": aligned_ppm(output, reference, SETTLED_CYCLES, TARGET),
        "vctrl": float(waves["vctrl"][-1]),
    }


def locked(figures):
    return abs(figures["lock"]) <= LOCK_LIMIT and abs(figures["ppm"]) <= FREQUENCY_LIMIT


# STEP RUN
def run_step(index, behavioural, folder, pdk_root):
    folder = Path(folder) / f"step{index}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header_tt.spice").write_text(tt_header(pdk_root))
    core = folder / "pll_core_mix.spice"
    core.write_text(mixed_core((LEVELS / "pll_core.spice").read_text(), behavioural))
    paths = [folder / "header_tt.spice"] + includes(behavioural, pdk_root) + [core]
    title = f"* swap ladder step {index}"
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_start = usage.ru_utime + usage.ru_stime

    # FIRST DIVIDER EDGE
    # Same deck as the closed run with the reference edge moved past its end, so the state up
    # to the first divider edge is the closed run's own.
    run_ngspice(deck(title, paths, behavioural, START_RUN, 2 * START_RUN), folder / "start", "start")
    waves = read_wrdata(folder / "start" / "waves.txt", WAVE_NAMES)
    starts = crossings(waves["time"], waves["div"], VDD / 2, "rise")
    if starts.size < 1:
        raise BenchError("divider gave no edge in the start run")
    ref_delay = starts[0] - PHASE_STEP
    if ref_delay <= 0:
        raise BenchError(f"first divider edge at {starts[0]:g} s is too early for the step")

    # CLOSED LOOP FROM A PHASE STEP
    run_ngspice(deck(title, paths, behavioural, RUN, ref_delay), folder / "closed", "closed")
    figures = settled_figures(read_wrdata(folder / "closed" / "waves.txt", WAVE_NAMES))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu"] = usage.ru_utime + usage.ru_stime - cpu_start
    return figures


def guarded_step(arguments):
    index, behavioural, folder, pdk_root = arguments
    try:
        return index, run_step(index, behavioural, folder, pdk_root), None
    except BenchError as error:
        return index, None, str(error)


# TABLE
def table_row(index, behavioural, figures, error):
    names = " ".join(behavioural) or "none"
    if error:
        return f"| {index} | {names} | failed: {error} | | | | |"
    return (f"| {index} | {names} | {figures['initial'] * 1e12:.0f} | {figures['lock'] * 1e12:.1f} "
            f"| {figures['ppm']:.1f} | {figures['cpu']:.1f} | {'yes' if locked(figures) else 'no'} |")


TABLE_HEAD = ("| step | behavioural blocks | initial error (ps) | lock error (ps) "
              "| frequency error (ppm) | CPU (s) | locked |\n|---|---|---|---|---|---|---|")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed loop at tt, swapping one block at a "
                                     "time from behavioural stand-ins to transistors.")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "swap_ladder")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--last", type=int, default=len(SWAPS),
                        help="last step to run (the last of all is the whole transistor core)")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    options = parser.parse_args(argv)
    steps = ladder()
    if not 0 <= options.last < len(steps):
        parser.error(f"--last must lie between 0 and {len(steps) - 1}")

    # ngspice runs in each step's folder, so every included path must be absolute.
    folder = options.folder.resolve()
    work = [(index, steps[index], folder, Path(options.pdk_root).resolve())
            for index in range(options.last + 1)]
    print(TABLE_HEAD, flush=True)
    failed, unlocked = [], []
    with multiprocessing.Pool(options.jobs) as pool:
        for index, figures, error in pool.imap(guarded_step, work):
            print(table_row(index, steps[index], figures, error), flush=True)
            if error:
                failed.append(index)
            elif not locked(figures):
                unlocked.append(index)

    if failed:
        print(f"swap ladder: step {', '.join(map(str, failed))} could not be measured", file=sys.stderr)
        return 1
    if unlocked:
        print(f"swap ladder: step {', '.join(map(str, unlocked))} did not lock "
              f"({LOCK_LIMIT * 1e12:.0f} ps, {FREQUENCY_LIMIT:.0f} ppm)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
