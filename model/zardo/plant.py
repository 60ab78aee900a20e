# ==============================================================================
# plant.py : behavioural replica, ZQ pad and comparator
# ==============================================================================
"""What the calibration logic sees: the replica, RCAL, VREF and the comparator.

The replica leg runs from VDD to ZQ and RCAL from ZQ to VSS, so in the
termination step

    zq = vdd * g_leg / (g_leg + 1 / RCAL),   compared with vmid = vdd * 9 / 13

and g_leg, a quarter of one side's termination conductance, is linear in the
code:  g_leg(code) = term_slope * (code + term_offset) * drift.  In the swing
step the replica current is mirrored into RCAL,

    zq = mirror_ratio * cur_slope * (code + cur_offset) * drift * RCAL,   compared with VREF.

Each drift is 1 + t1 dT + t2 dT^2 + v1 dV with dT = T - 50 C and dV the
relative supply error. The comparator output is high when

    cmpp - cmpn + offset(T) - trim_volts(trim) + noise > 0,

with a sign-magnitude trim (bit 5 the sign, a set sign lowers the threshold
seen by cmpn). A high output means ZQ reads above its reference: the
termination code is too high, or the swing code is too high.
"""

import json
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from .codes import WIDTHS

RCAL = 450.0
VREF = 0.450
VMID_RATIO = 9.0 / 13.0
T_CENTRE = 50.0

TERM_BITS  = WIDTHS["term"]
SWING_BITS = WIDTHS["swing"]
TRIM_BITS  = WIDTHS["trim"]


@dataclass
class Drift:
    t1: float = 0.0         # 1/K
    t2: float = 0.0         # 1/K^2
    v1: float = 0.0         # per unit of relative supply error

    def factor(self, temp, vdd, vdd_nominal):
        dt = temp - T_CENTRE
        return 1.0 + self.t1 * dt + self.t2 * dt * dt + self.v1 * (vdd / vdd_nominal - 1.0)


@dataclass
class Plant:
    corner: str = "tt_0v700_25c"
    vdd_nominal: float = 0.700
    temp: float = 25.0      # C, where bring-up runs: the corner's own temperature

    # Termination leg, g_leg = term_slope * (code + term_offset)
    term_slope: float = 0.012 / 200.0          # S a code, 1.2% of 200 ohm
    term_offset: float = 1.0 / 0.012 - 32.0     # 200 ohm at code 32
    term_drift: Drift = None

    # Replica current, i = cur_slope * (code + cur_offset)
    cur_slope: float = 1e-3 / 128.0
    cur_offset: float = 64.0
    cur_drift: Drift = None
    mirror_ratio: float = 1.0

    # Output stage against the replica: main tap current = 8 * replica * ratio at 32 units
    replica_ratio: float = 1.0
    far_end_ohm: float = 50.0

    # Comparator
    offset_v: float = 0.0
    offset_t1: float = 0.0  # V/K
    trim_lsb_v: float = 2.0e-3
    noise_v: float = 0.0
    seed: int = 1

    def __post_init__(self):
        for name in ("term_drift", "cur_drift"):
            value = getattr(self, name)
            if value is None:
                setattr(self, name, Drift())
            elif isinstance(value, dict):
                setattr(self, name, Drift(**value))
        self._random = np.random.default_rng(self.seed)

    # --------------------------------------------------------------------------
    # Replica and pad
    # --------------------------------------------------------------------------

    def leg_conductance(self, term, temp, vdd):
        _check_code("term", term, TERM_BITS)
        return self.term_slope * (term + self.term_offset) * self.term_drift.factor(temp, vdd, self.vdd_nominal)

    def replica_current(self, swing, temp, vdd):
        _check_code("swing", swing, SWING_BITS)
        return self.cur_slope * (swing + self.cur_offset) * self.cur_drift.factor(temp, vdd, self.vdd_nominal)

    def inputs(self, select, term, swing, temp, vdd):
        """(cmpp, cmpn) for select 'trim', 'term' or 'cur'."""
        vmid = vdd * VMID_RATIO
        if select == "trim":
            return vmid, vmid
        if select == "term":
            g = self.leg_conductance(term, temp, vdd)
            return vdd * g / (g + 1.0 / RCAL), vmid
        if select == "cur":
            return self.mirror_ratio * self.replica_current(swing, temp, vdd) * RCAL, VREF
        raise ValueError(f"unknown comparator select {select!r}")

    # --------------------------------------------------------------------------
    # Comparator
    # --------------------------------------------------------------------------

    def trim_volts(self, trim):
        _check_code("trim", trim, TRIM_BITS)
        magnitude = trim & 0x1F
        return (-1.0 if trim & 0x20 else 1.0) * magnitude * self.trim_lsb_v

    def compare(self, select, term, swing, trim, temp, vdd):
        """The comparator's decision, True when cmpp reads above cmpn."""
        cmpp, cmpn = self.inputs(select, term, swing, temp, vdd)
        offset = self.offset_v + self.offset_t1 * (temp - T_CENTRE)
        noise = self._random.normal(0.0, self.noise_v) if self.noise_v > 0 else 0.0
        return bool(cmpp - cmpn + offset - self.trim_volts(trim) + noise > 0)

    # --------------------------------------------------------------------------
    # Output stage
    # --------------------------------------------------------------------------

    def side_ohm(self, term, temp, vdd):
        return 1.0 / (4.0 * self.leg_conductance(term, temp, vdd))

    def swing_vppd(self, term, swing, temp, vdd, units=32):
        """Differential peak-to-peak swing at DC into the far-end terminations."""
        current = 8.0 * self.replica_current(swing, temp, vdd) * self.replica_ratio * units / 32.0
        side = self.side_ohm(term, temp, vdd)
        return 2.0 * current * side * self.far_end_ohm / (side + self.far_end_ohm)

    # --------------------------------------------------------------------------
    # Files
    # --------------------------------------------------------------------------

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        known = {field.name for field in fields(cls)}
        unknown = set(data) - known
        if unknown:
            raise ValueError(f"{path}: unknown plant fields {sorted(unknown)}")
        return cls(**data)


def _check_code(name, value, width):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** width:
        raise ValueError(f"{name} code {value!r} does not fit {width} bits")
