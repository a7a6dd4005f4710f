#!/usr/bin/env python3
"""gm/ID tables of the sky130 1.8 V devices from ngspice sweeps of the kit's models.

For each device, corner and channel length a single-finger device of width W_UM is swept in
Vgs at a few drain voltages (source and bulk at 0; the PMOS is swept with negative voltages),
and the operating-point quantities are written per unit width:

    gm_id   = gm / ID               [1/V]
    id_w    = ID / W                [A/um]
    gmro    = gm / gds              intrinsic gain
    ft      = gm / (2 pi Cgg)       [Hz]
    vdsat   = BSIM Vdsat            [V]
    cgg_w   = Cgg / W               [F/um]

Usage: python3 python/gmid.py [--out tables] [--corner tt_27 ss_m40 ss_125] [--device nfet_01v8 ...]
Writes tables/<device>_<corner>.csv, whose first line names this generator and its command.
"""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A", "libs.tech", "combined", "sky130.lib.spice")
CORNERS = {"tt_27": ("tt", 27.0), "tt_125": ("tt", 125.0), "ss_m40": ("ss", -40.0), "ss_125": ("ss", 125.0),
           "ff_m40": ("ff", -40.0), "ff_125": ("ff", 125.0)}
DEVICES = {"nfet_01v8": (+1, [0.15, 0.25, 0.5, 1.0, 2.0]),
           "pfet_01v8": (-1, [0.15, 0.25, 0.5, 1.0, 2.0]),
           "nfet_01v8_lvt": (+1, [0.35, 0.5, 1.0, 2.0]),
           "pfet_01v8_lvt": (-1, [0.35, 0.5, 1.0, 2.0])}
W_UM = 5.0
VDS = [0.1, 0.2, 0.45, 0.9]
VGS_STEP = 0.025
QUANTITIES = ["id", "gm", "gds", "vdsat", "cgg"]


class GmidError(RuntimeError):
    pass


def deck_text(device, corner, lengths, vds):
    process, temp = CORNERS[corner]
    sign, _ = DEVICES[device]
    lines = [f"* gm/ID sweep {device} {corner} vds={vds}",
             f".lib {KIT_LIB} {process}", f".temp {temp}",
             "vg g 0 0", f"vd d 0 {sign * vds}"]
    ad = 0.29 * W_UM
    pd = 2 * (W_UM + 0.29)
    saves = []
    for i, length in enumerate(lengths):
        lines.append(f"xm{i} d g 0 0 sky130_fd_pr__{device} w={W_UM} l={length} nf=1 "
                     f"ad={ad:.4f} as={ad:.4f} pd={pd:.4f} ps={pd:.4f}")
        for q in QUANTITIES:
            saves.append(f"@m.xm{i}.msky130_fd_pr__{device}[{q}]")
    stop = sign * 1.8
    step = sign * VGS_STEP
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"dc vg 0 {stop} {step}",
              "wrdata sweep.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sweep(device, corner, lengths, vds, ngspice="ngspice"):
    if shutil.which(ngspice) is None:
        raise GmidError(f"{ngspice} not found on PATH")
    if not os.path.isfile(KIT_LIB):
        raise GmidError(f"kit library not found: {KIT_LIB}")
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        with open(os.path.join(work, "sweep.sp"), "w") as f:
            f.write(deck_text(device, corner, lengths, vds))
        proc = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=work, capture_output=True,
                              text=True, timeout=600)
        log = proc.stdout + proc.stderr
        data_file = os.path.join(work, "sweep.dat")
        if proc.returncode != 0 or "Error" in log or not os.path.isfile(data_file):
            raise GmidError(f"ngspice failed for {device} {corner} vds={vds}:\n{log[-2000:]}")
        data = np.loadtxt(data_file, skiprows=1)
    vgs = np.abs(data[:, 0])
    per_len = {}
    for i, length in enumerate(lengths):
        cols = data[:, 1 + i * len(QUANTITIES): 1 + (i + 1) * len(QUANTITIES)]
        per_len[length] = dict(zip(QUANTITIES, (np.abs(cols[:, k]) for k in range(len(QUANTITIES)))))
    return vgs, per_len


def table_rows(vgs, per_len, vds):
    rows = []
    for length, q in per_len.items():
        for k in range(len(vgs)):
            idd, gm, gds, vdsat, cgg = (q[n][k] for n in QUANTITIES)
            if idd < 1e-12 or gm <= 0 or cgg <= 0:
                continue
            rows.append((length, vds, vgs[k], gm / idd, idd / W_UM, gm / gds if gds > 0 else float("inf"),
                         gm / (2 * np.pi * cgg), vdsat, cgg / W_UM))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="tables")
    ap.add_argument("--corner", nargs="+", default=["tt_27", "ss_m40", "ss_125"])
    ap.add_argument("--device", nargs="+", default=["nfet_01v8", "pfet_01v8"])
    args = ap.parse_args(argv)
    for c in args.corner:
        if c not in CORNERS:
            ap.error(f"unknown corner '{c}' (known: {', '.join(CORNERS)})")
    for d in args.device:
        if d not in DEVICES:
            ap.error(f"unknown device '{d}' (known: {', '.join(DEVICES)})")
    os.makedirs(args.out, exist_ok=True)
    command = "python3 python/gmid.py --corner " + " ".join(args.corner) + " --device " + " ".join(args.device)
    try:
        for device in args.device:
            lengths = DEVICES[device][1]
            for corner in args.corner:
                rows = []
                for vds in VDS:
                    vgs, per_len = run_sweep(device, corner, lengths, vds)
                    rows += table_rows(vgs, per_len, vds)
                path = os.path.join(args.out, f"{device}_{corner}.csv")
                with open(path, "w") as f:
                    f.write(f"# generated by python/gmid.py ({command}); sky130A {device}, "
                            f"corner {corner}, W = {W_UM} um single finger, |Vds| and |Vgs| in V\n")
                    f.write("l_um,vds,vgs,gm_id,id_w_a_per_um,gmro,ft_hz,vdsat,cgg_f_per_um\n")
                    for r in rows:
                        f.write(",".join(f"{v:.5g}" for v in r) + "\n")
                print(f"wrote {path} ({len(rows)} rows)")
    except (GmidError, subprocess.TimeoutExpired) as e:
        print(f"gmid: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
