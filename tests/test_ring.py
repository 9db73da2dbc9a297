import numpy as np
import pytest

from pllbench import BenchError
from ring import FIRST_GUESS, LONGEST_RUN, STEPS_PER_CYCLE, guess, settled_frequency

VDD = 1.8


def clock_run(hertz, high=VDD, calls=None):
    """A run that gives a square-ish clock of HERTZ sampled at the step asked for."""
    def run(tmax, tstop):
        if calls is not None:
            calls.append((tmax, tstop))
        time = np.arange(0, tstop, tmax)
        phase = (time * hertz) % 1
        value = np.where(phase < 0.5, high, 0.0)
        return {"time": time, "clk_div": value}
    return run


def test_known_frequency():
    hertz = settled_frequency(clock_run(800e6), VDD, 800e6)
    assert hertz == pytest.approx(800e6, rel=2e-3)


def test_coarse_first_step_is_run_again():
    calls = []
    hertz = settled_frequency(clock_run(1.2e9, calls=calls), VDD, 300e6)
    assert hertz == pytest.approx(1.2e9, rel=3e-3)
    assert calls[-1][0] <= 1.25 / (STEPS_PER_CYCLE * 1.2e9)


def test_slow_clock_lengthens_the_run():
    calls = []
    hertz = settled_frequency(clock_run(100e6, calls=calls), VDD, 1.6e9)
    assert hertz == pytest.approx(100e6, rel=3e-3)
    assert len(calls) > 1


def test_no_clock_and_short_swing_give_none():
    def flat(tmax, tstop):
        time = np.arange(0, tstop, tmax)
        return {"time": time, "clk_div": np.zeros_like(time)}
    assert settled_frequency(flat, VDD, 1e9) is None
    assert settled_frequency(clock_run(500e6, high=0.7 * VDD), VDD, 500e6) is None


def test_failed_run_fails():
    def broken(tmax, tstop):
        raise BenchError("ngspice failed")
    with pytest.raises(BenchError):
        settled_frequency(broken, VDD, 1e9)


def test_guesses_follow_the_measured_points():
    assert guess({}, 0, "low") == FIRST_GUESS
    assert guess({(0, "low"): 1.5e9}, 0, "high") == pytest.approx(0.45 * 1.5e9)
    assert guess({(0, "high"): 700e6, (0, "low"): 1.5e9}, 1, "high") == pytest.approx(0.7 * 700e6)
    assert LONGEST_RUN > 0
