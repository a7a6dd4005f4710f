#!/usr/bin/env python3
"""Rational fit of a sampled frequency response: poles, zeros and pole-zero doublets.

Vector fitting (Gustavsen and Semlyen's pole relocation with Gustavsen's relaxed
non-triviality constraint, real arithmetic, complex poles in conjugate pairs) of H(s) = d + sum r_i/(s - p_i) to samples H(j 2 pi f), each sample weighted
by 1/|H| (relative error), frequencies scaled by the geometric mean of the band. The zeros are
the finite generalized eigenvalues of the model's state-space pencil [[A, B], [C, D]] (so a
strictly proper model is handled), and so are the roots of 1 + H (the closed-loop poles of a
loop gain H).

    fit(f, h, n)                one order; Model with .poles, .residues, .d, .zeros(),
                                .roots_one_plus(), .eval(f), .err (RMS relative error)
    auto_fit(f, h, ...)         the lowest order whose RMS relative error is under tol
    doublets(model, ...)        pole-zero pairs closer than a factor max_spacing, in a band,
                                greedy by closeness (each root used once)

Frequencies in Hz; poles and zeros in rad/s (negative real parts for a stable left-half
plane). Exceptions: FitError (bad input, no fit under the tolerance).
"""
import math

import numpy as np
import scipy.linalg


class FitError(ValueError):
    pass


class Model:
    def __init__(self, poles, residues, d, scale):
        self.poles = np.asarray(poles, dtype=complex)
        self.residues = np.asarray(residues, dtype=complex)
        self.d = float(d)
        self.scale = scale
        self.err = math.nan

    def eval_s(self, s):
        s = np.asarray(s, dtype=complex)
        return self.d + np.sum(self.residues[None, :] / (s[:, None] - self.poles[None, :]), axis=1)

    def eval(self, f):
        return self.eval_s(2j * math.pi * np.asarray(f, dtype=float))

    def _pencil_roots(self, dval):
        n = len(self.poles)
        sc = self.scale
        a = np.zeros((n + 1, n + 1), dtype=complex)
        b = np.zeros((n + 1, n + 1), dtype=complex)
        a[:n, :n] = np.diag(self.poles / sc)
        a[:n, n] = 1.0
        a[n, :n] = self.residues / sc
        a[n, n] = dval
        b[:n, :n] = np.eye(n)
        w = scipy.linalg.eigvals(a, b)
        w = w[np.isfinite(w)] * sc
        w = w[np.abs(w) < 1e6 * sc]
        return _clean(w)

    def zeros(self):
        return self._pencil_roots(self.d)

    def roots_one_plus(self):
        """Roots of 1 + H(s)."""
        return self._pencil_roots(self.d + 1.0)


def _clean(w, tol=1e-9):
    """Sort by magnitude; imaginary parts under tol |w| set to zero."""
    w = np.where(np.abs(w.imag) < tol * np.abs(w), w.real + 0j, w)
    return w[np.argsort(np.abs(w))]


def _basis(s, poles):
    """Real-valued basis columns: a real pole gives 1/(s-a); a pair (a, a*) gives
    1/(s-a) + 1/(s-a*) and j/(s-a) - j/(s-a*)."""
    cols, kinds = [], []
    i = 0
    while i < len(poles):
        a = poles[i]
        if abs(a.imag) > 0:
            cols.append(1 / (s - a) + 1 / (s - np.conj(a)))
            cols.append(1j / (s - a) - 1j / (s - np.conj(a)))
            kinds += ["c1", "c2"]
            i += 2
        else:
            cols.append(1 / (s - a.real))
            kinds.append("r")
            i += 1
    return np.array(cols).T, kinds


def _pairs(poles):
    """Order poles as reals and (a, a*) pairs, upper member first; force left half plane."""
    out = []
    used = np.zeros(len(poles), bool)
    for i, p in enumerate(poles):
        if used[i]:
            continue
        p = complex(-abs(p.real), p.imag) if p.real > 0 else complex(p)
        if abs(p.imag) <= 1e-12 * abs(p):
            out.append(complex(p.real, 0))
            used[i] = True
            continue
        # find its conjugate
        j = None
        for k in range(i + 1, len(poles)):
            if not used[k] and abs(poles[k] - np.conj(poles[i])) <= 1e-6 * abs(poles[i]):
                j = k
                break
        used[i] = True
        if j is not None:
            used[j] = True
        out += [complex(p.real, abs(p.imag)), complex(p.real, -abs(p.imag))]
    return np.array(out)


def _ls(a, b):
    norm = np.linalg.norm(a, axis=0)
    norm[norm == 0] = 1
    x, *_ = np.linalg.lstsq(a / norm, b, rcond=None)
    return x / norm


def _residues(s, h, w, poles, with_d):
    phi, kinds = _basis(s, poles)
    cols = [phi]
    if with_d:
        cols.append(np.ones((len(s), 1)))
    m = np.hstack(cols) * w[:, None]
    big = np.vstack([m.real, m.imag])
    rhs = np.concatenate([(h * w).real, (h * w).imag])
    x = _ls(big, rhs)
    res = []
    i = 0
    k = 0
    while i < len(kinds):
        if kinds[i] == "r":
            res.append(complex(x[i]))
            i += 1
        else:
            c = complex(x[i], x[i + 1])
            res += [c, np.conj(c)]
            i += 2
        k += 1
    d = x[len(kinds)] if with_d else 0.0
    return np.array(res), d


