#!/usr/bin/env python3
# ==============================================================================
# comparator.py : comparator trim steps and seeded mismatch
# ==============================================================================
"""Comparator benches of ZARDO, trim steps and mismatch.

`trim` runs the trim steps with no mismatch, and `mismatch` (signoff's
`comparator`) the offset and residual under seeded mismatch.

    build/venv/bin/python benches/comparator.py trim --corner tt_0v700_25c --out build/runs/trim/tt
    build/venv/bin/python benches/comparator.py mismatch --corner ss_0v665_100c --out build/runs/comparator/ss
"""

import argparse
import os
import re
import sys
import time
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from zardo import plant  # noqa: E402
from zardo_sim import kit, runtime, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

SEEDS        = list(range(1001, 1033))      # 32 mismatch samples
SIGMA_FIN    = 15e-3                        # delvtrand sigma of a one-fin device
TRIM_BITS    = plant.TRIM_BITS
MAGNITUDE    = 2 ** (TRIM_BITS - 1) - 1              # sign and magnitude
STOP         = 1.5e-9                       # comparator points: read 1 ns after the first rising edge
READ         = 1.0e-9                       # samples and trim steps: read 0.5 ns after it
RESOLVED     = 0.9                          # or as soon as sp or sn reaches 0.9 vdd
MAX_STEPS    = (100e-12, 90e-12, 110e-12, 80e-12,   # a decision that stalls is run again with the next
                70e-12, 120e-12, 60e-12, 95e-12)
TIGHT_RELTOL = 1e-4                         # then again at the first four with this relative tolerance
RAW_SPAN     = 80e-3                        # offset search from -80 to +80 mV
RAW_STEPS    = 10                           # 156 uV bracket
FINE_SPAN    = 3.2e-3                       # residual search within +/-3.2 mV, one LSB and a margin
FINE_STEPS   = 7                            # 50 uV bracket
STEP_SPAN    = 6.4e-3                       # trim steps: a first or last step within 6.4 mV
STEP_STEPS   = 7
CELL         = ROOT / "circuits" / "zardo_comparator.sp"
FIXTURE      = ROOT / "benches" / "decks" / "comparator_mux.sp"

INV = "INVx1_ASAP7_75t_R"
KIT_SCHEMATIC = Path("asap7") / "netlist" / "asap7sc7p5t_28_R.cdl"

DEVICE = re.compile(r"^(N\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+.*\bnfin\s*=\s*(\d+)", re.I)


def comparator_devices():
    """(name, nfin) of every transistor in zardo_comparator, in file order."""
    devices, inside = [], False
    for line in CELL.read_text().splitlines():
        word = line.split(maxsplit=1)[0].lower() if line.strip() else ""
        if word == ".subckt" and line.split()[1] == "zardo_comparator":
            inside = True
        elif word == ".ends":
            inside = False
        elif inside:
            match = DEVICE.match(line)
            if match:
                devices.append((match[1].lower(), int(match[2])))
    if not devices:
        raise ValueError(f"no devices found in {CELL}")
    return devices


def mismatch(seed, devices):
    """{device: delvtrand in volts}, sigma 15 mV / sqrt(nfin), from default_rng(seed)."""
    draw = np.random.default_rng(seed).standard_normal(len(devices))
    return {name: SIGMA_FIN / np.sqrt(fins) * value for (name, fins), value in zip(devices, draw)}


# ------------------------------------------------------------------------------
# Control blocks
# ------------------------------------------------------------------------------

def retried(transient):
    """The lines of transient, run again at the next maximum step of the list $steps while it
    leaves stalled set. The later decisions of the run keep that step."""
    # The kit's BSIM-CMG now and then stalls Newton on ck during the clock edge. The
    # tighter reltol comes last, as it once failed an operating point that the default passed.
    return transient + [
        "while stalled",
        'echo "stalled at $steps[1]"',
        "shift steps",
        "if $#steps eq 0",
        "if $?tight",
        'echo "stalled at every step"',
        "break",
        "end",
        "set tight",
        f"option reltol={TIGHT_RELTOL:g}",
        "set steps = ( " + " ".join(f"{step:.6g}" for step in MAX_STEPS[:4]) + " )",
        "end",
        "destroy all"] + transient + [
        "end"]


