import math

import numpy as np
import pytest

from pllbench import BenchError
from pllbench.noise_measure import (edge_timing, gated, inner_node, instance_nodes, internal_nodes, isf_samples,
                                    kick_pwl, kick_schedule, loop_gains, mosfets, periodic_interpolate,
                                    phase_shift, ringing, slew_at, weight_factor, white_and_flicker)

PERIOD = 1.25e-9
CELL = """
.subckt cell inp inn outp outn vbn vdd vss
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=2
+ m=2
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 m=2
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 m=1
XM4 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 m=1
C1 tail vss 1f m=1
.ends
"""


def edges_with_steps(kicks, steps, count=120, start=0.0):
    """Rising and falling edges of an ideal clock whose phase jumps by STEPS (radians, positive
    earlier) at the KICKS instants."""
    rising = start + PERIOD * np.arange(count)
    falling = rising + PERIOD / 2
    shifted = []
    for edges in (rising, falling):
        moved = edges.copy()
        for instant, step in zip(kicks, steps):
            moved[edges > instant] -= step * PERIOD / (2 * math.pi)
        shifted.append(moved)
    return (rising, falling), tuple(shifted)


# IMPULSE SENSITIVITY FROM EDGES
def test_isf_known_steps_and_phases():
    schedule = kick_schedule(3 * PERIOD, PERIOD, 2, 8, 3)
    kicks = np.array([t for t, _, _ in schedule])
    charge = 1e-15
    sensitivity = np.linspace(-3e13, 5e13, kicks.size)
    reference, kicked = edges_with_steps(kicks, sensitivity * charge)
    phases, measured = isf_samples(reference, kicked, kicks, charge, PERIOD)
    assert measured == pytest.approx(sensitivity, rel=1e-6)
    # the phase is read on the kicked run, whose edges earlier kicks have already moved
    moved = np.concatenate([[0.0], np.cumsum(sensitivity * charge)[:-1]]) / (2 * math.pi)
    expected = (np.array([phase / 8 for _, _, phase in schedule]) + moved) % 1.0
    assert phases == pytest.approx(expected, abs=1e-6)


def test_isf_sign_follows_the_edge():
    kicks = np.array([4 * PERIOD, 8 * PERIOD])
    reference, early = edges_with_steps(kicks, [0.01, 0.01])
    _, late = edges_with_steps(kicks, [-0.01, -0.01])
    _, advanced = isf_samples(reference, early, kicks, 1e-15, PERIOD)
    _, delayed = isf_samples(reference, late, kicks, 1e-15, PERIOD)
    assert np.all(advanced > 0) and np.all(delayed < 0)


def test_isf_scales_with_charge():
    kicks = np.array([4 * PERIOD, 8 * PERIOD])
    reference, kicked = edges_with_steps(kicks, [0.02, -0.01])
    _, small = isf_samples(reference, kicked, kicks, 1e-15, PERIOD)
    _, large = isf_samples(reference, kicked, kicks, 2e-15, PERIOD)
    assert small == pytest.approx(2 * large)


def test_isf_refuses_crowded_kicks_and_missing_edges():
    reference, kicked = edges_with_steps([4 * PERIOD], [0.01])
    with pytest.raises(BenchError, match="too close"):
        isf_samples(reference, kicked, np.array([4 * PERIOD, 5 * PERIOD]), 1e-15, PERIOD)
    with pytest.raises(BenchError, match="zero"):
        isf_samples(reference, kicked, np.array([4 * PERIOD]), 0.0, PERIOD)
    short = tuple(edges[:3] for edges in kicked)
    with pytest.raises(BenchError):
        isf_samples(reference, short, np.array([4 * PERIOD]), 1e-15, PERIOD)


def test_phase_shift_refuses_large_moves():
    reference = PERIOD * np.arange(10)
    with pytest.raises(BenchError, match="too large"):
        phase_shift(reference, reference + 0.45 * PERIOD, PERIOD)


def test_kick_pwl_carries_the_charge():
    text = kick_pwl([1e-9, 3e-9], 0.5e-15, 20e-12)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    charge = np.sum(0.5 * (values[1:, 1] + values[:-1, 1]) * np.diff(values[:, 0]))
    assert charge == pytest.approx(1e-15, rel=1e-6)
    assert np.all(np.diff(values[:, 0]) >= 0)


