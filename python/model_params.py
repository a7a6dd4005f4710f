#!/usr/bin/env python3
"""Parameters of the real-number model rtl/th_model.sv from the block benches of one corner.

Every parameter comes from a block bench run by the model bench (python/model_bench.py) at the
same corner, never from the settle or steps transients the model is compared with:

  loop bench (benches/loop.sp, Tian's double injection at the OTA outputs in the hold)
      T(s) = beta G(s), rationally fitted (python/pzfit.py) from 1 MHz to 2 GHz:
      T(s) = d + sum_i r_i / (s - p_i)
      K      = w |T(jw)| over 0.3-3 MHz, the loop's gain-bandwidth (beta w_u) [1/s]
      q_k    closed-loop poles: the roots of 1 + T(s)
      res_k  their residues in H(s) = T/(1 + T):  res_k = -1 / T'(q_k),
             T'(s) = -sum_i r_i / (s - p_i)^2
      b_k    step modes: the error of a step from rest, e(t)/e(0) = sum_k b_k e^(q_k t),
             b_k = -res_k / (q_k H(0))
      a_k    post-slew modes: the error after slewing, from the state in which slewing leaves
             the loop (its input clipped at E_lin for the reference step's slewing time),
             normalised to e(0) = 1 (state space of the fit; see post_slew_modes)
      g_k    recovery response: R(t) = t/(1 + T0) + sum_k g_k (1 - e^(q_k t)), g_k = res_k/q_k^2,
             the closed loop's output for a unit step of dvod/dt injected at the output
      offset, output CM: vod and the CM at the loop bench's operating point
  ac bench (benches/ac.sp): A0 = gain_db (outputs at VCM), A03 = gain_pm03_db (+/-0.3 V a side)
  noise bench (benches/noise.sp): P_hold, P_samp = 2 kT/Cs (1 + Cp/Cs), Cp
      beta = Cs/(Cs + Cp) (Cs = 1 pF, th_core's MIM), T0 = A0 beta, held value V T0/(1 + T0)
  boost bench (benches/boost.sp): each booster's own-loop doublet (f_pd, f_zd) names the
      pole-zero pair of T's fit that is that booster's doublet (t_doublets; reported)
  switch deck (benches/model_switch.sp): t_on, p2's 50 % point to the flip switch's 50 % current
  slew deck (benches/model_slew.sp, open loop in the hold's load):
      C_Leff  the output's load a side (AC, 10 MHz)
      k_ff    = C_s Cp/(C_s + Cp) / C_Leff, the share of (V - vod) that reaches the output through
              Cs in series with Cp when the flip switches close
      SR      the mean slope of vod from the drive's start to the release level of the reference
              step (0.8 V): slewing at I_slew / C_Leff
      E_lin   = SR / K: the error at which slewing hands over to the linear loop
      S_j     the disturbance after the return to balance: dvod/dt of the open-loop record after
              the release, less the linear loop's own continuation SR t_d (1 - e^(-t/t_d))
              (t_d = sum over the fit's poles above 1 MHz of r_i/p_i, over K), in bins of
              DT_BIN from the release; for the 0.8 V step and for a 0.4 V step (two releases)

Usage (from the model bench): params(folders) -> dict; write_svh(params, path).
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import boost_post  # noqa: E402
import noise_post  # noqa: E402
import opcheck  # noqa: E402
import pzfit  # noqa: E402

CS = 1e-12            # Cs a side (ip/th_core.sp: cap_mim_m3_1 22.21 x 22.21 um)
FIT_LO, FIT_HI = 1e6, 2e9     # the loop fit's band [Hz]. From 100 kHz the fits stalled at
                              # 3e-3 for orders 5-14 at tt (the gain boost's shape below
                              # 1 MHz) or met 1e-4 only with pole-zero pairs that cancel to
                              # 1e-4 at 19 MHz and 131 MHz; from 1 MHz order 5 meets 3e-4 with
                              # none. Components slower than 160 ns are static to the hold: the
                              # held value takes T0 from the ac bench's gain
FIT_TOL = 1e-3
K_BAND = (3e5, 3e6)   # where T(jw) is an integrator (phase within 1 deg of -90 at tt)
DT_BIN = 0.25e-9      # disturbance bins
N_BIN = 48            # 12 ns after the release
STEP_REF = 0.8        # the reference step (the settle bench's)
STEP_HALF = 0.4       # the second release
T_DRIVE = 2.1e-9      # the slew deck's drive: 50 % of its rising edge
SLOW_HZ = 1e6         # poles below this are the integrator's (slewing ramps them)
REL = 1.0             # release at |e| = E_lin (the pair at tanh(1) = 0.76 of its current); atanh(1/2), the
                      # pair at half its current, was tried: settle_err 7.2 %, gap 736 at tt
HAND = 0.5            # hand-over at |e| = HAND E_lin (tanh(0.5) is 0.46: within 8 % of linear)


class ParamError(RuntimeError):
    pass


# ---- the loop -----------------------------------------------------------------------------

def loop_gain(path):
    """f, T(j 2 pi f) from loop.dat: the loop bench's record and Tian's formula, read as
    python/boost_post.py's post_loop reads them."""
    try:
        r = boost_post.read_complex(path, ["vx1", "ix1", "vx2", "ix2"])
    except boost_post.PostError as e:
        raise ParamError(str(e)) from e
    t = boost_post.tian(r["vx1"], r["ix1"], r["vx2"], r["ix2"])
    if not np.all(np.isfinite(t)):
        raise ParamError(f"{path}: T is not finite")
    return r["f"], t


