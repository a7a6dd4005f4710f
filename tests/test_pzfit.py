"""Known-answer tests of python/pzfit.py on synthetic responses (tests/cases/pz_*.csv and
pzfit_answers.json, written by tests/cases/gen_pzfit_cases.py)."""
import json
import math
import os

import numpy as np
import pytest

import pzfit

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
TW = 2 * math.pi
REL = 1e-4          # relative error allowed on each pole and zero (12-digit samples)


def load(name):
    d = np.loadtxt(os.path.join(CASES, name + ".csv"), delimiter=",", skiprows=2)
    with open(os.path.join(CASES, "pzfit_answers.json")) as f:
        ans = json.load(f)[name]
    return d[:, 0], d[:, 1] + 1j * d[:, 2], ans


def match(found, want_hz, rel=REL):
    found = list(found)
    for w in want_hz:
        target = TW * complex(*w)
        k = int(np.argmin([abs(x - target) for x in found]))
        assert abs(found[k] - target) <= rel * abs(target), f"{target / TW} Hz: nearest {found[k] / TW}"
        found.pop(k)
    return found


@pytest.mark.parametrize("name", ["pz_g_one_doublet", "pz_g_two_doublets", "pz_t_complex"])
def test_poles_and_zeros(name):
    f, h, ans = load(name)
    n = len(ans["poles_hz"])
    m = pzfit.fit(f, h, n)
    assert m.err < 1e-6
    match(m.poles, ans["poles_hz"])
    rest = match(m.zeros(), ans["zeros_hz"])
    assert not rest, f"extra zeros {np.array(rest) / TW}"


@pytest.mark.parametrize("name", ["pz_g_one_doublet", "pz_g_two_doublets"])
def test_auto_fit_and_doublets(name):
    f, h, ans = load(name)
    m = pzfit.auto_fit(f, h, tol=1e-4)
    assert len(m.poles) == len(ans["poles_hz"])
    d = pzfit.doublets(m, 1e7, 1e9)
    assert len(d) == len(ans["doublets_hz"])
    for got, (p, z) in zip(d, sorted(ans["doublets_hz"], key=lambda pz: abs(pz[1][0]))):
        assert got["f_pd"] == pytest.approx(abs(p[0]), rel=REL)
        assert got["f_zd"] == pytest.approx(abs(z[0]), rel=REL)
        assert got["gamma"] == pytest.approx(abs(z[0] / p[0]), rel=2 * REL)


def test_roots_of_one_plus_h():
    """Closed loop of a known loop gain: 1 + T = 0 against numpy's roots of D + N."""
    f, h, ans = load("pz_t_complex")
    m = pzfit.fit(f, h, 3)
    k = ans["k"]
    s = np.poly1d([1.0])
    num = np.poly1d([k])
    for z in ans["zeros_hz"]:
        num *= np.poly1d([-1 / (TW * complex(*z)), 1])
    for p in ans["poles_hz"]:
        s *= np.poly1d([-1 / (TW * complex(*p)), 1])
    want = np.roots((s + num).coeffs)
    got = m.roots_one_plus()
    match(got, [(w.real / TW, w.imag / TW) for w in want], rel=1e-3)


def test_bad_input():
    with pytest.raises(pzfit.FitError):
        pzfit.fit(np.array([1.0, 2.0]), np.array([1.0, 1.0]), 3)
    with pytest.raises(pzfit.FitError):
        pzfit.fit(np.logspace(0, 3, 50), np.full(50, np.nan + 0j), 2)


# ---- the crossover reader of the post scripts (python/boost_post.py) ----------------------

def test_crossover_is_the_last_fall_through_one():
    """A loop gain that dips below 1 and recovers (as a booster loop did at ff_hot, whose first
    crossing read a phase of -24 deg) is read at its last downward crossing: known answer 100 MHz
    for T = 1e3/(s/w1 + 1) x (a notch that takes |T| under 1 near 10 kHz), checked within 1 %
    (log interpolation on 40 points a decade)."""
    import boost_post
    f = np.logspace(0, 10, 401)
    s = 2j * math.pi * f
    w1 = TW * 1e5                                          # |T| = 1 near 100 MHz
    notch = (1 + s / (TW * 1e4) / 1e4 + (s / (TW * 1e4)) ** 2) / (1 + s / (TW * 1e4) + (s / (TW * 1e4)) ** 2)
    t = 1e3 / (1 + s / w1) * notch
    assert len(boost_post.crossings(f, t)) == 2
    fc, n = boost_post.crossing(f, t)
    assert n == 2
    assert fc == pytest.approx(1e8, rel=1e-2)
    assert boost_post.crossings(f, t)[0] < 2e4             # the dip's crossing, not taken


def test_crossover_missing_is_an_error():
    import boost_post
    f = np.logspace(0, 10, 401)
    with pytest.raises(boost_post.PostError):
        boost_post.crossing(f, np.full(f.shape, 0.5 + 0j))
