#!/usr/bin/env python3
"""Writes docs/sweeps.md, the record of the longer runs behind the sign-off benches' choices
(make sweeps: the warmup bench at every corner and over the mismatch samples; the sfdr bench's
record against a longer and finer one), from the folders that `signoff sim` left.

Each FOLDER is an --out folder of `signoff sim`: FOLDER/spec/BENCH/POINT/post.log holds the
post script's "name = value" lines. The command that made a folder is given beside it as
FOLDER=COMMAND. A folder without post.log for a bench it should hold is an error (no figure is
made up).

Usage: sweeps_md.py --out docs/sweeps.md --warmup DIR=CMD [--warmup DIR=CMD ...]
                    --sfdr-long DIR=CMD --sfdr DIR=CMD
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


class SweepError(RuntimeError):
    pass


def figures(folder):
    """The run folder's "name = value" figures (its post.log first: datasheet.bench_figures)."""
    if not os.path.isfile(os.path.join(folder, "post.log")):
        raise SweepError(f"{folder}/post.log not found (did the run finish?)")
    return datasheet.bench_figures(folder)


def points(folder, bench):
    d = os.path.join(folder, "spec", bench)
    if not os.path.isdir(d):
        raise SweepError(f"{d} not found: the folder holds no run of {bench}")
    names = sorted(os.listdir(d))
    if not names:
        raise SweepError(f"{d} is empty")
    return {n: figures(os.path.join(d, n)) for n in names}


def split(arg):
    if "=" not in arg:
        raise SweepError(f"{arg}: expected FOLDER=COMMAND")
    folder, cmd = arg.split("=", 1)
    return folder, cmd


def fmt(v):
    return "-" if v is None else f"{v:.2f}"


def warmup_section(runs):
    out = ["## Warm-up (warmup bench)", "",
           "The settle bench's timing with 12 warm-up frames (benches/warmup.sp). For each hold k "
           "from the third: the largest change of the held value and of the output CM at the "
           "hold's end against hold k - 2, in uV, over the corner's run or over all its samples; "
           "first quiet hold: the first hold from which both stay under 10 uV (the worst of the "
           "samples). The settle benches take nw = 8 and read holds 4-7.", ""]
    for folder, cmd in runs:
        pts = points(folder, "warmup")
        groups = {}
        for name, f in pts.items():
            corner = name.split("_sample_")[0] if "_sample_" in name else name
            key = corner + (" (samples)" if "_sample_" in name else "")
            groups.setdefault(key, []).append(f)
        out.append(f"Run: `{cmd}` ({folder}).")
        out.append("")
        holds = sorted({int(k.split("_")[-1]) for fs in groups.values() for f in fs for k in f
                        if k.startswith("dcm_uv_")})
        head = ["point", "runs"] + [f"hold {k}: dvod / dcm" for k in holds] + ["first quiet hold"]
        out.append("| " + " | ".join(head) + " |")
        out.append("|" + "---|" * len(head))
        for key in sorted(groups, key=lambda k: (CORNERS.index(k.split(" ")[0])
                                                 if k.split(" ")[0] in CORNERS else 9, k)):
            fs = groups[key]
            cells = []
            for k in holds:
                dv = [f.get(f"dvod_uv_{k}") for f in fs]
                dc = [f.get(f"dcm_uv_{k}") for f in fs]
                if any(v is None for v in dv + dc):
                    raise SweepError(f"{folder}: {key} lacks hold {k}'s figures")
                cells.append(f"{max(dv):.1f} / {max(dc):.1f}")
            quiet = [f.get("first_quiet_hold") for f in fs]
            q = "none" if any(v is None for v in quiet) else str(int(max(quiet)))
            out.append("| " + " | ".join([key, str(len(fs))] + cells + [q]) + " |")
        out.append("")
    return out


def sfdr_section(long_run, short_run):
    (lf, lc), (sf, sc) = long_run, short_run
    lp, sp = points(lf, "sfdr_long"), points(sf, "sfdr")
    out = ["## SFDR record (sfdr against sfdr_long)", "",
           "The sfdr bench takes records of 32 holds (fin = 15/32 fs) after 8 and 16 warm-up "
           "frames at a 0.247 ns maximum step; sfdr_long one record of 64 holds (fin = 31/64 fs) "
           "after 14 frames at 0.097 ns, as the sfdr bench did before.", "",
           f"Runs: `{sc}` ({sf}); `{lc}` ({lf}).", "",
           "| point | sfdr_db, 32 holds | sfdr_db, 64 holds | power_mw, 32 / 64 | cm_mv, 32 / 64 |",
           "|---|---|---|---|---|"]
    for p in sorted(set(lp) & set(sp)):
        a, b = sp[p], lp[p]
        for f, what in ((a, sf), (b, lf)):
            if "sfdr_db" not in f:
                raise SweepError(f"{what}: {p} printed no sfdr_db")
        out.append(f"| {p} | {fmt(a.get('sfdr_db'))} | {fmt(b.get('sfdr_db'))} | "
                   f"{fmt(a.get('power_mw'))} / {fmt(b.get('power_mw'))} | "
                   f"{a.get('cm_mv', 0):.3f} / {b.get('cm_mv', 0):.3f} |")
    if len(out) == 7:
        raise SweepError("no point is in both sfdr runs")
    out.append("")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--warmup", action="append", default=[])
    ap.add_argument("--sfdr-long")
    ap.add_argument("--sfdr")
    a = ap.parse_args(argv)
    try:
        md = ["# Sweeps: generated by python/sweeps_md.py (make sweeps)", "",
              "From the `signoff sim` folders named below; not part of CI. Each table names the "
              "command that made it.", ""]
        if a.warmup:
            md += warmup_section([split(x) for x in a.warmup])
        if a.sfdr_long or a.sfdr:
            if not (a.sfdr_long and a.sfdr):
                raise SweepError("--sfdr-long and --sfdr go together")
            md += sfdr_section(split(a.sfdr_long), split(a.sfdr))
        if len(md) == 4:
            raise SweepError("nothing to write: give --warmup or --sfdr-long and --sfdr")
    except SweepError as e:
        print(f"sweeps_md: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write("\n".join(md))
    print(f"sweeps_md: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
