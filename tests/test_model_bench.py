import math
from pathlib import Path

import numpy as np
import pytest

import model
from pllbench import BenchError
from loop_numbers import KEYS, parse_params, read_params, write_params

ROOT = Path(__file__).resolve().parents[1]


def write(path, text):
    path.write_text(text)
    return path


# LOGS
def test_edge_log_read_and_refused(tmp_path):
    lines = ["kind,time_ps"] + [f"{index % 2},{1000.0 * index:.3f}" for index in range(40)]
    reference, divided = model.read_edges(write(tmp_path / "edges.csv", "\n".join(lines)))
    assert reference.size == 20 and divided.size == 20
    assert divided[0] == pytest.approx(1e-9)
    with pytest.raises(BenchError):
        model.read_edges(write(tmp_path / "bad.csv", "\n".join(lines[:10] + ["1,abc"] + lines[10:])))
    with pytest.raises(BenchError):
        model.read_edges(write(tmp_path / "header.csv", "\n".join(lines[1:])))
    with pytest.raises(BenchError):
        model.read_edges(tmp_path / "missing.csv")


def test_event_log_refuses_a_repeated_event(tmp_path):
    events = model.read_events(write(tmp_path / "events.csv", "event,time_ps\nup_go,1000\nup_done,2000\n"))
    assert events == {"up_go": pytest.approx(1e-9), "up_done": pytest.approx(2e-9)}
    with pytest.raises(BenchError):
        model.read_events(write(tmp_path / "twice.csv", "event,time_ps\nup_go,1000\nup_go,2000\n"))


# RING RUNS
def clock(time, hertz, vdd=1.8):
    """A clipped sine with CMOS levels whose frequency follows HERTZ, sampled at TIME."""
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(hertz[1:] * np.diff(time))))
    return np.clip(0.5 * vdd * (1 + 1.5 * np.sin(phase)), 0.0, vdd)


def ring_waves(first, second, switch, stop, vbp=(0.70, 0.72)):
    time = np.arange(0.0, stop, 10e-12)
    hertz = np.where(time < switch, first, second)
    wave = clock(time, hertz)
    return {"time": time, "clk_div": wave, "clk_out": wave, "vbp": np.where(time < switch, *vbp)}


def test_ring_run_parts_follow_on():
    run = dict(period=1e-9, cycles=14, push=2e-6, push_cycles=11)
    parts = model.segments(run)
    assert [part[0] for part in parts] == ["held", "low", "high"]
    assert parts[0][1:4] == (0.0, pytest.approx(16e-9), 0.0)
    assert parts[1][1:4] == (pytest.approx(16e-9), pytest.approx(27e-9), -2e-6)
    assert parts[2][1:4] == (pytest.approx(27e-9), pytest.approx(38e-9), 2e-6)
    assert [part[0] for part in model.segments(dict(run, push=0.0))] == ["held"]


def test_push_wave_holds_its_size_and_pushes_both_ways():
    run = dict(period=1e-9, cycles=14, push=2e-6, push_cycles=11)
    for pushed in (run, dict(run, push=0.0)):
        numbers = [float(word) for word in model.push_wave(pushed).strip("[] ").split()]
        times, currents = numbers[0::2], numbers[1::2]
        assert len(times) == 6 and np.all(np.diff(times) > 0)
        held = np.array(times) <= 16e-9 + 1e-15
        assert not any(np.array(currents)[held])
    numbers = [float(word) for word in model.push_wave(run).strip("[] ").split()]
    assert numbers[1::2] == [0.0, 0.0, -2e-6, -2e-6, 2e-6, 2e-6]


def test_each_part_of_a_run_is_measured_on_its_own():
    corner = model.Corner("tt", 1.8, 27, None, None, None, "")
    waves = ring_waves(500e6, 520e6, 30e-9, 55e-9)
    held = model.part_result(corner, waves, 0.0, 30e-9, 4)
    pushed = model.part_result(corner, waves, 30e-9, 55e-9, 3)
    assert held["f"] == pytest.approx(500e6, rel=1e-4)
    assert pushed["f"] == pytest.approx(520e6, rel=1e-4)
    assert held["vbp"] == pytest.approx(0.70) and pushed["vbp"] == pytest.approx(0.72)


def test_a_part_without_a_clock_fails():
    waves = ring_waves(500e6, 520e6, 30e-9, 55e-9)
    waves["clk_div"] = np.full_like(waves["time"], 0.9)
    with pytest.raises(BenchError):
        model.part_result(model.Corner("tt", 1.8, 27, None, None, None, ""), waves, 0.0, 30e-9, 4)


def test_load_ratio_over_the_shorter_held_part_in_both_orders():
    corner = model.Corner("tt", 1.8, 27, None, None, None, "")
    slow = dict(waves=ring_waves(500e6, 400e6, 30e-9, 40e-9), held_end=30e-9)
    fast = dict(waves=ring_waves(501e6, 501e6, 30e-9, 40e-9), held_end=25e-9)
    # the slow run's push after 30 ns lies outside the window
    assert model.load_ratio(corner, {"r": slow}, {"r": fast}, "r") == pytest.approx(1.002, rel=1e-5)
    assert model.load_ratio(corner, {"r": fast}, {"r": slow}, "r") == pytest.approx(1 / 1.002, rel=1e-5)


