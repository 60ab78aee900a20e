# ==============================================================================
# channel.py : RLGC channels, S21 and ngspice ladders
# ==============================================================================
"""The short and long channels: RLGC values, S-parameters, pulse response and ladders.

Each side of a pair is a single-ended 50 ohm line, and losses are quoted with
50 ohm at both ends.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from zardo import spice

Z0 = 50.0
F_REFERENCE = 8e9                                 # Nyquist frequency at 16 Gb/s
DIELECTRIC_BAND = (2 * math.pi * 1e6, 1e12)       # rad/s, flat loss tangent in between


# ------------------------------------------------------------------------------
# Per-unit-length values
# ------------------------------------------------------------------------------

def _check(owner, name, value, positive=False):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{owner}: {name} is missing or not a number")
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise ValueError(f"{owner}: {name} must be a finite {'positive' if positive else 'non-negative'} number")


@dataclass(frozen=True)
class Line:
    """One single-ended line, SI units per metre."""

    r_dc: float           # ohm/m
    r_skin: float         # ohm/m at 1 GHz, rising as sqrt(f)
    inductance: float     # H/m, outside the conductor
    capacitance: float    # F/m at 8 GHz
    tan_delta: float      # at 8 GHz, flat over DIELECTRIC_BAND

    def __post_init__(self):
        for name in ("r_dc", "r_skin", "tan_delta"):
            _check("line", name, getattr(self, name))
        for name in ("inductance", "capacitance"):
            _check("line", name, getattr(self, name), positive=True)

    @staticmethod
    def _spread(omega):
        """Djordjevic-Sarkar dispersion of the dielectric, 1 at dc and 0 at infinite frequency."""
        low, high = DIELECTRIC_BAND
        return np.log((high + 1j * omega) / (low + 1j * omega)) / np.log(high / low)

    def _dielectric(self):
        """Capacitance at infinite frequency and the dispersive part, from the 8 GHz values."""
        spread = self._spread(2 * math.pi * F_REFERENCE)
        dispersive = self.tan_delta * self.capacitance / -spread.imag
        return self.capacitance - dispersive * spread.real, dispersive

    @property
    def c_infinity(self):
        return self._dielectric()[0]

    def impedance(self, f):
        """Series impedance per metre: dc resistance, skin effect with its equal internal reactance, inductance."""
        f = np.asarray(f, dtype=float)
        skin = self.r_skin * np.sqrt(f / 1e9) * (1 + 1j)
        return self.r_dc + skin + 2j * np.pi * f * self.inductance

    def admittance(self, f):
        """Shunt admittance per metre of a causal dielectric with a flat loss tangent."""
        omega = 2 * np.pi * np.asarray(f, dtype=float)
        c_infinity, dispersive = self._dielectric()
        return 1j * omega * (c_infinity + dispersive * self._spread(omega))

    def propagation(self, f):
        return np.sqrt(self.impedance(f) * self.admittance(f))

    def characteristic(self, f):
        return np.sqrt(self.impedance(f) / self.admittance(f))


@dataclass(frozen=True)
class Trace:
    line: Line
    length: float         # m
    sections: int         # lumped sections of its ngspice ladder

    def __post_init__(self):
        if not isinstance(self.line, Line):
            raise ValueError("trace: line is missing")
        _check("trace", "length", self.length, positive=True)
        if not isinstance(self.sections, int) or isinstance(self.sections, bool) or self.sections < 1:
            raise ValueError("trace: sections must be a positive integer")


@dataclass(frozen=True)
class Connector:
    """Series L/2, shunt C, series L/2."""

    inductance: float     # H, both halves together
    capacitance: float    # F

    def __post_init__(self):
        _check("connector", "inductance", self.inductance)
        _check("connector", "capacitance", self.capacitance)


@dataclass(frozen=True)
class Channel:
    name: str
    about: str
    parts: tuple

    def __post_init__(self):
        if not self.name or not isinstance(self.parts, tuple) or not self.parts:
            raise ValueError("channel: name and parts are required")
        if not all(isinstance(part, (Trace, Connector)) for part in self.parts):
            raise ValueError(f"channel {self.name}: parts must be traces and connectors")

    @property
    def subcircuit(self):
        return f"zardo_channel_{self.name}"

    @property
    def delay(self):
        """Delay at 8 GHz, s."""
        total = 0.0
        for part in self.parts:
            if isinstance(part, Trace):
                beta = part.line.propagation(F_REFERENCE).imag
                total += beta * part.length / (2 * math.pi * F_REFERENCE)
            else:
                total += math.sqrt(part.inductance * part.capacitance)
        return total


# ------------------------------------------------------------------------------
# The two channels
# ------------------------------------------------------------------------------

# FR4-class stripline, 127 um (5 mil) wide in half-ounce copper, between planes.
# The eps_eff of 4.0 gives 133.4 pF/m at 50 ohm and 6.67 ns/m of delay.
BOARD = Line(
    r_dc        = 8.0,         # 1 / (5.8e7 S/m * 127 um * 17 um)
    r_skin      = 40.0,        # 8.3 mohm/sq at 1 GHz over both faces, plus the return in the planes
    inductance  = 333.6e-9,    # 50 ohm squared times the capacitance
    capacitance = 133.4e-12,   # sqrt(4.0) / (50 ohm * c)
    tan_delta   = 0.02,        # standard FR4 at the Nyquist frequency
)

# Package to package on the same board, 4 inches of trace for 4 dB at 8 GHz
SHORT = Channel("short", "package-to-package route, 4 dB at 8 GHz", (
    Trace(BOARD, length=0.1007, sections=6),
))

# The connector acts as a 76 ohm section of 9 ps. On its own it returns -15 dB
# at 8 GHz and -12 dB at 16 GHz. It sits 10 cm from the transmitter, and the
# far trace makes up the rest of the 14 dB.
LONG = Channel("long", "board trace with a connector, 14 dB at 8 GHz", (
    Trace(BOARD, length=0.1000, sections=6),
    Connector(inductance=0.70e-9, capacitance=0.12e-12),
    Trace(BOARD, length=0.2489, sections=14),
))

CHANNELS = {channel.name: channel for channel in (SHORT, LONG)}
TARGET_LOSS_DB = {"short": 4.0, "long": 14.0}


# ------------------------------------------------------------------------------
# S-parameters from ABCD matrices
# ------------------------------------------------------------------------------

def _series(impedance):
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.array([[one, impedance], [zero, one]])


def _shunt(admittance):
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.array([[one, zero], [admittance, one]])


def _cascade(first, second):
    return np.einsum("ij...,jk...->ik...", first, second)


def trace_abcd(trace, f):
    # The dc limit is taken at 1 Hz, where the line is a series resistance.
    f = np.maximum(np.asarray(f, dtype=float), 1.0)
    angle = trace.line.propagation(f) * trace.length
    impedance = trace.line.characteristic(f)
    return np.array([[np.cosh(angle), impedance * np.sinh(angle)],
                     [np.sinh(angle) / impedance, np.cosh(angle)]])


def connector_abcd(connector, f):
    omega = 2 * np.pi * np.asarray(f, dtype=float) + 0j
    half = _series(0.5j * omega * connector.inductance)
    return _cascade(_cascade(half, _shunt(1j * omega * connector.capacitance)), half)


def abcd(channel, f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    total = _series(np.zeros(f.shape, dtype=complex))
    for part in channel.parts:
        step = trace_abcd(part, f) if isinstance(part, Trace) else connector_abcd(part, f)
        total = _cascade(total, step)
    return total


def s_parameters(channel, f):
    """S11 and S21 with 50 ohm at both ports."""
    (a, b), (c, d) = abcd(channel, f)
    denominator = a + b / Z0 + c * Z0 + d
    return (a + b / Z0 - c * Z0 - d) / denominator, 2 / denominator


def s21(channel, f):
    return s_parameters(channel, f)[1]


def loss_db(channel, f):
    return -20 * np.log10(np.abs(s21(channel, f)))


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def trapezoid(t, start, width, edge, amplitude=1.0):
    """A pulse of the given width at half height with linear edges."""
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    return amplitude * (rise - fall)


def pulse_response(channel, source, dt):
    """Far-end voltage for an open-circuit source voltage behind 50 ohm, into 50 ohm.

    The source is sampled at dt from t = 0 and must be long enough for the
    response to settle inside it; it is padded to twice its length against wrap.
    """
    source = np.asarray(source, dtype=float)
    size = 1 << int(math.ceil(math.log2(2 * len(source))))
    f = np.fft.rfftfreq(size, dt)
    return np.fft.irfft(np.fft.rfft(source, size) * s21(channel, f) / 2, size)[:len(source)]


# ------------------------------------------------------------------------------
# Ladder fit
# ------------------------------------------------------------------------------
# With the bulk delay moved into a T line, the ladder's own L and C are too
# small for R << wL and G << wC. A ladder holding the physical R and G would
# then move far from 50 ohm and lose much more than the line, so each section
# instead takes half of the line's attenuation in series R-L branches and half
# in their dual shunt R-C branches. The ladder stays at 50 ohm at every
# frequency, and its attenuation and residual phase follow the line's skin
# (sqrt f) and dielectric (f) loss together. The dc resistance stays in series.

FIT_BAND = (100e6, 40e9)                          # Hz, fitted
POLES = np.geomspace(50e6, 300e9, 8)              # Hz, the top ones keep G ~ f up to 40 GHz


@dataclass(frozen=True)
class LossFit:
    t_line: float         # s/m, lossless delay moved to the T line
    t_ladder: float       # s/m, delay left in the ladder's own L and C
    gains: tuple          # Np/m of each pole, reached above it
    poles: tuple          # Hz


def fit_line(line):
    """Fit gamma - jw t_line - r_dc / 2 Z0 with first-order high-pass terms and a delay."""
    f = np.geomspace(*FIT_BAND, 54)
    omega = 2 * np.pi * f
    t_line = math.sqrt(line.inductance * line.c_infinity)
    target = line.propagation(f) - 1j * omega * t_line - line.r_dc / (2 * Z0)
    columns = [(1j * f / pole) / (1 + 1j * f / pole) for pole in POLES] + [1j * omega * 1e-12]
    matrix = np.array(columns).T
    solution, _ = nnls(np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag]))
    return LossFit(t_line, float(solution[-1]) * 1e-12, tuple(map(float, solution[:-1])), tuple(map(float, POLES)))


# ------------------------------------------------------------------------------
# ngspice subcircuits
# ------------------------------------------------------------------------------

RULE = "* " + "=" * 78


def _number(value):
    return f"{value:.6e}"


def _trace_subcircuits(prefix, trace, fit):
    """Series and shunt cells of one section, and the half shunt cell for the ends."""
    scale = trace.length / trace.sections
    branches = [(gain * scale, 2 * math.pi * pole) for gain, pole in zip(fit.gains, fit.poles) if gain > 0]

    series = [f".subckt {prefix}_series in out",
              f"r0    in   s0   {_number(trace.line.r_dc * scale)}"]
    node = "s0"
    for index, (gain, omega) in enumerate(branches, 1):
        after = "out" if index == len(branches) and fit.t_ladder == 0 else f"s{index}"
        series += [f"r{index:<4d} {node:<4s} {after:<4s} {_number(Z0 * gain)}",
                   f"l{index:<4d} {node:<4s} {after:<4s} {_number(Z0 * gain / omega)}"]
        node = after
    if fit.t_ladder > 0:
        series.append(f"l0    {node:<4s} out  {_number(Z0 * fit.t_ladder * scale)}")
    series.append(f".ends {prefix}_series")

    shunts = []
    for name, share in (("shunt", 1.0), ("end", 0.5)):
        cell = [f".subckt {prefix}_{name} node"]
        if fit.t_ladder > 0:
            cell.append(f"c0    node 0    {_number(share * fit.t_ladder * scale / Z0)}")
        for index, (gain, omega) in enumerate(branches, 1):
            cell += [f"r{index:<4d} node p{index:<3d} {_number(Z0 / (share * gain))}",
                     f"c{index:<4d} p{index:<3d} 0    {_number(share * gain / (Z0 * omega))}"]
        cell.append(f".ends {prefix}_{name}")
        shunts.append(cell)
    return series, *shunts


def netlist(channel):
    """The channel's subcircuit file, as text."""
    lines = [RULE, f"* {channel.subcircuit}.sp : {channel.name} channel, RLGC ladder and T lines", RULE,
             "* Generated by model/zardo/channel.py from its RLGC values; not edited by hand.",
             f"* {channel.about[0].upper()}{channel.about[1:]}, one 50 ohm line a side, referenced to node 0.",
             "* Bench parts: no rscale or cscale.", ""]

    side = [f".subckt {channel.subcircuit}_side in out"]
    node = "in"
    for number, part in enumerate(channel.parts, 1):
        prefix = f"{channel.subcircuit}_{number}"
        end = "out" if number == len(channel.parts) else f"d{number}"
        if isinstance(part, Connector):
            lines += [f"* connector {number}: {part.inductance * 1e9:.2f} nH in two halves around "
                      f"{part.capacitance * 1e15:.0f} fF", ""]
            side += [f"lc{number}a {node} c{number} {_number(part.inductance / 2)}",
                     f"cc{number}  c{number} 0 {_number(part.capacitance)}",
                     f"lc{number}b c{number} {end} {_number(part.inductance / 2)}"]
            node = end
            continue

        fit = fit_line(part.line)
        lines += [f"* trace {number}: {part.length * 1e3:.1f} mm in {part.sections} sections, "
                  f"then {part.length * fit.t_line * 1e12:.1f} ps of lossless line", ""]
        for cell in _trace_subcircuits(prefix, part, fit):
            lines += cell + [""]

        side.append(f"x{number}e0 {node} {prefix}_end")
        for section in range(1, part.sections + 1):
            after = f"n{number}_{section}"
            side.append(f"x{number}s{section} {node} {after} {prefix}_series")
            side.append(f"x{number}p{section} {after} {prefix}_{'end' if section == part.sections else 'shunt'}")
            node = after
        side.append(f"t{number} {node} 0 {end} 0 z0=50 td={_number(part.length * fit.t_line)} rel=10")
        node = end
    side.append(f".ends {channel.subcircuit}_side")

    lines += ["* one side", *side, "",
              "* both sides",
              f".subckt {channel.subcircuit} inp inn outp outn",
              f"xp inp outp {channel.subcircuit}_side",
              f"xn inn outn {channel.subcircuit}_side",
              f".ends {channel.subcircuit}", ""]
    return "\n".join(lines)


