#!/usr/bin/env python3
# ==============================================================================
# wire_report.py : wire-load study page from two runs' figures
# ==============================================================================
"""Write doc/wire_loads.rst from the figures of a whole signoff run (wire = 1)
and of the wire-load study (`make wire-study`, wire = 2).

    build/venv/bin/python benches/wire_report.py --base build/signoff/zardo \\
        --wire build/wire --out doc/wire_loads.rst

--base is a signoff output folder or its spec/values.csv; --wire is the
study's folder or a values file of the same columns. A row with no figure at
a corner where it applies is printed as missing and counts as failed. A line
of either values file that cannot be read stops the page.
"""

import argparse
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from run_tables import (InputError, Point, Row, Run, check_factor, check_rst, escaped,  # noqa: E402
                        list_table, number, read_base, read_config, read_values, short, signed,
                        text_block, title, worst)

BENCHES  = ("lane", "blocks", "review", "comparator", "trim", "logic")
TITLE    = "ZARDO wire-load study"
RUN_LOG_LINES = 3


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_wire(path, commit=""):
    path = Path(path)
    if path.is_file():
        return Run("wire 2", read_values(path), commit=commit)
    results = path / "results.json"
    if not results.is_file():
        raise InputError(f"{results} does not exist: the study has not finished")
    data = json.loads(results.read_text())
    run = Run("wire 2", {}, commit=commit or data.get("commit", ""), runs=data.get("runs", []), summary=data)
    run.summary["folder"] = str(path.resolve())
    for record in run.runs:
        file = path / record["values_file"] if record.get("values_file") else None
        if file and file.is_file():
            for row, points in read_values(file).items():
                run.values.setdefault(row, []).extend(point for point in points if point.corner == record["corner"])
        for row, state in record.get("rows", {}).items():
            if state["status"].startswith("not measured"):
                run.faults[(row, record["corner"])] = state["text"]
        if record.get("failed") and not record.get("rows"):
            text = f"run {record['bench']} {record['corner']} failed with exit code {record.get('exit_code')}"
            run.faults[(record["bench"], record["corner"])] = text
    return run


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass
class Line:
    row: Row
    corner: str
    base: Point = None
    wire: Point = None
    base_fault: str = ""
    wire_fault: str = ""

    @property
    def base_margin(self):
        return self.row.margin(self.base.value) if self.base else None

    @property
    def wire_margin(self):
        return self.row.margin(self.wire.value) if self.wire else None

    @property
    def fails(self):
        """Fails at wire 2: missed, or no figure."""
        return self.wire is None or self.wire_margin < 0

    @property
    def failed_before(self):
        return self.base is None or self.base_margin < 0

    @property
    def status(self):
        if self.wire is None:
            word = "no figure"
        elif self.base is None:
            word = ("missed" if self.wire_margin < 0 else "met") + ", no wire-1 figure"
        elif self.wire_margin < 0:
            word = "missed at both" if self.base_margin < 0 else "breaks"
        else:
            word = "met, was missed" if self.base_margin < 0 else "met"
        return word + " (stretch)" * self.row.stretch


def _fault(run, row, corner):
    for key in ((row.name, corner), (row.bench, corner), row.name):
        if key in run.faults:
            return run.faults[key]
    return ""


def compare(rows, corners, base, wire, skipped=()):
    """Lines of each row and corner; rows of `skipped`, names of rows not
    judged, may still hold figures in either run."""
    lines = []
    for row in rows:
        for corner in row.corners or corners:
            line = Line(row, corner,
                        worst(row, [point for point in base.values.get(row.name, []) if point.corner == corner]),
                        worst(row, [point for point in wire.values.get(row.name, []) if point.corner == corner]))
            if line.base is None:
                line.base_fault = _fault(base, row, corner) or "no figure in the run"
            if line.wire is None:
                line.wire_fault = _fault(wire, row, corner) or "no figure in the run"
            lines.append(line)
    known = {row.name for row in rows} | set(skipped)
    for run in (base, wire):
        if unknown := sorted(set(run.values) - known):
            raise InputError(f"the {run.label} run holds rows that the configuration lacks: {', '.join(unknown)}")
    return lines


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def figure_cell(row, point):
    if point is None:
        return "**missing**"
    temp = point.conditions.get("temp")
    return number(point.value) + (f" ({float(temp):g} C)" if temp is not None else "")


def moved(line):
    if line.base is None or line.wire is None:
        return "missing"
    return signed(line.wire_margin - line.base_margin)


def status_cell(line):
    return f"**{line.status}**" if line.fails and not line.row.stretch else line.status


def benches_without_corners(path):
    """Names of the configuration's benches that no corner bears on (no_corners)."""
    config = tomllib.loads(Path(path).read_text())
    return sorted(entry["name"] for entry in config.get("bench", []) if "no_corners" in entry)


