#!/usr/bin/env python3
"""Post script of the sfdr bench: SFDR of the held samples and the supply power.

Reads sfdr.dat, written by the deck in its run folder ($SIGNOFF_DIR, else the current folder)
with wrdata: time, vod = v(outp) - v(outn), voc = output CM - VCM, vp2 = p2 at th_core's pin,
vdd, isup = current into the supply pin. The held value of each frame is vod 1 ns before p2's
falling 50 % point (the converter samples at the end of the hold). python/spectrum.py gives SFDR
and SNR of a coherent record (the transient holds no noise: its SNR is that of the numerics and
is printed for information only).

`sfdr_post.py` (the sfdr bench): two records of 32 holds at fin = 15/32 fs, after N = 8 and
after 2N = 16 warm-up holds (design review L2). Prints sfdr_db, power_mw (the mean of vdd x isup
over the record), cm_mv (the largest output CM error at the record's sampling instants, a figure
of its own: design review R2), amp_v and snr_tran_db of the 2N record; sfdr_n_db of the N record;
dsfdr_db = |sfdr_db - sfdr_n_db| (agreement asked: 0.5 dB).

`sfdr_post.py long` (sfdr_long, make sfdr-long): one record of 64 holds at fin = 31/64 fs after
14 warm-up holds; prints sfdr_db, amp_v, cm_mv and power_mw of it.

Exits non-zero on a missing, short or unreadable record; prints no figure of a record whose
warm-up has not converged (design review L2): the held amplitude of its two halves differing by
more than 0.1 %, or the mean output CM of its two halves (each covering the same |vod| values)
more than 10 uV apart.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import SpectrumError, analyse  # noqa: E402

MODES = {"n": (32, 15, 8), "long": (64, 31, 14)}   # holds a record, cycles in it, N
T_BEFORE = 1e-9
DRIFT_LIMIT = 10e-6


def load(path):
    if not os.path.isfile(path):
        raise SpectrumError(f"record {path} not found (did the transient run?)")
    with open(path) as f:
        names = [n.lower() for n in f.readline().split()]
    data = np.loadtxt(path, skiprows=1)
    want = ["time", "vod", "voc", "vp2", "vdd", "isup"]
    idx = {}
    for w in want:
        hits = [i for i, n in enumerate(names) if n == w or n.endswith(w)]
        if not hits:
            raise SpectrumError(f"column {w} missing in {path} (has {names})")
        idx[w] = hits[0]
    t = data[:, idx["time"]]
    keep = np.concatenate(([True], np.diff(t) > 0))
    data = data[keep]
    return {w: data[:, idx[w]] for w in want}


def hold_ends(r):
    t, vp2 = r["time"], r["vp2"]
    half = 0.5 * float(np.median(r["vdd"]))
    above = vp2 > half
    return [t[k] + (half - vp2[k]) / (vp2[k + 1] - vp2[k]) * (t[k + 1] - t[k])
            for k in np.nonzero(above[:-1] & ~above[1:])[0]]


def record(r, falls, nw, label, n_rec, cycles):
    """Spectrum, power, largest CM error and warm-up test (reason or None) of the n_rec holds
    after the first nw."""
    if len(falls) < nw + n_rec:
        raise SpectrumError(f"only {len(falls)} holds in the record, {nw + n_rec} needed")
    t = r["time"]
    ends = np.array(falls[nw:nw + n_rec])
    samples = np.interp(ends - T_BEFORE, t, r["vod"])
    res = analyse(samples, cycles)
    frame = (ends[-1] - ends[0]) / (n_rec - 1)
    sel = (t >= ends[0] - frame) & (t <= ends[-1])
    power = float(np.trapezoid(r["vdd"][sel] * r["isup"][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    first, second = samples[: n_rec // 2], samples[n_rec // 2:]
    a1, a2 = np.max(np.abs(first)), np.max(np.abs(second))
    cm = np.interp(ends - T_BEFORE, t, r["voc"])
    # the output CM at the sampling instants follows the signal (even order, about 0.1 mV at
    # full scale); with 31 cycles in 64 samples the second half repeats the first half's |vod|
    # sample by sample (the phase moves by 31 pi), so the halves' mean CM differ only by drift
    dcm = abs(float(np.mean(cm[: n_rec // 2]) - np.mean(cm[n_rec // 2:])))
    print(f"record{label}: {n_rec} holds after {nw} warm-up holds, {ends[0] * 1e6:.4f} to "
          f"{ends[-1] * 1e6:.4f} us; peak {a1:.5f} / {a2:.5f} V in the two halves; CM drift "
          f"{dcm * 1e6:.2f} uV")
    reason = None
    if abs(a1 - a2) > 1e-3 * max(a1, a2):
        reason = "the held amplitude still moves between the two halves of the record"
    elif dcm > DRIFT_LIMIT:
        reason = f"the output CM still moves ({dcm * 1e6:.1f} uV over the record, limit 10 uV)"
    return res, power, float(np.max(np.abs(cm))), reason


def main(argv):
    mode = argv[1] if len(argv) > 1 else "n"
    if mode not in MODES or len(argv) > 2:
        print("usage: sfdr_post.py [long]", file=sys.stderr)
        return 2
    n_rec, cycles, nw = MODES[mode]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        r = load(os.path.join(folder, "sfdr.dat"))
        falls = hold_ends(r)
        if mode == "long":
            res, power, cm, reason = record(r, falls, nw, "", n_rec, cycles)
        else:
            res_n, _, _, reason_n = record(r, falls, nw, " (N)", n_rec, cycles)
            res, power, cm, reason = record(r, falls, 2 * nw, " (2N)", n_rec, cycles)
    except SpectrumError as e:
        print(f"sfdr_post: {e}", file=sys.stderr)
        return 1
    print(f"power_mw = {power * 1e3:.4f}")
    if reason:
        print(f"no figure{'' if mode == 'long' else ' (2N)'}: {reason}")
    else:
        print(f"amp_v = {res['amplitude']:.5f}")
        print(f"snr_tran_db = {res['snr_db']:.2f}")
        print(f"cm_mv = {cm * 1e3:.4f}")
        print(f"sfdr_db = {res['sfdr_db']:.2f}")
    if mode == "long":
        return 0
    if reason_n:
        print(f"no figure (N): {reason_n}")
    else:
        print(f"sfdr_n_db = {res_n['sfdr_db']:.2f}")
    if not reason and not reason_n:
        print(f"dsfdr_db = {abs(res['sfdr_db'] - res_n['sfdr_db']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
