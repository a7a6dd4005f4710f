#!/usr/bin/env python3
"""Post script of the settle, settle_cu0 and steps benches: the 0.01 % hold-mode settling time.

Reads <bench>.dat, written by the deck in its run folder ($SIGNOFF_DIR, else the current
folder) with wrdata: time, vod = v(outp) - v(outn), voc = (v(outp) + v(outn))/2 - v(vcm),
vp2 = p2 at th_core's pin, vdd. Every hold is found from p2's 50 % crossings. Each measured
hold (the last one for settle; every hold of the step sweep for steps) gives

    final     = mean of vod over the hold's last 50 ns
    settle_ns = last exit of vod from final +/- 80 uV (0.01 % of 0.8 V) after p2's 50 % point

and a figure is printed only where the warm-up has converged (design review L2, R2): the held
value and the output CM at the end of each of the last two warm-up holds of each sign moved less
than 10 uV from the hold of the same sign before it. Otherwise the reason is printed and no
figure. The output CM error is a figure of its own, never a gate (design review R2):

    cm_mv     = mean of voc over the measured hold's last 50 ns (the final-value window), in mV

Exits non-zero on a missing or unreadable record.

The offset bench (zero input) prints offset_mv, the held value of the measured hold over the
track-and-hold's gain of 1 (Cs/Cs). The steps bench writes one record a step, steps_<V>.dat
(V = the input amplitude a side), and also gets the peak swings of xn_p and gn_p (and xp_p,
gp_p) from their final values during the measured hold, and the time after p2's 50 % point
at which xn_p last leaves +/- 1 mV of its final value (the booster's recovery, L3).

The settle_2n bench (design review L2) writes two records of the same deck, settle_n.dat (N = 8
warm-up frames, a 200 ns hold, the settle bench's step) and settle_2n.dat (2N = 16, a 500 ns
hold, a finer step): it prints settle_ns and cm_mv of the 2N record, settle_n_ns and cm_n_mv of
the N record, dsettle_ns = |settle_ns - settle_n_ns| (agreement asked: 0.5 ns) and
dcm_mv = |cm_mv - cm_n_mv|.

The settle bench also prints cm_hold_mv: the output CM error at the end of the product's hold,
87.5 ns after p2's 50 % point (the converter samples there), beside cm_mv of the final-value
window.

The steps bench (steps of 50, 200 and 600 mV) also prints, for each step, slew_ns: the time after p2's 50 % point at which
vod first comes within 10 % of the step of its final value (the end of the large-signal part),
and the recovery of the booster nodes after it (design review R6): rec_<node>_ns, the last exit
of xn_p, gn_p, xp_p, gp_p from +/- 1 mV of their final values, and rec_over_slew = the latest of
them over slew_ns (recovery inside the slewing time: at most 1). The settle bench prints the
same figures, unsuffixed, for its 0.8 V step (its record carries xn_p, gn_p, xp_p, gp_p), and
op_xn_v, op_xp_v, op_incm_v: xn_p, xp_p and the OTA's input CM over the hold's last 20 ns, to
set beside the DC benches' operating points (design review O2; ac and loop print the same).

The warmup bench (make warmup) prints, for each warm-up hold k >= 2 of its record (every hold
but the last, longer one), dvod_uv_k and dcm_uv_k: the change of the held value and of the
output CM at the hold's end against hold k - 2 (the same sign), and first_quiet_hold, the first
hold from which both stay under 10 uV.

Usage: settle_post.py settle | settle_cu0 | settle_2n | offset | steps | warmup
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from settling import SettlingError, settle_time  # noqa: E402

BAND = 80e-6          # 0.01 % of the 0.8 V step
FINAL_WINDOW = 50e-9
DRIFT_LIMIT = 10e-6
PRODUCT_HOLD = 87.5e-9  # the product's hold: 14 ticks of 6.25 ns from p2's rise


def load(path):
    if not os.path.isfile(path):
        raise SettlingError(f"record {path} not found (did the transient run?)")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        raise SettlingError(f"record {path} is too short")
    cols = {}
    for i, n in enumerate(names):
        key = n.lower()
        for want in ("time", "vod", "voc", "vp2", "vdd", "vxn", "vgn", "vxp", "vgp", "vicm"):
            if key == want or key.startswith(want + "(") or key.endswith(want):
                cols.setdefault(want, data[:, i])
    missing = [w for w in ("time", "vod", "voc", "vp2", "vdd") if w not in cols]
    if missing:
        raise SettlingError(f"record {path} lacks the columns {missing} (has {names})")
    t = cols["time"]
    keep = np.concatenate(([True], np.diff(t) > 0))    # wrdata can repeat a time point
    return {k: v[keep] for k, v in cols.items()}


def holds(rec):
    """(start, end) of every hold: p2's rising and falling 50 % crossings."""
    t, p2 = rec["time"], rec["vp2"]
    half = 0.5 * float(np.median(rec["vdd"]))
    above = p2 > half
    edges = np.nonzero(np.diff(above.astype(int)))[0]
    out, start = [], None
    for k in edges:
        rising = not above[k]
        tc = t[k] + (half - p2[k]) / (p2[k + 1] - p2[k]) * (t[k + 1] - t[k])
        if rising:
            start = tc
        elif start is not None:
            out.append((start, tc))
            start = None
    if start is not None:
        out.append((start, t[-1]))     # the last hold runs to the end of the record
    return out


