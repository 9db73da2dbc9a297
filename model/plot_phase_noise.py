import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "build/signoff/pll.sim.noise/spec/noise/tt/phase_noise.txt"
LABELS = {
    "ring": "ring devices", "bias": "bias generator", "pump": "pumps", "divider": "d2s and divider",
    "reference": "reference buffer", "output": "output driver", "free_running_ring": "ring, free running",
}


def read(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"missing {path}: run signoff sim signoff/pll.toml noise --corner tt first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# offset_hz"):
        sys.exit(f"{path} has no header line")
    names = lines[0][2:].split()[1:]
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        sys.exit(f"{path} is garbled")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise by source from the noise bench's output")
    parser.add_argument("--data", default=str(DEFAULT))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/phase_noise_tt.png"))
    arguments = parser.parse_args(argv)
    offsets, sources = read(arguments.data)

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    total = sum(value for name, value in sources.items() if name != "free_running_ring")
    axes.semilogx(offsets, 10 * np.log10(total / 2), color="black", linewidth=2, label="total in lock")
    for name, value in sources.items():
        style = "--" if name == "free_running_ring" else "-"
        axes.semilogx(offsets, 10 * np.log10(np.maximum(value, 1e-30) / 2), style, label=LABELS.get(name, name))
    axes.set_ylim(-160, -60)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {arguments.corner}, 800 MHz, N = 16 (estimate, schematic)",
                   fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.99, 0.01, f"model/plot_phase_noise.py from signoff sim signoff/pll.toml noise --corner {arguments.corner}",
                fontsize=6, ha="right", va="bottom", color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
