#!/usr/bin/env python3
"""Writes the datasheet of th (docs/datasheet.md) from a sign-off run's output.

Reads:
  RUN/report.json, RUN/spec/values.csv   the track-and-hold's sign-off run (`signoff run
                                         signoff/th.toml`; default build/signoff/th): the status
                                         of each row (the spec check's items, its notes for the
                                         stretch rows) and its figure at each corner and sample
  CORE/report.json, CORE/spec/values.csv the drawn core's sign-off run (`signoff run
                                         signoff/ota_core.toml`; default build/signoff/ota_core):
                                         DRC, LVS, extraction, area and the core's own rows
  --schematic DIR                        optional: `signoff sim signoff/th.toml BENCH ... --corner
                                         tt --schematic --out DIR`, the schematic column at tt
  --noise DIR                            optional: `signoff sim signoff/th.toml noise --corner
                                         ff_hot --schematic --out DIR`, the hold noise by group
  --gs FILE                              optional: what `make gs CORNER=tt` printed
  the configurations (signoff/th.toml with its include, signoff/ota_core.toml) for each row's
  figure, limits, corners and words; signoff/pending for the pending rows' keys; ip/th_core.sp
  for the pins; rtl/th_clkgen.sv's header and benches/settle_src.inc for the phase timing;
  the PNG files in docs/ for their generators (their Software text); docs/design_notes.md, copied.

Every generated table says in its first line that it is generated, by this script, from which
run folder and command. The hand-written parts (what the IP is, the block diagram, the pins'
directions and levels) are carried here as text.

Missing input is an error with exit status 1 and no datasheet: no report.json or values.csv, a
report without its spec check, a row of the configuration that the report neither lists nor
gives a figure, a pin of th_core that the pin table does not describe, a timing header that
does not parse. A row that the report lists as failed or pending is printed with whatever
figure it has and marked so; a row with no figure says "no figure" and never gets one made up.
Optional inputs that are not given are marked "not in this run".

Usage: python3 python/datasheet.py [RUN] [--core CORE] [--schematic DIR] [--noise DIR]
                                   [--gs FILE] [--out docs/datasheet.md] [options]
"""
import argparse
import csv
import datetime
import json
import math
import os
import re
import struct
import sys
import tomllib
import zlib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "python/datasheet.py"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:[0-9.]+(?:[eE][-+]?[0-9]+)?|nan|inf))\s*$")


class DatasheetError(Exception):
    pass


# ---- reading ------------------------------------------------------------------------------

def rel(path):
    """A path as the project names it: relative to the project's root where it lies inside."""
    a = os.path.abspath(path)
    return os.path.relpath(a, ROOT) if a.startswith(ROOT + os.sep) else a


def proj(path):
    return path if os.path.isabs(path) else os.path.join(ROOT, path)


def load_config(path, _seen=None):
    """A signoff configuration with its includes: corners, specs (each tagged with the file it
    stands in), benches."""
    path = proj(path)
    _seen = _seen or set()
    if path in _seen:
        raise DatasheetError(f"{rel(path)} includes itself")
    _seen.add(path)
    if not os.path.isfile(path):
        raise DatasheetError(f"configuration {rel(path)} not found")
    try:
        with open(path, "rb") as f:
            doc = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"{rel(path)}: {e}") from None
    out = {"corners": [], "specs": [], "benches": [], "kind": doc.get("kind"), "_path": rel(path)}
    inc = doc.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        sub = load_config(p, _seen)
        for k in ("corners", "specs", "benches"):
            out[k] += sub[k]
        out["kind"] = out["kind"] or sub["kind"]
    out["corners"] += doc.get("corner", [])
    out["specs"] += [dict(s, _file=rel(path)) for s in doc.get("spec", [])]
    out["benches"] += doc.get("bench", [])
    return out


def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{rel(path)} not found: {rel(folder)} holds no sign-off report "
                             "(signoff run leaves one; signoff sim does not)")
    try:
        with open(path) as f:
            rep = json.load(f)
    except (OSError, json.JSONDecodeError) as e:
        raise DatasheetError(f"{rel(path)}: unreadable report: {e}") from None
    if not isinstance(rep.get("checks"), dict) or "spec" not in rep["checks"]:
        raise DatasheetError(f"{rel(path)} has no spec check")
    rep["_path"] = path
    rep["_mtime"] = os.path.getmtime(path)
    return rep


def read_values(folder):
    """spec/values.csv: {row: [(where, value, unit, netlist)]}."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{rel(path)} not found")
    out = {}
    with open(path, newline="") as f:
        rd = csv.reader(f)
        head = next(rd, None)
        if head is None or [h.strip() for h in head[:3]] != ["row", "where", "value"]:
            raise DatasheetError(f"{rel(path)}: header {head} is not row,where,value,...")
        for no, r in enumerate(rd, 2):
            if not r:
                continue
            if len(r) < 3:
                raise DatasheetError(f"{rel(path)}:{no}: unparsed line {r}")
            try:
                v = float(r[2])
            except ValueError:
                raise DatasheetError(f"{rel(path)}:{no}: value {r[2]!r} is not a number") from None
            out.setdefault(r[0], []).append((r[1], v, r[3] if len(r) > 3 else "",
                                             r[4] if len(r) > 4 else ""))
    return out


STRETCH_NOTE = re.compile(r"^stretch row (\S+), ([^:]+): (.*)$")


def spec_status(rep):
    """{row: (status, text)} from the spec check: its items, and its notes for stretch rows."""
    spec = rep["checks"]["spec"]
    out = {}
    for it in spec.get("items", []):
        if isinstance(it, dict) and "name" in it:
            out[it["name"]] = (str(it.get("status", "")), str(it.get("text", "")))
    for n in spec.get("notes", []):
        m = STRETCH_NOTE.match(str(n))
        if m and m.group(1) not in out:
            out[m.group(1)] = ("stretch " + m.group(2).strip(), m.group(3).strip())
    return out


def read_pending(path):
    """{key: reason} of the pending list (KEY, blanks, reason)."""
    path = proj(path)
    if not os.path.isfile(path):
        raise DatasheetError(f"pending list {rel(path)} not found")
    out = {}
    with open(path) as f:
        for line in f:
            if line.strip() and not line.startswith("#"):
                k, _, why = line.strip().partition(" ")
                out[k] = why.strip()
    return out


def bench_figures(folder):
    """name = number lines of a run folder's post.log, then run.log, then command.log (a command
    bench's output; the first print wins)."""
    out = {}
    for name in ("post.log", "run.log", "command.log"):
        p = os.path.join(folder, name)
        if os.path.isfile(p):
            with open(p, errors="replace") as f:
                for line in f:
                    m = FIGURE_LINE.match(line)
                    if m and m.group(1) not in out:
                        out[m.group(1)] = float(m.group(2))
    return out