def retried_decision(vdd, label, read=READ):
    """One decision: a transient to read or until the latch has resolved, for run_decisions."""
    # read no shorter than 100 tsteps: ngspice takes its first step from tstop below that,
    # and every transient would then move slightly.
    level = f"{RESOLVED * vdd:.6g}"
    transient = [f"tran 10p {read:.6g} 0 $steps[1]",
                 "let last = length(time) - 1",
                 f"let resolved = v(xcmp.sp)[last] gt {level} or v(xcmp.sn)[last] gt {level}",
                 f"let stalled = time[last] lt {read * (1 - 1e-6):.9g} and not resolved"]
    return retried(transient) + [
        f"let {label} = v(xcmp.sp)[last] gt {level} or (not resolved and v(out)[last] gt {vdd / 2:.6g})"]


def stop_lines(vdd):
    """Stop each transient of the run once sp or sn, the latch's buffered outputs, is near vdd.
    A stop adds no breakpoint, so the steps up to it are those of the whole transient."""
    return [f"stop when v(xcmp.{node}) > {RESOLVED * vdd:.6g}" for node in ("sp", "sn")]


def set_input(expression):
    return [f"let half = ({expression}) / 2", "let nhalf = -half",
            "alter vdp dc = $&half", "alter vdn dc = $&nhalf"]


def set_code(code, vdd):
    lines = []
    for bit in range(TRIM_BITS):
        lines.append(f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0:.6g}")
    return lines


def point_decision(vdd, label):
    return retried_decision(vdd, label, STOP)


def flip_search(name, low, high, steps, vdd, decision, first=None):
    """Bisection on the differential input; prints NAME = flip point and its bracket, and the
    decision of the first step as FIRST = 1 (out high) or 0 when first is given."""
    def step(echo=None):
        lines = ["let mid = ($lo + $hi) / 2"] + set_input("mid") + decision(vdd, "high")
        lines += [f'echo "{echo} = $&high"'] if echo else []
        return lines + ["if high", 'set hi = "$&mid"', "else", 'set lo = "$&mid"', "end", "destroy all"]

    lines = [f"set lo = {low:.9g}", f"set hi = {high:.9g}"]
    if first:
        lines += step(first)
        steps -= 1
    lines += [f"repeat {steps}"] + step() + ["end"]
    return lines + ["let found = ($lo + $hi) / 2", f'echo "{name} = $&found"',
                    f'echo "{name}_low = $lo"', f'echo "{name}_high = $hi"']


def trim_search(decide_at):
    """The logic's search with both inputs on vmid, decide_at(code) giving the comparator's decision."""
    first = decide_at(0)
    code = 0 if first else 1 << MAGNITUDE.bit_length()
    for bit in reversed(range(MAGNITUDE.bit_length())):
        trial = code | 1 << bit
        if decide_at(trial) == first:
            code = trial
    return code


def decision_lines(vdd, name):
    """One decision with both inputs on vmid, printed as NAME = 1 (out high) or 0."""
    return set_input("0") + retried_decision(vdd, "high") + [f'echo "{name} = $&high"', "destroy all"]


def decision(found, name):
    if found.get(name) not in (0.0, 1.0):
        raise spice.SimulationError(f"no decision {name} printed")
    return found[name] == 1.0


def alter_lines(shifts):
    return [f"alter @{name[0]}.xcmp.{name}[delvtrand] = {value:.6e}" for name, value in shifts.items()]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def fixture(kit_file, guess=""):
    return f".include {kit_file}\n" + FIXTURE.read_text() + guess


STALLED = re.compile(r"^stalled at (\S+)$", re.M)
DONE = "decisions done"
ITERATIONS = re.compile(r"^Total iterations = (\d+)$", re.M)
tally = Counter()


def retried_stalls(log):
    """The maximum steps at which a run's decisions stalled, when every fatal line of its log
    is a stall that its control block ran again; None otherwise."""
    lines = log.splitlines()
    problems = [line for line in lines if spice.FATAL.search(line)]
    stalls = STALLED.findall(log)
    stalled = sum("Timestep too small" in line for line in problems)
    aborted = sum("simulation(s) aborted" in line for line in problems)
    if DONE not in (line.strip() for line in lines) or not stalled == aborted == len(stalls) == len(problems) / 2:
        return None
    return [float(step) for step in stalls]


