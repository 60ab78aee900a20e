# ==============================================================================
# driver_runs.py : output stage, replica and bias block runs
# ==============================================================================
"""Block runs of the output stage, the replica and the swing bias, each in a
subfolder of its own, returning figures without printing them."""

import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from zardo import codes as code_words, plant, timing  # noqa: E402
from zardo_sim import spice  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

WIDTHS      = code_words.WIDTHS
LATCH_SWING = 0.32                    # static latch output, high at VDD
CLOCK_SWING = 0.30                    # static mux clock, high at VDD
RCAL        = plant.RCAL
VREF        = plant.VREF
VREF_OHM    = 1e3
TAPS0       = code_words.presets()["taps0"]
REPLICA     = 0.15                    # replica current over the main tap's at code 32
MIRROR      = 5 / 6                   # zq current over the replica's
CHANNEL     = "channels/zardo_channel_short.sp"

# Replica mismatch: threshold offset of 15 mV for one fin over sqrt(nfin)
MISMATCH_SIGMA_V = 15e-3
MISMATCH_SEEDS   = (11, 23, 37, 41, 53, 67, 79, 83, 97, 101, 113, 127, 131, 149, 151, 163)


def mux_settings(top=ROOT / "circuits" / "zardo_tx.sp"):
    """Each tap mux's instance parameters (pre-driver current, trim) as the lane's top sets them."""
    text = Path(top).read_text()
    found = {}
    for tap in ("pre", "main", "post"):
        line = re.search(rf"^xmux{tap}\b.*\bzardo_mux_cml\b(.*)$", text, re.M | re.I)
        if not line:
            raise ValueError(f"{top} has no xmux{tap} instance of zardo_mux_cml")
        found[tap] = line[1].strip()
    return found


class Deck:
    """Lines of one deck body, with the control block kept apart. A temperature
    given here replaces the corner's for every analysis of the deck."""

    def __init__(self, temp=None):
        self.lines, self.control = [], []
        self.plain_newton = False
        if temp is not None:
            self.control.append(f"option temp={float(temp):g}")

    def add(self, *lines):
        self.lines.extend(lines)

    def run(self, *lines):
        self.control.extend(lines)

    def body(self):
        # Source stepping straight away: plain Newton and gmin stepping fail on
        # these blocks and cost about eight times as long before it is reached.
        steps = [] if self.plain_newton else ["option noopiter gminsteps=0"]
        return "\n".join(self.lines + [".control", "set num_threads=1"] + steps + self.control + [".endc"])


def run_deck(deck, folder, name, setup, **options):
    """Run a deck. Source stepping fails now and then on one operating point of
    a long deck at a random code, so a failed deck is run once more, whole,
    with plain Newton and gmin stepping first (as NAME_retry)."""
    try:
        return spice.run(deck.body(), folder, name, setup, **options)
    except spice.SimulationError:
        if deck.plain_newton:
            raise
    deck.plain_newton = True
    deck.control.insert(0, "option gminsteps=10")
    return spice.run(deck.body(), folder, f"{name}_retry", setup, **options)


def bit_names(name):
    return [f"{name}{bit}" for bit in reversed(range(WIDTHS[name]))]


def code_lines(name, prefix=""):
    """Static code lines at {vdd} or 0, one a bit, read from the deck params NAMEk."""
    return [f"v{prefix}{net} {prefix}{net} 0 {{vdd*{prefix}{net}}}" for net in bit_names(name)]


def alter_code(name, value, vdd, prefix=""):
    """Control lines that set a code's sources to a new value."""
    if not 0 <= value < 2 ** WIDTHS[name]:
        raise ValueError(f"{name} code {value} does not fit {WIDTHS[name]} bits")
    return [f"alter v{prefix}{net} dc = {vdd if value >> bit & 1 else 0}"
            for bit, net in zip(reversed(range(WIDTHS[name])), bit_names(name))]


def code_params(**values):
    """Bit parameters of each named code at its width."""
    params = {}
    for name, value in values.items():
        params |= spice.code_params(name, value, WIDTHS[name])
    return params


def preset_params(preset):
    params = {}
    for tap in ("main", "post", "pre"):
        params.update(spice.code_params(tap, preset[tap], WIDTHS[tap]))
    return params


def check_preset(name, preset):
    if set(preset) != {"main", "post", "pre"}:
        raise ValueError(f"preset {name} needs main, post and pre")
    for tap, value in preset.items():
        if not 0 <= value < 2 ** WIDTHS[tap]:
            raise ValueError(f"preset {name}: {tap} {value} out of range")
    if preset["post"] > 15 or preset["pre"] > 7 or sum(preset.values()) > 48:
        raise ValueError(f"preset {name} {preset} exceeds 15 post or 7 pre units, or 48 in all")


# ------------------------------------------------------------------------------
# Stage behind its bias and pre-drivers, into its load
# ------------------------------------------------------------------------------

def data_lines(tap, bit):
    """Static latch levels on both inputs of a tap's mux, so the clock phase does not matter."""
    high, low = ("{vdd}", f"{{vdd-{LATCH_SWING}}}") if bit else (f"{{vdd-{LATCH_SWING}}}", "{vdd}")
    return [f"vd{tap}p d{tap}p 0 {high}", f"vd{tap}n d{tap}n 0 {low}"]


def alter_data(tap, bit, vdd):
    high, low = (vdd, vdd - LATCH_SWING) if bit else (vdd - LATCH_SWING, vdd)
    return [f"alter vd{tap}p dc = {high:.6g}", f"alter vd{tap}n dc = {low:.6g}"]


def driver_nets(prefix="", pads=("txp", "txn")):
    """Nets of a zardo_driver instance in port order, its codes named with prefix."""
    codes = bit_names("pre") + bit_names("main") + bit_names("post") + bit_names("term")
    return (["prep", "pren", "mainp", "mainn", "postp", "postn"] + [prefix + net for net in codes]
            + list(pads) + ["vbndrv", "vdd", "0"])


