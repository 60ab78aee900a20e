#!/usr/bin/env python3
# ==============================================================================
# run_tables.py : signoff run reader and rST table helpers
# ==============================================================================
"""Read a signoff configuration and the values of a finished run, and write
reStructuredText titles, paragraphs and list tables from them. The wire-load
report, the crossings page and the datasheet's row tables share this module.

A line of a values file that cannot be read stops the reader with InputError.
"""

import csv
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

COLUMNS = ("row", "where", "value", "unit", "netlist")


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
    netlist: str = ""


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
            found.setdefault(line["row"], []).append(Point(words[0], conditions, value, line["netlist"]))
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
    """A whole signoff run at wire = 1, from its folder or its values file."""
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


def worst(row, points):
    return min(points, key=lambda point: row.margin(point.value)) if points else None



# ------------------------------------------------------------------------------
# Cells and blocks of a page
# ------------------------------------------------------------------------------

def number(value):
    if value is None:
        return "missing"
    if value == 0:
        return "0"
    return f"{value:.4g}" if abs(value) >= 1e-3 else f"{value:.3e}"


def signed(value):
    return "missing" if value is None else "+0" if value == 0 else f"{value:+.3g}"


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


def escaped(text):
    """Free text as plain reStructuredText. A run's own message may hold a
    star, a backquote, a bar or a word ending in an underscore, which docutils
    would read as markup and warn about."""
    return re.sub(r"([\\*`|]|_(?=\W|$))", r"\\\1", text)


# ------------------------------------------------------------------------------
# Structure check of a page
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
