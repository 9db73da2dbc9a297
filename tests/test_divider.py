import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench import BenchError  # noqa: E402
from divider_measure import (captured_words, count_errors, cycle_counts, divides_by,  # noqa: E402
                             held_high, highest_passing, pulse_figures, pulses, rail_departure,
                             toggle_sweep)

VDD = 1.8
PERIOD = 1.25e-9


def _square(start, stop, period, high, edge=50e-12, points=20):
    """Trapezoid pulses of HIGH seconds every PERIOD, sampled finely."""
    time = np.arange(start, stop, edge / points)
    phase = np.mod(time - start, period)
    value = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0, 1) * VDD
    return time, value


# CYCLE COUNTS
def test_counts_known_answer():
    clock = np.arange(0, 60) * PERIOD
    divider = np.array([0.3, 8.3, 24.3, 31.3]) * PERIOD
    assert list(cycle_counts(clock, divider)) == [8, 16, 7]


def test_counts_edge_at_clock_edge_goes_to_later_period():
    clock = np.arange(0, 30) * PERIOD
    divider = np.array([1.0, 9.0, 25.0]) * PERIOD
    assert list(cycle_counts(clock, divider)) == [8, 16]


def test_counts_need_two_divider_edges():
    with pytest.raises(BenchError):
        cycle_counts(np.arange(10) * PERIOD, [3 * PERIOD])


def test_counts_clock_must_span():
    with pytest.raises(BenchError):
        cycle_counts(np.arange(5) * PERIOD, [PERIOD, 9 * PERIOD])


# CAPTURED WORDS
def _levels(word, time):
    names = {"r4_n": 16, "p3_n": 8, "p2_n": 4, "p1_n": 2, "p0_n": 1}
    return {name: np.full(time.size, 0.0 if word & weight else VDD) for name, weight in names.items()}


def test_captured_word_known_answer():
    time = np.linspace(0, 10e-9, 11)
    assert list(captured_words(time, _levels(18, time), [2e-9, 5e-9], VDD)) == [18, 18]
    assert list(captured_words(time, _levels(7, time), [2e-9], VDD)) == [7]


def test_captured_word_is_active_low():
    time = np.linspace(0, 10e-9, 11)
    assert list(captured_words(time, _levels(16, time), [1e-9], VDD)) == [16]
    assert list(captured_words(time, _levels(15, time), [1e-9], VDD)) == [15]


def test_captured_word_midlevel_fails():
    time = np.linspace(0, 10e-9, 11)
    levels = _levels(9, time)
    levels["p2_n"][:] = 0.9
    with pytest.raises(BenchError):
        captured_words(time, levels, [1e-9], VDD)


def test_captured_word_missing_node_fails():
    time = np.linspace(0, 10e-9, 11)
    levels = _levels(9, time)
    del levels["r4_n"]
    with pytest.raises(BenchError):
        captured_words(time, levels, [1e-9], VDD)


def test_count_errors_known_answer():
    assert count_errors([15, 16, 8, 15], [15, 16, 16, 15]) == 1
    assert count_errors([15, 16], [15, 16]) == 0


def test_count_errors_length_mismatch_fails():
    with pytest.raises(BenchError):
        count_errors([15, 16, 15], [15, 16])


# FLOATING NODE
def test_rail_departure_known_answer_high_rail():
    time = np.linspace(0, 200e-9, 2001)
    value = VDD - 0.12 * time / time[-1]
    assert rail_departure(time, value, VDD, 0) == pytest.approx(0.12)
    assert rail_departure(time, value, VDD, 100e-9) == pytest.approx(0.12)


def test_rail_departure_low_rail_and_start():
    time = np.linspace(0, 200e-9, 2001)
    value = np.where(time < 50e-9, 0.9, 0.03 * time / time[-1])
    assert rail_departure(time, value, 0.0, 60e-9) == pytest.approx(0.03)
    assert rail_departure(time, value, 0.0, 0) == pytest.approx(0.9)


def test_rail_departure_counts_both_directions():
    time = np.linspace(0, 10e-9, 101)
    dip = np.where((time > 2e-9) & (time < 3e-9), VDD - 0.2, VDD)
    overshoot = np.where((time > 6e-9) & (time < 7e-9), VDD + 0.05, dip)
    assert rail_departure(time, overshoot, VDD, 0) == pytest.approx(0.2)
    assert rail_departure(time, overshoot[::-1], VDD, 0) == pytest.approx(0.2)