def stage(deck, supply="{vdd}", bit=1):
    """Supply, bias, pre-drivers and output stage (instance xdrv) with pads,
    channel and far end. supply is the source's value, static by default,
    and bit the static data on every tap."""
    deck.add(f"vsup vdd 0 {supply}", "ven en vdd 0")
    deck.add(*code_lines("swing"))
    deck.add("xbias " + " ".join(bit_names("swing")) + " en vbncore vbndrv vdd 0 zardo_bias")
    pre_drivers(deck, bit)

    # Output stage
    for tap in ("pre", "main", "post", "term"):
        deck.add(*code_lines(tap))
    deck.add("xdrv " + " ".join(driver_nets()) + " zardo_driver")
    deck.add("cwtxp txp 0 {10f*wire*cscale}", "cwtxn txn 0 {10f*wire*cscale}",
             "cpadp txp 0 {150f*cscale}", "cpadn txn 0 {150f*cscale}")
    deck.add("xchannel txp txn rxp rxn zardo_channel_short",
             "cfarp rxp 0 {150f*cscale}", "cfarn rxn 0 {150f*cscale}",
             "rfarp rxp vdd 50", "rfarn rxn vdd 50")


def pre_drivers(deck, bit=1):
    """The three taps' muxes and pre-drivers on vbncore, data static at bit,
    into the stage's gate nets (prep .. postn) with their wire loads."""
    # Pre-drivers, clock static with ckp high. Each tap's enable is a NOR of
    # its code lines and an inverter, so a tap set to zero by an alter of its
    # code is off as in the lane. Behavioural enables stopped source stepping
    # or left a source's node 0.2 mV off.
    deck.add("vckp ckp 0 {vdd}", f"vckn ckn 0 {{vdd-{CLOCK_SWING}}}")
    settings = mux_settings()
    for tap in ("pre", "main", "post"):
        bits = bit_names(tap)
        stack = ["vdd"] + [f"zs{tap}{index}" for index in range(1, len(bits))] + [f"zero{tap}"]
        for index, bit in enumerate(bits):
            deck.add(f"nz{tap}p{index} {stack[index + 1]} {bit} {stack[index]} vdd pmos_slvt l=20n nfin=2",
                     f"nz{tap}n{index} zero{tap} {bit} 0 0 nmos_slvt l=20n nfin=2")
        deck.add(f"nen{tap}p en{tap} zero{tap} vdd vdd pmos_slvt l=20n nfin=2",
                 f"nen{tap}n en{tap} zero{tap} 0 0 nmos_slvt l=20n nfin=2")
        deck.add(*data_lines(tap, bit))
        deck.add(f"xmux{tap} d{tap}p d{tap}n d{tap}p d{tap}n ckp ckn {tap}p {tap}n en{tap} vbncore vdd 0 "
                 f"zardo_mux_cml {settings[tap]}")
        deck.add(f"cw{tap}p {tap}p 0 {{3f*wire*cscale}}", f"cw{tap}n {tap}n 0 {{3f*wire*cscale}}")


def forced_copy(deck):
    """A second stage on the same gates and bias with its pads held by sources
    (fp, fn) and codes of its own (prefix f). Held at the pad voltages that the
    real load sets, it gives the stage's own admittance at that operating point
    with the channel and far end taken out."""
    for tap in ("pre", "main", "post", "term"):
        deck.add(*code_lines(tap, "f"))
    deck.add("xfrc " + " ".join(driver_nets("f", ("fp", "fn"))) + " zardo_driver")
    deck.add("vfp fp 0 dc {vdd-0.1} ac 0", "vfn fn 0 dc {vdd-0.1} ac 0")


def forced_params(preset, term):
    params = {}
    for tap in ("main", "post", "pre"):
        params.update({"f" + key: value for key, value in spice.code_params(tap, preset[tap], WIDTHS[tap]).items()})
    params.update({"f" + key: value for key, value in spice.code_params("term", term, WIDTHS["term"]).items()})
    return params


# ------------------------------------------------------------------------------
# Tap pairs and unit tails, from the netlist
# ------------------------------------------------------------------------------

Device = namedtuple("Device", "name tap drain source op")


def cell_text(setup):
    """The cells that a run uses: signoff's netlist, or circuits/ outside it."""
    return Path(setup.netlist_path).read_text() if setup.under_signoff else spice.design_netlist()


def subcircuit(text, cell):
    """(ports, {device: nodes and model}) of one subcircuit, with continuation
    lines joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*$", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    starts = [index for index, card in enumerate(cards)
              if card.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise ValueError(f"the netlist holds {len(starts)} definitions of {cell}")
    words = cards[starts[0]].split()
    ports = [word.lower() for word in words[2:] if "=" not in word]
    devices = {}
    for card in cards[starts[0] + 1:]:
        if card.lower().startswith(".ends"):
            return ports, devices
        devices[card.split()[0].lower()] = [word.lower() for word in card.split()[1:]]
    raise ValueError(f"{cell} has no .ends")


def output_devices(text, instance="xdrv", nets=None):
    """Tap pairs and unit tails of a zardo_driver instance, with nodes as the deck names them."""
    nets = driver_nets() if nets is None else nets
    ports, cards = subcircuit(text, "zardo_driver")
    if len(ports) != len(nets):
        raise ValueError(f"zardo_driver has {len(ports)} ports, the instance {len(nets)} nets")
    mapping = dict(zip(ports, nets))
    pads = {port for port in ports if mapping[port] in nets[-5:-3]}

    def node(name):
        return mapping.get(name, f"{instance}.{name}")

    pairs, others = [], []
    for name, words in cards.items():
        if not name.startswith("n") or len(words) < 5 or not words[4].startswith("nmos"):
            continue
        drain, source = words[0], words[2]
        device = Device(name, None, node(drain), node(source), f"@n.{instance}.{name}")
        if drain in pads:
            taps = [tap for tap in ("main", "post", "pre") if name[1:].startswith(tap)]
            if len(taps) != 1:
                raise ValueError(f"pair device {name} of zardo_driver names no tap")
            pairs.append(device._replace(tap=taps[0]))
        else:
            others.append(device)

    # A unit tail hangs from a pair's common source. Its gate is switched
    # between vbn and vss, so the gate does not name it.
    sources = {device.source for device in pairs} - {"0"}
    tails = [device for device in others if device.drain in sources]
    for tap in ("main", "post", "pre"):
        if not any(device.tap == tap for device in pairs):
            raise ValueError(f"zardo_driver has no pair device of the {tap} tap")
    if not tails:
        raise ValueError("zardo_driver has no unit tail under a tap pair")
    return {"pairs": pairs, "tails": tails}


def operating_lines(devices, tag):
    """Control lines that print each device's ids, gm, gds and Vds after an op."""
    lines = []
    for device in devices:
        label = f"{device.name}_{tag}"
        source = "0" if device.source == "0" else f"v({device.source})"
        lines += [f"let vds = v({device.drain}) - {source}", f'echo "vds_{label} = $&vds"']
        lines += [f'echo "{quantity}_{label} = $&{device.op}[{quantity}]"' for quantity in ("ids", "gm", "gds")]
    return lines


