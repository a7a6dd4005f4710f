#!/usr/bin/env python3
"""Post script of the noise benches (benches/noise.sp, benches/noise_cu0.sp): SNR estimate of
the hold, labelled an estimate, and the hold noise by contributor group.

Reads, in the run folder ($SIGNOFF_DIR, else the current folder), what the deck wrote:
  <bench>_nodes.dat  node voltages of the operating point (wrdata; the nets that
                     `python3 python/opcheck.py nodes benches/noise.sp` lists, and the CM levels)
  <bench>_op.txt     cm_out_mv, cm_in_mv, dxn_mv, dxp_mv, vod_mv (print: name = value)
  <bench>_int.txt    the integrated noise of `noise ... 1` (print all): onoise_total, and for
                     each noise generator its entry (onoise_total.m.<path>.<model> for a MOS,
                     onoise_total_r.<path> for a resistor) with its sources below it
                     (<entry>.id, <entry>.1overf, ..., <entry>_thermal); V rms
  <bench>_kt.txt     onoise_total of the 1 kohm || 1 pF reference: kT/C at the run's temperature
  <bench>_cp.txt     cp_p_re, cp_n_re: the OTA's input capacitance a side, from the deck's AC
                     run at 1 MHz (pin current over pin voltage, outputs held at AC ground)
  run.log            ngspice's log: an operating point that failed or fell back to a transient
                     op voids every figure

A run is void (no figure, exit 1) when a record is missing or unreadable, an operating point
failed or came from a transient op, the DC servo or the input paths did not hold the hold's
common modes (output CM or input CM more than 1 mV off), or the Cp measurement is not a
positive capacitance. Saturation margins never withhold a figure: they are figures of their own.

Figures:
  snr_db (noise) or snr_cu0_db (noise_cu0) = 10 log10((0.6 V)^2 / 2 / (P_hold + P_samp))
  p_hold_v2       P_hold, differential output noise of the hold, 1 kHz - 10 GHz
  p_samp_v2       2 kT/Cs (1 + Cp/Cs), Cs = 1 pF
  cp_ff           Cp a side (mean of the two sides), from the deck's AC run
  cp_table_ff     Cp from the gm/ID tables (cgg_f_per_um at the input pair's Vgs, Vds, L,
                  times its width in ip/), a cross-check; printed on schematic runs where the
                  run's process and temperature have a table
  margin_main_mv, margin_bn_mv, margin_bp_mv
                  least Vds - Vdsat of each group of ota_core (python/opcheck.py, node voltages
                  and the gm/ID tables of the run's process and temperature)
  cm_out_mv, dxn_mv, dxp_mv   output CM off VCM, xn and xp CM off vref_n and vref_p
  nz_<group>_v2   P_hold's share of each contributor group (main_pair, main_load_cascode,
                  main_tail, boost_n, boost_p, switches, cmfb_sc, bias, other); every device
                  falls in one group and the groups sum to p_hold_v2 (checked, relative 1e-6)
  nz_flicker_v2   the flicker (1/f) part of P_hold, all devices
The groups of ota_core's devices are named from the schematic (ip/); where the run's ota_core
is not the schematic (its devices renumbered, as in the extracted core) no group figure is
printed, and the log says that the groups need a --schematic run.

Usage: noise_post.py noise | noise_cu0
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import opcheck  # noqa: E402

SIGNAL_V2 = 0.6 ** 2 / 2          # full scale 1.2 Vpp differential, sine
CS = 1e-12                        # sampling capacitor a side
C_KT = 1e-12                      # the kT reference's capacitor
SUM_TOL = 1e-6                    # groups against the total, relative
CM_TOL_MV = 1.0                   # the DC servo's hold of the common modes
CP_SIDE_TOL = 0.05                # the two sides' Cp, relative (a symmetric circuit)
OTA_INST = "xota"                 # the OTA instance of both decks
CELL = {"noise": "ota_core", "noise_cu0": "ota_core_cu0"}
GROUP_ORDER = ["main_pair", "main_load_cascode", "main_tail", "boost_n", "boost_p",
               "switches", "cmfb_sc", "bias", "other"]
# outside the OTA, by instance path in th_hold_env (benches/hold_dc.inc): first match wins
ENV_GROUPS = [("cmfb_sc", r"^xenv\.xnet\.xcmfb\."), ("switches", r"^xenv\.xnet\."),
              ("bias", r"^xenv\.xbias\.")]
VOID_LOG = ["transient op", "could not be simulated", "operating point failed",
            "timestep too small"]


class PostError(Exception):
    pass


# ---- records -----------------------------------------------------------------------------

def read_print(path):
    """name = value lines of an ngspice print into a dict; any other non-blank line is an
    error."""
    if not os.path.isfile(path):
        raise PostError(f"{path} not found (did the deck run to its end?)")
    out = {}
    for line in open(path):
        if not line.strip():
            continue
        if "=" not in line:
            raise PostError(f"{path}: unparsed line {line.strip()!r}")
        name, val = line.split("=", 1)
        try:
            out[name.strip()] = float(val.split()[0])
        except (ValueError, IndexError):
            raise PostError(f"{path}: unparsed line {line.strip()!r}") from None
    if not out:
        raise PostError(f"{path} holds no values")
    return out


def need(rec, keys, path):
    for k in keys:
        if k not in rec:
            raise PostError(f"{path} lacks {k}")
        if not math.isfinite(rec[k]):
            raise PostError(f"{path}: {k} = {rec[k]} is not a number")


def check_log(path):
    """Void the run if an operating point failed or fell back to a transient op; return how
    the operating points were found."""
    if not os.path.isfile(path):
        raise PostError(f"{path} not found")
    text = open(path).read()
    low = text.lower()
    bad = [s for s in VOID_LOG if s in low]
    if bad:
        raise PostError(f"an operating point failed or fell back to a transient op ({bad[0]!r} "
                        f"in {path})")
    found = []
    for m in re.finditer(r"Note: ([\w ]*stepping) completed", text):
        found.append(m.group(1).lower())
    return found


# ---- noise summary -----------------------------------------------------------------------

def generators(integ):
    """{generator: V2} of every entry below onoise_total, and the total's V2."""
    if "onoise_total" not in integ:
        raise PostError("onoise_total missing from the integrated noise (did the noise "
                        "analysis run?)")
    gens = {}
    for name, val in integ.items():
        if not name.startswith("onoise_total") or name == "onoise_total":
            continue
        rest = name[len("onoise_total"):]
        if rest[0] not in "._":
            raise PostError(f"unparsed noise entry {name!r}")
        gens[rest[1:]] = val * val
    if not gens:
        raise PostError("no per-device entries in the integrated noise (was the noise analysis "
                        "run with its summary argument?)")
    return gens, integ["onoise_total"] ** 2


