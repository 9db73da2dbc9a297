import sys
from pathlib import Path

from pllbench import BenchError, Corner, crossings, figure, read_wrdata, run_bench
from pllbench.session import Session
from osc_figures import NoFrequency, NotSettled, ShortSwing, band_range, glide_margin, point_frequency

BANDS = (0, 1, 2, 3)
# ctrlforce's ladder taps at 13 and 26 of its 50 units bound the control window; the low end
# is the fast one
WINDOW = {"low": 13 / 50, "high": 26 / 50}
GLIDE = (600e6, 800e6)

STEPS_PER_CYCLE = 50
SKIP_EDGES = 4
MEASURED_EDGES = 6
EDGES = SKIP_EDGES + MEASURED_EDGES + 2
FIRST_GUESS = 1.6e9
# ratio of one band to the next and of the window's high end to its low end, as first guesses
BAND_STEP = 0.7
WINDOW_STEP = 0.45
LONGEST_RUN = 600e-9
ATTEMPTS = 8
ROOT = Path(__file__).resolve().parent.parent
NEXT_STAGE = ROOT / "build" / "netlist" / "d2s.spice"


def circuit(vdd):
    return "\n".join([
        "* SUPPLIES",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vvco vdd_vco 0 {vdd}",
        "",
        "* CONTROL AND BAND",
        f"vcontrol vctrl 0 {WINDOW['low'] * vdd:.6g}",
        "vb1 b1 0 0",
        "vb0 b0 0 0",
        "",
        "* OSCILLATOR AND ITS NEXT STAGE",
        "xvco vctrl vbp vbn b1 b0 outp outn vdd_vco vss vco",
        "xd2s outp outn clk_div clk_out vdd vss d2s",
        "* estimated inputs and wires of the divider and the output gate",
        "cdivider clk_div vss 15f",
        "coutput clk_out vss 25f",
        "",
        f".ic v(outp)={vdd} v(outn)={0.6 * vdd:.4g}",
    ]) + "\n"


class Ring:
    """The vco and d2s in one ngspice session; band and control level are set by alter."""

    def __init__(self, corner):
        if not NEXT_STAGE.is_file():
            raise BenchError(f"missing {NEXT_STAGE}: run make netlist")
        self.corner = corner
        deck = corner.preamble("* ring: vco with its next stage")
        deck += f".include {NEXT_STAGE}\n" + circuit(corner.vdd)
        deck += "\n".join([".control", "set num_threads=1", ".endc", ".end"]) + "\n"
        self.session = Session(deck, corner.folder, "ring")
        self.session.command("save v(clk_div) i(vvco)")

    def run(self, band, end, tmax, tstop):
        vdd = self.corner.vdd
        stem = f"ring_band{band}_{end}"
        data = self.corner.folder / f"{stem}.dat"
        if data.exists():
            data.unlink()
        self.session.command(
            f"alter vb1 dc={(band >> 1 & 1) * vdd}",
            f"alter vb0 dc={(band & 1) * vdd}",
            f"alter vcontrol dc={WINDOW[end] * vdd:.6g}",
            f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}",
            f"wrdata {data.name} v(clk_div) i(vvco)",
            "destroy all",
        )
        return read_wrdata(data, ("clk_div", "ivco"))

    def close(self):
        self.session.close()


def settled_frequency(run, vdd, guess):
    """Frequency of clk_div at CMOS levels, the run lengthened or its step shortened until
    the clock is settled and sampled at STEPS_PER_CYCLE; None where it gives no clock."""
    tmax, tstop = 1 / (STEPS_PER_CYCLE * guess), 1.3 * EDGES / guess
    for _ in range(ATTEMPTS):
        tstop = min(tstop, LONGEST_RUN)
        waves = run(tmax, tstop)
        time, clock = waves["time"], waves["clk_div"]
        try:
            hertz, _, _ = point_frequency(time, clock, vdd, SKIP_EDGES, MEASURED_EDGES)
        except NotSettled:
            tstop *= 2
            continue
        except ShortSwing as reason:
            print(f"no frequency ({reason})", file=sys.stderr)
            return None
        except NoFrequency as reason:
            if tstop >= LONGEST_RUN:
                print(f"no frequency ({reason})", file=sys.stderr)
                return None
            seen = crossings(time, clock, 0.5 * vdd, "rise")
            if seen.size >= 3:
                estimate = float((seen[-1] - seen[seen.size // 2]) / (seen.size - 1 - seen.size // 2))
                tstop = 1.3 * EDGES * estimate
                tmax = min(tmax, estimate / STEPS_PER_CYCLE)
            else:
                tstop *= 3
            continue
        if tmax > 1.25 / (STEPS_PER_CYCLE * hertz):
            tmax, tstop = 1 / (STEPS_PER_CYCLE * hertz), 1.3 * EDGES / hertz
            continue
        return hertz
    raise BenchError(f"no settled clock in {ATTEMPTS} runs")


def guess(found, band, end):
    if (band - 1, end) in found:
        return BAND_STEP * found[band - 1, end]
    if end == "high" and (band, "low") in found:
        return WINDOW_STEP * found[band, "low"]
    return FIRST_GUESS


def main():
    corner = Corner.from_env()
    ring = Ring(corner)
    found = {}
    try:
        for band in BANDS:
            for end in WINDOW:
                run = lambda tmax, tstop: ring.run(band, end, tmax, tstop)
                hertz = settled_frequency(run, corner.vdd, guess(found, band, end))
                if hertz is None:
                    print(f"band{band}_{end}_mhz: no frequency", file=sys.stderr)
                    continue
                found[band, end] = hertz
                figure(f"band{band}_{end}_mhz", hertz / 1e6)
        cpu = ring.session.cpu_seconds()
    finally:
        ring.close()

    missing = len(BANDS) * len(WINDOW) - len(found)
    figure("missing_points", missing)
    ranges = {}
    for band in BANDS:
        points = [(WINDOW[end], found.get((band, end))) for end in WINDOW]
        try:
            ranges[band] = band_range(points)
        except BenchError as reason:
            print(f"band {band}: {reason}", file=sys.stderr)
    band, margin = glide_margin(ranges, *GLIDE)
    figure("glide_margin_mhz", margin / 1e6)
    figure("glide_band", band)
    figure("cpu_s", cpu)


if __name__ == "__main__":
    run_bench(main)
