#!/usr/bin/env python3
"""Plots the spectrum of the model's long SFDR record (the model bench's text file).

Usage: python3 python/plot_sfdr_model.py SPECTRUM.txt OUT.png [--run "the command that made it"]
SPECTRUM.txt is the text file that the model bench writes in its run folder. Lines starting with
'#' are comments; a comment "# name = value" gives a parameter (fs_hz, n, cycles). The first
other line names the columns (blanks or commas between them); every line after it holds numbers.
Two layouts are read:
  a spectrum   a column of power in dB (p_dbfs, dbfs, p_db or power_db) and a column of
               frequency (f_hz) or of bin numbers (bin, with fs_hz and n given);
  a record     a column of held samples (vod, x or sample), coherent (an integer number of
               input periods, cycles, in the record): its spectrum is taken here with
               python/spectrum.py (the tested code the sfdr bench uses), no window.
The tone is the largest bin but DC; SFDR is the tone over the largest other bin (a record's
SFDR is spectrum.py's). A missing file, an unknown layout, an unparsed line or too few points:
a message and exit status 1, no plot. Needs matplotlib (requirements-plot.txt).
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plotsave  # noqa: E402
import spectrum  # noqa: E402

POWER_COLS = ("p_dbfs", "dbfs", "p_db", "power_db")
FREQ_COLS = ("f_hz", "freq_hz")
SAMPLE_COLS = ("vod", "x", "sample")
PARAM = re.compile(r"^#\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpectrumFileError(Exception):
    pass


def read_table(path):
    """(column names, 2-D array, parameters) of the text file."""
    if not os.path.isfile(path):
        raise SpectrumFileError(f"{path} not found: the model bench's long record is not in "
                                "this run (no file, no plot)")
    params, names, rows = {}, None, []
    with open(path) as f:
        for no, line in enumerate(f, 1):
            s = line.strip()
            if not s:
                continue
            if s.startswith("#"):
                m = PARAM.match(s)
                if m:
                    params[m.group(1).lower()] = float(m.group(2))
                continue
            fields = [x for x in re.split(r"[,\s]+", s) if x]
            if names is None:
                names = [x.lower() for x in fields]
                continue
            try:
                vals = [float(x) for x in fields]
            except ValueError:
                raise SpectrumFileError(f"{path}:{no}: unparsed line: {s[:60]}") from None
            if len(vals) != len(names):
                raise SpectrumFileError(f"{path}:{no}: {len(vals)} fields, the header names "
                                        f"{len(names)}")
            rows.append(vals)
    if names is None or len(rows) < 16:
        raise SpectrumFileError(f"{path}: {len(rows)} data lines (at least 16 needed)")
    return names, np.array(rows), params


def pick(names, choices):
    for c in choices:
        if c in names:
            return names.index(c)
    return None


def spectrum_of(names, data, params, path):
    """(frequency in Hz or None, power in dB relative to the tone, fs or None, SFDR dB, source)."""
    ip = pick(names, POWER_COLS)
    if ip is not None:
        p_db = data[:, ip]
        jf = pick(names, FREQ_COLS)
        if jf is not None:
            f = data[:, jf]
        elif "bin" in names and "fs_hz" in params and "n" in params:
            f = data[:, names.index("bin")] * params["fs_hz"] / params["n"]
        else:
            raise SpectrumFileError(f"{path}: a power column but no f_hz column, nor bin with "
                                    "fs_hz and n given")
        keep = f > 0                                    # DC left out, as in spectrum.py
        f, p_db = f[keep], p_db[keep]
        k = int(np.argmax(p_db))
        others = np.delete(p_db, k)
        return f, p_db - p_db[k], params.get("fs_hz"), float(p_db[k] - np.max(others)), "spectrum"
    js = pick(names, SAMPLE_COLS)
    if js is None:
        raise SpectrumFileError(f"{path}: columns {names}: neither a power column "
                                f"{POWER_COLS} nor a sample column {SAMPLE_COLS}")
    x = data[:, js]
    n = len(x)
    try:
        p = spectrum.power_bins(x)
        cycles = int(params["cycles"]) if "cycles" in params else int(np.argmax(p[1:]) + 1)
        sfdr = spectrum.analyse(x, cycles)["sfdr_db"]
    except spectrum.SpectrumError as e:
        raise SpectrumFileError(f"{path}: {e}") from None
    p = p[1:]
    p_db = 10 * np.log10(np.maximum(p, 1e-300) / p[cycles - 1])
    fs = params.get("fs_hz")
    bins = np.arange(1, len(p) + 1)
    f = bins * fs / n if fs else None
    return f, p_db, fs, float(sfdr), f"record of {n} samples, {cycles} cycles"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spectrum_file")
    ap.add_argument("out")
    ap.add_argument("--run", default="", help="the command that made the record, named in the figure")
    args = ap.parse_args(argv)
    try:
        names, data, params = read_table(args.spectrum_file)
        f, p_db, fs, sfdr, src = spectrum_of(names, data, params, args.spectrum_file)
    except SpectrumFileError as e:
        print(f"plot_sfdr_model: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    if f is None:
        ax.plot(np.arange(1, len(p_db) + 1), p_db, "k-", lw=0.6)
        ax.set_xlabel("bin")
    else:
        ax.plot(f / 1e6, p_db, "k-", lw=0.6)
        ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("power relative to the tone (dB)")
    ax.set_ylim(max(-160, float(np.min(p_db)) - 5), 5)
    ax.grid(True, lw=0.3)
    ax.set_title(f"model's long record ({src}): SFDR {sfdr:.1f} dB", fontsize=9)
    cmd = "python3 python/plot_sfdr_model.py " + " ".join(sys.argv[1:] if argv is None else argv)
    plotsave.save(fig, args.out, cmd,
                  f"generated by python/plot_sfdr_model.py from {args.run or args.spectrum_file}",
                  f"generated by python/plot_sfdr_model.py from {args.spectrum_file}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
