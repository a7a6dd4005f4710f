#!/usr/bin/env python3
"""Post script of the sfdr bench: SFDR of the held samples and the supply power.

Reads sfdr.dat, written by the deck in its run folder ($SIGNOFF_DIR, else the current folder)
with wrdata: time, vod = v(outp) - v(outn), voc = output CM - VCM, vp2 = p2 at th_core's pin,
vdd, isup = current into the supply pin. The held value of each frame is vod 1 ns before p2's falling 50 % point
(the converter samples at the end of the hold). The last 64 holds form the coherent record
(fin = 31/64 fs); python/spectrum.py gives SFDR and SNR of it (the transient holds no noise:
its SNR is that of the numerics and is printed for information only). The power is the mean
of vdd x isup over the 64 frames of the record.

Prints sfdr_db, power_mw (and snr_tran_db, amp_v). Exits non-zero on a missing, short or
unreadable record; prints no figure where the warm-up has not settled (design review L2): the
output CM more than 1 mV off VCM at a sampling instant of the record, or the held amplitude of
the first and second half of the record differing by more than 0.1 %.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import SpectrumError, analyse  # noqa: E402

N_REC = 64
CYCLES = 31
T_BEFORE = 1e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "sfdr.dat")
    if not os.path.isfile(path):
        print(f"sfdr_post: record {path} not found (did the transient run?)", file=sys.stderr)
        return 1
    with open(path) as f:
        names = [n.lower() for n in f.readline().split()]
    data = np.loadtxt(path, skiprows=1)
    want = ["time", "vod", "voc", "vp2", "vdd", "isup"]
    idx = {}
    for w in want:
        hits = [i for i, n in enumerate(names) if n == w or n.endswith(w)]
        if not hits:
            print(f"sfdr_post: column {w} missing in {path} (has {names})", file=sys.stderr)
            return 1
        idx[w] = hits[0]
    t = data[:, idx["time"]]
    keep = np.concatenate(([True], np.diff(t) > 0))
    data = data[keep]
    t, vod, voc, vp2, vdd, isup = (data[:, idx[w]] for w in want)
    half = 0.5 * float(np.median(vdd))
    above = vp2 > half
    falls = []
    for k in np.nonzero(above[:-1] & ~above[1:])[0]:
        falls.append(t[k] + (half - vp2[k]) / (vp2[k + 1] - vp2[k]) * (t[k + 1] - t[k]))
    if len(falls) < N_REC + 2:
        print(f"sfdr_post: only {len(falls)} holds in the record, {N_REC + 2} needed", file=sys.stderr)
        return 1
    ends = np.array(falls[-N_REC:])
    samples = np.interp(ends - T_BEFORE, t, vod)
    try:
        r = analyse(samples, CYCLES)
    except SpectrumError as e:
        print(f"sfdr_post: {e}", file=sys.stderr)
        return 1
    # warm-up check: amplitude of each half of the record (each half holds 15.5 cycles)
    frame = (ends[-1] - ends[0]) / (N_REC - 1)
    t0, t1 = ends[0] - frame, ends[-1]
    sel = (t >= t0) & (t <= t1)
    power = float(np.trapezoid(vdd[sel] * isup[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    first, second = samples[: N_REC // 2], samples[N_REC // 2:]
    a1, a2 = np.max(np.abs(first)), np.max(np.abs(second))
    print(f"record: {N_REC} holds from {ends[0] * 1e6:.4f} us to {ends[-1] * 1e6:.4f} us; "
          f"peak {a1:.5f} V / {a2:.5f} V in the two halves")
    print(f"amp_v = {r['amplitude']:.5f}")
    print(f"snr_tran_db = {r['snr_db']:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    cm = np.interp(ends - T_BEFORE, t, voc)
    worst = float(np.max(np.abs(cm)))
    print(f"output CM at the sampling instants: at most {worst * 1e3:.4f} mV off VCM")
    if worst > 1e-3:
        print("no sfdr figure: the output CM is more than 1 mV off VCM in the record")
        return 0
    if abs(a1 - a2) > 1e-3 * max(a1, a2):
        print("no sfdr figure: the held amplitude still moves between the two halves of the record")
        return 0
    print(f"sfdr_db = {r['sfdr_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
