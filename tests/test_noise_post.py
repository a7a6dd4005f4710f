"""python/noise_post.py on run folders written here with known answers, and the noise decks
against python/opcheck.py (the nets they write) and against each other.

Each case builds a run folder in pytest's tmp_path from the ip/ netlists as they stand (the
device list of ota_core comes from python/opcheck.py), so a resize needs no edit here."""
import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import noise_post  # noqa: E402
import opcheck  # noqa: E402

DECK = os.path.join(ROOT, "benches", "noise.sp")
DECK_CU0 = os.path.join(ROOT, "benches", "noise_cu0.sp")
KT = 1.380649e-23 * 398.15                       # J at 125 C
CP = 200e-15


def ota_mos():
    return [d for d in opcheck.flatten("ota_core", *opcheck.deck_instance(DECK))
            if d["kind"] == "mos" and d["group"] in ("main", "bn", "bp")]


def model_of(d):
    return f"msky130_fd_pr__{d['type']}fet_01v8" + ("_lvt" if d["lvt"] else "")


def write_case(folder, ota_names=None, log="Note: True gmin stepping completed\n",
               cm_out=0.01, cp=(CP, CP)):
    """A run folder: every MOS of ota_core at 1e-10 V2 (the pair at 4e-10), two switches and a
    bias resistor; returns P_hold."""
    entries, total = [], 0.0
    devs = ota_mos()
    for i, d in enumerate(devs):
        p = 4e-10 if d["g"] in ("oin_p", "oin_n") else 1e-10
        name = ota_names(i) if ota_names else d["name"]
        gen = f"m.{name}.{model_of(d)}"
        entries += [(gen, p), (gen + ".id", 0.75 * p), (gen + ".1overf", 0.25 * p)]
        total += p
    for gen, p in [("m.xenv.xnet.xmf_p.msky130_fd_pr__nfet_01v8", 3e-10),
                   ("m.xenv.xnet.xcmfb.xs1ap.xp.msky130_fd_pr__pfet_01v8_lvt", 1e-12)]:
        entries += [(gen, p), (gen + ".id", p)]
        total += p
    entries += [("_r.xenv.xbias.r1", 2e-12), ("_r.xenv.xbias.r1_thermal", 2e-12),
                ("_rkt", 0.0), ("_rkt_thermal", 0.0)]
    total += 2e-12
    with open(os.path.join(folder, "noise_int.txt"), "w") as f:
        f.write(f"inoise_total = inf\nonoise_total = {math.sqrt(total):.12e}\n")
        for gen, p in entries:
            sep = "" if gen.startswith("_") else "."
            f.write(f"onoise_total{sep}{gen} = {math.sqrt(p):.12e}\n")
    with open(os.path.join(folder, "noise_kt.txt"), "w") as f:
        f.write(f"onoise_total = {math.sqrt(KT / 1e-12):.12e}\n")
    with open(os.path.join(folder, "noise_cp.txt"), "w") as f:
        f.write(f"cp_p_re = {cp[0]:.6e}\ncp_n_re = {cp[1]:.6e}\n")
    with open(os.path.join(folder, "noise_op.txt"), "w") as f:
        f.write(f"cm_out_mv = {cm_out}\ncm_in_mv = {cm_out}\ndxn_mv = 1.0\ndxp_mv = 2.0\n"
                "vod_mv = 0.0\n")
    nodes = opcheck.needed_nodes(devs) + ["vcm", "xenv.vcmi"]
    with open(os.path.join(folder, "noise_nodes.dat"), "w") as f:
        f.write(" ".join(f"v({n})" for n in nodes) + "\n")
        f.write(" ".join("1.8" if n == "vdd" else "0.9" for n in nodes) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    return total


def run(folder, process="ss", temp="125"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_PROCESS=process,
               SIGNOFF_TEMP=temp)
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "python", "noise_post.py"),
                           "noise"], cwd=ROOT, env=env, capture_output=True, text=True)
    figs = {}
    for line in proc.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    return proc, figs


def expected_snr(p_hold, cp):
    p_samp = 2 * KT / 1e-12 * (1 + cp / 1e-12)
    return 10 * math.log10(0.18 / (p_hold + p_samp)), p_samp


