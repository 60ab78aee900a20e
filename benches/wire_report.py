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
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

COLUMNS  = ("row", "where", "value", "unit", "netlist")
BENCHES  = ("lane", "blocks", "review", "comparator", "trim", "logic")
TITLE    = "ZARDO wire-load study"
RUN_LOG_LINES = 3


class InputError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Rows of the configuration
# ------------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    min: float = None
    max: float = None
    unit: str = ""
    corners: list = field(default_factory=list)
    at: dict = field(default_factory=dict)
    stretch: bool = False
    locked: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        return f"at most {self.max:g}{unit}"

    def margin(self, value):
        """Distance inside the nearer limit, negative when the row is missed."""
        return min(sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None)

    @property
    def source(self):
        about = self.about.lower()
        if self.bench in ("logic", "flow"):
            return self.bench
        if "less the transistor" in about:
            return "model and schematic"
        if "fitted" in about:
            return "model"
        if "model" in about and "transistor" in about:
            return "model and schematic"
        if "model" in about:
            return "model"
        if "transistor" in about:
            return "schematic"
        return "not stated"


def read_config(path):
    """(rows, corner names). Rows of included files come first and are marked locked."""
    path = Path(path)
    config = tomllib.loads(path.read_text())
    rows, corners = [], []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_corners = read_config(_relative(path, name))
        rows += [_locked(row) for row in more_rows]
        corners += more_corners
    corners += [entry["name"] for entry in config.get("corner", [])]
    for entry in config.get("spec", []):
        rows.append(Row(name=entry["name"], figure=entry.get("figure", ""), about=entry.get("about", ""),
                        min=entry.get("min"), max=entry.get("max"), unit=entry.get("unit", ""),
                        corners=list(entry.get("corners", [])), at=dict(entry.get("at", {})),
                        stretch=bool(entry.get("stretch", False))))
    return rows, corners


def _relative(config, name):
    for base in (ROOT, config.parent, config.parent.parent):
        if (base / name).is_file():
            return base / name
    raise InputError(f"{config}: included file {name} not found")


def _locked(row):
    row.locked = True
    return row


# ------------------------------------------------------------------------------
# Values files
# ------------------------------------------------------------------------------

@dataclass
class Point:
    corner: str
    conditions: dict
    value: float


def read_values(path):
    """{row: [Point]} from a signoff values.csv, or the study's, which adds bench and corner."""
    path = Path(path)
    found = {}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or not set(COLUMNS) <= set(header):
            raise InputError(f"{path}: the header is {header}, not {', '.join(COLUMNS)}")
        for number, cells in enumerate(reader, start=2):
            if not cells:
                continue
            if len(cells) != len(header):
                raise InputError(f"{path}:{number}: {len(cells)} fields for {len(header)} columns: {cells}")
            line = dict(zip(header, cells))
            words = line["where"].split()
            try:
                value = float(line["value"])
                conditions = dict(word.split("=", 1) for word in words[1:])
            except ValueError:
                raise InputError(f"{path}:{number}: cannot read {cells}") from None
            if not words or not line["row"] or not math.isfinite(value):
                raise InputError(f"{path}:{number}: cannot read {cells}")
            if "corner" in line and line["corner"] != words[0]:
                raise InputError(f"{path}:{number}: run corner {line['corner']} against point {words[0]}")
            found.setdefault(line["row"], []).append(Point(words[0], conditions, value))
    return found


def _factor(point):
    return float(point.conditions.get("wire", 1))


