import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import noise_budget  # noqa: E402
from noise_budget import BudgetError, budget, ring_phase_noise  # noqa: E402

F1, F2 = noise_budget.BAND
GRID = np.logspace(2, 9, 71).tolist()
PHASES = 32


def quiet(value=0.0):
    return {"frequency": GRID, "density": [value] * len(GRID)}


def ring(isf=None, white=0.0, flicker=0.0, stages=4):
    isf = np.cos(2 * np.pi * np.arange(PHASES) / PHASES) if isf is None else np.asarray(isf)
    return {"stages": stages, "frequency": GRID,
            "devices": {"m1": {"isf": isf.tolist(), "white": [white] * PHASES,
                               "flicker": [[flicker] * len(GRID)] * PHASES}}}


def first_order_loop(corner_hz, kvco=1e9, ratio=16):
    """Loop parameters whose open-loop gain is corner/(j f): C1 so large and C2 so small that
    only the second pump through R_bias acts, with k = 1."""
    r_bias = 5e3
    i_second = 2 * math.pi * ratio * corner_hz / (kvco * r_bias)
    return {"kvco": kvco, "k": 1.0, "i_main": 1e-6, "i_second": i_second, "r_bias": r_bias,
            "c1": 1e6, "c2": 1e-30, "ratio": ratio, "f_ref": 50e6}


def inputs(**sources):
    table = {"ring": ring(), "bias": quiet(), "pump_main": quiet(), "pump_second": quiet(),
             "divider": quiet(), "reference": quiet(), "output": quiet(),
             "loop": first_order_loop(1e6)}
    table.update(sources)
    return table


def atan_band(corner):
    return math.atan(F2 / corner) - math.atan(F1 / corner)


# KNOWN ANSWERS THROUGH THE LOOP
def test_white_fm_through_first_order_high_pass():
    # A flat vctrl density gives S_phi = (Kv/f)^2 * S_v, falling 20 dB a decade. Through
    # |H|^2 = f^2/(f^2 + fc^2) the integral is Kv^2 * S_v / fc * (atan(f2/fc) - atan(f1/fc)).
    corner, kvco, density = 1.2e6, 1e9, (100e-9) ** 2
    result = budget(inputs(bias=quiet(density), loop=first_order_loop(corner, kvco)))
    expected = kvco ** 2 * density / corner * atan_band(corner)
    variance = (result["jitter_s"] * 2 * math.pi * result["f_out"]) ** 2
    assert variance == pytest.approx(expected, rel=2e-3)
    assert result["shares_pct"]["bias"] == pytest.approx(100)


def test_one_pole_source_through_low_pass():
    # Flat reference timing noise through T/(1+T) = 1/(1 + j f/fc):
    # integral of (2 pi f_out)^2 * S_tau / (1 + (f/fc)^2) = (2 pi f_out)^2 * S_tau * fc * (atan - atan).
    corner, timing = 0.7e6, 1e-32
    result = budget(inputs(reference=quiet(timing), loop=first_order_loop(corner)))
    f_out = result["f_out"]
    expected = (2 * math.pi * f_out) ** 2 * timing * corner * atan_band(corner)
    variance = (result["jitter_s"] * 2 * math.pi * f_out) ** 2
    assert variance == pytest.approx(expected, rel=2e-3)


def test_flat_density_worked_by_hand():
    # 1e-30 s^2/Hz of output timing noise over 10 kHz to 25 MHz:
    # sigma^2 = 1e-30 * 24.99e6 = 2.499e-23 s^2, so sigma = 4.999 ps.
    result = budget(inputs(output=quiet(1e-30)))
    assert result["jitter_s"] * 1e12 == pytest.approx(4.999, abs=0.002)


def test_high_pass_and_low_pass_at_the_ends():
    loop = first_order_loop(1e6)
    high, low = noise_budget.closed_loop(np.array([1e3, 1e9]), loop)
    assert abs(high[0]) < 2e-3 and abs(high[1]) == pytest.approx(1, abs=1e-3)
    assert abs(low[0]) == pytest.approx(1, abs=1e-3) and abs(low[1]) < 2e-3


