import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from pllbench import BenchError  # noqa: E402
from ramp_measure import (RampLine, mean_frequency, min_period, placed_line, ramp_error_pct,  # noqa: E402
                          settle_ppm, worst_magnitude)

UP = RampLine(1e-6, 600e6, 11e-6, 800e6)
DOWN = RampLine(1e-6, 800e6, 11e-6, 600e6)


def edges_of(frequency, t_end=14e-6, step=5e-12):
    time = np.arange(0.0, t_end, step)
    rate = frequency(time)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * step)))
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def on_line(line, offset_hz=0.0):
    def frequency(time):
        fraction = np.clip((time - line.t_start) / (line.t_stop - line.t_start), 0, 1)
        return line.f_start + fraction * (line.f_stop - line.f_start) + offset_hz
    return frequency


# RAMP ERROR
@pytest.mark.parametrize("line", [UP, DOWN])
def test_ideal_ramp_has_no_error(line):
    assert ramp_error_pct(edges_of(on_line(line)), line) < 0.002


@pytest.mark.parametrize("line", [UP, DOWN])
def test_offset_of_half_a_percent_of_span(line):
    # 1 MHz off a 200 MHz span, either sign, reads 0.5 %
    assert ramp_error_pct(edges_of(on_line(line, 1e6)), line) == pytest.approx(0.5, abs=0.005)
    assert ramp_error_pct(edges_of(on_line(line, -1e6)), line) == pytest.approx(0.5, abs=0.005)


def test_error_inside_the_excluded_margin_is_ignored():
    def frequency(time):
        return on_line(UP)(time) + np.where(time < 1.9e-6, 5e6, 0.0)
    assert ramp_error_pct(edges_of(frequency), UP) < 0.01


def test_line_mean_over_a_window():
    assert UP.mean(1e-6, 11e-6) == pytest.approx(700e6)
    assert UP.mean(0, 1e-6) == pytest.approx(600e6)
    assert DOWN.mean(11e-6, 12e-6) == pytest.approx(600e6)


def test_edges_that_do_not_cover_the_ramp_fail():
    edges = edges_of(on_line(UP), t_end=8e-6)
    with pytest.raises(BenchError):
        ramp_error_pct(edges, UP)
    with pytest.raises(BenchError):
        mean_frequency(edges[::-1], 2e-6, 3e-6)


# PERIOD AND SETTLING
def test_shortest_period():
    edges = np.cumsum([1.3e-9] * 5 + [1.2e-9] + [1.3e-9] * 5)
    assert min_period(edges) == pytest.approx(1.2e-9)
    with pytest.raises(BenchError):
        min_period([1e-9])


def test_settle_sign_and_size():
    edges = edges_of(lambda time: np.full(time.shape, 800e6 * (1 + 50e-6)), t_end=4e-6, step=2e-12)
    assert settle_ppm(edges, 1e-6, 800e6) == pytest.approx(50, abs=1)
    edges = edges_of(lambda time: np.full(time.shape, 800e6 * (1 - 80e-6)), t_end=4e-6, step=2e-12)
    assert settle_ppm(edges, 1e-6, 800e6) == pytest.approx(-80, abs=1)
    with pytest.raises(BenchError):
        settle_ppm(edges, 2e-6, 800e6)


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude({"up": 40.0, "down": -90.0}) == ("down", -90.0)
    assert worst_magnitude({"down": -90.0, "up": 40.0}) == ("down", -90.0)
    assert worst_magnitude({"up": 120.0, "down": -90.0}) == ("up", 120.0)
    with pytest.raises(BenchError):
        worst_magnitude({"up": float("nan")})


# LINE PLACEMENT
@pytest.mark.parametrize("line", [UP, DOWN])
def test_line_is_placed_on_a_late_ramp(line):
    late = RampLine(line.t_start + 0.3e-6, line.f_start, line.t_stop + 0.3e-6, line.f_stop)
    edges = edges_of(on_line(late), t_end=15e-6)
    placed = placed_line(edges, line.f_start, line.f_stop, 10e-6, line.t_start)
    assert placed.t_start == pytest.approx(late.t_start, abs=2e-9)
    assert ramp_error_pct(edges, placed) < 0.005


def test_placement_keeps_a_bow_in_the_ramp():
    def frequency(time):
        fraction = np.clip((time - UP.t_start) / 10e-6, 0, 1)
        return on_line(UP)(time) + 2e6 * np.sin(np.pi * fraction)
    edges = edges_of(frequency, t_end=15e-6)
    placed = placed_line(edges, 600e6, 800e6, 10e-6, UP.t_start)
    assert ramp_error_pct(edges, placed) > 0.3