def operating_points(found, devices, tag, name):
    """{device: {ids, gm, gds, vds}} as printed by operating_lines."""
    points = {}
    for device in devices:
        values = {}
        for quantity in ("ids", "gm", "gds", "vds"):
            key = f"{quantity}_{device.name}_{tag}"
            if key not in found or not math.isfinite(found[key]):
                raise spice.SimulationError(f"{name} printed no {key}")
            values[quantity] = found[key]
        points[device.name] = values
    return points


def tap_current(points, devices, taps=("main", "post", "pre")):
    """Sum of the drain currents of the pair devices of the given taps."""
    chosen = [device.name for device in devices["pairs"] if device.tap in taps]
    if not chosen:
        raise ValueError(f"no pair device of {taps}")
    return sum(points[name]["ids"] for name in chosen)


def unit_error_pct(currents, units, unit):
    """Signed error of the tap current against units times the unit current, the
    state of larger magnitude when several are given."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size == 0 or not np.all(np.isfinite(currents)):
        raise ValueError("unit error needs a list of finite currents")
    if units <= 0 or not math.isfinite(unit) or unit <= 0:
        raise ValueError(f"unit error needs positive units and unit current, got {units} and {unit}")
    errors = 100 * (currents / (units * unit) - 1)
    return float(errors[np.argmax(np.abs(errors))])


def conducting_minima(states, devices, threshold):
    """Smallest gm/gds and Vds of the pair devices and of the tails that carry
    more than threshold, over the given states' operating points."""
    found = {}
    for group in ("pairs", "tails"):
        ratios, drops = [], []
        for points in states:
            for device in devices[group]:
                point = points[device.name]
                if point["ids"] > threshold:
                    if point["gds"] <= 0:
                        raise ValueError(f"{device.name} has gds {point['gds']}")
                    ratios.append(point["gm"] / point["gds"])
                    drops.append(point["vds"])
        if not ratios:
            raise ValueError(f"no device of the {group} conducts")
        found[group] = (min(ratios), min(drops))
    return found


def largest_presets(presets):
    """The presets of most named units, every one of them when several tie."""
    most = max(sum(preset.values()) for preset in presets.values())
    return [name for name, preset in presets.items() if sum(preset.values()) == most]


# ------------------------------------------------------------------------------
# Output stage at DC: rout in every data state, branches, swing, de-emphasis
# ------------------------------------------------------------------------------

# Steady bits carry one data value on every tap. In the transition bits post
# and pre carry the other, so every tap pulls the same pad: the lowest level.
STATES  = (("d", 1), ("d", 0), ("t", 1), ("t", 0))
SIDES   = (("fp", "p"), ("fn", "n"))
BITS    = {"d": "steady", "t": "transition"}
PRESETS = ("taps0", "short", "long")


def set_state(kind, state, vdd):
    other = state if kind == "d" else 1 - state
    return alter_data("main", state, vdd) + alter_data("post", other, vdd) + alter_data("pre", other, vdd)


def low_side(tag):
    """The pad that every tap pulls in a transition bit."""
    return "n" if tag.endswith("1") else "p"


def held_point(tag):
    """Operating point of the real stage, its pads printed and held on the copy."""
    return ["op", "let vp = v(txp)", "let vn = v(txn)", f'echo "pad_p_{tag} = $&vp"',
            f'echo "pad_n_{tag} = $&vn"', "alter vfp dc = $&vp", "alter vfn dc = $&vn"]


# One linear sweep from 1 kHz to 12.5 GHz in 0.5 GHz steps holds both Nyquist
# frequencies as points (8.0000004 GHz for 8), so every frequency shares the
# operating point of one ac.
HIGH_SWEEP  = "ac lin 26 1k 12.5g"
HIGH_POINTS = {"g8": (16, 8e9), "g12": (25, 12.5e9)}
HIGH_HZ_TOL = 1e6


def stage_admittance(deck, pad, tag, high=False):
    """Small-signal conductance into one held pad of the copy at 1 kHz, printed
    as g_TAG, and with high also its real part at 8 and 12.5 GHz as g8_TAG and
    g12_TAG, with each point's frequency as hz8_TAG and hz12_TAG."""
    other = "fn" if pad == "fp" else "fp"
    deck.run(f"alter v{pad} ac = 1", f"alter v{other} ac = 0")
    if not high:
        deck.run("ac lin 1 1k 1k", f"let g_{tag} = -real(i(v{pad}))", f'echo "g_{tag} = $&g_{tag}"')
        return
    deck.run(HIGH_SWEEP, f"let conductance = -real(i(v{pad}))", "let hertz = real(frequency)",
             f"let g_{tag} = conductance[0]", f'echo "g_{tag} = $&g_{tag}"')
    for name, (index, _) in HIGH_POINTS.items():
        hertz = "hz" + name[1:]
        deck.run(f"let {name}_{tag} = conductance[{index}]", f"let {hertz}_{tag} = hertz[{index}]",
                 f'echo "{name}_{tag} = $&{name}_{tag}"', f'echo "{hertz}_{tag} = $&{hertz}_{tag}"')


def paired_admittance(deck, tag):
    """Both held pads' conductance at 1 kHz from one ac, printed as g_p_TAG and g_n_TAG."""
    deck.run("alter vfp acmag = 1", "alter vfp acphase = 0", "alter vfn acmag = 1", "alter vfn acphase = 90",
             "ac lin 1 1k 1k", f"let g_p_{tag} = -real(i(vfp))", f"let g_n_{tag} = -imag(i(vfn))",
             f'echo "g_p_{tag} = $&g_p_{tag}"', f'echo "g_n_{tag} = $&g_n_{tag}"')

    # An alter of ac leaves the phase, so it must go back for stage_admittance.
    deck.run("alter vfn acphase = 0")


