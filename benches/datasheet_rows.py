#!/usr/bin/env python3
# ==============================================================================
# datasheet_rows.py : datasheet tables from a signoff run
# ==============================================================================
"""Write the datasheet's row tables from a finished signoff run.

    build/venv/bin/python benches/datasheet_rows.py --run build/signoff/zardo \\
        --label "CI run of 1234567" --out doc/datasheet_rows.rst

Each row of the configuration becomes one parameter line: its about text, its
limit, the least, typical and greatest figure over the corners where it
applies, its unit, its margin and the source of its figures. The run is read
as the wire-load report reads its wire-1 run. A value that cannot be read, a
row that the configuration lacks, a netlist of unknown kind or a run at
another wire load stops the tables before anything is written.
"""

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from run_tables import (InputError, Point, Row, check_factor, check_rst, escaped, list_table,  # noqa: E402
                        number, read_base, read_config, text_block, worst)

NOT_RUN  = "not run"
MARKER   = ".. open items"
TYPICAL  = "tt_0v700_25c"
SOURCES  = {"flow": "layout", "logic": "logic"}
NETLISTS = {"schematic": "schematic", "configured": "schematic", "extracted": "layout", "layout": "layout"}
SUFFIXES = (", transistors", ", model")
ENERGY   = re.compile(r"^energy_pj_per_bit(?:_([a-z]\w*))?\s*=\s*(\S+)\s*$", re.M)
SUM_TOL  = 1e-3                       # blocks against the slice's total, relative


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def source(row, points=()):
    """Where a row's figures come from. The bench names the logic and its
    layout. Otherwise the row's own words tell the model from the
    schematic, and an extracted netlist turns the schematic into layout."""
    if row.bench in SOURCES:
        return SOURCES[row.bench]
    found = row.source
    if found == "not stated":
        raise InputError(f"row {row.name} does not say whether its figure comes from the model or the schematic")
    kinds = set()
    for point in points:
        if point.netlist not in NETLISTS:
            raise InputError(f"row {row.name} at {point.corner}: netlist {point.netlist!r} is of no known kind")
        kinds.add(NETLISTS[point.netlist])
    return found.replace("schematic", "layout") if "layout" in kinds else found


# ------------------------------------------------------------------------------
# Rows by corner
# ------------------------------------------------------------------------------

@dataclass
class Entry:
    row: Row
    corner: str
    point: Point = None

    @property
    def margin(self):
        return None if self.point is None else self.row.margin(self.point.value)

    @property
    def status(self):
        if self.point is None:
            return NOT_RUN
        word = "met" if self.margin >= 0 else "missed"
        return f"{word}, stretch" if self.row.stretch else word


def entries(rows, corners, run):
    found = []
    for row in rows:
        for corner in row.corners or corners:
            points = [point for point in run.values.get(row.name, []) if point.corner == corner]
            found.append(Entry(row, corner, worst(row, points)))
    if unknown := sorted(set(run.values) - {row.name for row in rows}):
        raise InputError(f"the run holds rows that the configuration lacks: {', '.join(unknown)}")
    return found


# ------------------------------------------------------------------------------
# Rows over their corners
# ------------------------------------------------------------------------------

@dataclass
class Parameter:
    """One row over every corner where it applies, with every point there."""
    row: Row
    corners: list
    points: list = field(default_factory=list)
    typical: Point = None
    absent: list = field(default_factory=list)

    @property
    def low(self):
        return min(self.points, key=lambda point: point.value) if self.points else None

    @property
    def high(self):
        return max(self.points, key=lambda point: point.value) if self.points else None

    @property
    def margin(self):
        return min(self.row.margin(point.value) for point in self.points) if self.points else None

    @property
    def missed(self):
        return self.margin is not None and self.margin < 0

    @property
    def gating(self):
        return not self.row.stretch


