"""Known-answer tests of python/ci_time.py on a synthetic sign-off folder.

The folders are built in pytest's tmp_path: every file is written and its mtime set with
os.utime to a known time, so each run's seconds, the sums and the checks against report.json
are known exactly. Then the error cases: a missing folder, an empty run folder, a run folder
with no log, a missing or unreadable report.json, times that disagree with the report, fault
folders that are not the report's items, a fault with no run/, an ngspice run outside spec/.
"""
import json
import os

import pytest

import ci_time

T0 = 1_800_000_000.0  # an arbitrary epoch second


def put(root, rel, at, text="x"):
    path = os.path.join(root, rel)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    os.utime(path, (T0 + at, T0 + at))
    return path


def deck_run(root, rel, start, seconds, post=None):
    """A deck bench's run: deck and cells before the start, run.log.cmd at it, run.log at its end."""
    put(root, f"{rel}/cells.spice", start - 1)
    put(root, f"{rel}/run.sp", start - 1)
    put(root, f"{rel}/run.log.cmd", start, "cd x && stdbuf -oL ngspice -b run.sp\n")
    put(root, f"{rel}/run.log", start + seconds)
    if post is not None:
        put(root, f"{rel}/post.log.cmd", start + seconds, "cd x && python3 post.py\n")
        put(root, f"{rel}/post.log", start + seconds + post)


def report(root, checks, at=1000):
    body = {"checks": {name: {"status": "pass", "seconds": s, "items": [{"name": n} for n in items]}
                       for name, (s, items) in checks.items()}}
    put(root, "report.json", at, json.dumps(body))


@pytest.fixture
def th(tmp_path):
    """A th folder: 6 spec runs of 660 s in all over 400 s, one fault with one run of 60 s."""
    root = str(tmp_path / "th")
    deck_run(root, "spec/settle/tt", 0, 60, post=30)            # 90 s
    deck_run(root, "spec/settle/tt_sample_1", 0, 120)           # 120 s
    deck_run(root, "spec/settle/tt_sample_2", 100, 60)          # 60 s
    deck_run(root, "spec/settle/tt_sample_10", 200, 30)         # 30 s
    # a command bench: header and cells first, then command.log.cmd; an output in a subfolder last
    put(root, "spec/model/tt/header.spice", 99)
    put(root, "spec/model/tt/cells.spice", 99)
    put(root, "spec/model/tt/command.log.cmd", 100, "cd x && bash -e -o pipefail -c 'bash benches/model.sh'\n")
    put(root, "spec/model/tt/command.log", 200)
    put(root, "spec/model/tt/orfs/deep/out.dat", 400)           # 300 s
    # a run folder without a .cmd file: from its earliest file to its latest
    put(root, "spec/ac/ff_hot_temp_125/run.sp", 10)
    put(root, "spec/ac/ff_hot_temp_125/run.log", 70)            # 60 s
    put(root, "spec/values.csv", 401)
    put(root, "cells/ota_core/netgen.log.cmd", -50, "cd x && netgen -batch lvs\n")
    # the fault: patch at 500, its sign-off's one run 510..570, its folder's last write at 620
    put(root, "faults/f1/patch.log.cmd", 500, "cd x && patch -p1\n")
    put(root, "faults/f1/patch.log", 501)
    put(root, "faults/f1/run.log.cmd", 502, "cd x && signoff run signoff/th.toml\n")
    put(root, "faults/f1/run/spec/logic/tt/command.log.cmd", 510, "cd x && bash benches/logic.sh\n")
    put(root, "faults/f1/run/spec/logic/tt/command.log", 570)
    put(root, "faults/f1/run/report.json", 619, json.dumps({"checks": {"spec": {"seconds": 62.0}}}))
    put(root, "faults/f1/run.log", 620)
    report(root, {"spec": (400.5, []), "faults": (121.0, ["f1"])})
    return root


@pytest.fixture
def core(tmp_path):
    """An ota_core folder: one run of 30 s, no faults."""
    root = str(tmp_path / "ota_core")
    deck_run(root, "spec/core_ac/tt", 0, 30)
    report(root, {"spec": (31.0, []), "faults": (0.0, [])})
    return root


def run(capsys, *argv):
    code = ci_time.main(list(argv))
    out, err = capsys.readouterr()
    return code, out, err


def lines(out):
    return [line for line in out.split("\n") if "core_minutes_" in line]


def test_sums(capsys, th, core):
    code, out, err = run(capsys, th, core)
    assert code == 0, err
    assert lines(out) == [
        "th: core_minutes_spec = 11.00",
        "th: core_minutes_faults = 1.00",
        "th: core_minutes_total = 12.00",
        "ota_core: core_minutes_spec = 0.50",
        "ota_core: core_minutes_faults = 0.00",
        "ota_core: core_minutes_total = 0.50",
        "core_minutes_spec = 11.50",
        "core_minutes_faults = 1.00",
        "core_minutes_total = 12.50",
    ]


