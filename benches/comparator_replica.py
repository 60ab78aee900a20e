#!/usr/bin/env python3
# ==============================================================================
# comparator_replica.py : comparator seeds behind the real replica
# ==============================================================================
"""Design run: the comparator bench's seeds with the inputs from zardo_replica.

    build/venv/bin/python benches/comparator_replica.py --corner ss_0v665_100c --seeds 8 --out FOLDER

The deck is benches/decks/comparator_mux.sp with its copy of the trim path
replaced by zardo_replica in trim mode and zardo_bias at the corner's swing
code, RCAL on zq and VREF through 1 kohm, as in the lane. Clock, load,
mismatch draws and searches are those of benches/comparator.py.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import comparator  # noqa: E402
from zardo import codes as code_words, plant  # noqa: E402
from zardo_sim import kit, spice  # noqa: E402

# Codes the blocks bench calibrates
CODES = {"ss_0v665_100c": {"term": 59, "swing": 104},
         "tt_0v700_25c":  {"term": 27, "swing": 64}}
WIDTHS = code_words.WIDTHS


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def code_lines(name, value):
    lines = []
    for bit in reversed(range(WIDTHS[name])):
        level = "{vdd}" if value >> bit & 1 else "0"
        lines += [f"V{name}{bit}  {name}{bit}  0  {level}", f"Cw{name}{bit} {name}{bit}  0  {{2f*wire*cscale}}"]
    return lines


def replica_path(codes, zq_return=0.0):
    """The lines that stand in for the fixture's trim path.

    zq_return moves RCAL's far end off vss. At vmid it removes the leakage of
    cmpp's off select gates into zq, which separates it from the kickback.
    """
    term = " ".join(f"term{bit}" for bit in reversed(range(WIDTHS["term"])))
    swing = " ".join(f"swing{bit}" for bit in reversed(range(WIDTHS["swing"])))
    lines = ["* " + "-" * 78,
             "* Replica in trim mode, bias at the calibrated swing code",
             "* " + "-" * 78,
             "Ven        en          vdd       0",
             "Vseltrim   seltrim     0         {vdd}",
             "Vselterm   selterm     0         0",
             "Vselcur    selcur      0         0"]
    lines += code_lines("term", codes["term"]) + code_lines("swing", codes["swing"])
    lines += [f"Xbias      {swing} en vbncore vbndrv vdd 0 zardo_bias",
              f"Xreplica   {term} selterm selcur seltrim zq vref cmpp cmpn vbndrv vdd 0 zardo_replica",
              f"Rcal       zq          zqreturn  {plant.RCAL:g}",
              f"Vzqreturn  zqreturn    0         {zq_return:.6g}",
              f"Vvref      vrefsource  0         {plant.VREF:g}",
              "Rvref      vrefsource  vref      1k",
              "Cpadzq     zq          0         {150f*cscale}",
              "",
              "* wire loads of zardo_tx",
              "Cwzq       zq          0         {10f*wire*cscale}",
              "Cwvref     vref        0         {1f*wire*cscale}",
              "Cwcmpp     cmpp        0         {1f*wire*cscale}",
              "Cwcmpn     cmpn        0         {1f*wire*cscale}",
              "Cwvbncore  vbncore     0         {2f*wire*cscale}",
              "Cwvbndrv   vbndrv      0         {2f*wire*cscale}",
              "Cwen       en          0         {2f*wire*cscale}",
              "Cwselterm  selterm     0         {2f*wire*cscale}",
              "Cwselcur   selcur      0         {2f*wire*cscale}",
              "Cwseltrim  seltrim     0         {2f*wire*cscale}"]
    return "\n".join(lines) + "\n\n"


def replica_deck(codes, zq_return=0.0):
    """comparator_mux.sp from its trim-path section to the differential input, replaced."""
    text = comparator.FIXTURE.read_text()
    start = text.rindex("* ----", 0, text.index("* Trim-mode input path"))
    end = text.rindex("* ----", 0, text.index("* Differential input"))
    return text[:start] + replica_path(codes, zq_return) + text[end:]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", required=True, choices=sorted(CODES))
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--seeds", type=int, default=8, help="first N seeds of the bench")
    parser.add_argument("--steps", action="store_true", help="trim steps of the sample with no mismatch too")
    parser.add_argument("--zq-return", type=float, default=0.0, help="far end of RCAL in volts")
    args = parser.parse_args(argv)

    setup = spice.Setup(args.corner)
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "comparator_replica.sp"
    deck.write_text(replica_deck(CODES[args.corner], args.zq_return))

    # The bench's runs read their deck from comparator.FIXTURE.
    comparator.FIXTURE = deck
    kit_file = folder / "kit_cells.sp"
    kit.extract([comparator.INV], kit_file, Path(os.environ["PDK_ROOT"]) / comparator.KIT_SCHEMATIC)
    nodes = comparator.operating_point(folder, setup, kit_file)
    print(f"note: vmid {nodes['xreplica.vmid']:.6f} V, cmpp {nodes['cmpp']:.6f} V, cmpn {nodes['cmpn']:.6f} V, "
          f"zq {nodes['zq']:.6f} V, vbndrv {nodes['vbndrv']:.6f} V", flush=True)

    # Sample with no mismatch
    if args.steps:
        flips = comparator.trim_steps(folder, setup, kit_file, nodes)
        comparator.report("nominal_offset_mv", -flips["c0"] * 1e3)
        lsb, span = comparator.trim_figures(flips)
        comparator.report("trim_lsb_mv", lsb * 1e3)
        comparator.report("trim_range_mv", span * 1e3)

    # Mismatch samples
    devices = comparator.comparator_devices()
    for seed in comparator.SEEDS[:args.seeds]:
        result = comparator.sample(folder, setup, kit_file, seed, comparator.mismatch(seed, devices), nodes)
        raw, residual = result["raw"], result["residual"]
        print(f"note: seed {seed}: offset {'beyond range' if raw is None else f'{raw * 1e3:+.2f} mV'}, "
              f"code {result['code']}, residual "
              f"{'beyond range' if residual is None else f'{residual * 1e3:+.3f} mV'}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"comparator_replica failed: {failure}", file=sys.stderr)
        sys.exit(1)
