#!/usr/bin/env python3
"""Plot |G| and phase of the model G(s) against the ngspice open-loop response (the ac bench).

The model: python/gs_op.py at the corner (operating point of the schematic, lumped half
circuit of python/gs.py, the ac bench's 1.5 pF a side). The ngspice curve: ac_ac0.dat of an
ac bench run folder (run 0, outputs at VCM), e.g. build/signoff/th/spec/ac/tt after a
sign-off run or the folder of `signoff sim signoff/th.toml ac --corner tt`.

The figure names the run it shows (the run folder, its corner and whether ota_core was its
schematic or its extraction, read from the run's netlists folder) and says in its PNG text
chunks (Software, Description) that it is generated, by which command.

Usage: python3 python/plot_gs.py RUN_FOLDER OUT.png [--corner tt]
Needs matplotlib (requirements-plot.txt). Exit 1 on a missing record, a corner that differs
from the run's, or a failed model run.
"""
import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gs  # noqa: E402
import gs_op  # noqa: E402
import opcheck  # noqa: E402
import plotsave  # noqa: E402
from boost_post import PostError, read_complex  # noqa: E402


def run_netlist(folder):
    """'schematic' or 'extracted' for ota_core in a signoff run folder (.../spec/BENCH/CORNER),
    from the netlists folder of the run's --out (three levels up)."""
    nl = os.path.normpath(os.path.join(folder, "..", "..", "..", "netlists"))
    if not os.path.isdir(nl):
        raise PostError(f"{nl} not found: {folder} is not a signoff run folder")
    names = [n for n in os.listdir(nl) if n.startswith("ota_core.")]
    if not names:
        raise PostError(f"no ota_core netlist in {nl}")
    return "schematic" if any(".schematic." in n for n in names) else "extracted"


def run_conditions(folder):
    """(process, vdd, temp) named in the run's deck (its line '* run at PROCESS, VDD V, TEMP C, ...')."""
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        raise PostError(f"{path} not found")
    with open(path) as f:
        for line in f:
            if line.startswith("* run at "):
                m = re.match(r"\* run at (\w+), ([-+0-9.]+) V, ([-+0-9.]+) C", line)
                if not m:
                    raise PostError(f"{path}: unparsed line {line.strip()!r}")
                return m.group(1), float(m.group(2)), float(m.group(3))
    raise PostError(f"{path} names no corner")


def same_corner(c, cond):
    """True when the run's (process, vdd, temp) are those of corner c (signoff/th.limits.toml):
    the deck names the process, not the corner (ff_hot runs 'at ff, 1.9 V, 125 C')."""
    p, vdd, temp = cond
    return p == c["process"] and abs(vdd - float(c["vdd"])) < 1e-9 and abs(temp - float(c["temp"])) < 1e-9


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_folder")
    ap.add_argument("out")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--run", help="the command that made the run folder, named in the figure "
                    "in place of the folder")
    args = ap.parse_args(argv)
    try:
        rec = read_complex(os.path.join(args.run_folder, "ac_ac0.dat"), ["ad"])
        c = gs_op.corner(args.corner)
        rc = run_conditions(args.run_folder)
        if not same_corner(c, rc):
            raise PostError(f"the run in {args.run_folder} is at {rc[0]}, {rc[1]:g} V, {rc[2]:g} C, "
                            f"not at {args.corner} ({c['process']}, {c['vdd']} V, {c['temp']} C)")
        netlist = run_netlist(args.run_folder)
        deck = os.path.join(gs_op.ROOT, "benches", "ac.sp")
        mos, caps = opcheck.devices(deck), opcheck.devices(deck, kind="cap")
        devs, cl = gs_op.read_devices(gs_op.run_op(c, mos, caps), mos, caps)
        main_, bn, bp, _ = gs_op.lump(devs, cl)
        a = gs.Analysis(main_, bn, bp)
    except (PostError, gs_op.GsOpError, opcheck.OpCheckError, gs.GsError) as e:
        print(f"plot_gs: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = rec["f"]
    k = (f >= 1e4) & (f <= 1e10)
    f = f[k]
    hs = rec["ad"][k]
    hm = a.h(f)
    ps = np.degrees(np.unwrap(np.angle(hs)))
    pm = np.degrees(np.unwrap(np.angle(hm)))
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True, dpi=90)
    ax1.semilogx(f, 20 * np.log10(np.abs(hs)), "k-", lw=1.6, label="ngspice (ac bench)")
    ax1.semilogx(f, 20 * np.log10(np.abs(hm)), "r--", lw=1.2, label="G(s), python/gs.py")
    ax1.set_ylabel("|G| [dB]")
    ax1.grid(True, which="both", lw=0.3)
    ax1.legend(fontsize=8)
    for side, col, y in (("n", "tab:blue", 50), ("p", "tab:green", 30)):
        d = a.doublets[side]
        if d:
            ax1.axvline(d["f_zd"], color=col, lw=0.8, ls=":")
            ax1.text(d["f_zd"] * 1.1, y, f"f_zd boost_{side} {d['f_zd'] / 1e6:.0f} MHz",
                     color=col, fontsize=7, ha="left")
    ax1.axvline(a.f_u, color="0.5", lw=0.8)
    ax1.text(a.f_u / 1.1, 10, "f_u", color="0.4", fontsize=7, ha="right")
    ax2.semilogx(f, ps, "k-", lw=1.6)
    ax2.semilogx(f, pm, "r--", lw=1.2)
    ax2.set_ylabel("phase [deg]")
    ax2.set_xlabel("frequency [Hz]")
    ax2.grid(True, which="both", lw=0.3)
    ax1.set_title(f"ota_core open loop at {args.corner}, 1.5 pF a side: f_u {a.f_u / 1e6:.1f} MHz "
                  "(G(s))", fontsize=9)
    cmd = "python3 python/plot_gs.py " + " ".join(sys.argv[1:] if argv is None else argv)
    plotsave.save(fig, args.out, cmd,
                  f"ngspice: ac bench run 0, {args.run or args.run_folder} ({netlist} ota_core, "
                  f"{args.corner}); G(s): schematic operating point, python/gs_op.py",
                  f"generated by python/plot_gs.py from {args.run_folder} at {args.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
