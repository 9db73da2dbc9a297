from pathlib import Path

import numpy as np
import pytest

import model
from pllbench import BenchError
from pllbench.modelfit import window_points
from loop_numbers import read_params

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
BAND = 1
FIRST_EDGE = 200e-9


def ring_hertz(values, vctrl):
    points = window_points(values["window_low"], values["window_high"])
    curve = [values[f"vco_f_b{BAND}_p{index}"] for index in range(5)]
    return float(np.interp(vctrl, points, curve))


def run(folder, start):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.txt").write_text("0 1e6\n")
    sources = model.model_sources(model.MODEL_SOURCES + ["bench/phase_modulation_tb.sv"])
    plusargs = [f"+params={PARAMS}", "+sweep=sweep.txt", "+edges=edges.csv", "+ratio=16",
                f"+band={BAND}", "+amplitude=0", "+stop=0.45e-6"] + start
    model.simulate(sources, folder, "start", plusargs)
    return model.read_edges(folder / "edges.csv")


@pytest.mark.parametrize("vctrl", [0.50, 0.65])
def test_start_places_the_divider_and_presets_vctrl(tmp_path, vctrl):
    # divider 1 ns ahead of the reference edge at 200 ns, detector released 2 ns before it
    _, divided = run(tmp_path, [f"+vctrl_start={vctrl}", f"+hold_release={FIRST_EDGE - 2e-9:.4e}",
                                f"+div_first={FIRST_EDGE - 1e-9:.4e}"])
    assert divided[0] == pytest.approx(FIRST_EDGE - 1e-9, abs=1e-12)
    hertz = ring_hertz(read_params(PARAMS), vctrl)
    assert 16 / (divided[1] - divided[0]) == pytest.approx(hertz, rel=0.02)


def test_start_without_plusargs_runs_from_mid_window(tmp_path):
    _, divided = run(tmp_path, [])
    assert divided[0] < 100e-9
    values = read_params(PARAMS)
    middle = 16 / np.median(np.diff(divided[divided < 100e-9]))
    assert middle == pytest.approx(ring_hertz(values, values["window_mid"]), rel=0.01)


@pytest.mark.parametrize("start", [
    ["+vctrl_start=0.55"],
    ["+vctrl_start=0.55", "+hold_release=198e-9"],
    ["+vctrl_start=0.55", "+hold_release=201e-9", "+div_first=199e-9"],
    ["+vctrl_start=0.55", "+hold_release=1e-9", "+div_first=5e-9"],
])
def test_start_incomplete_or_impossible_fails(tmp_path, start):
    with pytest.raises(BenchError):
        run(tmp_path, start)