def value_at(rec, tq, key="vod"):
    return float(np.interp(tq, rec["time"], rec[key]))


def hold_drifts(rec, hl):
    """For each hold from the third: the change of the held value and of the output CM at the
    hold's end (0.2 ns before p2 falls) against the hold of the same sign before it (V)."""
    ends = [value_at(rec, e - 0.2e-9) for (_, e) in hl]
    cms = [value_at(rec, e - 0.2e-9, "voc") for (_, e) in hl]
    return ([abs(ends[k] - ends[k - 2]) for k in range(2, len(hl))],
            [abs(cms[k] - cms[k - 2]) for k in range(2, len(hl))])


def warmup_ok(rec, hl, k):
    """Warm-up before hold k (design review L2, R2): (reason or None, drift of the held value,
    drift of the output CM), each the larger change between the last two holds of each sign."""
    if k < 4:
        return f"only {k} warm-up holds before the measured one (need 4)", None, None
    dv, dc = hold_drifts(rec, hl[:k])
    drift, dcm = max(dv[-1], dv[-2]), max(dc[-1], dc[-2])
    if drift > DRIFT_LIMIT:
        return (f"held value still moving: {drift * 1e6:.1f} uV between the last holds of the "
                f"same sign (limit 10 uV)"), drift, dcm
    if dcm > DRIFT_LIMIT:
        return (f"output CM still moving: {dcm * 1e6:.1f} uV between the last holds of the "
                f"same sign (limit 10 uV)"), drift, dcm
    return None, drift, dcm


def cm_final(rec, start, end):
    """Output CM error over the measured hold's final-value window (V)."""
    t = rec["time"]
    sel = (t >= max(start, end - FINAL_WINDOW)) & (t <= end)
    if np.count_nonzero(sel) < 2:
        raise SettlingError("fewer than two samples in the final-value window")
    ts, vs = t[sel], rec["voc"][sel]
    return float(np.trapezoid(vs, ts) / (ts[-1] - ts[0]))


def measure(rec, start, end):
    t, vod = rec["time"], rec["vod"]
    sel = (t >= start - 1e-9) & (t <= end)
    ts, final = settle_time(t[sel], vod[sel], start, BAND, final_window=FINAL_WINDOW)
    return ts, final


STEP_AMPS = ["0.025", "0.1", "0.3"]
RECOVERY_BAND = 1e-3
SLEW_FRACTION = 0.1


def final_of(t, v):
    sel = t >= t[-1] - FINAL_WINDOW
    return float(np.mean(v[sel]))


def measured(path):
    """(record, holds, index of the measured hold) of a settle-family record, or raise."""
    rec = load(path)
    hl = holds(rec)
    if not hl:
        raise SettlingError(f"no hold phase (p2) found in {path}")
    return rec, hl, len(hl) - 1


def recovery_figures(rec, start, end, final, path, tag=""):
    """slew_ns, peak and recovery of xn_p, gn_p, xp_p, gp_p, rec_over_slew (design review R6)."""
    t = rec["time"]
    sel = (t >= start - 1e-9) & (t <= end)
    err = np.abs(rec["vod"][sel] - final)
    inside = np.nonzero((t[sel] >= start) & (err <= SLEW_FRACTION * abs(final)))[0]
    if len(inside) == 0:
        raise SettlingError(f"{path}: vod never comes within 10 % of its final value")
    slew = float(t[sel][inside[0]] - start)
    print(f"slew_ns{tag} = {slew * 1e9:.3f}")
    worst = 0.0
    for node in ("xn", "gn", "xp", "gp"):
        key = "v" + node
        if key not in rec:
            raise SettlingError(f"{path} lacks the column {key}")
        v = rec[key][sel]
        fin = final_of(t[sel], v)
        print(f"peak_{node}_mv{tag} = {1e3 * float(np.max(np.abs(v - fin))):.3f}")
        rec_t, _ = settle_time(t[sel], v, start, RECOVERY_BAND, final=fin)
        print(f"rec_{node}_ns{tag} = {rec_t * 1e9:.3f}")
        worst = max(worst, rec_t)
    print(f"rec_over_slew{tag} = {worst / slew:.3f}")


