#!/usr/bin/env python3
"""Where a sign-off's time goes: every simulation run's time, by bench, corner and sample.

Reads one or more folders of `signoff run` (default: build/signoff/th and
build/signoff/ota_core of the project's root). In each folder FOLDER it reads:
  - FOLDER/report.json: the 'seconds' of the checks 'spec' and 'faults' and the names of the
    faults' items (nothing else);
  - FOLDER/spec/BENCH/POINT/: one folder per run of a bench. POINT is a corner (tt), a corner
    with a row's conditions (ff_hot_temp_125) or a mismatch sample (tt_sample_K). A deck bench's
    run writes run.log.cmd at its start, then run.log (ngspice) and, where the bench has a post
    script, post.log.cmd and post.log; a command bench's run writes command.log.cmd and
    command.log, and whatever its command writes in the folder (also in subfolders);
  - FOLDER/faults/NAME/: one folder per fault: patch.log(.cmd), build.log(.cmd), run.log(.cmd)
    and run/, a whole sign-off of the patched copy, read as FOLDER is (its report.json and
    spec/; it has no faults/ of its own);
  - the text of the *.log.cmd files elsewhere in FOLDER and in a fault's run/: a command line
    there that runs ngspice is a simulation run outside spec/, which this script does not
    count, so it stops with an error.
Of the run folders only the file names and modification times (lstat, files only, not
folders) are read; no log's text.

Times. A run's start is the mtime of run.log.cmd (else command.log.cmd, else the earliest
file in its folder); its end is the latest mtime of any file in its folder, its subfolders
included: the run's log, its post script's log and its outputs. A run is one thread (ngspice,
the post script and a command bench's steps run one after the other), so its wall time is its
core time. The flow bench's OpenROAD steps may take two threads (NUM_CORES=2 in its flow
configuration), so its core time can be up to twice the figure here. The tool writes a
run's .cmd file just before the run waits for a free core; with -j 1 a run can wait there, and
its time then includes the wait. Time spent outside the run folders (the tool's own DRC, LVS,
extraction, the faults' copy of the project) is no run's and is not counted; the checks'
seconds from report.json are printed beside the figures. A fault's wall time runs from the
earliest to the latest mtime of the files in its folder, run/ included (patch, build and the
sign-off of the patched copy); its core time is the sum of the runs in its run/spec/.

Checks against report.json, each with SLACK_S = 1 s for its rounding: the runs of spec/ span
no more than the spec check's seconds, no fault's wall time exceeds the faults check's seconds,
each fault's runs span no more than its own report's spec seconds, and the faults' folders are
the faults check's items. With --jobs N (the -j of the sign-off): the summed seconds of the runs of spec/ over N
do not exceed the spec check's seconds; N is taken as at least 2, as with -j 1 the tool keeps
two runs started, one of them waiting for the core. The faults' runs are not held to N: each
fault's sign-off has a -j of its own.

Prints markdown: per configuration a table of runs by bench and corner (bench, corner or
'CORNER, K samples', runs, minutes min / median / max, core-minutes), a table of sums by bench,
a table of faults (wall minutes, runs, core-minutes), the report's check seconds, then the lines
  CONFIG: core_minutes_spec = X
  CONFIG: core_minutes_faults = Y
  CONFIG: core_minutes_total = Z
and, over all configurations, the same three lines without the prefix. --by-run adds a table
of every run (its folder, start in UTC, seconds, minutes).

Usage: python3 python/ci_time.py [FOLDER ...] [--by-run] [--jobs N] [--partial]
--partial reads a sign-off that is still running: a missing report.json is accepted (and no
comparison made), a run folder that holds no log yet is counted as not started, and a run
still running counts up to its last write; the output says so.
Errors (exit status 1, no figure): a missing folder or spec/ folder, a run folder with no file
or no log, a run with no file written after its start, an unreadable or incomplete report.json,
a fault with no run/ folder, times that disagree with report.json, ngspice runs outside spec/.
"""
import argparse
import datetime
import json
import os
import re
import statistics
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT = [os.path.join("build", "signoff", "th"), os.path.join("build", "signoff", "ota_core")]
SLACK_S = 1.0  # report.json gives seconds to 0.1 s
SAMPLE = re.compile(r"^(?P<base>.+)_sample_(?P<k>\d+)$")
LOGS = ("run.log", "command.log")
STARTS = ("run.log.cmd", "command.log.cmd")


