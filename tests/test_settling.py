"""Known-answer tests of the 0.01 % settling extraction (python/settling.py)."""
import numpy as np
import pytest

from conftest import load_case
from settling import SettlingError, crossing_time, settle_time


@pytest.mark.parametrize("case,tol", [("step_exp", 5e-12), ("step_doublet", 5e-12), ("step_ring", None)])
def test_settle_time_known_answer(answers, case, tol):
    a = answers[case]
    t, v = load_case(case)
    ts, final = settle_time(t, v, a["t0"], a["band"], final=a["final"])
    assert ts == pytest.approx(a["settle_s"], abs=tol or a["tolerance_s"])


def test_final_value_from_window(answers):
    a = answers["step_exp"]
    t, v = load_case("step_exp")
    ts, final = settle_time(t, v, a["t0"], a["band"], final_window=50e-9)
    assert final == pytest.approx(0.8, abs=1e-6)
    assert ts == pytest.approx(a["settle_s"], abs=20e-12)


def test_short_record_is_an_error():
    t, v = load_case("step_short")
    with pytest.raises(SettlingError, match="too short"):
        settle_time(t, v, 0.0, 80e-6, final=0.8)


def test_unsettled_record_is_an_error():
    t = np.arange(0, 20e-9, 0.1e-9)
    v = 0.8 * (1 - np.exp(-t / 10e-9))
    with pytest.raises(SettlingError, match="still outside"):
        settle_time(t, v, 0.0, 80e-6, final=0.8)


def test_crossing_time_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossing_time(t, v, 0.5) == pytest.approx(1.5)
    with pytest.raises(SettlingError):
        crossing_time(t, v, 0.5, rising=False)