def check_factor(values, factor, path):
    for row, points in values.items():
        for point in points:
            if abs(_factor(point) - factor) > 1e-9:
                raise InputError(f"{path}: row {row} at {point.corner} ran at wire = {_factor(point):g}, not {factor:g}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    label: str
    values: dict
    commit: str = ""
    faults: dict = field(default_factory=dict)     # (row, corner) or row: text
    runs: list = field(default_factory=list)
    summary: dict = field(default_factory=dict)


def _git(folder, *words):
    try:
        done = subprocess.run(["git", *words], cwd=folder, capture_output=True, text=True)
    except OSError:
        return ""
    return done.stdout.strip() if done.returncode == 0 else ""


def read_base(path, commit=""):
    path = Path(path)
    values_file = path / "spec" / "values.csv" if path.is_dir() else path
    if not values_file.is_file():
        raise InputError(f"{values_file} does not exist: the wire-1 run wrote no values")
    run = Run("wire 1", read_values(values_file))
    if path.is_dir():
        report = path / "report.json"
        if report.is_file():
            data = json.loads(report.read_text())
            run.summary = {"verdict": data.get("verdict", "")}
            for item in data.get("checks", {}).get("spec", {}).get("items", []):
                if item.get("status") != "pass":
                    run.faults[item["name"]] = item.get("text", "")
        run.commit = commit or _git(path, "rev-parse", "HEAD")
    else:
        run.commit = commit
    return run


def read_wire(path, commit=""):
    path = Path(path)
    if path.is_file():
        return Run("wire 2", read_values(path), commit=commit)
    results = path / "results.json"
    if not results.is_file():
        raise InputError(f"{results} does not exist: the study has not finished")
    data = json.loads(results.read_text())
    run = Run("wire 2", {}, commit=commit or data.get("commit", ""), runs=data.get("runs", []), summary=data)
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


def worst(row, points):
    return min(points, key=lambda point: row.margin(point.value)) if points else None


def _fault(run, row, corner):
    for key in ((row.name, corner), (row.bench, corner), row.name):
        if key in run.faults:
            return run.faults[key]
    return ""


def compare(rows, corners, base, wire):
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
    known = {row.name for row in rows}
    for run in (base, wire):
        if unknown := sorted(set(run.values) - known):
            raise InputError(f"the {run.label} run holds rows that the configuration lacks: {', '.join(unknown)}")
    return lines


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def number(value):
    if value is None:
        return "missing"
    if value == 0:
        return "0"
    return f"{value:.4g}" if abs(value) >= 1e-3 else f"{value:.3e}"


def signed(value):
    return "missing" if value is None else "+0" if value == 0 else f"{value:+.3g}"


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


def title(text, mark, over=False):
    rule = mark * len(text)
    return [rule, text, rule, ""] if over else [text, rule, ""]


def list_table(caption, header, widths, body):
    out = [f".. list-table:: {caption}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *body]:
        for index, cell in enumerate(cells):
            out.append(("   * - " if index == 0 else "     - ") + (cell or "\\"))
    return out + [""]


def text_block(words):
    """Wrap a paragraph at 78 columns. A line never starts with a number and
    a stop, which reStructuredText would read as a list."""
    lines, line = [], ""
    for word in " ".join(words).split():
        if line and len(line) + 1 + len(word) > 78:
            if re.match(r"\(?\d+[.)]", word) and " " in line:
                line, carried = line.rsplit(" ", 1)
                word = f"{carried} {word}"
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return lines + [line, ""] if line else lines + [""]


def short(commit):
    return commit[:7] if commit else "(not recorded)"


def render(rows, corners, base, wire, lines, factor=2.0):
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
         if unbuilt else []))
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


def escaped(text):
    """Free text as plain reStructuredText. A run's own message may hold a
    star, a backquote, a bar or a word ending in an underscore, which docutils
    would read as markup and warn about."""
    return re.sub(r"([\\*`|]|_(?=\W|$))", r"\\\1", text)


# ------------------------------------------------------------------------------
# Structure check of the page
# ------------------------------------------------------------------------------

def check_rst(text):
    """Problems with titles and list tables, as docutils would find them."""
    problems, lines = [], text.split("\n")
    for index, line in enumerate(lines):
        if index and re.fullmatch(r"([=\-~^])\1{2,}", line) and lines[index - 1].strip():
            above = lines[index - 1]
            if not re.fullmatch(r"([=\-~^])\1{2,}", above) and len(line) != len(above):
                problems.append(f"line {index + 1}: underline of {len(line)} for a title of {len(above)}")
            if index >= 2 and re.fullmatch(r"([=\-~^])\1{2,}", lines[index - 2]) and len(lines[index - 2]) != len(line):
                problems.append(f"line {index + 1}: overline and underline differ")
    for match in re.finditer(r"(?m)^\.\. list-table:: (.*)\n((?:   .*\n|\n)*)", text):
        counts, widths = [], None
        for line in match[2].split("\n"):
            if line.startswith("   :widths:"):
                widths = len(line.split()) - 1
            elif line.startswith("   * - "):
                counts.append(1)
            elif line.startswith("     - ") and counts:
                counts[-1] += 1
        if len(set(counts)) != 1:
            problems.append(f"list table '{match[1]}' has rows of {sorted(set(counts))} cells")
        elif widths is not None and widths != counts[0]:
            problems.append(f"list table '{match[1]}' has {widths} widths for {counts[0]} columns")
    return problems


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
        base = read_base(args.base, args.base_commit)
        wire = read_wire(args.wire, args.wire_commit)
        check_factor(base.values, 1.0, args.base)
        check_factor(wire.values, args.factor, args.wire)
        lines = compare(rows, corners, base, wire)
        text = render(rows, corners, base, wire, lines, args.factor)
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
