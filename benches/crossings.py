#!/usr/bin/env python3
# ==============================================================================
# crossings.py : blocks and lane benches at the crossed corners
# ==============================================================================
"""Run the blocks and lane benches (benches/tx.py) at the crossings of
design note 10.7, one run folder and one core each, and write their figures
into doc/crossings.rst.

    build/venv/bin/python benches/crossings.py --out build/crossings --jobs 3 --page doc/crossings.rst
    build/venv/bin/python benches/crossings.py --out build/crossings --page doc/crossings.rst --page-only

Each run leaves BENCH.json (command, exit code, times), BENCH.out (its
`name = number` lines) and BENCH.err beside its run folder
CROSSING/BENCH. The page judges every row of the configuration that applies
to the crossing's locked corner. A run that fails is listed with its exit
code and last log lines, and its rows count as failed. A line of a run's
output that is not `name = number` stops the page.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from run_tables import (InputError, Point, check_rst, escaped, list_table, number, read_config,  # noqa: E402
                        short, signed, text_block, title, worst)
from wire_study import LOG_LINES, tail  # noqa: E402

# Crossings of design note 10.7: name, locked corner, conditions and words
CROSSINGS = {
    "ss_cold":          ("ss_0v665_100c", {"temp": 0.0},                 "ss devices at 0 C"),
    "ff_hot_low":       ("ff_0v735_0c",   {"temp": 100.0, "vdd": 0.665}, "ff devices at 100 C on 0.665 V"),
    "ss_fast_passives": ("ss_0v665_100c", {"rscale": 0.8, "cscale": 0.8}, "ss devices with rscale and cscale 0.8"),
    "ff_slow_passives": ("ff_0v735_0c",   {"rscale": 1.2, "cscale": 1.2}, "ff devices with rscale and cscale 1.2"),
}
BENCHES       = ("lane", "blocks")          # longest first
TITLE         = "ZARDO crossed corners"
RUN_LOG_LINES = 6

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan)$")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def command_of(bench, crossing, folder, python):
    corner, conditions, _ = CROSSINGS[crossing]
    command = [python, str(ROOT / "benches" / "tx.py"), bench, "--corner", corner, "--out", str(folder)]
    for name, value in conditions.items():
        command += ["--at", f"{name}={value:g}"]
    return command


def run_one(bench, crossing, out, python):
    folder = out / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    stem = out / crossing / bench
    command = command_of(bench, crossing, folder, python)
    started = time.time()
    print(f"progress: {time.strftime('%H:%M:%S')} start {bench} {crossing}", flush=True)
    with open(f"{stem}.out", "w") as stdout, open(f"{stem}.err", "w") as stderr:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stdout, stderr=stderr, stdin=subprocess.DEVNULL,
                                   env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
        # wait4 counts the CPU time of every ngspice run that the bench waited for
        _, status, usage = os.wait4(process.pid, 0)
    record = {"bench": bench, "crossing": crossing, "corner": CROSSINGS[crossing][0],
              "conditions": CROSSINGS[crossing][1], "command": command,
              "exit_code": os.waitstatus_to_exitcode(status), "wall_s": round(time.time() - started, 1),
              "cpu_s": round(usage.ru_utime + usage.ru_stime, 1)}
    Path(f"{stem}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"progress: {time.strftime('%H:%M:%S')} end {bench} {crossing}: exit {record['exit_code']}, "
          f"{record['wall_s'] / 60:.1f} min", flush=True)
    return record


def run_all(out, jobs, python, crossings=None, benches=None):
    out.mkdir(parents=True, exist_ok=True)
    commit = _git("rev-parse", "HEAD")
    modified = [line for line in _git("status", "--porcelain", "--untracked-files=no").split("\n") if line.strip()]
    pairs = [(bench, crossing) for bench in benches or BENCHES for crossing in crossings or CROSSINGS]
    lock, records = threading.Lock(), []

    def job(pair):
        record = run_one(*pair, out, python)
        with lock:
            records.append(record)

    started = time.time()
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        list(pool.map(job, pairs))
    summary = {"commit": commit, "modified_files": modified, "jobs": jobs,
               "wall_s": round(time.time() - started, 1), "cpu_s": round(sum(r["cpu_s"] for r in records), 1),
               "runs": [f"{record['crossing']}/{record['bench']}" for record in records]}
    (out / "results.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def _git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


# ------------------------------------------------------------------------------
# Reading the run folders
# ------------------------------------------------------------------------------

@dataclass
class Run:
    bench: str
    crossing: str
    exit_code: int
    wall_s: float
    cpu_s: float
    figures: dict = field(default_factory=dict)     # name: [values]
    log_tail: list = field(default_factory=list)

    @property
    def failed(self):
        return self.exit_code != 0


def read_figures(path):
    """{name: [values]} of a bench's standard output. Every line that is not
    blank must read `name = number` with a finite number."""
    path = Path(path)
    found = {}
    for index, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match or not math.isfinite(float(match[2])):
            raise InputError(f"{path}:{index}: cannot read {line.strip()!r}")
        found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def read_run(out, crossing, bench):
    stem = Path(out) / crossing / bench
    record_file = Path(f"{stem}.json")
    if not record_file.is_file():
        return None
    try:
        record = json.loads(record_file.read_text())
        exit_code = int(record["exit_code"])
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"{record_file}: cannot read the run's record ({error})") from None
    if record.get("bench") != bench or record.get("crossing") != crossing:
        raise InputError(f"{record_file}: holds {record.get('bench')} at {record.get('crossing')}")
    run = Run(bench, crossing, exit_code, float(record.get("wall_s", 0)), float(record.get("cpu_s", 0)))
    output = Path(f"{stem}.out")
    run.figures = read_figures(output) if output.is_file() else {}
    if run.failed:
        run.log_tail = tail(f"{stem}.err", LOG_LINES)
    return run


def read_runs(out):
    """(summary, {(crossing, bench): Run}) of a crossings folder."""
    out = Path(out)
    results = out / "results.json"
    if not results.is_file():
        raise InputError(f"{results} does not exist: the crossings have not finished")
    try:
        summary = json.loads(results.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{results}: {error}") from None
    runs = {}
    for crossing in CROSSINGS:
        for bench in BENCHES:
            run = read_run(out, crossing, bench)
            if run is not None:
                runs[(crossing, bench)] = run
    return summary, runs


# ------------------------------------------------------------------------------
# Rows at each crossing
# ------------------------------------------------------------------------------

@dataclass
class Line:
    row: object
    crossing: str
    point: Point = None
    reason: str = ""

    @property
    def margin(self):
        return self.row.margin(self.point.value) if self.point else None

    @property
    def fails(self):
        return self.point is None or self.margin < 0


def applies(row, crossing):
    return row.bench in BENCHES and (not row.corners or CROSSINGS[crossing][0] in row.corners)


def judge(rows, runs):
    lines = []
    for row in rows:
        for crossing in CROSSINGS:
            if not applies(row, crossing):
                continue
            run = runs.get((crossing, row.bench))
            figure = row.figure.rpartition(".")[2].lower()
            values = run.figures.get(figure, []) if run else []
            point = worst(row, [Point(CROSSINGS[crossing][0], {}, value) for value in values])
            if point is not None:
                reason = ""
            elif run is None:
                reason = "not run"
            elif run.failed:
                reason = f"run failed (exit {run.exit_code})"
            else:
                reason = "no figure"
            lines.append(Line(row, crossing, point, reason))
    return lines


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def cell(line):
    if line is None:
        return ""
    if line.point is None:
        return f"**{line.reason}**"
    text = number(line.point.value)
    return f"**{text} (missed)**" if line.fails and not line.row.stretch else text


def render(rows, runs, lines, summary):
    commit = summary.get("commit", "")
    # untracked files (the build link among them) do not change a run
    modified = [item for item in summary.get("modified_files", []) if not item.startswith("??")]
    failing = [line for line in lines if line.fails and not line.row.stretch]
    broken = [run for run in runs.values() if run.failed]
    page = [".. Generated by benches/crossings.py (make crossings). Edit the generator, not this page.", ""]
    page += title(TITLE, "=", over=True)
    page += text_block([
        "The locked corners pair slow devices with slow passives and fast devices with fast passives, but the",
        "specification's ranges allow the other pairings too. This page gives the rows of the blocks and lane",
        "benches at the four crossings of design note 10.7, each run by ``benches/tx.py BENCH --corner CORNER",
        "--at NAME=VALUE`` in its own folder (``make crossings``).",
        f"Every figure comes from commit {short(commit)}"
        + (f" with uncommitted changes to {', '.join(escaped(item.split()[-1]) for item in modified)}." if modified
           else "."),
        "Schematic figures are ngspice runs of the transistor schematics, and model figures come from the link",
        "model or its calibration plant, fitted to transistor runs at the same crossing.",
        "No block is drawn, so no figure comes from an extracted layout.",
        "The page is generated by ``benches/crossings.py`` and is not edited by hand.",
    ])

    # Crossings
    page += title("1. Crossings", "=")
    page += text_block(["The crossings are listed below with the locked corner whose rows they are judged by."])
    page += list_table("Crossings", ["Crossing", "Conditions", "Locked corner", "Arguments"], [18, 30, 16, 36],
                       [[name, words, corner, " ".join(f"``--at {key}={value:g}``" for key, value in conditions.items())]
                        for name, (corner, conditions, words) in CROSSINGS.items()])

    # Summary
    page += title("2. Summary", "=")
    page += text_block([
        f"The page judges {len({line.row.name for line in lines})} rows at {len(lines)} row and crossing pairs,",
        f"and {len(failing)} gating pair{'s' * (len(failing) != 1)} fail{'s' * (len(failing) == 1)}.",
        "A pair with no figure counts as failed, and a stretch row does not gate.",
    ] + ([f"{len(broken)} of the {len(runs)} runs failed, and section 4 gives the last lines of each failed run's log."]
         if broken else [f"Every one of the {len(runs)} runs finished."]))
    if failing:
        page += text_block(["The gating pairs that fail are listed below."])
        page += list_table("Gating pairs that fail", ["Row", "Crossing", "Limit", "Figure", "Margin"],
                           [26, 20, 18, 18, 14],
                           [[line.row.name, line.crossing, line.row.limit,
                             number(line.point.value) if line.point else escaped(line.reason),
                             signed(line.margin)] for line in failing])
    else:
        page += text_block(["No gating pair fails."])

    # Rows
    page += title("3. Rows", "=")
    page += text_block([
        "The table below gives the worst figure of each row at each crossing where the row applies, in the",
        "row's unit. A missed figure is marked, and a blank cell is a crossing where the row does not apply.",
    ])
    by_pair = {(line.row.name, line.crossing): line for line in lines}
    judged = [row for row in rows if any((row.name, crossing) in by_pair for crossing in CROSSINGS)]
    page += list_table("Rows at the crossings", ["Row", "Limit", "Source", *CROSSINGS], [20, 14, 12, 13, 13, 14, 14],
                       [[row.name, row.limit, row.source, *[cell(by_pair.get((row.name, crossing)))
                                                           for crossing in CROSSINGS]] for row in judged])

    # Runs
    page += title("4. Runs", "=")
    wall, cpu = summary.get("wall_s"), summary.get("cpu_s")
    page += text_block([
        f"The {len(runs)} runs ran {summary.get('jobs', '?')} at a time, one core each"
        + (f", in {wall / 60:.1f} minutes of wall time and {cpu / 60:.1f} CPU minutes." if wall and cpu else "."),
        "They are listed below.",
    ])
    page += list_table("Runs", ["Bench", "Crossing", "Exit code", "Wall (min)", "CPU (min)", "Outcome"],
                       [12, 20, 10, 10, 10, 30],
                       [[run.bench, run.crossing, str(run.exit_code), f"{run.wall_s / 60:.1f}", f"{run.cpu_s / 60:.1f}",
                         _outcome(run, lines)] for run in sorted(runs.values(), key=_order)])
    for run in sorted(broken, key=_order):
        page += text_block([f"The {run.bench} run at {run.crossing} exited with code {run.exit_code}.",
                            "The last lines of its log follow."])
        page += ["::", ""] + [f"   {text}" for text in (run.log_tail[-RUN_LOG_LINES:] or ["(no output)"])] + [""]
    return "\n".join(page).rstrip("\n") + "\n"


def _order(run):
    return (BENCHES.index(run.bench), list(CROSSINGS).index(run.crossing))


def _outcome(run, lines):
    if run.failed:
        return "**failed**"
    missed = [line.row.name for line in lines
              if line.crossing == run.crossing and line.row.bench == run.bench and line.fails and not line.row.stretch]
    return "rows missed: " + ", ".join(missed) if missed else "every row met"


def write_page(runs_folder, config, page):
    rows, _ = read_config(config)
    summary, runs = read_runs(runs_folder)
    lines = judge(rows, runs)
    text = render(rows, runs, lines, summary)
    if problems := check_rst(text):
        raise InputError("the page is malformed: " + "; ".join(problems))
    Path(page).write_text(text)
    return lines, runs


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/crossings", help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--page", default=str(ROOT / "doc" / "crossings.rst"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "zardo.toml"))
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS), help="these crossings only")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="these benches only")
    parser.add_argument("--page-only", action="store_true", help="write the page from finished runs")
    parser.add_argument("--python", default=sys.executable)
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    if not args.page_only:
        summary = run_all(out, args.jobs, args.python, args.crossing, args.bench)
        print(f"crossings: {len(summary['runs'])} runs, {summary['wall_s'] / 60:.1f} min wall, "
              f"{summary['cpu_s'] / 60:.1f} CPU min")
    try:
        lines, runs = write_page(out, args.config, args.page)
    except (InputError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    failing = [line for line in lines if line.fails and not line.row.stretch]
    print(f"wrote {args.page}: {len(lines)} row and crossing pairs, {len(failing)} fail")
    for line in failing:
        print(f"  {line.row.name} {line.crossing}: "
              f"{number(line.point.value) if line.point else line.reason} ({line.row.limit})")
    return 1 if any(run.failed for run in runs.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
