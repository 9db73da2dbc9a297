import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from loop_numbers import monotone_curve, monotone_slopes, read_params, ring_at, write_params  # noqa: E402
from pllbench import BenchError  # noqa: E402
from pllbench.modelfit import vbp_share  # noqa: E402

CASES = ROOT / "tests" / "cases"


# KNOWN CURVES
def test_quadratic_is_followed_exactly():
    x = np.arange(5.0)
    y = 900.0 - 40.0 * x - 6.0 * x**2
    at = np.linspace(0.0, 4.0, 41)
    value, slope = monotone_curve(y, at)
    assert np.allclose(value, 900.0 - 40.0 * at - 6.0 * at**2, rtol=0, atol=1e-9)
    assert np.allclose(slope, -40.0 - 12.0 * at, rtol=0, atol=1e-9)


def test_points_of_a_known_cubic():
    x = np.arange(5.0)
    cubic = lambda t: 845.0 - 80.0 * t - 15.0 * t**2 + 2.0 * t**3  # noqa: E731
    value, slope = monotone_curve(cubic(x), x)
    assert np.allclose(value, cubic(x), rtol=0, atol=1e-9)
    at = np.linspace(0.0, 4.0, 81)
    value, slope = monotone_curve(cubic(x), at)
    assert np.max(np.abs(value - cubic(at))) < 1.0
    assert np.max(np.abs(slope - (-80.0 - 30.0 * at + 6.0 * at**2))) < 6.0


def test_gain_has_no_step_at_a_point():
    y = [845.4, 752.6, 638.6, 511.1, 384.7]
    left = monotone_curve(y, 1.0 - 1e-9)[1]
    right = monotone_curve(y, 1.0 + 1e-9)[1]
    assert abs(left - right) < 1e-6
    linear_left, linear_right = y[1] - y[0], y[2] - y[1]
    assert abs(linear_right / linear_left - 1) > 0.2


def test_monotone_data_stays_monotone():
    y = [10.0, 9.9, 2.0, 1.9, 1.8]
    value, slope = monotone_curve(y, np.linspace(0.0, 4.0, 401))
    assert np.all(np.diff(value) <= 1e-12)
    assert np.all(slope <= 1e-12)
    assert value.min() >= 1.8 - 1e-12 and value.max() <= 10.0 + 1e-12


def test_rising_data_keeps_its_sign():
    y = [1.0, 1.1, 5.0, 5.05, 5.1]
    value, slope = monotone_curve(y, np.linspace(0.0, 4.0, 401))
    assert np.all(np.diff(value) >= -1e-12)
    assert np.all(slope >= -1e-12)


def test_flat_step_stays_flat():
    slopes = monotone_slopes([3.0, 2.0, 2.0, 1.0, 0.0])
    assert slopes[1] == 0.0 and slopes[2] == 0.0
    value, _ = monotone_curve([3.0, 2.0, 2.0, 1.0, 0.0], np.linspace(1.0, 2.0, 11))
    assert np.allclose(value, 2.0)


def test_end_tangents_run_on():
    y = [5.0, 4.0, 3.0, 2.0, 1.0]
    value, slope = monotone_curve(y, np.array([-1.0, 5.0]))
    assert np.allclose(value, [6.0, 0.0])
    assert np.allclose(slope, [-1.0, -1.0])


def test_short_or_garbled_curve_fails():
    with pytest.raises(BenchError):
        monotone_slopes([1.0, 0.0])
    with pytest.raises(BenchError):
        monotone_slopes([1.0, float("nan"), 0.0])


# RING ON THE CURVES
def ring_set(hertz, shares):
    values = read_params(CASES / "model_tt.params")
    values.update({"window_low": 0.5, "window_high": 0.9})
    for point in range(5):
        values[f"vco_f_b1_p{point}"] = hertz[point]
        values[f"vco_k_vbp_b1_p{point}"] = shares[point]
    return values


def test_ring_gain_in_hertz_per_volt():
    line = [850e6 - 100e6 * point for point in range(5)]
    values = ring_set(line, [0.5, 0.6, 0.7, 0.8, 0.9])
    hertz, gain, share = ring_at(values, 1, 0.65)
    assert hertz == pytest.approx(850e6 - 150e6, rel=1e-12)
    assert gain == pytest.approx(-1.0e9, rel=1e-12)
    assert share == pytest.approx(0.65, rel=1e-12)


