#!/usr/bin/env python3
"""Saturation margins of ota_core's devices from node voltages (readable on the drawn core).

The device list (instance path, type, drain/gate/source/bulk nets, W, L, nf, m) is read from
the ip/ netlists by python/netlist.py, flattened below the bench's ota_core instance (the
instance line is read from the bench's deck, so the bench's own net names are used), so a
resize needs no edit here. For each MOS of ota_main, boost_n and boost_p:

    Vgs, Vds        from the node voltages that the bench wrote (|.| for PMOS)
    Vdsat           from the gm/ID tables of its device type at the corner (tables/), at that
                    |Vgs| and L, linear in L between the tabulated lengths and in |Vds|
                    between the tabulated drain voltages (clipped to their range)
    margin          |Vds| - Vdsat

and the least margin of each group is a figure: margin_main_mv, margin_bn_mv, margin_bp_mv.
The gm/ID tables are swept with source and bulk joined; a device whose source sits away from
its bulk (the cascodes, a cascoded tail) has a higher threshold in the circuit. Its Vdsat is
read at |Vgs| - dVth(|Vsb|), dVth from the threshold tables tables/vth_<device>_<corner>.csv
(BSIM's vth of a 5 um device against |Vsb| at |Vds| = 0.2 V, |Vgs| = 0.9 V, for each tabulated
L; written by `python3 python/opcheck.py vth-tables`, which runs ngspice with the kit's models
from $PDK_ROOT as python/gmid.py does).

Node voltages come from a wrdata file of an operating point (first line: the vector names,
v(node) or node; one row of values); the ground net 0 is 0 V.

Command line:
    opcheck.py vth-tables [--corner K ...] [--device D ...]
                                              writes the threshold tables (K as tt_27 ...)
    opcheck.py nodes DECK                     the nets the deck must write (one a line)
    opcheck.py check DECK FILE [--corner C] [--tag T]
                                              margins of one operating point, as figures
                                              margin_<group>_mv[_T]; exits 1 on any error
The corner defaults to $SIGNOFF_CORNER; its process and temperature come from
signoff/th.limits.toml. Functions for other posts: devices(), load_nodes(), margins(),
corner_table_key().
"""
import argparse
import bisect
import functools
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IP = os.path.join(ROOT, "ip")
TABLES = os.path.join(ROOT, "tables")
LIMITS = os.path.join(ROOT, "signoff", "th.limits.toml")
GROUPS = {"ota_main": "main", "boost_n": "bn", "boost_p": "bp"}
MOS_RE = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt)?$")
GROUND = {"0", "gnd", "vss!"}


class OpCheckError(RuntimeError):
    pass


# ---- netlists (read by python/netlist.py) -------------------------------------------------

@functools.lru_cache(maxsize=None)
def subckts(ip_dir=IP):
    """Every .subckt of the ip/ files: name -> netlist.Subckt."""
    try:
        return netlist.read_dir(ip_dir).subckts
    except netlist.NetlistError as e:
        raise OpCheckError(str(e)) from None


def _num(text):
    try:
        return netlist.number(text)
    except netlist.NetlistError:
        raise OpCheckError(f"size '{text}' is not a number") from None


def flatten(cell, path, port_nets, defs=None, group=None):
    """Flat MOS list below instance `path` of `cell` whose ports join `port_nets`."""
    defs = defs or subckts()
    if cell not in defs:
        raise OpCheckError(f"no .subckt {cell} in {IP}")
    ports = defs[cell].ports
    if len(ports) != len(port_nets):
        raise OpCheckError(f"{path}: {cell} has {len(ports)} ports, the instance joins {len(port_nets)}")
    netmap = dict(zip(ports, port_nets))

    def net(n):
        return netmap.get(n, f"{path}.{n}")
    out = []
    for el in defs[cell].elements:
        if not el.name.startswith("x"):
            continue
        name, nets, sub, params = el.name, el.nets, el.cell, el.params
        m = MOS_RE.match(sub)
        if sub.startswith("sky130_fd_pr__cap_mim"):
            out.append({"kind": "cap", "name": f"{path}.{name}", "cell": cell, "group": group,
                        "model": sub, "a": net(nets[0]), "b": net(nets[1]),
                        "w": params.get("w"), "l": params.get("l")})
        elif m:
            if len(nets) != 4:
                raise OpCheckError(f"{path}.{name}: a MOS with {len(nets)} nets")
            d, g, s, b = (net(n) for n in nets)
            out.append({"kind": "mos", "name": f"{path}.{name}", "cell": cell, "group": group,
                        "type": m.group(1), "lvt": bool(m.group(2)), "model": sub,
                        "d": d, "g": g, "s": s, "b": b,
                        "w": _num(params.get("w", "0")), "l": _num(params.get("l", "0")),
                        "nf": _num(params.get("nf", "1")), "m": _num(params.get("m", "1"))})
        elif sub in defs:
            out += flatten(sub, f"{path}.{name}", [net(n) for n in nets], defs,
                           GROUPS.get(sub, group))
    return out