def split_devices(gens):
    """Devices and their sources: a source is an entry named <device>.<word> or <device>_<word>
    where <device> is itself an entry."""
    dev, src = {}, {}
    for g, p in gens.items():
        m = re.match(r"^(.*)[._](\w+)$", g)
        if m and m.group(1) in gens:
            src[g] = (m.group(1), m.group(2), p)
        else:
            dev[g] = p
    return dev, src


def instance_path(gen):
    """m.xota.xmain.xm1p1.msky130_fd_pr__nfet_01v8 -> xota.xmain.xm1p1; r.x.y.r1 -> x.y.r1."""
    parts = gen.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1 and re.match(r"^[mrdq]sky130_", parts[-1]):
        parts = parts[:-1]
    return ".".join(parts).lower()


def ota_devices(deck, cell):
    """The MOS of ota_main, boost_n and boost_p below the deck's OTA instance (ota_core, or
    ota_core_cu0: the same ports and devices without C_U), from the ip/ netlists, and the
    instance's nets."""
    inst, nets = opcheck.deck_instance(deck, cell)
    devs = [d for d in opcheck.flatten("ota_core", inst, nets)
            if d["kind"] == "mos" and d["group"] in ("main", "bn", "bp")]
    if not devs:
        raise PostError(f"no MOS found in {cell} of {deck}")
    return devs, nets


def ota_roles(deck, cell):
    """{instance path: group} for the MOS of the deck's OTA instance, from the schematic
    (ip/): input pair (gate on an OTA input), tail (drain on the pair's source), the other
    devices of ota_main as loads and cascodes, and the boosters'."""
    devs, nets = ota_devices(deck, cell)
    inputs = {nets[2], nets[3]}                 # inp, inn of ota_core's ports
    pair = [d for d in devs if d["group"] == "main" and d["g"] in inputs]
    if not pair:
        raise PostError(f"no input pair found in {cell} (no main device with its gate on "
                        f"{sorted(inputs)})")
    tails = {d["s"] for d in pair}
    roles = {}
    for d in devs:
        if d["group"] == "bn":
            roles[d["name"]] = "boost_n"
        elif d["group"] == "bp":
            roles[d["name"]] = "boost_p"
        elif d in pair:
            roles[d["name"]] = "main_pair"
        elif d["d"] in tails:
            roles[d["name"]] = "main_tail"
        else:
            roles[d["name"]] = "main_load_cascode"
    return roles, pair, devs


