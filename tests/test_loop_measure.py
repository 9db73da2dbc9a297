from pathlib import Path

import numpy as np
import pytest

from pllbench import BenchError
from pllbench.loop_agreement import agreement_pct, antisymmetric
from pllbench.loop_check import count_errors, means_before, sign_errors
from pllbench.loop_fit import (divider_delay, glide_search, held_point, inverse_quadratic, secant_root,
                               swap_blocks)
from pllbench.loop_forms import (TWO_RUN_ITERATIONS, check_ratio, form_for, override_for,
                                 projected_iterations, ratio_for, run_counts)
from osc_figures import glide_margin

PERIOD = 20e-9


def phase_step(bandwidth_scale=1.0, damping=0.9, edges=60, step=2e-9, natural_hz=0.8e6):
    """Detector phase error of a type II loop after a phase step, at each reference edge."""
    omega = 2 * np.pi * natural_hz * bandwidth_scale
    damped = omega * np.sqrt(1 - damping ** 2)
    time = np.arange(edges) * PERIOD
    decay = np.exp(-damping * omega * time)
    errors = step * decay * (np.cos(damped * time) - damping * omega / damped * np.sin(damped * time))
    return time + 1e-6, errors


# AGREEMENT
def test_agreement_matching_model_passes():
    response = phase_step()
    assert agreement_pct(response, response, PERIOD) == pytest.approx(0.0, abs=1e-9)
    assert agreement_pct(response, phase_step(1.05), PERIOD) < 20


def test_agreement_bandwidth_off_by_two_fails():
    assert agreement_pct(phase_step(), phase_step(2.0), PERIOD) > 20
    assert agreement_pct(phase_step(), phase_step(0.5), PERIOD) > 20
    assert agreement_pct(phase_step(2.0), phase_step(), PERIOD) > 20


def test_agreement_known_answer_and_worst_edge_in_both_orders():
    instants = 1e-6 + np.arange(12) * PERIOD
    transistor = np.linspace(2e-9, 0, 12)
    early = transistor.copy()
    early[1] += 0.3e-9
    late = transistor.copy()
    late[10] -= 0.1e-9
    assert agreement_pct((instants, transistor), (instants, early), PERIOD) == pytest.approx(15.0)
    assert agreement_pct((instants, transistor), (instants, late), PERIOD) == pytest.approx(5.0)
    both = early.copy()
    both[10] -= 0.5e-9
    assert agreement_pct((instants, transistor), (instants, both), PERIOD) == pytest.approx(25.0)