def test_schematic_groups_sum_and_snr(tmp_path):
    p_hold = write_case(tmp_path)
    proc, figs = run(tmp_path)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    snr, p_samp = expected_snr(p_hold, CP)
    assert figs["snr_db"] == pytest.approx(snr, abs=1e-3)
    assert figs["p_samp_v2"] == pytest.approx(p_samp, rel=1e-4)
    groups = [k for k in figs if k.startswith("nz_") and k != "nz_flicker_v2"]
    assert len(groups) == 9
    assert sum(figs[k] for k in groups) == pytest.approx(p_hold, rel=1e-5)
    n_pair = sum(1 for d in ota_mos() if d["g"] in ("oin_p", "oin_n"))
    assert figs["nz_main_pair_v2"] == pytest.approx(4e-10 * n_pair, rel=1e-5)
    assert figs["nz_switches_v2"] == pytest.approx(3e-10, rel=1e-5)
    assert figs["nz_cmfb_sc_v2"] == pytest.approx(1e-12, rel=1e-5)
    assert figs["nz_bias_v2"] == pytest.approx(2e-12, rel=1e-5)
    assert figs["nz_other_v2"] == 0
    n_ota = len(ota_mos())
    assert figs["nz_flicker_v2"] == pytest.approx(
        0.25 * (4e-10 * n_pair + 1e-10 * (n_ota - n_pair)), rel=1e-5)


def test_renumbered_core_prints_snr_without_groups(tmp_path):
    p_hold = write_case(tmp_path, ota_names=lambda i: f"xota.xm{i + 1}")
    proc, figs = run(tmp_path)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert figs["snr_db"] == pytest.approx(expected_snr(p_hold, CP)[0], abs=1e-3)
    assert "p_hold_v2" in figs and "p_samp_v2" in figs
    assert not [k for k in figs if k.startswith("nz_") and k != "nz_flicker_v2"]
    assert "need a --schematic run" in proc.stdout


def test_margins_never_withhold_snr(tmp_path):
    # every node at 0.9 V: the stack has no Vds, every margin is <= 0
    write_case(tmp_path)
    proc, figs = run(tmp_path)
    assert "snr_db" in figs and figs["margin_main_mv"] <= 0
    # a temperature with no gm/ID table: no margin figure, said so, snr printed
    proc, figs = run(tmp_path, process="tt", temp="77")
    assert proc.returncode == 0 and "snr_db" in figs
    assert "margin_main_mv" not in figs and "no margin figure" in proc.stdout


@pytest.mark.parametrize("kwargs, reason", [
    (dict(log="Note: Transient op started\nNote: Transient op finished successfully\n"),
     "transient op"),
    (dict(cm_out=1.5), "common modes"),
    (dict(cp=(-1e-15, -1e-15)), "Cp measurement"),
])
def test_void_runs_give_no_figure(tmp_path, kwargs, reason):
    write_case(tmp_path, **kwargs)
    proc, figs = run(tmp_path)
    assert proc.returncode == 1
    assert "snr_db" not in figs and reason in proc.stdout


def test_missing_record_fails(tmp_path):
    write_case(tmp_path)
    os.remove(os.path.join(tmp_path, "noise_kt.txt"))
    proc, figs = run(tmp_path)
    assert proc.returncode == 1 and not figs


def test_sum_mismatch_fails(tmp_path):
    write_case(tmp_path)
    path = os.path.join(tmp_path, "noise_int.txt")
    text = open(path).read().replace("onoise_total = ", "onoise_total = 1", 1)
    open(path, "w").write(text)
    proc, figs = run(tmp_path)
    assert proc.returncode == 1 and "snr_db" not in figs


def wrdata_nodes(deck):
    text = open(deck).read().replace("\n+", " ")
    line = next(ln for ln in text.splitlines() if ln.startswith("wrdata") and "_nodes.dat" in ln)
    return set(re.findall(r"v\(([^)]+)\)", line))


@pytest.mark.parametrize("deck, cell", [(DECK, "ota_core"), (DECK_CU0, "ota_core_cu0")])
def test_decks_write_every_node_opcheck_needs(deck, cell):
    devs, _ = noise_post.ota_devices(deck, cell)
    missing = set(opcheck.needed_nodes(devs)) - wrdata_nodes(deck)
    assert not missing, f"{os.path.basename(deck)} does not write {sorted(missing)}"


def test_decks_differ_only_in_the_ota_and_file_names():
    def body(deck):
        text = open(deck).read()
        text = text[text.index("* the leaf cells"):]
        text = text.replace(".include noise_cu0.inc\n", "").replace("ota_core_cu0", "ota_core")
        return text.replace("noise_cu0_", "noise_")
    assert body(DECK) == body(DECK_CU0)


def test_flattened_probe_names_read_as_schematic_nets():
    volts = {"xota.xmain_tail": 0.25, "xota.xn_p": 0.4}
    assert opcheck.node_volts(volts, "xota.xmain.tail") == 0.25
    assert opcheck.node_volts(volts, "xota.xn_p") == 0.4
    with pytest.raises(KeyError):
        opcheck.node_volts(volts, "xota.xbn.fp")
