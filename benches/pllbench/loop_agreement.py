import numpy as np

from .errors import BenchError

MINIMUM_EDGES = 10


def step_response(instants, errors, period):
    """Detector phase errors indexed by reference edge from the first one, checked for a
    regular reference (each edge one PERIOD after the last)."""
    instants = np.asarray(instants, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if instants.ndim != 1 or instants.shape != errors.shape or instants.size < MINIMUM_EDGES:
        raise BenchError(f"a step response needs {MINIMUM_EDGES} or more edges with one error each")
    if not (np.all(np.isfinite(instants)) and np.all(np.isfinite(errors))):
        raise BenchError("step response holds a value that is not finite")
    steps = np.diff(instants) / period
    if np.any(np.abs(steps - np.round(steps)) > 0.05) or np.any(np.round(steps) < 1):
        raise BenchError("reference edges are not whole periods apart")
    index = np.concatenate(([0], np.cumsum(np.round(steps).astype(int))))
    return index, errors


def agreement_pct(transistor, model, period):
    """Largest difference of the model's phase error from the transistors' on the same
    reference edges, over the transistors' largest error, in percent. Each response is
    (instants, errors) from the step's first reference edge on."""
    t_index, t_errors = step_response(*transistor, period)
    m_index, m_errors = step_response(*model, period)
    shared, t_at, m_at = np.intersect1d(t_index, m_index, return_indices=True)
    if shared.size < MINIMUM_EDGES:
        raise BenchError(f"{shared.size} reference edges in common, need {MINIMUM_EDGES}")
    largest = np.max(np.abs(t_errors[t_at]))
    if largest == 0:
        raise BenchError("the transistors show no phase step")
    return float(100 * np.max(np.abs(m_errors[m_at] - t_errors[t_at])) / largest)


def antisymmetric(first, second, period):
    """Half the difference of two step responses, each (instants, errors), on the reference
    edges that both reach, counted from each one's first edge. What both share, such as a
    drift from a common start, cancels."""
    first_index, first_errors = step_response(*first, period)
    second_index, second_errors = step_response(*second, period)
    shared, first_at, second_at = np.intersect1d(first_index, second_index, return_indices=True)
    if shared.size < MINIMUM_EDGES:
        raise BenchError(f"{shared.size} reference edges in common, need {MINIMUM_EDGES}")
    instants = np.asarray(first[0], dtype=float)[first_at]
    return instants, 0.5 * (first_errors[first_at] - second_errors[second_at])
