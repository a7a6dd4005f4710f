#!/usr/bin/env python3
"""Open-loop G(s) of the gain-boosted telescopic OTA with cross-coupled C_U.

Two models, both with C_U as a parameter:

1. The reference paper's single-booster model (Joshi, Shrimali and Sharma, "Systematic design
   approach for a gain boosted telescopic OTA with cross-coupled capacitor", sections 2 to 4),
   with the paper's names: the booster A_aux(s) of eq. (2) and its reduced forms (7) and (14);
   G(s) of eq. (1) for any A_aux and the third-order closed form (8); the pole and zero
   estimates (9)-(12); k_r; the doublet spacing (15) and gamma (18); the excess phase (17)
   and the phase-margin relation (19); the booster bandwidths of section 4.

2. A differential half-circuit nodal model of this OTA, both cascodes boosted (ota_main with
   boost_n on the NMOS cascode and boost_p on the PMOS cascode). Main stage: input pair gm1,
   ro1 into xn; NMOS cascode gm3 (gmb3), ro3 from xn to the output; PMOS cascode gm5 (gmb5),
   ro5 from xp to the output; PMOS load ro7 at xp; C_X at the output, C_C at xn, C_Cp at xp.
   Each booster is the paper's cascode booster (Fig. 1c): g_ma1 out of its fold node P,
   g_oa1 = 1/r_oa1 and C_P at P, C_GDa from its input to P, the cascode g_ma3 (with its body
   term), r_oa3 from P to the output, R_Da and C_La at the output; its C_U is cross-coupled in
   the differential sense (a capacitor from the booster output g to the opposite side's
   input, so that in the half circuit it carries s C_U (v_g + v_x)). Optional bridges that
   the paper lumps (Cgs and Cgd of the cascodes, Cgd of the input pair) are kept as
   capacitors between their nodes. With C_U = 0 the booster is the plain cascode booster;
   with one booster's g_ma1, C_U and capacitances at zero the model is the paper's
   single-booster half circuit (tests/test_gs.py).

Every small-signal MOS is stamped as i(d->s) = gm (v_g - v_s) - gmb v_s + gds (v_d - v_s)
(bulk at AC ground), which holds for NMOS and PMOS alike. Poles and zeros are the finite
generalized eigenvalues of the nodal pencil (G + sC), bordered by the input and output for
the zeros; frequencies are scaled by W0 to keep the pencil balanced.

Functions take SI units (S, ohm, F, rad/s); results in Hz are named f_*.
The design-run command (operating point at a corner, prediction printed) is python/gs_op.py.
"""
import math

import numpy as np
import scipy.linalg

W0 = 2 * math.pi * 1e8          # frequency scale of the pencils [rad/s]


class GsError(ValueError):
    pass


# =========================================================================================
# 1. The reference paper's single-booster model (sections 2-4)
# =========================================================================================

def aux_eq2_coeffs(g_ma1, g_ma3, r_oa1, r_oa3, R_Da, C_P, C_GDa, C_La, C_U):
    """Coefficients (j, k, l), (x, y, z) of eq. (2): A_aux = (j s^2 + k s + l)/(x s^2 + y s + z).

    As printed in section 2.1 (R_CASa = g_ma3 r_oa3 r_oa1 >> r_oa3, r_oa1 assumed)."""
    R_CASa = g_ma3 * r_oa3 * r_oa1
    j = -R_Da * r_oa3 * r_oa1 * C_U * (C_P + C_GDa)
    k = -(R_Da * R_CASa * (C_U - C_GDa) + R_Da * (r_oa3 + r_oa1) * C_U)
    l_ = -g_ma1 * R_Da * R_CASa
    x = R_Da * r_oa3 * r_oa1 * (C_U + C_La) * (C_P + C_GDa)
    y = R_Da * R_CASa * (C_U + C_La) + R_Da * r_oa1 * (C_P + C_GDa)
    z = R_CASa + R_Da
    return (j, k, l_), (x, y, z)


def aux_eq2(s, **booster):
    """A_aux(s) of eq. (2)."""
    (j, k, l_), (x, y, z) = aux_eq2_coeffs(**booster)
    s = np.asarray(s, dtype=complex)
    return (j * s**2 + k * s + l_) / (x * s**2 + y * s + z)


