import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench import BenchError  # noqa: E402
from pllbench.session import Session  # noqa: E402
from osc import expected_mid, first_point, held_load_lines, predicted_period  # noqa: E402
from osc_figures import (NoFrequency, NotSettled, ShortSwing, band_range, coverage,  # noqa: E402
                         gain_at, glide_margin, neighbour_overlaps, point_frequency, settle_time,
                         settled_margin,
                         smallest_overlap, startup_failures, step_ratios, value_at, vctrl_at,
                         window_frequency)

VDD = 1.8


def clock(hertz, cycles=16, duty=0.5, low=0.0, high=VDD, chirp=0.0, steps=200):
    """Trapezoid clock starting low, rising edges at whole periods (chirp stretches
    each period by that fraction over the previous one)."""
    period, start, instants = 1 / hertz, 0.0, []
    for _ in range(cycles):
        instants.append(start)
        start += period
        period *= 1 + chirp
    time, value = [], []
    for rise in instants:
        span = np.diff(instants).mean() if len(instants) > 1 else 1 / hertz
        edge = 0.05 * span
        fall = rise + duty * span
        for t, v in ((rise, low), (rise + edge, high), (fall, high), (fall + edge, low)):
            time.append(t)
            value.append(v)
    time.append(instants[-1] + 2 / hertz)
    value.append(low)
    grid = np.linspace(0, time[-1], steps * cycles)
    return grid, np.interp(grid, time, value)


# CLOCK FREQUENCY

def test_frequency_known_answer():
    time, value = clock(800e6)
    hertz, start, end = point_frequency(time, value, VDD)
    assert hertz == pytest.approx(800e6, rel=2e-3)
    assert end > start


def test_frequency_ignores_duty():
    time, value = clock(500e6, duty=0.3)
    assert point_frequency(time, value, VDD)[0] == pytest.approx(500e6, rel=2e-3)


def test_window_starts_on_rising_edge_after_skip():
    time, value = clock(1e9, duty=0.3)
    _, start, _ = point_frequency(time, value, VDD, skip=4, minimum=6)
    # fifth rising edge crosses mid supply half an edge after 4 ns
    assert start == pytest.approx(4e-9 + 0.025e-9, abs=5e-12)


def test_short_swing_gives_no_frequency():
    time, value = clock(800e6, low=0.5, high=1.7)
    with pytest.raises(ShortSwing):
        point_frequency(time, value, VDD)


def test_too_few_edges_gives_no_frequency():
    time, value = clock(800e6, cycles=8)
    with pytest.raises(NoFrequency):
        point_frequency(time, value, VDD, skip=4, minimum=6)


def test_drifting_clock_is_not_settled():
    time, value = clock(800e6, cycles=20, chirp=0.02)
    with pytest.raises(NotSettled):
        point_frequency(time, value, VDD)


def test_garbled_waveform_fails():
    time, value = clock(800e6)
    value[40] = np.nan
    with pytest.raises(BenchError):
        point_frequency(time, value, VDD)
    with pytest.raises(BenchError):
        point_frequency(time[:-1], value, VDD)
    with pytest.raises(BenchError):
        point_frequency(time, value, 0.0)


# BAND FIGURES

RANGES = {0: (570e6, 1190e6), 1: (320e6, 800e6), 2: (230e6, 590e6), 3: (180e6, 470e6)}


def test_band_range_skips_missing_points():
    points = [(0.5, 900e6), (0.6, None), (0.7, 700e6), (0.9, 500e6)]
    assert band_range(points) == (500e6, 900e6)


def test_band_range_needs_two_points():
    with pytest.raises(BenchError):
        band_range([(0.5, 900e6), (0.7, None)])
    with pytest.raises(BenchError):
        band_range([(0.5, 900e6), (0.7, -1.0)])


def test_coverage_known_answer():
    assert coverage(RANGES) == (180e6, 1190e6)
    with pytest.raises(BenchError):
        coverage({})


def test_overlap_in_either_order():
    reverse = dict(reversed(list(RANGES.items())))
    for ranges in (RANGES, reverse):
        pair, overlap = smallest_overlap(ranges)
        assert pair == (1, 0)
        assert overlap == pytest.approx(230e6)


def test_overlap_of_a_gap_is_negative():
    pair, overlap = smallest_overlap({0: (700e6, 900e6), 1: (400e6, 650e6)})
    assert pair == (1, 0)
    assert overlap == pytest.approx(-50e6)
    with pytest.raises(BenchError):
        smallest_overlap({0: (700e6, 900e6)})



