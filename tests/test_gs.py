"""Known-answer tests of python/gs.py (the open-loop G(s) of the boosted OTA).

(a) The reference paper's worked example (tests/fixtures/joshi2017_fig3_table1.csv, typed from
    the paper, with the reading it states): Table 1's model column from eq. (8) and from the
    closed forms (9)-(12), each within TOL = 15 %. Entries that miss stay in as strict xfails
    with their reason (listed misses).
(b) A case with a closed form: C_U = 0, a single-pole booster, no capacitance at xn: the
    textbook doublet and main poles against the nodal model, within EXACT (1e-7: the same
    algebra solved two ways, so only rounding separates them); the textbook spacing
    gamma = 1 + g1/(gm3 + g3) is first order in 1/A0, so within FIRST_ORDER (2e-3).
(c) The two-booster model with boost_p's g_ma1, C_U and capacitances at zero against the
    paper's single-booster half circuit (Fig. 1b with the booster of Fig. 1c): responses
    within SAME (1e-9), poles within EIG (1e-6, the generalized eigenvalue solver's accuracy
    on these pencils).
Plus the paper's own relations: eq. (8) is eq. (1) with eq. (7) (SAME); eq. (2) is the nodal
booster of Fig. 1c within its R_CASa >> r_oa step (0.5 %, from g_ma3 r_oa3 = 600 there).
"""
import csv
import math
import os

import numpy as np
import pytest

import gs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURE = os.path.join(ROOT, "tests", "fixtures", "joshi2017_fig3_table1.csv")
TW = 2 * math.pi
# Tolerance of (a): Table 1's own model column lies within 13 % of its circuit column
# (p1 12.8 %, pd 7.6 %, zd 7.2 %, p3 4.6 %); the same agreement is asked here, 15 %.
TOL = 0.15
EXACT = 1e-7           # (b): one result derived two ways
FIRST_ORDER = 2e-3     # (b): a first-order expansion in 1/A0
SAME = 1e-9            # (c) and eq. (8) against eq. (1): the same circuit, rounding only
EIG = 1e-6             # (c): poles from two pencils of different size


def fixture():
    out = {}
    with open(FIXTURE) as f:
        rows = [r for r in f if not r.startswith("#")]
    for r in csv.DictReader(rows):
        out.setdefault(r["group"], {})[r["name"]] = float(r["value"])
    return out


def fig3_inputs():
    fx = fixture()["fig3"]
    main = {k: fx[k] for k in ("gm1", "gm3", "ro1", "ro3", "R_D", "C_X")}
    main["C_C"] = fx["C_C"] + fx["C_U"]            # the reading of the fixture's header
    aux = {"A_dc": fx["A_dc"], "w_pa1": TW * fx["f_pa1"], "w_za1": TW * fx["f_za1"]}
    return fx, main, aux


def eq8_table():
    fx, main, aux = fig3_inputs()
    z, p = gs.g_eq8_roots(**main, **aux)
    return {"p1": abs(p[0]) / TW, "pd": abs(p[1]) / TW, "zd": abs(z[0]) / TW, "p3": abs(p[2]) / TW}


def closed_table():
    fx, main, aux = fig3_inputs()
    g_ma1 = aux["A_dc"] * aux["w_pa1"] * (fx["C_U"] + fx["C_La"])
    c = gs.closed_forms(**main, A_dc=aux["A_dc"], g_ma1=g_ma1, C_U=fx["C_U"],
                        C_La=fx["C_La"], C_GDa=fixture()["fig5"]["C_GDa"])
    return {"p1": c["w_p1"] / TW, "pd": c["w_pd"] / TW, "zd": c["w_zd"] / TW, "p3": c["w_p3"] / TW}


# eq. (8) at the fixture's reading: p1 1.31 kHz, pd 4.79 MHz (10.7 % under Table 1's 5.36 MHz),
# zd 4.76 MHz (11.1 % under 5.35 MHz), p3 466 MHz (5.4 % under 493 MHz): all inside TOL.
EQ8_CASES = ["p1", "pd", "zd", "p3"]
# the closed forms (9)-(12) at the same reading; None where they meet TOL
CLOSED_CASES = [
    ("p1", None),
    ("pd", "listed miss: eq. (10) gives 4.05 MHz, 24 % under Table 1's 5.36 MHz"),
    ("zd", "listed miss: eq. (12) gives 4.29 MHz, 20 % under Table 1's 5.35 MHz"),
    ("p3", None),
]


@pytest.mark.parametrize("name", EQ8_CASES)
def test_table1_model_column_from_eq8(name):
    got, want = eq8_table()[name], fixture()["table1_model"][name]
    assert abs(got / want - 1) <= TOL, f"{name}: {got:.4g} Hz against {want:.4g} Hz"


