import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench import BenchError  # noqa: E402
from pump_measure import (charge_per_cycle, check_pulse_counts, deviation_pct,  # noqa: E402
                          gain_hz_per_v,
                          largest_magnitude, logic_level, mim_capacitance, next_secant_vctrl,
                          offset_copy, read_operating_point, replica_tail, ripple_amplitude,
                          signed_offset_s, spur_dbc, static_offset_s)

REFERENCE = 50e6


def _ripple_wave(amplitude, drift_per_s=0.0, harmonic=0.0):
    time = np.linspace(0, 400e-9, 40001)
    value = (0.8 + drift_per_s * time + amplitude * np.sin(2 * np.pi * REFERENCE * time + 0.3)
             + harmonic * np.sin(4 * np.pi * REFERENCE * time))
    return time, value


# RIPPLE
def test_ripple_known_amplitude():
    time, value = _ripple_wave(1e-3, harmonic=2e-3)
    assert ripple_amplitude(time, value, REFERENCE, 100e-9, 400e-9) == pytest.approx(1e-3, rel=0.01)


def test_ripple_ignores_drift():
    time, value = _ripple_wave(0.5e-3, drift_per_s=2e4)
    assert ripple_amplitude(time, value, REFERENCE, 100e-9, 400e-9) == pytest.approx(0.5e-3, rel=0.02)


def _kick_wave(amplitude, tau, drift_per_s=0.0, alternation=0.0):
    # a kick each period that decays, as the second pump leaves on vbp, every other one larger
    time = np.linspace(0, 300e-9, 300001)
    larger = np.mod(np.floor(time / 20e-9), 2) * alternation
    return time, 0.7 + drift_per_s * time + (amplitude + larger) * np.exp(-np.mod(time, 20e-9) / tau)


def _kick_fundamental(amplitude, tau):
    omega = 2 * np.pi * REFERENCE
    return 2 * amplitude * REFERENCE * (1 - np.exp(-1 / (REFERENCE * tau))) / math.hypot(1 / tau, omega)


def test_ripple_of_a_decaying_kick_over_two_pairs():
    # 1 mV decaying over 5 ns is 0.264 mV at 50 MHz. A line fitted to the samples reads it
    # 4.5% low over four periods.
    time, value = _kick_wave(1e-3, 5e-9, drift_per_s=3e3)
    expected = _kick_fundamental(1e-3, 5e-9)
    assert expected == pytest.approx(0.2636e-3, rel=0.002)
    assert ripple_amplitude(time, value, REFERENCE, 60e-9, 141e-9) == pytest.approx(expected, rel=0.02)
    assert ripple_amplitude(time, value, REFERENCE, 60e-9, 281e-9) == pytest.approx(expected, rel=0.02)


def test_ripple_of_an_alternating_kick():
    # kicks of 1.0 and 1.4 mV in turn hold 1.2 mV at 50 MHz, over any whole pairs of periods
    time, value = _kick_wave(1e-3, 5e-9, drift_per_s=3e3, alternation=0.4e-3)
    expected = _kick_fundamental(1.2e-3, 5e-9)
    assert ripple_amplitude(time, value, REFERENCE, 60e-9, 141e-9) == pytest.approx(expected, rel=0.02)
    assert ripple_amplitude(time, value, REFERENCE, 40e-9, 165e-9) == pytest.approx(expected, rel=0.02)


def test_ripple_short_window_fails():
    time, value = _ripple_wave(1e-3)
    with pytest.raises(BenchError):
        ripple_amplitude(time, value, REFERENCE, 100e-9, 100.00001e-9)
    with pytest.raises(BenchError):
        ripple_amplitude(time, value, REFERENCE, 100e-9, 179e-9)
    with pytest.raises(BenchError):
        ripple_amplitude(time, value, REFERENCE, 340e-9, 430e-9)


def test_ripple_garbled_fails():
    time, value = _ripple_wave(1e-3)
    value[500] = np.nan
    with pytest.raises(BenchError):
        ripple_amplitude(time, value, REFERENCE, 0, 400e-9)


