import numpy as np
import pytest

from pllbench.spice import drawn_part, wiring_capacitance
from pllbench import (BenchError, Corner, average, crossings, fourier_amplitude, frequency,
                      mean_power_mw, mosfet_count, phase_errors, read_measures, read_wrdata,
                      worst)


def square(frequency_hz, duration, step=1e-12, delay=0.0, vdd=1.8):
    time = np.arange(0, duration, step)
    phase = ((time - delay) * frequency_hz) % 1.0
    return time, np.where(phase < 0.5, vdd, 0.0)


def test_crossings_rise_and_fall_differ():
    time, value = square(100e6, 50e-9, delay=1e-9)
    rise = crossings(time, value, 0.9, "rise")
    fall = crossings(time, value, 0.9, "fall")
    assert rise[0] == pytest.approx(1e-9, abs=2e-12)
    assert fall[0] == pytest.approx(6e-9, abs=2e-12)


def test_crossings_interpolate():
    rise = crossings([0, 1, 2], [0, 0, 2], 1.0)
    assert rise == pytest.approx([1.5])


def test_frequency_known_answer():
    time, value = square(800e6, 100e-9)
    edges = crossings(time, value, 0.9)
    assert frequency(edges) == pytest.approx(800e6, rel=1e-4)


def test_frequency_needs_edges():
    with pytest.raises(BenchError):
        frequency([1e-9])


def test_phase_error_sign():
    reference = np.arange(10) * 20e-9
    lagging = reference + 2e-9
    leading = reference - 2e-9
    assert phase_errors(reference, lagging)[1] == pytest.approx(np.full(10, 2e-9))
    assert phase_errors(reference, leading)[1] == pytest.approx(np.full(10, -2e-9))


def test_phase_error_needs_edges():
    with pytest.raises(BenchError):
        phase_errors([0.0], [0.0])