def gbw(f, t, band=K_BAND):
    k = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(k) < 3:
        raise ParamError("too few loop samples in the integrator band")
    return float(np.median(2 * math.pi * f[k] * np.abs(t[k])))


def fit_loop(f, t, lo=FIT_LO, hi=FIT_HI, tol=FIT_TOL):
    k = (f >= lo) & (f <= hi)
    try:
        return pzfit.auto_fit(f[k], t[k], tol=tol)
    except pzfit.FitError as e:
        raise ParamError(f"the rational fit of T failed: {e}") from None


def state_space(m):
    """Diagonal complex state space of the fit: x' = A x + B u, y = C x + D u."""
    return np.diag(m.poles), np.ones(len(m.poles), complex), m.residues.astype(complex), m.d


def closed_loop(m):
    """Closed-loop poles q (eigenvalues of A - B C/(1 + D), the roots of 1 + T) and the
    residues of H = T/(1 + T) at them."""
    a, b, c, d = state_space(m)
    acl = a - np.outer(b, c) / (1 + d)
    q = np.linalg.eigvals(acl)
    tp = np.array([-np.sum(m.residues / (qq - m.poles) ** 2) for qq in q])
    res = -1.0 / tp
    order = np.argsort(np.abs(q))
    return q[order], res[order]


def modal_error(m, x0, v):
    """The closed loop's error e(t) = v - y(t) from state x0 with reference v, as modes:
    e(t) - e(inf) = sum_k c_k e^(q_k t). Returns q, c, e(inf)."""
    a, b, c, d = state_space(m)
    acl = a - np.outer(b, c) / (1 + d)
    bcl = b * v / (1 + d)
    w, vec = np.linalg.eig(acl)
    x_inf = -np.linalg.solve(acl, bcl)
    z = np.linalg.solve(vec, x0 - x_inf)
    cw = (c @ vec) / (1 + d)
    coef = -cw * z
    y_inf = (c @ x_inf + d * v) / (1 + d)
    order = np.argsort(np.abs(w))
    return w[order], coef[order], complex(v - y_inf).real


def step_modes(m):
    """Error of a unit step from rest, normalised to e(0) = 1: q, b."""
    q, c, e_inf = modal_error(m, np.zeros(len(m.poles), complex), 1.0)
    return q, c / np.sum(c).real


def tanh_error(e0, e_lin, k, t):
    """The large-signal error e(t) = E_lin asinh(sinh(e0/E_lin) e^(-K t)) of the single-pole
    loop whose input pair gives I_slew tanh(v_in/V_lin) (de/dt = -SR tanh(e/E_lin))."""
    return e_lin * np.arcsinh(np.sinh(e0 / e_lin) * np.exp(-k * np.asarray(t, float)))