def test_tables(capsys, th):
    code, out, err = run(capsys, th)
    assert code == 0, err
    rows = out.split("\n")
    # by bench and corner: samples grouped under their corner, minutes min / median / max, sum
    assert "| settle | tt | 1 | 1.50 | 1.50 | 1.50 | 1.50 |" in rows
    assert "| settle | tt, 3 samples | 3 | 0.50 | 1.00 | 2.00 | 3.50 |" in rows
    assert "| model | tt | 1 | 5.00 | 5.00 | 5.00 | 5.00 |" in rows
    assert "| ac | ff_hot_temp_125 | 1 | 1.00 | 1.00 | 1.00 | 1.00 |" in rows
    # by bench
    assert "| settle | 4 | 5.00 |" in rows
    assert "| model | 1 | 5.00 |" in rows
    assert "| ac | 1 | 1.00 |" in rows
    # the fault: its folder's wall time, its run's core time
    assert "| f1 | 2.00 | 1 | 1.00 |" in rows
    assert "th: spec check 400.5 s in report.json; its 6 runs span 400.0 s, 1.65 runs at once on average" in rows


def test_by_run(capsys, th):
    code, out, err = run(capsys, th, "--by-run")
    assert code == 0, err
    rows = out.split("\n")
    assert "| th/spec/settle/tt_sample_10 | 2027-01-15 08:03:20 | 30.0 | 0.50 |" in rows
    assert "| th/faults/f1/run/spec/logic/tt | 2027-01-15 08:08:30 | 60.0 | 1.00 |" in rows
    assert sum(row.startswith("| th/") for row in rows) == 7


def test_jobs(capsys, th):
    assert run(capsys, th, "--jobs", "2")[0] == 0           # 660 s / 2 within 400.5 s
    assert run(capsys, th, "--jobs", "1")[0] == 0           # -j 1 is taken as 2
    report(th, {"spec": (400.5, []), "faults": (121.0, ["f1"])}, at=1000)
    deck_run(th, "spec/settle/ss_hot", 0, 400)              # 1060 s / 2 over 400.5 s
    code, out, err = run(capsys, th, "--jobs", "2")
    assert code == 1 and out == "" and "-j 2" in err
    assert run(capsys, th, "--jobs", "3")[0] == 0


def test_missing_folder(capsys, tmp_path):
    code, out, err = run(capsys, str(tmp_path / "nothing"))
    assert code == 1 and out == "" and "no such folder" in err


def test_empty_run_folder(capsys, th):
    os.makedirs(os.path.join(th, "spec", "settle", "ss_hot"))
    code, out, err = run(capsys, th)
    assert code == 1 and out == "" and "holds no file" in err


def test_run_folder_without_log(capsys, th):
    put(th, "spec/settle/ss_hot/cells.spice", 5)
    code, out, err = run(capsys, th)
    assert code == 1 and out == "" and "no run.log or command.log" in err
    code, out, err = run(capsys, th, "--partial")           # not started yet: counted as such
    assert code == 0 and "1 run folders hold no log yet" in out


def test_run_without_end(capsys, th):
    put(th, "spec/settle/ss_hot/run.log", 5)
    put(th, "spec/settle/ss_hot/run.log.cmd", 5)
    code, out, err = run(capsys, th)
    assert code == 1 and "no file was written after" in err


def test_report_missing_or_unreadable(capsys, th):
    os.remove(os.path.join(th, "report.json"))
    code, out, err = run(capsys, th)
    assert code == 1 and out == "" and "did not finish" in err
    code, out, err = run(capsys, th, "--partial")
    assert code == 0 and "th: core_minutes_total = 12.00" in out and "no comparison made" in out
    put(th, "report.json", 1000, "{not json")
    code, out, err = run(capsys, th)
    assert code == 1 and out == "" and "cannot read the report" in err
    put(th, "report.json", 1000, json.dumps({"checks": {"faults": {"seconds": 121.0, "items": [{"name": "f1"}]}}}))
    code, out, err = run(capsys, th)
    assert code == 1 and "no seconds for its check 'spec'" in err


def test_times_disagree_with_report(capsys, th):
    report(th, {"spec": (300.0, []), "faults": (121.0, ["f1"])})
    code, out, err = run(capsys, th)
    assert code == 1 and "span 400.0 s" in err
    report(th, {"spec": (400.5, []), "faults": (100.0, ["f1"])})
    code, out, err = run(capsys, th)
    assert code == 1 and "spans 120.0 s" in err


def test_faults_not_the_reports(capsys, th):
    report(th, {"spec": (400.5, []), "faults": (121.0, ["f1", "f2"])})
    code, out, err = run(capsys, th)
    assert code == 1 and "are not the folders" in err


def test_fault_without_run(capsys, th):
    put(th, "faults/f2/patch.log.cmd", 500)
    report(th, {"spec": (400.5, []), "faults": (121.0, ["f1", "f2"])})
    code, out, err = run(capsys, th)
    assert code == 1 and "no run/ folder" in err


def test_ngspice_outside_spec(capsys, th):
    put(th, "arcs/cell/run.log.cmd", 10, "cd x && stdbuf -oL ngspice -b run.sp\n")
    code, out, err = run(capsys, th)
    assert code == 1 and "ngspice runs outside spec/" in err


def test_same_name_twice(capsys, th):
    code, out, err = run(capsys, th, th)
    assert code == 1 and "same name" in err
