"""Known-answer tests of the post scripts' CM-loop, warm-up and short-record code: sfdr_post's
two 32-hold records, settle_post's warm-up sweep and cm_hold_mv, boost_post's CM-loop phase
margin, sweeps_md's tables."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = os.path.join(ROOT, "python")
sys.path.insert(0, PY)
import boost_post  # noqa: E402
import sweeps_md  # noqa: E402

FRAME = 200e-9


def run_post(script, args, folder):
    r = subprocess.run([sys.executable, os.path.join(PY, script)] + args, cwd=ROOT,
                       env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt"),
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            try:
                figs[k.strip()] = float(v)
            except ValueError:
                pass
    return r, figs


def held_record(path, values, cms, columns, extra=None):
    """A record of len(values) frames: p2 high over [112.5, 200) ns of each frame, vod and voc
    stepping to the frame's values at the hold's start; 0.5 ns points; it ends in the last
    hold, as the benches' records do."""
    n = len(values)
    t = np.arange(0, n * FRAME, 0.5e-9)
    k = np.minimum((t // FRAME).astype(int), n - 1)
    phase = t - k * FRAME
    vp2 = np.where(phase >= 112.5e-9, 1.8, 0.0)
    # vod holds through p2's fall (10 ns), then 0 until the next hold
    vod = np.where(phase >= 112.5e-9, np.array(values)[k],
                   np.where((phase < 10e-9) & (k > 0), np.array(values)[np.maximum(k - 1, 0)], 0.0))
    voc = np.array(cms)[np.where(phase >= 112.5e-9, k, np.maximum(k - 1, 0))]
    cols = {"time": t, "vod": vod, "voc": voc, "vp2": vp2, "vdd": 1.8 + 0 * t}
    if extra:
        cols.update({name: f(t) for name, f in extra.items()})
    np.savetxt(path, np.column_stack([cols[c] for c in columns]), header=" ".join(columns),
               comments="")


def test_sfdr_two_short_records_known_spur(tmp_path):
    n = 50
    k = np.arange(n)
    x = 2 * math.pi * 15 / 32 * k
    vod = 0.6 * np.sin(x) + 0.6e-4 * np.sin(3 * x + 0.3)      # third harmonic 80 dB down
    held_record(tmp_path / "sfdr.dat", vod, 0 * vod, ["time", "vod", "voc", "vp2", "vdd", "isup"],
                {"isup": lambda t: 1e-3 + 0 * t})
    r, f = run_post("sfdr_post.py", [], tmp_path)
    assert r.returncode == 0, r.stderr
    assert f["sfdr_db"] == pytest.approx(80.0, abs=0.05)
    assert f["sfdr_n_db"] == pytest.approx(80.0, abs=0.05)
    assert f["dsfdr_db"] == pytest.approx(0.0, abs=0.01)
    assert f["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_sfdr_short_record_refuses_too_few_holds(tmp_path):
    vod = 0.6 * np.sin(2 * math.pi * 15 / 32 * np.arange(40))
    held_record(tmp_path / "sfdr.dat", vod, 0 * vod, ["time", "vod", "voc", "vp2", "vdd", "isup"],
                {"isup": lambda t: 1e-3 + 0 * t})
    r, f = run_post("sfdr_post.py", [], tmp_path)
    assert r.returncode == 1 and "holds in the record" in r.stderr and "sfdr_db" not in f


def test_warmup_drift_and_first_quiet_hold(tmp_path):
    # CM error at the end of hold k: 1 mV x 10^-k; the held value alternates +/-0.8 V
    n = 10
    cms = [1e-3 * 10.0 ** (-k) for k in range(n)]
    vals = [0.8 if k % 2 == 0 else -0.8 for k in range(n)]
    held_record(tmp_path / "warmup.dat", vals, cms, ["time", "vod", "voc", "vp2", "vdd"])
    r, f = run_post("settle_post.py", ["warmup"], tmp_path)
    assert r.returncode == 0, r.stderr
    assert f["dcm_uv_2"] == pytest.approx(990.0, rel=1e-6)
    assert f["dcm_uv_3"] == pytest.approx(99.0, rel=1e-6)
    assert f["dvod_uv_5"] == pytest.approx(0.0, abs=1e-6)
    # hold 3 moved 99 uV, hold 4 9.9 uV: quiet from hold 4 on; the last hold is not compared
    assert f["first_quiet_hold"] == 4
    assert "dcm_uv_9" not in f and "dcm_uv_8" in f


def test_cm_hold_reads_the_products_hold_end(tmp_path):
    # 9 frames (8 warm-up), the measured hold 200 ns long; voc = 1 mV until 87.5 ns into it,
    # then 0.2 mV; vod settles with tau = 2 ns
    n = 9
    t = np.arange(0, 8 * FRAME + 312.5e-9 + 200e-9, 0.05e-9)
    k = (t // FRAME).astype(int)
    phase = t - k * FRAME
    p2_on = (phase >= 112.5e-9) | (t >= 8 * FRAME + 112.5e-9)
    start = np.where(t >= 8 * FRAME + 112.5e-9, 8 * FRAME + 112.5e-9, k * FRAME + 112.5e-9)
    sign = np.where((k % 2 == 0) | (t >= 8 * FRAME), 1.0, -1.0)
    vod = np.where(p2_on, sign * 0.8 * (1 - np.exp(-(t - start) / 2e-9)), 0.0)
    t0 = 8 * FRAME + 112.5e-9
    voc = np.where((t >= t0) & (t < t0 + 87.5e-9 + 5e-9), 1e-3, 0.2e-3)
    vp2 = np.where(p2_on, 1.8, 0.0)
    x = np.zeros_like(t)
    np.savetxt(tmp_path / "settle.dat", np.column_stack([t, vod, voc, vp2, 1.8 + x, x, x, x, x, x]),
               header="time vod voc vp2 vdd vxn vgn vxp vgp vicm", comments="")
    assert n == 9
    r, f = run_post("settle_post.py", ["settle"], tmp_path)
    assert f.get("cm_hold_mv") == pytest.approx(1.0, abs=1e-6), r.stdout + r.stderr
    assert f.get("cm_mv") == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("pm_want", [76.0, 65.0, -5.0])
@pytest.mark.parametrize("rhp", [False, True])
def test_cm_pm_at(pm_want, rhp):
    # T = (1 + wz/s)/s x a pole that sets the margin at the 30 MHz crossover; with rhp, a
    # right-half-plane pole pair at 100 kHz replaces the integrator's low end (the track loop's
    # phase then rises through +180 deg before the crossover)
    f = np.logspace(3, 10, 561)
    s = 2j * math.pi * f
    wc, wz = 2 * math.pi * 30e6, 2 * math.pi * 3e6
    lag = (90.0 - pm_want) - math.degrees(math.atan(wz / wc))
    wp = wc / math.tan(math.radians(lag))
    lead = (1 + wz / s) / s if not rhp else (1 + wz / s) * s / (s - 2 * math.pi * 1e5) ** 2
    t = lead / (1 + s / wp)
    t /= abs(np.interp(math.log(30e6), np.log(f), np.abs(t)))
    fc, _ = boost_post.crossing(f, t)
    assert fc == pytest.approx(30e6, rel=0.02)
    pm, ph = boost_post.cm_pm_at(f, t, fc)
    assert pm == pytest.approx(pm_want, abs=1.0)
    assert -270.0 < ph <= 90.0


def test_sweeps_md_tables(tmp_path):
    def post(folder, bench, point, lines):
        d = tmp_path / folder / "spec" / bench / point
        d.mkdir(parents=True)
        (d / "post.log").write_text("\n".join(lines) + "\n")
    for corner, q in (("tt", 4), ("ss_hot", 6)):
        post("w", "warmup", corner, [f"dvod_uv_{k} = 0.{k}" for k in range(2, 4)] +
             [f"dcm_uv_{k} = {10 - k}" for k in range(2, 4)] + [f"first_quiet_hold = {q}"])
    post("l", "sfdr_long", "tt", ["sfdr_db = 109.65", "power_mw = 1.98", "cm_mv = 0.52"])
    post("s", "sfdr", "tt", ["sfdr_db = 106.81", "power_mw = 1.98", "cm_mv = 0.52"])
    out = tmp_path / "sweeps.md"
    rc = sweeps_md.main(["--out", str(out), "--warmup", f"{tmp_path / 'w'}=cmd w",
                         "--sfdr-long", f"{tmp_path / 'l'}=cmd l", "--sfdr", f"{tmp_path / 's'}=cmd s"])
    assert rc == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith("# Sweeps: generated by python/sweeps_md.py")
    assert "| tt | 1 | 0.2 / 8.0 | 0.3 / 7.0 | 4 |" in text
    assert "| ss_hot | 1 | 0.2 / 8.0 | 0.3 / 7.0 | 6 |" in text
    assert "| tt | 106.81 | 109.65 |" in text


def test_sweeps_md_missing_folder_fails(tmp_path):
    rc = sweeps_md.main(["--out", str(tmp_path / "x.md"), "--warmup", f"{tmp_path / 'none'}=c"])
    assert rc == 1
