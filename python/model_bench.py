#!/usr/bin/env python3
"""The model bench (signoff command bench `model`): the real-number model rtl/th_model.sv
against the transistors of th_core, at the run's corner.

Run by benches/model.sh in $SIGNOFF_DIR with SIGNOFF_HEADER (models, corner, temperature,
.param vdd) and SIGNOFF_NETLIST (the cells ota_core, cmfb_sc, bias, sw_boot as the sign-off
simulates them: ota_core extracted). Every ngspice run is one deck of the project's benches
(benches/*.sp) composed into a run deck of its own folder: its title, the header and netlist
included, then the deck's body with its own copies of the leaf cells (.include ../ip/<cell>.sp)
left out and its other includes given their full path. One thread a run, one run after the
other. Steps:

 1. block benches (parameters of the model; python/model_params.py reads them):
      ac      benches/ac.sp         + python/ac_post.py       gain_db, gain_pm03_db, f_u
      loop    benches/loop.sp       + python/boost_post.py    T(s) = beta G(s), the hold's loop
      boost   benches/boost.sp      + python/boost_post.py    the boosters' own-loop doublets
      noise   benches/noise.sp      + python/noise_post.py    P_hold, P_samp, Cp
      switch  benches/model_switch.sp                         flip-switch turn-on delay
      slew    benches/model_slew.sp (open loop, twice)        slew rate, booster recovery
 2. the transistor settle of th_core: the settle bench's own deck, benches/settle.sp (its
    stimulus benches/settle_src.inc and wires.inc, 8 warm-up frames, a 200 ns measured hold), with its .param amp set
    for the 0.8 V step and the 50 mV step (amp = 0.4 and 0.025 a side), each one run, its
    record settle.dat measured by python/settle_post.py's functions;
 3. the model (Icarus Verilog): tests/tb_th_model.sv drives rtl/th_model.sv with the same
    stimulus (python/model_post.py compares the records);
 4. long records of the model (4096 samples at 5 MS/s, 1.2 Vpp differential, coherent: 2039
    cycles, 2.489 MHz, near Nyquist; 101 cycles, 123.3 kHz), noise on, each its own fixed seed;
    vod at p2's fall, python/spectrum.py: model_sfdr_<tone>_db, model_snr_<tone>_db, and the
    spectra in model_spectrum_nyq.txt and model_spectrum_low.txt of the run folder (for a
    datasheet plot: python/plot_sfdr_model.py reads them).
    The model's noise is the noise bench's (P_samp at the sample, P_hold once a hold), so its
    SNR agreeing with the noise bench's estimate (par_snr_noise_db) checks the model's noise
    code, not the circuit. Its one static nonlinearity is the gain's fall with the swing (the
    ac bench's gain at VCM and at +/-0.3 V a side, about 0.6 dB at tt), whose third harmonic
    lies far under the noise: the model's SFDR is noise-limited (its largest spur is a noise
    bin), not a distortion figure of the circuit.

Every figure is printed as name = value. A failed simulation, a void operating point, a fit
that misses its tolerance or a settle record that cannot give a time is an error: the bench
prints the reason to stderr and exits non-zero (no figure is made up).

Usage: model_bench.py            (all steps, in $SIGNOFF_DIR)
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, HERE)
import model_params as mp  # noqa: E402
import model_post  # noqa: E402
import spectrum  # noqa: E402
from settling import SettlingError  # noqa: E402

LEAF = ("ota_core", "cmfb_sc", "bias", "sw_boot")

# lines of an ngspice log that void a run
VOID_LOG = ("error", "transient op", "could not be simulated", "operating point failed",
            "timestep too small", "simulation(s) aborted", "singular matrix")


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set (the model bench runs under signoff, as a command)")
    return v


def extracted(netlist, cell="ota_core"):
    """True when the netlist holds the cell as an extraction (flat, its inner nets named
    with underscores: xbn.cmc is xbn_cmc)."""
    return re.search(rf"^\*\s*{cell}, extracted", open(netlist).read(), re.M) is not None


def flat_names(text, insts):
    """Inner nets below an extracted ota_core instance, as the extraction names them:
    v(xota.xbn.cmc) -> v(xota.xbn_cmc) (the nets of ota_core's own level keep their names)."""
    pat = re.compile(r"\b((?:xdut\.)?(?:" + "|".join(map(re.escape, insts)) +
                     r"))\.(\w+(?:\.\w+)+)", re.I)
    return pat.sub(lambda m: m.group(1) + "." + m.group(2).replace(".", "_"), text)


def ota_instances(text):
    names = {"xota"}          # th_core's own instance (xdut.xota)
    logical = re.sub(r"\n\+", " ", text)
    for line in logical.split("\n"):
        tok = [t for t in line.split() if "=" not in t]
        if tok and tok[0].lower().startswith("x") and tok[-1].lower() == "ota_core":
            names.add(tok[0].lower())
    return sorted(names)


def compose(deck, folder, header, netlist, params=None):
    """Write folder/run.sp from benches/<deck>: title, header, netlist, then the body with
    the leaf cells' own .include lines left out and the other includes given full paths;
    .param lines named in params get their values. On an extracted ota_core the probes of
    its inner nets take the extraction's flat names (as the sign-off's own runs do)."""
    src = os.path.join(BENCHES, deck)
    if not os.path.isfile(src):
        raise BenchError(f"deck {src} not found")
    text = open(src).read()
    if extracted(netlist):
        text = flat_names(text, ota_instances(text))
    lines = text.split("\n")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    left = dict(params or {})
    for line in lines[1:]:
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m:
            inc = m.group(1).strip("'\"")
            base = os.path.splitext(os.path.basename(inc))[0]
            if base in LEAF and os.path.dirname(inc).endswith("ip"):
                continue
            line = f".include {os.path.normpath(os.path.join(BENCHES, inc))}"
        m = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.I)
        if m and m.group(1) in left:
            line = f".param {m.group(1)}={left.pop(m.group(1))}"
        out.append(line)
    if left:
        raise BenchError(f"{deck} has no .param line for {sorted(left)}")
    os.makedirs(folder, exist_ok=True)
    run = os.path.join(folder, "run.sp")
    with open(run, "w") as f:
        f.write("\n".join(out))
    return run