def aux_eq2_roots(g_ma1, g_ma3, r_oa1, r_oa3, R_Da, C_P, C_GDa, C_La, C_U):
    """Eq. (3)-(6): w_pa1, w_pa2, w_za1, w_za2 [rad/s] and A_dc = g_ma1 R_OUTa."""
    R_CASa = g_ma3 * r_oa3 * r_oa1
    R_OUTa = R_Da * R_CASa / (R_Da + R_CASa)
    out = {"w_pa1": 1.0 / (R_OUTa * (C_U + C_La)),
           "w_pa2": (g_ma3 * r_oa1 + 1) / (r_oa1 * (C_P + C_GDa)) if C_P + C_GDa > 0 else math.inf,
           "w_za2": (g_ma3 * r_oa3 + 1) / (r_oa3 * (C_P + C_GDa)) if C_P + C_GDa > 0 else math.inf,
           "A_dc": g_ma1 * R_OUTa, "R_OUTa": R_OUTa, "R_CASa": R_CASa}
    out["w_za1"] = g_ma1 / (C_U - C_GDa) if C_U != C_GDa else math.inf
    return out


def aux_eq7(s, A_dc, w_pa1, w_za1):
    """Reduced booster of eq. (7): -A_dc (1 + s/w_za1)/(1 + s/w_pa1)."""
    s = np.asarray(s, dtype=complex)
    return -A_dc * (1 + s / w_za1) / (1 + s / w_pa1)


def aux_eq14(s, A_dc, w_ua, w_za1):
    """Eq. (14): -(1 + s/w_za1)/(1/A_dc + s/w_ua), w_ua = A_dc w_pa1."""
    s = np.asarray(s, dtype=complex)
    return -(1 + s / w_za1) / (1.0 / A_dc + s / w_ua)


def g_eq1(s, A_aux, gm1, gm3, ro1, ro3, R_D, C_C, C_X):
    """G(s) of eq. (1) with A_aux(s) given as values at s (an ideal booster drives the gate)."""
    s = np.asarray(s, dtype=complex)
    R_CAS = gm3 * ro3 * ro1
    a = ro3 * ro1 * R_D * C_C * C_X
    b = R_CAS * R_D * (A_aux - 1) * C_X - ro1 * (ro3 + R_D) * C_C - R_D * (ro1 + ro3) * C_X
    c = -R_CAS * (A_aux - 1) + ro1 + ro3 + R_D
    return gm1 * ro1 * R_D * (A_aux * gm3 * ro3 - gm3 * ro3 - 1) / (a * s**2 - b * s + c)


def g_eq8_coeffs(gm1, gm3, ro1, ro3, R_D, C_C, C_X, A_dc, w_pa1, w_za1):
    """Numerator and denominator of eq. (8), highest power first (numpy.polyval order)."""
    R_CAS = gm3 * ro3 * ro1
    g3r3 = gm3 * ro3
    num = [-gm1 * ro1 * R_D * (A_dc * g3r3 * w_pa1 + g3r3 * w_za1 + w_za1),
           -gm1 * ro1 * R_D * (A_dc * g3r3 + g3r3 + 1) * w_pa1 * w_za1]
    d3 = C_C * C_X * R_D * ro3 * ro1 * w_za1
    d2 = (C_C * ro1 * w_za1 * (R_D + ro3)
          + C_X * R_D * (w_pa1 * (C_C * ro3 * ro1 * w_za1 + A_dc * R_CAS)
                         + w_za1 * (R_CAS + ro3 + ro1)))
    d1 = (C_C * ro1 * w_pa1 * w_za1 * (R_D + ro3) + w_za1 * (R_D + ro3 + ro1)
          + R_CAS * (A_dc * w_pa1 + w_za1)
          + C_X * R_D * w_pa1 * w_za1 * (R_CAS * (A_dc + 1) + (ro3 + ro1)))
    d0 = w_pa1 * w_za1 * (R_CAS * (A_dc + 1) + R_D + ro3 + ro1)
    return np.array(num), np.array([d3, d2, d1, d0])