class Error(Exception):
    pass


class Run:
    def __init__(self, label, bench, point, start, end):
        self.label, self.bench, self.point, self.start, self.end = label, bench, point, start, end

    @property
    def seconds(self):
        return self.end - self.start


def files_of(folder):
    """{path: mtime} of every file (not folder) under folder."""
    found = {}
    for top, _dirs, names in os.walk(folder):
        for name in names:
            path = os.path.join(top, name)
            found[path] = os.lstat(path).st_mtime
    return found


def run_times(folder, partial):
    """(start, end) of one run folder, or None where --partial and no run has started there."""
    found = files_of(folder)
    if not found:
        raise Error(f"{folder}: the run folder holds no file, so it has no time")
    here = {os.path.basename(p): t for p, t in found.items() if os.path.dirname(p) == folder}
    if not any(log in here for log in LOGS):
        if partial:
            return None
        raise Error(f"{folder}: no run.log or command.log: no run was recorded there")
    start = next((here[name] for name in STARTS if name in here), min(found.values()))
    end = max(found.values())
    if end <= start and not partial:
        raise Error(f"{folder}: no file was written after the run's start ({os.path.basename(min(found, key=found.get))})")
    return start, max(start, end)


def spec_runs(config, label, partial):
    """The runs of config/spec/BENCH/POINT, and the folders of runs not started (--partial)."""
    spec = os.path.join(config, "spec")
    runs, waiting = [], []
    if not os.path.isdir(spec):
        return runs, waiting
    for bench in sorted(os.listdir(spec)):
        bench_dir = os.path.join(spec, bench)
        if not os.path.isdir(bench_dir):
            continue  # values.csv, table.md
        points = sorted(p for p in os.listdir(bench_dir) if os.path.isdir(os.path.join(bench_dir, p)))
        if not points:
            raise Error(f"{bench_dir}: the bench's folder holds no run folder")
        for point in points:
            folder = os.path.join(bench_dir, point)
            times = run_times(folder, partial)
            if times is None:
                waiting.append(folder)
            else:
                runs.append(Run(f"{label}/spec/{bench}/{point}", bench, point, *times))
    return runs, waiting