def deck_instance(deck, cell="ota_core"):
    """(instance name, port nets) of the first instance of `cell` in a deck (its own lines,
    inside its subcircuits too; the files it includes are not read)."""
    if not os.path.isfile(deck):
        raise OpCheckError(f"deck {deck} not found")
    try:
        found = netlist.read(deck, includes=False, title=True).instances(cell)
    except netlist.NetlistError as e:
        raise OpCheckError(str(e)) from None
    if not found:
        raise OpCheckError(f"no instance of {cell} in {deck}")
    el = found[0][1]
    return el.name, el.nets


def devices(deck, cell="ota_core", kind="mos"):
    """The MOS (kind "mos") or MIM capacitors (kind "cap") of the deck's ota_core instance;
    the MOS of ota_main, boost_n and boost_p only."""
    inst, nets = deck_instance(deck, cell)
    flat = flatten(cell, inst, nets)
    if kind == "cap":
        return [d for d in flat if d["kind"] == "cap"]
    devs = [d for d in flat if d["kind"] == "mos" and d["group"] in GROUPS.values()]
    if not devs:
        raise OpCheckError(f"no MOS found in {cell}")
    return devs


def needed_nodes(devs):
    nodes = set()
    for d in devs:
        for k in "dgsb":
            if d[k] not in GROUND:
                nodes.add(d[k])
    return sorted(nodes)


# ---- node voltages -----------------------------------------------------------------------

def load_nodes(path):
    """{node: volts} from a one-row wrdata file (vector names in its first line)."""
    if not os.path.isfile(path):
        raise OpCheckError(f"node-voltage file {path} not found (did the operating point run?)")
    with open(path) as f:
        names = f.readline().split()
        rows = [ln.split() for ln in f if ln.strip()]
    if not rows:
        raise OpCheckError(f"{path} holds no values")
    vals = rows[-1]
    if len(vals) != len(names):
        raise OpCheckError(f"{path}: {len(names)} names, {len(vals)} values")
    out = {}
    for n, v in zip(names, vals):
        key = n.lower()
        m = re.fullmatch(r"v\((.*)\)", key)
        key = m.group(1) if m else key
        try:
            out[key] = float(v)
        except ValueError as e:
            raise OpCheckError(f"{path}: value '{v}' of {n} is not a number") from e
    for g in GROUND:
        out[g] = 0.0
    return out


# ---- tables ------------------------------------------------------------------------------

def corner_table_key(corner, limits=LIMITS):
    """'tt' -> 'tt_27' etc., from the corner's process and temperature in the limits file."""
    import tomllib
    if not os.path.isfile(limits):
        raise OpCheckError(f"limits file {limits} not found")
    with open(limits, "rb") as f:
        lim = tomllib.load(f)
    for c in lim.get("corner", []):
        if c["name"] == corner:
            t = float(c["temp"])
            ts = f"m{int(-t)}" if t < 0 else f"{int(t)}"
            return f"{c['process']}_{ts}"
    raise OpCheckError(f"unknown corner '{corner}' (not in {limits})")


@functools.lru_cache(maxsize=None)
def table(device, key):
    path = os.path.join(TABLES, f"{device}_{key}.csv")
    if not os.path.isfile(path):
        raise OpCheckError(f"gm/ID table {path} missing (python3 python/gmid.py --corner {key} "
                           f"--device {device})")
    data = np.loadtxt(path, delimiter=",", skiprows=2)
    out = {}
    for l_um in np.unique(data[:, 0]):
        sub = data[data[:, 0] == l_um]
        out[float(l_um)] = {float(v): (sub[sub[:, 1] == v][:, 2], sub[sub[:, 1] == v][:, 7])
                            for v in np.unique(sub[:, 1])}
    return out