def test_periodic_interpolation_wraps():
    phases = np.array([0.9, 0.1, 0.5])
    values = np.array([1.0, 3.0, 0.0])
    assert periodic_interpolate(phases, values, [0.0, 1.0])[0] == pytest.approx(2.0)
    assert periodic_interpolate(phases, values, [1.0])[0] == pytest.approx(2.0)
    with pytest.raises(BenchError):
        periodic_interpolate(phases[:2], values[:2], [0.0])
    with pytest.raises(BenchError):
        periodic_interpolate(phases, np.array([1.0, np.nan, 0.0]), [0.0])


# NETLIST READING
def test_cell_devices_and_internal_nodes():
    devices = mosfets(CELL, "cell")
    assert devices[0] == ("xm1", "outn", "inp", "tail", "sky130_fd_pr__nfet_01v8")
    assert [d[0] for d in devices] == ["xm1", "xm2", "xm3", "xm4"]
    assert internal_nodes(CELL, "cell") == ["tail"]
    with pytest.raises(BenchError):
        mosfets(CELL, "nocell")


def test_instance_nodes():
    nodes, cell = instance_nodes("xstage2 a b c d vbp vbn vdd vss delay_cell\n", "xstage2")
    assert cell == "delay_cell" and nodes[:2] == ["a", "b"]
    with pytest.raises(BenchError):
        instance_nodes("xstage1 a b delay_cell\n", "xstage2")


def test_weights_separate_devices():
    weights = {"outn": 1.0, "outp": 2.0, "tail": 4.0}
    assert weight_factor(weights, "outn", "tail") == 3
    assert weight_factor(weights, "tail", "vss") == 4
    assert weight_factor(weights, "outp", "vdd") == 2
    with pytest.raises(BenchError):
        weight_factor(weights, "vdd", "vss")


# DENSITIES
def test_white_and_flicker_split():
    frequency = np.logspace(3, 8, 51)
    flicker = 1e-16 / frequency
    white, kept = white_and_flicker(flicker + 1e-23, flicker)
    assert white == pytest.approx(1e-23, rel=1e-6)
    assert kept == pytest.approx(flicker)
    with pytest.raises(BenchError):
        white_and_flicker(np.array([1.0, -1.0]), np.array([0.0, 0.0]))
    with pytest.raises(BenchError):
        white_and_flicker(np.array([1.0, 2.0]), np.array([0.0]))


def test_gated_noise():
    white, flicker = gated(1e-22, np.array([4e-22]), 0.25)
    assert white == pytest.approx(0.25e-22)
    assert flicker == pytest.approx([0.25e-22])
    for duty in (0.0, 1.5):
        with pytest.raises(BenchError):
            gated(1e-22, np.array([1e-22]), duty)


def test_edge_timing_known_answer():
    # 1e-16 V^2/Hz flat over 1 GHz is 1e-7 V^2, 316 uV rms; at 1e10 V/s that is 31.6 fs.
    frequency = np.linspace(1e3, 1e9 + 1e3, 1001)
    sigma, density = edge_timing(frequency, np.full(frequency.size, 1e-16), np.zeros(frequency.size),
                                 1e10, 50e6)
    assert sigma == pytest.approx(math.sqrt(1e-7) / 1e10, rel=1e-6)
    assert density == pytest.approx(np.full(frequency.size, 2 * sigma ** 2 / 50e6))
    with pytest.raises(BenchError):
        edge_timing(frequency, np.full(frequency.size, 1e-16), np.zeros(frequency.size), 0.0, 50e6)


def test_ringing_known_decay_and_frequency():
    time = np.arange(0, 60e-9, 5e-12)
    value = 0.8 + 0.02 * np.exp(-time / 20e-9) * np.sin(2 * np.pi * 450e6 * time)
    frequency, ratio = ringing(time, value, (10e-9, 20e-9), (40e-9, 50e-9))
    assert frequency == pytest.approx(450e6, rel=0.01)
    assert ratio == pytest.approx(math.exp(-30e-9 / 20e-9), rel=0.03)
    growing, sustained = ringing(time, 0.8 + 0.02 * np.sin(2 * np.pi * 450e6 * time) * np.exp(time / 40e-9),
                                 (10e-9, 20e-9), (40e-9, 50e-9))
    assert sustained > 1


def test_ringing_refuses_a_still_node():
    time = np.arange(0, 60e-9, 5e-12)
    with pytest.raises(BenchError):
        ringing(time, np.full(time.size, 0.8), (10e-9, 20e-9), (40e-9, 50e-9))


