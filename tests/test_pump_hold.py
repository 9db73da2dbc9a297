import numpy as np
import pytest

from pllbench import BenchError
from pump_measure import (calibration_error_counts, capacitance_from_admittance, drift_rate,
                          hold_steps, push_rate, sample_at)

PERIOD = 20e-9
QUIET = 1e-9 + PERIOD * np.arange(1, 6) - 0.5e-9
COUNT = 0.78125e6


def _held_vctrl(rise, fall, pulse=6e-6, drift=1e3):
    # lock pulses at the reference edges until hold rises at 41.4 ns, none while held
    time = np.linspace(0, 101e-9, 101001)
    value = 0.7 + drift * time
    for edge in (1e-9, 21e-9, 41e-9):
        value += pulse * (time >= edge + 0.3e-9)
    value += rise * (time >= 41.4e-9) + fall * (time >= 81.4e-9)
    return time, value


# HOLD STEPS
def test_hold_steps_known_answer():
    time, value = _held_vctrl(50e-6, -20e-6)
    rise, fall = hold_steps(time, value, QUIET)
    assert rise == pytest.approx(50e-6, abs=1e-9)
    assert fall == pytest.approx(-20e-6, abs=1e-9)


def test_hold_steps_swapped_edges():
    time, value = _held_vctrl(-20e-6, 50e-6)
    rise, fall = hold_steps(time, value, QUIET)
    assert rise == pytest.approx(-20e-6, abs=1e-9)
    assert fall == pytest.approx(50e-6, abs=1e-9)


def test_hold_steps_ignore_lock_pulses_and_drift():
    time, value = _held_vctrl(0.0, 0.0, pulse=40e-6, drift=5e3)
    assert hold_steps(time, value, QUIET) == pytest.approx((0.0, 0.0), abs=1e-9)


@pytest.mark.parametrize("quiet", [QUIET[:4], QUIET[::-1], np.append(QUIET[:4], 120e-9)])
def test_hold_steps_bad_instants_fail(quiet):
    time, value = _held_vctrl(50e-6, -20e-6)
    with pytest.raises(BenchError):
        hold_steps(time, value, quiet)


def test_hold_steps_garbled_wave_fails():
    time, value = _held_vctrl(50e-6, -20e-6)
    value[5000] = np.nan
    with pytest.raises(BenchError):
        hold_steps(time, value, QUIET)
    with pytest.raises(BenchError):
        sample_at(time[:10], value[:9], [1e-12])


# CAPACITANCE AND DRIFT
def test_capacitance_known_answer():
    # 1 nF held by a 1 V AC source at 50 kHz, as ngspice printed it
    assert capacitance_from_admittance(-3.14159e-4, 50e3) == pytest.approx(1e-9, rel=1e-5)


@pytest.mark.parametrize("imag, frequency", [(3.14159e-4, 50e3), (-3.1e-4, 0), (None, 50e3),
                                             ("garbled", 50e3), (float("nan"), 50e3)])
def test_capacitance_bad_input_fails(imag, frequency):
    with pytest.raises(BenchError):
        capacitance_from_admittance(imag, frequency)


def test_drift_known_answer_and_sign():
    assert drift_rate(1e-9, 80e-12) == pytest.approx(12.5)
    assert drift_rate(-1e-9, 80e-12) == pytest.approx(-12.5)


@pytest.mark.parametrize("current, capacitance", [(1e-9, 0.0), (1e-9, -80e-12), (None, 80e-12),
                                                  ("1 nA", 80e-12)])
def test_drift_bad_input_fails(current, capacitance):
    with pytest.raises(BenchError):
        drift_rate(current, capacitance)


# CALIBRATION READING ERROR
def test_error_from_the_800_point():
    # 1 mV up at the 800 MHz point slows the ring by 1 MHz, so count_high falls by 1.28
    assert calibration_error_counts(1e-3, 0.0, -1e9, -1e9, COUNT) == pytest.approx(1.28)


def test_error_from_the_600_point():
    assert calibration_error_counts(0.0, 1e-3, -1e9, -1e9, COUNT) == pytest.approx(-1.28)


def test_error_common_shift_leaves_the_gain_difference():
    assert calibration_error_counts(1e-3, 1e-3, -1e9, -1e9, COUNT) == pytest.approx(0.0, abs=1e-12)
    assert calibration_error_counts(1e-3, 1e-3, -1e9, -2e9, COUNT) == pytest.approx(-1.28)
    assert calibration_error_counts(1e-3, 1e-3, -2e9, -1e9, COUNT) == pytest.approx(1.28)