def test_every_neighbour_overlap_in_either_order():
    reverse = dict(reversed(list(RANGES.items())))
    for ranges in (RANGES, reverse):
        assert neighbour_overlaps(ranges) == pytest.approx({(1, 0): 230e6, (2, 1): 270e6,
                                                            (3, 2): 240e6})
    with pytest.raises(BenchError):
        neighbour_overlaps({0: (700e6, 900e6)})


def test_step_ratio_is_faster_top_over_slower_top():
    ratios = step_ratios({0: (900e6, 1600e6), 1: (500e6, 1000e6), 2: (400e6, 800e6)})
    assert ratios == pytest.approx({(1, 0): 1.6, (2, 1): 1.25})
    assert step_ratios({2: (400e6, 800e6), 1: (500e6, 1000e6)}) == pytest.approx({(2, 1): 1.25})

def test_glide_margin_picks_best_band_in_either_order():
    reverse = dict(reversed(list(RANGES.items())))
    for ranges in (RANGES, reverse):
        band, margin = glide_margin(ranges, 600e6, 800e6)
        assert band == 0
        assert margin == pytest.approx(30e6)


def test_glide_margin_takes_worse_end():
    band, margin = glide_margin({2: (590e6, 900e6), 1: (500e6, 815e6)}, 600e6, 800e6)
    assert (band, margin) == (1, pytest.approx(15e6))
    with pytest.raises(BenchError):
        glide_margin({}, 600e6, 800e6)
    with pytest.raises(BenchError):
        glide_margin(RANGES, 800e6, 600e6)


def test_settled_margin_known_answer_at_the_worst_ratio():
    ranges = {3: (330e6, 600e6), 2: (480e6, 850e6), 1: (650e6, 1100e6), 0: (900e6, 1500e6)}
    assert settled_margin(ranges, range(8, 17), 50e6) == (8, 3, pytest.approx(70e6))
    # band 3 starting at 394 MHz leaves N = 8 with 6 MHz, in either band order
    slow = {**ranges, 3: (394e6, 600e6)}
    for bands in (slow, dict(reversed(list(slow.items())))):
        assert settled_margin(bands, range(8, 17), 50e6) == (8, 3, pytest.approx(6e6))


def test_settled_margin_takes_the_best_band_and_the_worse_end():
    ranges = {1: (500e6, 660e6), 0: (640e6, 900e6)}
    # 650 MHz: band 1 holds 10 MHz below its top, band 0 10 MHz above its bottom
    assert settled_margin(ranges, [13], 50e6) == (13, 1, pytest.approx(10e6))
    # 600 MHz: 60 MHz below band 1's top; 800 MHz: 100 MHz above band 0's bottom
    assert settled_margin(ranges, [12, 16], 50e6) == (12, 1, pytest.approx(60e6))
    assert settled_margin(ranges, [16, 12], 50e6) == (12, 1, pytest.approx(60e6))


def test_settled_margin_of_an_unreached_ratio_is_negative():
    assert settled_margin({0: (420e6, 900e6)}, [8, 9], 50e6) == (8, 0, pytest.approx(-20e6))
    with pytest.raises(BenchError):
        settled_margin({}, [8], 50e6)
    with pytest.raises(BenchError):
        settled_margin({0: (420e6, 900e6)}, [], 50e6)
    with pytest.raises(BenchError):
        settled_margin({0: (420e6, 900e6)}, [8], 0)


# GAIN AND INTERPOLATION

LINE = [(v, 1.2e9 - 1.5e9 * (v - 0.5)) for v in (0.5, 0.6, 0.7, 0.8, 0.9)]


def test_gain_known_answer_and_sign():
    assert gain_at(LINE, 0.7) == pytest.approx(-1.5e9)
    assert gain_at(list(reversed(LINE)), 0.65) == pytest.approx(-1.5e9)


def test_gain_needs_points_on_both_sides():
    with pytest.raises(BenchError):
        gain_at(LINE, 0.95)
    with pytest.raises(BenchError):
        gain_at([(0.5, 1e9), (0.5, 0.9e9)], 0.5)


def test_vctrl_at_known_answer():
    assert vctrl_at(LINE, 800e6) == pytest.approx(0.5 + 0.4 / 1.5)
    with pytest.raises(BenchError):
        vctrl_at(LINE, 2e9)


def test_value_at_known_answer():
    power = [1.5, 1.3, 1.1, 0.9, 0.7]
    # halfway between the 750 and 900 MHz points
    assert value_at(LINE, power, 825e6) == pytest.approx(1.0)
    with pytest.raises(BenchError):
        value_at(LINE, power[:-1], 825e6)
    with pytest.raises(BenchError):
        value_at(LINE, power, 1.5e9)