def group_of(path, roles):
    if path in roles:
        return roles[path]
    for name, pat in ENV_GROUPS:
        if re.search(pat, path):
            return name
    return "other"


# ---- Cp from the tables (cross-check) ----------------------------------------------------

def table_cgg(device, key, vgs, vds, l_um):
    """cgg_f_per_um of the gm/ID table at |Vgs|, |Vds| (linear, clipped) and a tabulated L."""
    path = os.path.join(opcheck.TABLES, f"{device}_{key}.csv")
    if not os.path.isfile(path):
        raise opcheck.OpCheckError(f"gm/ID table {path} missing")
    data = np.loadtxt(path, delimiter=",", skiprows=2)
    sub = data[np.abs(data[:, 0] - l_um) < 1e-9]
    if not len(sub):
        raise opcheck.OpCheckError(f"L = {l_um} um is not tabulated in {path}")
    vv = sorted(set(sub[:, 1]))
    x = min(max(vds, vv[0]), vv[-1])
    i = min(max(int(np.searchsorted(vv, x)), 1), len(vv) - 1)
    lo, hi = vv[i - 1], vv[i]

    def at(v):
        s = sub[sub[:, 1] == v]
        if not s[0, 2] - 1e-9 <= vgs <= s[-1, 2] + 1e-9:
            raise opcheck.OpCheckError(f"|Vgs| = {vgs:.3f} V outside {path}")
        return float(np.interp(vgs, s[:, 2], s[:, 8]))
    t = (x - lo) / (hi - lo)
    return (1 - t) * at(lo) + t * at(hi)


def cp_from_tables(pair, volts, key, side_net):
    total = 0.0
    for d in pair:
        if d["g"] != side_net:
            continue
        vd, vg, vs, vb = (opcheck.node_volts(volts, d[k]) for k in "dgsb")
        dev = f"{d['type']}fet_01v8" + ("_lvt" if d["lvt"] else "")
        vgs, vds, vsb = vg - vs, vd - vs, vs - vb
        shift = opcheck.dvth(dev, key, vsb, d["l"]) if vsb > 0.005 else 0.0
        total += table_cgg(dev, key, vgs - shift, vds, d["l"]) * d["w"] * d["m"]
    return total


def table_key():
    """The gm/ID tables' key of the run's process and temperature (tt_27, ss_125, ...)."""
    proc, temp = os.environ.get("SIGNOFF_PROCESS"), os.environ.get("SIGNOFF_TEMP")
    if proc and temp:
        t = float(temp)
        return f"{proc}_{'m' + str(int(-t)) if t < 0 else str(int(t))}"
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise opcheck.OpCheckError("neither SIGNOFF_PROCESS and SIGNOFF_TEMP nor SIGNOFF_CORNER "
                                   "is set")
    return opcheck.corner_table_key(re.split(r"_sample|_temp", corner)[0])


