import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_numbers  # noqa: E402
import ramp_measure as measure  # noqa: E402
from pllbench import BenchError  # noqa: E402

LINE_UP = measure.RampLine(1e-6, 600e6, 11e-6, 800e6)
LINE_DOWN = measure.RampLine(1e-6, 800e6, 11e-6, 600e6)
SPAN = 200e6


def edges_of(frequency, t_end=14e-6, step=5e-12):
    """Rising edges of a clock whose frequency follows FREQUENCY(t)."""
    time = np.arange(0.0, t_end, step)
    rate = frequency(time)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * step)))
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


def bump(time, centre, height):
    return np.where(np.abs(time - centre) < 0.8e-6, height, 0.0)


# RAMP ERROR
def signed_error(edges, line):
    return measure.worst_signed(measure.window_errors(edges, line)[1])


def test_offset_of_a_tenth_percent_is_read_with_its_sign():
    above = edges_of(lambda t: LINE_UP.frequency(t) + 0.001 * SPAN)
    below = edges_of(lambda t: LINE_UP.frequency(t) - 0.001 * SPAN)
    assert signed_error(above, LINE_UP) == pytest.approx(0.1, abs=0.005)
    assert signed_error(below, LINE_UP) == pytest.approx(-0.1, abs=0.005)
    assert measure.ramp_error_pct(below, LINE_UP) == pytest.approx(0.1, abs=0.005)


def test_down_ramp_error_is_relative_to_its_own_line():
    edges = edges_of(lambda t: LINE_DOWN.frequency(t) + 0.001 * SPAN)
    assert signed_error(edges, LINE_DOWN) == pytest.approx(0.1, abs=0.005)


def test_exact_ramp_reads_zero():
    edges = edges_of(LINE_UP.frequency)
    assert abs(measure.ramp_error_pct(edges, LINE_UP)) < 0.002


@pytest.mark.parametrize("early, late, expected", [(0.003, -0.005, -0.5), (-0.005, 0.003, -0.5),
                                                    (0.005, -0.003, 0.5), (-0.003, 0.005, 0.5)])
def test_worst_window_is_found_in_either_order(early, late, expected):
    edges = edges_of(lambda t: LINE_UP.frequency(t) + SPAN * (bump(t, 4e-6, early) + bump(t, 8e-6, late)))
    assert signed_error(edges, LINE_UP) == pytest.approx(expected, abs=0.01)
    assert measure.ramp_error_pct(edges, LINE_UP) == pytest.approx(abs(expected), abs=0.01)


def test_edges_that_stop_inside_the_ramp_fail():
    edges = edges_of(LINE_UP.frequency, t_end=8e-6)
    with pytest.raises(BenchError):
        measure.ramp_error_pct(edges, LINE_UP)


def test_line_mean_matches_its_middle():
    assert LINE_UP.mean(3e-6, 4e-6) == pytest.approx(650e6)
    assert LINE_UP.mean(0.0, 2e-6) == pytest.approx(605e6)
    assert LINE_DOWN.mean(10e-6, 12e-6) == pytest.approx(605e6)


# SHORTEST PERIOD
@pytest.mark.parametrize("short_at", [1, 7])
def test_shortest_period_in_either_place(short_at):
    periods = np.full(9, 1.25e-9)
    periods[short_at] = 1.1e-9
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    assert measure.min_period(edges) == pytest.approx(1.1e-9)


def test_period_needs_two_edges():
    with pytest.raises(BenchError):
        measure.min_period(np.array([1e-9]))


# SETTLING
@pytest.mark.parametrize("offset_ppm", [100.0, -100.0])
def test_settling_error_in_ppm(offset_ppm):
    edges = edges_of(lambda t: np.where(t > LINE_UP.t_stop, 800e6 * (1 + offset_ppm * 1e-6),
                                        LINE_UP.frequency(t)))
    assert measure.settling_ppm(edges, LINE_UP) == pytest.approx(offset_ppm, abs=2.0)


def test_settling_window_past_the_log_fails():
    edges = edges_of(LINE_UP.frequency, t_end=13e-6)
    with pytest.raises(BenchError):
        measure.settling_ppm(edges, LINE_UP)


# IDEAL LINE FROM THE ACCUMULATOR LOG
def reference_log(n_start, n_stop, steps=10, first=5, rows=30):
    time = np.arange(rows) * 20e-9
    n = np.full(rows, float(n_start))
    busy = np.zeros(rows)
    busy[first:first + steps] = 1.0
    for k in range(1, steps + 1):
        n[first + k:] = n_start + (n_stop - n_start) * k / steps
    return {"time": time, "n": n, "busy": busy}


def test_line_starts_three_and_a_half_cycles_after_the_last_settled_edge():
    line = measure.ramp_line(reference_log(12, 16))
    assert line.t_start == pytest.approx((5 + 3.5) * 20e-9)
    assert line.t_stop == pytest.approx((15 + 3.5) * 20e-9)
    assert (line.f_start, line.f_stop) == pytest.approx((600e6, 800e6))