def check_log(path):
    text = open(path, errors="replace").read().lower()
    for line in text.split("\n"):
        # ngspice echoes every .include, some with 'error' in a model name: read only the
        # lines that ngspice writes as messages
        s = line.strip()
        for bad in VOID_LOG:
            if bad in s and not s.startswith((".include", "* ")):
                return line.strip()
    return None


def ngspice(folder):
    """Run folder/run.sp in folder (one thread: the decks set num_threads=1). The bench's
    time is bounded by signoff (the bench's minutes), not here."""
    log = os.path.join(folder, "run.log")
    with open(log, "w") as f:
        try:
            r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=f,
                               stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("ngspice not found on PATH") from None
    if r.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {r.returncode}); see {log}")
    bad = check_log(log)
    if bad:
        raise BenchError(f"ngspice run in {folder} is void: {bad!r} (see {log})")
    return log


def post(script, args, folder):
    """Run one of the project's post scripts on a run folder; {name: value} of its figures."""
    e = dict(os.environ, SIGNOFF_DIR=folder)
    r = subprocess.run([sys.executable, os.path.join(HERE, script)] + list(args), cwd=ROOT,
                       env=e, capture_output=True, text=True)
    with open(os.path.join(folder, "post.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"{script} {' '.join(args)} failed in {folder}: "
                         f"{(r.stderr or r.stdout).strip()[-400:]}")
    figs = {}
    for line in r.stdout.split("\n"):
        m = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


# ---- the steps ----------------------------------------------------------------------------

def block(base, name, deck, script, args, header, netlist, need):
    """One block bench: run its deck, then its own post script; {figure: value}."""
    folder = os.path.join(base, name)
    compose(deck, folder, header, netlist)
    ngspice(folder)
    figs = post(script, args, folder)
    missing = [k for k in need if k not in figs]
    if missing:
        raise BenchError(f"the {name} bench printed no {missing} (void operating point or a "
                         f"failed measure; see {folder}/post.log)")
    return figs


def slew_run(base, name, header, netlist, cp, vbig, tw):
    folder = os.path.join(base, name)
    compose("model_slew.sp", folder, header, netlist,
            {"cp": f"{cp:.6e}", "vbig": f"{vbig:.6f}", "tw": f"{tw:.6e}"})
    ngspice(folder)
    op = mp.read_print(os.path.join(folder, "slew_op.txt"))
    if abs(op["ocm_mv"]) > 1.0:
        raise BenchError(f"{name}: output CM {op['ocm_mv']:.2f} mV off VCM at the operating "
                         "point (the DC CM servo did not hold)")
    cl = mp.read_print(os.path.join(folder, "slew_cl.txt"))["cleff"]
    t, v = mp.load_slew(os.path.join(folder, "slew.dat"))
    return t, v, cl


def parameters(base, header, netlist, corner):
    """Run the block benches and derive every parameter of the model; (params, figures)."""
    F = {}
    ac = block(base, "ac", "ac.sp", "ac_post.py", [], header, netlist,
               ["gain_db", "gain_pm03_db", "f_u_mhz"])
    loop = block(base, "loop", "loop.sp", "boost_post.py", ["loop"], header, netlist,
                 ["pm_deg", "f_c_mhz"])
    boost = block(base, "boost", "boost.sp", "boost_post.py", ["boost"], header, netlist,
                  ["f_zd_n_mhz", "f_zd_p_mhz", "f_pd_n_mhz", "f_pd_p_mhz"])
    noise = block(base, "noise", "noise.sp", "noise_post.py", ["noise"], header, netlist,
                  ["p_hold_v2", "p_samp_v2", "cp_ff", "snr_db"])
    sw = os.path.join(base, "switch")
    compose("model_switch.sp", sw, header, netlist)
    ngspice(sw)
    t_on = mp.switch_delay(os.path.join(sw, "switch.dat"))

    # the loop: T(s), its fit, the closed loop
    f, tl = mp.loop_gain(os.path.join(base, "loop", "loop.dat"))
    m = mp.fit_loop(f, tl)
    k = mp.gbw(f, tl)
    q, res = mp.closed_loop(m)
    cp = noise["cp_ff"] * 1e-15
    beta = mp.CS / (mp.CS + cp)
    t0 = 10 ** (ac["gain_db"] / 20) * beta
    a3 = 10 ** ((ac["gain_db"] - ac["gain_pm03_db"]) / 20) - 1
    lop = mp.read_print_nodes(os.path.join(base, "loop", "loop_op.dat"))

    # open loop: slewing (a long drive), then the releases of the 0.8 V and 0.4 V steps
    t, v, c_leff = slew_run(base, "slew_drive", header, netlist, cp, beta * mp.STEP_REF, 40e-9)
    k_ff = mp.CS * cp / (mp.CS + cp) / c_leff
    sr = (v[np.searchsorted(t, 12e-9)] - v[np.searchsorted(t, 8e-9)]) / 4e-9
    for _ in range(20):          # SR = the mean slope up to the 0.8 V step's release level
        e_lin = sr / k
        level = mp.STEP_REF * (1 - k_ff) - mp.REL * e_lin
        sr_new = level / (mp.crossing(t, v, level) - mp.T_DRIVE)
        if abs(sr_new - sr) < 1e-6 * sr:
            break
        sr = sr_new
    else:
        raise BenchError("the slew rate did not converge in 20 iterations (the release level "
                         f"moves with it): last {sr / 1e6:.4g} and {sr_new / 1e6:.4g} V/us")
    sr = sr_new
    e_lin = sr / k
    t_d = mp.ramp_delay(m, k)
    tables, ts = {}, {}
    for tag, step in (("ref", mp.STEP_REF), ("half", mp.STEP_HALF)):
        level = step * (1 - k_ff) - mp.REL * e_lin
        tw = mp.crossing(t, v, level) - mp.T_DRIVE
        tr, vr, _ = slew_run(base, f"slew_{tag}", header, netlist, cp, beta * step, tw)
        tables[tag] = mp.disturbance(tr, vr, mp.T_DRIVE + tw, sr, t_d)
        ts[tag] = mp.tanh_time(step * (1 - k_ff), mp.REL * e_lin, e_lin, k)
    e_hand = mp.HAND * e_lin
    qb, b = mp.step_modes(m)
    qa, a, ts_clip = mp.post_slew_modes(m, e_lin, e_hand, k, mp.STEP_REF * (1 - k_ff))
    for qq in (qb, qa):
        if len(qq) != len(q) or not np.allclose(np.sort_complex(qq), np.sort_complex(q),
                                                rtol=1e-6, atol=1.0):
            raise BenchError("the state-space modes differ from the roots of 1 + T")
    # modes in the order of q (each set sorted by |q| the same way)
    g = res / q ** 2
    # the boosters' doublets as T's fit holds them (reported; model_no_doublet drops them)
    tdbl = mp.t_doublets(m, [(boost["f_pd_n_mhz"] * 1e6, boost["f_zd_n_mhz"] * 1e6),
                             (boost["f_pd_p_mhz"] * 1e6, boost["f_zd_p_mhz"] * 1e6)])
    p = {"corner": corner, "q": q, "b": b, "a": a, "g": g,
         "s_ref": tables["ref"], "s_half": tables["half"], "t_on": t_on, "k_ff": k_ff,
         "sr": sr, "e_lin": e_lin, "e_rel": mp.REL * e_lin, "e_hand": e_hand, "k_gbw": k, "a3": a3, "inv_1pt0": 1 / (1 + t0),
         "ts_ref": ts["ref"], "ts_half": ts["half"], "dt_bin": mp.DT_BIN,
         "offset": lop["outp"] - lop["outn"],
         "ocm": 0.5 * (lop["outp"] + lop["outn"]) - lop["vcm"],
         "sd_samp": math.sqrt(noise["p_samp_v2"]), "sd_hold": math.sqrt(noise["p_hold_v2"])}
    F.update({
        "par_gain_db": ac["gain_db"], "par_gain_pm03_db": ac["gain_pm03_db"],
        "par_pm_deg": loop["pm_deg"], "par_f_c_mhz": loop["f_c_mhz"],
        "par_k_per_us": k / 1e6, "par_fit_order": len(m.poles), "par_fit_err": m.err,
        "par_cp_ff": noise["cp_ff"], "par_beta": beta, "par_t0_db": 20 * math.log10(t0),
        "par_a3": a3, "par_c_leff_pf": c_leff * 1e12, "par_k_ff": k_ff,
        "par_sr_v_per_us": sr / 1e6, "par_e_lin_mv": e_lin * 1e3, "par_t_on_ns": t_on * 1e9,
        "par_t_d_ns": t_d * 1e9, "par_ts_ref_ns": ts["ref"] * 1e9,
        "par_ts_half_ns": ts["half"] * 1e9, "par_th_ref_ns": ts_clip * 1e9,
        "par_rec_dv_ref_mv": float(np.sum(tables["ref"]) * mp.DT_BIN * 1e3),
        "par_rec_dv_half_mv": float(np.sum(tables["half"]) * mp.DT_BIN * 1e3),
        "par_offset_uv": p["offset"] * 1e6, "par_ocm_mv": p["ocm"] * 1e3,
        "par_p_samp_v2": noise["p_samp_v2"], "par_p_hold_v2": noise["p_hold_v2"],
        "par_snr_noise_db": noise["snr_db"], "par_n_modes": len(q),
        "par_f_zd_n_mhz": boost["f_zd_n_mhz"], "par_f_zd_p_mhz": boost["f_zd_p_mhz"]})
    dom = max(range(len(q)), key=lambda i: abs(b[i]))
    F["par_f_cl_dom_mhz"] = abs(q[dom]) / (2 * math.pi * 1e6)
    for side, (pole, zero) in zip("np", tdbl):
        # a booster whose doublet T's fit does not resolve (gamma near 1) gets no figure
        if pole is not None:
            F[f"par_t_pd_{side}_mhz"] = abs(pole) / (2 * math.pi * 1e6)
            F[f"par_t_zd_{side}_mhz"] = abs(zero) / (2 * math.pi * 1e6)
    F["par_t_doublets"] = sum(1 for x in tdbl if x[0] is not None)
    return p, F


def run_model(folder, svh, args, out):
    """Compile tests/tb_th_model.sv with rtl/th_model.sv (Icarus) against the parameter include
    in folder, and run it with args; out is the record it writes."""
    vvp = os.path.join(folder, "tb_th_model.vvp")
    if not os.path.isfile(vvp):
        r = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", folder, "-o", vvp,
                            os.path.join(ROOT, "rtl", "th_model.sv"),
                            os.path.join(ROOT, "tests", "tb_th_model.sv")],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise BenchError(f"iverilog failed: {r.stderr.strip()[-600:]}")
    if os.path.exists(out):
        os.remove(out)
    r = subprocess.run(["vvp", "-n", vvp] + args + [f"+out={out}"], cwd=folder,
                       capture_output=True, text=True)
    with open(os.path.join(folder, os.path.basename(out) + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"the model's run {args} failed: {(r.stdout + r.stderr).strip()[-400:]}")
    if not os.path.isfile(out):
        raise BenchError(f"the model's run {args} wrote no {out}")


STEPS = (("800mv", "0.4"), ("050mv", "0.025"))
TONES = (("nyq", 2039), ("low", 101))     # cycles of 4096 (coprime): 2.489 MHz, 123.3 kHz
N_TONE = 4096
NW_TONE = 4
FIRST_P2_NS = 312.5    # the first p2 edge of benches/settle_src.inc; a frame is 200 ns


def settle_timing(path=os.path.join(BENCHES, "settle.sp")):
    """(warm-up frames, measured hold in ns) of the settle deck, read from its .param nw and
    its tran stop, so the model runs the transistors' timing: the measured p2 rises at
    312.5 ns + 200 nw and the record ends at the tran stop."""
    if not os.path.isfile(path):
        raise BenchError(f"deck {path} not found")
    text = open(path).read()
    nw = re.search(r"^\.param\s+nw\s*=\s*(\d+)\s*$", text, re.M)
    stop = re.search(r"^tran\s+\S+\s+([0-9.]+)n\b", text, re.M)
    if not nw or not stop:
        raise BenchError(f"{path}: no '.param nw=' or no 'tran STEP STOPn' line")
    hold = float(stop.group(1)) - (FIRST_P2_NS + 200.0 * int(nw.group(1)))
    if hold < 87.5:
        raise BenchError(f"{path}: a measured hold of {hold} ns, under the product's 87.5")
    return int(nw.group(1)), hold


def main():
    try:
        base = env("SIGNOFF_DIR")
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        corner = env("SIGNOFF_CORNER")
        seed = os.environ.get("SIGNOFF_SEED") or "1"
        p, F = parameters(base, header, netlist, corner)
        mdir = os.path.join(base, "model")
        os.makedirs(mdir, exist_ok=True)
        svh = os.path.join(mdir, "th_model_params.svh")
        mp.write_svh(p, svh)
        for k_, v_ in F.items():
            print(f"{k_} = {v_:.6g}")
        # the transistor settles, then the model with the same stimulus (its noise off: the
        # transient has none)
        nw_settle, hold_settle = settle_timing()
        for tag, amp in STEPS:
            folder = os.path.join(base, f"settle_{tag}")
            compose("settle.sp", folder, header, netlist, {"amp": amp})
            ngspice(folder)
            mo = os.path.join(mdir, f"model_{tag}.dat")
            run_model(mdir, svh, ["+mode=settle", f"+amp={amp}", f"+nw={nw_settle}",
                                   f"+hold={hold_settle:g}", "+noise=0", "+dt_ns=0.1"], mo)
            r = model_post.compare(os.path.join(folder, "settle.dat"), mo)
            sfx = "" if tag == "800mv" else f"_{tag}"
            print(f"settle_tr{sfx}_ns = {r['settle_tr_ns']:.3f}")
            print(f"settle_model{sfx}_ns = {r['settle_model_ns']:.3f}")
            print(f"settle_err{sfx}_pct = {r['settle_err_pct']:.3f}")
            print(f"slew_tr_{tag}_ns = {r['slew_tr_ns']:.3f}")
            print(f"gap_{tag}_band = {r['gap_band']:.3f}")
            print(f"gap_{tag}_at_ns = {r['gap_at_ns']:.3f}")
            print(f"gap_{tag}_from_ns = {r['gap_from_ns']:.3f}")
            print(f"gap10_{tag}_band = {r['gap10_band']:.3f}")
            print(f"gap10_{tag}_at_ns = {r['gap10_at_ns']:.3f}")
            print(f"final_tr_{tag}_v = {r['final_tr_v']:.6f}")
            print(f"final_model_{tag}_v = {r['final_model_v']:.6f}")
        # long records of the model: 4096 samples at 5 MS/s, 1.2 Vpp differential, noise on
        for i, (tag, cyc) in enumerate(TONES):
            # each record its own fixed seed (the same draws would give both the same noise
            # floor and the same largest noise bin)
            mo = os.path.join(mdir, f"tone_{tag}.dat")
            run_model(mdir, svh, ["+mode=tone", f"+cycles={cyc}", f"+n={N_TONE}",
                                  f"+nw={NW_TONE}", "+noise=1", f"+seed={int(seed) + 1000 * i}",
                                  "+dt_ns=4.0"], mo)
            x, r = model_post.tone_figures(mo, N_TONE, cyc)
            print(f"model_sfdr_{tag}_db = {r['sfdr_db']:.3f}")
            print(f"model_snr_{tag}_db = {r['snr_db']:.3f}")
            print(f"model_fin_{tag}_khz = {cyc * 5e6 / N_TONE / 1e3:.3f}")
            head = [f"generated by python/model_bench.py (the model bench, corner {corner}): "
                    f"spectrum of rtl/th_model.sv's {N_TONE}-sample record at 5 MS/s, 1.2 Vpp "
                    f"differential at {cyc * 5e6 / N_TONE / 1e3:.3f} kHz, noise on (seed "
                    f"{int(seed) + 1000 * i}); SFDR {r['sfdr_db']:.2f} dB, SNR {r['snr_db']:.2f} dB"]
            with open(os.path.join(base, f"model_spectrum_{tag}.txt"), "w") as f:
                f.write(model_post.spectrum_text(x, cyc, 5e6, head))
    except (BenchError, mp.ParamError, model_post.CompareError, SettlingError,
            spectrum.SpectrumError, OSError, ValueError) as e:
        print(f"model_bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