def run_decisions(folder, setup, name, kit_file, control, guess=""):
    """Run a control block of retried decisions, each stalled transient again at the next
    maximum step, and then at the tighter relative tolerance."""
    lines = ["set steps = ( " + " ".join(f"{step:.6g}" for step in MAX_STEPS) + " )"]
    lines += stop_lines(setup.vdd) + list(control)
    lines += [f'echo "{DONE}"', "rusage totiter"]
    body = fixture(kit_file, guess) + "\n.control\n" + "\n".join(lines) + "\n.endc\n"
    try:
        log = spice.run(body, folder, name, setup, minutes=10)
    except spice.SimulationError:
        path = Path(folder).resolve() / f"{name}.log"
        log = path.read_text() if path.is_file() else ""
        if not STALLED.search(log) or retried_stalls(log) is None:
            raise
    if "stalled at every step" in log:
        raise spice.SimulationError(f"{name}: a decision stalled at every maximum step; see {name}.log")
    stalls = retried_stalls(log)
    if stalls is None:
        raise spice.SimulationError(f"{name}: no decisions done; see {name}.log")
    for step in stalls:
        print(f"{name}: a decision stalled at {step * 1e12:.0f} ps maximum step, run again", file=sys.stderr)
    tally["transients"] += log.count("Initial Transient Solution")
    tally["stalled"] += len(stalls)
    tally["iterations"] += sum(int(count) for count in ITERATIONS.findall(log))
    return spice.values(log)


NODE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I | re.M)
TRIM_NODE = re.compile(r"^(?:(trim)|xcmp\.(tb)|xcmp\.(c[pn])|xcmp\.g([pn])|xcmp\.(k[pn]))(\d)$")


def node_voltages(log):
    """{node: volts} of the `print all` after an op, internal device nodes left out."""
    nodes = {match[1].lower(): float(match[2]) for match in NODE.finditer(log) if "#" not in match[1]}
    if not {"inp", "inn", "xcmp.dp", "xcmp.dn", "xcmp.op", "xcmp.on"} <= set(nodes):
        raise spice.SimulationError("the operating point printed no comparator nodes")
    return nodes


def nodeset(nodes, code, vdd):
    """A .nodeset line from the op at code 0, its trim nodes set for code.

    Trim nodes left at their code-0 values cost a gmin-stepped op of several
    hundred iterations.
    """
    sign = code >> MAGNITUDE.bit_length() & 1
    values = {}
    for name, value in nodes.items():
        match = TRIM_NODE.match(name)
        if match:
            bit = code >> int(match[6]) & 1
            if match[1]:
                value = vdd * bit
            elif match[2]:
                value = vdd * (1 - bit)
            elif match[3]:
                value = vdd
            elif match[4]:
                value = 0.0 if bit and (match[4] == "n") == bool(sign) else vdd
            else:
                value = 0.0
        values[name] = value
    return ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(values.items())) + "\n"


def operating_point(folder, setup, kit_file):
    """Node voltages of the sample with no mismatch, input zero and code 0."""
    log = spice.run(fixture(kit_file) + "\n.control\nop\nprint all\n.endc\n",
                    folder, "operating_point", setup, minutes=5)
    return node_voltages(log)


def flip_point(found, name, low, high):
    """The flip point, refused when it sits at an end of its search bracket."""
    value = found.get(name)
    if value is None:
        raise spice.SimulationError(f"no {name} printed")
    if found[f"{name}_low"] <= low or found[f"{name}_high"] >= high:
        return None
    return value


