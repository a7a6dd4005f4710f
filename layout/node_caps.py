"""Wiring capacitance of named nets in an extracted netlist (Magic's C elements).

Usage: python3 layout/node_caps.py [NETLIST] [--nets n1 n2 ...] [--top 4 | --min 0.5]
Default netlist build/extracted/ota_core.spice (from `signoff extract signoff/ota_core.toml
ota_core`); default nets: each booster's fold nodes, inputs, outputs and cascode-gate nodes, and
ota_main's outputs. For each net: the total, the part to vss (the substrate is tied to vss), to
vdd, and the largest couplings to other nets (the --top largest, or all of at least --min fF),
in fF. Device capacitances (junctions, gates) are
in the models, not here.
"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETS = ["xbn_fp", "xbn_fn", "xn_p", "xn_n", "bn_p", "bn_n", "gn_p", "gn_n",
        "xbp_fp", "xbp_fn", "xp_p", "xp_n", "bp_p", "bp_n", "gp_p", "gp_n", "outp", "outn"]
UNIT = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def value(tok):
    t = tok.lower()
    try:
        return float(t)
    except ValueError:
        pass
    if t[-1] in UNIT:
        return float(t[:-1]) * UNIT[t[-1]]
    raise ValueError(tok)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", nargs="?", default=str(ROOT / "build/extracted/ota_core.spice"))
    ap.add_argument("--nets", nargs="+", default=NETS)
    ap.add_argument("--top", type=int, default=4)
    ap.add_argument("--min", type=float, help="list every coupling of at least this many fF")
    a = ap.parse_args()
    path = pathlib.Path(a.netlist)
    if not path.exists():
        sys.exit(f"node_caps: missing {path}")
    pair = {}
    nets = set()
    for ln, line in enumerate(path.read_text().splitlines(), 1):
        f = line.split()
        if not f or f[0][0] not in "Cc" or f[0].lower().startswith("cell"):
            continue
        if len(f) < 4:
            sys.exit(f"node_caps: {path}:{ln}: unread capacitor line: {line}")
        try:
            c = value(f[3])
        except ValueError:
            sys.exit(f"node_caps: {path}:{ln}: unread value {f[3]!r}")
        a_, b_ = f[1], f[2]
        nets |= {a_, b_}
        pair[(a_, b_)] = pair.get((a_, b_), 0.0) + c
        pair[(b_, a_)] = pair.get((b_, a_), 0.0) + c
    if not pair:
        sys.exit(f"node_caps: no capacitor in {path}")
    missing = [n for n in a.nets if n not in nets]
    if missing:
        sys.exit(f"node_caps: no capacitance on {', '.join(missing)} in {path}")
    print(f"{'net':8s} {'total':>7s} {'vss':>7s} {'vdd':>7s}  largest couplings (fF)")
    for n in a.nets:
        row = {b: c * 1e15 for (x, b), c in pair.items() if x == n}
        tot = sum(row.values())
        others = sorted(((c, b) for b, c in row.items() if b not in ("vss", "vdd")), reverse=True)
        keep = [o for o in others if o[0] >= a.min] if a.min is not None else others[:a.top]
        cpl = ", ".join(f"{b} {c:.2f}" for c, b in keep)
        print(f"{n:8s} {tot:7.2f} {row.get('vss', 0):7.2f} {row.get('vdd', 0):7.2f}  {cpl}")


if __name__ == "__main__":
    main()