def test_line_of_a_down_ramp():
    line = measure.ramp_line(reference_log(16, 12))
    assert (line.f_start, line.f_stop) == pytest.approx((800e6, 600e6))


def test_log_without_a_finished_ramp_fails():
    log = reference_log(12, 16)
    with pytest.raises(BenchError):
        measure.ramp_line({**log, "busy": np.zeros_like(log["busy"])})
    with pytest.raises(BenchError):
        measure.ramp_line({**log, "busy": np.where(np.arange(30) >= 5, 1.0, 0.0)})


# LOG FILES
def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        measure.read_vco_edges(tmp_path / "ramp_vco.csv")


@pytest.mark.parametrize("text", [
    "",
    "time,freq\n1,2\n3,4\n",
    "time_ps,freq_hz\n1,6e8\n2,x\n",
    "time_ps,freq_hz\n1,6e8\n",
    "time_ps,freq_hz\n2,6e8\n1,6e8\n",
    "time_ps,freq_hz\n1,6e8\n2,nan\n",
    "time_ps,freq_hz\n1,6e8\n2\n",
])
def test_garbled_log_fails(tmp_path, text):
    path = tmp_path / "ramp_vco.csv"
    path.write_text(text)
    with pytest.raises(BenchError):
        measure.read_vco_edges(path)


def test_good_logs_are_read(tmp_path):
    vco = tmp_path / "ramp_vco.csv"
    vco.write_text("time_ps,freq_hz\n1000,6e8\n2250,8e8\n")
    assert measure.read_vco_edges(vco) == pytest.approx([1e-9, 2.25e-9])
    reference = tmp_path / "ramp_ref.csv"
    reference.write_text("time_ps,n,ratio,phase_error_ps,busy\n0,12,12,-3.5,0\n20000,12,12,4.0,1\n")
    log = measure.read_reference_log(reference)
    assert log["phase_error"] == pytest.approx([-3.5e-12, 4e-12])
    assert log["time"][1] == pytest.approx(20e-9)


# LOOP NUMBERS

def pole_free_loop(zeta, n=16, kvco=900e6, c1=60e-12, i_main=10e-6, r_bias=1.5e3):
    omega = np.sqrt(i_main * kvco / (n * c1))
    i_second = 2.0 * zeta * omega * n / (kvco * r_bias)
    return dict(n=n, kvco=kvco, i_main=i_main, i_second=i_second, r_bias=r_bias, c1=c1), omega / (2 * np.pi)


def test_pole_free_loop_matches_the_second_order_formulas():
    loop, natural = pole_free_loop(1 / np.sqrt(2))
    bandwidth, peaking = loop_numbers.response(c2=0.0, **loop)
    assert bandwidth == pytest.approx(natural * np.sqrt(2 + np.sqrt(5)), rel=0.003)
    assert peaking == pytest.approx(10 * np.log10((1 + np.sqrt(5)) / 2), abs=0.01)
    assert loop_numbers.second_order(**loop)[1] == pytest.approx(1 / np.sqrt(2))


def test_design_hits_its_bandwidth_and_pole():
    loop, _ = pole_free_loop(1.0)
    del loop["i_second"]
    i_second, c2 = loop_numbers.design(bandwidth=1.5e6, pole_ratio=5.0, **loop)
    assert 1 / (2 * np.pi * loop["r_bias"] * c2) == pytest.approx(7.5e6)
    assert loop_numbers.response(i_second=i_second, c2=c2, **loop)[0] == pytest.approx(1.5e6, rel=0.002)


def test_package_without_a_parameter_fails(tmp_path):
    package = tmp_path / "pkg.sv"
    package.write_text("package p;\n  localparam real FREF = 50.0e6;\nendpackage\n")
    with pytest.raises(BenchError):
        loop_numbers.read_parameters(package)
    with pytest.raises(BenchError):
        loop_numbers.read_parameters(tmp_path / "none.sv")


def test_project_package_reads(tmp_path):
    lines = loop_numbers.PARAMS.read_text().splitlines()
    lines = ["c1 61e-12" if line.split()[:1] == ["c1"] else line for line in lines]
    path = tmp_path / "known.params"
    path.write_text("\n".join(lines) + "\n")
    values = loop_numbers.read_parameters(path)
    assert values["FREF"] == 50e6
    assert values["C1"] == pytest.approx(61e-12)


def test_band_follows_the_glide_rule():
    values = {"FREF": 50e6, "GLIDE_BAND": 0, "F_MID_BAND0": 800e6, "F_MID_BAND1": 640e6,
              "F_MID_BAND3": 420e6, "KVCO_BAND0": 900e6, "KVCO_BAND1": 720e6, "KVCO_BAND3": 470e6}
    assert loop_numbers.band_for(values, 12) == (0, 900e6)
    assert loop_numbers.band_for(values, 16) == (0, 900e6)
    assert loop_numbers.band_for(values, 8) == (3, 470e6)
    with pytest.raises(BenchError):
        loop_numbers.band_for({**values, "F_MID_BAND2": 520e6}, 10)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_worst_of_nothing_or_not_finite_fails(values):
    with pytest.raises(BenchError):
        measure.worst_signed(values)
