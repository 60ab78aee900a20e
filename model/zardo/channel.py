# ==============================================================================
# channel.py : RLGC channels, S21 and pulse response
# ==============================================================================
"""The short and long channels: RLGC values, S-parameters and pulse response.

Each side of a pair is a single-ended 50 ohm line, and losses are quoted with
50 ohm at both ends.
"""

import math
from dataclasses import dataclass

import numpy as np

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


def lookup(which):
    """A Channel, given itself or its name."""
    if isinstance(which, Channel):
        return which
    if which not in CHANNELS:
        raise ValueError(f"unknown channel {which!r} (have {', '.join(sorted(CHANNELS))})")
    return CHANNELS[which]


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
