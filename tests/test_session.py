import numpy as np
import pytest

from pllbench import BenchError, read_wrdata
from pllbench.session import Session

RC_DECK = """rc step
vin in 0 pulse(0 1 1n 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
.endc
.end
"""


def test_deck_without_one_thread_fails(tmp_path):
    with pytest.raises(BenchError):
        Session(RC_DECK.replace("set num_threads=1\n", ""), tmp_path, "rc")


def test_runs_share_one_circuit(tmp_path):
    session = Session(RC_DECK, tmp_path, "rc")
    try:
        for resistance, name in ((1e3, "fast"), (2e3, "slow")):
            session.command(f"alter r1 {resistance:g}", "tran 10p 4n", f"wrdata {name}.txt v(out)",
                            "destroy all")
    finally:
        session.close()
    values = {}
    for name in ("fast", "slow"):
        waves = read_wrdata(tmp_path / f"{name}.txt", ["out"])
        values[name] = float(np.interp(2e-9, waves["time"], waves["out"]))
    assert values["fast"] == pytest.approx(1 - np.exp(-1), abs=0.02)
    assert values["slow"] == pytest.approx(1 - np.exp(-0.5), abs=0.02)


def test_error_line_fails(tmp_path):
    session = Session(RC_DECK, tmp_path, "rc")
    try:
        with pytest.raises(BenchError):
            session.command("tran 10p 4n", "wrdata bad.txt v(nowhere)")
    finally:
        session.close()