def vdsat(device, key, vgs, vds, l_um):
    """Tabulated Vdsat at |Vgs|, |Vds| (clipped to the tabulated range) and L (linear)."""
    tab = table(device, key)
    lens = sorted(tab)
    if not lens[0] - 1e-9 <= l_um <= lens[-1] + 1e-9:
        raise OpCheckError(f"L = {l_um} um of {device} outside the table's {lens[0]}-{lens[-1]} um")

    def at_len(lv):
        per = tab[lv]
        vv = sorted(per)
        x = min(max(vds, vv[0]), vv[-1])
        i = min(max(bisect.bisect_left(vv, x), 1), len(vv) - 1)
        lo, hi = vv[i - 1], vv[i]

        def at_vds(v):
            g, s = per[v]
            if not g[0] - 1e-9 <= vgs <= g[-1] + 1e-9:
                raise OpCheckError(f"|Vgs| = {vgs:.3f} V of {device} outside its table")
            return float(np.interp(vgs, g, s))
        t = (x - lo) / (hi - lo)
        return (1 - t) * at_vds(lo) + t * at_vds(hi)
    j = bisect.bisect_left(lens, l_um)
    if j < len(lens) and abs(lens[j] - l_um) < 1e-9:
        return at_len(lens[j])
    lo, hi = lens[j - 1], lens[j]
    t = (l_um - lo) / (hi - lo)
    return (1 - t) * at_len(lo) + t * at_len(hi)


VTH_VSB = [round(0.05 * k, 2) for k in range(17)]      # 0 .. 0.8 V


def vth_deck(device, key, lengths):
    import gmid
    process, temp = gmid.CORNERS[key]
    sign = 1 if device.startswith("n") else -1
    lines = [f"* threshold against Vsb, {device} {key}", f".lib {gmid.KIT_LIB} {process}",
             f".temp {temp}", f"vg g 0 {sign * 0.9}", f"vd d 0 {sign * 0.2}", "vb b 0 0"]
    saves = []
    for i, length in enumerate(lengths):
        lines.append(f"xm{i} d g 0 b sky130_fd_pr__{device} w=5 l={length} nf=1 "
                     "ad=1.45 as=1.45 pd=10.58 ps=10.58")
        saves.append(f"@m.xm{i}.msky130_fd_pr__{device}[vth]")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "save " + " ".join(saves),
              f"dc vb 0 {-sign * VTH_VSB[-1]} {-sign * 0.05}", "wrdata vth.dat " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_vth_tables(keys, devices_):
    import shutil
    import subprocess
    import tempfile
    import gmid
    if shutil.which("ngspice") is None:
        raise OpCheckError("ngspice not found on PATH")
    for dev in devices_:
        lengths = gmid.DEVICES[dev][1]
        for key in keys:
            with tempfile.TemporaryDirectory(prefix="vth_") as work:
                with open(os.path.join(work, "vth.sp"), "w") as f:
                    f.write(vth_deck(dev, key, lengths))
                proc = subprocess.run(["ngspice", "-b", "vth.sp"], cwd=work, capture_output=True,
                                      text=True, timeout=600)
                datf = os.path.join(work, "vth.dat")
                if proc.returncode != 0 or "Error" in proc.stdout + proc.stderr or not os.path.isfile(datf):
                    raise OpCheckError(f"ngspice failed for {dev} {key}:\n{(proc.stdout + proc.stderr)[-2000:]}")
                data = np.loadtxt(datf, ndmin=2)
            path = os.path.join(TABLES, f"vth_{dev}_{key}.csv")
            with open(path, "w") as f:
                f.write(f"# generated by python/opcheck.py (python3 python/opcheck.py vth-tables "
                        f"--corner {key} --device {dev}); sky130A {dev}, corner {key}, BSIM vth "
                        "of a 5 um single finger at |Vds| 0.2 V, |Vgs| 0.9 V, in V\n")
                f.write("l_um,vsb,vth\n")
                for row in data:
                    for i, length in enumerate(lengths):
                        f.write(f"{length:g},{abs(row[0]):.3f},{abs(row[1 + i]):.5g}\n")
            print(f"wrote {path}")


@functools.lru_cache(maxsize=None)
def vth_table(device, key):
    path = os.path.join(TABLES, f"vth_{device}_{key}.csv")
    if not os.path.isfile(path):
        raise OpCheckError(f"threshold table {path} missing (python3 python/opcheck.py vth-tables "
                           f"--corner {key} --device {device})")
    data = np.loadtxt(path, delimiter=",", skiprows=2)
    return {float(l_um): (data[data[:, 0] == l_um][:, 1], data[data[:, 0] == l_um][:, 2])
            for l_um in np.unique(data[:, 0])}