def g_eq8(s, **p):
    num, den = g_eq8_coeffs(**p)
    s = np.asarray(s, dtype=complex)
    return np.polyval(num, s) / np.polyval(den, s)


def g_eq8_roots(**p):
    """Zero and poles of eq. (8) [rad/s, negative real parts], poles sorted by magnitude."""
    num, den = g_eq8_coeffs(**p)
    zeros = np.roots(num)
    poles = np.roots(den / den[0])
    return zeros[np.argsort(np.abs(zeros))], poles[np.argsort(np.abs(poles))]


def closed_forms(gm1, gm3, ro1, ro3, R_D, C_C, C_X, A_dc, g_ma1, C_U, C_La, C_GDa):
    """Eq. (9)-(12) [rad/s, magnitudes], with R_OUT = A_dc R_CAS || R_D, C1 = C_U - C_GDa,
    C2 = C_U + C_La. In (10) and (12) the transconductance is the booster's g_ma1 (as in (15));
    (11) takes C_C as given (the Fig. 5 caption writes C_C = 5 fF + C_U)."""
    R_CAS = gm3 * ro3 * ro1
    R_OUT = (A_dc * R_CAS * R_D) / (A_dc * R_CAS + R_D)
    C1, C2 = C_U - C_GDa, C_U + C_La
    w_p1 = 1.0 / (R_OUT * C_X)
    w_pd = (g_ma1 * R_CAS * C_X + C2) / (R_CAS * C_X * (C1 + C2 + C2 * (ro1 + ro3) / R_CAS))
    w_p3 = gm3 * (C1 + C2) / (C_C * C2) + (ro1 + ro3) / (C_C * ro1 * ro3) + 1.0 / (ro3 * C_X)
    w_zd = g_ma1 / (C1 + C2)
    return {"w_p1": w_p1, "w_pd": w_pd, "w_p3": w_p3, "w_zd": w_zd, "R_OUT": R_OUT,
            "R_CAS": R_CAS, "C1": C1, "C2": C2}


def k_r(gm3, ro1, ro3):
    """k_r = (ro1 + ro3)/R_CAS, R_CAS = gm3 ro3 ro1 (section 3.1)."""
    return (ro1 + ro3) / (gm3 * ro3 * ro1)


def gamma_eq18(C_U, C_La, kr):
    """Fractional spacing of the doublet, eq. (18): 1 + k_r (C_U + C_La)/(2 C_U + C_La)."""
    return 1.0 + (C_U + C_La) / (2 * C_U + C_La) * kr


def spacing_eq15(g_ma1, kr, C1, C2, C_X, gm1):
    """(w_zd - w_pd)/w_u of eq. (15)."""
    return g_ma1 * kr * C2 * C_X / (gm1 * (C1 + C2 + kr * C2) * (C1 + C2))


def excess_phase_eq17(w_u, w_pd, gamma):
    """Eq. (17) as printed: arctan(w_u w_pd (1 - gamma)/(w_u^2 - gamma w_pd^2)) [rad]."""
    return math.atan(w_u * w_pd * (1 - gamma) / (w_u**2 - gamma * w_pd**2))


def doublet_phase(w, w_pd, gamma):
    """Phase of (1 + s/w_zd)/(1 + s/w_pd) at s = j w, w_zd = gamma w_pd [rad]; negative (a lag)
    for gamma > 1. Equals arctan(w w_pd (1 - gamma)/(w^2 + gamma w_pd^2)): eq. (17) with the
    sign of its w_pd^2 term reversed."""
    return math.atan(w / (gamma * w_pd)) - math.atan(w / w_pd)


def pm_eq19(theta, eta, dphi):
    """Eq. (19) solved for PM: PM = arctan((theta + eta)/(1 - theta eta)) + dphi [rad],
    theta = w_p1/w_u, eta = w_p3/w_u; dphi the doublet's phase at w_u (signed)."""
    return math.atan2(theta + eta, 1 - theta * eta) + dphi


def w_ua_for_doublet(n, w_zd):
    """Section 4.1: UGBW of the booster with C_U that puts the doublet at w_zd."""
    return (2 * n + 1) * w_zd / (n + 1)


