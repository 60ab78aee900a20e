#!/usr/bin/env python3
# ==============================================================================
# logic.py : cocotb cases of the logic and the Icarus reset test
# ==============================================================================
"""Logic bench of ZARDO, run by signoff as the command bench `logic`.

The run folder is $SIGNOFF_DIR under signoff, else build/runs/logic/bench.
By hand:

    build/venv/bin/python benches/logic.py

It prints one line a case and plant, then `failures = N` and `cases = N`.
Each case counts once, failed if it fails on any of its plants or cannot
run, and so does the reset test. It exits non-zero only if nothing ran.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))

from runner import CASES, run_cases, sources  # noqa: E402
from zardo_sim import runtime  # noqa: E402

# ------------------------------------------------------------------------------
# Plants of each case
# ------------------------------------------------------------------------------

PLANTS = ROOT / "tests" / "cases"

# Corner sets carry the 15% drift over the ramp; the others only spread the
# termination conductance (rscale) and the working current (w)
CORNER_SETS = ("tt", "ss", "ff")
SPREAD_SETS = ("r080_w140", "r120_w060")

CASE_PLANTS = {
    "bringup":      CORNER_SETS + SPREAD_SETS,
    "vref_range":   ("tt",),
    "stuck_high":   ("tt",),
    "stuck_low":    ("tt",),
    "cold_start":   ("tt",),
    "ramp":         CORNER_SETS,
    "supply_step":  CORNER_SETS,
    "dither":       ("ff",),
    "select_order": ("tt",),
    "presets":      ("tt",),
    "prbs":         ("tt",),
    "drift":        CORNER_SETS,
}

# A 15% drift over the ramp must move the swing code this far (R9)
RAMP_CODE_MOVES_MIN = 9


def summary(name, result):
    """A short line of a case's main figures."""
    keys = {
        "bringup": ("term_code", "term_ideal", "swing_code", "swing_ideal", "trim_signed", "trim_ideal", "bringup_us"),
        "ramp": ("ramp_swing_dev_pct", "ramp_code_moves", "ramp_term_moves", "ramp_prbs_words", "ramp_prbs_errors"),
        "supply_step": ("step_recovery_us", "step_minus5_worst_pct", "step_plus5_worst_pct"),
        "dither": ("dither_term_moves", "dither_swing_moves", "dither_watch_us", "dither_sweep_moves"),
        "cold_start": ("cold_data_en_us", "warm_data_en_us"),
        "prbs": ("prbs_bits", "prbs_matched", "external_word"),
        "select_order": ("comparisons", "not_one_hot", "wrong_select_for_step", "tracking_runs"),
        "presets": ("checks", "failed"),
        "drift": ("drift_term_code_min", "drift_term_code_max", "drift_swing_code_min", "drift_swing_code_max",
                  "drift_settle_rounds_max", "drift_unsettled", "drift_prbs_errors"),
    }.get(name, ())
    parts = []
    for key in keys:
        if key in result:
            value = result[key]
            parts.append(f"{key} {value:.3g}" if isinstance(value, float) else f"{key} {value}")
    if name in ("vref_range", "stuck_high", "stuck_low"):
        for run, figures in result.items():
            if isinstance(figures, dict):
                parts.append(f"{run}: step {figures.get('fail_step')} range {figures.get('fail_range')}"
                             + (f" after {figures['elapsed_ns']:.0f} ns" if "elapsed_ns" in figures else ""))
    if "error" in result:
        parts.append(f"error: {result['error']}")
    return ", ".join(parts)


# ------------------------------------------------------------------------------
# Icarus reset test
# ------------------------------------------------------------------------------

def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    commands = folder / "cmds.f"
    commands.write_text("+timescale+1ns/1ps\n")
    image = folder / "reset.vvp"
    files = [str(path) for path in sources() if path.name != "zardo_bench.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-f", str(commands), "-I", str(ROOT / "tb"), "-o", str(image),
                            "-s", "zardo_reset_tb",
                            *files, str(ROOT / "tb" / "zardo_reset_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        return False, f"iverilog: {build.stderr.strip()[:400]}"
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    lines = [line for line in run.stdout.splitlines() if line.startswith("reset test:")]
    return "reset test: pass" in lines, " / ".join(line[len("reset test: "):] for line in lines) or "no result"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic" / "bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # Cases grouped by plant, one simulation a plant
    by_plant = {}
    for case in CASES:
        for plant in CASE_PLANTS[case]:
            by_plant.setdefault(plant, []).append(case)

    outcome = {case: [] for case in CASES}
    ran = 0
    for plant, cases in by_plant.items():
        plant_file = PLANTS / f"logic_{plant}.json"
        if not plant_file.exists():
            for case in cases:
                outcome[case].append(False)
                print(f"{case:13s} {plant:10s} FAIL  missing {plant_file.relative_to(ROOT)}")
            continue
        results = run_cases(cases, plant_file, folder / plant)
        for case in cases:
            result = results[case]
            passed = result["passed"]
            if case == "ramp" and passed and result.get("ramp_code_moves", 0) < RAMP_CODE_MOVES_MIN:
                passed = False
                result["error"] = f"swing code moved {result.get('ramp_code_moves')} LSBs, under {RAMP_CODE_MOVES_MIN}"
            ran += "error" not in result or result["error"] != "case did not run"
            outcome[case].append(passed)
            print(f"{case:13s} {plant:10s} {'pass' if passed else 'FAIL'}  {summary(case, result)}", flush=True)

    reset_passed, reset_line = reset_test(folder / "reset")
    ran += reset_line != "no result"
    print(f"{'reset_test':13s} {'':10s} {'pass' if reset_passed else 'FAIL'}  {reset_line}")

    failures = sum(not all(results) or not results for results in outcome.values()) + (not reset_passed)
    print(f"bench time {time.time() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(outcome) + 1}")
    return 0 if ran else 1


if __name__ == "__main__":
    started = time.time()
    try:
        sys.exit(main())
    finally:
        runtime.report(started)