# SPUR
def test_spur_known_answer():
    # 1 GHz/V and 1 mV at 50 MHz: beta = 0.02, sideband beta/2 = 0.01, -40 dBc
    assert spur_dbc(1e9, 1e-3, REFERENCE) == pytest.approx(-40.0, abs=1e-6)


def test_spur_scales_with_ripple():
    assert spur_dbc(1e9, 2e-3, REFERENCE) - spur_dbc(1e9, 1e-3, REFERENCE) == pytest.approx(
        20 * math.log10(2), abs=1e-9)


def test_spur_negative_gain_same_as_positive():
    assert spur_dbc(-8e8, 1e-3, REFERENCE) == spur_dbc(8e8, 1e-3, REFERENCE)


@pytest.mark.parametrize("gain, ripple", [(0, 1e-3), (1e9, 0), (1e9, -1e-3), (None, 1e-3),
                                          ("fast", 1e-3), (1e9, float("nan"))])
def test_spur_bad_input_fails(gain, ripple):
    with pytest.raises(BenchError):
        spur_dbc(gain, ripple, REFERENCE)


# OSCILLATOR GAIN
def test_gain_sign_and_value():
    assert gain_hz_per_v([(0.6, 800e6), (0.9, 560e6)]) == pytest.approx(-800e6)
    assert gain_hz_per_v([(0.9, 560e6), (0.6, 800e6)]) == pytest.approx(-800e6)


def test_gain_needs_two_voltages():
    with pytest.raises(BenchError):
        gain_hz_per_v([(0.7, 700e6)])
    with pytest.raises(BenchError):
        gain_hz_per_v([(0.7, 700e6), (0.7, 710e6)])


# RATIO DEVIATION
def test_deviation_picks_worst_in_both_orders():
    assert deviation_pct({"low": 1.05, "mid": 1.0, "high": 0.92}) == pytest.approx(-8.0)
    assert deviation_pct({"low": 0.92, "mid": 1.0, "high": 1.05}) == pytest.approx(-8.0)
    assert deviation_pct({"low": 1.09, "mid": 1.0, "high": 0.97}) == pytest.approx(9.0)
    assert deviation_pct({"low": 0.97, "mid": 1.0, "high": 1.09}) == pytest.approx(9.0)


def test_deviation_missing_or_bad_fails():
    with pytest.raises(BenchError):
        deviation_pct({"low": 1.0, "high": 1.0})
    with pytest.raises(BenchError):
        deviation_pct({"low": 1.0, "mid": 0.0, "high": 1.0})
    with pytest.raises(BenchError):
        deviation_pct({"low": "x", "mid": 1.0, "high": 1.0})


# LOGIC LEVELS
def test_logic_level():
    assert logic_level(0.05, 1.8) == 0
    assert logic_level(1.75, 1.8) == 1
    with pytest.raises(BenchError):
        logic_level(0.9, 1.8)
    with pytest.raises(BenchError):
        logic_level(None, 1.8)


# CAPACITOR VALUES
LOOPCAP = """
.subckt loopcap vctrl vbp vdd
XC1 vctrl vdd sky130_fd_pr__cap_mim_m3_1 W=29.85 L=29.85 MF=10 m=10
XC2 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=29.85
+ L=9.85 MF=2 m=2
.ends
"""


def test_mim_capacitance_known_answer():
    assert mim_capacitance(LOOPCAP, "loopcap", "vctrl") == pytest.approx(10 * 2e-15 * 900)
    assert mim_capacitance(LOOPCAP, "loopcap", "vbp") == pytest.approx(2 * 2e-15 * 300)


def test_mim_capacitance_missing_fails():
    with pytest.raises(BenchError):
        mim_capacitance(LOOPCAP, "loopcap", "vbn")
    with pytest.raises(BenchError):
        mim_capacitance(LOOPCAP, "cp", "vctrl")
    with pytest.raises(BenchError):
        mim_capacitance(LOOPCAP.replace("L=29.85", "L=wide"), "loopcap", "vctrl")


# BIAS NETLIST AND OPERATING POINTS
BIAS = """
.subckt bias vctrl vbp vbn vdd vss
XM5 vbn amir vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
XM9 rtail vbn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=4
+ nf=1 mult=2 m=2
XM12 otail vbn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=4 nf=1
XM14 sense vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
.ends
"""


