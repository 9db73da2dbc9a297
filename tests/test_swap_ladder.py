from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

import swap_ladder
from pllbench import BenchError
from swap_ladder import (BLOCKS, SWAPS, TT_MODEL_FILES, aligned_ppm, ladder, locked,
                         mixed_core, settled_figures, table_row, tt_header)

CORE = """.subckt pll_core ref div_in vdd vss
+ clk_out
* DETECTOR
xpfd ref div hold up upb dn dnb wide vdd vss pfd
xcp up upb dn dnb vctrl vbp vbn vdd vss cp
xloopcap vctrl vbp vdd loopcap
xvco vctrl vbp vbn b1 b0 outp outn vdd vss vco
.ends pll_core
"""


def sine_clock(time, frequency_hz, delay, vdd=1.8):
    return 0.5 * vdd * (1 + np.sin(2 * np.pi * frequency_hz * (time - delay)))


def waves(div_delay=30e-12, output_ppm=50.0, run=400e-9, step=2e-12):
    time = np.arange(0, run + step / 2, step)
    return {
        "time": time,
        "refb": sine_clock(time, 50e6, 1e-9),
        "div": sine_clock(time, 50e6, 1e-9 + div_delay),
        "clk_out": sine_clock(time, 800e6 * (1 + output_ppm * 1e-6), 0.1e-9),
        "vctrl": np.full(time.size, 0.75),
    }


# LADDER
def test_ladder_starts_behavioural_and_swaps_in_order():
    steps = ladder()
    assert steps[0] == BLOCKS
    assert steps[-1] == ()
    assert len(steps) == len(SWAPS) + 1
    for before, after, swap in zip(steps, steps[1:], SWAPS):
        assert set(before) - set(after) == set(swap)
        assert set(after) <= set(before)
    assert steps[1] == ("cp", "mmd", "outgate", "d2s", "vco")
    assert steps[3] == ("d2s", "vco")


# CORE GENERATOR
def test_mixed_core_points_listed_blocks_at_stand_ins():
    text = mixed_core(CORE, ("pfd", "vco"))
    lines = text.splitlines()
    assert lines[0] == ".subckt pll_core_mix ref div_in vdd vss"
    assert lines[1] == "+ clk_out"
    assert "xpfd ref div hold up upb dn dnb wide vdd vss pfd_beh" in lines
    assert "xvco vctrl vbp vbn b1 b0 outp outn vdd vss vco_beh" in lines
    assert "xcp up upb dn dnb vctrl vbp vbn vdd vss cp" in lines
    assert lines[-1] == ".ends pll_core_mix"


def test_mixed_core_with_nothing_behavioural_keeps_blocks():
    text = mixed_core(CORE, ())
    assert "_beh" not in text
    assert ".subckt pll_core_mix" in text


def test_mixed_core_unknown_block_fails():
    with pytest.raises(BenchError, match="loopcap"):
        mixed_core(CORE, ("loopcap",))


def test_mixed_core_missing_instance_fails():
    with pytest.raises(BenchError, match="mmd"):
        mixed_core(CORE, ("pfd", "mmd"))


def test_mixed_core_without_core_subckt_fails():
    with pytest.raises(BenchError, match="pll_core"):
        mixed_core(CORE.replace("pll_core", "pll_top"), ("pfd",))


def test_transistor_parts_are_project_leaves():
    cells = set((ROOT / "Makefile").read_text().split("CELLS :=", 1)[1].splitlines()[0].split())
    for block, (leaves, levels) in swap_ladder.TRANSISTOR_PARTS.items():
        assert set(leaves) <= cells, block
        for level in levels:
            assert (ROOT / "spice" / f"{level}.spice").is_file()
    level = (ROOT / "spice" / "mmd.spice").read_text().lower()
    used = {line.split()[-1] for line in level.splitlines() if line.startswith("x")}
    assert used <= set(swap_ladder.TRANSISTOR_PARTS["mmd"][0])


def test_project_core_holds_every_block():
    text = mixed_core((ROOT / "spice" / "pll_core.spice").read_text(), BLOCKS)
    for block in BLOCKS:
        assert f" {block}_beh" in text


# KIT HEADER
def fake_kit(root):
    combined = root / "sky130A" / "libs.tech" / "combined"
    for name in TT_MODEL_FILES:
        (combined / name).parent.mkdir(parents=True, exist_ok=True)
        (combined / name).write_text("* model\n")
    return combined


def test_tt_header_includes_kit_files_in_order(tmp_path):
    combined = fake_kit(tmp_path)
    lines = tt_header(tmp_path).splitlines()
    included = [line.split(" ", 1)[1] for line in lines if line.startswith(".include")]
    assert included == [str(combined / name) for name in TT_MODEL_FILES]
    assert included[0].endswith("parameters_fet_tt.spice")
    assert ".temp 27" in lines
    assert ".param vdd=1.8" in lines
    assert lines.index(".param MC_MM_SWITCH=0") < lines.index(f".include {included[0]}")


def test_tt_header_missing_model_file_fails(tmp_path):
    combined = fake_kit(tmp_path)
    (combined / "corners" / "tt.spice").unlink()
    with pytest.raises(BenchError, match="tt.spice"):
        tt_header(tmp_path)


def test_tt_header_missing_kit_fails(tmp_path):
    with pytest.raises(BenchError, match="no kit models"):
        tt_header(tmp_path / "nowhere")