def run_folders(run, bench):
    """{folder name: path} of a bench's run folders in a signoff output folder."""
    d = os.path.join(run, "spec", bench)
    if not os.path.isdir(d):
        return {}
    return {n: os.path.join(d, n) for n in sorted(os.listdir(d))
            if os.path.isdir(os.path.join(d, n))}


def ota_netlist(run):
    """How ota_core was simulated in a signoff output folder, from its netlists folder."""
    nl = os.path.join(run, "netlists")
    if not os.path.isdir(nl):
        return "not stated in the folder (no netlists/)"
    names = os.listdir(nl)
    if "ota_core.schematic.spice" in names:
        return "the schematic"
    if "ota_core.spice" in names:
        return "its extraction"
    return "not stated in the folder (no ota_core netlist)"


def png_text(path):
    """The tEXt chunks of a PNG ({keyword: text}); {} if it has none."""
    out = {}
    with open(path, "rb") as f:
        if f.read(8) != b"\x89PNG\r\n\x1a\n":
            raise DatasheetError(f"{rel(path)} is not a PNG")
        while True:
            head = f.read(8)
            if len(head) < 8:
                break
            n, kind = struct.unpack(">I4s", head)
            data = f.read(n)
            f.read(4)
            if kind == b"tEXt":
                k, _, v = data.partition(b"\0")
                out[k.decode("latin-1")] = v.decode("latin-1")
            elif kind == b"zTXt":
                k, _, v = data.partition(b"\0")
                out[k.decode("latin-1")] = zlib.decompress(v[1:]).decode("latin-1")
            elif kind == b"iTXt":
                k, _, rest = data.partition(b"\0")
                flag = rest[0]
                rest = rest[2:].split(b"\0", 2)[-1]
                out[k.decode("latin-1")] = (zlib.decompress(rest) if flag else rest).decode("utf-8")
            elif kind == b"IEND":
                break
    return out


# ---- formatting ---------------------------------------------------------------------------

def fmt(v):
    if v is None:
        return "no figure"
    if math.isnan(v) or math.isinf(v):
        return str(v)
    a = abs(v)
    if a >= 1000:
        return f"{v:.0f}"
    if a >= 100:
        return f"{v:.1f}"
    if a >= 0.01 or a == 0:
        return f"{v:.4g}"
    return f"{v:.3e}"


def limit_text(s):
    lo, hi = s.get("min"), s.get("max")
    u = f" {s['unit']}" if s.get("unit") else ""
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}{u}"
    if lo is not None:
        return f">= {lo:g}{u}"
    if hi is not None:
        return f"<= {hi:g}{u}"
    return "none"


def md_cell(s):
    return str(s).replace("|", "\\|").replace("\n", " ")


def table(head, rows):
    out = ["| " + " | ".join(md_cell(h) for h in head) + " |",
           "|" + "---|" * len(head)]
    out += ["| " + " | ".join(md_cell(c) for c in r) + " |" for r in rows]
    return out


# ---- the rows -----------------------------------------------------------------------------

class Run:
    """A signoff output folder: report (for a sign-off run), values, and how it was made."""

    def __init__(self, folder, command, need_report=True):
        self.folder = folder
        if not os.path.isdir(folder):
            raise DatasheetError(f"run folder {rel(folder)} not found")
        self.report = read_report(folder) if need_report else None
        self.values = read_values(folder)
        self.status = spec_status(self.report) if self.report else {}
        self.command = command
        self.netlist = ota_netlist(folder)

    def describe(self):
        s = f"`{self.command}` (folder {rel(self.folder)}, ota_core simulated as {self.netlist}"
        if self.report:
            when = datetime.datetime.fromtimestamp(self.report["_mtime"], datetime.timezone.utc)
            s += (f"; report.json of {when:%Y-%m-%d %H:%M} UTC, verdict "
                  f"{self.report.get('verdict', 'not stated')}, signoff {self.report.get('version', '?')}")
        return s + ")"

    def short(self):
        return f"`{self.command}`, {rel(self.folder)}"

    def figure(self, name):
        """A figure of the report ({'figures': {name: value}}), or None."""
        if not self.report:
            return None
        v = self.report.get("figures", {}).get(name)
        return float(v) if isinstance(v, (int, float)) else None


def split_where(where, corners):
    """(corner or None, condition) of a values.csv 'where': 'tt', 'ff_hot temp=125',
    'tt, sigma of 30 samples', 'the bounding box of ota_core'."""
    m = re.match(r"^([A-Za-z0-9_]+)[ ,]*(.*)$", where.strip())
    if m and m.group(1) in corners:
        return m.group(1), m.group(2).strip()
    return None, where.strip()


def cell_text(vals, samples):
    """One table cell from the values at one corner."""
    if not vals:
        return ""
    nums = [v for (_, v, _, _) in vals]
    conds = sorted({c for (c, _, _, _) in vals if c})
    if len(nums) == 1:
        return fmt(nums[0]) + (f" ({conds[0]})" if conds and samples else "")
    return f"{fmt(min(nums))} to {fmt(max(nums))} ({len(nums)} values)"