def test_replica_tail_found():
    assert replica_tail(BIAS) == "@m.xbias.xm9.msky130_fd_pr__nfet_01v8[id]"
    assert replica_tail(BIAS, "xvco.xbias") == "@m.xvco.xbias.xm9.msky130_fd_pr__nfet_01v8[id]"


FLAT_VCO = """
.subckt vco vctrl vbp vbn b1 b0 outp outn vdd vss
X3 xbias_rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
X4 xbias_otail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
X7 vss vbn xbias_rtail vss sky130_fd_pr__nfet_01v8 w=10 l=2
X8 xbias_rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
X9 xstage1_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
.ends vco
"""


def test_replica_tail_in_a_drawn_vco_sums_its_fingers():
    assert replica_tail(FLAT_VCO, "xbias", "xvco") == \
        "@m.xvco.x3.msky130_fd_pr__nfet_01v8[id]-@m.xvco.x7.msky130_fd_pr__nfet_01v8[id]" \
        "+@m.xvco.x8.msky130_fd_pr__nfet_01v8[id]"
    schematic = ".subckt vco vctrl vbp vbn vdd vss\nxbias vctrl vbp vbn vdd vss bias\n.ends\n" + BIAS
    assert replica_tail(schematic, "xbias", "xvco") == "@m.xvco.xbias.xm9.msky130_fd_pr__nfet_01v8[id]"
    reversed_only = FLAT_VCO.replace("X3 xbias_rtail", "X3 xbias_free").replace("X8 xbias_rtail", "X8 xbias_free")
    assert replica_tail(reversed_only, "xbias", "xvco") == "0-@m.xvco.x7.msky130_fd_pr__nfet_01v8[id]"
    with pytest.raises(BenchError):
        replica_tail(FLAT_VCO.replace("xbias_otail", "xbias_reptail"), "xbias", "xvco")
    with pytest.raises(BenchError):
        replica_tail(FLAT_VCO.replace("xbias_rtail", "xbias_node7"), "xbias", "xvco")


def test_replica_tail_ambiguous_or_missing_fails():
    with pytest.raises(BenchError):
        replica_tail(BIAS.replace("otail", "reptail"))
    with pytest.raises(BenchError):
        replica_tail(BIAS.replace("rtail", "node7"))
    with pytest.raises(BenchError):
        replica_tail(BIAS.replace(".subckt bias", ".subckt bias2"))