@pytest.mark.parametrize("arguments", [(1e-3, 0.0, -1e9, -1e9, 0.0), (None, 0.0, -1e9, -1e9, COUNT),
                                       (1e-3, 0.0, "fast", -1e9, COUNT),
                                       (1e-3, float("inf"), -1e9, -1e9, COUNT)])
def test_error_bad_input_fails(arguments):
    with pytest.raises(BenchError):
        calibration_error_counts(*arguments)


# GLIDE POINTS
TAPS = {"low": {"vctrl": 0.47}, "mid": {"vctrl": 0.72}, "high": {"vctrl": 0.93}}


class _Ring:
    """Bands falling from TOPS (MHz at the low tap) with SLOPE Hz/V and CURVE Hz/V^2."""

    def __init__(self, tops, slope=1e9, curve=0.0, silent=()):
        self.tops, self.slope, self.curve, self.silent = tops, slope, curve, silent
        self.runs = 0

    def frequency(self, band, vctrl, guess):
        self.runs += 1
        if (band, round(vctrl, 4)) in self.silent:
            return None
        moved = vctrl - TAPS["low"]["vctrl"]
        return self.tops[band] * 1e6 - self.slope * moved - self.curve * moved ** 2


def test_glide_points_known_answer():
    from pump import glide_points
    band, margin, points = glide_points(_Ring((1400, 1000, 900, 500)), TAPS)
    assert (band, margin) == (2, pytest.approx(100e6))
    assert points["800"]["vctrl"] == pytest.approx(0.57, abs=1e-6)
    assert points["600"]["vctrl"] == pytest.approx(0.77, abs=1e-6)
    assert points["800"]["gain"] == pytest.approx(-1e9)
    assert points["600"]["gain"] == pytest.approx(-1e9)


def test_glide_points_pick_the_band_in_both_orders():
    from pump import glide_points
    assert glide_points(_Ring((1400, 980, 870, 500)), TAPS)[0] == 1
    assert glide_points(_Ring((1400, 1000, 900, 500)), TAPS)[0] == 2


def test_glide_points_follow_a_curved_band():
    from pump import glide_points
    # 800 MHz where 0.8 (v - 0.47) + 0.6 (v - 0.47)^2 = 0.1, gain -(0.8 + 1.2 (v - 0.47)) GHz/V
    moved = (-0.8 + (0.64 + 0.24) ** 0.5) / 1.2
    _, _, points = glide_points(_Ring((1400, 1000, 900, 500), slope=0.8e9, curve=0.6e9), TAPS)
    assert points["800"]["vctrl"] == pytest.approx(0.47 + moved, abs=0.5e-3)
    assert points["800"]["gain"] == pytest.approx(-(0.8e9 + 1.2e9 * moved), rel=0.01)


def test_glide_points_without_a_glide_band_fail():
    from pump import glide_points
    with pytest.raises(BenchError):
        glide_points(_Ring((780, 700, 600, 500)), TAPS)


def test_glide_points_without_a_clock_fail():
    from pump import glide_points
    with pytest.raises(BenchError):
        glide_points(_Ring((1400, 1000, 900, 500), silent={(2, 0.72)}), TAPS)


# PUSH RATE
def _pushed(rate, start=20e-9):
    # mirrors settle over the first 20 ns, then vctrl moves at RATE
    time = np.linspace(0, 320e-9, 3201)
    value = 0.7 + 5e-3 * (1 - np.exp(-time / 4e-9)) * (time < start) + rate * np.clip(time - start, 0, None)
    return time, value


def test_push_rate_known_answer():
    time, value = _pushed(42e3)
    assert push_rate(time, value, 70e-9, 320e-9) == pytest.approx(42e3, rel=1e-3)


def test_push_rate_keeps_the_sign():
    time, value = _pushed(-39e3)
    assert push_rate(time, value, 70e-9, 320e-9) == pytest.approx(-39e3, rel=1e-3)


def test_push_rate_ignores_uneven_steps():
    time = np.concatenate((np.linspace(0, 100e-9, 5), np.linspace(100.001e-9, 300e-9, 4000)))
    value = 0.6 + 2e4 * time
    assert push_rate(time, value, 0.0, 300e-9) == pytest.approx(2e4, rel=1e-6)


@pytest.mark.parametrize("window", [(-1e-9, 100e-9), (100e-9, 400e-9), (200e-9, 100e-9)])
def test_push_rate_window_outside_run_fails(window):
    time, value = _pushed(42e3)
    with pytest.raises(BenchError):
        push_rate(time, value, *window)


def test_push_rate_garbled_fails():
    time, value = _pushed(42e3)
    value[100] = np.nan
    with pytest.raises(BenchError):
        push_rate(time, value, 70e-9, 320e-9)
    with pytest.raises(BenchError):
        push_rate(time[:-1], value, 70e-9, 320e-9)
