#!/usr/bin/env python3
# ==============================================================================
# run_times.py : critical path and CPU of a signoff run
# ==============================================================================
"""Where the time of a finished `signoff run` went, from its output folder.

    build/venv/bin/python benches/run_times.py build/signoff/zardo

Each bench run is a folder spec/BENCH/CORNER (faults/FAULT/run/spec/BENCH/CORNER
for a planted fault) holding command.log.cmd, written when the run starts,
and command.log, written until it ends. Every bench prints a last line
`run time: W s wall, C s CPU` into its log. For the spec check and for the
faults the script prints the phase's span and the run that ended last (its
critical path), and then the CPU of each bench.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

RUN_TIME = re.compile(r"^run time: (\d+(?:\.\d+)?) s wall, (\d+(?:\.\d+)?) s CPU$", re.M)


class RunTimeError(ValueError):
    pass


@dataclass
class Run:
    phase: str          # "spec", or the fault's name
    bench: str
    corner: str
    start: float
    end: float
    cpu: float


def read_run(folder, phase, bench):
    folder = Path(folder)
    command, log = folder / "command.log.cmd", folder / "command.log"
    if not command.is_file() or not log.is_file():
        raise RunTimeError(f"{folder}: no command.log.cmd or command.log")
    found = RUN_TIME.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise RunTimeError(f"{log}: {len(found)} 'run time' lines, not one")
    return Run(phase, bench, folder.name, command.stat().st_mtime, log.stat().st_mtime, float(found[0][1]))


def read_runs(top):
    """Every bench run of a signoff output folder."""
    top = Path(top)
    if not (top / "spec").is_dir():
        raise RunTimeError(f"{top}: no spec folder")
    runs = []
    for folder in sorted(top.glob("spec/*/*")):
        runs.append(read_run(folder, "spec", folder.parent.name))
    for folder in sorted(top.glob("faults/*/run/spec/*/*")):
        runs.append(read_run(folder, folder.parents[3].name, folder.parent.name))
    if not any(run.phase == "spec" for run in runs):
        raise RunTimeError(f"{top}: no bench run in spec")
    return runs


def critical(runs):
    """(start, end, last run) of a set of runs: the run that ended last."""
    if not runs:
        raise RunTimeError("no runs")
    start = min(run.start for run in runs)
    last = max(runs, key=lambda run: run.end)
    return start, last.end, last


def summary(runs):
    lines = []
    spec = [run for run in runs if run.phase == "spec"]
    faults = [run for run in runs if run.phase != "spec"]
    for title, group in (("spec check", spec), ("faults", faults)):
        if not group:
            lines.append(f"{title}: no runs")
            continue
        start, end, last = critical(group)
        name = last.bench if last.phase == "spec" else f"{last.phase} ({last.bench})"
        lines.append(f"{title}: {(end - start) / 60:.1f} min, critical path {name} at {last.corner}, "
                     f"{(last.start - start) / 60:.1f} to {(last.end - start) / 60:.1f} min")
    totals = {}
    for run in runs:
        key = run.bench if run.phase == "spec" else f"{run.phase} ({run.bench})"
        totals[key] = totals.get(key, 0.0) + run.cpu
    lines.append("CPU by bench: " + ", ".join(f"{name} {cpu / 60:.1f} min" for name, cpu in
                                              sorted(totals.items(), key=lambda item: -item[1])))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", help="a signoff output folder, e.g. build/signoff/zardo")
    args = parser.parse_args(argv)
    try:
        for line in summary(read_runs(args.run)):
            print(line)
    except RunTimeError as error:
        print(f"run times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