def test_rail_departure_bad_input_fails():
    time = np.linspace(0, 10e-9, 101)
    value = np.full(time.size, VDD)
    with pytest.raises(BenchError):
        rail_departure(time, value, VDD, 20e-9)
    value[40] = np.nan
    with pytest.raises(BenchError):
        rail_departure(time, value, VDD, 0)


# OUTPUT PULSES
def test_pulse_figures_known_answer():
    time, value = _square(0, 20e-9, PERIOD, 0.6e-9)
    period, high, runts = pulse_figures(time, value, VDD)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert high == pytest.approx(0.6e-9, rel=0.02)
    assert runts == 0


def test_pulse_figures_pick_shortest_in_both_orders():
    short_time, short = _square(0, 10e-9, 1.0e-9, 0.45e-9)
    long_time, long = _square(10e-9, 20e-9, 2.0e-9, 0.9e-9)
    for parts in ((short_time, short, long_time, long), (long_time - 10e-9, long, short_time + 10e-9, short)):
        time = np.concatenate((parts[0], parts[2]))
        value = np.concatenate((parts[1], parts[3]))
        period, high, _ = pulse_figures(time, value, VDD)
        assert period == pytest.approx(1.0e-9, rel=0.01)
        assert high == pytest.approx(0.45e-9, rel=0.02)


def test_runt_by_height_and_width():
    time, value = _square(0, 10e-9, PERIOD, 0.6e-9)
    low = (time > 3.7e-9) & (time < 5.0e-9)
    value[low] = np.minimum(value[low], 0.7 * VDD)
    narrow_time, narrow = _square(10e-9, 11.4e-9, 1.5e-9, 0.2e-9)
    time = np.concatenate((time, narrow_time))
    value = np.concatenate((value, narrow))
    _, _, runts = pulse_figures(time, value, VDD)
    assert runts == 2


def test_pulse_below_half_counts_as_runt():
    time, value = _square(0, 10e-9, PERIOD, 0.6e-9)
    low = (time > 3.7e-9) & (time < 5.0e-9)
    value[low] = np.minimum(value[low], 0.3 * VDD)
    assert sum(1 for *_, width in pulses(time, value, VDD) if width == 0) == 1
    _, _, runts = pulse_figures(time, value, VDD)
    assert runts == 1


def test_pulse_figures_flat_output_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(BenchError):
        pulse_figures(time, np.zeros(time.size), VDD)


def test_pulse_figures_garbled_fails():
    time, value = _square(0, 10e-9, PERIOD, 0.6e-9)
    value[100] = np.nan
    with pytest.raises(BenchError):
        pulse_figures(time, value, VDD)


# RESET LEVEL
def test_held_high_known_answer_and_settle():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time < 2e-9, VDD, 0.05)
    assert held_high(time, value, [(1e-9, 9e-9)], 1.25e-9) == pytest.approx(0.05)
    assert held_high(time, value, [(1e-9, 9e-9)], 0.5e-9) == pytest.approx(VDD)


def test_held_high_worst_in_both_orders():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time < 5e-9, 0.02, 0.3)
    windows = [(0, 4e-9), (6e-9, 9e-9)]
    assert held_high(time, value, windows, 0) == pytest.approx(0.3)
    assert held_high(time, value, windows[::-1], 0) == pytest.approx(0.3)


def test_held_high_empty_window_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(BenchError):
        held_high(time, np.zeros(11), [(5e-9, 5.5e-9)], 1e-9)
    with pytest.raises(BenchError):
        held_high(time, np.zeros(11), [], 0)


# MAXIMUM FREQUENCY
def test_highest_passing_known_answer_any_order():
    points = [(1.0e9, True), (1.5e9, True), (2.0e9, False), (2.5e9, True)]
    assert highest_passing(points) == 1.5e9
    assert highest_passing(points[::-1]) == 1.5e9


def test_highest_passing_fails_when_lowest_fails():
    with pytest.raises(BenchError):
        highest_passing([(1.0e9, False), (1.5e9, True)])
    with pytest.raises(BenchError):
        highest_passing([])


def _sweep(table):
    """Runner over a table {point: {ratio: passed}} that records the points it was asked for."""
    asked = []

    def run_point(point):
        asked.append(point)
        return table[point]
    return asked, run_point


def test_toggle_sweep_stops_at_top_when_both_pass():
    asked, run_point = _sweep({1.5: {8: True, 31: True}, 2.25: {8: True, 31: True}, 3.0: {8: True, 31: True}})
    assert toggle_sweep([1.5, 2.25, 3.0], run_point) == {8: 3.0, 31: 3.0}
    assert asked == [3.0]