def dvth(device, key, vsb, l_um):
    """Threshold rise at |Vsb| against Vsb = 0 (linear in L between the tabulated lengths)."""
    tab = vth_table(device, key)
    lens = sorted(tab)
    vsb = min(max(vsb, 0.0), VTH_VSB[-1])

    def at(lv):
        x, y = tab[lv]
        return float(np.interp(vsb, x, y) - np.interp(0.0, x, y))
    j = bisect.bisect_left(lens, l_um)
    if j < len(lens) and abs(lens[j] - l_um) < 1e-9:
        return at(lens[j])
    if j == 0 or j == len(lens):
        raise OpCheckError(f"L = {l_um} um outside the threshold table of {device}")
    lo, hi = lens[j - 1], lens[j]
    t = (l_um - lo) / (hi - lo)
    return (1 - t) * at(lo) + t * at(hi)


# ---- the check ---------------------------------------------------------------------------

def node_volts(volts, node):
    """A node's voltage, under its schematic name (xo.xmain.tail) or, on an extracted ota_core,
    its flattened name (xo.xmain_tail: the extraction joins the inner path with '_')."""
    if node in volts:
        return volts[node]
    parts = node.split(".")
    for i in range(len(parts) - 1, 0, -1):
        flat = ".".join(parts[:i]) + "." + "_".join(parts[i:])
        if flat in volts:
            return volts[flat]
    raise KeyError(node)


def margins(devs, volts, key):
    """Per-device rows and the least margin of each group [V]."""
    rows = []
    for d in devs:
        try:
            vd, vg, vs, vb = (node_volts(volts, d[k]) for k in "dgsb")
        except KeyError as e:
            raise OpCheckError(f"node {e.args[0]} of {d['name']} was not written by the bench") from None
        sign = 1.0 if d["type"] == "n" else -1.0
        vgs, vds, vsb = sign * (vg - vs), sign * (vd - vs), sign * (vs - vb)
        if vds < 0:                      # source and drain swap: the device conducts the other way
            vgs, vds, vsb = sign * (vg - vd), -vds, sign * (vd - vb)
        dev = f"{d['type']}fet_01v8" + ("_lvt" if d["lvt"] else "")
        shift = dvth(dev, key, vsb, d["l"]) if vsb > 0.005 else 0.0
        vgs_eff = vgs - shift
        if vgs_eff < 0.05:
            vdst = 0.0                   # off: no saturation voltage to keep
        else:
            vdst = vdsat(dev, key, vgs_eff, vds, d["l"])
        rows.append(dict(d, vgs=vgs, vds=vds, vsb=vsb, dvth=shift, vdsat=vdst, margin=vds - vdst))
    least = {}
    for g in GROUPS.values():
        grp = [r for r in rows if r["group"] == g]
        if not grp:
            raise OpCheckError(f"group {g} has no device")
        least[g] = min(grp, key=lambda r: r["margin"])
    return rows, least


def report(rows, least, tag="", out=sys.stdout):
    sfx = f"_{tag}" if tag else ""
    for r in rows:
        print(f"  op{sfx}: {r['name']:<22s} {r['group']:<4s} Vgs {r['vgs']:.3f} Vds {r['vds']:.3f} "
              f"Vsb {r['vsb']:.3f} dVth {r['dvth']:.3f} Vdsat {r['vdsat']:.3f} margin "
              f"{1000 * r['margin']:.1f} mV", file=out)
    for g, r in least.items():
        print(f"  least margin {g}{sfx}: {1000 * r['margin']:.1f} mV ({r['name']})", file=out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("vth-tables")
    a.add_argument("--corner", nargs="+", default=["tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125"])
    a.add_argument("--device", nargs="+",
                   default=["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"])
    a = sub.add_parser("nodes")
    a.add_argument("deck")
    a = sub.add_parser("check")
    a.add_argument("deck")
    a.add_argument("file")
    a.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    a.add_argument("--tag", default="")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "vth-tables":
            write_vth_tables(args.corner, args.device)
            return 0
        devs = devices(args.deck)
        if args.cmd == "nodes":
            print("\n".join(needed_nodes(devs)))
            return 0
        if not args.corner:
            raise OpCheckError("no corner: give --corner or set SIGNOFF_CORNER")
        key = corner_table_key(args.corner.split("_sample")[0])
        rows, least = margins(devs, load_nodes(args.file), key)
        report(rows, least, args.tag)
        sfx = f"_{args.tag}" if args.tag else ""
        for g, r in least.items():
            print(f"margin_{g}_mv{sfx} = {1000 * r['margin']:.2f}")
    except OpCheckError as e:
        print(f"opcheck: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