@pytest.mark.parametrize("name", [
    pytest.param(n, marks=pytest.mark.xfail(strict=True, reason=r)) if r else n
    for n, r in CLOSED_CASES])
def test_table1_model_column_from_closed_forms(name):
    got, want = closed_table()[name], fixture()["table1_model"][name]
    assert abs(got / want - 1) <= TOL, f"{name}: {got:.4g} Hz against {want:.4g} Hz"


def test_p3_read_as_written_is_far_off():
    """The reason for the fixture's C_C reading: with C_C = 3 fF, p3 lands above 10 GHz."""
    fx, main, aux = fig3_inputs()
    main["C_C"] = fx["C_C"]
    z, p = gs.g_eq8_roots(**main, **aux)
    assert abs(p[2]) / TW > 10e9
    c = gs.closed_forms(**main, A_dc=aux["A_dc"], g_ma1=12e-6, C_U=fx["C_U"], C_La=fx["C_La"],
                        C_GDa=0.7e-15)
    assert 30e9 < c["w_p3"] / TW < 45e9


def test_eq8_is_eq1_with_eq7():
    fx, main, aux = fig3_inputs()
    s = 1j * np.logspace(2, 11, 40)
    g1 = gs.g_eq1(s, gs.aux_eq7(s, **aux), **main)
    g8 = gs.g_eq8(s, **main, **aux)
    assert np.max(np.abs(g8 / g1 - 1)) < SAME


def test_eq14_is_eq7():
    s = 1j * np.logspace(2, 11, 20)
    a7 = gs.aux_eq7(s, 500, 2e5, 1e8)
    a14 = gs.aux_eq14(s, 500, 500 * 2e5, 1e8)
    assert np.max(np.abs(a14 / a7 - 1)) < SAME


BOOSTER = dict(g_ma1=20e-6, g_ma3=300e-6, r_oa1=2e6, r_oa3=2e6, R_Da=1e9, C_P=20e-15,
               C_GDa=0.7e-15, C_La=50e-15, C_U=200e-15)


@pytest.mark.parametrize("cu", [0.0, 50e-15, 200e-15])
def test_eq2_is_the_nodal_booster(cu):
    """Eq. (2) drops r_oa against R_CASa = g_ma3 r_oa3 r_oa1: here g_ma3 r_oa3 = 600, so the
    printed coefficients hold to about 1/600 (0.5 % allowed) over 1 kHz-10 GHz."""
    b = dict(BOOSTER, C_U=cu)
    s = TW * 1j * np.logspace(3, 10, 30)
    a2 = gs.aux_eq2(s, **b)
    an = gs.booster_network(**b).response(s, "d")
    assert np.max(np.abs(a2 / an - 1)) < 5e-3


def test_eq2_without_cu_is_the_plain_booster():
    """At C_U = 0 eq. (2) keeps only C_GDa's feed-forward (k = R_Da R_CASa C_GDa, the RHP
    zero of eq. (5)) and is the cascode booster with no cross-coupled capacitor."""
    b = dict(BOOSTER, C_U=0.0)
    (j, k, l_), (x, y, z) = gs.aux_eq2_coeffs(**b)
    r_cas = b["g_ma3"] * b["r_oa3"] * b["r_oa1"]
    assert j == 0 and k == pytest.approx(b["R_Da"] * r_cas * b["C_GDa"])
    net = gs.Network(["d", "p"])
    net.vccs("p", "0", "in", "0", b["g_ma1"])
    net.conductance("p", "0", 1 / b["r_oa1"])
    net.capacitor("p", "0", b["C_P"])
    net.capacitor("in", "p", b["C_GDa"])
    net.mos("d", "0", "p", b["g_ma3"], 0.0, 1 / b["r_oa3"])
    net.conductance("d", "0", 1 / b["R_Da"])
    net.capacitor("d", "0", b["C_La"])
    s = TW * 1j * np.logspace(3, 10, 20)
    assert np.max(np.abs(gs.aux_eq2(s, **b) / net.response(s, "d") - 1)) < 5e-3
    r = gs.aux_eq2_roots(**b)
    assert r["w_za1"] < 0                  # the RHP zero g_ma1/C_GDa of eq. (5)
    assert r["w_pa1"] == pytest.approx(1 / (r["R_OUTa"] * b["C_La"]))