def driver_deck(setup, preset, devices, temp=None):
    """One preset in every data state: each side's conductance at DC and at
    8 GHz, the branches at the transition bits, and the pair and tail devices'
    operating points."""
    vdd = setup.vdd
    deck = Deck(temp)
    stage(deck)
    forced_copy(deck)
    for kind, state in STATES:
        tag = f"{kind}{state}"
        deck.run(*set_state(kind, state, vdd), *held_point(tag))
        deck.run(*operating_lines(devices["pairs"] + devices["tails"], tag))
        for pad, side in SIDES:
            stage_admittance(deck, pad, f"{side}_{tag}", high=True)

        # Branches: the low pad's conductance with the copy's taps off
        if kind == "t":
            for tap in ("pre", "main", "post"):
                deck.run(*alter_code(tap, 0, vdd, "f"))
            stage_admittance(deck, "f" + low_side(tag), f"off_{tag}")
            for tap in ("pre", "main", "post"):
                deck.run(*alter_code(tap, preset[tap], vdd, "f"))
    return deck


def need(found, key, name):
    if key not in found or not math.isfinite(found[key]):
        raise spice.SimulationError(f"{name} printed no {key}")
    return found[key]


def read_driver(found, devices, name):
    """Resistances by (state tag, side), branches, pads and device operating points of one preset."""
    rout, rout_8ghz, rout_12ghz = {}, {}, {}
    for kind, state in STATES:
        tag = f"{kind}{state}"
        for _, side in SIDES:
            low = need(found, f"g_{side}_{tag}", name)
            high = {}
            for point, (_, hertz) in HIGH_POINTS.items():
                if abs(need(found, f"hz{point[1:]}_{side}_{tag}", name) - hertz) > HIGH_HZ_TOL:
                    raise spice.SimulationError(f"{name}: the ac point {point} of {side}_{tag} is not at "
                                                f"{hertz / 1e9:g} GHz")
                high[point] = need(found, f"{point}_{side}_{tag}", name)
            if low <= 0 or min(high.values()) <= 0:
                raise spice.SimulationError(f"{name}: {side}_{tag} has a conductance of {low} S, "
                                            f"{high['g8']} S at 8 GHz and {high['g12']} S at 12.5 GHz")
            rout[tag, side], rout_8ghz[tag, side], rout_12ghz[tag, side] = 1 / low, 1 / high["g8"], 1 / high["g12"]
    taps = [need(found, f"g_{low_side(tag)}_{tag}", name) - need(found, f"g_off_{tag}", name) for tag in ("t1", "t0")]
    if min(taps) <= 0:
        raise spice.SimulationError(f"{name}: the taps lowered the pad conductance")
    pads = {f"pad_{side}_{kind}{state}": need(found, f"pad_{side}_{kind}{state}", name)
            for kind, state in STATES for side in "pn"}
    points = {f"{kind}{state}": operating_points(found, devices["pairs"] + devices["tails"], f"{kind}{state}", name)
              for kind, state in STATES}
    return {"rout": rout, "rout_8ghz": rout_8ghz, "rout_12ghz": rout_12ghz,
            "branch_kohm": [1e-3 / value for value in taps],
            "pads": pads, "points": points}


def deemph_deck(setup, devices, presets, temp=None):
    """Post code p = 0..15 with main 32 - p: differential level of steady and
    transition bits. The pair currents of every transition bit, and of the
    other points of unit_points, are printed as ids_DEVICE_uINDEX."""
    vdd = setup.vdd
    deck = Deck(temp)
    stage(deck)
    deck.run(*alter_code("pre", 0, vdd), *alter_data("pre", 1, vdd), *alter_data("main", 1, vdd))
    points = unit_points(presets)
    for post in range(16):
        deck.run(*alter_code("main", 32 - post, vdd), *alter_code("post", post, vdd))
        for kind, bit in (("steady", 1), ("transition", 0)):
            deck.run(*alter_data("post", bit, vdd), "op", "let level = v(txp) - v(txn)",
                     f'echo "level_{kind}_{post} = $&level"')
        deck.run(*current_lines(devices, f"u{points.index((32 - post, post, 0))}"))

    # Points past the scan, every tap pulling the same pad
    deck.run(*alter_data("pre", 0, vdd))
    for index, (main, post, pre) in enumerate(points):
        if index < 16:
            continue
        deck.run(*alter_code("main", main, vdd), *alter_code("post", post, vdd), *alter_code("pre", pre, vdd),
                 "op", *current_lines(devices, f"u{index}"))
    return deck


# ------------------------------------------------------------------------------
# Units of every code at its transition level
# ------------------------------------------------------------------------------

LOWEST_UNITS = 48                     # units in all of the largest preset, the lowest pad level
PRE_MAIN     = 41                     # main code under the pre sweep, 48 units with pre 7


def unit_points(presets):
    """(main, post, pre) of the unit sweep, each judged in its transition bit:
    the de-emphasis scan (main 32 - p, post p, so main 17 to 32), every main
    code above 32 up to the largest preset's with post filling the level to
    48 units, and every pre code under main 41."""
    largest = max(preset["main"] for preset in presets.values())
    if not 32 <= largest <= LOWEST_UNITS:
        raise ValueError(f"the largest preset's main code {largest} lies outside 32 to {LOWEST_UNITS}")
    points = [(32 - post, post, 0) for post in range(16)]
    points += [(main, min(15, LOWEST_UNITS - main), 0) for main in range(33, largest + 1)]
    points += [(PRE_MAIN, 0, pre) for pre in range(1, 8)]
    return points


def current_lines(devices, tag):
    """Control lines that print each tap pair device's drain current after an op."""
    return [f'echo "ids_{device.name}_{tag} = $&{device.op}[ids]"' for device in devices["pairs"]]


def unit_errors(points, currents, unit):
    """Signed error in percent of each tap's current against its code times the
    unit, for every tap whose code is not zero: [(main, post, pre, tap, error)].
    currents[index][tap] is the tap's current at points[index]."""
    if len(points) != len(currents) or not points:
        raise ValueError("unit errors need one set of tap currents for each point")
    if not math.isfinite(unit) or unit <= 0:
        raise ValueError(f"unit errors need a positive unit current, got {unit}")
    found = []
    for point, taps in zip(points, currents):
        for tap, code in zip(("main", "post", "pre"), point):
            if code == 0:
                continue
            if tap not in taps or not math.isfinite(taps[tap]):
                raise ValueError(f"no finite {tap} current at {point}")
            found.append((*point, tap, 100 * (taps[tap] / (code * unit) - 1)))
    return found


def worst_unit_error(errors):
    """The row of unit_errors of largest magnitude, the first of equal ones."""
    if not errors:
        raise ValueError("no unit error to judge")
    return max(errors, key=lambda row: abs(row[4]))