def test_estimate_reads_the_frequency_and_lists_a_ring_too_slow_for_its_run(tmp_path):
    corner = model.Corner("tt", 1.8, 27, None, None, None, "")
    time = np.arange(0.0, 20e-9, 10e-12)
    for band, hertz in ((0, 600e6), (1, 100e6)):
        wave = clock(time, np.full_like(time, hertz))
        np.savetxt(tmp_path / f"estimate_b{band}_p0.txt", np.column_stack([time, wave]))
    found, short = model.estimate_results(corner, tmp_path, [(0, 0), (1, 0)])
    assert found[0, 0] == pytest.approx(600e6, rel=1e-3)
    assert short == [(1, 0)]
    with pytest.raises(BenchError):
        model.estimate_results(corner, tmp_path, [(2, 0)])


def test_estimate_runs_longer_for_slower_settings():
    lengths = np.array([[model.estimate_length(band, index) for index in range(5)] for band in range(4)])
    assert lengths[0, 4] == pytest.approx(model.ESTIMATE_RUN)
    assert np.all(np.diff(lengths, axis=0) > 0) and np.all(np.diff(lengths, axis=1) > 0)


# SWEEP AND BAND
def test_sweep_steps_hold_half_cycles_and_fit_whole_cycles():
    segments = model.sweep_segments()
    assert len(segments) == model.SWEEP_POINTS
    for (start, hertz, window_start, window_end), following in zip(segments, segments[1:] + [None]):
        halves = 2 * (window_end - start) * hertz
        assert halves == pytest.approx(round(halves), abs=1e-6)
        cycles = (window_end - window_start) * hertz
        assert cycles == pytest.approx(round(cycles), abs=1e-6) and round(cycles) >= 1
        assert window_start - start >= model.SETTLE_SECONDS - 1e-12
        if following:
            assert following[0] == window_end


def test_modulation_phase_runs_on_across_a_step(tmp_path):
    # 1 MHz for one and a half cycles, then 2 MHz: the second step starts at the trough
    amplitude, first_start, switch = 100e-12, 1e-6, 2.5e-6
    (tmp_path / "sweep.txt").write_text(f"{first_start} 1e6\n{switch} 2e6\n")
    sources = model.model_sources(model.MODEL_SOURCES + ["bench/phase_modulation_tb.sv"])
    model.simulate(sources, tmp_path, "carry", [
        f"+params={ROOT / 'tests' / 'cases' / 'model_tt.params'}", "+sweep=sweep.txt", "+edges=edges.csv",
        "+ratio=16", "+band=1", f"+amplitude={amplitude}", "+stop=4e-6"])
    reference, _ = model.read_edges(tmp_path / "edges.csv")
    nominal = np.round(reference / model.PERIOD) * model.PERIOD
    expected = np.where(nominal < first_start, 0.0,
                        np.where(nominal < switch, np.cos(2 * np.pi * 1e6 * (nominal - first_start)),
                                 -np.cos(2 * np.pi * 2e6 * (nominal - switch))))
    assert np.abs(reference - nominal - amplitude * expected).max() < 1e-15


def parameter_set():
    values = {key: 0.0 for key in KEYS}
    values.update(corner="tt", window_low=0.4, window_mid=0.7, window_high=1.0, glide_band=1)
    for band, top in enumerate((1200e6, 900e6, 650e6, 450e6)):
        for index in range(5):
            values[f"vco_f_b{band}_p{index}"] = top * (1 - 0.15 * index)
    return values


def test_band_for_the_targets():
    values = parameter_set()
    assert model.band_for(values, 800e6) == 1
    # band 2 runs at 400 MHz 85 mV from mid window, band 3 at 189 mV; at 300 MHz the other way
    assert model.band_for(values, 400e6) == 2
    assert model.band_for(values, 300e6) == 3
    with pytest.raises(BenchError):
        model.band_for(values, 100e6)


# PARAMETER FILE
def test_parameter_file_round_trip_and_refusals(tmp_path):
    values = parameter_set()
    path = tmp_path / "fit.params"
    write_params(path, values, ["fit at tt"])
    read = read_params(path)
    assert read.pop("corner") == "tt" and read.pop("glide_band") == 1
    assert read == pytest.approx({key: value for key, value in values.items() if key not in ("corner", "glide_band")},
                                 rel=1e-6)
    text = path.read_text()
    for old, new in (("glide_band 1", "glide_band 4"), ("glide_band 1", "glide_band 1.5"),
                     ("c1 0.000000e+00", "c1 nan"), ("c1 0.000000e+00", "c1 1_0"), ("corner tt", "corner 1tt")):
        assert old in text
        with pytest.raises(BenchError):
            parse_params(text.replace(old, new))
    with pytest.raises(BenchError):
        read_params(tmp_path / "missing.params")