def step_figures(path, amp):
    """Figures of one step of the steps bench (amp = input amplitude a side, in V)."""
    rec, hl, k = measured(path)
    step_mv = int(round(2 * float(amp) * 1000))
    reason, _, _ = warmup_ok(rec, hl, k)
    if reason:
        print(f"no figure for the {step_mv} mV step: {reason}")
        return
    start, end = hl[k]
    ts, final = measure(rec, start, end)
    print(f"step {step_mv} mV: final {final:.6f} V")
    print(f"settle_ns_{step_mv:03d}mv = {ts * 1e9:.3f}")
    print(f"cm_mv_{step_mv:03d}mv = {cm_final(rec, start, end) * 1e3:.4f}")
    recovery_figures(rec, start, end, final, path, f"_{step_mv:03d}mv")


def settle_figures(path, label=""):
    """settle_ns and cm_mv of the measured hold of one record; None if the warm-up is open."""
    rec, hl, k = measured(path)
    reason, drift, dcm = warmup_ok(rec, hl, k)
    if reason:
        print(f"no figure{label}: {reason}")
        return None
    print(f"warm-up{label}: {k} holds, held-value drift {drift * 1e6:.2f} uV, CM drift {dcm * 1e6:.2f} uV")
    start, end = hl[k]
    ts, final = measure(rec, start, end)
    return rec, hl, k, ts, final, cm_final(rec, start, end)


def warmup_figures(path):
    """Drift of the held value and of the output CM from hold to hold of the same sign."""
    rec, hl, _ = measured(path)
    if len(hl) < 5:
        raise SettlingError(f"{path}: {len(hl)} holds, at least 5 needed")
    quiet = None
    # the record's last hold is the measured one, longer than a warm-up hold: not compared
    for k, dv, dc in zip(range(2, len(hl) - 1), *hold_drifts(rec, hl[:-1])):
        print(f"dvod_uv_{k} = {dv * 1e6:.2f}")
        print(f"dcm_uv_{k} = {dc * 1e6:.2f}")
        if dv > DRIFT_LIMIT or dc > DRIFT_LIMIT:
            quiet = None
        elif quiet is None:
            quiet = k
    if quiet is None:
        print("no quiet hold: the last hold still moved 10 uV or more")
    else:
        print(f"first_quiet_hold = {quiet}")


def main(argv):
    benches = ("settle", "settle_cu0", "settle_2n", "offset", "steps", "warmup")
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: settle_post.py " + " | ".join(benches), file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if bench == "steps":
            for amp in STEP_AMPS:
                step_figures(os.path.join(folder, f"steps_{amp}.dat"), amp)
            return 0
        if bench == "warmup":
            warmup_figures(os.path.join(folder, "warmup.dat"))
            return 0
        if bench == "settle_2n":
            n = settle_figures(os.path.join(folder, "settle_n.dat"), " (N = 8)")
            m = settle_figures(os.path.join(folder, "settle_2n.dat"), " (2N = 16)")
            if m:
                print(f"final_v = {m[4]:.6f}")
                print(f"settle_ns = {m[3] * 1e9:.3f}")
                print(f"cm_mv = {m[5] * 1e3:.4f}")
            if n:
                print(f"settle_n_ns = {n[3] * 1e9:.3f}")
                print(f"cm_n_mv = {n[5] * 1e3:.4f}")
            if n and m:
                print(f"dsettle_ns = {abs(m[3] - n[3]) * 1e9:.3f}")
                print(f"dcm_mv = {abs(m[5] - n[5]) * 1e3:.4f}")
            return 0
        r = settle_figures(os.path.join(folder, bench + ".dat"))
        if r is None:
            return 0
        rec, hl, k, ts, final, cm = r
        if bench == "offset":
            held = value_at(rec, hl[k][1] - 0.2e-9)
            print(f"offset_mv = {held * 1e3:.4f}")
            print(f"cm_mv = {cm * 1e3:.4f}")
            return 0
        print(f"final_v = {final:.6f}")
        print(f"settle_ns = {ts * 1e9:.3f}")
        print(f"cm_mv = {cm * 1e3:.4f}")
        if bench == "settle":
            if hl[k][1] - hl[k][0] < PRODUCT_HOLD:
                raise SettlingError(f"the measured hold is shorter than the product's {PRODUCT_HOLD * 1e9} ns")
            print(f"cm_hold_mv = {value_at(rec, hl[k][0] + PRODUCT_HOLD, 'voc') * 1e3:.4f}")
            recovery_figures(rec, hl[k][0], hl[k][1], final, bench + ".dat")
            # the operating point at the end of the hold, beside the DC benches' (design
            # review O2): mean of the last 20 ns
            t = rec["time"]
            sel = t >= hl[k][1] - 20e-9
            for key, name in (("vxn", "op_xn_v"), ("vxp", "op_xp_v"), ("vicm", "op_incm_v")):
                if key not in rec:
                    raise SettlingError(f"{bench}.dat lacks the column {key}")
                print(f"{name} = {float(np.mean(rec[key][sel])):.5f}")
    except SettlingError as e:
        print(f"settle_post: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