def deemphasis(steady, transition):
    """De-emphasis in dB for each post code, its extremes and its reversals, from the
    differential DC levels steady and transition of the same post codes."""
    steady = np.asarray(steady, dtype=float)
    transition = np.asarray(transition, dtype=float)
    if steady.shape != transition.shape or steady.ndim != 1 or steady.size < 2:
        raise ValueError("de-emphasis needs two level lists of the same length")
    if not np.all(np.isfinite(steady)) or not np.all(np.isfinite(transition)):
        raise ValueError("de-emphasis levels must be finite")
    if np.any(steady == 0) or np.any(transition == 0) or np.any(np.sign(steady) != np.sign(transition)):
        raise ValueError("steady and transition levels must be non-zero and of one sign")
    db = 20 * np.log10(transition / steady)
    rounded = [round(float(value), 2) + 0.0 for value in db]
    reversals = int(np.sum(np.diff(db) <= 0))
    return {"deemph_db": rounded, "deemph_min_db": min(rounded), "deemph_max_db": max(rounded),
            "deemph_reversals": reversals}


def swing_of(pads):
    """Differential swing 2|V(txp) - V(txn)| at one state, checked against the other within 1%."""
    first = 2 * abs(pads["pad_p_d1"] - pads["pad_n_d1"])
    second = 2 * abs(pads["pad_p_d0"] - pads["pad_n_d0"])
    if not (math.isfinite(first) and math.isfinite(second)) or first <= 0:
        raise ValueError("swing levels must be finite and non-zero")
    if abs(first - second) > 0.01 * max(first, second):
        raise ValueError(f"swing differs between data states: {first * 1e3:.1f} and {second * 1e3:.1f} mVppd")
    return first


def state_order():
    """(state tag, side) in the order of rout_ohm within a preset."""
    return [(f"{kind}{state}", side) for kind, state in STATES for side in "pn"]


def state_label(preset, tag, side):
    return f"{preset} {BITS[tag[0]]} data {tag[1]} tx{side}"


def driver_rows(folder, setup, term, swing, presets, temp=None):
    """Output resistance in every data state, branches, preset unit error, swing,
    de-emphasis and the devices' operating points at DC. rout_ohm runs taps0,
    short and long in turn, each in state_order."""
    folder = Path(folder) / "driver"
    if set(presets) != set(PRESETS):
        raise ValueError("presets needs taps0, short and long")
    for name, preset in presets.items():
        check_preset(name, preset)
    if presets["taps0"] != TAPS0:
        raise ValueError(f"taps0 must be {TAPS0}")
    params = code_params(term=term, swing=swing)
    devices = output_devices(cell_text(setup))

    results = {}
    for name in PRESETS:
        preset = presets[name]
        text = run_deck(driver_deck(setup, preset, devices, temp), folder, f"driver_{name}", setup,
                        includes=[CHANNEL], params=params | preset_params(preset) | forced_params(preset, term))
        results[name] = read_driver(spice.values(text), devices, f"driver_{name}")

    text = run_deck(deemph_deck(setup, devices, presets, temp), folder, "driver_deemph", setup, includes=[CHANNEL],
                    params=params | preset_params(TAPS0))
    found = spice.values(text)
    try:
        steady = [found[f"level_steady_{post}"] for post in range(16)]
        transition = [found[f"level_transition_{post}"] for post in range(16)]
    except KeyError as missing:
        raise spice.SimulationError(f"driver_deemph printed no {missing}") from None
    points = unit_points(presets)
    sweep = []
    for index in range(len(points)):
        drains = {device.name: {"ids": need(found, f"ids_{device.name}_u{index}", "driver_deemph")}
                  for device in devices["pairs"]}
        sweep.append({tap: tap_current(drains, devices, (tap,)) for tap in ("main", "post", "pre")})

    try:
        swing_v = swing_of(results["taps0"]["pads"])
        rows = deemphasis(steady, transition)
        steady_main = [tap_current(results["taps0"]["points"][tag], devices, ("main",)) for tag in ("d1", "d0")]
        unit = float(np.mean(steady_main)) / TAPS0["main"]
        errors = [unit_error_pct([tap_current(results[name]["points"][tag], devices) for tag in ("t1", "t0")],
                                 sum(presets[name].values()), unit) for name in PRESETS]
        units = unit_errors(points, sweep, unit)
        worst_unit = worst_unit_error(units)
        largest = largest_presets(presets)
        minima = conducting_minima([results[name]["points"][tag] for name in largest for tag in ("t1", "t0")],
                                   devices, unit / 2)
    except ValueError as problem:
        raise spice.SimulationError(f"driver runs: {problem}") from None

    states = [(name, tag, side, results[name]["rout"][tag, side], results[name]["rout_8ghz"][tag, side],
               results[name]["rout_12ghz"][tag, side]) for name in PRESETS for tag, side in state_order()]
    with open(folder / "rout_states.csv", "w") as table:
        table.write("preset,bits,data,side,rout_ohm,rout_8ghz_ohm,rout_12g5_ohm\n")
        for name, tag, side, low, high, highest in states:
            table.write(f"{name},{BITS[tag[0]]},{tag[1]},tx{side},{low:.4f},{high:.4f},{highest:.4f}\n")
    with open(folder / "units.csv", "w") as table:
        table.write("main,post,pre,tap,error_pct\n")
        for main, post, pre, tap, error in units:
            table.write(f"{main},{post},{pre},{tap},{error:.4f}\n")
    rows |= {
        "rout_ohm": [state[3] for state in states],
        "rout_8ghz_ohm": [state[4] for state in states],
        "rout_12g5_ohm": [state[5] for state in states],
        "rout_states": states,
        "unit_error_pct": worst_unit[4],
        "unit_worst": worst_unit,
        "branch_kohm": min(value for name in results for value in results[name]["branch_kohm"]),
        "swing_mvppd": swing_v * 1e3,
        "unit_current_ua": unit * 1e6,
        "preset_unit_error_pct": errors,
        "largest_presets": largest,
        "largest_low_pad_mv": min(min(results[name]["pads"]["pad_n_t1"], results[name]["pads"]["pad_p_t0"])
                                  for name in largest) * 1e3,
        "tap_pair_gm_gds_min": minima["pairs"][0],
        "tap_pair_vds_min_mv": minima["pairs"][1] * 1e3,
        "tail_gm_gds_min": minima["tails"][0],
        "tail_vds_min_mv": minima["tails"][1] * 1e3,
    }
    return rows


# ------------------------------------------------------------------------------
# Replica sweeps for the calibration plant
# ------------------------------------------------------------------------------

