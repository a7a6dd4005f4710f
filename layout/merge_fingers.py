#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's extraction of ota_core into m copies, for simulation.

Magic extracts every finger of a multi-finger device (and every copy of an m device) as a
device of its own: the drawn ota_core holds about 800 MOS fingers against about 90 devices in
its schematic, and a settle run on that netlist takes four times the schematic's time. Fingers
in parallel are the same device drawn apart, so this script writes them back as one instance
with m = mult = N (ngspice's multiplier, and the kit's mismatch scaled as for N devices):

    group key   model, gate, bulk, the unordered pair {drain, source}, w, l
    merged      the group's first finger's drain and source; per copy the mean of the group's
                ad, as, pd, ps (a finger whose drain and source are the other way round gives
                its ad, pd to the source side), so the total junction area and perimeter stay
    kept        every other line (capacitors, the MIM devices, the subcircuit lines) as it is

The capacitance of the extraction is not touched. Usage:
    merge_fingers.py EXTRACTED.spice OUT.spice
Exits non-zero on a missing or unparsable netlist, or when a MOS line lacks w, l, ad, as, pd
or ps.
"""
import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


class MergeError(Exception):
    pass


def logical_lines(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise MergeError("continuation line with no line before it")
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def parse_mos(line):
    """(name, d, g, s, b, model, params) of an X line whose model is a kit MOS, else None."""
    tok = line.split()
    if len(tok) < 6 or not tok[0].lower().startswith("x"):
        return None
    pos = [t for t in tok[1:] if "=" not in t]
    if len(pos) != 5 or not MOS.match(pos[4]):
        return None
    params = {}
    for t in tok[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
    for k in ("w", "l", "ad", "as", "pd", "ps"):
        if k not in params:
            raise MergeError(f"MOS line lacks {k}: {line}")
    if "m" in params or "mult" in params or "nf" in params:
        raise MergeError(f"MOS line already has m, mult or nf (not Magic's form): {line}")
    return tok[0], pos[0], pos[1], pos[2], pos[3], pos[4], params


def merge(text):
    lines = logical_lines(text)
    groups, order, out = {}, [], []
    for ln in lines:
        m = parse_mos(ln)
        if m is None:
            out.append(("line", ln))
            continue
        name, d, g, s, b, model, p = m
        key = (model, g, b, frozenset((d, s)), p["w"], p["l"])
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                           "w": p["w"], "l": p["l"], "n": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            out.append(("mos", key))
        grp = groups[key]
        same = (d == grp["d"])
        grp["n"] += 1
        grp["ad"] += float(p["ad"] if same else p["as"])
        grp["as"] += float(p["as"] if same else p["ad"])
        grp["pd"] += float(p["pd"] if same else p["ps"])
        grp["ps"] += float(p["ps"] if same else p["pd"])
    n_in = sum(groups[k]["n"] for k in order)
    res = [f"* merged by layout/merge_fingers.py: {n_in} MOS fingers into {len(order)} instances"]
    for kind, item in out:
        if kind == "line":
            res.append(item)
            continue
        g = groups[item]
        n = g["n"]
        res.append(f"{g['name']} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']} "
                   f"ad={g['ad'] / n:.6g} pd={g['pd'] / n:.6g} as={g['as'] / n:.6g} "
                   f"ps={g['ps'] / n:.6g} w={g['w']} l={g['l']}"
                   + (f" m={n} mult={n}" if n > 1 else ""))
    return "\n".join(res) + "\n", n_in, len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        try:
            text = open(argv[1]).read()
        except OSError as e:
            raise MergeError(f"cannot read {argv[1]}: {e}")
        if ".subckt" not in text.lower():
            raise MergeError(f"{argv[1]} holds no subcircuit")
        merged, n_in, n_out = merge(text)
        if n_in == 0:
            raise MergeError(f"{argv[1]} holds no kit MOS device")
    except MergeError as e:
        print(f"merge_fingers: {e}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(merged)
    print(f"merge_fingers: {n_in} MOS fingers into {n_out} instances: {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