def row_status(s, run, pending, cfg_name):
    """(status words, figure-less?) of a row from the report, the pending list and its kind."""
    name = s["name"]
    st, text = run.status.get(name, (None, ""))
    words = {"pass": "met", "fail": "missed"}.get(st, st)
    key = f"{cfg_name}:spec:{name}"
    pend = next((k for k in pending if k == key or
                 (k.endswith("*") and key.startswith(k[:-1]))), None)
    if s.get("stretch"):
        goal = ""
        if st is not None and (s.get("min") is not None or s.get("max") is not None):
            # signoff's own words for a stretch row ("met on the schematic") name the netlist
            # kind of the whole run (schematic while any cell is undrawn); the tables' headings
            # say which netlist ota_core was, so only met or missed is kept here
            st_word = st.replace(" on the schematic", "")
            goal = {"pass": "stretch goal met", "fail": "stretch goal missed"}.get(
                st_word, st_word.replace("stretch ", "stretch goal "))
            goal = f" ({goal})"
        words = "reported, not gated" + goal
    if pend and st not in (None, "pass"):
        words = f"{words}, pending (pending list: {key})"
    return words, text


def gather(cfg, run, sch, pending, cfg_name, corners):
    """The table rows of every [[spec]]: label, limit, cells by corner, schematic, status."""
    rows, errors = [], []
    for s in cfg["specs"]:
        name = s["name"]
        vals = run.values.get(name, [])
        if name not in run.status and not vals:
            errors.append(f"row {name} ({s.get('figure')}) is neither in the report's spec check "
                          f"nor in {rel(os.path.join(run.folder, 'spec', 'values.csv'))}")
            continue
        by, other = {c: [] for c in corners}, []
        for (where, v, unit, nl) in vals:
            c, cond = split_where(where, corners)
            (by[c] if c else other).append((cond, v, unit, nl))
        status, text = row_status(s, run, pending, cfg_name)
        if not vals:
            status += (f"; {text}" if text.startswith("no figure") else
                       f"; no figure ({text})" if text else "; no figure")
        cells = [cell_text(by[c], s.get("samples")) for c in corners]
        if other:
            cells[0] = "; ".join(f"{fmt(v)} ({cond})" for (cond, v, _, _) in other)
        label = name
        at = s.get("at")
        if at:
            label += " (at " + ", ".join(f"{k} {v}" for k, v in at.items()) + ")"
        if s.get("samples"):
            label += f" ({s['samples']} samples" + (f", {s['statistic']}" if s.get("statistic") else "") + ")"
        schc = ""
        if sch is not None:
            sv = [(c2, v, u, n) for (w, v, u, n) in sch.values.get(name, [])
                  for (c, c2) in [split_where(w, corners)] if c == "tt"]
            bench = str(s.get("figure", "")).split(".")[0]
            if sv:
                schc = cell_text(sv, s.get("samples"))
            elif s.get("samples") and run_folders(sch.folder, bench) and \
                    not any("_sample_" in n for n in run_folders(sch.folder, bench)):
                schc = "no samples run"
            elif run_folders(sch.folder, bench):
                schc = "not measured"
            else:
                schc = "not run"
        rows.append({"spec": s, "label": label, "limit": limit_text(s), "cells": cells,
                     "sch": schc, "status": status, "text": text, "by": by, "other": other})
    if errors:
        raise DatasheetError("; ".join(errors))
    return rows


def rows_table(rows, corners, sch, first_line):
    head = ["row", "limit"] + corners + (["tt, schematic"] if sch is not None else []) + ["status"]
    body = [[r["label"], r["limit"]] + r["cells"] + ([r["sch"]] if sch is not None else [])
            + [r["status"]] for r in rows]
    return [first_line, ""] + table(head, body)


# ---- the hand-written parts ---------------------------------------------------------------

ABOUT = """\
th is a fully differential flip-around track-and-hold for the input of a 12-bit, 5 MS/s
converter, on SKY130 1.8 V devices (sky130A). Each side samples its input on a 1 pF capacitor
Cs (bottom-plate sampling through bootstrapped NMOS switches) and, in the hold, flips Cs around
a gain-boosted telescopic OTA (ota_core) into a 1 pF load: gain +1, full scale 1.2 Vpp
differential, input and output common mode VCM = 0.9 V. The OTA's NMOS and PMOS cascodes are
gain-boosted by two folded-cascode boosters, each with cross-coupled cap_mim_m3_1 capacitors C_U
across its inputs that place the booster's pole-zero doublet (Joshi, Shrimali and Sharma,
"Systematic design approach for a gain boosted telescopic OTA with cross-coupled capacitor",
sections 3 and 4). cmfb_sc holds the output common mode: a capacitive proportional path to the
tail's CMFB gate and a CM error amplifier whose input is sampled in the track and driven by
capacitors from the outputs in the hold (its offset sampled out each frame), a cascode mirror
fed by a 10 uA reference biases every block, and the phase generator th_clkgen (synthesisable
SystemVerilog) makes the four phases from a 160 MHz clock. ota_core is a block of its own, for
the 1.5-bit pipeline MDAC that follows."""

DIAGRAM = """\
            p1 (sw_boot)             p2 (sw_boot, flip)
 inp ──[sw_boot]──┬── Cs_p 1p ──┬─────────────────┐
                  └──[sw_boot]──┼─── outp ◄───────┤
                                │ xin_n      ┌──────────── ota_core ───────────┐
                 p1e ─[sw_boot]─┤ (top plate)│ ota_main  NMOS in, telescopic   │
                 vcmi           ├───────────►│ boost_n   PMOS-in FC, NMOS casc │──► outp ─┬─ CL 1p
                 p1e ─[sw_boot]─┤            │ boost_p   NMOS-in FC, PMOS casc │──► outn ─┼─ CL 1p
 inn ──[sw_boot]── Cs_n 1p ─────┘ xin_p      │ cu_pair×2 C_U, MIM, cross-coupl.│          │
                  (mirror of the p side)     └────────────▲────────────────────┘ [sw_boot p1] reset
                                                vcmfb ────┘◄── cmfb_sc (p1, p1e, p2, rst) ◄── outp, outn, vcm
 iref ─► bias ─► every bias voltage, vcmi (input-pair replica) and the xn, xp references
 clk, rst_n ─► th_clkgen (rtl) ─► p1, p1e, p2, rst ─► phase drivers in th_core"""

