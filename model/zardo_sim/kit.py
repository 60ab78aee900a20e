# ==============================================================================
# kit.py : ASAP7 standard cells copied out for ngspice
# ==============================================================================
"""Copy standard cells, with the parasitic subcircuits they use, out of the
ASAP7 extracted netlist into a file that ngspice with the OSDI BSIM-CMG reads.

    python3 -m zardo_sim.kit OUT CELL...
"""

import os
import re
import sys
from pathlib import Path

NETLIST = Path("asap7") / "netlist" / "asap7sc7p5t_28_R.sp"

ANNOTATION = re.compile(r"\s\$\S*")
WIDTH = re.compile(r"\s[Ww]=\S+")


class KitError(KeyError):
    pass


def kit_netlist():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitError("PDK_ROOT is not set")
    return Path(pdk) / NETLIST


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def read_subcircuits(path):
    """{lowercase name: (name, [logical lines from .subckt to .ends])} and the licence text."""
    lines = _logical_lines(Path(path).read_text())
    licence = []
    for line in lines:
        if not line.startswith("*"):
            break
        licence.append(line)
    blocks, current = {}, None
    for line in lines:
        word = line.split(maxsplit=1)[0].lower() if line.strip() else ""
        if word == ".subckt":
            current = [line]
        elif current is not None:
            current.append(line)
            if word == ".ends":
                name = current[0].split()[1]
                blocks[name.lower()] = (name, current)
                current = None
    return blocks, licence


# ------------------------------------------------------------------------------
# Conversion for ngspice
# ------------------------------------------------------------------------------

def _convert(line):
    """One logical line as ngspice reads it, or None to drop it.

    The layout annotations ($X, $w, $layer ...) go. Transistors become N
    instances, because the OSDI BSIM-CMG takes only N devices, and lose W=,
    because the compiled model has no W instance parameter and nfin sets the
    width.
    """
    stripped = line.strip()
    if not stripped or stripped.startswith("*"):
        return None
    stripped = ANNOTATION.sub("", " " + stripped).strip()
    if stripped[0] in "Mm":
        stripped = "N" + WIDTH.sub("", stripped)
    return stripped


def _instantiated(lines):
    return [line.split()[-1] for line in lines if line[:1] in ("X", "x")]


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def extract(names, out_path, netlist=None):
    """Write the named cells, each after the PM_* subcircuits it uses, to out_path.

    Raises KitError on a cell that the kit netlist does not hold.
    """
    blocks, licence = read_subcircuits(netlist or kit_netlist())
    order, seen = [], set()

    def visit(name):
        key = name.lower()
        if key in seen:
            return
        if key not in blocks:
            raise KitError(f"{name} is not a subcircuit of {netlist or kit_netlist()}")
        seen.add(key)
        for child in _instantiated(blocks[key][1]):
            visit(child)
        order.append(key)

    for name in names:
        visit(name)

    out = ["* " + ", ".join(names) + " from " + str(netlist or kit_netlist()), *licence, ""]
    for key in order:
        out += [line for line in map(_convert, blocks[key][1]) if line is not None]
        out.append("")
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(out) + "\n")
    return [blocks[key][0] for key in order]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m zardo_sim.kit OUT CELL...", file=sys.stderr)
        return 2
    try:
        written = extract(argv[1:], argv[0])
    except KitError as error:
        print(f"failed: {error.args[0]}", file=sys.stderr)
        return 1
    print(f"{argv[0]}: {len(written)} subcircuits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