def replica_bench(deck):
    """Bias and replica with RCAL and VREF, codes and selects as sources."""
    deck.add("vsup vdd 0 {vdd}", "ven en vdd 0")
    deck.add(*code_lines("swing"), *code_lines("term"))
    deck.add("vselterm selterm 0 0", "vselcur selcur 0 0", "vseltrim seltrim 0 0")
    deck.add("xbias " + " ".join(bit_names("swing")) + " en vbncore vbndrv vdd 0 zardo_bias")
    deck.add("xrep " + " ".join(bit_names("term")) + " selterm selcur seltrim zq vref cmpp cmpn vbndrv vdd 0 "
             "zardo_replica")
    deck.add(f"rcal zq 0 {RCAL}", f"vvref vrefsource 0 {VREF}", f"rvref vrefsource vref {VREF_OHM:g}",
             "ccmpp cmpp 0 5f", "ccmpn cmpn 0 5f", "cpadzq zq 0 {150f*cscale}")


def code_steps(name, codes, vdd):
    """Control lines that walk a code source through codes, altering only the bits that change."""
    previous = None
    for code in codes:
        lines = []
        for bit, net in zip(reversed(range(WIDTHS[name])), bit_names(name)):
            level = code >> bit & 1
            if previous is None or level != (previous >> bit & 1):
                lines.append(f"alter v{net} dc = {vdd if level else 0:.6g}")
        previous = code
        yield code, lines


def sweep_point(deck, index, temp, vdd, term, term_codes, swing_codes):
    """Control lines of one (temp, vdd) point: the term codes with selterm high,
    then the swing codes with selcur high."""
    deck.run(f"option temp={temp:g}", f"alter vsup dc = {vdd:.6g}", f"alter ven dc = {vdd:.6g}",
             "alter vselcur dc = 0", f"alter vselterm dc = {vdd:.6g}", *alter_code("swing", 64, vdd))
    for code, lines in code_steps("term", term_codes, vdd):
        deck.run(*lines, "op", f'echo "p{index}_term_{code} = $&v(zq)"')
    deck.run("op", f'echo "p{index}_vmid = $&v(xrep.vmid)"')
    deck.run("alter vselterm dc = 0", f"alter vselcur dc = {vdd:.6g}",
             *alter_code("term", term if term is not None else 32, vdd))
    for code, lines in code_steps("swing", swing_codes, vdd):
        deck.run(*lines, "op", f'echo "p{index}_cur_{code} = $&v(zq)"')


def sweep_deck(points, term, codes):
    deck = Deck()
    replica_bench(deck)
    for index, (temp, vdd) in enumerate(points):
        sweep_point(deck, index, temp, vdd, term, *codes[index])
    return deck


def retry_deck(points, term, missing):
    """Each point that failed, again from its own fresh operating point with
    ngspice's full fallbacks (plain Newton, gmin stepping, source stepping)."""
    deck = Deck()
    replica_bench(deck)
    deck.plain_newton = True
    deck.run("option gminsteps=10")
    for index, kind, code in missing:
        temp, vdd = points[index]
        deck.run("reset")
        if kind == "term":
            sweep_point(deck, index, temp, vdd, term, [code], [])
        else:
            sweep_point(deck, index, temp, vdd, term, [], [code])
    return deck


def replica_sweeps(folder, setup, temps, vdds, term=None, plan=None, name="replica_sweeps"):
    """ZQ against the term and swing codes at each (temp, vdd), for the plant fit.

    plan = {(temp, vdd): (term codes, swing codes)} runs those codes alone, and a
    code not run reads NaN."""
    folder = Path(folder) / name
    if plan is None:
        plan = {(float(temp), float(vdd)): (range(64), range(128)) for temp in temps for vdd in vdds}
    points = [(float(temp), float(vdd)) for temp, vdd in plan]
    codes = [(sorted(set(term_codes)), sorted(set(swing_codes))) for term_codes, swing_codes in plan.values()]
    if not points:
        raise ValueError("replica_sweeps needs at least one temperature and one supply")
    params = code_params(term=32, swing=64)
    wanted = [(index, "term", code) for index in range(len(points)) for code in codes[index][0]]
    wanted += [(index, "cur", code) for index in range(len(points)) for code in codes[index][1]]
    try:
        found = spice.values(spice.run(sweep_deck(points, term, codes).body(), folder, name, setup, params=params))
    except spice.SimulationError:
        found = spice.values((folder / f"{name}.log").read_text())
    missing = [key for key in wanted if f"p{key[0]}_{key[1]}_{key[2]}" not in found]
    if missing:
        found |= spice.values(spice.run(retry_deck(points, term, missing).body(), folder, f"{name}_retry",
                                        setup, params=params))
    data = {}
    for index, point in enumerate(points):
        term_zq, cur_zq = np.full(64, np.nan), np.full(128, np.nan)
        try:
            for code in codes[index][0]:
                term_zq[code] = found[f"p{index}_term_{code}"]
            for code in codes[index][1]:
                cur_zq[code] = found[f"p{index}_cur_{code}"]
            vmid = found[f"p{index}_vmid"]
        except KeyError as missing_key:
            raise spice.SimulationError(f"{name} printed no {missing_key}") from None
        data[point] = {"term_zq": term_zq, "cur_zq": cur_zq, "vmid": vmid}
    return data


def search_code(measured, reference):
    """The logic's successive approximation on a swept measure: from the top bit
    down, a bit is kept while the measure at the trial code reads below the reference."""
    measured = np.asarray(measured, dtype=float)
    width = int(round(math.log2(measured.size)))
    if measured.ndim != 1 or measured.size != 2 ** width or width < 1 or not np.all(np.isfinite(measured)):
        raise ValueError("a swept measure needs 2^n finite values")
    code = 0
    for bit in reversed(range(width)):
        trial = code | 1 << bit
        if measured[trial] < reference:
            code = trial
    return code


# ------------------------------------------------------------------------------
# Replica against the output stage
# ------------------------------------------------------------------------------

REPLICA_PATH = ("xrep.npair", "xrep.nrsw", "xrep.nrt")
MAIN_PATH    = ("xdrv.nmainfp", "xdrv.nmainfn", "xdrv.nmsw5", "xdrv.nmt5")

# The replica's current through its copies of both main pairs
REPLICA_CURRENT = "@n.xrep.npair[ids] + @n.xrep.npairl[ids]"