def sample(folder, setup, kit_file, seed, shifts, nodes):
    """Offset before trim, trim code and residual offset of one sample, in volts."""
    vdd = setup.vdd

    # The raw search starts at zero input, so its first step is the trim search's decision at code 0
    control = alter_lines(shifts) + set_code(0, vdd)
    control += flip_search("raw", -RAW_SPAN, RAW_SPAN, RAW_STEPS, vdd, retried_decision, first="d0")
    found = run_decisions(folder, setup, f"seed_{seed}", kit_file, control, nodeset(nodes, 0, vdd))
    raw = flip_point(found, "raw", -RAW_SPAN, RAW_SPAN)
    decided = {0: decision(found, "d0")}

    def decide_at(code):
        if code not in decided:
            control = alter_lines(shifts) + set_code(code, vdd) + decision_lines(vdd, "trial")
            trial = run_decisions(folder, setup, f"seed_{seed}_code{code}", kit_file, control,
                                  nodeset(nodes, code, vdd))
            decided[code] = decision(trial, "trial")
        return decided[code]

    code = trim_search(decide_at)

    # The residual search's first step, zero input at the code, is known when the trim search
    # tried that code: the same deck and transient.
    low, high, steps = -FINE_SPAN, FINE_SPAN, FINE_STEPS
    if code in decided:
        low, high, steps = (low, 0.0, steps - 1) if decided[code] else (0.0, high, steps - 1)
    at_code = nodeset(nodes, code, vdd)
    control = alter_lines(shifts) + set_code(code, vdd) + flip_search("residual", low, high, steps, vdd,
                                                                       retried_decision)
    found = run_decisions(folder, setup, f"seed_{seed}_trimmed", kit_file, control, at_code)
    residual = flip_point(found, "residual", -FINE_SPAN, FINE_SPAN)
    if residual is None:
        # Residual beyond the fine bracket, searched again over the whole range
        control = alter_lines(shifts) + set_code(code, vdd) + flip_search("residual", -RAW_SPAN, RAW_SPAN,
                                                                           RAW_STEPS + 3, vdd, retried_decision)
        found = run_decisions(folder, setup, f"seed_{seed}_wide", kit_file, control, at_code)
        residual = flip_point(found, "residual", -RAW_SPAN, RAW_SPAN)
    # Offset, the negative of the flip point
    return {"raw": None if raw is None else -raw, "code": code,
            "residual": None if residual is None else -residual}


def trim_steps(folder, setup, kit_file, nodes, name="nominal_trim"):
    """Flip points of the sample with no mismatch at codes 0, +/-1, +/-30, +/-31, a run a code."""
    vdd = setup.vdd
    flips = {}

    def search(label, code, low, high, steps):
        control = set_code(code, vdd) + flip_search(label, low, high, steps, vdd, retried_decision)
        found = run_decisions(folder, setup, f"{name}_{label}", kit_file, control, nodeset(nodes, code, vdd))
        value = flip_point(found, label, low, high)
        if value is None:
            raise spice.SimulationError(f"{name}: flip point of {label} outside "
                                        f"{low * 1e3:+.1f} to {high * 1e3:+.1f} mV")
        flips[label] = value

    search("c0", 0, -STEP_SPAN, STEP_SPAN, STEP_STEPS + 1)
    zero = flips["c0"]
    for sign, side in ((1, "p"), (-1, "n")):
        base = 0 if sign > 0 else 32
        search(f"{side}1", base + 1, *sorted((zero, zero + sign * STEP_SPAN)), STEP_STEPS)
        search(f"{side}31", base + 31, *sorted((zero + sign * STEP_SPAN, sign * RAW_SPAN)), RAW_STEPS + 1)
        end = flips[f"{side}31"]
        search(f"{side}30", base + 30, *sorted((end, end - sign * STEP_SPAN)), STEP_STEPS)
    return flips


def trim_figures(flips):
    """Largest shift per code step and the smaller full-scale shift, in volts."""
    shift = {label: value - flips["c0"] for label, value in flips.items()}
    steps = [shift["p1"], shift["p31"] - shift["p30"], shift["p31"] / MAGNITUDE,
             -shift["n1"], shift["n30"] - shift["n31"], -shift["n31"] / MAGNITUDE]
    if min(steps) <= 0:
        raise spice.SimulationError(f"trim steps not monotonic: {[round(step * 1e3, 3) for step in steps]} mV")
    return max(steps), min(shift["p31"], -shift["n31"])


# ------------------------------------------------------------------------------
# Blocks bench: nominal offset and LSB against temperature and supply
# ------------------------------------------------------------------------------

POINT_SEARCHES = {"c0": (0, -0.8e-3, 0.8e-3, 4),           # 100 uV bracket
                  "p31": (31, 16e-3, 80e-3, 7)}            # 0.5 mV bracket, 0.02 mV on the LSB


def point_lines(temp, vdd):
    """Temperature and supply of one point, changed between searches of one run."""
    return [f"option temp={temp:.6g}", f"alter vdd dc = {vdd:.6g}", f"alter vbench dc = {vdd:.6g}",
            f"alter @vck[pulse] = [ {vdd:.6g} 0 0.5n 20p 20p 3.98n 8n ]"]


def point_start(folder, setup):
    """(kit file, node voltages) that the runs of comparator_points start from."""
    folder = Path(folder).resolve()
    kit_file = folder / "kit_cells.sp"
    kit.extract([INV], kit_file, Path(os.environ["PDK_ROOT"]) / KIT_SCHEMATIC)
    return kit_file, operating_point(folder, setup, kit_file)