def tanh_time(e0, e, e_lin, k):
    """The time at which tanh_error falls from e0 to e (0 if e0 <= e)."""
    if e0 <= e:
        return 0.0
    return math.log(math.sinh(e0 / e_lin) / math.sinh(e / e_lin)) / k


def post_slew_modes(m, e_lin, e_hand, k, e0, dt=1e-12):
    """Error after the large-signal part hands over at |e| = e_hand, normalised to e(0) = 1:
    q, a, t_h. The fitted loop's state there is that of its linear dynamics driven, from rest,
    by the pair's clipped output E_lin tanh(e(t)/E_lin) along the large-signal trajectory of
    the step e0 (exact integration of each mode over steps of dt with the input held)."""
    t_h = tanh_time(e0, e_hand, e_lin, k)
    n = max(int(round(t_h / dt)), 1)
    tt = (np.arange(n) + 0.5) * (t_h / n)
    u = e_lin * np.tanh(tanh_error(e0, e_lin, k, tt) / e_lin)
    h = t_h / n
    ph = np.exp(m.poles * h)
    gain = np.expm1(m.poles * h) / m.poles
    x = np.zeros(len(m.poles), complex)
    for uj in u:
        x = ph * x + gain * uj
    q, c, e_inf = modal_error(m, x, e0)
    return q, c / np.sum(c).real, t_h


def ramp_delay(m, k):
    fast = np.abs(m.poles) >= 2 * math.pi * SLOW_HZ
    return float(np.sum(m.residues[fast] / m.poles[fast]).real / k)


# ---- the open-loop slew records -----------------------------------------------------------

def load_slew(path):
    if not os.path.isfile(path):
        raise ParamError(f"{path} not found (did the slew run finish?)")
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    if d.shape[0] < 100:
        raise ParamError(f"{path} is too short")
    t = d[:, 0]
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], d[keep, 1]


def crossing(t, v, level, after=0.0):
    k = np.nonzero((t > after) & (v >= level))[0]
    if len(k) == 0:
        raise ParamError(f"the open-loop output never reaches {level:.3f} V")
    i = k[0]
    return float(t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1]))


def disturbance(t, v, t_rel, sr, t_d, dt=DT_BIN, n=N_BIN):
    """S_j: the mean of dvod/dt in bins of dt after the release, less the linear loop's own
    continuation SR t_d (1 - e^(-t/t_d)); V/s."""
    v_rel = float(np.interp(t_rel, t, v))
    edges = t_rel + dt * np.arange(n + 1)
    if edges[-1] > t[-1]:
        raise ParamError("the slew record ends before the disturbance bins")
    vd = np.interp(edges, t, v) - v_rel - sr * t_d * (1 - np.exp(-(edges - t_rel) / t_d))
    return np.diff(vd) / dt


def read_print(path):
    """name = value lines of an ngspice print: python/noise_post.py's reader (any other
    non-blank line is an error)."""
    try:
        return noise_post.read_print(path)
    except noise_post.PostError as e:
        raise ParamError(str(e)) from e


def switch_delay(path):
    if not os.path.isfile(path):
        raise ParamError(f"{path} not found")
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    t, p2, i = d[:, 0], d[:, 1], np.abs(d[:, 2])
    half = 0.5 * float(np.max(p2))
    t_p2 = crossing(t, p2, half)
    i_fin = float(np.interp(t[-1] - 1e-9, t, i))
    if not i_fin > 0:
        raise ParamError("the flip switch carries no current")
    return crossing(t, i, 0.5 * i_fin, after=t_p2) - t_p2


# ---- the parameter file -------------------------------------------------------------------

