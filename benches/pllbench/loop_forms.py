import re

from .errors import BenchError

FORMS = ("whole", "two_run")

# TWO-RUN LINE
# Projected Newton iterations of the closed run past which the bench takes the two-run form:
# 25 CPU minutes at 2.19 ms an iteration, less the 7% by which the held start's rate fell short of
# the closed run at tt. Calibrated on the tt closed deck of the CI run on 41dda55, run again with
# a load of 5 on the 8 cores (830 CPU s for 378,998 iterations, held start 6351 iterations).
TWO_RUN_ITERATIONS = 640_000

COUNTS = {
    "iterations": "Transient iterations",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
}


def run_counts(log):
    """Newton iterations and accepted and rejected time points of the one transient run in an
    ngspice log, as `rusage traniter accept rejected` prints them."""
    counts = {}
    for key, label in COUNTS.items():
        found = re.findall(rf"^{label} = (.*)$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"ngspice printed {len(found)} lines of {label.lower()}, not one")
        text = found[0].strip()
        if not re.fullmatch(r"[0-9]+", text):
            raise BenchError(f"garbled count of {label.lower()}: {text!r}")
        counts[key] = int(text)
    if counts["accepted"] < 1 or counts["iterations"] < counts["accepted"]:
        raise BenchError(f"{counts['iterations']} iterations for {counts['accepted']} accepted "
                         "time points")
    return counts


def projected_iterations(counts, simulated, run):
    """Newton iterations of a run of RUN seconds at the rate per simulated second of a run of
    SIMULATED seconds."""
    if not simulated > 0 or not run > 0:
        raise BenchError(f"no projection from {simulated!r} s to {run!r} s")
    return counts["iterations"] * run / simulated


def form_for(projected, line=TWO_RUN_ITERATIONS):
    return "two_run" if projected > line else "whole"


def override_for(text):
    """Form named by LOOP_FORM, or None when it is unset or empty."""
    if text is None or not text.strip():
        return None
    if text.strip() not in FORMS:
        raise BenchError(f"LOOP_FORM must be whole or two_run, not {text!r}")
    return text.strip()


def check_ratio(ratio, fitted, override):
    """Only the whole form runs a ratio other than FITTED, and only when LOOP_FORM names it."""
    if ratio != fitted and override != "whole":
        raise BenchError(f"the two-run form's stand-ins are fitted at N = {fitted}; run N = {ratio} "
                         "with LOOP_FORM=whole")


def ratio_for(text, default):
    """Divider ratio of the closed run: DEFAULT, or the whole number in TEXT from 4 to 31."""
    if text is None or not text.strip():
        return default
    try:
        ratio = int(text)
    except ValueError:
        raise BenchError(f"LOOP_RATIO must be a whole number, not {text!r}") from None
    if not 4 <= ratio <= 31:
        raise BenchError(f"LOOP_RATIO {ratio} lies outside the divider's 4 to 31")
    return ratio
