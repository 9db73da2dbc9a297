import numpy as np
import pytest

from pllbench import BenchError
from pump_measure import (calibration_error_counts, capacitance_from_admittance, drift_rate,
                          hold_steps, sample_at)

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
class _Corner:
    def __init__(self, name):
        self.name = name


@pytest.mark.parametrize("name, vctrl, gain", [("tt", 0.525039, -813.489e6), ("ss_hot", 0.714421, -1485.53e6),
                                               ("ff_cold", 0.76927, -1435.37e6)])
def test_glide_points_agree_with_the_osc_figures(name, vctrl, gain):
    from pump import glide_points
    points = glide_points(_Corner(name))
    assert points["800"]["vctrl"] == pytest.approx(vctrl, abs=0.5e-3)
    assert points["800"]["gain"] == pytest.approx(gain, rel=0.01)
    assert points["600"]["vctrl"] > points["800"]["vctrl"] + 0.05
    assert points["600"]["gain"] < 0


def test_glide_points_unknown_corner_fails():
    from pump import glide_points
    with pytest.raises(BenchError):
        glide_points(_Corner("nokit"))