def g_ma1_for_doublet(n, w_zd, C_La):
    """Section 4.2: w'_ua = g_ma1/C_La, w_zd about w'_ua/(2n + 1): g_ma1 = (2n+1) w_zd C_La."""
    return (2 * n + 1) * w_zd * C_La


# =========================================================================================
# 2. Nodal small-signal solver (differential half circuit)
# =========================================================================================

class Network:
    """Linear half circuit: nodes, an ideal input voltage at node 'in', ground '0'.

    Elements: conductance, capacitance, cross-coupled capacitance (to the opposite side of a
    node: carries s C (v_a + v_b)), VCCS, and the MOS stamp."""

    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.idx = {n: i for i, n in enumerate(self.nodes)}
        n = len(self.nodes)
        self.G = np.zeros((n, n))
        self.C = np.zeros((n, n))
        self.b0 = np.zeros(n)       # input vector: (G + sC) v = (b0 + s b1) v_in
        self.b1 = np.zeros(n)

    def _add(self, mat, vec, row, col, val):
        """Add val * v(col) to the current leaving node row."""
        if row in ("0", None, "in"):
            return
        r = self.idx[row]
        if col in ("0", None):
            return
        if col == "in":
            vec[r] -= val
        else:
            mat[r, self.idx[col]] += val

    def conductance(self, a, b, g):
        for x, y, sg in ((a, a, 1), (a, b, -1), (b, b, 1), (b, a, -1)):
            self._add(self.G, self.b0, x, y, sg * g)

    def capacitor(self, a, b, c):
        for x, y, sg in ((a, a, 1), (a, b, -1), (b, b, 1), (b, a, -1)):
            self._add(self.C, self.b1, x, y, sg * c)

    def cross_capacitor(self, a, b, c):
        """C from a to the opposite side's b (and its mirror from b to a's opposite)."""
        for x, y in ((a, a), (a, b), (b, b), (b, a)):
            self._add(self.C, self.b1, x, y, c)

    def vccs(self, frm, to, cp, cn, gm):
        """Current gm (v_cp - v_cn) leaves node frm and enters node to."""
        for x, sx in ((frm, 1), (to, -1)):
            self._add(self.G, self.b0, x, cp, sx * gm)
            self._add(self.G, self.b0, x, cn, -sx * gm)

    def mos(self, d, g, s, gm, gmb=0.0, gds=0.0):
        """i(d->s) = gm (v_g - v_s) - gmb v_s + gds (v_d - v_s), bulk at AC ground."""
        self.vccs(d, s, g, s, gm)
        self.vccs(d, s, "0", s, gmb)
        self.conductance(d, s, gds)

    # ---- analysis ------------------------------------------------------------------------
    def response(self, s, out):
        """v(out)/v(in) at each complex s."""
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        k = self.idx[out]
        h = np.empty(s.shape, dtype=complex)
        for i, si in enumerate(s):
            v = np.linalg.solve(self.G + si * self.C, self.b0 + si * self.b1)
            h[i] = v[k]
        return h

    def poles(self):
        a, b = self.G, -self.C * W0
        w = scipy.linalg.eigvals(a, b)
        w = w[np.isfinite(w)] * W0
        w = w[np.abs(w) < 1e16]
        return w[np.argsort(np.abs(w))]

    def zeros(self, out):
        n = len(self.nodes)
        a = np.zeros((n + 1, n + 1))
        b = np.zeros((n + 1, n + 1))
        a[:n, :n] = self.G
        a[:n, n] = -self.b0
        a[n, self.idx[out]] = 1.0
        b[:n, :n] = -self.C * W0
        b[:n, n] = self.b1 * W0
        w = scipy.linalg.eigvals(a, b)
        w = w[np.isfinite(w)] * W0
        w = w[np.abs(w) < 1e16]
        return w[np.argsort(np.abs(w))]


# ---- the paper's single-booster half circuit (Fig. 1b with the booster of Fig. 1c) -------

PAPER_KEYS = ("gm1", "gm3", "ro1", "ro3", "R_D", "C_C", "C_X",
              "g_ma1", "g_ma3", "r_oa1", "r_oa3", "R_Da", "C_P", "C_GDa", "C_La", "C_U")


