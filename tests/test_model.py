"""Known-answer tests of the model's parameter extraction (python/model_params.py), of the
model bench's deck composition (python/model_bench.py), and of rtl/th_model.sv run in Icarus
for one linear step against its closed form."""
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

import model_bench as mb
import model_params as mp
import model_post
import pzfit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TW = 2 * math.pi


def two_pole(k=4e8, w2=2 * math.pi * 300e6, w1=1.0):
    """T(s) = K w2 / ((s + w1)(s + w2)) (w1 -> 0: an integrator), as a pzfit.Model."""
    r1 = k * w2 / (w2 - w1)
    m = pzfit.Model([-w1, -w2], [r1, -r1], 0.0, 2 * math.pi * 1e8)
    return m, k, w2


def test_closed_loop_two_pole():
    m, k, w2 = two_pole()
    q, res = mp.closed_loop(m)
    # 1 + T = 0: s^2 + (w1 + w2) s + w1 w2 + K w2 = 0
    want = np.roots([1.0, w2 + 1.0, w2 * 1.0 + k * w2])
    assert np.allclose(np.sort_complex(q), np.sort_complex(want), rtol=1e-9)
    # residues of H = K w2 / (s^2 + (w1 + w2) s + ...) at each root: K w2 / (q - q_other)
    for i in range(2):
        other = q[1 - i]
        assert abs(res[i] - k * w2 / (q[i] - other)) < 1e-6 * abs(res[i])
    # the same roots as the pencil of python/pzfit.py
    assert np.allclose(np.sort_complex(q), np.sort_complex(m.roots_one_plus()), rtol=1e-9)


def test_step_modes_match_residues():
    m, k, w2 = two_pole()
    q, b = mp.step_modes(m)
    qq, res = mp.closed_loop(m)
    h0 = np.sum(-res / qq).real
    for i in range(2):
        j = int(np.argmin(np.abs(qq - q[i])))
        assert b[i] == pytest.approx(-res[j] / (qq[j] * h0), rel=1e-6)
    assert np.sum(b).real == pytest.approx(1.0, abs=1e-9)
    # e(t) against the closed form of the second-order step error
    t = np.linspace(0, 20e-9, 50)
    e = np.real(np.sum(b[None, :] * np.exp(np.outer(t, q)), axis=1))
    a1, a2 = qq
    y = h0 * (1 + (a2 * np.exp(a1 * t) - a1 * np.exp(a2 * t)) / (a1 - a2))
    assert np.allclose(e, 1 - y / h0, atol=1e-9)


def test_single_pole_post_slew_is_one_mode():
    k = 4e8
    m = pzfit.Model([-1.0], [k], 0.0, 1.0)
    e_lin = 0.15
    q, a, t_h = mp.post_slew_modes(m, e_lin, 0.5 * e_lin, k, 0.77)
    assert len(q) == 1 and q[0].real == pytest.approx(-(k + 1.0), rel=1e-9)
    assert a[0].real == pytest.approx(1.0, abs=1e-12)
    assert t_h == pytest.approx(mp.tanh_time(0.77, 0.075, e_lin, k), rel=1e-12)


def test_tanh_error_solves_its_equation():
    e_lin, k, e0 = 0.165, 3.94e8, 0.77
    sr = e_lin * k
    t = np.linspace(0, 30e-9, 3001)
    e = mp.tanh_error(e0, e_lin, k, t)
    de = np.gradient(e, t)
    assert np.allclose(de[5:-5], -sr * np.tanh(e[5:-5] / e_lin), rtol=2e-3, atol=1e3)
    assert e[0] == pytest.approx(e0)
    t1 = mp.tanh_time(e0, e_lin, e_lin, k)
    assert mp.tanh_error(e0, e_lin, k, t1) == pytest.approx(e_lin, rel=1e-9)
    # slewing while |e| >> E_lin: the time is the ramp's, (e0 - E_lin)/SR, within E_lin/SR
    assert abs(t1 - (e0 - e_lin) / sr) < e_lin / sr