def test_agreement_aligns_on_reference_edges():
    instants, errors = phase_step(edges=40)
    skipped = (np.delete(instants, 3), np.delete(errors, 3))
    assert agreement_pct((instants, errors), skipped, PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_agreement_garbled_input_fails():
    instants, errors = phase_step()
    with pytest.raises(BenchError):
        agreement_pct((instants[:5], errors[:5]), (instants[:5], errors[:5]), PERIOD)
    with pytest.raises(BenchError):
        agreement_pct((instants, errors), (instants + 0.3 * PERIOD * np.arange(instants.size), errors), PERIOD)
    with pytest.raises(BenchError):
        agreement_pct((instants, errors), (instants, np.full(instants.size, np.nan)), PERIOD)
    with pytest.raises(BenchError):
        agreement_pct((instants, np.zeros(instants.size)), (instants, errors), PERIOD)


def test_agreement_with_the_step_on_the_other_side():
    instants, errors = phase_step()
    assert agreement_pct((instants, -errors), (instants, -errors), PERIOD) == pytest.approx(0.0, abs=1e-9)
    assert agreement_pct((instants, errors), (instants, -errors), PERIOD) == pytest.approx(200.0)


def test_antisymmetric_cancels_a_shared_drift():
    instants, errors = phase_step(edges=12, step=250e-12)
    drift = -5e-12 * np.arange(12)
    lag, lead = (instants, drift + errors), (instants + 7e-9, drift - errors)
    assert antisymmetric(lag, lead, PERIOD)[1] == pytest.approx(errors, abs=1e-18)
    assert antisymmetric(lead, lag, PERIOD)[1] == pytest.approx(-errors, abs=1e-18)
    assert np.array_equal(antisymmetric(lag, lead, PERIOD)[0], instants)
    # a drift in one run alone stays, at half its size
    assert antisymmetric((instants, drift + errors), (instants, -errors), PERIOD)[1] \
        == pytest.approx(errors + 0.5 * drift, abs=1e-18)


def test_antisymmetric_on_shared_edges_only():
    instants, errors = phase_step(edges=14)
    short = (instants[:11], -errors[:11])
    found = antisymmetric((instants, errors), short, PERIOD)
    assert found[1] == pytest.approx(errors[:11])
    with pytest.raises(BenchError):
        antisymmetric((instants, errors), (instants[:9], errors[:9]), PERIOD)
    with pytest.raises(BenchError):
        antisymmetric((instants, errors), (instants, np.full(instants.size, np.nan)), PERIOD)


# FORM CHOICE
CASES = Path(__file__).resolve().parent / "cases"
HELD_TT = (CASES / "loop_held_start_tt.log").read_text()
HELD_FF_COLD = (CASES / "loop_held_start_ff_cold.log").read_text()


def test_run_counts_known_answer():
    counts = run_counts(HELD_TT)
    assert counts == dict(iterations=6351, accepted=1145, rejected=33)
    tail = "\nTransient iterations for the last time point = 0\n"
    assert run_counts(HELD_TT + tail) == counts


def test_projection_known_answer():
    counts = dict(iterations=6351, accepted=1145, rejected=33)
    assert projected_iterations(counts, 45e-9, 2.5e-6) == pytest.approx(352_833, rel=1e-4)
    with pytest.raises(BenchError):
        projected_iterations(counts, 0.0, 2.5e-6)


def test_held_starts_of_tt_and_ff_cold_fall_either_side():
    tt = projected_iterations(run_counts(HELD_TT), 45e-9, 2.5e-6)
    ff_cold = projected_iterations(run_counts(HELD_FF_COLD), 45e-9, 2.5e-6)
    assert ff_cold == pytest.approx(697_278, rel=1e-4)
    assert form_for(tt) == "whole"
    assert form_for(ff_cold) == "two_run"


def test_form_on_both_sides_of_the_line():
    assert form_for(TWO_RUN_ITERATIONS - 1) == "whole"
    assert form_for(TWO_RUN_ITERATIONS + 1) == "two_run"
    assert form_for(0.5 * TWO_RUN_ITERATIONS) == "whole"
    assert form_for(2 * TWO_RUN_ITERATIONS) == "two_run"
    assert form_for(1000, line=999) == "two_run"
    assert form_for(999, line=1000) == "whole"


@pytest.mark.parametrize("text", [
    "",
    "Transient iterations = 6351\n",
    HELD_TT.replace("Transient iterations = 6351", "Transient iterations = 63x1"),
    HELD_TT.replace("Accepted timepoints = 1145", "Accepted timepoints ="),
    HELD_TT.replace("Rejected timepoints = 33\n", ""),
    HELD_TT.replace("Transient iterations = 6351", "Transient iterations = -6351"),
    HELD_TT.replace("Transient iterations = 6351", "Transient iterations = 1000"),
    HELD_TT.replace("Accepted timepoints = 1145", "Accepted timepoints = 0"),
    HELD_TT + HELD_TT,
])
def test_run_counts_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        run_counts(text)


def test_override_for():
    assert override_for(None) is None
    assert override_for("") is None
    assert override_for("whole") == "whole"
    assert override_for("two_run") == "two_run"
    for text in ("Whole", "two-run", "both"):
        with pytest.raises(BenchError):
            override_for(text)


def test_other_ratios_need_the_whole_form_named():
    check_ratio(16, 16, None)
    check_ratio(16, 16, "two_run")
    check_ratio(8, 16, "whole")
    for override in (None, "two_run"):
        with pytest.raises(BenchError, match="LOOP_FORM=whole"):
            check_ratio(8, 16, override)


def test_ratio_for_default_and_named():
    assert ratio_for(None, 16) == 16
    assert ratio_for("", 16) == 16
    assert ratio_for("8", 16) == 8
    assert ratio_for(" 31 ", 16) == 31


@pytest.mark.parametrize("text", ["eight", "8.5", "3", "32", "-8"])
def test_ratio_for_garbled_or_out_of_range_fails(text):
    with pytest.raises(BenchError):
        ratio_for(text, 16)


# FITS
CORE = """.subckt pll_core ref div vdd vss
xpfd ref div hold up upb dn dnb wide vdd vss pfd
xvco vctrl vbp vbn b1 b0 outp outn vdd vss vco
xmmd clk_div r4 r3 r2 r1 r0 div vdd vss mmd
.ends pll_core
"""


def test_swap_blocks_points_instances_at_stand_ins():
    text = swap_blocks(CORE, {"vco": "vco_fit", "mmd": "mmd_beh tlate=2e-10"}, "pll_core_settle")
    lines = text.splitlines()
    assert lines[0] == ".subckt pll_core_settle ref div vdd vss"
    assert "xvco vctrl vbp vbn b1 b0 outp outn vdd vss vco_fit" in lines
    assert "xmmd clk_div r4 r3 r2 r1 r0 div vdd vss mmd_beh tlate=2e-10" in lines
    assert "xpfd ref div hold up upb dn dnb wide vdd vss pfd" in lines
    assert lines[-1] == ".ends pll_core_settle"


def test_swap_blocks_missing_instance_fails():
    with pytest.raises(BenchError, match="d2s"):
        swap_blocks(CORE, {"d2s": "d2s_beh"}, "core")
    with pytest.raises(BenchError):
        swap_blocks("xvco a b vco\n", {"vco": "vco_fit"}, "core")


def clock_wave(hertz, run, delay=0.0, step=5e-12, vdd=1.8):
    time = np.arange(0, run, step)
    return time, np.where(((time - delay) * hertz) % 1.0 < 0.5, vdd, 0.0) * (time >= delay)


def test_held_point_known_answer():
    time, clock = clock_wave(800e6, 200e-9)
    _, divided = clock_wave(800e6 / 16, 200e-9, delay=0.2e-9)
    ring, counted = held_point(time, clock, divided, 16, 1.8, 40e-9, 200e-9)
    assert ring == pytest.approx(800e6, rel=1e-4)
    assert counted == pytest.approx(800e6, rel=1e-4)
    _, slow = clock_wave(400e6 / 16, 200e-9)
    assert held_point(time, clock, slow, 16, 1.8, 40e-9, 200e-9)[1] == pytest.approx(400e6, rel=1e-3)


def test_held_point_empty_window_fails():
    time, clock = clock_wave(800e6, 200e-9)
    with pytest.raises(BenchError):
        held_point(time, clock, clock, 16, 1.8, 150e-9, 151e-9)
    with pytest.raises(BenchError):
        held_point(time, clock, clock, 16, 1.8, 100e-9, 40e-9)


def test_divider_delay_known_answer():
    clock = np.arange(100) * 1.25e-9
    divided = clock[15::16] + 0.3e-9
    assert divider_delay(clock, divided) == pytest.approx(0.3e-9)
    assert divider_delay(clock, clock[15::16] + 1.0e-9) == pytest.approx(1.0e-9)
    with pytest.raises(BenchError):
        divider_delay(clock, [clock[0] - 1e-9])


def test_secant_root_both_slopes():
    assert secant_root(0.70, 850e6, 0.75, 770e6, 800e6) == pytest.approx(0.73125)
    assert secant_root(0.75, 770e6, 0.70, 850e6, 800e6) == pytest.approx(0.73125)
    assert secant_root(1.0, 1.0, 2.0, 3.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(BenchError):
        secant_root(0.7, 800e6, 0.75, 800e6, 790e6)


# CHECK RUN
def test_count_errors_known_answer():
    clock = np.arange(200) * 1.25e-9
    divided = clock[15:180:16] + 0.3e-9
    assert count_errors(clock, divided, 16) == (0, divided.size - 1)
    assert count_errors(clock, divided, 8) == (divided.size - 1, divided.size - 1)
    slipped = divided.copy()
    slipped[4:] += 1.25e-9
    assert count_errors(clock, slipped, 16) == (1, divided.size - 1)


def test_count_errors_short_input_fails():
    clock = np.arange(40) * 1.25e-9
    with pytest.raises(BenchError):
        count_errors(clock, [clock[20]], 16)
    with pytest.raises(BenchError):
        count_errors(clock, [clock[10], clock[60 // 2] + 40e-9], 16)


def test_means_before_known_answer_and_ripple():
    time = np.linspace(0, 100e-9, 20001)
    ramp = time * 1e9
    assert means_before(time, ramp, [50e-9, 80e-9], 1e-9, 4e-9) == pytest.approx([47.0, 77.0])
    ripple = 0.75 + 1e-3 * np.sin(2 * np.pi * 800e6 * time)
    assert means_before(time, ripple, [40e-9, 61.3e-9], 1e-9, 5e-9) == pytest.approx([0.75, 0.75], abs=1e-6)
    with pytest.raises(BenchError):
        means_before(time, ramp, [3e-9], 1e-9, 4e-9)
    with pytest.raises(BenchError):
        means_before(time, ramp, [50e-9], 1e-9, 0.0)


def test_sign_errors_single_run():
    errors = np.array([2.0, 1.7, 1.4, 1.2, 1.0]) * 1e-9
    vctrl = np.array([0.75, 0.748, 0.746, 0.745, 0.744])
    assert sign_errors(errors, vctrl, 3) == 0
    # vctrl rising while the divider lags slows the ring further
    assert sign_errors(errors, vctrl[::-1], 3) == 3
    assert sign_errors(-errors, vctrl[::-1], 3) == 0
    grows = np.array([2.0, 2.2, 1.4, 1.2]) * 1e-9
    assert sign_errors(grows, vctrl, 3) == 1


def test_sign_errors_difference_of_two_runs():
    drift = np.array([0.0, 40.0, 80.0, 120.0]) * 1e-12
    correction = np.array([250.0, 215.0, 185.0, 160.0]) * 1e-12
    lag, lead = drift + correction, drift - correction
    vctrl_lag = np.array([0.750, 0.7499, 0.7498, 0.7497])
    vctrl_lead = np.array([0.750, 0.7501, 0.7502, 0.7503])
    assert sign_errors(lag, vctrl_lag, 3, lead, vctrl_lead) == 0
    assert sign_errors(lead, vctrl_lead, 3, lag, vctrl_lag) == 0
    # the drift alone would read as a wrong sign in the lagging run
    assert sign_errors(lag, vctrl_lag, 3) == 3
    assert sign_errors(lag, vctrl_lead, 3, lead, vctrl_lag) == 3


def test_sign_errors_garbled_input_fails():
    with pytest.raises(BenchError):
        sign_errors([1e-9, 0.5e-9], [0.75, 0.74], 3)
    with pytest.raises(BenchError):
        sign_errors([0.0, 0.0, 0.0, 0.0], [0.75] * 4, 3)
    with pytest.raises(BenchError):
        sign_errors([1e-9] * 4, [0.75] * 4, 3, errors_other=[0.0] * 4)
    with pytest.raises(BenchError):
        sign_errors([1e-9, np.nan, 0, 0], [0.75] * 4, 3)



def test_inverse_quadratic_known_answer():
    curve = lambda volts: 1e9 - 400e6 * volts - 300e6 * volts ** 2
    points = [(curve(volts), volts) for volts in (0.2, 0.5, 0.9)]
    assert curve(inverse_quadratic(points, 700e6)) == pytest.approx(700e6, rel=2e-3)
    assert inverse_quadratic(points[::-1], 700e6) == pytest.approx(inverse_quadratic(points, 700e6))
    line = [(800e6 - 1000e6 * (volts - 0.5), volts) for volts in (0.4, 0.5, 0.7)]
    assert inverse_quadratic(line, 850e6) == pytest.approx(0.45)


def test_inverse_quadratic_outside_or_garbled_fails():
    points = [(850e6, 0.45), (620e6, 0.72), (385e6, 0.93)]
    with pytest.raises(BenchError):
        inverse_quadratic(points, 900e6)
    with pytest.raises(BenchError):
        inverse_quadratic(points[:2], 800e6)
    with pytest.raises(BenchError):
        inverse_quadratic([(850e6, 0.45), (850e6, 0.72), (385e6, 0.93)], 800e6)
    with pytest.raises(BenchError):
        inverse_quadratic([(float("nan"), 0.45), (620e6, 0.72), (385e6, 0.93)], 800e6)


# BAND SEARCH
# window ends (slow, fast) in MHz of the CI run's bands at ff_cold, tt and ss_hot
FF_COLD = {0: (898.6, 2210.5), 1: (567.7, 1287.2), 2: (501.9, 1126.1), 3: (363.3, 826.0)}
TT = {0: (654.0, 1572.3), 1: (384.0, 845.0), 2: (300.0, 700.0), 3: (230.0, 540.0)}
SS_HOT = {0: (548.1, 1167.2), 1: (0.0, 583.4), 2: (0.0, 450.0), 3: (0.0, 350.0)}


def search(bands, start):
    measured = []

    def measure(band):
        measured.append(band)
        return bands[band]

    return glide_search(measure, (0, 1, 2, 3), start, 600.0, 800.0), measured


@pytest.mark.parametrize("bands, best", [(FF_COLD, 2), (TT, 1), (SS_HOT, 0)])
def test_glide_search_finds_the_best_band_from_every_start(bands, best):
    assert glide_margin(bands, 600.0, 800.0)[0] == best
    for start in bands:
        ranges, measured = search(bands, start)
        assert glide_margin(ranges, 600.0, 800.0) == glide_margin(bands, 600.0, 800.0)
        assert list(ranges) == sorted(measured)


def test_glide_search_stops_at_the_turn():
    assert search(FF_COLD, 2)[1] == [2, 3]
    assert search(FF_COLD, 0)[1] == [0, 1, 2, 3]
    assert search(TT, 2)[1] == [2, 1, 0]
    assert search(SS_HOT, 1)[1] == [1, 0]


def test_glide_search_garbled_input_fails():
    with pytest.raises(BenchError):
        glide_search(lambda band: FF_COLD[band], (0, 1, 2, 3), 4, 600.0, 800.0)
    with pytest.raises(BenchError):
        glide_search(lambda band: FF_COLD[band], (0, 1, 2, 3), 2, 800.0, 600.0)
    with pytest.raises(BenchError):
        glide_search(lambda band: (float("nan"), 900.0), (0, 1, 2, 3), 2, 600.0, 800.0)