def test_settling_without_ringing():
    time = np.arange(0, 60e-9, 5e-12)
    frequency, ratio = ringing(time, 0.8 + 0.02 * np.exp(-time / 15e-9), (10e-9, 20e-9), (50e-9, 60e-9))
    assert frequency is None
    assert ratio == pytest.approx(math.exp(-40e-9 / 15e-9), rel=0.01)


def test_slew_of_both_edges():
    # 1.8 V rising in 100 ps and falling in 50 ps, four of each: slopes 1.8e10 and 3.6e10 V/s
    corners_t, corners_v = [0.0], [0.0]
    for cycle in range(4):
        base = cycle * 1e-9
        corners_t += [base + 0.2e-9, base + 0.3e-9, base + 0.7e-9, base + 0.75e-9]
        corners_v += [0.0, 1.8, 1.8, 0.0]
    time = np.arange(0, 4e-9, 1e-12)
    value = np.interp(time, corners_t, corners_v)
    assert slew_at(time, value, 0.9, 0.0) == pytest.approx(2.7e10, rel=1e-3)
    with pytest.raises(BenchError):
        slew_at(time, value, 0.9, 3.5e-9)


# LOOP NUMBERS
def ring_point(vctrl, vbp_offset=0.0, vbn_offset=0.0):
    """A ring whose frequency falls 800 MHz/V with vctrl, vbp following vctrl one to one and
    vbn at -0.25 V/V, and 400 MHz/V from vbp alone (k = 0.5)."""
    vbp = 0.7 + (vctrl - 0.7) + vbp_offset
    vbn = 0.6 - 0.25 * (vctrl - 0.7) + vbn_offset
    return {"f": 800e6 - 800e6 * (vctrl - 0.7) - 400e6 * vbp_offset, "vbp": vbp, "vbn": vbn}


def test_loop_gains_known_answer():
    step, current, resistance = 0.02, 4e-6, 3e3
    found = loop_gains(ring_point(0.72), ring_point(0.68), ring_point(0.7, current * resistance),
                       ring_point(0.7, -current * resistance), step, current)
    assert found["kvco"] == pytest.approx(-800e6)
    assert found["k"] == pytest.approx(0.5)
    assert found["r_bias"] == pytest.approx(resistance)
    assert found["bias_gain_vbp"] == pytest.approx(1.0)
    assert found["bias_gain_vbn"] == pytest.approx(-0.25)


def test_loop_gains_swapped_probe_fails():
    pushed, pulled = ring_point(0.7, 0.012), ring_point(0.7, -0.012)
    with pytest.raises(BenchError, match="did not rise"):
        loop_gains(ring_point(0.72), ring_point(0.68), pulled, pushed, 0.02, 4e-6)


def test_loop_gains_refuses_a_moving_vbn_or_a_missing_run():
    high, low = ring_point(0.72), ring_point(0.68)
    with pytest.raises(BenchError, match="moved vbn"):
        loop_gains(high, low, ring_point(0.7, 0.012, 0.01), ring_point(0.7, -0.012), 0.02, 4e-6)
    with pytest.raises(BenchError, match="no frequency"):
        loop_gains(high, None, ring_point(0.7, 0.012), ring_point(0.7, -0.012), 0.02, 4e-6)
    with pytest.raises(BenchError, match="no frequency"):
        loop_gains(high, {"f": 1e9, "vbp": 0.7}, ring_point(0.7, 0.012), ring_point(0.7, -0.012), 0.02, 4e-6)
    with pytest.raises(BenchError, match="does not move"):
        loop_gains(high, high, ring_point(0.7, 0.012), ring_point(0.7, -0.012), 0.02, 4e-6)


def test_inner_node_follows_a_drawn_or_schematic_parent():
    schematic = ".subckt vco a b vdd vss\nxstage2 a b n1 n2 vdd vss delay_cell\n.ends vco\n"
    assert inner_node(schematic, "vco", "xstage2", "tail") == "xstage2.tail"
    flat = (".subckt vco a b vdd vss\nX0 xstage2_tail a xstage1_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.45\n"
            "+ m=1\n.ends\n")
    assert inner_node(flat, "vco", "xstage2", "tail") == "xstage2_tail"
    assert inner_node("* no vco here\n", "vco", "xstage2", "tail") == "xstage2.tail"
    with pytest.raises(BenchError):
        inner_node(flat, "vco", "xstage3", "tail")
