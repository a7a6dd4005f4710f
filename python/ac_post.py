#!/usr/bin/env python3
"""Post script of the ac bench: open-loop gain, f_u, PM, saturation margins, doublets of a fit.

Reads, in the run folder ($SIGNOFF_DIR, else the current folder), what benches/ac.sp wrote
for its three operating points (run 0 outputs at VCM, runs 1 and 2 parked at +/-0.3 V a side):
ac_op<run>.dat, the node voltages, and ac_ac<run>.dat, the response vod/vid (re, im).

    margin_main_mv, margin_bn_mv, margin_bp_mv   least Vds - Vdsat of each group over the three
                                                 runs (python/opcheck.py), and per run (_r0 ...)
    gain_db        |vod/vid| at the lowest frequency (1 Hz), run 0
    f_u_mhz        where |G| of run 0 last falls through 1 (the last downward crossing in the
                   fitted band, so a gain that dips below 1 and recovers is not read there);
                   pm_ol_deg = 180 + phase(G) at f_u
    gain_pm03_db   the lower of runs 1 and 2 at 1 Hz
    fit_*          a rational fit of run 0 (python/pzfit.py, RMS relative error under 1e-6):
                   the pole-zero pairs within a factor 1.6 between 0.2 and 20 f_u, numbered
                   from the lowest: fit_f_zd_<k>_mhz, fit_f_pd_<k>_mhz, fit_gamma_<k>,
                   fit_ratio_<k> = f_zd/f_u. Both boosters' doublets share one band, so which
                   pair is which booster's is taken from their own loops (the boost bench).

The saturation margins are figures of their own and withhold nothing: a device out of
saturation (margin < 0) fails the margin rows, and gain_db, f_u_mhz, pm_ol_deg and the fit
are printed as measured. A run's figures are withheld only when its operating point is void:
the output CM more than 1 mV off VCM (the bench's DC-only CM servo did not hold). Exits 1 on a
missing or unreadable record or a response that never falls through 1; a fit that misses its
tolerance leaves out the fit_* figures alone (a failed measure) and says so.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import opcheck  # noqa: E402
import pzfit  # noqa: E402
FIT_TOL = 1e-6   # RMS relative error of the fit: at 1e-4 (and 1e-5) an order-5 fit at tt left
                 # boost_p's doublet (gamma 1.016) out; at 1e-6 an order-7 fit holds it
from boost_post import FIT_FMAX, PostError, crossing, pm_at, read_complex, run_deck  # noqa: E402


def op_run(deck, folder, run, key):
    """Least margin of each group [mV], the output CM's distance from VCM [mV], and the
    reasons that void this run's operating point (none but the CM servo's)."""
    volts = opcheck.load_nodes(os.path.join(folder, f"ac_op{run}.dat"))
    rows, least = opcheck.margins(opcheck.devices(deck), volts, key)
    opcheck.report(rows, least, f"r{run}")
    ocm_mv = 1000 * (0.5 * (volts["outp"] + volts["outn"]) - volts["vcm"])
    if run == 0:
        # the operating point at VCM, beside the settle bench's end of hold (design review O2)
        print(f"op_xn_v = {opcheck.node_volts(volts, 'xo.xn_p'):.5f}")
        print(f"op_xp_v = {opcheck.node_volts(volts, 'xo.xp_p'):.5f}")
        print(f"op_incm_v = {0.5 * (volts['inp'] + volts['inn']):.5f}")
    reasons = [f"output CM {ocm_mv:.2f} mV off VCM (the DC CM servo did not hold)"] \
        if abs(ocm_mv) > 1.0 else []
    return {g: 1000 * r["margin"] for g, r in least.items()}, ocm_mv, reasons


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        if not corner:
            raise PostError("SIGNOFF_CORNER is not set")
        key = opcheck.corner_table_key(corner)
        deck = run_deck(folder, os.path.join(opcheck.ROOT, "benches", "ac.sp"))
        state = [op_run(deck, folder, r, key) for r in range(3)]
        resp = [read_complex(os.path.join(folder, f"ac_ac{r}.dat"), ["ad"]) for r in range(3)]
        for r, (m, ocm, why) in enumerate(state):
            for g, v in m.items():
                print(f"margin_{g}_mv_r{r} = {v:.2f}")
            print(f"ocm_mv_r{r} = {ocm:.3f}")
            if min(m.values()) < 0:
                print(f"run {r}: a device is out of saturation (least margin {min(m.values()):.1f} mV);"
                      " its figures are printed as measured")
            if why:
                print(f"run {r}: void operating point, no figure from it: " + "; ".join(why))
        for g in state[0][0]:
            print(f"margin_{g}_mv = {min(s[0][g] for s in state):.2f}")
        f, g0 = resp[0]["f"], resp[0]["ad"]
        model = None
        if not state[0][2]:
            print(f"gain_db = {20 * math.log10(abs(g0[0])):.3f}")
            fu, _ = crossing(f, g0)
            print(f"f_u_mhz = {fu / 1e6:.3f}")
            print(f"pm_ol_deg = {pm_at(f, g0, fu):.3f}")
            k = f <= FIT_FMAX
            try:
                model = pzfit.auto_fit(f[k], g0[k], tol=FIT_TOL)
            except pzfit.FitError as e:
                # a failed measure: the fit's figures alone are left out
                print(f"rational fit of run 0 failed ({e}): no fit_* figure")
                model = None
        if not state[0][2] and model is not None:
            dbl = pzfit.doublets(model, 0.2 * fu, 20 * fu)
            print(f"rational fit of run 0: order {len(model.poles)}, RMS relative error "
                  f"{model.err:.2g}; poles (MHz) "
                  + ", ".join(f"{abs(p) / 2e6 / math.pi:.4g}" for p in model.poles if p.imag >= 0)
                  + "; zeros (MHz) "
                  + ", ".join(f"{z.real / 2e6 / math.pi:+.4g}" + (f"{z.imag / 2e6 / math.pi:+.3g}j" if z.imag else "")
                              for z in model.zeros() if z.imag >= 0))
            print(f"fit_doublets = {len(dbl)}")
            for i, d in enumerate(dbl, 1):
                print(f"fit_f_zd_{i}_mhz = {d['f_zd'] / 1e6:.3f}")
                print(f"fit_f_pd_{i}_mhz = {d['f_pd'] / 1e6:.3f}")
                print(f"fit_gamma_{i} = {d['gamma']:.4f}")
                print(f"fit_ratio_{i} = {d['f_zd'] / fu:.4f}")
        park = [20 * math.log10(abs(resp[r]["ad"][0])) for r in (1, 2) if not state[r][2]]
        if len(park) == 2:
            print(f"gain_pm03_db = {min(park):.3f}")
    except (PostError, opcheck.OpCheckError, pzfit.FitError) as e:
        print(f"ac_post: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