def parameters(rows, corners, run, typical=TYPICAL):
    """[Parameter] in the order of the configuration. Typical is the worst
    point at the typical corner, at its own temperature where the row has
    points there."""
    if typical not in corners:
        raise InputError(f"the typical corner {typical} is not a corner of the configuration")
    found = []
    for row in rows:
        applies = row.corners or corners
        if unknown := sorted(set(applies) - set(corners)):
            raise InputError(f"row {row.name} applies at corners that the configuration lacks: {', '.join(unknown)}")
        points = [point for point in run.values.get(row.name, []) if point.corner in applies]
        at_typical = [point for point in points if point.corner == typical]
        own = [point for point in at_typical if "temp" not in point.conditions]
        found.append(Parameter(row, list(applies), points, worst(row, own or at_typical),
                               [corner for corner in applies if not any(point.corner == corner for point in points)]))
    if unknown := sorted(set(run.values) - {row.name for row in rows}):
        raise InputError(f"the run holds rows that the configuration lacks: {', '.join(unknown)}")
    return found


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def figure_cell(entry):
    if entry.point is None:
        return NOT_RUN
    text = with_unit(number(entry.point.value), entry.row.unit)
    temp = entry.point.conditions.get("temp")
    return text + (f" at {float(temp):g} °C" if temp is not None else "")


def margin_cell(entry):
    margin = entry.margin
    if margin is None:
        return NOT_RUN
    text = "+0" if margin == 0 else f"{margin:+.3g}"
    return with_unit(text, entry.row.unit)


def status_cell(entry):
    return f"**{entry.status}**" if entry.status == "missed" else entry.status


def name_cell(row):
    about = " ".join(row.about.split()) or row.name
    for suffix in SUFFIXES:
        if about.endswith(suffix):
            about = about[:-len(suffix)]
    return escaped(about[:1].upper() + about[1:])


def process(corner):
    return corner.split("_")[0]


def limit_cell(parameter, corners):
    row = parameter.row
    if row.min is not None and row.max is not None:
        text = f"{row.min:g}" if row.min == row.max else f"{row.min:g} to {row.max:g}"
    elif row.min is not None:
        text = f"at least {row.min:g}"
    else:
        text = f"at most {row.max:g}"
    if set(parameter.corners) != set(corners):
        text += ", " + " and ".join(process(corner) for corner in parameter.corners) + " only"
    return text


def value_cell(parameter, point, tagged=True):
    """A figure, with its corner and temperature end when the row spans several."""
    if point is None:
        return ""
    text = number(point.value)
    temp = point.conditions.get("temp")
    where = []
    if tagged and len(parameter.corners) > 1:
        where.append(process(point.corner))
    if temp is not None:
        where.append(f"{float(temp):g} °C")
    spread = parameter.low.value != parameter.high.value
    return f"{text} ({' '.join(where)})" if where and (spread or not tagged) else text


def parameter_margin_cell(parameter):
    if parameter.margin is None:
        text = NOT_RUN
    else:
        text = "+0" if parameter.margin == 0 else f"{parameter.margin:+.3g}"
        if parameter.missed:
            text += ", missed"
        if parameter.absent:
            text += f", {NOT_RUN} at " + " and ".join(process(corner) for corner in parameter.absent)
    plain = parameter.margin is not None and not parameter.missed and not parameter.absent
    return text if plain or not parameter.gating else f"**{text}**"


# ------------------------------------------------------------------------------
# Open items
# ------------------------------------------------------------------------------