# ---- main --------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2 or argv[1] not in CELL:
        print("usage: noise_post.py noise | noise_cu0", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    f = {k: os.path.join(folder, f"{bench}_{k}") for k in
         ("nodes.dat", "op.txt", "int.txt", "kt.txt", "cp.txt")}
    run_sp = os.path.join(folder, "run.sp")
    deck = run_sp if os.path.isfile(run_sp) else os.path.join(opcheck.ROOT, "benches",
                                                                f"{bench}.sp")
    try:
        steps = check_log(os.path.join(folder, "run.log"))
        op = read_print(f["op.txt"])
        need(op, ("cm_out_mv", "cm_in_mv", "dxn_mv", "dxp_mv", "vod_mv"), f["op.txt"])
        integ = read_print(f["int.txt"])
        kt_rec = read_print(f["kt.txt"])
        need(kt_rec, ("onoise_total",), f["kt.txt"])
        cp_rec = read_print(f["cp.txt"])
        need(cp_rec, ("cp_p_re", "cp_n_re"), f["cp.txt"])
        gens, p_hold = generators(integ)
        volts = opcheck.load_nodes(f["nodes.dat"])
        roles, pair, devs = ota_roles(deck, CELL[bench])
        nets = opcheck.deck_instance(deck, CELL[bench])[1]
    except (PostError, opcheck.OpCheckError) as err:
        print(f"no figure: {err}")
        return 1

    print("operating points found by " + (", ".join(sorted(set(steps))) if steps else
                                            "Newton iteration") + " (no transient op)")
    print(f"op: output CM {op['cm_out_mv']:.4f} mV off VCM, input CM {op['cm_in_mv']:.4f} mV "
          f"off vcmi, xn {op['dxn_mv']:.2f} mV off vref_n, xp {op['dxp_mv']:.2f} mV off vref_p, "
          f"output {op['vod_mv']:.4f} mV differential")
    void = []
    if abs(op["cm_out_mv"]) > CM_TOL_MV or abs(op["cm_in_mv"]) > CM_TOL_MV:
        void.append("the DC servo or the input paths did not hold the hold's common modes "
                    f"(output CM or input CM more than {CM_TOL_MV} mV off)")
    cp_p, cp_n = cp_rec["cp_p_re"], cp_rec["cp_n_re"]
    if not (cp_p > 0 and cp_n > 0) or abs(cp_p - cp_n) > CP_SIDE_TOL * max(cp_p, cp_n):
        void.append(f"the Cp measurement is not a capacitance a side (p {cp_p:.4g} F, "
                    f"n {cp_n:.4g} F)")
    if void:
        for reason in void:
            print(f"no figure: {reason}")
        return 1

    # saturation margins and the tables' Cp: figures of their own, never withholding
    margins, cp_tab, margin_note = {}, None, None
    try:
        key = table_key()
        rows, least = opcheck.margins(devs, volts, key)
        opcheck.report(rows, least)
        margins = {g: 1000 * r["margin"] for g, r in least.items()}
        cp_tab = 0.5 * (cp_from_tables(pair, volts, key, nets[2])
                        + cp_from_tables(pair, volts, key, nets[3]))
    except opcheck.OpCheckError as err:
        margin_note = f"no margin figure: {err}"

    dev, src = split_devices(gens)
    total = sum(dev.values())
    if abs(total - p_hold) > SUM_TOL * p_hold:
        print(f"no figure: the devices' entries sum to {total:.6e} V2, the total is "
              f"{p_hold:.6e} V2 (the noise summary was not read as written)")
        return 1
    flicker = sum(p for _, word, p in src.values() if word == "1overf")

    ota_paths = {instance_path(g) for g in dev if instance_path(g).startswith(OTA_INST + ".")}
    unknown = sorted(ota_paths - set(roles))
    missing = sorted(set(roles) - ota_paths)
    schematic = not unknown and not missing

    cp = 0.5 * (cp_p + cp_n)
    kt = kt_rec["onoise_total"] ** 2 * C_KT
    p_samp = 2 * kt / CS * (1 + cp / CS)
    snr = 10 * math.log10(SIGNAL_V2 / (p_hold + p_samp))
    print(f"estimate (.noise of the hold plus sampled kT/C): P_hold {p_hold:.4e} V2, "
          f"P_samp {p_samp:.4e} V2 (kT {kt:.4e} J, Cp {cp * 1e15:.1f} fF a side)")

    groups = {name: 0.0 for name in GROUP_ORDER}
    members = {name: [] for name in GROUP_ORDER}
    if schematic:
        for g, p in dev.items():
            path = instance_path(g)
            name = group_of(path, roles)
            groups[name] += p
            members[name].append((p, path))
        if abs(sum(groups.values()) - p_hold) > SUM_TOL * p_hold:
            print(f"no figure: the groups sum to {sum(groups.values()):.6e} V2, the total is "
                  f"{p_hold:.6e} V2")
            return 1
        for name in GROUP_ORDER:
            top = sorted(members[name], reverse=True)[:3]
            tops = ", ".join(f"{path} {p:.2e}" for p, path in top)
            print(f"  {name:18s} {groups[name]:.4e} V2  {100 * groups[name] / p_hold:5.1f} %"
                  + (f"  ({tops})" if top else ""))
    else:
        print(f"contributor groups: not named in this run, whose {OTA_INST} is not the "
              f"schematic ({len(unknown)} device paths not in ip/, {len(missing)} of ip/ not "
              "found; the extracted core renumbers its devices): the groups need a "
              "--schematic run")
    if margin_note:
        print(margin_note)

    print(f"{'snr_db' if bench == 'noise' else 'snr_cu0_db'} = {snr:.4f}")
    print(f"p_hold_v2 = {p_hold:.5e}")
    print(f"p_samp_v2 = {p_samp:.5e}")
    print(f"cp_ff = {cp * 1e15:.3f}")
    if cp_tab is not None and schematic:
        print(f"cp_table_ff = {cp_tab * 1e15:.3f}")
    for g, m in margins.items():
        print(f"margin_{g}_mv = {m:.2f}")
    print(f"cm_out_mv = {op['cm_out_mv']:.5f}")
    print(f"dxn_mv = {op['dxn_mv']:.3f}")
    print(f"dxp_mv = {op['dxp_mv']:.3f}")
    if schematic:
        for name in GROUP_ORDER:
            print(f"nz_{name}_v2 = {groups[name]:.5e}")
    print(f"nz_flicker_v2 = {flicker:.5e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