# th_core's pins (ip/th_core.sp, port order): direction, level, what the pin is
PINS = {
    "vdd": ("supply", "1.7 to 1.9 V (1.8 V typical)", "positive supply of every block"),
    "vss": ("supply", "0 V", "ground"),
    "inp": ("analog input", "VCM +/- 0.3 V (1.2 Vpp differential full scale with inn)",
            "positive input; sampled on Cs_p through a bootstrapped switch while p1 is high"),
    "inn": ("analog input", "VCM -/+ 0.3 V", "negative input"),
    "outp": ("analog output", "VCM +/- 0.3 V held, into 1 pF", "positive output; both outputs "
             "are shorted (0 V differential) in the track"),
    "outn": ("analog output", "VCM -/+ 0.3 V held, into 1 pF", "negative output"),
    "vcm": ("analog input", "0.9 V, from the converter's reference", "output and input common "
            "mode; cmfb_sc holds the outputs' mean at it"),
    "iref": ("current input", "10 uA into the pin (sunk to vss by bias)", "reference current "
             "of the bias mirror"),
    "p1": ("digital input", "0 / VDD", "track: sampling switches and output reset on"),
    "p1e": ("digital input", "0 / VDD", "early track: top-plate switches on; its fall is the "
            "sampling instant (bottom-plate sampling), before p1's"),
    "p2": ("digital input", "0 / VDD", "hold: flip switches on"),
    "rst": ("digital input", "0 / VDD", "reset: every phase low, bootstrap capacitors charge, "
            "the OTA inputs are held at vcmi and cmfb_sc's loop holds the outputs at VCM"),
}


def pins_section(th_core):
    path = proj(th_core)
    if not os.path.isfile(path):
        raise DatasheetError(f"{rel(path)} not found")
    try:
        sub = netlist.read(path, includes=False).subckts.get("th_core")
    except netlist.NetlistError as e:
        raise DatasheetError(str(e)) from None
    if sub is None:
        raise DatasheetError(f"{rel(path)} defines no th_core")
    ports = sub.ports
    missing = [p for p in ports if p not in PINS]
    extra = [p for p in PINS if p not in ports]
    if missing or extra:
        raise DatasheetError(f"th_core's ports in {rel(path)} ({' '.join(ports)}) differ from the "
                             f"datasheet's pin table: undescribed {missing}, not a port {extra}")
    body = [[p, *PINS[p]] for p in ports]
    return ([f"Generated by {GENERATOR}: the ports of th_core in their order in ip/th_core.sp "
             "(read there); directions and levels as the architecture gives them.", ""]
            + table(["pin", "direction", "level", "what it is"], body)
            + ["", "The phase inputs come from th_clkgen (rtl/th_clkgen.sv: clk, rst_n in; p1, "
               "p1e, p2, rst out) or from the converter's own phase generator at the same "
               "timing; th_core buffers each phase by two inverters before its switches."])


# ---- timing -------------------------------------------------------------------------------

def clkgen_timing(path):
    """(tick ns, frame ticks, {phase: (first, last) high tick}) from th_clkgen's header."""
    path = proj(path)
    if not os.path.isfile(path):
        raise DatasheetError(f"{rel(path)} not found")
    with open(path) as f:
        head = "".join(ln for ln in f if ln.startswith("//"))
    m = re.search(r"one tick = ([0-9.]+) ns, one frame = (\d+) ticks", head)
    ph = dict((n, (int(a), int(b))) for n, a, b in re.findall(r"(p1e|p1|p2)\s+high ticks (\d+)\.\.(\d+)", head))
    clk = re.search(r"clk = (\d+) x fs \(([0-9.]+) MHz at fs = ([0-9.]+) MS/s\)", head)
    if not m or set(ph) != {"p1", "p1e", "p2"} or not clk:
        raise DatasheetError(f"{rel(path)}: its header does not give the tick, the frame and the "
                             "high ticks of p1, p1e and p2 in the form the datasheet reads")
    return float(m.group(1)), int(m.group(2)), ph, clk.groups()


def bench_timing(path, tick, frame_ns=200.0, start=200.0):
    """{phase: (first, last) high tick} of benches/settle_src.inc's pulse sources, in ticks
    from the first frame's start (200 ns)."""
    path = proj(path)
    if not os.path.isfile(path):
        raise DatasheetError(f"{rel(path)} not found")
    src = {"p1": "vp1a", "p1e": "vp1ea", "p2": "vp2a"}
    out = {}
    with open(path) as f:
        text = f.read()
    for ph, name in src.items():
        m = re.search(rf"^{name}\s+\S+\s+\S+\s+pulse\(([^)]*)\)", text, re.M)
        if not m:
            raise DatasheetError(f"{rel(path)}: no pulse source {name} for {ph}")
        f_ = [float(x.rstrip("n")) for x in m.group(1).split()]
        td, tr, tf, pw = f_[2], f_[3], f_[4], f_[5]
        first = (td - start) / tick
        last = (td + tr + pw - start) / tick - 1
        out[ph] = (first, last)
    return out


