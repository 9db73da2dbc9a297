import numpy as np
import pytest

from pllbench import BenchError
from pllbench.modelfit import (cycle_charges, dac_unit, dead_zone, divider_counts, edge_delays, gain_ratio, overlap,
                               pulse_widths, slope, threshold, window_points)
from loop_numbers import KEYS, format_params, parse_params

PERIOD = 20e-9


def pulses(starts, widths, step=1e-12, end=None):
    end = end or starts[-1] + PERIOD
    time = np.arange(0, end, step)
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        value[(time >= start) & (time < start + width)] = 1.8
    return time, value


# CHARGE, PULSES AND OVERLAP
def test_cycle_charge_of_a_known_pulse():
    time, value = pulses([5e-9, 25e-9], [1e-9, 2e-9])
    current = value / 1.8 * 10e-6
    charges = cycle_charges(time, current, [0, 20e-9], PERIOD)
    assert charges == pytest.approx([10e-15, 20e-15], rel=0.01)
    with pytest.raises(BenchError):
        cycle_charges(time, current, [30e-9], PERIOD)


def test_pulse_widths_and_overlap():
    time, up = pulses([5e-9, 25e-9], [3e-9, 0.2e-9])
    _, dn = pulses([7e-9, 25e-9], [1e-9, 0.2e-9])
    assert pulse_widths(time, up, 0.9, [0, 20e-9], PERIOD) == pytest.approx([3e-9, 0.2e-9], rel=0.01)
    assert overlap(time, up, dn, 0.9, [0, 20e-9], PERIOD) == pytest.approx([1e-9, 0.2e-9], rel=0.02)


def test_pulse_that_never_ends_fails():
    time, up = pulses([15e-9], [10e-9], end=40e-9)
    with pytest.raises(BenchError):
        pulse_widths(time, up, 0.9, [0], PERIOD)


# DEAD ZONE AND THRESHOLD
def test_dead_zone_of_a_linear_pump_is_zero():
    offsets = np.array([0, 10e-12, -10e-12, 20e-12, -20e-12, 40e-12, -40e-12])
    zone, gain = dead_zone(offsets, 1e-5 * offsets + 1e-16)
    assert zone == pytest.approx(0, abs=1e-15) and gain == pytest.approx(1e-5)


def test_dead_zone_of_a_pump_that_ignores_small_errors():
    offsets = np.array([0, 10e-12, -10e-12, 20e-12, -20e-12, 40e-12, -40e-12, 80e-12, -80e-12])
    charges = 2e-16 + 1e-5 * np.sign(offsets) * np.maximum(np.abs(offsets) - 12e-12, 0)
    zone, gain = dead_zone(offsets, charges)
    assert 8e-12 < zone < 16e-12
    assert dead_zone(offsets[::-1], charges[::-1])[0] == pytest.approx(zone)


def test_dead_zone_refuses_a_reversed_pump_or_one_sided_offsets():
    offsets = np.array([0, 10e-12, -10e-12, 40e-12, -40e-12])
    with pytest.raises(BenchError):
        dead_zone(offsets, -1e-5 * offsets)
    with pytest.raises(BenchError):
        dead_zone(np.abs(offsets), 1e-5 * np.abs(offsets))


def test_threshold_in_either_order():
    widths = np.array([2.1e-9, 2.5e-9, 2.9e-9, 3.3e-9, 3.7e-9])
    flags = np.array([0, 0, 0, 1, 1])
    assert threshold(widths, flags) == pytest.approx(3.1e-9)
    assert threshold(widths[::-1], flags[::-1]) == pytest.approx(3.1e-9)
    with pytest.raises(BenchError):
        threshold(widths, np.array([0, 1, 0, 1, 1]))
    with pytest.raises(BenchError):
        threshold(widths, np.zeros(5, dtype=int))


# GAINS, DIVIDER AND WINDOW
def test_gain_ratio_known_answer_and_sign():
    # vctrl: -1600 MHz/V; vbp with vctrl held: -800 MHz/V
    assert gain_ratio([808e6, 792e6], [0.69, 0.71], [832e6, 768e6], [0.68, 0.72]) == pytest.approx(0.5)
    assert gain_ratio([792e6, 808e6], [0.69, 0.71], [832e6, 768e6], [0.68, 0.72]) == pytest.approx(-0.5)
    with pytest.raises(BenchError):
        gain_ratio([800e6, 800e6], [0.7, 0.7], [832e6, 768e6], [0.68, 0.72])


def test_divider_counts_and_delay():
    clock = np.arange(0, 100) * 1.25e-9
    divided = clock[[7, 15, 23, 31]] + 0.3e-9
    assert list(divider_counts(clock, divided)) == [8, 8, 8]
    assert edge_delays(clock, divided) == pytest.approx([0.3e-9] * 4)
    assert list(divider_counts(clock, clock[[7, 14, 23]] + 0.3e-9)) == [7, 9]


def test_window_points_and_slope():
    assert window_points(0.4, 1.0) == pytest.approx([0.4, 0.55, 0.7, 0.85, 1.0])
    with pytest.raises(BenchError):
        window_points(1.0, 0.4)
    assert slope([0, 16, 32, 63], [0, 1.6e-7, 3.2e-7, 6.3e-7]) == pytest.approx(1e-8)


# PARAMETER FILE
def values():
    found = {key: 1.0 for key in KEYS}
    found.update(corner="tt", glide_band=0)
    return found


def test_parameter_file_round_trip():
    text = format_params(values(), ["generated"])
    assert text.startswith("# generated\n")
    read = parse_params(text)
    assert read["corner"] == "tt" and read["glide_band"] == 0 and read["c1"] == 1.0


@pytest.mark.parametrize("change", [
    lambda text: text.replace("c1 ", "c9 "),
    lambda text: text + "c2 1.0\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("pfd_wide")),
    lambda text: text.replace("div_fmax 1.000000e+00", "div_fmax fast"),
    lambda text: text.replace("fref 1.000000e+00", "fref 1.0 2.0"),
    lambda text: text.replace("glide_band 0", "glide_band 0.5"),
])
def test_parameter_file_refuses_a_garbled_file(change):
    with pytest.raises(BenchError):
        parse_params(change(format_params(values())))


# DAC UNIT
CODES = [0, 16, 32, 63]


def test_dac_unit_known_answer():
    sink = [-2e-9 - 1e-7 * code for code in CODES]
    source = [1e-9 + 1.1e-7 * code for code in CODES]
    assert dac_unit(CODES, sink, source) == pytest.approx(1.05e-7, rel=1e-6)


def test_dac_unit_of_swapped_signs_is_negative():
    sink = [1e-7 * code for code in CODES]
    source = [-1.1e-7 * code for code in CODES]
    assert dac_unit(CODES, sink, source) == pytest.approx(-1.05e-7, rel=1e-6)


@pytest.mark.parametrize("sink, source", [
    ([1e-7 * code for code in CODES], [1.1e-7 * code for code in CODES]),
    ([-1e-7 * code for code in CODES], [-1.1e-7 * code for code in CODES]),
    ([0.0] * 4, [1e-7 * code for code in CODES]),
])
def test_dac_unit_one_way_for_both_signs_fails(sink, source):
    with pytest.raises(BenchError):
        dac_unit(CODES, sink, source)


def test_dac_unit_garbled_fails():
    with pytest.raises(BenchError):
        dac_unit(CODES, [-1e-7 * code for code in CODES], [1e-7, 2e-7])
    with pytest.raises(BenchError):
        dac_unit(CODES, [-1e-7 * code for code in CODES], [float("nan")] * 4)