def test_toggle_sweep_goes_down_for_either_ratio():
    for slow, fast in ((8, 31), (31, 8)):
        table = {1.5: {slow: True, fast: True}, 2.25: {slow: True, fast: True}, 3.0: {slow: False, fast: True}}
        asked, run_point = _sweep(table)
        assert toggle_sweep([3.0, 1.5, 2.25], run_point) == {slow: 2.25, fast: 3.0}
        assert asked == [3.0, 2.25]


def test_toggle_sweep_failure_below_a_pass_counts():
    table = {1.5: {8: True, 31: True}, 2.25: {8: False, 31: True}, 3.0: {8: True, 31: False}}
    asked, run_point = _sweep(table)
    assert toggle_sweep([1.5, 2.25, 3.0], run_point) == {8: 1.5, 31: 2.25}
    assert asked == [3.0, 2.25, 1.5]


def test_toggle_sweep_fails_without_a_pass_or_a_verdict():
    _, run_point = _sweep({1.5: {8: True, 31: False}, 3.0: {8: False, 31: False}})
    with pytest.raises(BenchError):
        toggle_sweep([1.5, 3.0], run_point)
    _, run_point = _sweep({3.0: {}})
    with pytest.raises(BenchError):
        toggle_sweep([3.0], run_point)
    _, run_point = _sweep({1.5: {8: True}, 3.0: {8: False, 31: True}})
    with pytest.raises(BenchError):
        toggle_sweep([1.5, 3.0], run_point)
    with pytest.raises(BenchError):
        toggle_sweep([], run_point)


def test_divides_by_known_answer():
    frequency = 1.6e9
    edges = np.array([3, 11, 19, 27]) / frequency + 0.2e-9
    assert divides_by(edges, 8, frequency)
    assert not divides_by(edges, 16, frequency)
    assert not divides_by(edges, 4, frequency)
    assert not divides_by(edges[:2], 8, frequency)


# SHARED DIVIDER PAIR
def test_pair_puts_31_first_in_either_order():
    from divider import pair_ratios
    assert pair_ratios((8, 31)) == (31, 8)
    assert pair_ratios((31, 15)) == (31, 15)


def test_pair_without_31_or_of_three_fails():
    from divider import pair_ratios
    with pytest.raises(BenchError):
        pair_ratios((8, 15))
    with pytest.raises(BenchError):
        pair_ratios((31, 8, 15))


# COUNT RUN-IN
def test_run_in_keeps_the_idle_cells():
    from divider import run_in
    assert [run_in([word, 9]) for word in (4, 7, 8, 14, 15, 16, 31)] == [4, 4, 8, 8, 8, 16, 16]


def test_ratio_points_reach_the_first_word_before_the_first_edge():
    from divider import bits, first_edge, ratio_points
    sequence = [15, 16, 15]
    points = ratio_points(sequence)
    for bit, bit_points in enumerate(points):
        assert bit_points[0] == (0.0, bits(8)[bit])
        level = [value for instant, value in bit_points if instant <= first_edge(sequence)][-1]
        assert level == bits(15)[bit]
    assert len({len(bit_points) for bit_points in points}) == 1


# RING SEARCH
def _line(x0, f0, gain):
    calls = []

    def measure(x):
        calls.append(x)
        return x, f0 + gain * (x - x0)
    return calls, measure


def test_secant_search_known_answer_either_slope():
    from divider_measure import secant_search
    for gain in (-800e6, 600e6):
        calls, measure = _line(0.9, 785e6, gain)
        known = [(0.7, 785e6 - 0.2 * gain), (1.0, 785e6 + 0.1 * gain)]
        x, hertz = secant_search(measure, known, 785e6, 0.005, 4)
        assert x == pytest.approx(0.9)
        assert hertz == pytest.approx(785e6)
        assert len(calls) == 1


def test_secant_search_bends_in_a_few_points():
    from divider_measure import secant_search
    calls = []

    def measure(x):
        calls.append(x)
        return x, 1.6e9 - 1.2e9 * x + 0.4e9 * x * x
    known = [(measure(x)[0], measure(x)[1]) for x in (0.5, 1.0)]
    calls.clear()
    x, hertz = secant_search(measure, known, 785e6, 0.005, 4)
    assert abs(hertz - 785e6) <= 0.005 * 785e6
    assert 1 <= len(calls) <= 4


