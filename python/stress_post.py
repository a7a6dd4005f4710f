#!/usr/bin/env python3
"""Post script of the stress bench: the largest voltage across any device of sw_boot.

Reads the device list of ip/sw_boot.sp (every MOS: name, drain, gate, source, bulk) and the
records stress_<k>.dat (k = 1..9) that the deck writes in its run folder ($SIGNOFF_DIR), one a
switch instance, with a column x<k>_<net> for every net of the cell (vss is 0). For each
device it takes the largest |Vgs|, |Vgd| and |Vds| over the record and prints

    stress_max_v   = the largest of them over every device of every instance [V]
    stress_<dev>_v = the same for each device (over the nine instances)

and names the device, pair and instance of the largest. The switches must also work while
stressed: at the end of every on phase the output is within 50 mV of the input (the 20 kohm pull
against Ron of 0.1-0.7 kohm), and at the end of every off phase within 50 mV of its pull source
B (the switch opened): stress_fail = the number of phases that miss.
A net of a device with no column, a
missing record or an unreadable line is an error (non-zero exit), never a zero.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
N_INST = 9


def devices(path):
    """MOS devices of the sw_boot subcircuit: {name: (d, g, s, b)} (python/netlist.py reads it)."""
    sub = netlist.read(path, includes=False).subckts.get("sw_boot")
    if sub is None:
        raise ValueError(f"no .subckt sw_boot in {path}")
    out = {}
    for el in sub.elements:
        if el.name.startswith("x") and re.match(r"sky130_fd_pr__[np]fet", el.cell):
            if len(el.nets) != 4:
                raise ValueError(f"{el.where()}: MOS {el.name} with {len(el.nets)} nets")
            out[el.name] = tuple(el.nets)
    if not out:
        raise ValueError(f"no MOS device found in .subckt sw_boot of {path}")
    return out


def load(path, k):
    if not os.path.isfile(path):
        raise ValueError(f"record {path} not found (did the transient run?)")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    cols = {}
    for i, n in enumerate(names):
        m = re.fullmatch(rf"x{k}_(\w+)", n.lower())
        if m:
            cols[m.group(1)] = data[:, i]
    if not cols:
        raise ValueError(f"record {path} has no x{k}_ columns (has {names[:4]} ...)")
    cols["vss"] = np.zeros(len(data))
    cols["time"] = data[:, 0]
    return cols


ON_START, PERIOD, ON_TIME, N_PER = 20e-9, 200e-9, 100e-9, 4
PULL = {1: 0.4, 2: 1.4, 3: 1.4, 4: 0.4, 5: 1.4, 6: 1.4, 7: 0.4, 8: 1.4, 9: 1.4}


def phase_misses(t, v, k):
    """Phases whose end finds the switch in the wrong state."""
    miss = 0
    for p in range(N_PER):
        t_on_end = ON_START + p * PERIOD + ON_TIME - 1e-9
        t_off_end = ON_START + (p + 1) * PERIOD - 1e-9
        if t_off_end > t[-1]:
            raise ValueError(f"record of instance {k} ends before phase {p} does")
        vin, vout = (float(np.interp(t_on_end, t, v[n])) for n in ("in", "out"))
        if abs(vout - vin) > 0.05:
            miss += 1
        if abs(float(np.interp(t_off_end, t, v["out"])) - PULL[k]) > 0.05:
            miss += 1
    return miss


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        devs = devices(os.path.join(ROOT, "ip", "sw_boot.sp"))
        worst, where, fails = 0.0, None, 0
        per_dev = {name: 0.0 for name in devs}
        for k in range(1, N_INST + 1):
            v = load(os.path.join(folder, f"stress_{k}.dat"), k)
            fails += phase_misses(v["time"], v, k)
            for name, (d, g, s, _b) in devs.items():
                for net in (d, g, s):
                    if net not in v:
                        raise ValueError(f"net {net} of {name} has no column in stress_{k}.dat")
                for pair, a, b in (("gs", g, s), ("gd", g, d), ("ds", d, s)):
                    x = float(np.max(np.abs(v[a] - v[b])))
                    per_dev[name] = max(per_dev[name], x)
                    if x > worst:
                        worst, where = x, (name, pair, k)
    except ValueError as e:
        print(f"stress_post: {e}", file=sys.stderr)
        return 1
    for name, x in per_dev.items():
        print(f"stress_{name}_v = {x:.4f}")
    print(f"largest: {where[0]} V{where[1]} in instance {where[2]}")
    print(f"stress_max_v = {worst:.4f}")
    print(f"stress_fail = {fails}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
