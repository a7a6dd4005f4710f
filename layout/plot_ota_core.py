"""Draws a GDS of ota_core as a PNG (matplotlib, from gdstk polygons).

Usage: python3 layout/plot_ota_core.py GDS PNG [--dpi N] [--box x0 y0 x1 y1]
The PNG's text names this script; docs/ota_core_layout.png is made by `make plots`.
"""
import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                     # noqa: E402
from matplotlib.collections import PolyCollection   # noqa: E402

# layer: (name, face colour, alpha), drawn bottom to top
STYLE = [
    ((64, 20), "nwell", "#c8c8a0", 0.35),
    ((65, 20), "diff", "#3cb043", 0.55),
    ((65, 44), "tap", "#1f6f2a", 0.55),
    ((66, 20), "poly", "#d62728", 0.60),
    ((67, 20), "li", "#9467bd", 0.35),
    ((68, 20), "met1", "#1f77b4", 0.35),
    ((69, 20), "met2", "#e377c2", 0.35),
    ((70, 20), "met3", "#17becf", 0.30),
    ((89, 44), "capm", "#ff7f0e", 0.30),
    ((71, 20), "met4", "#8c564b", 0.30),
]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--dpi", type=int, default=150)
    ap.add_argument("--box", type=float, nargs=4)
    ap.add_argument("--title", default="")
    a = ap.parse_args()
    try:
        lib = gdstk.read_gds(a.gds)
    except Exception as e:       # a missing or unreadable GDS is an error, never an empty plot
        sys.exit(f"plot_ota_core: cannot read {a.gds}: {e}")
    tops = lib.top_level()
    if len(tops) != 1:
        sys.exit(f"plot_ota_core: {a.gds} has {len(tops)} top cells")
    cell = tops[0]
    polys = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    if a.box:
        x0, y0, x1, y1 = a.box
    fig, ax = plt.subplots(figsize=(6.2, 6.2 * (y1 - y0) / (x1 - x0) + 0.5))
    for (layer, dt), name, color, alpha in STYLE:
        pts = [p.points for p in polys if p.layer == layer and p.datatype == dt]
        if pts:
            ax.add_collection(PolyCollection(pts, facecolors=color, edgecolors="none",
                                             alpha=alpha, label=name))
    for lab in cell.labels:
        if lab.layer == 70 and (a.box is None or (x0 <= lab.origin[0] <= x1 and y0 <= lab.origin[1] <= y1)):
            ax.text(lab.origin[0], lab.origin[1] + 0.6, lab.text, fontsize=4.5, rotation=90,
                    ha="center", va="bottom")
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1 + (4 if a.box is None else 0))
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_ylabel("um")
    ax.tick_params(labelsize=6)
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    ax.set_title(a.title or f"{cell.name} (drawn by layout/plot_ota_core.py)", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.png, dpi=a.dpi)


if __name__ == "__main__":
    main()