def timing_section(clkgen, src):
    tick, frame, ph, (mult, fclk, fs) = clkgen_timing(clkgen)
    wave = []
    ruler = "".join(str(t // 10) if t % 10 == 0 else " " for t in range(frame))
    ruler2 = "".join(str(t % 10) for t in range(frame))
    wave.append(f"tick  {ruler}")
    wave.append(f"      {ruler2}")
    for n in ("p1", "p1e", "p2"):
        a, b = ph[n]
        wave.append(f"{n:<5} " + "".join("‾" if a <= t <= b else "_" for t in range(frame)))
    wave.append("rst   " + "_" * frame + "  (high only in reset: rst_n low, then until the "
                "3rd clk edge after rst_n rises)")
    bt = bench_timing(src, tick)
    rows = []
    for n in ("p1", "p1e", "p2"):
        a, b = ph[n]
        ba, bb = bt[n]
        same = abs(ba - a) < 1e-6 and abs(bb - b) < 1e-6
        rows.append([n, f"{a}..{b}", f"{(b - a + 1) * tick:g}", f"{ba:g}..{bb:g}",
                     "the same" if same else "DIFFERS"])
    out = [f"Generated by {GENERATOR} from the header of rtl/th_clkgen.sv (clk = {mult} x fs, "
           f"{fclk} MHz at fs = {fs} MS/s; one tick {tick:g} ns; a frame of {frame} ticks) and "
           "from the pulse sources of benches/settle_src.inc (the benches' phases). One character "
           "a tick; ‾ high.", "", "```"] + wave + ["```", ""]
    out += table(["phase", "high ticks (th_clkgen)", "high (ns)", "high ticks (benches)",
                  "benches against th_clkgen"], rows)
    out += ["", f"p2 is low for one whole tick before p1 and p1e rise and after p1 falls: the "
            f"phases never overlap. p1e falls one tick before p1 (the sampling instant). The hold "
            f"lasts {(ph['p2'][1] - ph['p2'][0] + 1)} ticks "
            f"({(ph['p2'][1] - ph['p2'][0] + 1) * tick:g} ns); the settling rows count from p2's "
            "50 % point at th_core's pin. rst_n low asserts rst at once and drops every phase; "
            "the first phase after its release is p1 (track), followed by a full frame."]
    return out


# ---- sections from the runs ---------------------------------------------------------------

def conditions_section(cfg):
    body = []
    for c in cfg["corners"]:
        rc = " / ".join(str(c[k]) for k in ("res", "cap") if k in c) or "typical"
        body.append([c["name"], c.get("process", ""), f"{c.get('vdd', '')} V", f"{c.get('temp', '')} C", rc])
    temps = [c["temp"] for c in cfg["corners"] if "temp" in c]
    vdds = [c["vdd"] for c in cfg["corners"] if "vdd" in c]
    return ([f"Generated by {GENERATOR} from the corners of {cfg['_path']} (with its includes).",
             ""]
            + table(["corner", "process", "VDD", "temperature", "resistors / capacitors"], body)
            + ["", f"Operating range: {min(temps):g} to {max(temps):g} C, VDD {min(vdds):g} to "
               f"{max(vdds):g} V; every row holds at every corner unless the table says otherwise "
               "(the snr rows at 125 C at each). Input common mode and VCM 0.9 V; full scale 1.2 "
               "Vpp differential; iref 10 uA; 5 MS/s (frame 200 ns); Cs 1 pF and a load of 1 pF a "
               "side."])


def pair_section(rows_by, corners, a, b, run, what, sch=None):
    """settle beside settle_cu0 at each corner."""
    ra, rb = rows_by.get(a), rows_by.get(b)
    if ra is None or rb is None:
        return [f"{what}: not in this run (row {a if ra is None else b} is not in the configuration)."]
    body = []
    for c in corners:
        va = [v for (_, v, _, _) in ra["by"][c]]
        vb = [v for (_, v, _, _) in rb["by"][c]]
        if len(va) == 1 and len(vb) == 1:
            d = f"{va[0] - vb[0]:+.2f}"
        else:
            d = ""
        body.append([c, cell_text(ra["by"][c], None) or "no figure",
                     cell_text(rb["by"][c], None) or "no figure", d])
    out = ([f"Generated by {GENERATOR} from {run.short()}: rows {a} and {b} at each corner.",
            ""] + table(["corner", f"{a} (ns), with C_U", f"{b} (ns), C_U = 0",
                         f"{a} - {b} (ns)"], body))
    out += ["", f"{b} has no drawn variant: its bench simulates ota_core_cu0 (ota_core's "
            "sub-blocks as schematics, its two cu_pair instances left out; benches/noise_cu0.inc) "
            f"in every run, while {a} simulates ota_core as the run does ({run.netlist})."]
    if sch is not None:
        sv = [v for (w, v, _, _) in sch.values.get(a, []) if split_where(w, corners)[0] == "tt"]
        if len(sv) == 1:
            out[-1] += (f" On the schematic at tt ({sch.short()}) {a} is {fmt(sv[0])} ns: "
                        "the like-for-like comparison with C_U = 0.")
    return out


def one_row_line(rows_by, name, run, what):
    r = rows_by.get(name)
    if r is None:
        return f"- {what}: not in this run (no row {name} in the configuration)."
    vals = [(c, cond, v) for c, lst in r["by"].items() for (cond, v, _, _) in lst]
    vals += [(None, cond, v) for (cond, v, _, _) in r["other"]]
    if not vals:
        st = r["status"]
        return f"- {what} (row {name}): {st if 'no figure' in st else 'no figure; ' + st}."
    unit = r["spec"].get("unit", "")
    txt = "; ".join(f"{fmt(v)} {unit} ({', '.join(x for x in (c, cond) if x)})" for c, cond, v in vals)
    return f"- {what} (row {name}, {r['status']}): {txt}; from {run.short()}."


def prefixed_rows(rows, prefix):
    return [r for r in rows if str(r["spec"].get("figure", "")).startswith(prefix + ".")]


def bench_section(rows, corners, run, bench, title):
    """The rows of a bench that another part of the project builds (model, flow)."""
    own = prefixed_rows(rows, bench)
    folders = run_folders(run.folder, bench)
    out = []
    if own:
        out += [f"Generated by {GENERATOR} from {run.short()}: the rows whose figure is the "
                f"{bench} bench's.", ""]
        out += table(["row", "limit", "value (where)", "status"],
                     [[r["label"], r["limit"],
                       "; ".join([f"{c}: {t}" for c, t in zip(corners, r["cells"]) if t]) or "no figure",
                       r["status"]] for r in own])
    else:
        out.append(f"{title}: not in this run (the configuration has no row on the {bench} bench).")
    if folders:
        out += ["", f"Every figure the {bench} bench printed (its run folders under "
                f"{rel(os.path.join(run.folder, 'spec', bench))}):", ""]
        body = []
        for n, p in folders.items():
            figs = bench_figures(p)
            body.append([n, ", ".join(f"{k} = {fmt(v)}" for k, v in figs.items()) or
                         "none (no name = value line in post.log, run.log or command.log)"])
        out += table(["run", "figures"], body)
    else:
        out += ["", f"The {bench} bench's run folders: not in this run."]
    return out


def noise_section(noise_dir, command):
    if not noise_dir:
        return ["Hold noise by contributor: not in this run (no --noise folder given: it needs "
                "`signoff sim signoff/th.toml noise --corner ff_hot --schematic`)."]
    folders = run_folders(noise_dir, "noise")
    if not folders:
        raise DatasheetError(f"{rel(noise_dir)} holds no noise run folder (spec/noise/...)")
    out = []
    for n, p in folders.items():
        figs = bench_figures(p)
        groups = [(k[3:-3], v) for k, v in figs.items() if k.startswith("nz_") and k.endswith("_v2")
                  and k != "nz_flicker_v2"]
        if "p_hold_v2" not in figs or not groups:
            raise DatasheetError(f"{rel(p)}: no p_hold_v2 or no contributor group in post.log "
                                 "(a void run, or ota_core not the schematic)")
        ph = figs["p_hold_v2"]
        body = [[g, f"{v:.3e}", f"{100 * v / ph:.1f}"] for g, v in groups]
        body.append(["P_hold (all of the hold)", f"{ph:.3e}", "100"])
        if "nz_flicker_v2" in figs:
            body.append(["of it flicker (1/f), all devices", f"{figs['nz_flicker_v2']:.3e}",
                         f"{100 * figs['nz_flicker_v2'] / ph:.1f}"])
        if "p_samp_v2" in figs:
            body.append(["sampled 2kT/Cs (1 + Cp/Cs)", f"{figs['p_samp_v2']:.3e}", ""])
        out += [f"Generated by {GENERATOR} from `{command}` (run folder {rel(p)}, post.log of "
                f"python/noise_post.py): snr_db {fmt(figs.get('snr_db'))} dB (an estimate from "
                f".noise plus kT/C), Cp {fmt(figs.get('cp_ff'))} fF a side.", ""]
        out += table(["contributor group", "V2, differential output", "% of P_hold"], body)
        out.append("")
    return out


def gs_section(gs_file, run, rows_by, corners):
    out = []
    for side in ("n", "p"):
        r = rows_by.get(f"doublet_ratio_{side}")
        if r:
            out.append(f"- f_zd/f_u of boost_{side}'s doublet from its own loop (row "
                       f"doublet_ratio_{side}, boost bench, {r['limit']}, {r['status']}): "
                       + ", ".join(f"{c} {t}" for c, t in zip(corners, r["cells"]) if t)
                       + f"; from {run.short()}.")
        else:
            out.append(f"- doublet_ratio_{side}: not in this run (no such row in the configuration).")
    out.append("")
    if not gs_file:
        out.append("G(s)'s own prediction (`make gs`): not in this run (no --gs file given).")
        return out
    if not os.path.isfile(gs_file):
        raise DatasheetError(f"--gs {rel(gs_file)} not found")
    with open(gs_file, errors="replace") as f:
        text = f.read().rstrip("\n")
    keep = [ln for ln in text.splitlines() if not ln.startswith(("signoff sim", "rm -rf", "row ",
                                                                  "Not a sign-off", "python3 ",
                                                                  "make", "-"))
            and not re.match(r"^\s*--", ln) and not re.match(r"^\s*\S+ \S+( mismatch)?: \S+=", ln)]
    if not any("f_zd" in ln for ln in keep):
        raise DatasheetError(f"--gs {rel(gs_file)} holds no doublet (f_zd): not the output of make gs")
    out += [f"Generated by {GENERATOR}: what python/gs_op.py printed as `make gs CORNER=tt` runs it "
            f"(G(s) from the schematic's operating point, beside the doublets of the ac and boost "
            f"benches on the schematic at tt), as saved in {rel(gs_file)}, without the sims' own "
            "lines:", "", "```"] + keep + ["```"]
    return out


# figures the benches print beside their rows, compared at tt: (bench, figure, words)
BENCH_FIGURES = [
    ("ac", "f_u_mhz", "unity-gain frequency f_u, open loop, 1.5 pF a side (MHz)"),
    ("ac", "gain_pm03_db", "DC gain with the outputs at +/-0.3 V a side (dB)"),
    ("loop", "f_c_mhz", "crossover of the main loop at the flip-around factor (MHz)"),
    ("boost", "f_zd_n_mhz", "boost_n's doublet zero f_zd, own loop (MHz)"),
    ("boost", "f_zd_p_mhz", "boost_p's doublet zero f_zd, own loop (MHz)"),
    ("settle", "slew_ns", "end of slewing of the 0.8 V step, after p2 (ns)"),
    ("settle", "rec_over_slew", "booster recovery over slewing time"),
    ("noise", "p_hold_v2", "hold noise P_hold at 125 C (V2)"),
]


def bench_pairs_section(run, sch, corner="tt"):
    """Figures that the benches print beside their rows, at tt, in both runs."""
    def get(r, bench, name):
        if r is None:
            return "not run"
        folders = run_folders(r.folder, bench)
        f = next((p for n, p in folders.items() if n == corner or n.startswith(corner + "_temp")), None)
        if f is None:
            return "not run"
        v = bench_figures(f).get(name)
        return "no figure" if v is None else fmt(v)
    body = [[f"{b}.{n}", w, get(run, b, n)] + ([get(sch, b, n)] if sch else [])
            for b, n, w in BENCH_FIGURES]
    head = ["figure", "what it is", f"{corner}, sign-off run"] + ([f"{corner}, schematic"] if sch else [])
    return ([f"Generated by {GENERATOR} from the benches' post.log and run.log in the run folders "
             f"at {corner} of {run.short()}" + (f" and {sch.short()}" if sch else "") +
             ": figures printed beside the rows, gating nothing.", ""] + table(head, body))


def core_section(core, core_cfg, pending):
    rep = core.report
    out = [f"Generated by {GENERATOR} from {core.describe()}.", ""]
    body = []
    for chk in ("drc", "lvs", "pex"):
        c = rep["checks"].get(chk)
        if c is None:
            raise DatasheetError(f"{rel(rep['_path'])} has no {chk} check")
        items = "; ".join(f"{it.get('name')}: {it.get('text')}" for it in c.get("items", []))
        body.append([chk, c.get("status", ""), items or "no item"])
    out += table(["check", "status", "what it found"], body)
    area = core.figure("ota_core.area_um2")
    out += ["", f"Area of the drawn ota_core (figure ota_core.area_um2, its bounding box): "
            f"{fmt(area)} um2." if area is not None else
            "Area of the drawn ota_core: no figure ota_core.area_um2 in the report."]
    corners = [c["name"] for c in core_cfg["corners"]]
    rows = gather(core_cfg, core, None, pending, "ota_core", corners)
    out += ["", f"Generated by {GENERATOR} from {core.short()}: the rows on the core alone.", ""]
    out += table(["row", "limit"] + corners + ["status"],
                 [[r["label"], r["limit"]] + r["cells"] + [r["status"]] for r in rows])
    return out


def ci_time_section(path, command):
    """What python/ci_time.py printed for the sign-off run's folders: time by bench, corner
    and sample, in core-minutes."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{rel(path)} not found")
    with open(path) as f:
        text = f.read().strip()
    if "core_minutes_total = " not in text:
        raise DatasheetError(f"{rel(path)} holds no core_minutes_total line")
    body = [l if not l.startswith("#") else "#" * 2 + l for l in text.splitlines()]
    return ([f"Generated by {GENERATOR} from `{command}` ({rel(path)}): the time of every "
             f"simulation run of the sign-off run above, by bench, corner and sample.", ""]
            + body)


def design_notes_section(path="docs/design_notes.md"):
    """The hand-written design notes below their title, each heading one level down."""
    p = proj(path)
    if not os.path.isfile(p):
        raise DatasheetError(f"{rel(p)} not found")
    with open(p) as f:
        lines = f.read().strip("\n").splitlines()
    if lines and lines[0].startswith("# "):
        lines = "\n".join(lines[1:]).strip("\n").splitlines()
    return ([f"Copied by {GENERATOR} from {rel(p)}: hand-written notes, not generated from this "
             "run.", ""] + ["#" + ln if ln.startswith("##") else ln for ln in lines])


PLOTS = [
    ("settle_tt.png", "the settle bench's record at tt: the whole transient and the measured "
     "hold's error against the 0.01 % band"),
    ("settle_cu0_tt.png", "the measured hold at tt with C_U (settle) and with C_U = 0 "
     "(settle_cu0)"),
    ("gs_tt.png", "open-loop |G| and phase of ota_core at tt: G(s) against ngspice (ac bench)"),
    ("sfdr_model_tt.png", "spectrum of the model's long SFDR record"),
    ("noise_ff_hot.png", "hold noise by contributor at ff_hot, 125 C"),
    ("ota_core_layout.png", "the drawn ota_core"),
]


def plots_section(docs, run_folders_named):
    out = []
    for name, what in PLOTS:
        p = os.path.join(docs, name)
        if not os.path.isfile(p):
            out += [f"- {what}: not drawn for this run (no {rel(p)}).", ""]
            continue
        txt = png_text(p)
        gen = txt.get("Software") or txt.get("Description")
        if not gen:
            out += [f"- {what} ({name}): the PNG names no generator; left out.", ""]
            continue
        stale = ""
        if "ota_core_layout" not in name and not any(rf in gen + txt.get("Description", "")
                                                     for rf in run_folders_named):
            stale = (" It names none of this datasheet's run folders: it may come from another "
                     "run.")
        out += [f"![{what}]({name})", "", f"{what[0].upper() + what[1:]}: {gen}, "
                f"{os.path.getsize(p) // 1024} kB.{stale}", ""]
    return out


# ---- the whole ----------------------------------------------------------------------------

def build(args):
    cfg = load_config(args.config)
    core_cfg = load_config(args.core_config)
    pending = read_pending(args.pending)
    corners = [c["name"] for c in cfg["corners"]]
    if not corners:
        raise DatasheetError(f"{args.config} names no corner")
    run = Run(args.run, args.run_command or f"signoff run {rel(args.config)}")
    cfg_name = run.report.get("name") or os.path.splitext(os.path.basename(args.config))[0]
    core = Run(args.core, args.core_command or f"signoff run {rel(args.core_config)}")
    sch = None
    if args.schematic:
        benches = sorted(os.listdir(os.path.join(args.schematic, "spec"))) \
            if os.path.isdir(os.path.join(args.schematic, "spec")) else []
        benches = [b for b in benches if os.path.isdir(os.path.join(args.schematic, "spec", b))]
        sch = Run(args.schematic, args.schematic_command or
                  f"signoff sim {rel(args.config)} {' '.join(benches)} --corner tt --schematic "
                  f"--out {rel(args.schematic)}", need_report=False)
        if sch.netlist != "the schematic":
            raise DatasheetError(f"--schematic {rel(args.schematic)}: ota_core was simulated as "
                                 f"{sch.netlist}, not the schematic")
    rows = gather(cfg, run, sch, pending, cfg_name, corners)
    rows_by = {r["spec"]["name"]: r for r in rows}
    locked = [r for r in rows if r["spec"]["_file"].endswith(".limits.toml")]
    own = [r for r in rows if r not in locked]
    model_flow = prefixed_rows(own, "model") + prefixed_rows(own, "flow")
    own = [r for r in own if r not in model_flow]

    src_line = (f"Generated by {GENERATOR} from the sign-off run {run.describe()}"
                + (f" and, in the schematic column, {sch.describe()}" if sch else "")
                + "; statuses from the report's spec check, figures from its spec/values.csv. "
                "Do not edit: rerun the generator.")
    noise_cmd = args.noise_command or (f"signoff sim {rel(args.config)} noise --corner ff_hot "
                                       f"--schematic --out {rel(args.noise)}" if args.noise else "")

    md = [f"<!-- Generated by {GENERATOR} from {rel(args.run)} and {rel(args.core)}: do not edit; "
          "rerun `make datasheet`. -->",
          "# th: gain-boosted flip-around track-and-hold, datasheet", "",
          "## What it is", "", ABOUT, "",
          "## Block diagram", "", "```", DIAGRAM, "```", "",
          "## Pins", ""] + pins_section(args.th_core) + [
          "", "## Operating conditions", ""] + conditions_section(cfg) + [
          "", "## Phase timing", ""] + timing_section(args.clkgen, args.settle_src) + [
          "", "## Figures at every corner", "",
          "Each cell is the row's figure at that corner (a mismatch row: the range over its "
          "samples, or its statistic); the status is the report's for the row as a whole. "
          "Corners as in Operating conditions. Stretch and reported rows gate nothing.", "",
          "### The specification's rows", ""] + rows_table(locked, corners, sch, src_line) + [
          "", "### The project's own rows (design review and architecture budgets)", ""] + \
        rows_table(own, corners, sch, src_line) + [
          "", "## Key figures", ""]
    md += ["### Settling with C_U and with C_U = 0", ""]
    md += pair_section(rows_by, corners, "settle", "settle_cu0", run, "settle against settle_cu0", sch)
    md += ["", "### Bench figures beside the rows at tt", ""]
    md += bench_pairs_section(run, sch)
    md += ["", "### Offset, area, power", ""]
    md += [one_row_line(rows_by, "offset", run, "Input-referred offset before any trim, sigma of "
                        "the mismatch run"),
           one_row_line(rows_by, "area", run, "Area of the drawn ota_core"),
           one_row_line(rows_by, "power", run, "Supply power while converting a full-scale input")]
    a = core.figure("ota_core.area_um2")
    md.append(f"- Area from the drawn core's own sign-off (figure ota_core.area_um2): {fmt(a)} um2; "
              f"from {core.short()}."
              if a is not None else "- Area from the drawn core's own sign-off: no figure "
              "ota_core.area_um2 in its report.")
    md += ["", "### Doublet placement (G(s) and the boost bench)", ""]
    md += gs_section(args.gs, run, rows_by, corners)
    md += ["", "### The model's figures", ""]
    md += bench_section(rows, corners, run, "model", "The model's rows (model.settle_err_pct, "
                        "long-record SFDR and SNR)")
    md += ["", "### The phase generator's flow (slack, DRC, cell count)", ""]
    md += bench_section(rows, corners, run, "flow", "The flow's rows")
    if model_flow:
        md += [""]
    md += ["", "### Hold noise by contributor", ""]
    md += noise_section(args.noise, noise_cmd)
    if args.ci_time:
        md += ["", "## Sign-off time", ""] + ci_time_section(args.ci_time, args.ci_time_command)
    md += ["", "## Design notes by block", ""] + design_notes_section()
    md += ["", "## The drawn core", ""] + core_section(core, core_cfg, pending)
    md += ["", "## Plots", "", "Each plot's line names its generator and the run it was drawn "
           "from, as the PNG's own text states them.", ""]
    named = [rel(f) for f in (args.run, args.schematic, args.noise, args.core) if f]
    named += [os.path.abspath(f) for f in (args.run, args.schematic, args.noise, args.core) if f]
    md += plots_section(args.docs, named)
    return "\n".join(md).rstrip("\n") + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "th"),
                    help="the track-and-hold's sign-off output folder (default build/signoff/th)")
    ap.add_argument("--core", default=os.path.join(ROOT, "build", "signoff", "ota_core"),
                    help="the drawn core's sign-off output folder (default build/signoff/ota_core)")
    ap.add_argument("--schematic", help="signoff sim ... --corner tt --schematic output folder")
    ap.add_argument("--noise", help="signoff sim ... noise --corner ff_hot --schematic output folder")
    ap.add_argument("--gs", help="a file holding what `make gs CORNER=tt` printed")
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "datasheet.md"))
    ap.add_argument("--docs", default=None, help="folder of the plots (default: the --out file's)")
    ap.add_argument("--config", default="signoff/th.toml")
    ap.add_argument("--core-config", default="signoff/ota_core.toml")
    ap.add_argument("--pending", default="signoff/pending")
    ap.add_argument("--th-core", default="ip/th_core.sp")
    ap.add_argument("--clkgen", default="rtl/th_clkgen.sv")
    ap.add_argument("--settle-src", default="benches/settle_src.inc")
    ap.add_argument("--run-command", help="the command that made RUN (default: signoff run CONFIG)")
    ap.add_argument("--core-command")
    ap.add_argument("--schematic-command")
    ap.add_argument("--noise-command")
    ap.add_argument("--ci-time", help="a file holding what python/ci_time.py printed for RUN and CORE")
    ap.add_argument("--ci-time-command", default="python3 python/ci_time.py")
    args = ap.parse_args(argv)
    args.docs = args.docs or os.path.dirname(os.path.abspath(args.out))
    try:
        text = build(args)
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as f:
        f.write(text)
    print(f"wrote {rel(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