def test_disturbance_of_a_synthetic_release():
    """A slew-and-release record with known slew rate and recovery: the ramp at SR up to the
    release, then the loop's continuation SR t_d (1 - e^(-t/t_d)) plus a recovery
    dV (1 - e^(-t/tau)). The bins must hold dV/tau e^(-t/tau), averaged over each bin."""
    sr, t_d, dv, tau = 60e6, 0.15e-9, 0.2, 2e-9
    t0, t_rel = 2.1e-9, 12.1e-9
    t = np.arange(0, 40e-9, 1e-12)
    ramp = np.clip(t - t0, 0, t_rel - t0) * sr
    u = np.clip(t - t_rel, 0, None)
    v = ramp + sr * t_d * (1 - np.exp(-u / t_d)) + dv * (1 - np.exp(-u / tau))
    assert (mp.crossing(t, v, 0.3) - t0) == pytest.approx(0.3 / sr, rel=1e-6)
    s = mp.disturbance(t, v, t_rel, sr, t_d, dt=0.25e-9, n=48)
    edges = 0.25e-9 * np.arange(49)
    want = dv * np.diff(1 - np.exp(-edges / tau)) / 0.25e-9
    assert np.allclose(s, want, rtol=1e-4, atol=1e3)
    assert np.sum(s) * 0.25e-9 == pytest.approx(dv * (1 - math.exp(-12e-9 / tau)), rel=1e-4)


def test_switch_delay_synthetic(tmp_path):
    t = np.arange(0, 60e-9, 5e-12)
    p2 = 1.8 * np.clip((t - 20e-9) / 0.2e-9, 0, 1)
    i = 32e-6 * 0.5 * (1 + np.tanh((t - 20.55e-9) / 0.04e-9))
    path = tmp_path / "switch.dat"
    np.savetxt(path, np.column_stack([t, p2, -i]), header="time vp2 isw", comments="")
    assert mp.switch_delay(str(path)) == pytest.approx(0.45e-9, abs=2e-12)


def test_t_doublets_finds_the_pair():
    # T = K/s (s + z)/(s + p) with a doublet p = 2 pi 200 MHz, z = 2 pi 150 MHz, and one
    # pole-zero pair that cancels (dropped as numerical)
    k, p, z = 4e8, TW * 200e6, TW * 150e6
    f = np.logspace(5, 9.3, 200)
    s = 2j * math.pi * f
    c = TW * 50e6
    t = k / (s + 1.0) * (s + z) / (s + p) * (s + c * (1 + 1e-6)) / (s + c)
    m = pzfit.auto_fit(f, t, tol=1e-6)
    (pole, zero), (none, _) = mp.t_doublets(m, [(206e6, 148e6), (153e6, 156e6)])
    assert abs(pole) / TW == pytest.approx(200e6, rel=1e-3)
    assert abs(zero) / TW == pytest.approx(150e6, rel=1e-3)
    assert none is None


