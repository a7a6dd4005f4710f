#!/usr/bin/env python3
"""G(s) of ota_core at a corner, from the devices' operating point: the design run of gs.py.

Runs outside the sign-off, on the schematic only (device reads @m... do not exist on a drawn
core): Python writes one ngspice deck with the kit's models from $PDK_ROOT (the files the
sign-off includes for the corner: process, res and cap corners, temperature and VDD from
signoff/th.limits.toml), ip/ota_core.sp and ip/bias.sp, in the ac bench's DC set-up (each
input's DC path 1 GH from the opposite output plus V(vcmi) - V(vcm), a DC-only servo holding
the output CM at VCM, 1.5 pF a side), takes the operating point and reads every device's gm,
gmbs, gds, capacitances and every MIM capacitor. The lumped values of gs.ota_network follow
from the netlist's topology (python/opcheck.py parses ip/): the input pair drains into xn, the
NMOS cascode runs from xn to the output, the PMOS cascode from xp, each booster's input device
drains into its fold node P and its cascode joins P to the booster output. Capacitances:
Cgs = -cgs + cgso, Cgd = -cgd + cgdo, Cgb = -cgb + cgbo, Cdb = capbd, Csb = capbs (BSIM4's
intrinsic cgg excludes the overlaps); each lands at ground, on a bridge between two model
nodes, or cross-coupled (a capacitor to the opposite half) as the network has it.

Prints the prediction: f_u, PM, each booster's f_zd, f_pd, gamma, f_zd/f_u, k_r, gamma of
eq. (18), n = C_U/C_La and the C_U that puts f_zd at --ratio x f_u.

With --ac and --boost (the folders of an ac and a boost bench run at the same corner, each
holding the post script's post.log, e.g. build/gs/ac_tt/spec/ac/tt after `signoff sim
signoff/th.toml ac --corner tt --schematic --out build/gs/ac_tt`; `make gs` runs both), the
doublets are printed side by side: G(s)'s, each booster's own loop (boost bench: roots of
1 + T and 1 + T_null) and the rational fit of the ac bench's response (its pairs carry no
booster's name: each booster takes the pair whose pole lies nearest G(s)'s pole in log
frequency).

Usage: python3 python/gs_op.py [--corner tt] [--ratio 1.75] [--beta 0.9] [--json FILE]
                               [--ac RUN_FOLDER] [--boost RUN_FOLDER]
Unknown corner, a missing post.log or figure, or any ngspice error: a message and exit
status 1, no figure.
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gs  # noqa: E402
import opcheck  # noqa: E402

ROOT = opcheck.ROOT
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
CLOAD = 1.5e-12          # the ac bench's load a side
PARAMS = ["gm", "gmbs", "gds", "id", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo",
          "capbd", "capbs", "vdsat", "vds", "vgs"]
INST = "xo"
PORTS = ("vdd 0 inp inn outp outn vcmfb gn_p gn_n gn_p gn_n gp_p gp_n gp_p gp_n vref_n vref_p "
         "vb_tail vb_p vb_n vb_pc vb_nc").split()


class GsOpError(RuntimeError):
    pass


def corner(name, limits=opcheck.LIMITS):
    with open(limits, "rb") as f:
        lim = tomllib.load(f)
    for c in lim.get("corner", []):
        if c["name"] == name:
            return c
    raise GsOpError(f"unknown corner '{name}' (not in {limits})")


def header(c):
    res = {"high": "high", "low": "low"}.get(c.get("res", ""), "nom")
    cap = {"high": "high", "low": "low"}.get(c.get("cap", ""), "nom")
    rc = {"nom": "typical"}
    p = c["process"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in (f"continuous/parameters_fet_{p}.spice", f"continuous/parameters_res_{res}.spice",
              f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
              "continuous/models_fet.spice", "continuous/models_bjt.spice",
              "continuous/models_diodes.spice", "continuous/models_resistors.spice",
              "continuous/models_capacitors.spice", f"corners/{p}.spice",
              f"corners/{p}/specialized_cells.spice",
              f"rescap/res_{rc.get(res, res)}__cap_{rc.get(cap, cap)}.spice",
              f"rescap/res_{rc.get(res, res)}__cap_{rc.get(cap, cap)}__lin.spice"):
        path = os.path.join(PDK, f)
        if not os.path.isfile(path):
            raise GsOpError(f"kit file {path} not found")
        lines.append(f".include {path}")
    lines += [f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return lines


def deck_text(c, mos, caps):
    ip = os.path.join(ROOT, "ip")
    lines = [f"* gs_op: operating point of ota_core at {c['name']}"] + header(c) + [
        f".include {ip}/ota_core.sp", f".include {ip}/bias.sp",
        "vdd vdd 0 {vdd}", "iref vdd iref 10u", "vcm vcm 0 0.9",
        "xb vdd 0 iref vcmi vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc vb_cmref bias",
        f"{INST} " + " ".join(PORTS) + " ota_core",
        f"clp outp 0 {CLOAD}", f"cln outn 0 {CLOAD}",
        "bfp fp 0 v = v(outn) + v(vcmi) - v(vcm)", "bfn fn 0 v = v(outp) + v(vcmi) - v(vcm)",
        "lfp fp inp 1e9", "lfn fn inn 1e9",
        "bcm cms 0 v = v(vb_cmref) + 100 * (0.5 * (v(outp) + v(outn)) - v(vcm))",
        "lcm cms vcmfb 1e9", "ccm vcmfb 0 1",
        ".control", "set num_threads=1", "op", "echo GSOP_BEGIN"]
    for d in mos:
        base = f"@m.{d['name']}.m{d['model']}"
        lines.append("print " + " ".join(f"{base}[{p}]" for p in PARAMS))
    for d in caps:
        lines.append(f"print @c.{d['name']}.c1[capacitance]")
    lines.append("print v(outp) v(outn) v(vcm) v(inp) v(inn) v(vcmi)")
    lines += ["echo GSOP_END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_op(c, mos, caps):
    if shutil.which("ngspice") is None:
        raise GsOpError("ngspice not found on PATH")
    with tempfile.TemporaryDirectory(prefix="gs_op_") as work:
        with open(os.path.join(work, "op.sp"), "w") as f:
            f.write(deck_text(c, mos, caps))
        proc = subprocess.run(["ngspice", "-b", "op.sp"], cwd=work, capture_output=True,
                              text=True, timeout=600)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0 or re.search(r"^\s*Error", log, re.M) or "GSOP_END" not in log:
        raise GsOpError(f"ngspice failed:\n{log[-3000:]}")
    if re.search(r"transient op", log, re.I):
        raise GsOpError("the operating point fell back to a transient op")
    vals = {}
    for m in re.finditer(r"^(\S+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def read_devices(vals, mos, caps):
    devs = []
    for d in mos:
        base = f"@m.{d['name']}.m{d['model']}"
        e = dict(d)
        for p in PARAMS:
            k = f"{base}[{p}]".lower()
            if k not in vals:
                raise GsOpError(f"{k} missing in the ngspice output")
            e[p] = vals[k]
        e["Cgs"] = -e["cgs"] + e["cgso"]
        e["Cgd"] = -e["cgd"] + e["cgdo"]
        e["Cgb"] = -e["cgb"] + e["cgbo"]
        e["Cdb"], e["Csb"] = e["capbd"], e["capbs"]
        devs.append(e)
    cl = []
    for d in caps:
        k = f"@c.{d['name']}.c1[capacitance]"
        if k not in vals:
            raise GsOpError(f"{k} missing in the ngspice output")
        cl.append(dict(d, c=vals[k]))
    return devs, cl


# ---- topology --------------------------------------------------------------------------

def half_nets(devs, inp):
    """Flat nets of the half circuit driven from input net `inp`."""
    main = [d for d in devs if d["group"] == "main"]
    m1 = [d for d in main if d["g"] == inp]
    if not m1:
        raise GsOpError(f"no input device on {inp}")
    xn = m1[0]["d"]
    m3 = [d for d in main if d["s"] == xn and d["type"] == "n"]
    if len(m3) != 1:
        raise GsOpError(f"expected one NMOS cascode on {xn}, found {len(m3)}")
    out, gn = m3[0]["d"], m3[0]["g"]
    m5 = [d for d in main if d["d"] == out and d["type"] == "p"]
    if len(m5) != 1:
        raise GsOpError(f"expected one PMOS cascode on {out}, found {len(m5)}")
    xp, gp = m5[0]["s"], m5[0]["g"]
    nets = {"in": inp, "xn": xn, "out": out, "xp": xp, "gn": gn, "gp": gp}
    for grp, x, g, key in (("bn", xn, gn, "pn"), ("bp", xp, gp, "pp")):
        b = [d for d in devs if d["group"] == grp]
        casc = [d for d in b if d["d"] == g]
        for d in b:
            if d["g"] == x and any(c["s"] == d["d"] for c in casc):
                nets[key] = d["d"]
                break
        else:
            raise GsOpError(f"no input device of {grp} that drives a cascode into {g}")
    roles = {"m1": m1, "m3": m3[0], "m5": m5[0]}
    return nets, roles


def lump(devs, caps, cload=CLOAD):
    """The named values of gs.ota_network (half circuit of the inp side)."""
    P, rp = half_nets(devs, "inp")
    N, _ = half_nets(devs, "inn")
    node_of = {v: k for k, v in P.items()}
    neg_of = {v: k for k, v in N.items()}
    ground_c = {k: 0.0 for k in ("xn", "out", "xp", "gn", "pn", "gp", "pp")}
    bridge, cross, unplaced = {}, {}, []

    def add_cap(a, b, c, who):
        for x, y in ((a, b), (b, a)):
            if x not in node_of or node_of[x] == "in":
                continue
            nx = node_of[x]
            if y in node_of:
                key = tuple(sorted((nx, node_of[y])))
                bridge.setdefault(key, {})[who] = c
            elif y in neg_of:
                key = (nx, neg_of[y])
                cross[key] = cross.get(key, 0.0) + c
            else:
                ground_c[nx] += c
    for d in devs:
        tag = d["name"]
        add_cap(d["g"], d["s"], d["Cgs"], tag + ":gs")
        add_cap(d["g"], d["d"], d["Cgd"], tag + ":gd")
        add_cap(d["g"], d["b"], d["Cgb"], tag + ":gb")
        add_cap(d["d"], d["b"], d["Cdb"], tag + ":db")
        add_cap(d["s"], d["b"], d["Csb"], tag + ":sb")
    for d in caps:
        add_cap(d["a"], d["b"], d["c"], d["name"])
    ground_c["out"] += cload
    bsum = {k: sum(v.values()) for k, v in bridge.items()}
    named = {("in", "xn"): "C_gd1", ("gn", "xn"): "C_gs3", ("gn", "out"): "C_gd3",
             ("gp", "xp"): "C_gs5", ("gp", "out"): "C_gd5", ("pn", "xn"): "n:C_GDa",
             ("pp", "xp"): "p:C_GDa"}
    main = {"C_X": ground_c["out"], "C_C": ground_c["xn"], "C_Cp": ground_c["xp"]}
    bn = {"C_P": ground_c["pn"], "C_La": ground_c["gn"]}
    bp = {"C_P": ground_c["pp"], "C_La": ground_c["gp"]}
    for key, c in bsum.items():
        name = named.get(key)
        if name is None:
            # a bridge the model has no place for: to ground at both of its nodes
            unplaced.append((key, c))
            for k in key:
                if k in ground_c:
                    (main if k in ("xn", "out", "xp") else bn if k in ("gn", "pn") else bp)[
                        {"xn": "C_C", "out": "C_X", "xp": "C_Cp", "gn": "C_La", "pn": "C_P",
                         "gp": "C_La", "pp": "C_P"}[k]] += c
        elif name.startswith("n:"):
            bn["C_GDa"] = c
        elif name.startswith("p:"):
            bp["C_GDa"] = c
        else:
            main[name] = c
    bn.setdefault("C_GDa", 0.0)
    bp.setdefault("C_GDa", 0.0)
    cu = {}
    for (a, b), c in cross.items():
        pair = tuple(sorted((a, b)))
        if pair in (("gn", "xn"), ("gp", "xp")):
            cu.setdefault(pair, []).append(c)
        else:
            unplaced.append(((a, "-" + b), c))
            ground_c_key = a
            (main if a in ("xn", "out", "xp") else bn if a in ("gn", "pn") else bp)[
                {"xn": "C_C", "out": "C_X", "xp": "C_Cp", "gn": "C_La", "pn": "C_P",
                 "gp": "C_La", "pp": "C_P"}[ground_c_key]] += c
    bn["C_U"] = max(cu.get(("gn", "xn"), [0.0]))
    bp["C_U"] = max(cu.get(("gp", "xp"), [0.0]))
    # conductances by role
    m1 = rp["m1"]
    main["gm1"] = sum(d["gm"] for d in m1)
    main["ro1"] = 1.0 / sum(d["gds"] for d in m1)
    m3, m5 = rp["m3"], rp["m5"]
    main.update(gm3=m3["gm"], gmb3=m3["gmbs"], ro3=1.0 / m3["gds"],
                gm5=m5["gm"], gmb5=m5["gmbs"], ro5=1.0 / m5["gds"])
    loads = [d for d in devs if d["group"] == "main" and (d["d"] == P["xp"] or d["s"] == P["xp"])
             and d is not m5 and d["g"] != P["xp"]]
    main["ro7"] = 1.0 / sum(d["gds"] for d in loads)
    for grp, b, x, g, p in (("bn", bn, P["xn"], P["gn"], P["pn"]),
                            ("bp", bp, P["xp"], P["gp"], P["pp"])):
        bd = [d for d in devs if d["group"] == grp]
        inp = [d for d in bd if d["g"] == x and d["d"] == p]
        casc = [d for d in bd if d["s"] == p and d["d"] == g]
        if len(casc) != 1:
            raise GsOpError(f"{grp}: expected one cascode from {p} to {g}")
        c3 = casc[0]
        b["g_ma1"] = sum(d["gm"] for d in inp)
        b["r_oa1"] = 1.0 / sum(d["gds"] for d in bd if (d["d"] == p or d["s"] == p) and d is not c3)
        b["g_ma3"] = c3["gm"] + c3["gmbs"]
        b["r_oa3"] = 1.0 / c3["gds"]
        gload = 0.0
        for ld in (d for d in bd if d["d"] == g and d is not c3):
            below = [d for d in bd if d["d"] == ld["s"] and d is not ld]
            if below:
                r_l = 1.0 / sum(d["gds"] for d in below)
                r = (1 + (ld["gm"] + ld["gmbs"]) * r_l) / ld["gds"] + r_l
            else:
                r = 1.0 / ld["gds"]
            gload += 1.0 / r
        b["R_Da"] = 1.0 / gload
    return main, bn, bp, {"nets": P, "unplaced": unplaced}


def c_la(main, b, side):
    """The paper's C_La: all capacitance at the booster output, the cascode's Cgs and Cgd
    bridges included (section 4, step i: C_La = C_GS3 + C_GD3)."""
    k = "3" if side == "n" else "5"
    return b["C_La"] + main[f"C_gs{k}"] + main[f"C_gd{k}"]


def predict(main, bn, bp, beta, ratio):
    a = gs.Analysis(main, bn, bp, beta=beta)
    kr = gs.k_r_sides(main)
    out = {"summary": a.summary(), "k_r": kr, "poles_hz": [abs(p) / (2 * math.pi) for p in a.poles],
           "zeros_hz": [abs(z) / (2 * math.pi) for z in a.zeros]}
    for side, b in (("n", bn), ("p", bp)):
        n = b["C_U"] / c_la(main, b, side)
        out[f"n_{side}"] = n
        out[f"gamma18_{side}"] = gs.gamma_eq18(b["C_U"], b["C_La"], kr[side])
        cla = c_la(main, b, side)
        out[f"c_la_{side}"] = cla
        out[f"f_ua_prime_{side}"] = b["g_ma1"] / (2 * math.pi * cla)
        out[f"f_zd_eq12_{side}"] = b["g_ma1"] / (2 * math.pi * (2 * b["C_U"] - b["C_GDa"] + cla))
        cu = gs.c_u_for_ratio(main, bn, bp, side, ratio)
        out[f"c_u_target_{side}"] = cu
    return a, out


MATCH = 1.25           # a fit pair is a booster's if its pole is within this factor of G(s)'s
FIG_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$", re.M)


def bench_figures(folder, corner_name):
    """The figures ("name = number") that a bench's post script printed into post.log."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise GsOpError(f"{path} not found (run the bench at {corner_name} first)")
    with open(path) as f:
        text = f.read()
    figs = {m.group(1): float(m.group(2)) for m in FIG_RE.finditer(text)}
    if not figs:
        raise GsOpError(f"{path} holds no figure")
    return figs


