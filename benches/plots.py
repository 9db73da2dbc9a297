import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import BenchError, crossings, phase_errors, read_wrdata

POINTS = ("low", "lower", "mid", "upper", "high")


def figures_of(log_text):
    values = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log_text, re.MULTILINE))
    return {name: float(value) for name, value in values.items()}


def tuning(log, out, title):
    values = figures_of(Path(log).read_text())
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in range(4):
        pairs = [(values.get(f"vctrl_{point}_v"), values.get(f"band{band}_{point}_mhz")) for point in POINTS]
        pairs = [pair for pair in pairs if None not in pair]
        if len(pairs) < 2:
            raise BenchError(f"band {band} has {len(pairs)} points in {log}")
        vctrl, mhz = zip(*sorted(pairs))
        axis.plot(vctrl, mhz, "o-", label=f"band {band}")
    axis.axhspan(600, 800, color="0.9", label="glide span")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.4)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def model_errors(edges_path):
    """Phase error of a model run from its 'kind,time_ps' edge log, reference edges kind 0."""
    lines = Path(edges_path).read_text().splitlines()
    if not lines or lines[0].strip() != "kind,time_ps":
        raise BenchError(f"edge log {edges_path} lacks its header")
    rows = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    reference, divided = (rows[rows[:, 0] == kind, 1] * 1e-12 for kind in (0, 1))
    return phase_errors(reference, divided)


def lock(waves_path, out, title, vdd, model_edges=None):
    waves = read_wrdata(waves_path, ["refb", "div", "clk_out", "icore", "vctrl", "clk_div", "vbp", "vbn"])
    reference = crossings(waves["time"], waves["refb"], vdd / 2)
    divided = crossings(waves["time"], waves["div"], vdd / 2)
    instants, errors = phase_errors(reference, divided)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    top.plot(waves["time"] * 1e6, waves["vctrl"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(title, fontsize=9)
    bottom.plot(instants * 1e6, errors * 1e9, "o-", ms=2, lw=0.8, label="transistors")
    if model_edges:
        # the model's response placed on the transistor run's first reference edge
        model_instants, model_phase = model_errors(model_edges)
        shifted = instants[0] + model_instants - model_instants[0]
        bottom.plot(shifted * 1e6, model_phase * 1e9, "-", lw=0.8, color="tab:red", label="model")
        bottom.legend(fontsize=8)
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.4)
    fig.tight_layout()
    fig.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=("tuning", "lock"))
    parser.add_argument("source")
    parser.add_argument("out")
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--model", help="edge log of the model run to draw beside the lock transient")
    args = parser.parse_args()
    if args.kind == "tuning":
        tuning(args.source, args.out, args.title)
    else:
        lock(args.source, args.out, args.title, args.vdd, args.model)


if __name__ == "__main__":
    main()