def comparator_points(folder, setup, points, start=None):
    """{(temp, vdd): {"offset_mv", "trim_lsb_mv"}} of the comparator with no
    mismatch. start is point_start's result, when the caller has it already."""
    folder = Path(folder).resolve()
    kit_file, nodes = start or point_start(folder, setup)
    found = {}
    for index, (temp, vdd) in enumerate(points):
        for label, (code, low, high, steps) in POINT_SEARCHES.items():
            control = point_lines(temp, vdd) + set_code(code, vdd)
            control += flip_search(f"point{index}_{label}", low, high, steps, vdd, point_decision)
            found |= run_decisions(folder, setup, f"point{index}_{label}", kit_file, control,
                                   nodeset(nodes, code, setup.vdd))
    results = {}
    for index, (temp, vdd) in enumerate(points):
        flips = {label: flip_point(found, f"point{index}_{label}", low, high)
                 for label, (_, low, high, _) in POINT_SEARCHES.items()}
        if any(value is None for value in flips.values()):
            raise spice.SimulationError(f"comparator point {temp} C, {vdd} V: flip point out of range")
        results[(temp, vdd)] = {"offset_mv": -flips["c0"] * 1e3,
                                "trim_lsb_mv": (flips["p31"] - flips["c0"]) / MAGNITUDE * 1e3}
    return results


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def transients_note():
    return (f"note: {tally['transients']} transients, {tally['stalled']} of them stalled and run again, "
            f"{tally['iterations']} Newton iterations")


def report(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("part", choices=("trim", "mismatch"), help="trim steps, or the mismatch samples")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--seeds", type=int, help="first N seeds only (design runs only)")
    args = parser.parse_args(argv)

    setup = spice.Setup(args.corner)
    bench = "trim" if args.part == "trim" else "comparator"
    if setup.under_signoff:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        seeds = SEEDS
    else:
        folder = Path(args.out or ROOT / "build" / "runs" / bench / setup.corner).resolve()
        seeds = SEEDS[:args.seeds] if args.seeds else SEEDS
    folder.mkdir(parents=True, exist_ok=True)
    kit_file = folder / "kit_cells.sp"
    kit.extract([INV], kit_file, Path(os.environ["PDK_ROOT"]) / KIT_SCHEMATIC)
    nodes = operating_point(folder, setup, kit_file)

    # Trim steps of the sample with no mismatch
    if args.part == "trim":
        print("note: the sample with no mismatch; inputs through a copy of the replica's trim path")
        lsb, span = trim_figures(trim_steps(folder, setup, kit_file, nodes))
        print(transients_note())
        report("trim_lsb_mv", lsb * 1e3)
        report("trim_range_mv", span * 1e3)
        return 0

    # Mismatch samples
    print(f"note: delvtrand on each of the comparator's devices, sigma {SIGMA_FIN * 1e3:.0f} mV / sqrt(nfin), "
          f"seeds {seeds[0]} to {seeds[-1]}; inputs through a copy of the replica's trim path")
    devices = comparator_devices()
    raws, residuals, failed = [], [], 0
    for seed in seeds:
        result = sample(folder, setup, kit_file, seed, mismatch(seed, devices), nodes)
        raw, residual = result["raw"], result["residual"]
        print(f"note: seed {seed}: offset {'beyond range' if raw is None else f'{raw * 1e3:+.2f} mV'}, "
              f"code {result['code']}, residual "
              f"{'beyond range' if residual is None else f'{residual * 1e3:+.3f} mV'}")
        if raw is None or residual is None:
            failed += 1
            continue
        raws.append(abs(raw))
        residuals.append(abs(residual))
    if failed:
        print(f"note: {failed} seeds had an offset outside +/-{RAW_SPAN * 1e3:.0f} mV and count as "
              f"{RAW_SPAN * 1e3:.0f} mV")
        raws += [RAW_SPAN] * failed
        residuals += [RAW_SPAN] * failed
    print(transients_note())
    report("residual_offset_mv", max(residuals) * 1e3)
    report("raw_offset_mv", max(raws) * 1e3)
    report("raw_offset_sigma_mv", float(np.sqrt(np.mean(np.square(raws)))) * 1e3)
    report("seeds", len(seeds))
    return 0


if __name__ == "__main__":
    started = time.time()
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"comparator failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        runtime.report(started)