def render(rows, corners, base, wire, lines, factor=2.0, unwired=()):
    failing = [line for line in lines if line.fails and not line.row.stretch]
    breaking = [line for line in failing if not line.failed_before]
    page = [".. Generated by benches/wire_report.py (make wire-report). Edit the generator, not this page.", ""]
    page += title(TITLE, "=", over=True)
    same = base.commit and wire.commit and base.commit == wire.commit
    page += text_block([
        "Every net of ZARDO carries a wire capacitor of ``{C*wire*cscale}`` to ground, with C from the plan's wire-load",
        "table, and the corner parameter wire is 1 at every locked corner. This page gives the margin of every",
        f"row at wire = {factor:g}, about where extracted routing would put the nets, beside its margin at",
        "wire = 1. It is generated by ``benches/wire_report.py`` (``make wire-report``) and is not edited by hand.",
    ])
    page += text_block([
        f"The wire-1 figures come from one whole ``signoff run signoff/zardo.toml`` of commit {short(base.commit)}.",
        f"The wire-{factor:g} figures come from ``make wire-study`` on "
        + (f"the same commit ({short(wire.commit)})" if same else f"commit {short(wire.commit)}") + ",",
        "which runs ``signoff sim signoff/zardo.toml BENCH --corner CORNER --at wire=2`` once for each bench",
        "and corner, each in its own folder.",
        "Rows with their own temperature ends (``at = {temp = [0, 100]}``) keep them at wire 2, because the",
        "study's condition is added to the row's own.",
        "Schematic figures are ngspice runs of the transistor schematics, model figures come from the link",
        "model or its calibration plant fitted to transistor runs at the same corner and wire load, and logic",
        "figures come from the RTL under cocotb and Icarus. No block is drawn, so no figure comes from an",
        "extracted layout.",
    ])
    if not same:
        page += text_block(["Note that the two runs are of different commits, so a moved margin may also come from a",
                            "change of the design."])

    # Summary
    page += title("1. Summary", "=")
    applied = len(lines)
    locked = [line for line in failing if line.row.locked and (line.base is not None or line.wire is not None)]
    unbuilt = sorted({line.row.bench for line in failing if line.base is None and line.wire is None})
    page += text_block([
        f"The study judges {len({line.row.name for line in lines})} rows at {applied} row and corner pairs.",
        f"At wire = {factor:g}, {len(failing)} gating pair{'s' * (len(failing) != 1)} fail{'s' * (len(failing) == 1)},",
        f"{len(breaking)} of which {'is' if len(breaking) == 1 else 'are'} met at wire = 1.",
        "A pair with no figure counts as failed. A gating row is any row but a stretch row, and",
        f"{len(locked)} of the failing pairs with a figure belong to the specification's own rows.",
    ] + ([f"The rows of the {', '.join(unbuilt)} bench{'es' * (len(unbuilt) != 1)} have no figure in either run."]
         if unbuilt else [])
      + ([f"The rows of the {' and '.join(unwired)} bench{'es' * (len(unwired) != 1)}, which no corner and no wire",
          "load bears on, are not judged here."] if unwired else []))
    if broken_runs := [record for record in wire.runs if record.get("failed")]:
        page += text_block([
            f"{len(broken_runs)} of the study's {len(wire.runs)} runs failed "
            f"({', '.join(record['bench'] + ' at ' + record['corner'] for record in broken_runs)}),",
            "so the rows of those benches have no figure there. Section 5 gives their last log lines.",
        ])
    if failing:
        page += text_block(["The gating pairs that fail at wire 2 are listed below."])
        page += list_table("Gating rows that fail at wire 2", ["Row", "Corner", "Limit", "Wire 1", "Wire 2", "Status"],
                           [24, 14, 16, 14, 14, 18],
                           [[line.row.name, line.corner, line.row.limit, figure_cell(line.row, line.base),
                             figure_cell(line.row, line.wire), line.status] for line in failing])
    else:
        page += text_block(["No gating row fails at wire 2."])

    # Tables of rows
    margin_note = text_block([
        "Margins are in the row's unit, from the nearer limit, and negative when the row is missed. The figure",
        "is the worst of the row's points at that corner, with its temperature end where the row has its own.",
        "Moved is the wire-2 margin less the wire-1 margin.",
    ])
    header = ["Row", "Corner", "Limit", "Wire 1", "Wire 2", "Margin 1", "Margin 2", "Moved", "Source", "Status"]
    widths = [20, 12, 12, 10, 10, 8, 8, 8, 10, 12]

    def body(chosen):
        return [[line.row.name, line.corner, line.row.limit, figure_cell(line.row, line.base),
                 figure_cell(line.row, line.wire), signed(line.base_margin), signed(line.wire_margin),
                 moved(line), line.row.source, status_cell(line)] for line in chosen]

    groups = [("Specification rows", "the locked rows of signoff/zardo.limits.toml", [line for line in lines if line.row.locked]),
              ("Review and interface rows", "the rows that signoff/zardo.toml adds", [line for line in lines if not line.row.locked])]
    for number_, (heading, words, chosen) in enumerate(groups, start=2):
        page += title(f"{number_}. {heading}", "=")
        page += margin_note if number_ == 2 else []
        page += text_block([f"The table below compares {words} at every corner where each applies."])
        page += list_table(heading, header, widths, body(chosen))

    # Missing figures
    missing = [line for line in lines if line.base is None or line.wire is None]
    page += title("4. Missing figures", "=")
    if missing:
        page += text_block(["The pairs below have no figure in one run or both, with the reason that the run gave."])
        page += list_table("Pairs with no figure", ["Row", "Corner", "Wire 1", "Wire 2"], [22, 14, 32, 32],
                           [[line.row.name, line.corner, _clip(line.base_fault) if line.base is None else "measured",
                             _clip(line.wire_fault) if line.wire is None else "measured"] for line in missing])
    else:
        page += text_block(["Every pair has a figure in both runs."])

    # Runs of the study
    page += title("5. Runs of the study", "=")
    if wire.runs:
        summary = wire.summary
        if summary.get("wall_s") is None:
            page += text_block([
                f"The study's {len(wire.runs)} bench and corner runs, one core each, were gathered from",
                f"several invocations of the study ({summary.get('note', 'no note given')}), and took",
                f"{summary.get('cpu_s', 0) / 60:.1f} CPU minutes. The runs are listed below.",
            ])
        else:
            page += text_block([
                f"The study ran {len(wire.runs)} bench and corner runs at {summary.get('jobs', '?')} at a time, one",
                f"core each, in {summary['wall_s'] / 60:.1f} minutes of wall time and",
                f"{summary.get('cpu_s', 0) / 60:.1f} CPU minutes. The runs are listed below.",
            ])
        page += list_table("Runs at wire 2", ["Bench", "Corner", "Exit code", "Wall (min)", "CPU (min)", "Outcome"],
                           [12, 16, 10, 10, 10, 30],
                           [[record["bench"], record["corner"], str(record.get("exit_code")),
                             f"{record.get('wall_s', 0) / 60:.1f}", f"{record.get('cpu_s', 0) / 60:.1f}",
                             _outcome(record)] for record in wire.runs])
        broken = [record for record in wire.runs if record.get("failed")]
        for record in broken:
            page += text_block([f"The run of {record['bench']} at {record['corner']} exited with code "
                                f"{record.get('exit_code')}. The last lines of its logs follow."])
            shown = []
            for path, tail in (record.get("run_logs") or {}).items():
                shown += [f"{path}:"] + [f"  {text}" for text in tail[-RUN_LOG_LINES:]]
            if not shown:
                shown = record.get("log_tail", [])[-RUN_LOG_LINES * 2:] or ["(no output)"]
            # log paths inside the study folder, named from it
            folder = wire.summary.get("folder")
            shown = [text.replace(folder + "/", "") if folder else text for text in shown]
            page += ["::", ""] + [f"   {text}" for text in shown] + [""]
    else:
        page += text_block(["The wire-2 figures were given as a values file, with no record of the runs."])
    return "\n".join(page).rstrip("\n") + "\n"


