# ==============================================================================
# spice.py : ngspice runs for benches and block decks
# ==============================================================================
"""Run ngspice decks in their own folders and read the figures and tables they wrote.

Under signoff the corner header and the cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it (block design, unit tests) the same header is
made here from the corner table in signoff/zardo.limits.toml, and the
netlist is every circuit in circuits/.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from zardo.corners import corners
from zardo.measure import checked_waveform

ROOT = Path(__file__).resolve().parents[2]

# Fatal log lines
FATAL = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|no such vector|^Too (few|many) parameters for subcircuit|"
    r"^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed!",
    re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner header and netlist
# ------------------------------------------------------------------------------

def corner_header(name, overrides=None):
    """The header that signoff writes for a corner: models, seed, temperature,
    parameters. overrides (vdd, temp, rscale, cscale, wire) cross the corner
    with other conditions, as signoff's --at does."""
    entry = corners()[name]
    overrides = dict(overrides or {})
    unknown = set(overrides) - {"vdd", "temp", "rscale", "cscale", "wire"}
    if unknown:
        raise ValueError(f"no such corner condition: {sorted(unknown)}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    params = dict(entry.get("params", {}))
    params.update({key: value for key, value in overrides.items() if key in params})
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1", f".temp {overrides.get('temp', entry['temp'])}",
             f".param vdd={overrides.get('vdd', entry['vdd'])}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def design_netlist():
    """Every block of circuits/, for runs outside signoff."""
    files = sorted((ROOT / "circuits").glob("zardo_*.sp"))
    return "\n".join(path.read_text() for path in files if path.name != "zardo_tx.sp")


class Setup:
    """Where a run's header and cells come from, and the corner it stands for."""

    def __init__(self, corner=None, circuits=True, overrides=None):
        self.circuits = circuits
        self.overrides = dict(overrides or {})
        self.under_signoff = "SIGNOFF_HEADER" in os.environ and corner is None
        if self.under_signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header_path = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
            self.params = {key: float(os.environ[f"SIGNOFF_{key.upper()}"]) for key in ("rscale", "cscale", "wire")}
        else:
            self.corner = corner or "tt_0v700_25c"
            entry = corners()[self.corner]
            corner_header(self.corner, self.overrides)
            self.vdd = float(self.overrides.get("vdd", entry["vdd"]))
            self.temp = float(self.overrides.get("temp", entry["temp"]))
            self.params = dict(entry.get("params", {}))
            self.params.update({key: value for key, value in self.overrides.items() if key in self.params})
            self.header_path = self.netlist_path = None

    def files(self, folder):
        """The header and netlist paths for a run folder, written there when not under signoff."""
        if self.under_signoff:
            return self.header_path, self.netlist_path
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = folder / "header.spice", folder / "cells.spice"
        header.write_text(f"* {self.corner} {self.overrides or ''}\n" + corner_header(self.corner, self.overrides))
        netlist.write_text("* cells\n" + (design_netlist() if self.circuits else ""))
        return header, netlist


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _environment(folder):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in os.environ:
        pdk = os.environ["PDK_ROOT"]
        (folder / ".spiceinit").write_text("\n".join([
            "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def code_params(name, value, width):
    """Deck parameters NAMEk (0 or 1) for each bit of a code, most significant first."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** width:
        raise ValueError(f"{name} code {value!r} does not fit {width} bits")
    return {f"{name}{bit}": int(value) >> bit & 1 for bit in reversed(range(width))}


def run(body, folder, name, setup, includes=(), minutes=30, params=None):
    """Run one deck and return its log text. Any error raises SimulationError.

    params become .param lines ahead of the body, so a deck body can read
    codes and conditions as {name}.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = setup.files(folder)
    lines = [f"* {name} at {setup.corner}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    lines += [f".param {key}={value:.12g}" for key, value in (params or {}).items()]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.rstrip() + "\n.end\n")
    return _simulate(deck, folder, name, setup, _environment(folder), minutes)


def _simulate(deck, folder, name, setup, environment, minutes):
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if done.returncode != 0 or problems:
        raise SimulationError(f"{name} at {setup.corner}: {problems[:2] or ['exit code %d' % done.returncode]}; see {log}")
    if "Doing analysis" not in text and "No. of Data Rows" not in text:
        raise SimulationError(f"{name} at {setup.corner}: no analysis ran; see {log}")
    return text


def values(text):
    """{name: value} of the lines 'name = number' in a log; a name printed twice keeps its last value."""
    return {match[1].lower(): float(match[2]) for match in VALUE.finditer(text)}


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path} holds {data.shape[1] if data.size else 0} columns for {len(names)} names")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def read_waveform(path, name):
    """Time and one vector from a wrdata table (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    try:
        table = read_table(path)
    except SimulationError as error:
        raise ValueError(str(error)) from None
    if "time" not in table:
        raise ValueError(f"{path}: no time column")
    if name.lower() not in table:
        raise ValueError(f"{path}: no column {name} (has {', '.join(sorted(table))})")
    return checked_waveform(table["time"], table[name.lower()], str(path))


# ------------------------------------------------------------------------------
# Command line, for block decks while designing
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a block deck at one corner, outside signoff.")
    parser.add_argument("deck", help="a deck body in benches/decks/, with no models or cells")
    parser.add_argument("--corner", default="tt_0v700_25c", choices=sorted(corners()))
    parser.add_argument("--out", help="run folder (default build/runs/DECK/CORNER)")
    parser.add_argument("--include", action="append", default=[], help="more files to include, from the root")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    folder = Path(args.out) if args.out else ROOT / "build" / "runs" / deck.stem / args.corner
    try:
        text = run(deck.read_text(), folder, deck.stem, Setup(args.corner), args.include)
    except SimulationError as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    for key, value in values(text).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