# BENCH HELPERS

def test_predicted_period_follows_previous_band():
    periods = {(0, 0): 1.0e-9, (0, 1): 1.2e-9, (1, 0): 1.5e-9}
    period, _ = predicted_period(periods, 1, 1)
    assert period == pytest.approx(1.8e-9)


def test_predicted_period_between_measured_neighbours():
    periods = {(0, 0): 1.0e-9, (0, 1): 1.2e-9, (0, 3): 1.8e-9}
    period, _ = predicted_period(periods, 0, 2)
    assert period == pytest.approx((1.2e-9 * 1.8e-9) ** 0.5)
    # two steps past the last measured point of the band
    period, _ = predicted_period({(0, 0): 1.0e-9, (0, 1): 1.2e-9}, 0, 3)
    assert period == pytest.approx(1.2e-9 * 1.3 ** 2)


def test_expected_mid_on_a_line_between_the_taps():
    # low tap at 13 and high tap at 26 ladder units, so the mid tap (20) sits 7/13 along
    line = lambda volts: 2e9 - 1.5e9 * volts
    levels = {"low": 0.4, "lower": 0.55, "upper": 0.85, "high": 0.92}
    results = {(1, name): dict(vctrl=level, f=line(level)) for name, level in levels.items()}
    assert expected_mid(results, 1) == pytest.approx(line(0.4 + 7 / 13 * 0.52))
    results[1, "lower"]["f"] = results[1, "upper"]["f"] = results[1, "high"]["f"] = None
    with pytest.raises(BenchError):
        expected_mid(results, 1)


# COUNT WINDOWS

def test_window_frequency_known_answer():
    time, value = clock(800e6, cycles=40)
    assert window_frequency(time, value, VDD, 10e-9, 20e-9) == pytest.approx(800e6, rel=1e-3)


def test_window_frequency_sees_drift_between_windows():
    time, value = clock(800e6, cycles=60, chirp=0.002)
    early = window_frequency(time, value, VDD, 5e-9, 15e-9)
    late = window_frequency(time, value, VDD, 45e-9, 15e-9)
    assert late < early
    # each period grows by 0.2%, so 40 ns later (about 30 periods) the clock is about 6% slower
    assert late / early == pytest.approx(1.002 ** -30, rel=0.01)


def test_window_frequency_fails_outside_the_run_or_short():
    time, value = clock(800e6, cycles=20)
    with pytest.raises(BenchError):
        window_frequency(time, value, VDD, 20e-9, 10e-9)
    with pytest.raises(BenchError):
        window_frequency(time, value, VDD, 5e-9, 0.0)
    with pytest.raises(NoFrequency):
        window_frequency(time, value, VDD, 5e-9, 1.5e-9)
    time, value = clock(800e6, cycles=20, low=0.5, high=1.7)
    with pytest.raises(ShortSwing):
        window_frequency(time, value, VDD, 5e-9, 10e-9)


# BIAS START-UP

def test_startup_counts_points_off_their_running_current():
    running = {"low": 300e-6, "mid": 200e-6, "high": 100e-6}
    assert startup_failures({"low": 301e-6, "mid": 199e-6, "high": 100e-6}, running, 0.03) == []
    # a dead bias and one 5% low fail, in either order of the points
    started = {"high": 0.0, "mid": 190e-6, "low": 300e-6}
    assert startup_failures(started, running, 0.03) == ["high", "mid"]
    assert startup_failures(dict(reversed(list(started.items()))), running, 0.03) == ["high", "mid"]


def test_startup_needs_matching_finite_points():
    running = {"low": 300e-6, "mid": 200e-6}
    with pytest.raises(BenchError):
        startup_failures({"low": 300e-6}, running, 0.03)
    with pytest.raises(BenchError):
        startup_failures({"low": 300e-6, "mid": None}, running, 0.03)
    with pytest.raises(BenchError):
        startup_failures({"low": 300e-6, "mid": 200e-6}, {"low": 300e-6, "mid": 0.0}, 0.03)
    with pytest.raises(BenchError):
        startup_failures({}, {}, 0.03)


# FORCE TO A TAP