def test_eq18_and_eq15():
    assert gs.gamma_eq18(0.0, 50e-15, 0.1) == pytest.approx(1.1)
    # n = 2: spacing 1 + k_r 3/5 (section 4.2)
    assert gs.gamma_eq18(100e-15, 50e-15, 0.1) == pytest.approx(1.06)
    assert gs.k_r(400e-6, 80e3, 30e3) == pytest.approx(110e3 / (400e-6 * 30e3 * 80e3))
    # (15) is (w_zd - w_pd)/w_u built from (10), (12) and w_u = g_m1/C_X when g_ma1 R_CAS C_X >> C2
    g_ma1, kr, c1, c2, cx, gm1 = 50e-6, 0.05, 199.3e-15, 250e-15, 1e-12, 400e-6
    w_zd = g_ma1 / (c1 + c2)
    w_pd = g_ma1 / (c1 + c2 + kr * c2)
    assert gs.spacing_eq15(g_ma1, kr, c1, c2, cx, gm1) == pytest.approx((w_zd - w_pd) / (gm1 / cx))


def test_doublet_phase_and_eq17():
    """The doublet's phase at w, and eq. (17) as printed, which has the opposite sign in
    front of gamma w_pd^2 in its denominator (the two agree only in magnitude for w << w_pd)."""
    for w, wpd, gam in ((1e8, 2e8, 1.05), (1e8, 3e8, 1.1), (5e7, 5e8, 1.02)):
        exact = math.atan(w / (gam * wpd)) - math.atan(w / wpd)
        assert gs.doublet_phase(w, wpd, gam) == pytest.approx(exact)
        assert exact == pytest.approx(math.atan(w * wpd * (1 - gam) / (w**2 + gam * wpd**2)))
    # w = w_pd/100: the magnitudes of the denominators, gamma w_pd^2 - w^2 and gamma w_pd^2 + w^2,
    # differ by a part 2 (w/w_pd)^2/gamma, 2e-4 here (1.9e-4 between the phases); 1e-3 is asked
    assert gs.excess_phase_eq17(1e7, 1e9, 1.05) == pytest.approx(-gs.doublet_phase(1e7, 1e9, 1.05),
                                                                 rel=1e-3)


def test_eq19_two_poles():
    wp1, wp3 = 1e3, 4e8
    h = lambda f: 1e5 / ((1 + 1j * TW * f / wp1) * (1 + 1j * TW * f / wp3))  # noqa: E731
    fu = gs.f_unity(h)
    _, pm = gs.phase_margin(h)
    wu = TW * fu
    assert math.degrees(gs.pm_eq19(wp1 / wu, wp3 / wu, 0.0)) == pytest.approx(pm, abs=0.01)


def test_section4_booster_bandwidth():
    n, w_zd, cla = 1.5, TW * 150e6, 100e-15
    g = gs.g_ma1_for_doublet(n, w_zd, cla)
    w_ua_prime = g / cla
    assert gs.w_ua_for_doublet(n, w_zd) == pytest.approx(w_ua_prime / (n + 1))


# ---- (b) closed form: C_U = 0, single-pole booster ---------------------------------------

MAIN = dict(gm1=1.3e-3, ro1=25e3, gm3=1.3e-3, gmb3=0.0, ro3=60e3, gm5=1.0e-3, gmb5=0.0,
            ro5=15e3, ro7=35e3, C_X=2e-12, C_C=0.0)
BN = dict(g_ma1=300e-6, r_oa1=25e3, C_P=0.0, C_GDa=0.0, g_ma3=500e-6, r_oa3=250e3,
          R_Da=10e6, C_La=100e-15, C_U=0.0)
DEAD = dict(g_ma1=0.0, r_oa1=25e3, C_P=0.0, C_GDa=0.0, g_ma3=700e-6, r_oa3=80e3,
            R_Da=10e6, C_La=0.0, C_U=0.0)


def textbook(main, b):
    g1, g3 = 1 / main["ro1"], 1 / main["ro3"]
    gm3 = main["gm3"]
    r_cas_a = b["r_oa1"] + b["r_oa3"] + b["g_ma3"] * b["r_oa3"] * b["r_oa1"]
    r_outa = b["R_Da"] * r_cas_a / (b["R_Da"] + r_cas_a)
    # Norton current of the resistive cascode: g_ma1 v (g_ma3 + g_oa3)/(g_ma3 + g_oa3 + g_oa1)
    alpha = (b["g_ma3"] + 1 / b["r_oa3"]) / (b["g_ma3"] + 1 / b["r_oa3"] + 1 / b["r_oa1"])
    a0 = b["g_ma1"] * alpha * r_outa
    wa = 1 / (r_outa * b["C_La"])
    r_d = main["ro5"] + main["ro7"] + main["gm5"] * main["ro5"] * main["ro7"]
    gd, cx = 1 / r_d, main["C_X"]
    # G = -gm1 N_K / ((G_D + s C_X)(N_K + g1 D_a) + g1 g3 D_a), D_a = 1 + s/wa,
    # N_K = (gm3 + g3) D_a + gm3 A0
    zero = -wa * (1 + gm3 * a0 / (gm3 + g3))
    a1 = (gm3 + g3 + g1) / wa
    a_0 = gm3 + g3 + g1 + gm3 * a0
    poles = np.roots([cx * a1, cx * a_0 + gd * a1 + g1 * g3 / wa, gd * a_0 + g1 * g3])
    dc = main["gm1"] * (gm3 + g3 + gm3 * a0) / (gd * (gm3 + g3 + g1 + gm3 * a0) + g1 * g3)
    return zero, np.sort(np.abs(poles)), dc