def compare(a, pred, ac_figs, boost_figs):
    """Lines of the side-by-side comparison: f_u and each booster's doublet."""
    s = pred["summary"]
    need = ["f_u_mhz"] + [f"{k}_{side}{u}" for side in "np"
                          for k, u in (("f_zd", "_mhz"), ("f_pd", "_mhz"), ("gamma", ""))]
    for name, figs, keys in (("ac", ac_figs, ["f_u_mhz"]), ("boost", boost_figs, need)):
        miss = [k for k in keys if k not in figs]
        if miss:
            raise GsOpError(f"the {name} run printed no {', '.join(miss)} (void operating point?)")
    fu_ac, fu_b = ac_figs["f_u_mhz"], boost_figs["f_u_mhz"]
    out = [f"  f_u (MHz): G(s) {s['f_u'] / 1e6:.2f}, ac bench {fu_ac:.2f}, boost bench {fu_b:.2f}",
           "  doublets            f_zd MHz   f_pd MHz   gamma    f_zd/f_u"]
    fits = []
    if "fit_doublets" not in ac_figs:
        out.append("  the ac run printed no fit (its rational fit missed its tolerance)")
    for i in range(1, int(ac_figs.get("fit_doublets", 0)) + 1):
        fits.append({k: ac_figs[f"fit_{k}_{i}{u}"] for k, u in (("f_zd", "_mhz"), ("f_pd", "_mhz"),
                                                                  ("gamma", ""))})
    # each fit pair goes to at most one booster: the one whose G(s) pole lies nearest it (in log
    # frequency), and only within a factor MATCH of it
    refs = {side: (a.doublets[side]["f_pd"] / 1e6 if a.doublets[side]
                   else boost_figs[f"f_pd_{side}_mhz"]) for side in "np"}
    cand = sorted((abs(math.log(x["f_pd"] / refs[side])), side, i)
                  for side in "np" for i, x in enumerate(fits))
    given, taken = {}, set()
    for dist, side, i in cand:
        if dist <= math.log(MATCH) and side not in given and i not in taken:
            given[side] = fits[i]
            taken.add(i)
    for side, name in (("n", "boost_n"), ("p", "boost_p")):
        d = a.doublets[side]
        rows = []
        if d:
            rows.append(("G(s)", d["f_zd"] / 1e6, d["f_pd"] / 1e6, d["gamma"], d["f_zd"] / s["f_u"]))
        b = {k: boost_figs[f"{k}_{side}{u}"] for k, u in (("f_zd", "_mhz"), ("f_pd", "_mhz"),
                                                           ("gamma", ""))}
        rows.append(("own loop", b["f_zd"], b["f_pd"], b["gamma"], b["f_zd"] / fu_b))
        for tag, zd, pd, gam, ratio in rows:
            out.append(f"  {name:<8s} {tag:<9s} {zd:9.1f}  {pd:9.1f}  {gam:7.4f}  {ratio:7.3f}")
        x = given.get(side)
        if x:
            out.append(f"  {name:<8s} {'ac fit':<9s} {x['f_zd']:9.1f}  {x['f_pd']:9.1f}  "
                       f"{x['gamma']:7.4f}  {x['f_zd'] / fu_ac:7.3f}")
        else:
            out.append(f"  {name:<8s} ac fit    no pair of the fit within a factor {MATCH} of G(s)'s "
                       f"pole ({len(fits)} pair(s) found)")
    return out