def test_settle_time_known_answer_from_either_side():
    time = np.linspace(0, 10e-6, 1001)
    falling = 0.7 + 1.1 * np.exp(-time / 1e-6)
    # 1.1 V away settles within 1 mV after ln(1100) time constants
    assert settle_time(time, falling, 0.7, 1e-3) == pytest.approx(np.log(1100) * 1e-6, rel=1e-3)
    rising = 0.7 - 0.3 * np.exp(-time / 1.5e-6)
    assert settle_time(time, rising, 0.7, 1e-3) == pytest.approx(np.log(300) * 1.5e-6, rel=1e-3)


def test_settle_time_late_or_bad_input():
    time = np.linspace(0, 1e-6, 101)
    slow = 0.7 + 1.1 * np.exp(-time / 1e-6)
    assert settle_time(time, slow, 0.7, 1e-3) is None
    assert settle_time(time, np.full(101, 0.7), 0.7, 1e-3) == 0.0
    with pytest.raises(BenchError):
        settle_time(time, slow, 0.7, 0.0)
    slow[5] = np.nan
    with pytest.raises(BenchError):
        settle_time(time, slow, 0.7, 1e-3)


# HELD LOADS

RAW = """Title: * loads
Plotname: Transient Analysis
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(clk_div)\tvoltage
\t2\tv(xdivider.q1)\tvoltage
\t3\tv(m.xd2s.xm1.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t4\tv(xvco.ring1p)\tvoltage
\t5\ti(vd2s)\tcurrent
Values:
 0\t0.000000000000000e+00
\t1.200000000000000e-03
\t1.790000000000000e+00
\t2.000000000000000e-01
\t9.000000000000000e-01
\t-3.000000000000000e-04
 1\t1.000000000000000e-12
\t5.000000000000000e-03
\t1.780000000000000e+00
\t2.000000000000000e-01
\t9.100000000000000e-01
\t-3.100000000000000e-04
"""


def test_first_point_reads_voltages_at_the_start(tmp_path):
    path = tmp_path / "loads.raw"
    path.write_text(RAW)
    voltages = first_point(path)
    assert voltages["v(clk_div)"] == pytest.approx(1.2e-3)
    assert voltages["v(xdivider.q1)"] == pytest.approx(1.79)
    assert "i(vd2s)" not in voltages and "time" not in voltages


def test_first_point_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        first_point(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    path.write_text(RAW.split("Values:")[0] + "Values:\n 0\t0.0\n\t1.0\n")
    with pytest.raises(BenchError):
        first_point(path)
    path.write_text(RAW.replace("1.790000000000000e+00", "high"))
    with pytest.raises(BenchError):
        first_point(path)


def test_held_loads_hold_only_load_nodes():
    lines = held_load_lines({"v(clk_div)": 1.2e-3, "v(xdivider.q1)": 1.79, "v(xvco.ring1p)": 0.9,
                             "v(m.xd2s.xm1.msky130_fd_pr__nfet_01v8#body)": 0.2})
    assert lines.startswith(".ic ")
    assert "v(clk_div)=0.0012" in lines and "v(xdivider.q1)=1.79" in lines
    assert "ring1p" not in lines and "#" not in lines
    with pytest.raises(BenchError):
        held_load_lines({"v(xvco.ring1p)": 0.9})


# SESSION CPU

RC_DECK = """rc ramp
vin in 0 pulse(0 1 0 1n 1n 4n 10n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
.endc
.end
"""


def test_session_cpu_counts_its_runs_and_fails_once_closed(tmp_path):
    session = Session(RC_DECK, tmp_path, "rc")
    try:
        start = session.cpu_seconds()
        session.command("tran 1p 200n 0 1p", "destroy all")
        assert session.cpu_seconds() > start + 0.02
    finally:
        session.close()
    with pytest.raises(BenchError):
        session.cpu_seconds()


def test_startup_bias_is_the_drawn_one_in_a_flat_vco():
    from osc import startup_bias
    flat = """.subckt vco vctrl vbp vbn b1 b0 outp outn vdd vss
XF7 xbias_rtail vbn vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=2 m=40
XF8 xbias_vrep vdd xbias_rtail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.35 m=4
XF9 xstage1_tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=20 l=2 m=8
.ends vco
"""
    text, cell, tail = startup_bias(flat)
    assert cell == "bias_drawn" and text.startswith(".subckt bias_drawn vctrl vbp vbn vdd vss")
    assert "XF9" not in text
    assert tail == "@m.xbias.xf7.msky130_fd_pr__nfet_01v8[id]"
    schematic = ".subckt vco vctrl vbp vbn vdd vss\nxbias vctrl vbp vbn vdd vss bias\n.ends\n"
    assert startup_bias(schematic) == ("", "bias", "@m.xbias.xm9.msky130_fd_pr__nfet_01v8[id]")