def read_pending(path):
    """[(key, reason)] of the pending list, in file order."""
    items = []
    for line_number, line in enumerate(Path(path).read_text().split("\n"), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise InputError(f"{path}:{line_number}: {key} has no reason")
        items.append((key, " ".join(reason.split())))
    return items


def pending_row(key):
    """The row name of a NAME:spec:ROW key, else None."""
    parts = key.split(":")
    if len(parts) == 3 and parts[1] == "spec":
        return parts[2].split("/")[0]
    return None


# ------------------------------------------------------------------------------
# Energy by block
# ------------------------------------------------------------------------------

def read_energy(text, where):
    """(total, {block: pJ/bit}) from a lane log's energy_pj_per_bit lines, in
    the order printed. The blocks must add up to the total within SUM_TOL."""
    total, blocks = None, {}
    for match in ENERGY.finditer(text):
        name, word = match[1], match[2]
        try:
            value = float(word)
        except ValueError:
            raise InputError(f"{where}: energy line {match[0].strip()!r} holds no number") from None
        if not value == value:
            raise InputError(f"{where}: energy {value} of {name or 'the slice'} is not a figure")
        if name is None:
            if total is not None:
                raise InputError(f"{where}: the slice's energy is printed twice")
            total = value
        else:
            if name in blocks:
                raise InputError(f"{where}: the energy of {name} is printed twice")
            blocks[name] = value
    if total is None or not blocks:
        raise InputError(f"{where}: no energy of the slice and its blocks")
    # The wire loads' meter carries only displacement current, whose average
    # over the window is zero to within the sum's tolerance and may read
    # slightly negative.
    if total <= 0 or min(blocks.values()) < -SUM_TOL * total:
        raise InputError(f"{where}: an energy below zero: {total} in all, blocks {blocks}")
    if abs(sum(blocks.values()) - total) > SUM_TOL * total:
        raise InputError(f"{where}: the blocks add up to {sum(blocks.values()):.4g} pJ/bit against "
                         f"{total:.4g}")
    return total, blocks


def energy_by_corner(lane, corners):
    """{corner: (total, blocks)} from each corner's lane log under lane (the run's spec/lane)."""
    found = {}
    for corner in corners:
        log = Path(lane) / corner / "command.log"
        if not log.is_file():
            raise InputError(f"{log} does not exist: no lane log at {corner}")
        found[corner] = read_energy(log.read_text(errors="replace"), log)
    names = [list(blocks) for _, blocks in found.values()]
    if any(set(other) != set(names[0]) for other in names):
        raise InputError("the lane logs name different blocks at different corners")
    return found


def energy_table(found):
    corners = list(found)
    names = list(next(iter(found.values()))[1])
    body = [[escaped(name.replace("_", " ")), *(number(found[corner][1][name]) for corner in corners)]
            for name in names]
    body.append(["total", *(number(found[corner][0]) for corner in corners)])
    page = text_block(["The lane's energy per bit is given below by block at each corner, each block read through",
                       "its own ground pin over two PRBS7 periods of the long route (pJ/bit, schematic). The",
                       "blocks add up to the total within 0.1%."])
    return page + list_table("Energy by block", ["Block", *corners], [28] + [24] * len(corners), body)


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

HEADER = ["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Margin", "Source", "Row"]
WIDTHS = [30, 11, 9, 9, 9, 6, 9, 8, 9]


def parameter_table(caption, chosen, corners):
    body = [[name_cell(parameter.row), limit_cell(parameter, corners),
             value_cell(parameter, parameter.low), value_cell(parameter, parameter.typical, tagged=False),
             value_cell(parameter, parameter.high), parameter.row.unit, parameter_margin_cell(parameter),
             source(parameter.row, parameter.points), f"``{parameter.row.name}``"] for parameter in chosen]
    return list_table(caption, HEADER, WIDTHS, body)


def groups(chosen):
    """Binding rows, then the configuration's own rows, then stretch rows."""
    return (
        ("Binding rows", "The binding rows of the specification are given below.",
         [parameter for parameter in chosen if parameter.row.locked and not parameter.row.stretch]),
        ("Review and interface rows",
         "The design review's rows, the serializer interfaces and the calibration's own checks, which the "
         "configuration adds to the specification, are given below.",
         [parameter for parameter in chosen if not parameter.row.locked and not parameter.row.stretch]),
        ("Stretch rows", "The stretch rows below are printed and gate nothing.",
         [parameter for parameter in chosen if parameter.row.stretch]))


def plural(count, word, many=None):
    return f"{count} {word if count == 1 else many or word + 's'}"


def render(found, chosen, corners, pending, run, folder, label, typical=TYPICAL, energy=None):
    page = [".. Generated by benches/datasheet_rows.py (make datasheet) from the signoff run",
            f"   in {folder} ({label}). Edit the generator, not this file.", ""]
    verdict = run.summary.get("verdict")
    page += text_block([
        f"Every figure in the tables below comes from the {escaped(label)}, read from {escaped(folder)}"
        + (f", whose verdict was {verdict}." if verdict else "."),
        f"Min and max span every point of the row at each of the {len(corners)} corners where it applies,",
        "with its temperature ends where the row has its own, and name the corner and temperature of",
        f"each where they differ. Typ is the worst point at {typical}, left blank where the row does not",
        "apply there. The margin is the least distance inside the nearer limit over all those points, in the",
        "row's unit, and is negative when the row is missed. A limit that holds at fewer corners names them.",
        "The last column gives the row's name in the configuration.",
    ])

    missed = [parameter for parameter in chosen if parameter.gating and parameter.missed]
    absent = [parameter for parameter in chosen if parameter.gating and parameter.absent]
    stretch = [parameter for parameter in chosen if not parameter.gating and parameter.missed]
    words = [f"Of {plural(len(chosen), 'row')}, {plural(len(missed), 'gating row')}"
             f" {'is' if len(missed) == 1 else 'are'} missed and {plural(len(absent), 'gating row')}"
             f" {'lacks' if len(absent) == 1 else 'lack'} a figure at one corner or more."]
    if missed:
        words.append("Missed: " + "; ".join(f"{name_cell(parameter.row)} (``{parameter.row.name}``)"
                                            for parameter in missed) + ".")
    if absent:
        words.append("Not run: " + "; ".join(f"{name_cell(parameter.row)} (``{parameter.row.name}``)"
                                             for parameter in absent) + ".")
    if stretch:
        words.append("Stretch rows missed, which gate nothing: "
                     + "; ".join(f"``{parameter.row.name}``" for parameter in stretch) + ".")
    page += text_block(words)

    for caption, words, members in groups(chosen):
        if members:
            page += text_block([words])
            page += parameter_table(caption, members, corners)

    if energy is not None:
        page += energy_table(energy)

    # Open items, with the run's figures beside the rows. The datasheet
    # includes them in a section of their own, from the marker on.
    page += [MARKER, ""]
    by_row = {}
    for entry in found:
        by_row.setdefault(entry.row.name, []).append(entry)
    rows = [(key, reason) for key, reason in pending if pending_row(key)]
    others = [(key, reason) for key, reason in pending if not pending_row(key)]
    if rows:
        page += text_block(["The rows on the pending list are given below with their figures in the run."])
        body = []
        for key, reason in rows:
            members = by_row.get(pending_row(key), [])
            figures = "; ".join(f"{entry.corner} {figure_cell(entry)}" for entry in members) or "no such row"
            limit = members[0].row.limit if members else ""
            body.append([pending_row(key), limit, figures, escaped(reason)])
        page += list_table("Pending rows", ["Row", "Limit", "Figures in the run", "Reason"], [16, 12, 24, 48], body)
    if others:
        page += text_block(["The parts not built yet and the open items of the design are listed below."])
        page += list_table("Other open items", ["Item", "Reason"], [20, 80],
                           [[key, escaped(reason)] for key, reason in others])
    if not pending:
        page += text_block(["Nothing stands on the pending list."])
    return "\n".join(page).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", default=str(ROOT / "signoff" / "zardo.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--run", required=True, help="whole signoff run: its folder or values.csv")
    parser.add_argument("--label", required=True, help='the run as the datasheet names it, e.g. "CI run of 1234567"')
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_rows.rst"))
    parser.add_argument("--energy", action="store_true",
                        help="add the lane's energy by block from the run folder's spec/lane logs")
    args = parser.parse_args(argv)
    label = " ".join(args.label.split())
    try:
        if not label:
            raise InputError("the run needs a label")
        rows, corners = read_config(args.config)
        run = read_base(args.run)
        check_factor(run.values, 1.0, args.run)
        found = entries(rows, corners, run)
        chosen = parameters(rows, corners, run)
        energy = None
        if args.energy:
            if not Path(args.run).is_dir():
                raise InputError("the energy by block needs the run folder, not its values file")
            energy = energy_by_corner(Path(args.run) / "spec" / "lane", corners)
        text = render(found, chosen, corners, read_pending(args.pending), run, Path(args.run).as_posix(), label,
                      energy=energy)
    except (InputError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"datasheet_rows: {error}", file=sys.stderr)
        return 2
    if problems := check_rst(text):
        print("datasheet_rows: the tables are malformed:\n  " + "\n  ".join(problems), file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    missed = [parameter for parameter in chosen if parameter.gating and parameter.missed]
    absent = [parameter for parameter in chosen if parameter.gating and parameter.absent]
    print(f"wrote {args.out}: {len(chosen)} rows, {len(missed)} gating rows missed, {len(absent)} not run in full")
    return 0


if __name__ == "__main__":
    sys.exit(main())