def _outcome(record):
    if record.get("failed"):
        return "**failed**"
    missed = [name for name, state in record.get("rows", {}).items() if state["status"].startswith("missed")]
    return "rows missed: " + ", ".join(missed) if missed else "every row met"


def _clip(text, size=200):
    text = " ".join(text.split())
    text = re.sub(r"^\d+ of \d+ runs gave no value: at [^,]*, ", "", text)
    text = re.sub(r"; see \S+$", "", text)
    return escaped(text if len(text) <= size else text[:size - 3] + "...")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", default=str(ROOT / "signoff" / "zardo.toml"))
    parser.add_argument("--base", required=True, help="whole signoff run at wire = 1: its folder or values.csv")
    parser.add_argument("--wire", required=True, help="the study's folder or a values file at wire = 2")
    parser.add_argument("--factor", type=float, default=2.0)
    parser.add_argument("--base-commit", default="")
    parser.add_argument("--wire-commit", default="")
    parser.add_argument("--out", default=str(ROOT / "doc" / "wire_loads.rst"))
    args = parser.parse_args(argv)
    try:
        rows, corners = read_config(args.config)
        unwired = benches_without_corners(args.config)
        skipped = [row.name for row in rows if row.bench in unwired]
        rows = [row for row in rows if row.bench not in unwired]
        base = read_base(args.base, args.base_commit)
        wire = read_wire(args.wire, args.wire_commit)
        check_factor(base.values, 1.0, args.base)
        check_factor(wire.values, args.factor, args.wire)
        lines = compare(rows, corners, base, wire, skipped)
        text = render(rows, corners, base, wire, lines, args.factor, unwired)
    except (InputError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"wire_report: {error}", file=sys.stderr)
        return 2
    if problems := check_rst(text):
        print("wire_report: the page is malformed:\n  " + "\n  ".join(problems), file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    failing = [line for line in lines if line.fails and not line.row.stretch]
    print(f"wrote {args.out}: {len(lines)} row and corner pairs, {len(failing)} fail at wire {args.factor:g}")
    for line in failing:
        print(f"  {line.row.name} {line.corner}: {figure_cell(line.row, line.base)} -> "
              f"{figure_cell(line.row, line.wire)} ({line.row.limit}), {line.status}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