def paper_network(gm1, gm3, ro1, ro3, R_D, C_C, C_X,
                  g_ma1, g_ma3, r_oa1, r_oa3, R_Da, C_P, C_GDa, C_La, C_U):
    """Nodes c (the cascode source), x (output), d (booster output, cascode gate), p (the
    booster's cascode node). Its booster alone is eq. (2) before the R_CASa >> r_oa step."""
    net = Network(["c", "x", "d", "p"])
    net.vccs("c", "0", "in", "0", gm1)
    net.conductance("c", "0", 1.0 / ro1)
    net.capacitor("c", "0", C_C)
    net.mos("x", "d", "c", gm3, 0.0, 1.0 / ro3)
    net.conductance("x", "0", 1.0 / R_D)
    net.capacitor("x", "0", C_X)
    net.vccs("p", "0", "c", "0", g_ma1)
    net.conductance("p", "0", 1.0 / r_oa1)
    net.capacitor("p", "0", C_P)
    net.capacitor("c", "p", C_GDa)
    net.mos("d", "0", "p", g_ma3, 0.0, 1.0 / r_oa3)
    net.conductance("d", "0", 1.0 / R_Da)
    net.capacitor("d", "0", C_La)
    net.cross_capacitor("d", "c", C_U)
    return net


def booster_network(g_ma1, g_ma3, r_oa1, r_oa3, R_Da, C_P, C_GDa, C_La, C_U):
    """The booster of Fig. 1c alone, its input 'in' an ideal source: A_aux = v(d)/v(in)."""
    net = Network(["d", "p"])
    net.vccs("p", "0", "in", "0", g_ma1)
    net.conductance("p", "0", 1.0 / r_oa1)
    net.capacitor("p", "0", C_P)
    net.capacitor("in", "p", C_GDa)
    net.mos("d", "0", "p", g_ma3, 0.0, 1.0 / r_oa3)
    net.conductance("d", "0", 1.0 / R_Da)
    net.capacitor("d", "0", C_La)
    net.cross_capacitor("d", "in", C_U)
    return net


# ---- this OTA: both cascodes boosted ------------------------------------------------------

MAIN_KEYS = ("gm1", "ro1", "gm3", "gmb3", "ro3", "gm5", "gmb5", "ro5", "ro7", "R_L",
             "C_X", "C_C", "C_Cp", "C_gd1", "C_gs3", "C_gd3", "C_gs5", "C_gd5")
BOOST_KEYS = ("g_ma1", "r_oa1", "C_P", "C_GDa", "g_ma3", "r_oa3", "R_Da", "C_La", "C_U")
OPTIONAL_ZERO = ("gmb3", "gmb5", "C_gd1", "C_gs3", "C_gd3", "C_gs5", "C_gd5", "C_Cp")


