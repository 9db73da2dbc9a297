import numpy as np

from .errors import BenchError
from .measure import average


def count_errors(clock_edges, divider_edges, ratio):
    """Divider periods whose clock count is not RATIO, and the number of periods judged. A
    period runs from one divider edge to the next and owns the clock edges after its start."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size < 2:
        raise BenchError("fewer than two divider edges: no period to count")
    if clock_edges.size == 0 or clock_edges[0] > divider_edges[0] or clock_edges[-1] < divider_edges[-1]:
        raise BenchError("clock edges do not span the divider periods")
    counts = np.diff(np.searchsorted(clock_edges, divider_edges, side="left"))
    return int(np.count_nonzero(counts != ratio)), int(counts.size)


def means_before(time, value, instants, lead, span):
    """Mean of VALUE over SPAN ending LEAD seconds before each instant, so that ripple at a
    frequency of a whole number of cycles a span averages out."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    ends = np.asarray(instants, dtype=float) - lead
    if span <= 0 or ends.size == 0 or ends[0] - span < time[0] or ends[-1] > time[-1]:
        raise BenchError("averaging windows lie outside the run")
    return np.array([average(time, value, end - span, end) for end in ends])


def sign_errors(errors, vctrl, cycles, errors_other=None, vctrl_other=None):
    """Reference cycles, among the first CYCLES after a phase offset, by which the loop had not
    corrected towards lock: the phase error (divider lagging positive) must have moved towards
    zero since the offset, and vctrl must have fallen if the divider lagged, because the ring
    speeds up as vctrl falls. ERRORS
    and VCTRL hold one value a reference edge, vctrl sampled before that edge's pulse. With a
    second run at the opposite offset the check reads the difference of the two, which
    cancels what both runs share."""
    errors = np.asarray(errors, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if (errors_other is None) != (vctrl_other is None):
        raise BenchError("the second run needs both its errors and its vctrl")
    if errors_other is not None:
        errors = errors - np.asarray(errors_other, dtype=float)
        vctrl = vctrl - np.asarray(vctrl_other, dtype=float)
    if cycles < 1 or errors.size < cycles + 1 or vctrl.size < cycles + 1:
        raise BenchError(f"sign check needs {cycles + 1} reference edges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(vctrl))):
        raise BenchError("sign check holds a value that is not finite")
    direction = np.sign(errors[0])
    if direction == 0:
        raise BenchError("no phase offset to correct")
    wrong = 0
    for cycle in range(1, cycles + 1):
        phase_towards = (errors[cycle] - errors[0]) * direction < 0
        vctrl_towards = (vctrl[cycle] - vctrl[0]) * direction < 0
        wrong += int(not (phase_towards and vctrl_towards))
    return wrong