# MEASUREMENT
def rippled_edges(frequency_hz, count, ripple=20e-12):
    ideal = np.arange(count) / frequency_hz
    return ideal + ripple * np.sin(2 * np.pi * 50e6 * ideal + 0.3)


def test_aligned_ppm_cancels_reference_ripple():
    reference = np.arange(30) * 20e-9
    output = rippled_edges(800e6 * (1 + 40e-6), 480)
    assert aligned_ppm(output, reference, 10, 800e6) == pytest.approx(40.0, abs=0.5)
    slow = rippled_edges(800e6 * (1 - 120e-6), 480)
    assert aligned_ppm(slow, reference, 10, 800e6) == pytest.approx(-120.0, abs=0.5)
    assert aligned_ppm(output, reference, 10, 400e6) == pytest.approx(1e6 * (2 * (1 + 40e-6) - 1), rel=1e-6)


def test_aligned_ppm_needs_enough_edges():
    reference = np.arange(30) * 20e-9
    output = rippled_edges(800e6, 480)
    with pytest.raises(BenchError, match="reference edges"):
        aligned_ppm(output, reference[:8], 10, 800e6)
    with pytest.raises(BenchError, match="span"):
        aligned_ppm(output[:300], reference, 10, 800e6)
    with pytest.raises(BenchError, match="positive"):
        aligned_ppm(output, reference, 10, 0.0)


def test_settled_figures_known_answer():
    figures = settled_figures(waves(), run=400e-9)
    assert figures["lock"] == pytest.approx(30e-12, abs=0.5e-12)
    assert figures["initial"] == pytest.approx(30e-12, abs=0.5e-12)
    assert figures["ppm"] == pytest.approx(50.0, abs=1.0)


def test_settled_figures_signs():
    figures = settled_figures(waves(div_delay=-40e-12, output_ppm=-80.0), run=400e-9)
    assert figures["lock"] == pytest.approx(-40e-12, abs=0.5e-12)
    assert figures["ppm"] == pytest.approx(-80.0, abs=1.0)


def test_settled_figures_takes_the_last_ten_cycles():
    data = waves(div_delay=0.0)
    late = data["time"] > 300e-9
    # a late 200 ps lag that only the settled window sees
    shifted = sine_clock(data["time"], 50e6, 1e-9 + 200e-12)
    data["div"] = np.where(late, shifted, data["div"])
    figures = settled_figures(data, run=400e-9)
    assert figures["initial"] == pytest.approx(0.0, abs=0.5e-12)
    assert figures["lock"] == pytest.approx(200e-12, abs=0.5e-12)


def test_settled_figures_short_run_fails():
    with pytest.raises(BenchError, match="run ended"):
        settled_figures(waves(run=200e-9), run=400e-9)


def test_settled_figures_dead_divider_fails():
    data = waves()
    data["div"] = np.zeros_like(data["time"])
    with pytest.raises(BenchError, match="div"):
        settled_figures(data, run=400e-9)


def test_settled_figures_garbled_waveform_fails():
    data = waves()
    data["refb"][100] = np.nan
    with pytest.raises(BenchError):
        settled_figures(data, run=400e-9)


# VERDICT AND TABLE
def test_locked_needs_both_limits():
    assert locked({"lock": -90e-12, "ppm": 95.0})
    assert not locked({"lock": 120e-12, "ppm": 5.0})
    assert not locked({"lock": 5e-12, "ppm": -150.0})


def test_table_row_known_answer():
    figures = {"initial": 1.9e-9, "lock": -33.14e-12, "ppm": -32.26, "cpu": 166.64}
    row = table_row(2, ("mmd", "outgate", "d2s", "vco"), figures, None)
    assert row == "| 2 | mmd outgate d2s vco | 1900 | -33.1 | -32.3 | 166.6 | yes |"
    assert table_row(5, (), figures, None).startswith("| 5 | none |")


def test_table_row_reports_failure():
    row = table_row(1, ("cp",), None, "ngspice failed on deck")
    assert "failed: ngspice failed on deck" in row


def test_last_step_out_of_range_fails():
    with pytest.raises(SystemExit) as stop:
        swap_ladder.main(["--last", "9"])
    assert stop.value.code != 0


# DECK
def test_deck_releases_hold_before_the_first_reference_edge():
    text = swap_ladder.deck("* step", [Path("/kit/header.spice")], BLOCKS, 1.5e-6, 20e-9)
    hold = next(line for line in text.splitlines() if line.startswith("vhold "))
    assert hold == "vhold hold 0 pwl(0 1.8 1.9000e-08 1.8 1.9100e-08 0)"
    assert "pulse(0 1.8 2.0000e-08 " in text
    assert "set num_threads=1" in text
    assert ".options method=trap" in text
    assert "rhold " not in text
    assert "v(xcore.outp)" not in text


def test_deck_kicks_a_transistor_ring():
    text = swap_ladder.deck("* step", [], ("pfd",), 1.5e-6, 20e-9)
    assert "v(xcore.outp)=1.8" in text


def test_mixed_core_twice_instantiated_block_fails():
    doubled = CORE.replace("xcp ", "xpfd2 ref div hold up upb dn dnb wide vdd vss pfd\nxcp ", 1)
    with pytest.raises(BenchError, match="more than once"):
        mixed_core(doubled, ("pfd",))