def ota_network(main, bn, bp):
    """Half circuit of ota_core. main: MAIN_KEYS (R_L = any resistance at the output to AC
    ground, math.inf for none); bn, bp: BOOST_KEYS of boost_n (input xn, output gn) and
    boost_p (input xp, output gp). Nodes: xn, out, xp, gn, pn, gp, pp.

    C_La is the booster output's capacitance to AC ground; the cascode's Cgs and Cgd are the
    bridges C_gs3/C_gd3 (C_gs5/C_gd5) unless they are lumped into C_La (set them to 0)."""
    m = {k: 0.0 for k in OPTIONAL_ZERO}
    m["R_L"] = math.inf
    m.update(main)
    for key in MAIN_KEYS:
        if key not in m:
            raise GsError(f"main stage value {key} missing")
    for name, b in (("boost_n", bn), ("boost_p", bp)):
        for key in BOOST_KEYS:
            if key not in b:
                raise GsError(f"{name} value {key} missing")
    net = Network(["xn", "out", "xp", "gn", "pn", "gp", "pp"])
    # input pair into xn, tail at AC ground in the differential half circuit
    net.vccs("xn", "0", "in", "0", m["gm1"])
    net.conductance("xn", "0", 1.0 / m["ro1"])
    net.capacitor("xn", "0", m["C_C"])
    net.capacitor("in", "xn", m["C_gd1"])
    # NMOS cascode: drain out, gate gn, source xn
    net.mos("out", "gn", "xn", m["gm3"], m["gmb3"], 1.0 / m["ro3"])
    net.capacitor("gn", "xn", m["C_gs3"])
    net.capacitor("gn", "out", m["C_gd3"])
    # PMOS cascode: drain out, gate gp, source xp; PMOS load ro7 at xp
    net.mos("out", "gp", "xp", m["gm5"], m["gmb5"], 1.0 / m["ro5"])
    net.capacitor("gp", "xp", m["C_gs5"])
    net.capacitor("gp", "out", m["C_gd5"])
    net.conductance("xp", "0", 1.0 / m["ro7"])
    net.capacitor("xp", "0", m["C_Cp"])
    net.capacitor("out", "0", m["C_X"])
    if math.isfinite(m["R_L"]):
        net.conductance("out", "0", 1.0 / m["R_L"])
    for b, x, g, p in ((bn, "xn", "gn", "pn"), (bp, "xp", "gp", "pp")):
        net.vccs(p, "0", x, "0", b["g_ma1"])
        net.conductance(p, "0", 1.0 / b["r_oa1"])
        net.capacitor(p, "0", b["C_P"])
        net.capacitor(x, p, b["C_GDa"])
        net.mos(g, "0", p, b["g_ma3"], 0.0, 1.0 / b["r_oa3"])
        net.conductance(g, "0", 1.0 / b["R_Da"])
        net.capacitor(g, "0", b["C_La"])
        net.cross_capacitor(g, x, b["C_U"])
    return net


# =========================================================================================
# 3. Figures of a network: f_u, PM, doublets
# =========================================================================================