def sections(channel):
    return sum(part.sections for part in channel.parts if isinstance(part, Trace))


def write_netlists(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for channel in CHANNELS.values():
        path = folder / f"{channel.subcircuit}.sp"
        path.write_text(netlist(channel))
        paths.append(path)
    return paths


# ------------------------------------------------------------------------------
# Ladder runs and the plot
# ------------------------------------------------------------------------------

UI = 62.5e-12
EDGE = 15e-12
PULSE_START = 100e-12


def ladder_deck(channel, stop):
    """Deck body: AC from 100 MHz to 40 GHz in 100 MHz steps, then a one-UI pulse on both sides."""
    width = UI - EDGE
    pulse = f"pulse(0 {{}} {PULSE_START * 1e12:g}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p {width * 1e12:g}p 1u)"
    return "\n".join([
        f"vsp sp 0 dc 0 ac 1 {pulse.format(1)}",
        f"vsn sn 0 dc 0 ac 1 {pulse.format(-1)}",
        "rsp sp inp 50",
        "rsn sn inn 50",
        f"xchannel inp inn outp outn {channel.subcircuit}",
        "rlp outp 0 50",
        "rln outn 0 50",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 400 100meg 40g",
        "let s21p_re = real(2 * v(outp))",
        "let s21p_im = imag(2 * v(outp))",
        "let s21n_re = real(2 * v(outn))",
        "let s21n_im = imag(2 * v(outn))",
        "wrdata ac.txt s21p_re s21p_im s21n_re s21n_im",
        f"tran 1p {stop * 1e12:.0f}p 0 1p",
        "linearize",
        "wrdata tran.txt v(outp) v(outn)",
        ".endc",
    ])


def run_ladder(channel, folder, stop=None):
    """AC and pulse runs of the committed ladder; returns (f, s21 p, s21 n, t, v p, v n)."""
    # spice.run writes the header's path as given, and ngspice runs inside the folder
    folder = Path(folder).resolve()
    stop = stop or (channel.delay + 3e-9)
    spice.run(ladder_deck(channel, stop), folder, f"ladder_{channel.name}", spice.Setup("tt_0v700_25c", circuits=False),
              includes=[f"channels/{channel.subcircuit}.sp"])
    ac = spice.read_table(folder / "ac.txt")
    tran = spice.read_table(folder / "tran.txt")
    frequency = np.real(ac["frequency"])
    return (frequency, ac["s21p_re"] + 1j * ac["s21p_im"], ac["s21n_re"] + 1j * ac["s21n_im"],
            tran["time"], tran["v(outp)"], tran["v(outn)"])


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4), dpi=100)
    colours = {"short": "tab:blue", "long": "tab:red"}
    for channel in CHANNELS.values():
        colour = colours[channel.name]
        folder = spice.ROOT / "build" / "channel_plot" / channel.name
        f, ladder_p, _, t, v_p, _ = run_ladder(channel, folder)
        model_f = np.geomspace(1e8, 40e9, 400)
        left.plot(model_f / 1e9, -loss_db(channel, model_f), color=colour, label=f"{channel.name}, model")
        left.plot(f / 1e9, 20 * np.log10(np.abs(ladder_p)), "--", color="black", lw=0.8,
                  label="ladder" if channel.name == "long" else None)

        dt = t[1] - t[0]
        model = pulse_response(channel, trapezoid(t, PULSE_START, UI, EDGE), dt)
        peak = t[np.argmax(model)]
        right.plot((t - peak) / UI, model * 1e3, color=colour, label=f"{channel.name}, model")
        right.plot((t - peak) / UI, v_p * 1e3, "--", color="black", lw=0.8,
                   label="ladder" if channel.name == "long" else None)

    left.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", xlim=(0, 40), title="Insertion loss, one side")
    left.axvline(8, color="grey", lw=0.5)
    right.set(xlabel="time from the peak (UI)", ylabel="far end (mV)", xlim=(-3, 8),
              title="Pulse response, 1 V source, 1 UI")
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel ladders, or plot them against the model.")
    parser.add_argument("outdir", nargs="?", help="folder for zardo_channel_*.sp")
    parser.add_argument("--plot", help="PNG of loss and pulse response, model and ladder")
    args = parser.parse_args(argv)
    if not args.outdir and not args.plot:
        parser.error("give a folder or --plot")
    if args.outdir:
        for path in write_netlists(args.outdir):
            print(f"wrote {path}")
    if args.plot:
        plot(args.plot)
        print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