def main_cli(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--ratio", type=float, default=1.75, help="target f_zd/f_u for the C_U search")
    ap.add_argument("--beta", type=float, default=0.9, help="feedback factor of the PM figure")
    ap.add_argument("--json", help="write the lumped values and the prediction here")
    ap.add_argument("--ac", help="an ac bench run folder at this corner (its post.log)")
    ap.add_argument("--boost", help="a boost bench run folder at this corner (its post.log)")
    args = ap.parse_args(argv)
    if bool(args.ac) != bool(args.boost):
        ap.error("--ac and --boost go together")
    try:
        c = corner(args.corner)
        ac_figs = bench_figures(args.ac, args.corner) if args.ac else None
        boost_figs = bench_figures(args.boost, args.corner) if args.boost else None
        deck = os.path.join(ROOT, "benches", "ac.sp")
        mos = opcheck.devices(deck)
        caps = opcheck.devices(deck, kind="cap")
        vals = run_op(c, mos, caps)
        vocm = 0.5 * (vals["v(outp)"] + vals["v(outn)"])
        if abs(vocm - vals["v(vcm)"]) > 1e-3:
            raise GsOpError(f"output CM {vocm:.4f} V is more than 1 mV off VCM: no valid operating point")
        devs, cl = read_devices(vals, mos, caps)
        off = [d["name"] for d in devs if abs(d["vds"]) < abs(d["vdsat"])]
        main, bn, bp, info = lump(devs, cl)
        a, pred = predict(main, bn, bp, args.beta, args.ratio)
        table = compare(a, pred, ac_figs, boost_figs) if ac_figs else []
    except (GsOpError, opcheck.OpCheckError, gs.GsError, subprocess.TimeoutExpired) as e:
        print(f"gs_op: {e}", file=sys.stderr)
        return 1
    s = pred["summary"]
    print(f"G(s) of ota_core at {args.corner} ({c['process']}, {c['vdd']} V, {c['temp']} C), "
          f"{CLOAD * 1e12:.1f} pF a side; operating point read by python/gs_op.py")
    if off:
        print(f"  devices with |Vds| < Vdsat (model's own Vdsat): {', '.join(off)}")
    if info["unplaced"]:
        print("  capacitances the model has no bridge for (put to ground at both nodes): "
              + ", ".join(f"{k} {v * 1e15:.1f} fF" for k, v in info["unplaced"]))
    print("  main: " + ", ".join(f"{k} {v:.4g}" for k, v in sorted(main.items())))
    print("  boost_n: " + ", ".join(f"{k} {v:.4g}" for k, v in sorted(bn.items())))
    print("  boost_p: " + ", ".join(f"{k} {v:.4g}" for k, v in sorted(bp.items())))
    print(f"  A0 {s['a0_db']:.1f} dB, dominant pole {s['f_p1']:.4g} Hz, f_u {s['f_u'] / 1e6:.2f} MHz, "
          f"PM (open loop) {s['pm_ol_deg']:.1f} deg, PM at beta {args.beta} {s['pm_beta_deg']:.1f} deg "
          f"(crossover {s['f_c_beta'] / 1e6:.1f} MHz)")
    for side, name in (("n", "boost_n"), ("p", "boost_p")):
        d = a.doublets[side]
        cu = pred[f"c_u_target_{side}"]
        b = bn if side == "n" else bp
        tgt = (f"C_U {cu * 1e15:.0f} fF (n = {cu / pred[f'c_la_{side}']:.2f})" if cu is not None
               else "outside C_U 0-2 pF")
        if d is None:
            print(f"  {name}: no doublet found")
            continue
        cx = " (complex roots: |.| given)" if d["complex"] else ""
        print(f"  {name}{cx}: f_zd {d['f_zd'] / 1e6:.1f} MHz, f_pd {d['f_pd'] / 1e6:.1f} MHz, gamma "
              f"{d['gamma']:.4f}, f_zd/f_u {d['f_zd'] / s['f_u']:.2f}; k_r {pred['k_r'][side]:.4f}, "
              f"gamma (18) {pred[f'gamma18_{side}']:.4f}, n = C_U/C_La {pred[f'n_{side}']:.2f} "
              f"(C_U {b['C_U'] * 1e15:.0f} fF, C_La {pred[f'c_la_{side}'] * 1e15:.0f} fF), f'_ua "
              f"{pred[f'f_ua_prime_{side}'] / 1e6:.0f} MHz, eq. (12) f_zd "
              f"{pred[f'f_zd_eq12_{side}'] / 1e6:.1f} MHz; f_zd at {args.ratio} f_u needs {tgt}")
    others = [abs(p) / (2 * math.pi) for p in a.other_poles()]
    print("  other poles (MHz): " + ", ".join(f"{f / 1e6:.4g}" for f in others))
    print("  zeros (MHz): " + ", ".join(f"{z / 1e6:.4g}" for z in pred["zeros_hz"]))
    if table:
        print(f"G(s) beside the benches at {args.corner}: ac {args.ac}, boost {args.boost}")
        print("\n".join(table))
    if args.json:
        with open(args.json, "w") as f:
            json.dump({"corner": args.corner, "main": main, "boost_n": bn, "boost_p": bp,
                       "prediction": {k: v for k, v in pred.items()}}, f, indent=1, default=str)
    return 0


if __name__ == "__main__":
    sys.exit(main_cli())
