#!/usr/bin/env python3
"""Comparison of the real-number model's records with the transistors' (the model bench).

settle records (time, vod, voc, vp2, vdd; the transistor's also vxn ...): each is measured with
python/settle_post.py's functions (holds from p2's 50 % crossings, the warm-up rule, final value
= mean of the measured hold's last 50 ns, settle = last exit from +/- 80 uV after p2's 50 %
point). compare() gives, for one step:

    settle_tr_ns, settle_model_ns   the two settle times
    settle_err_pct = 100 |settle_model - settle_tr| / settle_tr
    gap_band  = max |vod_model - vod_tr| / 80 uV over the linear tail: from the transistor's
                last exit from +/- 1 % of its step (|final value|) around its final value to the
                end of the measured hold, both records timed from their own p2 50 % point. By
                then slewing and the booster recovery's overshoot (the large-signal part, 77 mV
                at tt for the 0.8 V step) are over, and the model's linear part (the roots of
                1 + T and their residues) governs the rest.
    gap_at_ns the time (from p2's 50 % point) of that largest gap; gap_from_ns the window's start
    gap10_band the same from the end of slewing (settle_post's slew_ns: the first time vod is
                within 10 % of the step of its final value), the large-signal part included

tone records (index, vod at p2's fall, one line a frame): python/spectrum.py gives SFDR and SNR;
spectrum_text() gives a text table of the spectrum (bin, frequency, dB to the tone) for a datasheet plot.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import settle_post  # noqa: E402
import spectrum  # noqa: E402
from settling import SettlingError  # noqa: E402

BAND = settle_post.BAND


class CompareError(RuntimeError):
    pass


def measured_hold(path):
    """(record, start, end, settle [s], final [V], slew [s]) of the measured hold; raises when
    the warm-up has not converged (a void measurement)."""
    rec, hl, k = settle_post.measured(path)
    reason, _, _ = settle_post.warmup_ok(rec, hl, k)
    if reason:
        raise CompareError(f"{path}: {reason}")
    start, end = hl[k]
    ts, final = settle_post.measure(rec, start, end)
    t = rec["time"]
    sel = (t >= start) & (t <= end)
    inside = np.nonzero(np.abs(rec["vod"][sel] - final) <= settle_post.SLEW_FRACTION * abs(final))[0]
    if len(inside) == 0:
        raise CompareError(f"{path}: vod never comes within 10 % of its final value")
    slew = float(t[sel][inside[0]] - start)
    return rec, start, end, ts, final, slew


GAP_FRACTION = 0.01


def compare(tr_path, mo_path):
    rt, st, et, tst, ft, slew = measured_hold(tr_path)
    rm, sm, em, tsm, fm, _ = measured_hold(mo_path)
    tt = rt["time"]
    sel = (tt >= st) & (tt <= et)
    rel = tt[sel] - st
    if sm + rel[-1] > rm["time"][-1] + 1e-12:
        raise CompareError("the model's record ends before the transistor's hold")
    gap = np.abs(np.interp(sm + rel, rm["time"], rm["vod"]) - rt["vod"][sel])
    out_band = np.nonzero(np.abs(rt["vod"][sel] - ft) > GAP_FRACTION * abs(ft))[0]
    if len(out_band) == 0 or out_band[-1] + 10 >= len(rel):
        raise CompareError("the transistor's vod does not stay within 1 % of its step for 10 "
                           "samples before the end of the hold")
    w = slice(out_band[-1] + 1, len(rel))
    i = int(np.argmax(gap[w]))
    w10 = rel >= slew
    i10 = int(np.argmax(np.where(w10, gap, -1.0)))
    return {"settle_tr_ns": tst * 1e9, "settle_model_ns": tsm * 1e9,
            "settle_err_pct": 100 * abs(tsm - tst) / tst,
            "final_tr_v": ft, "final_model_v": fm, "slew_tr_ns": slew * 1e9,
            "gap_band": float(gap[w][i] / BAND), "gap_at_ns": float(rel[w][i] * 1e9),
            "gap_from_ns": float(rel[w][0] * 1e9),
            "gap10_band": float(gap[i10] / BAND), "gap10_at_ns": float(rel[i10] * 1e9)}


def load_tone(path, n):
    if not os.path.isfile(path):
        raise CompareError(f"{path} not found (did the model's tone run finish?)")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[0] != n or d.shape[1] != 2:
        raise CompareError(f"{path}: {d.shape[0]} samples, {n} expected")
    if not np.all(d[:, 0] == np.arange(n)):
        raise CompareError(f"{path}: frames out of order")
    return d[:, 1]


def tone_figures(path, n, cycles):
    x = load_tone(path, n)
    r = spectrum.analyse(x, cycles)
    return x, r


def spectrum_text(x, cycles, fs, head):
    """The spectrum of a coherent record as text for a datasheet plot (python/plot_sfdr_model.py
    reads it): comment lines (head, then fs_hz, n, cycles as '# name = value'), a line of column
    names, then bin, frequency [Hz] and power [dB relative to the tone] of every bin but DC."""
    p = spectrum.power_bins(x)
    ref = p[cycles]
    out = [f"# {h}" for h in head] + [f"# fs_hz = {fs:.6g}", f"# n = {len(x)}",
                                      f"# cycles = {cycles}", "bin f_hz p_db"]
    for b in range(1, len(p)):
        out.append(f"{b} {b * fs / len(x):.6e} {10 * math.log10(max(p[b], 1e-30) / ref):.3f}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: model_post.py TRANSISTOR.dat MODEL.dat", file=sys.stderr)
        sys.exit(2)
    try:
        for k, v in compare(sys.argv[1], sys.argv[2]).items():
            print(f"{k} = {v:.4f}")
    except (CompareError, SettlingError) as e:
        print(f"model_post: {e}", file=sys.stderr)
        sys.exit(1)
