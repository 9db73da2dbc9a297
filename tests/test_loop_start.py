from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import loop
from loop_numbers import read_params

PARAMS = Path(__file__).resolve().parent / "cases" / "model_tt.params"


def fitted(ratio):
    return loop.Loop(ratio, read_params(PARAMS), PARAMS)


@pytest.mark.parametrize("ratio", [16, 8])
def test_model_starts_where_its_ring_runs_at_the_target(ratio):
    values = read_params(PARAMS)
    fit = fitted(ratio)
    assert fit.target == ratio * 50e6
    assert fit.band == loop.model.band_for(values, ratio * 50e6)
    assert fit.ring(fit.model_vstart)[0] == pytest.approx(ratio * 50e6, rel=1e-6)
    assert values["window_low"] < fit.model_vstart < values["window_high"]


def test_glide_band_for_n16():
    fit = fitted(16)
    assert fit.band == read_params(PARAMS)["glide_band"]


def test_model_response_from_its_own_lock(tmp_path):
    corner = SimpleNamespace(folder=tmp_path)
    fit = fitted(16)
    span = 20 / loop.FREF

    # no step: the model stays in lock
    instants, errors = loop.model_response(corner, fit, "held", 0.0, span)
    assert instants.size >= 20
    assert np.max(np.abs(errors)) < 20e-12

    # divider 2 ns behind: the first error is the step, and the loop closes it
    instants, errors = loop.model_response(corner, fit, "lag", 2e-9, span)
    assert errors[0] == pytest.approx(2e-9, abs=50e-12)
    assert abs(errors[-1]) < 0.5 * errors[0]
    instants, errors = loop.model_response(corner, fit, "lead", -1e-9, span)
    assert errors[0] == pytest.approx(-1e-9, abs=50e-12)
    assert abs(errors[-1]) < 0.5 * abs(errors[0])