# FREE-RUNNING RING
def test_white_noise_through_a_sinusoidal_isf():
    # Stationary white current noise on gamma(x) = g1 cos x: S_phi = stages * g1^2/2 * S_i / w^2.
    offsets = np.array([1e5, 1e6])
    g1, white = 2e13, 1e-23
    noise_white, noise_flicker = ring_phase_noise(offsets, ring(g1 * np.cos(2 * np.pi * np.arange(PHASES) / PHASES),
                                                                white=white))
    expected = 4 * g1 ** 2 / 2 * white / (2 * np.pi * offsets) ** 2
    assert noise_white == pytest.approx(expected, rel=1e-9)
    assert np.all(noise_flicker < 1e-12 * noise_white)


def test_flicker_needs_the_isf_average():
    offsets = np.array([1e6])
    constant = np.full(PHASES, 1e13)
    _, steady = ring_phase_noise(offsets, ring(constant, flicker=1e-22, stages=1))
    _, flipped = ring_phase_noise(offsets, ring(-constant, flicker=1e-22, stages=1))
    _, odd = ring_phase_noise(offsets, ring(1e13 * np.cos(2 * np.pi * np.arange(PHASES) / PHASES),
                                            flicker=1e-22, stages=1))
    expected = 1e26 * 1e-22 / (2 * np.pi * 1e6) ** 2
    assert steady[0] == pytest.approx(expected, rel=1e-9)
    assert flipped[0] == pytest.approx(expected, rel=1e-9)
    assert odd[0] < 1e-12 * expected


def test_shares_follow_the_sources():
    loud = budget(inputs(bias=quiet(1e-14), reference=quiet(1e-34)))
    swapped = budget(inputs(bias=quiet(1e-18), reference=quiet(1e-30)))
    assert loud["shares_pct"]["bias"] > 90 > swapped["shares_pct"]["bias"]
    assert swapped["shares_pct"]["reference"] > 90
    assert sum(loud["shares_pct"].values()) == pytest.approx(100)


# BAD INPUTS
def test_missing_source_fails():
    table = inputs()
    del table["pump_main"]
    with pytest.raises(BudgetError, match="pump_main"):
        budget(table)


def test_missing_loop_number_fails():
    table = inputs()
    del table["loop"]["c1"]
    with pytest.raises(BudgetError, match="c1"):
        budget(table)


@pytest.mark.parametrize("value", [float("nan"), -1e9, "fast"])
def test_garbled_gain_fails(value):
    table = inputs()
    table["loop"]["kvco"] = value
    with pytest.raises(BudgetError):
        budget(table)


def test_short_grid_fails():
    table = inputs(bias={"frequency": [1e5, 1e6], "density": [1e-14, 1e-14]})
    with pytest.raises(BudgetError, match="span"):
        budget(table)


def test_falling_frequencies_fail():
    table = inputs(bias={"frequency": GRID[::-1], "density": [1e-14] * len(GRID)})
    with pytest.raises(BudgetError, match="rising"):
        budget(table)


def test_ring_shape_mismatch_fails():
    table = inputs()
    table["ring"]["devices"]["m1"]["white"] = [0.0] * (PHASES - 1)
    with pytest.raises(BudgetError, match="shape"):
        budget(table)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "noise_inputs.json"
    path.write_text('{"ring": ')
    with pytest.raises(BudgetError, match="garbled"):
        noise_budget.load(path)
    with pytest.raises(BudgetError, match="missing"):
        noise_budget.load(tmp_path / "absent.json")


def test_command_line_prints_shares(tmp_path, capsys):
    path = tmp_path / "noise_inputs.json"
    path.write_text(json.dumps(inputs(bias=quiet(1e-14))))
    assert noise_budget.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "jitter_ps = " in printed and "share_bias_pct = 100" in printed