def swing_replica(deck):
    """The replica in the swing step on the stage's term code lines and vbndrv, into RCAL."""
    deck.add("vselterm selterm 0 0", "vselcur selcur 0 {vdd}", "vseltrim seltrim 0 0",
             "xrep " + " ".join(bit_names("term")) + " selterm selcur seltrim zq vref cmpp cmpn vbndrv vdd 0 "
             "zardo_replica",
             f"rcal zq 0 {RCAL}", f"vvref vrefsource 0 {VREF}", f"rvref vrefsource vref {VREF_OHM:g}",
             "ccmpp cmpp 0 5f", "ccmpn cmpn 0 5f", "cpadzq zq 0 {150f*cscale}")


def replica_deck(setup, temp=None):
    """Output stage at main 32 with the taps at zero into its load, beside the
    replica in the swing step on the same vbndrv, into RCAL."""
    deck = Deck(temp)
    stage(deck)
    swing_replica(deck)
    deck.run(*alter_data("main", 1, setup.vdd))
    return deck


def main_current(setup):
    """The main tap's current as an expression of its pair devices' ids."""
    return " + ".join(f"{device.op}[ids]" for device in output_devices(cell_text(setup))["pairs"]
                      if device.tap == "main")


def ratio_lines(main, tag="", solve=True):
    return (["op"] if solve else []) + [
            f"let ireplica = {REPLICA_CURRENT}",
            f"let imain = {main}",
            "let iin = -@n.xrep.nmin[ids]",
            "let iout = -@n.xrep.nmout[ids]",
            f"let output_error = 100*(ireplica/({REPLICA}*imain) - 1)",
            f"let mirror_error = 100*(iout/({MIRROR:.12g}*iin) - 1)",
            f'echo "replica_to_output_pct_error{tag} = $&output_error"',
            f'echo "mirror_ratio_pct_error{tag} = $&mirror_error"',
            f'echo "zq_v{tag} = $&v(zq)"']


def replica_rows(folder, setup, term, swing, temp=None):
    folder = Path(folder) / "replica"
    deck = replica_deck(setup, temp)
    deck.run(*ratio_lines(main_current(setup)))
    params = preset_params(TAPS0) | code_params(term=term, swing=swing)
    text = run_deck(deck, folder, "replica_ratio", setup, includes=[CHANNEL], params=params)
    found = spice.values(text)
    rows = {}
    for name in ("mirror_ratio_pct_error", "replica_to_output_pct_error"):
        if name not in found:
            raise spice.SimulationError(f"replica_ratio printed no {name}")
        rows[name] = found[name]
    return rows


# ------------------------------------------------------------------------------
# Swing DAC range
# ------------------------------------------------------------------------------

def dac_range_deck(setup, swing, temp=None):
    """Main tap current with taps at zero at swing code 0, the working code and
    the top code, behind the real bias and pre-drivers, into the load."""
    vdd = setup.vdd
    main = main_current(setup)
    deck = Deck(temp)
    stage(deck)
    deck.run(*alter_data("main", 1, vdd))
    for code in (0, swing, 2 ** WIDTHS["swing"] - 1):
        deck.run(*alter_code("swing", code, vdd), "op",
                 f"let imain = {main}", f'echo "imain_{code} = $&imain"')
    return deck


def dac_range(bottom, working, top):
    """(low, high): the currents at the ends of the code range over that at the working code."""
    currents = np.array([bottom, working, top], dtype=float)
    if not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise ValueError(f"DAC currents must be finite and positive, got {currents}")
    if not bottom <= working <= top or not bottom < top:
        raise ValueError(f"DAC currents do not rise with code: {currents}")
    return bottom / working, top / working


def dac_range_rows(folder, setup, term, swing, temp=None):
    folder = Path(folder) / "dac_range"
    top = 2 ** WIDTHS["swing"] - 1
    params = preset_params(TAPS0) | code_params(term=term, swing=swing)
    found = spice.values(run_deck(dac_range_deck(setup, swing, temp), folder, "dac_range", setup,
                                  includes=[CHANNEL], params=params))
    try:
        low, high = dac_range(found["imain_0"], found[f"imain_{swing}"], found[f"imain_{top}"])
    except KeyError as missing:
        raise spice.SimulationError(f"dac_range printed no {missing}") from None
    except ValueError as problem:
        raise spice.SimulationError(f"dac_range: {problem}") from None
    return {"swing_dac_low_ratio": low, "swing_dac_high_ratio": high}


def mismatch_draws(seed, devices):
    """Threshold offsets of one seed: MISMATCH_SIGMA_V / sqrt(nfin) for each (name, nfin), in order."""
    generator = np.random.default_rng(seed)
    return {name: float(generator.normal(0.0, MISMATCH_SIGMA_V / math.sqrt(nfin))) for name, nfin in devices}


def instance_fins(setup, names):
    """The fin count of each named instance, read from the cells that the run uses."""
    text = cell_text(setup)
    fins = {}
    for name in names:
        cell, device = {"xrep": "zardo_replica", "xdrv": "zardo_driver"}[name.split(".")[0]], name.split(".")[1]
        body = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.M | re.S | re.I)
        line = body and re.search(rf"^{device}\s.*?\bnfin=(\d+)", body.group(0), re.M | re.I)
        if not line:
            raise spice.SimulationError(f"no fin count for {name}")
        fins[name] = int(line.group(1))
    return fins