def test_compose_leaves_out_leaf_cells_and_flattens(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text("* The cells\n* ota_core, extracted by the project\n.subckt ota_core a b\n.ends\n")
    run = mb.compose("loop.sp", str(tmp_path / "loop"), "/h/header.spice", str(net))
    text = open(run).read()
    assert "/h/header.spice" in text.split("\n")[1]
    assert "../ip/" not in text
    assert os.path.join(ROOT, "benches", "hold_dc.inc") in text
    assert "v(xota.xbn_cmc)" in text and "v(xota.xbn.cmc)" not in text
    assert "v(xenv.vcmi)" in text
    with pytest.raises(mb.BenchError):
        mb.compose("model_slew.sp", str(tmp_path / "s"), "h", str(net), {"nosuch": "1"})


def test_check_log_voids_errors(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nError: no such vector v(x)\n")
    assert mb.check_log(str(log))
    log.write_text("Note: True gmin stepping completed\nNo. of Data Rows : 10\n")
    assert mb.check_log(str(log)) is None


def _settle_record(path, f):
    """A settle-family record with the tb's timing: vod(t) = f(t - hold start) in each hold."""
    t = np.arange(1, 48126) * 0.1e-9
    vod = np.zeros_like(t)
    vp2 = np.zeros_like(t)
    for k in range(21):
        s = 312.6e-9 + 200e-9 * k
        end = s + (500e-9 if k == 20 else 87.5e-9)
        sel = (t >= s) & (t < end)
        sign = 1.0 if k % 2 == 0 else -1.0
        vod[sel] = sign * f(t[sel] - s)
        vp2[sel] = 1.8
        if k < 20:
            vod[(t >= end) & (t < end + 12.5e-9)] = sign * f(87.5e-9)
    np.savetxt(path, np.column_stack([t, vod, 0 * t, vp2, 1.8 + 0 * t]),
               header="time vod voc vp2 vdd", comments="")


def test_compare_known_shift(tmp_path):
    tau = 2.5e-9
    _settle_record(tmp_path / "a.dat", lambda x: 0.8 * (1 - np.exp(-x / tau)))
    _settle_record(tmp_path / "b.dat", lambda x: 0.8 * (1 - np.exp(-x / (1.05 * tau))))
    r = model_post.compare(str(tmp_path / "a.dat"), str(tmp_path / "b.dat"))
    # settle = tau ln(0.8/80u) (to the 0.1 ns grid and the final window's mean)
    assert r["settle_tr_ns"] == pytest.approx(2.5 * math.log(1e4), abs=0.15)
    assert r["settle_err_pct"] == pytest.approx(5.0, abs=0.6)
    # windows from the last exit from 1 % (t = tau ln 100) and from within 10 % (tau ln 10):
    # the largest gap is at each window's start
    for key, frac in (("gap_band", 100), ("gap10_band", 10)):
        x = tau * math.log(frac)
        gap = 0.8 * abs(math.exp(-x / (1.05 * tau)) - math.exp(-x / tau)) / 80e-6
        assert r[key] == pytest.approx(gap, rel=0.05)
    assert r["gap_from_ns"] == pytest.approx(2.5 * math.log(100), abs=0.15)


def test_model_linear_step_closed_form(tmp_path):
    """th_model with one mode, no slewing, no feed-through, no recovery: the 50 mV step is
    H0 V (1 - e^(-K tau)) after t_on. Icarus Verilog must be on PATH: without it the test
    fails, it does not skip."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not on PATH: the model cannot run"
    k, t_on, h0inv = 4e8, 0.5e-9, 1e-5
    svh = tmp_path / "th_model_params.svh"
    svh.write_text("\n".join([
        "n_q = 1; n_bin = 1;",
        f"t_on = {t_on}; k_ff = 0.0; sr = 1e9; e_lin = 10.0; e_hand = 5.0; k_gbw = {k};",
        f"a3 = 0.0; inv_1pt0 = {h0inv}; ts_ref = 2e-9; ts_half = 1e-9; dt_bin = 0.25e-9;",
        "offset = 0.0; ocm = 0.0; sd_samp = 0.0; sd_hold = 0.0;",
        f"q_re[0] = {-k}; q_im[0] = 0.0;",
        "b_re[0] = 1.0; b_im[0] = 0.0; a_re[0] = 1.0; a_im[0] = 0.0;",
        f"g_re[0] = {1 / k**2}; g_im[0] = 0.0; s_ref[0] = 0.0; s_half[0] = 0.0;"]) + "\n")
    vvp = tmp_path / "tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(vvp),
                        os.path.join(ROOT, "rtl", "th_model.sv"),
                        os.path.join(ROOT, "tests", "tb_th_model.sv")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = tmp_path / "m.dat"
    r = subprocess.run(["vvp", "-n", str(vvp), "+mode=settle", "+amp=0.025", "+noise=0",
                        f"+out={out}"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    d = np.loadtxt(out, skiprows=1)
    t, vod = d[:, 0], d[:, 1]
    start = 312.6e-9 + 20 * 200e-9
    for x in (1e-9, 3e-9, 10e-9, 30e-9):
        want = 0.05 / (1 + h0inv) * (1 - math.exp(-k * (x - t_on)))
        got = np.interp(start + x, t, vod)
        assert got == pytest.approx(want, abs=2e-9)
    assert np.interp(start + 0.3e-9, t, vod) == 0.0


def test_settle_timing_read_from_the_settle_deck(tmp_path):
    # the model runs the transistors' warm-up and measured hold, read from the settle deck
    deck = tmp_path / "settle.sp"
    deck.write_text("* t\n.param amp=0.4\n.param nw=6\n.control\ntran 0.1n 1712.5n 0 0.247n\n.endc\n")
    assert mb.settle_timing(str(deck)) == (6, pytest.approx(200.0))
    deck.write_text("* t\n.param nw=6\n.control\ntran 0.1n 1412.5n 0 0.247n\n.endc\n")
    with pytest.raises(mb.BenchError):
        mb.settle_timing(str(deck))             # a 0 ns hold
    deck.write_text("* t\n.control\ntran 0.1n 1712.5n\n.endc\n")
    with pytest.raises(mb.BenchError):
        mb.settle_timing(str(deck))             # no nw
    assert mb.settle_timing()[0] >= 4           # the project's deck reads