def f_unity(h_of_f, f_lo=1.0, f_hi=1e12):
    """First frequency where |h| falls through 1 (log bisection on a 200-point-a-decade scan)."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), int(200 * math.log10(f_hi / f_lo)) + 1)
    mag = np.abs(h_of_f(f))
    below = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if below.size == 0:
        raise GsError("|G| does not cross 1 in the band")
    lo, hi = f[below[0]], f[below[0] + 1]
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if abs(h_of_f(np.array([mid]))[0]) >= 1:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def phase_margin(h_of_f, beta=1.0):
    """f_c where |beta h| = 1 and PM = 180 + phase(h(f_c)) - phase(h(0)) [Hz, degrees] (the
    phase unwrapped from 1e-12 f_c, so a sign inversion of h does not count)."""
    def lh(f):
        return beta * h_of_f(f)
    fc = f_unity(lh)
    f = np.logspace(math.log10(fc) - 12, math.log10(fc), 6000)
    ph = np.unwrap(np.angle(h_of_f(f)))
    ph -= math.pi * round(ph[0] / math.pi)      # the DC phase (0 or 180 deg) is the reference
    return fc, 180.0 + math.degrees(ph[-1])


class Analysis:
    """Poles, zeros, f_u, PM and the doublets of the half-circuit model of ota_core."""

    def __init__(self, main, bn, bp, beta=None):
        self.main, self.bn, self.bp = dict(main), dict(bn), dict(bp)
        self.net = ota_network(self.main, self.bn, self.bp)
        self.poles = self.net.poles()
        self.zeros = self.net.zeros("out")
        self.a0 = self.h(np.array([1e-3]))[0].real
        self.f_u = f_unity(self.h)
        self.fc_ol, self.pm_ol = phase_margin(self.h, 1.0)
        self.beta = beta
        if beta is not None:
            self.fc_beta, self.pm_beta = phase_margin(self.h, beta)
        self.doublets = {"n": self._doublet("n"), "p": self._doublet("p")}

    def h(self, f):
        """Differential gain (v(outp) - v(outn))/(v(inp) - v(inn)): the half circuit's input
        side drives outn, so G = -v(out)/v(in), positive at DC."""
        return -self.net.response(2j * math.pi * np.asarray(f, dtype=float), "out")

    def _doublet(self, side, rel=0.01):
        """The pole-zero pair that moves with this booster's g_ma1: log-sensitivity of each
        root to g_ma1 (1 % step), both roots above 0.5 (the doublet scales with g_ma1),
        then the closest pair in log frequency."""
        bn, bp = dict(self.bn), dict(self.bp)
        tgt = bn if side == "n" else bp
        tgt["g_ma1"] *= 1 + rel
        net2 = ota_network(self.main, bn, bp)
        p2, z2 = net2.poles(), net2.zeros("out")

        def sens(r1, r2):
            out = []
            for r in r1:
                j = np.argmin(np.abs(r2 - r))
                out.append(math.log(abs(r2[j]) / abs(r)) / math.log(1 + rel))
            return np.array(out)
        sp, sz = sens(self.poles, p2), sens(self.zeros, z2)
        # a complex pair counts once (its upper member)
        cp = [i for i in range(len(self.poles)) if sp[i] > 0.5 and self.poles[i].imag >= 0]
        cz = [i for i in range(len(self.zeros)) if sz[i] > 0.5 and self.zeros[i].imag >= 0]
        best = None
        for i in cp:
            for k in cz:
                d = abs(math.log(abs(self.zeros[k]) / abs(self.poles[i])))
                if best is None or d < best[0]:
                    best = (d, i, k)
        if best is None:
            return None
        _, i, k = best
        wp, wz = self.poles[i], self.zeros[k]
        return {"pole": wp, "zero": wz, "complex": bool(wp.imag > 0 or wz.imag > 0),
                "f_pd": abs(wp) / (2 * math.pi),
                "f_zd": abs(wz) / (2 * math.pi), "gamma": abs(wz) / abs(wp),
                "pole_index": i, "zero_index": k}

    def other_poles(self):
        used = {d["pole_index"] for d in self.doublets.values() if d}
        return [p for i, p in enumerate(self.poles) if i not in used]

    def summary(self):
        out = {"a0_db": 20 * math.log10(abs(self.a0)), "f_u": self.f_u,
               "f_p1": abs(self.poles[0]) / (2 * math.pi), "pm_ol_deg": self.pm_ol}
        if self.beta is not None:
            out["pm_beta_deg"] = self.pm_beta
            out["f_c_beta"] = self.fc_beta
        for side, d in self.doublets.items():
            if d:
                out[f"f_zd_{side}"] = d["f_zd"]
                out[f"f_pd_{side}"] = d["f_pd"]
                out[f"gamma_{side}"] = d["gamma"]
                out[f"ratio_{side}"] = d["f_zd"] / self.f_u
        return out


def k_r_sides(main):
    """k_r of each cascode side: n = (ro1 + ro3)/(gm3 ro3 ro1), p = (ro7 + ro5)/(gm5 ro5 ro7)."""
    return {"n": k_r(main["gm3"], main["ro1"], main["ro3"]),
            "p": k_r(main["gm5"], main["ro7"], main["ro5"])}


def c_u_for_ratio(main, bn, bp, side, ratio, c_max=2e-12, steps=48):
    """C_U of one booster that puts its (real) doublet zero at ratio x f_u: a scan of C_U
    from 0 to c_max (log-spaced from 1 fF), then bisection on the first crossing. Returns
    None when no C_U in the range gives a real doublet at that ratio."""
    def err(cu):
        b = dict(bn if side == "n" else bp)
        b["C_U"] = cu
        a = Analysis(main, b if side == "n" else bn, b if side == "p" else bp)
        d = a.doublets[side]
        if d is None or d["complex"]:
            return None
        return d["f_zd"] / a.f_u - ratio
    grid = [0.0] + list(np.logspace(-15, math.log10(c_max), steps))
    prev = None
    for cu in grid:
        e = err(cu)
        if e is not None and prev is not None and (prev[1] > 0) != (e > 0):
            lo, hi, e_lo = prev[0], cu, prev[1]
            for _ in range(40):
                mid = 0.5 * (lo + hi)
                em = err(mid)
                if em is None:
                    break
                if (em > 0) == (e_lo > 0):
                    lo, e_lo = mid, em
                else:
                    hi = mid
            return 0.5 * (lo + hi)
        prev = (cu, e) if e is not None else None
    return None