def test_share_holds_its_end_value_outside_the_window():
    values = ring_set([850e6 - 100e6 * point for point in range(5)], [0.5, 0.6, 0.7, 0.8, 0.9])
    assert ring_at(values, 1, 0.4)[2] == 0.5
    assert ring_at(values, 1, 1.0)[2] == 0.9


def test_vbp_share_known_answer_catches_a_factor_of_two():
    share = vbp_share([700e6, 690e6], [0.70, 0.72], -1.0e9)
    assert share == pytest.approx(0.5, rel=1e-12)
    assert share != pytest.approx(1.0, rel=0.2)
    assert vbp_share([690e6, 700e6], [0.72, 0.70], -1.0e9) == pytest.approx(0.5, rel=1e-12)
    assert vbp_share([700e6, 690e6], [0.70, 0.72], 1.0e9) < 0


def test_vbp_share_refuses_bad_input():
    with pytest.raises(BenchError):
        vbp_share([700e6], [0.70], -1e9)
    with pytest.raises(BenchError):
        vbp_share([700e6, 690e6], [0.70, 0.70], -1e9)
    with pytest.raises(BenchError):
        vbp_share([700e6, 690e6], [0.70, 0.72], 0.0)
    with pytest.raises(BenchError):
        vbp_share([700e6, float("nan")], [0.70, 0.72], -1e9)


# SYSTEMVERILOG CURVES AGAINST PYTHON
PROBE = """`timescale 1ns/1fs
module tb_curve;
  import pll_model_pkg::*;
  string path;
  real v;
  initial begin
    void'($value$plusargs("params=%s", path));
    load_params(path);
    for (int b = 0; b < 4; b++)
      for (int i = 0; i <= 60; i++) begin
        v = window_low + (window_high - window_low) * (real'(i) / 50.0 - 0.1);
        $display("CURVE %0d %.9e %.9e %.9e %.9e %.9e", b, v, band_frequency(b, v), band_gain(b, v),
                 vbp_share(b, v), ring_frequency(b, v, v + 0.01));
      end
    $finish;
  end
endmodule
"""


def sv_curves(tmp_path, params):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    (tmp_path / "tb_curve.sv").write_text(PROBE)
    binary = tmp_path / "tb_curve.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(binary),
                    str(ROOT / "model" / "pll_model_pkg.sv"), str(tmp_path / "tb_curve.sv")],
                   check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], capture_output=True, text=True)
    assert run.returncode == 0 and "FATAL" not in run.stdout, run.stdout[-500:]
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("CURVE ")]
    assert len(rows) == 4 * 61
    return [(int(row[0]), *map(float, row[1:])) for row in rows]


def test_systemverilog_curves_match_python(tmp_path):
    path = CASES / "model_tt.params"
    values = read_params(path)
    for band, vctrl, hertz, gain, share, pushed in sv_curves(tmp_path, path):
        expected = ring_at(values, band, vctrl)
        assert hertz == pytest.approx(expected[0], rel=1e-9)
        assert gain == pytest.approx(expected[1], rel=1e-9)
        assert share == pytest.approx(expected[2], rel=1e-9)
        assert pushed == pytest.approx(expected[0] + expected[2] * expected[1] * 0.01, rel=1e-9)


def test_systemverilog_gain_error_of_two_is_caught(tmp_path):
    values = read_params(CASES / "model_tt.params")
    doubled = dict(values)
    for point in range(5):
        doubled[f"vco_f_b1_p{point}"] = 2 * values[f"vco_f_b1_p{point}"]
    path = tmp_path / "doubled.params"
    write_params(path, doubled)
    rows = [row for row in sv_curves(tmp_path, path) if row[0] == 1]
    ratios = [row[3] / ring_at(values, 1, row[1])[1] for row in rows]
    assert np.allclose(ratios, 2.0, rtol=1e-5)
    assert not np.allclose(ratios, 1.0, rtol=0.5)
