import math

import numpy as np
import pytest

import model
from pllbench import BenchError
from loop_numbers import KEYS, parse_params, read_params, write_params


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


# SWEEP AND BAND
def test_sweep_steps_hold_whole_cycles_and_follow_on():
    segments = model.sweep_segments()
    assert len(segments) == model.SWEEP_POINTS
    for (start, hertz, window_start, window_end), following in zip(segments, segments[1:] + [None]):
        assert (window_end - start) * hertz == pytest.approx(round((window_end - start) * hertz), abs=1e-6)
        assert window_start - start >= model.SETTLE_SECONDS - 1e-12
        if following:
            assert following[0] == window_end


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