def test_secant_search_fails_without_convergence_or_clock():
    from divider_measure import secant_search
    with pytest.raises(BenchError):
        secant_search(lambda x: (x, 900e6 if x < 0.8 else 700e6), [(0.7, 900e6), (0.9, 700e6)], 785e6, 0.005, 3)
    with pytest.raises(BenchError):
        secant_search(lambda x: (x, None), [(0.7, 900e6), (0.9, 700e6)], 785e6, 0.005, 3)
    with pytest.raises(BenchError):
        secant_search(lambda x: (x, 785e6), [(0.7, 900e6)], 785e6, 0.005, 3)


def test_float_clock_known_answer_and_bad_input():
    from divider_measure import float_clock
    assert float_clock(235e6, 0.7) == pytest.approx(164.5e6)
    assert float_clock(235e6, 1.0) == 235e6
    for lowest in (None, 0.0, -1e6, float("nan")):
        with pytest.raises(BenchError):
            float_clock(lowest, 0.7)
    for fraction in (0.0, -0.7, 1.4):
        with pytest.raises(BenchError):
            float_clock(235e6, fraction)


def test_clock_frequency_known_answer_and_window():
    from divider_measure import clock_frequency
    time, value = _square(0, 40e-9, 1 / 785e6, 0.6e-9)
    assert clock_frequency(time, value, VDD, 0) == pytest.approx(785e6, rel=1e-3)
    slow_time, slow = _square(40e-9, 80e-9, 2 / 785e6, 1.2e-9)
    time, value = np.concatenate((time, slow_time)), np.concatenate((value, slow))
    assert clock_frequency(time, value, VDD, 41e-9) == pytest.approx(392.5e6, rel=1e-3)


def test_clock_frequency_too_few_edges_or_garbled_fails():
    from divider_measure import clock_frequency
    time, value = _square(0, 40e-9, 1 / 785e6, 0.6e-9)
    with pytest.raises(BenchError):
        clock_frequency(time, value, VDD, 35e-9)
    value[50] = np.nan
    with pytest.raises(BenchError):
        clock_frequency(time, value, VDD, 0)


class _Ring:
    """Stand-in ring: top-tap frequency by band, a linear fixture curve through it and a mid
    tap 300 MHz faster; records every point asked for."""

    def __init__(self, tops, vdd=VDD):
        from types import SimpleNamespace
        self.corner = SimpleNamespace(vdd=vdd)
        self.tops = tops
        self.asked = []

    def point(self, band, name, setting, period):
        self.asked.append((band, name))
        top = self.tops[band]
        if top is None:
            return dict(f=None, vctrl=0.9)
        if name == "high":
            return dict(f=top, vctrl=0.95)
        if name == "mid":
            return dict(f=top + 300e6, vctrl=0.7)
        return dict(f=top + (0.95 - setting["ratio"] * self.corner.vdd) * 1.2e9, vctrl=setting["ratio"] * self.corner.vdd)


def test_ring_search_stops_at_the_first_band_that_reaches_the_target():
    from divider import GATE_TARGET, ring_search
    ring = _Ring({0: 1000e6, 1: 700e6, 2: 500e6, 3: 300e6})
    band, fraction, hertz, lowest = ring_search(ring)
    assert band == 1
    assert hertz == pytest.approx(GATE_TARGET, rel=0.005)
    assert fraction * VDD == pytest.approx(0.95 - 85e6 / 1.2e9, abs=2e-3)
    assert lowest == 300e6
    assert (2, "high") not in ring.asked and ring.asked[-1] == (3, "high")


def test_ring_search_takes_band_3_once_when_it_is_the_band():
    from divider import ring_search
    ring = _Ring({0: 1200e6, 1: 1000e6, 2: 900e6, 3: 600e6})
    band, _, _, lowest = ring_search(ring)
    assert band == 3 and lowest == 600e6
    assert ring.asked.count((3, "high")) == 1


def test_ring_search_fails_without_a_band_or_a_clock():
    from divider import ring_search
    with pytest.raises(BenchError):
        ring_search(_Ring({0: 1200e6, 1: 1000e6, 2: 900e6, 3: 800e6}))
    with pytest.raises(BenchError):
        ring_search(_Ring({0: 1000e6, 1: None, 2: 500e6, 3: 300e6}))
    with pytest.raises(BenchError):
        ring_search(_Ring({0: 1000e6, 1: 700e6, 2: 500e6, 3: None}))


def test_ratio_padding_falls_after_the_run():
    from divider import PWL_CHANGES, count_stop, ratio_points
    sequence = [15, 16, 15]
    instants = sorted({instant for instant, _ in ratio_points(sequence)[0]})
    inside = [instant for instant in instants if 0 < instant <= count_stop(sequence)]
    assert len(inside) == 2 * len(sequence)
    assert len(instants) == 1 + 2 * PWL_CHANGES
