#!/usr/bin/env python3
"""Post script of the boost and loop benches: loop gains by Tian's double injection.

boost (benches/boost.sp): for each booster loop (n, p), from the wrdata records of its run
folder ($SIGNOFF_DIR, else the current folder):

    T(s)      Tian's return ratio from the voltage run (Vv, Iv) and the current run (Vc, Ic):
              T = -1/(1 - 1/(2 (Iv Vc - Vv Ic) + Vv + Ic)), V and I the half-differences of the
              gate-side node voltages and probe currents
    T_null(s) the same with the main output nulled (Middlebrook's null double injection): each
              run's quantities minus the G run's, scaled so that vod = 0:
              x_null = x_run - (vod_run/vod_G) x_G
    G(s)      vod/vid of the G run; f_u where |G| falls through 1

By the extra-element theorem, G = G_0 (1 + T_null)/(1 + T), G_0 free of this booster's loop:
the doublet this booster puts into G has its pole at the root of 1 + T and its zero at the
root of 1 + T_null, each the root nearest the crossover of its own loop gain (roots from a
rational fit, python/pzfit.py). Printed figures:

    pm_n_deg, pm_p_deg         180 + phase(T) at the crossover
    f_cn_mhz, f_cp_mhz         the crossover: the last frequency (up to 20 GHz) where |T|
                               falls through 1, never the first fall of a gain that dips
                               below 1 and recovers (a line names every crossing when there
                               are more than one)
    f_ndn_mhz, f_ndp_mhz       T's lowest pole above the crossover (the loop's non-dominant pole)
    a_bn_db, a_bp_db           |v(b)/v(x)| at the lowest frequency (the booster's DC gain)
    f_u_mhz                    f_u of G in this bench (1.5 pF a side, as the ac bench), its
                               last fall through 1
(f'_ua = g_ma1/C_La needs the devices' gm and Cgg, which a drawn core does not give: it is
printed by python/gs_op.py on the schematic.)
    f_zd_n_mhz, f_pd_n_mhz, gamma_n (and _p)   the own-loop doublet
    doublet_ratio_n, doublet_ratio_p           f_zd/f_u
    fit_f_zd_n_mhz ... (and _p)                 the doublet of the rational fit of G nearest to
                                                the own-loop pole, for comparison
    margin_main_mv, margin_bn_mv, margin_bp_mv  python/opcheck.py on boost_op.dat
    ocm_mv                                      output CM - VCM at the operating point

The saturation margins are figures of their own and withhold nothing: with a device out of
saturation the margin rows fail and pm_*_deg, the doublets and f_u are printed as measured.
Only a void operating point withholds them: the output CM more than 1 mV off VCM (the bench's
DC-only CM servo did not hold). A crossover that cannot be found is an error (exit 1); a
rational fit that misses its tolerance is a failed measure: the figures taken from it (f_nd*,
the own-loop doublet and its doublet_ratio_*, fit_*) are left out and the reason printed, so
their rows stand unmeasured, while pm_*_deg, f_c*_mhz and the margins are still printed.

loop (benches/loop.sp): loop.dat holds the two Tian runs at the OTA outputs (vx1, ix1, vx2,
ix2); loop_op.dat the node voltages. Prints pm_deg and f_c_mhz (the last fall through 1), the
margins, ocm_mv and icm_mv (the OTA input CM - vcmi). pm_deg and f_c_mhz are withheld only when
the bench's own DC set-up did not hold: the output CM more than 1 mV off VCM (the CM servo) or
the input CM more than 1 mV off vcmi (the 1 GH DC paths).

Usage: boost_post.py boost | loop        (exit 1 on a missing or unreadable record)
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import opcheck  # noqa: E402
import pzfit  # noqa: E402


class PostError(RuntimeError):
    pass


def read_complex(path, names):
    """A wrdata record (scale column, then re/im of each vector) as {name: complex array}."""
    if not os.path.isfile(path):
        raise PostError(f"record {path} not found (did the AC run finish?)")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + 2 * len(names) or data.shape[0] < 20:
        raise PostError(f"{path}: {data.shape[1]} columns, {data.shape[0]} rows; expected "
                        f"{1 + 2 * len(names)} columns for {names}")
    out = {"f": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i]
    if not all(np.all(np.isfinite(v)) for v in out.values()):
        raise PostError(f"{path} holds values that are not finite")
    return out


def tian(vv, iv, vc, ic):
    return -1.0 / (1.0 - 1.0 / (2.0 * (iv * vc - vv * ic) + vv + ic))


FIT_FMAX = 2e10       # top of the band that the crossings and the rational fits read [Hz]
LOOP_FMAX = 5e9       # top of the loop gains' fits: above 10 GHz T_null (a difference of two
                      # runs) carried 1 % of numerical error at ss_cold, and on the extracted core
                      # at ff_hot no order up to 14 met 1e-3 up to 10 GHz (best 2.05e-3); the
                      # roots sought lie near 0.1-0.3 GHz, 17x under the top


def crossings(f, t, fmax=FIT_FMAX):
    """Every frequency in f <= fmax where |t| falls through 1 (log interpolation), lowest
    first."""
    k = f <= fmax
    f, mag = f[k], np.abs(t[k])
    out = []
    for i in np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]:
        x0, x1 = math.log(f[i]), math.log(f[i + 1])
        y0, y1 = math.log(mag[i]), math.log(mag[i + 1])
        out.append(math.exp(x0 - y0 * (x1 - x0) / (y1 - y0)))
    return out


def crossing(f, t, fmax=FIT_FMAX):
    """The crossover: the last frequency in f <= fmax where |t| falls through 1, and the number
    of downward crossings. A loop gain that dips below 1 and recovers (at ff_hot the first
    crossing of a booster loop sat in such a dip, at a phase of -24 deg) is not read at its
    dip."""
    c = crossings(f, t, fmax)
    if not c:
        raise PostError("the loop gain does not fall through 1 in the band")
    return c[-1], len(c)


def pm_at(f, t, fc):
    ph = np.unwrap(np.angle(t))
    ph -= 2 * math.pi * round(ph[0] / (2 * math.pi))
    return 180.0 + math.degrees(np.interp(math.log(fc), np.log(f), ph))


def root_near(roots, w):
    """The root (left half plane, upper member of a pair) nearest |w| in log magnitude."""
    cand = [r for r in roots if r.real < 0 and r.imag >= 0]
    if not cand:
        raise PostError("no left-half-plane root")
    return min(cand, key=lambda r: abs(math.log(abs(r) / w)))


def band(f, *arrs, fmax=FIT_FMAX):
    k = f <= fmax
    return (f[k],) + tuple(a[k] for a in arrs)


def loop_figures(side, g, vrun, crun):
    """T, T_null and the own-loop doublet of one booster."""
    vg_key, ig_key = ("vgn", "ign") if side == "n" else ("vgp", "igp")
    t = tian(vrun["vg"], vrun["ig"], crun["vg"], crun["ig"])
    kv = vrun["vod"] / g["vod"]
    kc = crun["vod"] / g["vod"]
    t0 = tian(vrun["vg"] - kv * g[vg_key], vrun["ig"] - kv * g[ig_key],
              crun["vg"] - kc * g[vg_key], crun["ig"] - kc * g[ig_key])
    f = vrun["f"]
    fc, _ = crossing(f, t)
    all_fc = crossings(f, t)
    pm = pm_at(f, t, fc)
    fcz, _ = crossing(f, t0)
    a_db = 20 * math.log10(abs(vrun["ab"][0]))
    out = {"t": t, "t0": t0, "f": f, "fc": fc, "all_fc": all_fc, "pm": pm, "fcz": fcz,
           "a_db": a_db, "t_dc_db": 20 * math.log10(abs(t[0])), "fit_fail": None}
    fb, tb, t0b = band(f, t, t0, fmax=LOOP_FMAX)
    try:
        mt = pzfit.auto_fit(fb, tb, tol=1e-3)
        m0 = pzfit.auto_fit(fb, t0b, tol=1e-3)
        wp = root_near(mt.roots_one_plus(), 2 * math.pi * fc)
        wz = root_near(m0.roots_one_plus(), 2 * math.pi * fcz)
    except (pzfit.FitError, PostError) as e:
        # a failed measure: the fit's figures (f_nd, the own-loop doublet) are not printed
        out["fit_fail"] = str(e)
        return out
    above = [p for p in mt.poles if abs(p) > 2 * math.pi * fc and p.imag >= 0]
    out.update(f_nd=min(abs(p) for p in above) / (2 * math.pi) if above else math.nan,
               f_pd=abs(wp) / (2 * math.pi), f_zd=abs(wz) / (2 * math.pi), pole=wp, zero=wz,
               fit_err=(mt.err, m0.err))
    return out


def op_state(deck, op_file, tag=""):
    """Node voltages and the least margin of each group [mV] of an operating point."""
    volts = opcheck.load_nodes(op_file)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise PostError("SIGNOFF_CORNER is not set")
    key = opcheck.corner_table_key(corner)
    rows, least = opcheck.margins(opcheck.devices(deck), volts, key)
    opcheck.report(rows, least, tag)
    for g, r in least.items():
        if r["margin"] < 0:
            print(f"{r['name']} out of saturation ({1000 * r['margin']:.1f} mV): the margin row "
                  "fails; the other figures are printed as measured")
    return volts, {g: 1000 * r["margin"] for g, r in least.items()}


def run_deck(folder, fallback):
    run = os.path.join(folder, "run.sp")
    return run if os.path.isfile(run) else fallback


def cm_void(volts, reasons):
    """Output CM - VCM [mV], printed as ocm_mv; over 1 mV the CM servo did not hold."""
    ocm = 1000 * (0.5 * (volts["outp"] + volts["outn"]) - volts["vcm"])
    print(f"ocm_mv = {ocm:.3f}")
    if abs(ocm) > 1.0:
        reasons.append(f"output CM {ocm:.2f} mV off VCM (the DC CM servo did not hold)")
    return reasons


def post_boost(folder):
    deck = run_deck(folder, os.path.join(opcheck.ROOT, "benches", "boost.sp"))
    volts, margins = op_state(deck, os.path.join(folder, "boost_op.dat"))
    for g, m in margins.items():
        print(f"margin_{g}_mv = {m:.2f}")
    reasons = cm_void(volts, [])
    g = read_complex(os.path.join(folder, "boost_g.dat"), ["vod", "vid", "vgn", "ign", "vgp", "igp"])
    gain = g["vod"] / g["vid"]
    f_u, n_u = crossing(g["f"], gain)
    fb, gb = band(g["f"], gain)
    try:
        mg = pzfit.auto_fit(fb, gb, tol=1e-4)
        dbl = pzfit.doublets(mg, 0.2 * f_u, 20 * f_u)
        print(f"G: f_u {f_u / 1e6:.2f} MHz ({n_u} downward crossing(s)); rational fit order "
              f"{len(mg.poles)}, RMS error {mg.err:.2g}; doublets (f_pd, f_zd MHz, gamma): "
              + ", ".join(f"({d['f_pd'] / 1e6:.1f}, {d['f_zd'] / 1e6:.1f}, {d['gamma']:.3f})" for d in dbl))
    except pzfit.FitError as e:
        dbl = []
        print(f"G: f_u {f_u / 1e6:.2f} MHz; the rational fit of G failed ({e}): no fit_* figure")
    out = {}
    for side in ("n", "p"):
        v = read_complex(os.path.join(folder, f"boost_{side}v.dat"), ["vod", "vg", "ig", "ab"])
        c = read_complex(os.path.join(folder, f"boost_{side}i.dat"), ["vod", "vg", "ig", "ab"])
        if not (np.allclose(v["f"], g["f"]) and np.allclose(c["f"], g["f"])):
            raise PostError("the AC runs do not share one frequency grid")
        r = loop_figures(side, g, v, c)
        out[side] = r
        name = "boost_n" if side == "n" else "boost_p"
        print(f"{name} loop: T(DC) {r['t_dc_db']:.1f} dB, crossover {r['fc'] / 1e6:.1f} MHz, "
              f"null loop crossover {r['fcz'] / 1e6:.1f} MHz")
        if len(r["all_fc"]) > 1:
            print(f"{name} loop: |T| falls through 1 at " + ", ".join(
                f"{x / 1e6:.4g}" for x in r["all_fc"]) + " MHz; the crossover is the last")
        if r["fit_fail"]:
            print(f"{name} loop: the rational fit of T or T_null failed ({r['fit_fail']}): no "
                  f"f_nd{side}_mhz and no own-loop doublet figure (f_zd_{side}_mhz, f_pd_{side}_mhz, "
                  f"gamma_{side}, doublet_ratio_{side})")
            continue
        print(f"{name} loop fits: RMS errors {r['fit_err'][0]:.2g} (T), {r['fit_err'][1]:.2g} (T_null)")
        print(f"{name} own-loop doublet: pole {r['pole'] / (2 * math.pi * 1e6):.4g} MHz, zero "
              f"{r['zero'] / (2 * math.pi * 1e6):.4g} MHz (roots of 1 + T, 1 + T_null)")
    if reasons:
        print("void operating point, no figure but the margins and ocm_mv: " + "; ".join(reasons))
        return 0
    print(f"f_u_mhz = {f_u / 1e6:.3f}")
    for side, r in out.items():
        print(f"a_b{side}_db = {r['a_db']:.3f}")
        print(f"pm_{side}_deg = {r['pm']:.3f}")
        print(f"f_c{side}_mhz = {r['fc'] / 1e6:.3f}")
        if r["fit_fail"]:
            continue
        if math.isfinite(r["f_nd"]):
            print(f"f_nd{side}_mhz = {r['f_nd'] / 1e6:.3f}")
        else:
            print(f"boost_{side} loop: no pole of T's fit above the crossover (no f_nd{side}_mhz)")
        print(f"f_zd_{side}_mhz = {r['f_zd'] / 1e6:.3f}")
        print(f"f_pd_{side}_mhz = {r['f_pd'] / 1e6:.3f}")
        print(f"gamma_{side} = {r['f_zd'] / r['f_pd']:.4f}")
        print(f"doublet_ratio_{side} = {r['f_zd'] / f_u:.4f}")
        if dbl:
            d = min(dbl, key=lambda d: abs(math.log(d["f_pd"] / r["f_pd"])))
            print(f"fit_f_zd_{side}_mhz = {d['f_zd'] / 1e6:.3f}")
            print(f"fit_f_pd_{side}_mhz = {d['f_pd'] / 1e6:.3f}")
            print(f"fit_gamma_{side} = {d['gamma']:.4f}")
    return 0


def post_loop(folder):
    deck = run_deck(folder, os.path.join(opcheck.ROOT, "benches", "loop.sp"))
    volts, margins = op_state(deck, os.path.join(folder, "loop_op.dat"))
    for g, m in margins.items():
        print(f"margin_{g}_mv = {m:.2f}")
    reasons = cm_void(volts, [])
    icm = 1000 * (0.5 * (volts["xin_p"] + volts["xin_n"]) - volts["xenv.vcmi"])
    print(f"icm_mv = {icm:.3f}")
    # the hold's operating point, beside the settle bench's end of hold (design review O2)
    print(f"op_xn_v = {opcheck.node_volts(volts, 'xota.xn_p'):.5f}")
    print(f"op_xp_v = {opcheck.node_volts(volts, 'xota.xp_p'):.5f}")
    print(f"op_incm_v = {0.5 * (volts['xin_p'] + volts['xin_n']):.5f}")
    if abs(icm) > 1.0:
        reasons.append(f"OTA input CM {icm:.2f} mV off vcmi (the 1 GH DC paths did not hold)")
    r = read_complex(os.path.join(folder, "loop.dat"), ["vx1", "ix1", "vx2", "ix2"])
    # Tian at the OTA outputs: x = OTA output side of the probe; run 1 voltage, run 2 current
    t = tian(r["vx1"], r["ix1"], r["vx2"], r["ix2"])
    fc, n_c = crossing(r["f"], t)
    pm = pm_at(r["f"], t, fc)
    print(f"loop gain at {r['f'][0]:.3g} Hz: {20 * math.log10(abs(t[0])):.2f} dB; "
          f"{n_c} downward crossing(s) of |T| = 1, the crossover is the last")
    if reasons:
        print("void operating point, no pm_deg: " + "; ".join(reasons))
        return 0
    print(f"pm_deg = {pm:.3f}")
    print(f"f_c_mhz = {fc / 1e6:.3f}")
    return 0


def cm_pm_at(f, t, fc):
    """(phase margin, phase at fc) of the CM loop [deg]. The phase is read at the crossover
    alone, taken in (-270, 90] deg (a stable loop's lies between -180 and 0): in the track the
    loop broken at vcmfb holds right-half-plane poles below 1 MHz (the OTA's output CM with its
    tail gate held, the inputs on vcmi), so its phase rises from 0 at 1 kHz through +180 deg,
    and an unwrap from the low end reads +247 where -113 is meant."""
    lf = np.log(f)
    tc = np.interp(math.log(fc), lf, t.real) + 1j * np.interp(math.log(fc), lf, t.imag)
    ph = math.degrees(np.angle(tc))
    ph -= 360.0 * math.floor((ph + 270.0) / 360.0)
    if ph > 90.0:
        ph -= 360.0
    return 180.0 + ph, ph


def post_cm(folder, phase=""):
    """The CM loop broken at vcmfb (benches/cm_loop.inc: cm_op.dat, cm_tian.dat), in the hold
    (benches/cm_loop.sp: cm_pm_deg, cm_fc_mhz, cm_t0_db) or in the track
    (benches/cm_loop_track.sp, phase "_track": cm_pm_track_deg ...)."""
    deck = run_deck(folder, os.path.join(opcheck.ROOT, "benches", f"cm_loop{phase}.sp"))
    volts, margins = op_state(deck, os.path.join(folder, "cm_op.dat"))
    for g, m in margins.items():
        print(f"margin_{g}_mv = {m:.2f}")
    reasons = cm_void(volts, [])
    r = read_complex(os.path.join(folder, "cm_tian.dat"), ["vx1", "ix1", "vx2", "ix2"])
    t = tian(r["vx1"], r["ix1"], r["vx2"], r["ix2"])
    fc, n_c = crossing(r["f"], t)
    pm, ph_c = cm_pm_at(r["f"], t, fc)
    print(f"{n_c} downward crossing(s) of |T| = 1, the crossover is the last; phase at "
          f"{r['f'][0]:.3g} Hz {math.degrees(np.angle(t[0])):.1f} deg, at the crossover {ph_c:.1f} deg")
    if reasons:
        print(f"void operating point, no cm_pm{phase}_deg: " + "; ".join(reasons))
        return 0
    print(f"cm_t0{phase}_db = {20 * math.log10(abs(t[0])):.2f}")
    print(f"cm_pm{phase}_deg = {pm:.3f}")
    print(f"cm_fc{phase}_mhz = {fc / 1e6:.3f}")
    return 0


def main(argv):
    posts = {"boost": post_boost, "loop": post_loop, "cm": post_cm,
             "cm_track": lambda f: post_cm(f, "_track")}
    if len(argv) != 2 or argv[1] not in posts:
        print("usage: boost_post.py boost | loop | cm | cm_track", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        return posts[argv[1]](folder)
    except (PostError, opcheck.OpCheckError, pzfit.FitError) as e:
        print(f"boost_post: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