def test_average_and_power():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert average(time, current, 0, 10e-9) == pytest.approx(-2e-3, rel=1e-2)
    assert mean_power_mw(time, current, 1.8, 0, 10e-9) == pytest.approx(3.6, rel=1e-2)
    assert mean_power_mw(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(5.4, rel=1e-6)


def test_average_window_outside_fails():
    with pytest.raises(BenchError):
        average([0, 1], [0, 1], 0.5, 2)


def test_worst_both_orders():
    assert worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    assert worst({"a": 1.0, "b": 3.0}, "min") == ("a", 1.0)
    assert worst({"b": 3.0, "a": 1.0}, "min") == ("a", 1.0)
    with pytest.raises(BenchError):
        worst({"a": float("nan")})
    with pytest.raises(BenchError):
        worst({})


def test_fourier_amplitude_known_answer():
    time = np.linspace(0, 200e-9, 20001)
    value = 0.3 + 0.010 * np.sin(2 * np.pi * 50e6 * time + 0.4) + 0.004 * np.sin(2 * np.pi * 100e6 * time)
    assert fourier_amplitude(time, value, 50e6, 20e-9, 200e-9) == pytest.approx(0.010, rel=1e-3)
    assert fourier_amplitude(time, value, 100e6, 20e-9, 200e-9) == pytest.approx(0.004, rel=1e-3)


def test_garbled_waveforms_fail(tmp_path):
    with pytest.raises(BenchError):
        read_wrdata(tmp_path / "missing.txt", ["v"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1 x\n")
    with pytest.raises(BenchError):
        read_wrdata(bad, ["v"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(BenchError):
        read_wrdata(short, ["v"])
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1 1 1 3\n")
    assert read_wrdata(good, ["a", "b"])["b"] == pytest.approx([2, 3])
    with pytest.raises(BenchError):
        crossings([0, 1, 2], [0, float("nan"), 1], 0.5)


def test_measures_must_be_found():
    log = "tlock = 1.5e-06\nvmax                =  1.200000e+00 at= 1e-9\n"
    assert read_measures(log, ["tlock", "vmax"]) == {"tlock": 1.5e-6, "vmax": 1.2}
    with pytest.raises(BenchError):
        read_measures(log, ["tother"])
    with pytest.raises(BenchError):
        read_measures("tlock = 1\ntlock failed!\n", ["tlock"])


def test_corner_needs_signoff_environment(tmp_path):
    with pytest.raises(BenchError):
        Corner.from_env({})
    header = tmp_path / "h.spice"
    header.write_text("* h\n")
    netlist = tmp_path / "n.spice"
    netlist.write_text("* nothing\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt",
           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    with pytest.raises(BenchError):
        Corner.from_env(env)
    netlist.write_text(".subckt a x\n.ends\n")
    assert Corner.from_env(env).vdd == 1.8


def test_mosfet_count_through_hierarchy():
    text = """
.subckt inv a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 m=1
XM2 y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
+ m=2
C1 y vss 1f
.ends
.subckt two a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv m=2
.ends
"""
    top, per_cell = mosfet_count(text, "x9 a y vdd 0 two\n")
    assert per_cell["inv"] == 3
    assert per_cell["two"] == 9
    assert top == 9


def test_lock_error_keeps_sign_and_window():
    reference = np.arange(20) * 20e-9
    errors = np.concatenate((np.full(10, 2e-9), np.linspace(-30e-12, 50e-12, 10)))
    from pllbench import lock_error
    assert lock_error(reference, reference + errors, 200e-9) == pytest.approx(50e-12)
    assert lock_error(reference, reference - errors, 200e-9) == pytest.approx(-50e-12)
    assert lock_error(reference, reference + errors, 0) == pytest.approx(2e-9)
    with pytest.raises(BenchError):
        lock_error(reference, reference, 1e-3)


def test_frequency_error_ppm_known_answer():
    from pllbench import frequency_error_ppm
    edges = np.arange(1001) / 800.08e6
    assert frequency_error_ppm(edges, 800e6, 0, 1) == pytest.approx(100, rel=1e-3)
    assert frequency_error_ppm(edges, 800.16e6, 0, 1) == pytest.approx(-100, rel=2e-3)
    with pytest.raises(BenchError):
        frequency_error_ppm(edges, 0, 0, 1)


def test_preamble_takes_a_drawn_level_from_the_netlist(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* models\n")
    netlist.write_text(".subckt pfd a b\n.ends\n")
    corner = Corner("tt", 1.8, 27, header, netlist, tmp_path, "")
    assert "spice/vco.spice" in corner.preamble("* t", levels=("vco", "mmd"))
    netlist.write_text(".subckt pfd a b\n.ends\n.SUBCKT vco vctrl vbp\n.ends\n")
    deck = corner.preamble("* t", levels=("vco", "mmd"))
    assert "spice/vco.spice" not in deck and "spice/mmd.spice" in deck
    with pytest.raises(BenchError):
        corner.preamble("* t", levels=("nolevel",))


def test_wiring_capacitance_of_a_drawn_block():
    flat = (".subckt vco vbp vbn vss\nX0 a vbp b vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
            "Cw0 vbp vss 8.0e-16\nCw1 vbn vbp 2f\nCw2 vbn vss\n+ 3f\n.ends\n.subckt other vbp\nC1 vbp 0 1p\n.ends\n")
    assert wiring_capacitance(flat, "vco", "vbp") == pytest.approx(2.8e-15)
    assert wiring_capacitance(flat, "vco", "vbn") == pytest.approx(5e-15)
    assert wiring_capacitance(".subckt vco vbp\nxbias vbp bias\n.ends\n", "vco", "vbp") == 0
    with pytest.raises(BenchError):
        wiring_capacitance(flat, "nocell", "vbp")
    with pytest.raises(BenchError):
        wiring_capacitance(flat.replace("2f", "two"), "vco", "vbp")


def test_drawn_part_takes_the_bias_out_of_a_flat_vco():
    flat = """.subckt vco vctrl vbp vbn b1 b0 outp outn vdd vss
XF0 xbias_rtail vbn vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=2 m=40
XF1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=3.3 l=0.4 m=3
XF2 xstage1_tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=20 l=2 m=8
XF3 ring1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=3.3 l=0.4 m=1
X4 ring1p xband1_net1 sky130_fd_pr__cap_mim_m3_1 l=3.99 w=2.28
Cw0 xbias_rtail vss 5f
Cw1 vbp vss 40f
Cw2 xbias_rtail ring1p 1f
.ends vco
"""
    part = drawn_part(flat, "vco", "bias", "xbias_", ("vctrl", "vbp", "vbn", "vdd", "vss"))
    lines = part.splitlines()
    assert lines[0] == ".subckt bias_drawn vctrl vbp vbn vdd vss" and lines[-1] == ".ends bias_drawn"
    assert [line.split()[0] for line in lines[1:-1]] == ["XF0", "XF1", "Cw0"]
    schematic = ".subckt vco vctrl vbp vbn vdd vss\nxbias vctrl vbp vbn vdd vss bias\n.ends\n"
    assert drawn_part(schematic, "vco", "bias", "xbias_", ("vctrl",)) is None
    with pytest.raises(BenchError):
        drawn_part(flat, "nocell", "bias", "xbias_", ("vctrl",))
    with pytest.raises(BenchError):
        drawn_part(flat.replace("xbias_", "xother_"), "vco", "bias", "xbias_", ("vctrl", "vbp", "vbn", "vdd", "vss"))
    with pytest.raises(BenchError):
        drawn_part(flat.replace("Cw2", "Rw2"), "vco", "bias", "xbias_", ("vctrl",))