def write_svh(p, path, generator="python/model_params.py (model bench)"):
    """The generated include of rtl/th_model.sv: one assignment a parameter, its source named."""
    L = [f"// Generated by {generator}: parameters of rtl/th_model.sv at corner "
         f"{p['corner']}, each from the block bench named beside it. Do not edit.",
         f"n_q = {len(p['q'])};  // loop bench: closed-loop poles (roots of 1 + T)",
         f"n_bin = {len(p['s_ref'])};"]
    scal = [("t_on", "switch deck (benches/model_switch.sp): flip switch turn-on after p2, s"),
            ("k_ff", "slew deck C_Leff, noise bench Cp: Cs Cp/(Cs + Cp)/C_Leff"),
            ("sr", "slew deck (benches/model_slew.sp): slew rate, V/s"),
            ("e_lin", "SR / K (slew deck, loop bench): the pair's tanh scale as output error, V"),
            ("e_rel", "REL E_lin: the error at the open-loop release (REL = 1), V"),
            ("e_hand", "E_lin / 2: hand-over to the linear modes, V"),
            ("k_gbw", "loop bench: K = beta w_u, 1/s"),
            ("a3", "ac bench gain_pm03_db: relative change of 1/T0 at 0.6 V differential"),
            ("inv_1pt0", "ac bench gain_db, noise bench Cp: 1/(1 + T0), T0 = A0 beta"),
            ("ts_ref", "time to the release (|e| down to e_rel) of the 0.8 V step in the model, s"),
            ("ts_half", "time to the release of the 0.4 V step in the model, s"),
            ("dt_bin", "bin width of the disturbance tables, s"),
            ("offset", "loop bench operating point: vod, V"),
            ("ocm", "loop bench operating point: output CM - VCM, V"),
            ("sd_samp", "noise bench: sqrt(P_samp), V rms differential"),
            ("sd_hold", "noise bench: sqrt(P_hold), V rms differential")]
    for k, why in scal:
        L.append(f"{k} = {p[k]:.9e};  // {why}")
    for name, arr, why in (("b", p["b"], "step modes"), ("a", p["a"], "post-slew modes"),
                           ("g", p["g"], "recovery response res/q^2")):
        for i, c in enumerate(arr):
            L.append(f"{name}_re[{i}] = {c.real:.12e}; {name}_im[{i}] = {c.imag:.12e};  // loop bench, {why}")
    for i, qq in enumerate(p["q"]):
        L.append(f"q_re[{i}] = {qq.real:.12e}; q_im[{i}] = {qq.imag:.12e};  // loop bench")
    for i, (s1, s2) in enumerate(zip(p["s_ref"], p["s_half"])):
        L.append(f"s_ref[{i}] = {s1:.9e}; s_half[{i}] = {s2:.9e};  // slew deck releases, V/s")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


def read_print_nodes(path):
    """{node: volts} of a one-row wrdata record of node voltages: python/opcheck.py's reader."""
    try:
        return opcheck.load_nodes(path)
    except opcheck.OpCheckError as e:
        raise ParamError(str(e)) from e


def t_doublets(m, boosters, span=1.6, cancel=1e-3):
    """The pole-zero pair of the fitted T that stands for each booster's own-loop doublet
    (boosters: [(f_pd, f_zd)] from the boost bench): T's pole nearest f_pd and zero nearest f_zd,
    each within a factor span of them, pairs of T that cancel to 1e-3 (numerical) left out.
    Returns [(pole, zero) or (None, None) where T's fit holds no such pair]."""
    tw = 2 * math.pi
    zs = list(m.zeros())
    ps = [p for p in m.poles if p.imag >= 0 and p.real < 0
          and not any(abs(z - p) < cancel * abs(p) for z in zs)]
    zs = [z for z in zs if z.imag >= 0 and z.real < 0
          and not any(abs(z - p) < cancel * abs(p) for p in m.poles)]
    out = []
    for f_pd, f_zd in boosters:
        cp = [p for p in ps if abs(math.log(abs(p) / (tw * f_pd))) < math.log(span)]
        cz = [z for z in zs if abs(math.log(abs(z) / (tw * f_zd))) < math.log(span)]
        if not cp or not cz:
            out.append((None, None))
            continue
        p = min(cp, key=lambda p: abs(math.log(abs(p) / (tw * f_pd))))
        z = min(cz, key=lambda z: abs(math.log(abs(z) / (tw * f_zd))))
        ps.remove(p)
        zs.remove(z)
        out.append((p, z))
    return out