def read_report(config, partial):
    path = os.path.join(config, "report.json")
    if not os.path.exists(path):
        if partial:
            return None
        raise Error(f"{path}: no report: the sign-off did not finish (--partial reads one still running)")
    try:
        with open(path) as f:
            report = json.load(f)
    except (OSError, ValueError) as error:
        raise Error(f"{path}: cannot read the report: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise Error(f"{path}: the report has no 'checks'")
    return report


def check_seconds(report, name, path):
    check = report["checks"].get(name)
    if not isinstance(check, dict) or not isinstance(check.get("seconds"), (int, float)):
        raise Error(f"{path}: the report has no seconds for its check '{name}'")
    return float(check["seconds"])


def ngspice_outside_spec(config):
    """The *.log.cmd files outside spec/ and faults/ whose command line runs ngspice."""
    found = []
    for top, dirs, names in os.walk(config):
        if top == config:
            dirs[:] = [d for d in dirs if d not in ("spec", "faults")]
        for name in names:
            if name.endswith(".log.cmd"):
                with open(os.path.join(top, name), errors="replace") as f:
                    if re.search(r"(^|[\s/])ngspice(\s|$)", f.read()):
                        found.append(os.path.join(top, name))
    return sorted(found)


def span(runs):
    return max(r.end for r in runs) - min(r.start for r in runs) if runs else 0.0


def read_config(folder, partial, jobs):
    """One configuration's runs, faults and report."""
    if not os.path.isdir(folder):
        raise Error(f"{folder}: no such folder (a sign-off's run folder is needed)")
    config = os.path.abspath(folder)
    label = os.path.basename(config.rstrip(os.sep))
    if not os.path.isdir(os.path.join(config, "spec")) and not partial:
        raise Error(f"{folder}: no spec/ folder: not a sign-off run folder, or its spec check did not run")
    outside = ngspice_outside_spec(config)
    if outside:
        raise Error(f"{folder}: ngspice runs outside spec/, which this script does not count: {', '.join(outside[:3])}")
    report = read_report(config, partial)
    runs, waiting = spec_runs(config, label, partial)
    faults = []
    faults_dir = os.path.join(config, "faults")
    if os.path.isdir(faults_dir):
        for name in sorted(os.listdir(faults_dir)):
            faults.append(read_fault(os.path.join(faults_dir, name), f"{label}/faults/{name}", name, partial, waiting))
    notes = []
    if report is not None:
        path = os.path.join(config, "report.json")
        items = report["checks"].get("faults", {}).get("items", [])
        named = sorted(item.get("name") for item in items if isinstance(item, dict))
        if named != [f["name"] for f in faults]:
            raise Error(f"{path}: the faults check's items ({', '.join(map(str, named)) or 'none'}) are not "
                        f"the folders of {faults_dir} ({', '.join(f['name'] for f in faults) or 'none'})")
        if runs:
            seconds = check_seconds(report, "spec", path)
            if span(runs) > seconds + SLACK_S:
                raise Error(f"{folder}: the runs of spec/ span {span(runs):.1f} s, more than the spec check's "
                            f"{seconds:.1f} s in report.json: the folders are not this report's")
            total = sum(r.seconds for r in runs)
            if jobs and total / max(2, jobs) > seconds + SLACK_S:
                raise Error(f"{folder}: the runs of spec/ take {total:.1f} s, more than -j {max(2, jobs)} times the "
                            f"spec check's {seconds:.1f} s in report.json")
            notes.append(f"spec check {seconds:.1f} s in report.json; its {len(runs)} runs span {span(runs):.1f} s, "
                         f"{total / seconds if seconds else 0:.2f} runs at once on average")
        if faults:
            seconds = check_seconds(report, "faults", path)
            longest = max(faults, key=lambda f: f["wall"])
            if longest["wall"] > seconds + SLACK_S:
                raise Error(f"{longest['folder']}: the fault's folder spans {longest['wall']:.1f} s, more than the "
                            f"faults check's {seconds:.1f} s in report.json")
            notes.append(f"faults check {seconds:.1f} s in report.json; the longest fault ({longest['name']}) "
                         f"{longest['wall']:.1f} s")
        notes.append("check seconds in report.json: " + ", ".join(
            f"{name} {check['seconds']:g}" for name, check in report["checks"].items()
            if isinstance(check, dict) and isinstance(check.get("seconds"), (int, float))))
    else:
        notes.append("partial: no report.json yet, no comparison made")
    if waiting:
        notes.append(f"partial: {len(waiting)} run folders hold no log yet (not started): "
                     + ", ".join(os.path.relpath(w, config) for w in waiting[:5]) + (" ..." if len(waiting) > 5 else ""))
    if partial and report is None:
        notes.append("partial: runs still running count up to their last write")
    return {"label": label, "folder": folder, "runs": runs, "faults": faults, "notes": notes}


def read_fault(folder, label, name, partial, waiting):
    found = files_of(folder)
    if not found:
        raise Error(f"{folder}: the fault's folder holds no file, so it has no time")
    nested = os.path.join(folder, "run")
    runs = []
    if not os.path.isdir(nested):
        if not partial:
            raise Error(f"{folder}: no run/ folder: the sign-off of the patched copy was not run")
    else:
        outside = ngspice_outside_spec(nested)
        if outside:
            raise Error(f"{nested}: ngspice runs outside spec/, which this script does not count: {', '.join(outside[:3])}")
        report = read_report(nested, partial)
        runs, not_started = spec_runs(nested, f"{label}/run", partial)
        waiting.extend(not_started)
        if report is not None and runs:
            path = os.path.join(nested, "report.json")
            seconds = check_seconds(report, "spec", path)
            if span(runs) > seconds + SLACK_S:
                raise Error(f"{nested}: the runs of spec/ span {span(runs):.1f} s, more than the spec check's "
                            f"{seconds:.1f} s in report.json: the folders are not this report's")
    wall = max(found.values()) - min(found.values())
    return {"name": name, "folder": folder, "wall": wall, "runs": runs}


def point_key(point):
    match = SAMPLE.match(point)
    return (match["base"], 1, int(match["k"])) if match else (point, 0, 0)


def minutes(seconds):
    return f"{seconds / 60:.2f}"


def print_config(c, by_run):
    runs = c["runs"]
    print(f"## {c['label']} ({c['folder']})")
    print()
    print("| bench | corner | runs | minutes min | median | max | core-minutes |")
    print("|---|---|---:|---:|---:|---:|---:|")
    groups = {}
    for r in runs:
        base, sampled, _ = point_key(r.point)
        groups.setdefault((r.bench, base, sampled), []).append(r)
    for (bench, base, sampled), rs in sorted(groups.items()):
        times = [r.seconds for r in rs]
        corner = f"{base}, {len(rs)} samples" if sampled else base
        print(f"| {bench} | {corner} | {len(rs)} | {minutes(min(times))} | {minutes(statistics.median(times))} "
              f"| {minutes(max(times))} | {minutes(sum(times))} |")
    print()
    print("| bench | runs | core-minutes |")
    print("|---|---:|---:|")
    benches = {}
    for r in runs:
        benches.setdefault(r.bench, []).append(r.seconds)
    for bench, times in sorted(benches.items()):
        print(f"| {bench} | {len(times)} | {minutes(sum(times))} |")
    print()
    if c["faults"]:
        print("| fault | wall minutes | runs | core-minutes |")
        print("|---|---:|---:|---:|")
        for f in c["faults"]:
            print(f"| {f['name']} | {minutes(f['wall'])} | {len(f['runs'])} | {minutes(sum(r.seconds for r in f['runs']))} |")
        print()
    if by_run:
        every = runs + [r for f in c["faults"] for r in f["runs"]]
        print("| run | start (UTC) | seconds | minutes |")
        print("|---|---|---:|---:|")
        for r in sorted(every, key=lambda r: (r.start, r.label)):
            start = datetime.datetime.fromtimestamp(r.start, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S")
            print(f"| {r.label} | {start} | {r.seconds:.1f} | {minutes(r.seconds)} |")
        print()
    for note in c["notes"]:
        print(f"{c['label']}: {note}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folders", nargs="*", help="sign-off run folders (default: build/signoff/th build/signoff/ota_core)")
    parser.add_argument("--by-run", action="store_true", help="list every run")
    parser.add_argument("--jobs", type=int, help="the sign-off's -j: check the spec runs' sum against it")
    parser.add_argument("--partial", action="store_true", help="read a sign-off that is still running")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs needs a count of at least 1")
    folders = args.folders or [os.path.join(ROOT, d) for d in DEFAULT]
    try:
        configs = [read_config(folder, args.partial, args.jobs) for folder in folders]
        labels = [c["label"] for c in configs]
        if len(set(labels)) != len(labels):
            raise Error(f"two folders have the same name ({', '.join(labels)}), so their lines could not be told apart")
    except (Error, OSError) as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    print("# Sign-off time by run (python/ci_time.py" + (", partial)" if args.partial else ")"))
    print()
    sums = {"spec": 0.0, "faults": 0.0}
    for c in configs:
        print_config(c, args.by_run)
        spec = sum(r.seconds for r in c["runs"])
        faults = sum(r.seconds for f in c["faults"] for r in f["runs"])
        sums["spec"] += spec
        sums["faults"] += faults
        print(f"{c['label']}: core_minutes_spec = {minutes(spec)}")
        print(f"{c['label']}: core_minutes_faults = {minutes(faults)}")
        print(f"{c['label']}: core_minutes_total = {minutes(spec + faults)}")
        print()
    print(f"core_minutes_spec = {minutes(sums['spec'])}")
    print(f"core_minutes_faults = {minutes(sums['faults'])}")
    print(f"core_minutes_total = {minutes(sums['spec'] + sums['faults'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