def _start(n, wlo, whi, kind):
    beta = np.logspace(math.log10(wlo), math.log10(whi), n if kind == "real" else max(n // 2, 1))
    if kind == "real":
        return np.array([complex(-b, 0) for b in beta])
    poles = []
    for b in beta[: n // 2]:
        poles += [complex(-b / 100, b), complex(-b / 100, -b)]
    if n % 2:
        poles.append(complex(-math.sqrt(wlo * whi), 0))
    return np.array(poles)


def _relocate(s, h, w, poles, with_d):
    """One relaxed pole relocation (Gustavsen 2006): sigma = d~ + sum c~ phi, with the mean
    of Re(sigma) over the samples held at 1."""
    phi, kinds = _basis(s, poles)
    nb = phi.shape[1]
    cols = [phi]
    if with_d:
        cols.append(np.ones((len(s), 1)))
    cols += [-h[:, None] * phi, -h[:, None]]
    m = np.hstack(cols) * w[:, None]
    big = np.vstack([m.real, m.imag])
    rhs = np.zeros(big.shape[0])
    # the relaxation row: Re(sum_k sigma(s_k)) = K, weighted like the data
    scale = np.linalg.norm(w * h) / len(s)
    extra = np.zeros(big.shape[1])
    extra[-nb - 1:-1] = scale * np.sum(phi.real, axis=0)
    extra[-1] = scale * len(s)
    big = np.vstack([big, extra])
    rhs = np.append(rhs, scale * len(s))
    x = _ls(big, rhs)
    ct, dt = x[-nb - 1:-1], x[-1]
    if abs(dt) < 1e-8:
        dt = 1e-8 if dt >= 0 else -1e-8
    a_m = np.zeros((nb, nb))
    b_v = np.zeros(nb)
    i = 0
    while i < nb:
        if kinds[i] == "r":
            a_m[i, i] = poles[i].real
            b_v[i] = 1
            i += 1
        else:
            p = poles[i]
            a_m[i:i + 2, i:i + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b_v[i:i + 2] = [2, 0]
            i += 2
    return _pairs(np.linalg.eigvals(a_m - np.outer(b_v, ct) / dt))


def fit(f, h, n, n_iter=40, with_d=True, weight=None):
    """Vector fit of order n (n poles) to samples h at frequencies f [Hz]; the better of a
    start from real poles and one from complex pairs, log-spaced over the band."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or len(f) < 2 * n + 2:
        raise FitError(f"need at least {2 * n + 2} samples for order {n}, have {len(f)}")
    if np.any(f <= 0) or not np.all(np.isfinite(h)):
        raise FitError("frequencies must be positive and the response finite")
    scale = 2 * math.pi * math.sqrt(f[0] * f[-1])
    s = 2j * math.pi * f / scale
    w = 1 / np.abs(h) if weight is None else np.asarray(weight, dtype=float)
    wlo, whi = 2 * math.pi * f[0] / scale, 2 * math.pi * f[-1] / scale
    best = None
    for kind in ("real", "complex"):
        poles = _start(n, wlo, whi, kind)
        for _ in range(n_iter):
            poles = _relocate(s, h, w, poles, with_d)
        res, d = _residues(s, h, w, poles, with_d)
        model = Model(poles * scale, res * scale, d, scale)
        model.err = float(np.sqrt(np.mean(np.abs(model.eval(f) / h - 1) ** 2)))
        if best is None or model.err < best.err:
            best = model
    return best


def auto_fit(f, h, n_min=2, n_max=14, tol=1e-3, with_d=True):
    """The lowest order in n_min..n_max whose RMS relative error is under tol."""
    best = None
    for n in range(n_min, n_max + 1):
        m = fit(f, h, n, with_d=with_d)
        if best is None or m.err < best.err:
            best = m
        if m.err < tol:
            return m
    raise FitError(f"no order up to {n_max} fits within {tol:g} (best {best.err:.3g})")


def doublets(model, f_lo, f_hi, max_spacing=1.6, min_spacing=1e-4):
    """Pole-zero pairs with both roots in [f_lo, f_hi] Hz, |z|/|p| within max_spacing (and
    differing by more than min_spacing, which leaves out pairs that cancel numerically),
    matched greedily from the closest. Returns dicts with pole, zero, f_pd, f_zd, gamma."""
    tw = 2 * math.pi
    ps = [p for p in model.poles if p.imag >= 0 and f_lo <= abs(p) / tw <= f_hi]
    zs = [z for z in model.zeros() if z.imag >= 0 and f_lo <= abs(z) / tw <= f_hi]
    cand = []
    for i, p in enumerate(ps):
        for k, z in enumerate(zs):
            r = abs(z) / abs(p)
            if 1 / max_spacing <= r <= max_spacing and abs(r - 1) > min_spacing:
                cand.append((abs(math.log(r)), i, k))
    cand.sort()
    up, uz, out = set(), set(), []
    for _, i, k in cand:
        if i in up or k in uz:
            continue
        up.add(i)
        uz.add(k)
        p, z = ps[i], zs[k]
        out.append({"pole": p, "zero": z, "f_pd": abs(p) / tw, "f_zd": abs(z) / tw,
                    "gamma": abs(z) / abs(p)})
    return sorted(out, key=lambda d: d["f_zd"])
