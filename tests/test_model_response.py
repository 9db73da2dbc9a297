import numpy as np
import pytest

from pllbench import BenchError
from pllbench.response import (bandwidth, gains_db, peaking, second_order, sine_fit, timing_deviation,
                               transfer)

SWEEP = np.geomspace(0.1e6, 8e6, 60)


def analytic_bandwidth(natural_hz, damping):
    a = 1 + 2 * damping ** 2
    return natural_hz * np.sqrt(a + np.sqrt(a ** 2 + 1))


def analytic_peaking_db(damping):
    # maximum of |H| for the type II loop with its zero, found on a fine grid
    grid = np.geomspace(0.01, 10, 200001)
    return 20 * np.log10(np.max(np.abs(second_order(grid, 1.0, damping))))


# SINE FIT
def test_sine_fit_amplitude_and_phase():
    time = np.arange(0, 10e-6, 20e-9)
    value = 3e-12 * np.cos(2 * np.pi * 1e6 * time - 0.7) + 5e-12 + 1e-7 * time
    amplitude = sine_fit(time, value, 1e6)
    assert abs(amplitude) == pytest.approx(3e-12, rel=1e-6)
    assert np.angle(amplitude) == pytest.approx(-0.7, abs=1e-6)


def test_transfer_gain_and_sign():
    time = np.arange(0, 4e-6, 20e-9)
    stimulus = 1e-10 * np.sin(2 * np.pi * 2e6 * time)
    response = -0.5e-10 * np.sin(2 * np.pi * 2e6 * time)
    ratio = transfer(time, stimulus, time, response, 2e6)
    assert ratio.real == pytest.approx(-0.5, rel=1e-6)
    assert abs(ratio.imag) < 1e-6


def test_sine_fit_refuses_short_or_garbled_input():
    time = np.arange(0, 0.5e-6, 20e-9)
    with pytest.raises(BenchError):
        sine_fit(time, np.sin(2 * np.pi * 1e6 * time), 1e6)
    time = np.arange(0, 4e-6, 20e-9)
    value = np.sin(2 * np.pi * 1e6 * time)
    value[3] = np.nan
    with pytest.raises(BenchError):
        sine_fit(time, value, 1e6)
    with pytest.raises(BenchError):
        sine_fit(time, value[:-1], 1e6)


def test_timing_deviation_and_skipped_edge():
    edges = 1e-9 + np.arange(10) * 20e-9 + 5e-12
    index, deviation = timing_deviation(edges, 1e-9, 20e-9)
    assert list(index) == list(range(10))
    assert np.allclose(deviation, 5e-12)
    with pytest.raises(BenchError):
        timing_deviation(np.delete(edges, 4), 1e-9, 20e-9)


# BANDWIDTH AND PEAKING
@pytest.mark.parametrize("natural_hz, damping", [(0.8e6, 0.7), (0.5e6, 1.2), (1.2e6, 0.45)])
def test_second_order_known_answer(natural_hz, damping):
    decibels = gains_db(second_order(SWEEP, natural_hz, damping))
    assert bandwidth(SWEEP, decibels) == pytest.approx(analytic_bandwidth(natural_hz, damping), rel=0.01)
    assert peaking(SWEEP, decibels) == pytest.approx(analytic_peaking_db(damping), abs=0.03)


def test_bandwidth_tells_a_factor_of_two():
    narrow = bandwidth(SWEEP, gains_db(second_order(SWEEP, 0.5e6, 0.7)))
    wide = bandwidth(SWEEP, gains_db(second_order(SWEEP, 1.0e6, 0.7)))
    assert wide / narrow == pytest.approx(2.0, rel=0.01)


def test_peaking_of_a_flat_falling_response_is_zero():
    decibels = -20 * np.log10(1 + SWEEP / 1e6)
    assert peaking(SWEEP, decibels) == 0.0
    assert bandwidth(SWEEP, decibels) == pytest.approx(1e6 * (10 ** 0.15 - 1), rel=0.01)


def test_peaking_takes_the_highest_point_in_either_order():
    frequencies = np.array([1e5, 2e5, 4e5, 8e5, 1.6e6, 3.2e6])
    low_peak = np.array([0.0, 2.5, 1.0, 0.5, -2.0, -8.0])
    high_peak = np.array([0.0, 0.5, 1.0, 2.5, -2.0, -8.0])
    assert peaking(frequencies, low_peak) >= 2.5
    assert peaking(frequencies, high_peak) >= 2.5


def test_sweep_that_never_falls_or_starts_low_fails():
    with pytest.raises(BenchError):
        bandwidth(SWEEP, np.zeros(SWEEP.size))
    with pytest.raises(BenchError):
        bandwidth(SWEEP, np.full(SWEEP.size, -4.0))
    with pytest.raises(BenchError):
        peaking(SWEEP[::-1], np.zeros(SWEEP.size))
    with pytest.raises(BenchError):
        gains_db([1.0, 0.0, 0.5])
