import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ramp_measure import read_columns, read_reference_log, ramp_line, VCO_COLUMNS, run_bench  # noqa: E402

SIZE_LIMIT = 100_000


def main():
    parser = argparse.ArgumentParser(description="Plot of the behavioural ramp run")
    parser.add_argument("--logs", default="build/model")
    parser.add_argument("--out", default="doc/plots/ramp_model.png")
    arguments = parser.parse_args()
    folder = Path(arguments.logs)
    vco = read_columns(folder / "ramp_vco.csv", VCO_COLUMNS)
    log = read_reference_log(folder / "ramp_ref.csv")
    line = ramp_line(log)

    time_us = vco["time_ps"] * 1e-6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.0, 5.0), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time_us, vco["freq_hz"] / 1e6, color="0.6", linewidth=0.4, label="VCO, from each period")
    upper.plot(time_us, line.frequency(vco["time_ps"] * 1e-12) / 1e6, color="tab:red",
               linewidth=1.0, linestyle="--", label="ideal line")
    upper.set_ylabel("frequency (MHz)")
    upper.legend(loc="upper left", fontsize=8)
    upper.set_title("600 to 800 MHz in 10 us, real-number model, tt parameter file", fontsize=9)
    upper.grid(alpha=0.3)

    lower.plot(log["time"] * 1e6, log["phase_error"] * 1e9, color="tab:blue", linewidth=0.6)
    lower.set_ylabel("phase error (ns)")
    lower.set_xlabel("time (us)")
    lower.set_ylim(-2.0, 2.0)
    lower.grid(alpha=0.3)

    figure.tight_layout()
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    size = out.stat().st_size
    if size > SIZE_LIMIT:
        raise SystemExit(f"plot {out} is {size} bytes, over {SIZE_LIMIT}")
    print(f"wrote {out} ({size} bytes)")


if __name__ == "__main__":
    run_bench(main)