def mismatch_rows(folder, setup, term, swing, temp=None, seeds=MISMATCH_SEEDS):
    """Worst replica-to-output ratio error over the seeds, with a threshold
    offset of MISMATCH_SIGMA_V / sqrt(nfin) on every device of the replica's
    current path and of the main tap."""
    folder = Path(folder) / "mismatch"
    names = REPLICA_PATH + MAIN_PATH
    fins = instance_fins(setup, names)
    draws = {seed: mismatch_draws(seed, [(name, fins[name]) for name in names]) for seed in seeds}
    params = preset_params(TAPS0) | code_params(term=term, swing=swing)

    # An instance parameter that the model ignored would pass silently, so a
    # 100 mV offset on the replica tail must move its current first.
    deck = replica_deck(setup, temp)
    main = main_current(setup)
    deck.run(*ratio_lines(main, "_nominal"))
    deck.run("alter @n.xrep.nrt[delvtrand] = 0.1", "op", 'echo "probe_current = $&@n.xrep.nrt[ids]"',
             "alter @n.xrep.nrt[delvtrand] = 0", "op", 'echo "probe_reference = $&@n.xrep.nrt[ids]"')
    whole = replica_deck(setup, temp)
    whole.control = list(deck.control)
    for seed in seeds:
        whole.run(*seed_lines(draws[seed]), *ratio_lines(main, f"_seed{seed}"))
    try:
        found = spice.values(run_deck(whole, folder, "replica_mismatch", setup, includes=[CHANNEL], params=params))
    except spice.SimulationError:
        found = seeds_alone(folder, setup, temp, deck, draws, params, main)
    if "probe_current" not in found or "probe_reference" not in found:
        raise spice.SimulationError("replica_mismatch printed no delvtrand probe")
    if abs(found["probe_current"] / found["probe_reference"] - 1) < 0.05:
        raise spice.SimulationError("a 100 mV delvtrand moved the replica tail by under 5%: the model ignores it")
    keys = ["replica_to_output_pct_error_nominal"] + [f"replica_to_output_pct_error_seed{seed}" for seed in seeds]
    for key in keys:
        if key not in found:
            raise spice.SimulationError(f"replica_mismatch printed no {key}")

    # The systematic ratio error is held by replica_rows, so the mismatch row
    # is each seed's departure from the same deck without offsets.
    errors = [found[key] - found[keys[0]] for key in keys[1:]]
    return {"replica_mismatch_pct": worst_magnitude(errors), "replica_mismatch_seeds": len(errors)}


def seed_lines(draws):
    return [f"alter @n.{name}[delvtrand] = {value:.6e}" for name, value in draws.items()]


def seeds_alone(folder, setup, temp, nominal, draws, params, main):
    """Every seed in a deck of its own, after the whole mismatch deck failed
    twice: one operating point that fails to converge after the previous
    seed's offsets stops the whole deck, so each seed starts afresh here.
    A seed that still fails stops the row."""
    found = spice.values(run_deck(nominal, folder, "replica_mismatch_nominal", setup, includes=[CHANNEL],
                                  params=params))
    for seed, values in draws.items():
        deck = replica_deck(setup, temp)
        deck.run(*seed_lines(values), *ratio_lines(main, f"_seed{seed}"))
        found |= spice.values(run_deck(deck, folder, f"replica_mismatch_seed{seed}", setup, includes=[CHANNEL],
                                       params=params))
    return found


def worst_magnitude(values):
    """The value of largest magnitude, returned as that magnitude."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst_magnitude needs a list of finite values")
    return float(np.max(np.abs(values)))


# ------------------------------------------------------------------------------
# Termination tracking step
# ------------------------------------------------------------------------------

# The step across the middle of the range switches all six bits, the worst case
STEP_CODES  = (32, 31)
STEP_AT     = (0.3e-9, 1.5e-9)        # down, then back up
STEP_STOP   = 2.7e-9
STEP_EDGE   = 15e-12                  # code lines from the logic's flip-flops


def term_step_deck(setup, temp=None):
    """Static data at main 32, taps at zero; the term code lines step 32 to 31 and back."""
    vdd = setup.vdd
    deck = Deck(temp)
    stage(deck)
    high, low = STEP_CODES
    first, second = STEP_AT
    sources = []
    for bit, net in zip(reversed(range(WIDTHS["term"])), bit_names("term")):
        a, b = (vdd if high >> bit & 1 else 0), (vdd if low >> bit & 1 else 0)
        sources.append(f"vstep{net} {net} 0 pwl(0 {a} {first:.6g} {a} {first + STEP_EDGE:.6g} {b} "
                       f"{second:.6g} {b} {second + STEP_EDGE:.6g} {a})")
    deck.lines = [line for line in deck.lines if not line.startswith("vterm")] + sources
    saved = ["v(txp)", "v(txn)"] + [f"v(xdrv.tb{bit})" for bit in range(WIDTHS["term"])]
    deck.add(".save " + " ".join(saved), f".tran 1p {STEP_STOP:.6g} 0 2p")
    deck.run("set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
             "wrdata term_step.dat " + " ".join(saved))
    return deck


def switching_spread(t, waves, level, start, stop):
    """Spread of the first crossing of level by each wave within [start, stop), refusing
    a wave that does not cross exactly once."""
    times = []
    for wave in waves:
        edges = timing.all_crossings(t, wave, level)
        edges = edges[(edges >= start) & (edges < stop)]
        if edges.size != 1:
            raise ValueError(f"a code line crosses {edges.size} times in its window, not once")
        times.append(edges[0])
    return float(max(times) - min(times))


def largest_excursion(t, level, start, stop):
    """Largest departure of a level from its value at start, over [start, stop), in % of that value."""
    t = np.asarray(t, dtype=float)
    level = np.asarray(level, dtype=float)
    if t.shape != level.shape or t.size < 2 or not np.all(np.diff(t) > 0):
        raise ValueError("the waveform needs increasing times and one level per time")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("the window lies outside the waveform")
    reference = float(np.interp(start, t, level))
    if reference == 0 or not np.isfinite(reference):
        raise ValueError("the level at the window start is zero")
    window = (t >= start) & (t < stop)
    return float(100 * np.max(np.abs(level[window] - reference)) / abs(reference))


def term_step_rows(folder, setup, term, temp=None):
    """Spread of the code lines' switching times and the level's excursion in a
    32 to 31 and a 31 to 32 step, at swing code 64. The calibrated term code
    is checked, but the step is always the one across the middle of the range."""
    if not 0 <= term < 64:
        raise ValueError(f"term code {term} does not fit 6 bits")
    folder = Path(folder) / "term_step"
    params = preset_params(TAPS0) | code_params(term=STEP_CODES[0], swing=64)
    spice.run(term_step_deck(setup, temp).body(), folder, "term_step", setup, includes=[CHANNEL], params=params)
    table = spice.read_table(folder / "term_step.dat")
    t = table["time"]
    lines = [table[f"v(xdrv.tb{bit})"] for bit in range(WIDTHS["term"])]
    level = table["v(txp)"] - table["v(txn)"]
    spreads, dips = [], []
    for index, at in enumerate(STEP_AT):
        stop = STEP_AT[index + 1] if index + 1 < len(STEP_AT) else STEP_STOP
        try:
            spreads.append(switching_spread(t, lines, setup.vdd / 2, at, stop))
            dips.append(largest_excursion(t, level, at, stop))
        except ValueError as problem:
            raise spice.SimulationError(f"term_step: {problem}") from None
    return {"term_step_spread_ps": max(spreads) * 1e12, "term_step_dip_pct": max(dips)}
