# ==============================================================================
# runner.py : builds the logic in Icarus and runs cocotb cases
# ==============================================================================

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent

CASES = ("bringup", "vref_range", "stuck_high", "stuck_low", "cold_start", "ramp", "supply_step", "dither",
         "select_order", "presets", "prbs", "drift")


def sources():
    """The RTL with its package first, then the cocotb top."""
    rtl = sorted(ROOT.glob("rtl/*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    return rtl + [TB / "zardo_bench.sv"]


def _results(xml_path):
    """Pass or fail of each test in cocotb's results file."""
    outcome = {}
    if not xml_path.exists():
        return outcome
    for case in ElementTree.parse(xml_path).iter("testcase"):
        failed = any(child.tag in ("failure", "error") for child in case)
        outcome[case.get("name")] = not failed
    return outcome


def run_cases(names, plant_file, folder, seed=1, points=None):
    """Build the RTL in `folder` and run the named cases on the plant in `plant_file`.

    `points`, a list of (temp, vdd), replaces the drift case's nine points
    around the plant's own supply. Returns {name: {"passed": bool, figure:
    value, ...}}. A case that did not run is reported as failed with its
    reason.
    """
    from cocotb_tools.runner import get_runner

    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise ValueError(f"unknown logic cases {unknown}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures_folder = folder / "figures"
    figures_folder.mkdir(exist_ok=True)
    points_file = folder / "points.json"
    for stale in list(figures_folder.glob("*.json")) + [folder / "results.xml", points_file]:
        stale.unlink(missing_ok=True)
    environment = {"ZARDO_PLANT": str(Path(plant_file).resolve()), "ZARDO_FIGURES": str(figures_folder),
                   "ZARDO_POINTS": "", "PYTHONDONTWRITEBYTECODE": "1"}
    if points is not None:
        points_file.write_text(json.dumps([[float(temp), float(vdd)] for temp, vdd in points]) + "\n")
        environment["ZARDO_POINTS"] = str(points_file)

    # cocotb hands the test process this process's sys.path
    if str(TB) not in sys.path:
        sys.path.insert(0, str(TB))

    # Under pytest the cocotb runner would exit on the first failed case
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    runner = get_runner("icarus")
    log = folder / "run.log"
    try:
        runner.build(sources=sources(), includes=[TB], hdl_toplevel="zardo_bench", build_dir=folder, always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
        runner.test(test_module="test_zardo", hdl_toplevel="zardo_bench", build_dir=folder, test_dir=folder,
                    seed=seed, log_file=log, results_xml=str(folder / "results.xml"),
                    test_filter=r"^test_zardo\.(" + "|".join(names) + r")$",
                    extra_env=environment)
    except (Exception, SystemExit) as error:     # a build or simulator failure fails every case
        return {name: {"passed": False, "error": f"{type(error).__name__}: {error}"} for name in names}
    finally:
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test

    outcome = _results(folder / "results.xml")
    report = {}
    for name in names:
        figures_file = figures_folder / f"{name}.json"
        figures = json.loads(figures_file.read_text()) if figures_file.exists() else {}
        passed = outcome.get(name)
        report[name] = {"passed": bool(passed), **figures}
        if passed is None:
            report[name]["error"] = "case did not run"
    return report


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="Run cocotb cases of the logic on one plant")
    parser.add_argument("plant")
    parser.add_argument("--folder", default="build/runs/logic/manual")
    parser.add_argument("cases", nargs="*", default=list(CASES))
    arguments = parser.parse_args()
    sys.dont_write_bytecode = True
    print(json.dumps(run_cases(arguments.cases, arguments.plant, arguments.folder), indent=1))