def test_operating_point_read(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("@m.xcp.xm9.msky130_fd_pr__nfet_01v8[id] = 5.7e-06\nv(vctrl) = 7.2e-01\n")
    values = read_operating_point(path, ["v(vctrl)", "@m.xcp.xm9.msky130_fd_pr__nfet_01v8[id]"])
    assert values["v(vctrl)"] == pytest.approx(0.72)
    assert values["@m.xcp.xm9.msky130_fd_pr__nfet_01v8[id]"] == pytest.approx(5.7e-6)


def test_operating_point_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        read_operating_point(tmp_path / "absent.txt", ["v(vctrl)"])
    path = tmp_path / "op.txt"
    path.write_text("v(vctrl) = nan-ish\n")
    with pytest.raises(BenchError):
        read_operating_point(path, ["v(vctrl)"])


# NET CHARGE
def _pulse_current(up_amps, down_amps, width=0.6e-9, skew=0.0, cycles=5):
    # a source pulse and a sink pulse each reference period, the sink SKEW later
    time = np.arange(0, cycles * 20e-9, 1e-12)
    phase = np.mod(time, 20e-9)
    source = np.where((phase >= 1e-9) & (phase < 1e-9 + width), up_amps, 0.0)
    sink = np.where((phase >= 1e-9 + skew) & (phase < 1e-9 + skew + width), down_amps, 0.0)
    return time, source - sink


def test_charge_known_answer():
    time, current = _pulse_current(5e-6, 5.5e-6)
    assert charge_per_cycle(time, current, 20e-9, 20e-9, 3) == pytest.approx(-0.3e-15, rel=0.01)


def test_charge_sign_follows_the_larger_side():
    time, current = _pulse_current(5.5e-6, 5e-6)
    assert charge_per_cycle(time, current, 20e-9, 20e-9, 3) == pytest.approx(0.3e-15, rel=0.01)


def test_charge_of_a_shifted_equal_pulse_is_zero():
    time, current = _pulse_current(5e-6, 5e-6, skew=0.2e-9)
    assert charge_per_cycle(time, current, 20e-9, 20e-9, 3) == pytest.approx(0.0, abs=1e-17)


def test_charge_window_outside_run_or_garbled_fails():
    time, current = _pulse_current(5e-6, 5e-6)
    with pytest.raises(BenchError):
        charge_per_cycle(time, current, 20e-9, 20e-9, 5)
    with pytest.raises(BenchError):
        charge_per_cycle(time, current, 20e-9, 20e-9, 1.5)
    current[100] = np.nan
    with pytest.raises(BenchError):
        charge_per_cycle(time, current, 20e-9, 20e-9, 3)
    with pytest.raises(BenchError):
        charge_per_cycle(time[::-1], current[::-1], 20e-9, 20e-9, 3)


# STATIC OFFSET
def test_static_offset_known_answer():
    # 0.5 fC a cycle against a 5 uA pump is 100 ps either way
    assert static_offset_s(0.5e-15, 5e-6) == pytest.approx(100e-12)
    assert static_offset_s(-0.5e-15, 5e-6) == pytest.approx(100e-12)


@pytest.mark.parametrize("charge, current", [(1e-16, 0), (1e-16, -5e-6), (None, 5e-6),
                                             (float("nan"), 5e-6), (1e-16, "x")])
def test_static_offset_bad_input_fails(charge, current):
    with pytest.raises(BenchError):
        static_offset_s(charge, current)


def test_signed_offset_keeps_the_sign():
    assert signed_offset_s(0.5e-15, 5e-6) == pytest.approx(100e-12)
    assert signed_offset_s(-0.5e-15, 5e-6) == pytest.approx(-100e-12)
    assert signed_offset_s(-0.5e-15, 2.5e-6) == pytest.approx(-200e-12)


@pytest.mark.parametrize("charge, current", [(1e-16, 0), (1e-16, -5e-6), (None, 5e-6),
                                             (float("nan"), 5e-6), ("x", 5e-6)])
def test_signed_offset_bad_input_fails(charge, current):
    with pytest.raises(BenchError):
        signed_offset_s(charge, current)


# DETECTOR PULSE COUNT
def _pulses(starts, width=0.3e-9):
    time = np.linspace(0, 60e-9, 60001)
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = 1.8
    return time, value


def test_pulse_count_known_answer():
    time, value = _pulses([1.3e-9, 21.3e-9, 41.3e-9])
    check_pulse_counts(time, {"up": value, "dn": value}, 0.9, 3)


@pytest.mark.parametrize("starts", [[1.3e-9, 21.3e-9, 23.5e-9, 41.3e-9], [1.3e-9, 41.3e-9], []])
def test_pulse_count_refire_or_missing_pulse_fails(starts):
    time, good = _pulses([1.3e-9, 21.3e-9, 41.3e-9])
    _, bad = _pulses(starts)
    for waves in ({"up": good, "dn": bad}, {"up": bad, "dn": good}):
        with pytest.raises(BenchError):
            check_pulse_counts(time, waves, 0.9, 3)


def test_pulse_count_garbled_or_empty_fails():
    time, value = _pulses([1.3e-9, 21.3e-9, 41.3e-9])
    with pytest.raises(BenchError):
        check_pulse_counts(time, {}, 0.9, 3)
    with pytest.raises(BenchError):
        check_pulse_counts(time[:-1], {"up": value}, 0.9, 3)


# SECANT FOR A LOCK POINT
def test_secant_known_answer_on_a_falling_band():
    # 1000 MHz at 0.4 V falling 1 GHz/V reaches 800 MHz at 0.6 V
    assert next_secant_vctrl([(0.4, 1000e6), (0.5, 900e6)], 800e6) == pytest.approx(0.6)
    assert next_secant_vctrl([(0.5, 900e6), (0.4, 1000e6)], 800e6) == pytest.approx(0.6)


def test_secant_takes_the_two_points_nearest_the_target():
    # a far point on another slope is left out, in whichever order the points come
    points = [(0.3, 2000e6), (0.55, 850e6), (0.65, 750e6)]
    assert next_secant_vctrl(points, 800e6) == pytest.approx(0.6)
    assert next_secant_vctrl(points[::-1], 800e6) == pytest.approx(0.6)


@pytest.mark.parametrize("points", [[(0.4, 1000e6)], [(0.4, 1000e6), (0.4, 900e6)],
                                    [(0.4, 900e6), (0.5, 900e6)], [(0.4, None), (0.5, 900e6)],
                                    [(0.4, float("nan")), (0.5, 900e6)]])
def test_secant_bad_points_fail(points):
    with pytest.raises(BenchError):
        next_secant_vctrl(points, 800e6)


def test_largest_magnitude_in_both_orders():
    assert largest_magnitude({"vos_p15": 0.2e-15, "vos_m15": -0.7e-15}) == ("vos_m15", -0.7e-15)
    assert largest_magnitude({"vos_p15": -0.7e-15, "vos_m15": 0.2e-15}) == ("vos_p15", -0.7e-15)
    assert largest_magnitude({"vos_p15": 0.7e-15, "vos_m15": -0.2e-15}) == ("vos_p15", 0.7e-15)
    with pytest.raises(BenchError):
        largest_magnitude({"vos_p15": float("nan"), "vos_m15": 0.1e-15})
    with pytest.raises(BenchError):
        largest_magnitude({})


# FORCED BUFFER OFFSET
PUMP = """
.subckt cp up upb dn dnb vctrl vbp vbn vdd vss
XM12 vctrl up net4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
XM21 net6 vctrl net5 vdd sky130_fd_pr__pfet_01v8_lvt L=1
+ W=12 m=1
XM22 vbuf vbuf net5 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=12
Cw1 vctrl vss 5f
.ends
.subckt other a vctrl
XM1 a vctrl a a sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""


def test_offset_copy_moves_only_the_buffer_gate():
    copy = offset_copy(PUMP, "cp", "XM21", "vctrl", 0.015, "cp_vos_p15")
    lines = copy.splitlines()
    assert lines[0].startswith(".subckt cp_vos_p15 up upb dn dnb vctrl")
    assert lines[-1].strip() == ".ends"
    assert "XM21 net6 vctrl_forced net5 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=12 m=1" in lines
    assert "vforced vctrl_forced vctrl 0.015" in lines
    assert "XM12 vctrl up net4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42" in lines
    assert "other" not in copy


def test_offset_copy_sign_of_the_forced_source():
    copy = offset_copy(PUMP, "cp", "xm21", "vctrl", -0.015, "cp_vos_m15")
    assert "vforced vctrl_forced vctrl -0.015" in copy.splitlines()


def test_offset_copy_leaves_a_second_gate_on_the_node():
    copy = offset_copy(PUMP.replace("XM22 vbuf vbuf", "XM22 vbuf vctrl"), "cp", "xm21", "vctrl", 0.015, "x")
    assert "XM22 vbuf vctrl net5 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=12" in copy.splitlines()


def test_offset_copy_bad_device_or_input_fails():
    with pytest.raises(BenchError):
        offset_copy(PUMP.replace("net6 vctrl net5", "net6 vbuf net5"), "cp", "xm21", "vctrl", 0.015, "x")
    with pytest.raises(BenchError):
        offset_copy(PUMP, "cp", "xm23", "vctrl", 0.015, "x")
    with pytest.raises(BenchError):
        offset_copy(PUMP, "cp", "cw1", "vctrl", 0.015, "x")
    with pytest.raises(BenchError):
        offset_copy(PUMP, "pump", "xm21", "vctrl", 0.015, "x")
    with pytest.raises(BenchError):
        offset_copy(PUMP.replace(".ends\n.subckt other", ".subckt other", 1).replace(".ends\n", ""),
                    "cp", "xm21", "vctrl", 0.015, "x")
    with pytest.raises(BenchError):
        offset_copy(PUMP, "cp", "xm21", "vctrl", float("nan"), "x")