def test_closed_form_single_pole_booster():
    a = gs.Analysis(MAIN, BN, DEAD)
    zero, poles, dc = textbook(MAIN, BN)
    fin = [p for p in a.poles if abs(p) < 1e15]
    assert len(fin) == 2
    assert np.sort(np.abs(fin)) == pytest.approx(poles, rel=EXACT)
    zs = [z for z in a.zeros if abs(z) < 1e15]
    assert len(zs) == 1 and zs[0].real == pytest.approx(zero, rel=EXACT)
    assert a.a0 == pytest.approx(dc, rel=EXACT)
    d = a.doublets["n"]
    assert abs(d["zero"]) == pytest.approx(abs(zero), rel=EXACT)
    assert abs(d["pole"]) == pytest.approx(poles[1], rel=EXACT)
    # the textbook spacing: gamma = 1 + g1/(gm3 + g3) to first order in 1/A0
    g1, g3 = 1 / MAIN["ro1"], 1 / MAIN["ro3"]
    assert d["gamma"] == pytest.approx(1 + g1 / (MAIN["gm3"] + g3), rel=FIRST_ORDER)


# ---- (c) two boosters reduce to the paper's single-booster half circuit -------------------

def test_two_boosters_reduce_to_the_paper_model():
    bn = dict(g_ma1=40e-6, r_oa1=100e3, C_P=30e-15, C_GDa=0.7e-15, g_ma3=400e-6, r_oa3=200e3,
              R_Da=50e6, C_La=60e-15, C_U=120e-15)
    main = dict(MAIN, C_C=40e-15)
    a = gs.Analysis(main, bn, DEAD)
    r_d = main["ro5"] + main["ro7"] + main["gm5"] * main["ro5"] * main["ro7"]
    paper = gs.paper_network(gm1=main["gm1"], gm3=main["gm3"], ro1=main["ro1"], ro3=main["ro3"],
                             R_D=r_d, C_C=main["C_C"], C_X=main["C_X"], **bn)
    f = np.logspace(0, 10, 50)
    h2 = a.h(f)
    hp = -paper.response(TW * 1j * f, "x")
    assert np.max(np.abs(h2 / hp - 1)) < SAME
    pp = np.sort(np.abs(paper.poles()))
    p2 = np.sort(np.abs([p for p in a.poles if abs(p) < 1e15]))
    assert p2 == pytest.approx(pp, rel=EIG)


def test_paper_network_is_eq1_when_the_booster_draws_no_current():
    """With C_U = C_GDa = 0 the booster loads node C not at all, and the nodal model is eq. (1)
    with the nodal booster's own transfer as A_aux."""
    b = dict(BOOSTER, C_U=0.0, C_GDa=0.0)
    m = dict(gm1=400e-6, gm3=400e-6, ro1=80e3, ro3=30e3, R_D=210e6, C_C=5e-15, C_X=1e-12)
    s = TW * 1j * np.logspace(1, 10, 30)
    net = gs.paper_network(**m, **b)
    a_aux = gs.booster_network(**b).response(s, "d")
    g1 = gs.g_eq1(s, a_aux, **m)
    assert np.max(np.abs(net.response(s, "x") / g1 - 1)) < SAME


def test_cu_zero_is_the_booster_without_cu():
    bn = dict(BN, C_P=20e-15, C_GDa=0.5e-15)
    a = gs.Analysis(MAIN, bn, DEAD)
    net = gs.ota_network(MAIN, bn, DEAD)
    assert not np.any(net.C[net.idx["gn"], net.idx["xn"]] > 0)   # no cross term at C_U = 0
    assert a.f_u > 0


def test_cu_search_hits_its_target():
    bn = dict(BN, C_P=20e-15, C_GDa=0.5e-15, g_ma1=600e-6)
    cu = gs.c_u_for_ratio(MAIN, bn, DEAD, "n", 1.75)
    assert cu is not None
    a = gs.Analysis(MAIN, dict(bn, C_U=cu), DEAD)
    # the search bisects 40 times on C_U; 1e-3 on the ratio it aims at
    assert a.doublets["n"]["f_zd"] / a.f_u == pytest.approx(1.75, rel=1e-3)
