#!/usr/bin/env python3
# ==============================================================================
# wire_study.py : every bench at every corner with doubled wire loads
# ==============================================================================
"""Run `signoff sim` for each bench and corner of the configuration at a
changed wire-load factor, one run folder and one core each, and gather the
figures, exit codes and failures into one results file.

    build/venv/bin/python benches/wire_study.py --out build/wire --jobs 3

A row with its own `at = {temp = [...]}` keeps its temperature ends, because
signoff adds `--at wire=2` to the row's own conditions. Giving `--at temp=...`
as well would replace them, and would move every other row off the corner's
own temperature.
"""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Longest benches first, so the last runs to start are the short ones
ORDER     = ("lane", "review", "blocks", "comparator", "trim", "logic")
LOG_LINES = 25

ROW_LINE  = re.compile(r"^row (\S+), ([^:]+): (.*)$", re.M)
SEE_LOG   = re.compile(r"see (\S+?\.log)\b")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load_config(path):
    """The configuration with its included files merged, as signoff reads it."""
    path = Path(path)
    config = tomllib.loads(path.read_text())
    merged = {key: value for key, value in config.items() if key != "include"}
    for name in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        for key, value in load_config(ROOT / name).items():
            if isinstance(value, list):
                merged[key] = value + merged.get(key, [])
            else:
                merged.setdefault(key, value)
    return merged


def bench_corners(config, bench, corners):
    """The corners of `corners` where a row of the bench applies, as signoff
    runs it: a row with no corners of its own applies at every corner."""
    wanted = set()
    for row in config.get("spec", []):
        if str(row.get("figure", "")).split(".")[0] == bench:
            wanted |= set(row.get("corners") or corners)
    return [corner for corner in corners if corner in wanted]


def tail(path, lines=LOG_LINES):
    try:
        return Path(path).read_text(errors="replace").rstrip("\n").split("\n")[-lines:]
    except OSError as error:
        return [f"(unreadable: {error})"]


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def run_one(config, bench, corner, conditions, out, signoff):
    folder = out / bench / corner
    log = out / bench / f"{corner}.log"
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = [signoff, "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    command += [word for condition in conditions for word in ("--at", condition)]
    started = time.time()
    print(f"progress: {time.strftime('%H:%M:%S')} start {bench} {corner}", flush=True)
    with open(log, "w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
        # wait4 counts the CPU time of every process that signoff waited for
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.time() - started
    output = Path(log).read_text(errors="replace")

    values = folder / "spec" / "values.csv"
    figures = []
    if values.is_file():
        with values.open(newline="") as stream:
            figures = list(csv.DictReader(stream))
    rows = {name: {"status": status, "text": text} for name, status, text in ROW_LINE.findall(output)}
    unmeasured = [name for name, row in rows.items() if row["status"].startswith("not measured")]
    failed = (not values.is_file() or process.returncode not in (0, 1) or bool(unmeasured)
              or _faulted(output, bench))
    record = {
        "bench": bench, "corner": corner, "conditions": conditions, "command": command,
        "exit_code": process.returncode, "wall_s": round(wall, 1),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "folder": str(folder.relative_to(out)), "log": str(log.relative_to(out)),
        "values_file": str(values.relative_to(out)) if values.is_file() else "",
        "figures": figures, "rows": rows, "failed": failed,
    }
    if failed:
        record["log_tail"] = tail(log)
        record["run_logs"] = {path: tail(ROOT / path) for path in dict.fromkeys(SEE_LOG.findall(output))}
    print(f"progress: {time.strftime('%H:%M:%S')} end {bench} {corner}: exit {process.returncode}, "
          f"{wall / 60:.1f} min, {len(figures)} figures" + ", FAILED" * record["failed"], flush=True)
    return record


def _faulted(output, bench):
    """Whether a bench's summary line names a fault rather than figures."""
    return any("; see " in line or " runs failed: " in line
               for line in output.split("\n") if line.startswith(f"{bench} "))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", default="signoff/zardo.toml")
    parser.add_argument("--out", default="build/wire")
    parser.add_argument("--at", action="append", default=None, metavar="NAME=VALUE",
                        help="conditions given to every run (default wire=2)")
    parser.add_argument("--bench", action="append", help="these benches only")
    parser.add_argument("--corner", action="append", help="these corners only")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    config = load_config(ROOT / args.config)
    benches = args.bench or sorted((entry["name"] for entry in config["bench"] if "no_corners" not in entry),
                                   key=lambda name: ORDER.index(name) if name in ORDER else len(ORDER))
    corners = args.corner or [entry["name"] for entry in config["corner"]]
    pairs = [(bench, corner) for bench in benches for corner in bench_corners(config, bench, corners)]
    conditions = args.at or ["wire=2"]
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout

    # Runs
    lock = threading.Lock()
    results = []

    def job(pair):
        try:
            record = run_one(args.config, *pair, conditions, out, args.signoff)
        except Exception as error:  # a run that cannot start is still a result
            record = {"bench": pair[0], "corner": pair[1], "conditions": conditions, "exit_code": None,
                      "failed": True, "figures": [], "rows": {}, "wall_s": 0, "cpu_s": 0,
                      "log_tail": [f"{type(error).__name__}: {error}"]}
        with lock:
            results.append(record)

    started = time.time()
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        list(pool.map(job, pairs))
    wall = time.time() - started

    # Results
    results.sort(key=lambda record: (benches.index(record["bench"]), corners.index(record["corner"])))
    summary = {
        "commit": commit, "modified_files": [line for line in dirty.split("\n") if line.strip()],
        "config": args.config, "conditions": conditions, "jobs": args.jobs,
        "benches": benches, "corners": corners,
        "wall_s": round(wall, 1), "cpu_s": round(sum(record["cpu_s"] for record in results), 1),
        "runs": results,
    }
    (out / "results.json").write_text(json.dumps(summary, indent=1) + "\n")
    with open(out / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["bench", "corner", "row", "where", "value", "unit", "netlist"])
        for record in results:
            for figure in record["figures"]:
                table.writerow([record["bench"], record["corner"], figure["row"], figure["where"],
                                figure["value"], figure["unit"], figure["netlist"]])

    failed = [record for record in results if record["failed"]]
    print(f"wire study: {len(results)} runs, {len(failed)} failed, {wall / 60:.1f} min wall, "
          f"{summary['cpu_s'] / 60:.1f} CPU min; {out / 'results.json'}")
    for record in failed:
        print(f"  failed: {record['bench']} {record['corner']} exit {record['exit_code']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
