# ==============================================================================
# fit.py : calibration plant fitted to replica and comparator sweeps
# ==============================================================================
"""The plant of zardo.plant fitted to block runs at one process corner.

Each sweep point (temperature, supply) gives ZQ for every termination code
in the termination step and every swing code in the swing step. They are
inverted to the leg conductance and the mirrored current,

    g = zq / (RCAL (vdd - zq)),        i = zq / RCAL    (mirror ratio 1),

and each is fitted linear in code at the centre point (50 C and the nominal
supply, or the corner's own point as the benches give it) over
FIT_HALF_WIDTH codes either side of that point's calibrated code. The
comparator decides only near its crossing, and tracking keeps the code within
about a dozen LSBs of it over the ramp and the supply step, so the codes far
from it (where the switches and the DAC bend) do not set the slope. Every
point's curve is then a scale of the centre line over the same codes, and the
drift coefficients follow by least squares:

    scale(T, V) = s0 (1 + t1 dT + t2 dT^2 + v1 dV),   dT = T - 50 C, dV = V / Vnom - 1,

and s0 moves the line to 50 C and the nominal supply, where the drift is 1.
"""

import math

import numpy as np

from .corners import corners
from .plant import RCAL, SWING_BITS, T_CENTRE, TERM_BITS, VMID_RATIO, VREF, Drift, Plant

TEMPS      = (0.0, 50.0, 100.0)
VDD_RATIOS = (0.95, 1.00, 1.05)

FIT_HALF_WIDTH = 12        # codes either side of the centre point's code
MIN_CODES      = 5         # codes run in the window at every point, at the least
MIN_DRIFT      = 0.005     # over 0 to 100 C, below it the data holds no drift


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _points(vdd_nominal):
    return [(temp, round(vdd_nominal * ratio, 6)) for temp in TEMPS for ratio in VDD_RATIOS]


def _find(table, temp, vdd, what):
    for key, value in table.items():
        if not (isinstance(key, tuple) and len(key) == 2):
            raise ValueError(f"{what}: keys must be (temp, vdd), got {key!r}")
        if math.isclose(key[0], temp, abs_tol=1e-6) and math.isclose(key[1], vdd, abs_tol=1e-6):
            return value
    raise ValueError(f"{what}: no point at {temp:g} C and {vdd:.4g} V")


def _array(point, name, size, where):
    """One value a code; NaN marks a code that was not run."""
    if name not in point:
        raise ValueError(f"sweep at {where}: no {name}")
    values = np.asarray(point[name], dtype=float)
    if values.shape != (size,):
        raise ValueError(f"sweep at {where}: {name} holds {values.size} values, not {size}")
    if np.any(np.isinf(values)):
        raise ValueError(f"sweep at {where}: {name} holds infinity")
    if np.count_nonzero(np.isfinite(values)) < MIN_CODES:
        raise ValueError(f"sweep at {where}: {name} holds fewer than {MIN_CODES} codes")
    return values


def _sweep(point, vdd, where):
    """(term ZQ, current ZQ, vmid) of one sweep point, checked."""
    term = _array(point, "term_zq", 2 ** TERM_BITS, where)
    current = _array(point, "cur_zq", 2 ** SWING_BITS, where)
    vmid = float(point.get("vmid", math.nan))
    if not (math.isfinite(vmid) and 0 < vmid < vdd):
        raise ValueError(f"sweep at {where}: vmid {vmid!r} is not between 0 and vdd")
    if np.nanmin(term) <= 0 or np.nanmax(term) >= vdd or np.nanmin(current) <= 0:
        raise ValueError(f"sweep at {where}: ZQ outside 0 to vdd")
    return term, current, vmid


def _comparator_point(chosen, where):
    """One comparator point's offset and trim LSB, checked."""
    for name in ("offset_mv", "trim_lsb_mv"):
        value = chosen.get(name) if isinstance(chosen, dict) else None
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"comparator at {where}: {name} is missing or not finite")
    if chosen["trim_lsb_mv"] <= 0:
        raise ValueError(f"comparator at {where}: trim LSB must be positive")
    return chosen


def _checked(sweeps, comparator, vdd_nominal, centre):
    if not (isinstance(vdd_nominal, (int, float)) and math.isfinite(vdd_nominal) and vdd_nominal > 0):
        raise ValueError(f"vdd_nominal must be a positive voltage, got {vdd_nominal!r}")
    points = _points(vdd_nominal)
    if not any(math.isclose(temp, centre[0], abs_tol=1e-6) and math.isclose(vdd, centre[1], abs_tol=1e-6)
               for temp, vdd in points):
        points.append(tuple(centre))
    rows = []
    for temp, vdd in points:
        where = f"{temp:g} C, {vdd:.4g} V"
        term, current, vmid = _sweep(_find(sweeps, temp, vdd, "sweeps"), vdd, where)
        # The plant's comparator has an offset linear in temperature and one
        # trim LSB, and no supply term, so it is run at the nominal supply only.
        chosen = None
        if math.isclose(vdd, vdd_nominal, abs_tol=1e-6) or (temp, vdd) == tuple(centre):
            chosen = _comparator_point(_find(comparator, temp, vdd, "comparator"), where)
        rows.append((temp, vdd, term, current, vmid, chosen))
    return rows


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def _window(values, reference, size):
    """Codes within FIT_HALF_WIDTH of the first code run whose ZQ reaches the reference."""
    reached = np.flatnonzero(np.isfinite(values) & (values >= reference))
    centre = int(reached[0]) if reached.size else size - 1
    first = max(0, min(centre - FIT_HALF_WIDTH, size - 1 - 2 * FIT_HALF_WIDTH))
    return np.arange(first, min(size, first + 2 * FIT_HALF_WIDTH + 1))


def _line(codes, values):
    """(slope, offset) of values = slope * (code + offset)."""
    slope, intercept = np.polyfit(codes, values, 1)
    if not slope > 0:
        raise ValueError("swept ZQ does not rise with code")
    return float(slope), float(intercept / slope)


def _drift(points, scales, vdd_nominal):
    """(size at 50 C and nominal supply, Drift) by least squares from the scale of each point."""
    dt = np.array([temp - T_CENTRE for temp, _ in points])
    dv = np.array([vdd / vdd_nominal - 1 for _, vdd in points])
    matrix = np.column_stack([np.ones_like(dt), dt, dt ** 2, dv])
    (size, t1, t2, v1), *_ = np.linalg.lstsq(matrix, np.asarray(scales), rcond=None)
    return float(size), Drift(float(t1 / size), float(t2 / size), float(v1 / size))


def _fit_quantity(rows, values_of, centre, vdd_nominal, reference_of, size):
    """Line at the centre point, drift from all points, and the residual in LSBs."""
    codes = _window(values_of(centre, raw=True), reference_of(centre), size)
    codes = codes[np.all([np.isfinite(values_of(row)[codes]) for row in rows], axis=0)]
    if codes.size < MIN_CODES:
        raise ValueError(f"only {codes.size} codes of the fit window were run at every point")
    slope, offset = _line(codes, values_of(centre)[codes])
    line = slope * (codes + offset)

    points, scales = [], []
    for row in rows:
        values = values_of(row)[codes]
        points.append(row[:2])
        scales.append(float(values @ line / (line @ line)))
    at_centre, drift = _drift(points, scales, vdd_nominal)
    slope, line = slope * at_centre, line * at_centre

    worst = 0.0
    for (temp, vdd), row in zip(points, rows):
        factor = drift.factor(temp, vdd, vdd_nominal)
        worst = max(worst, float(np.max(np.abs(values_of(row)[codes] / factor - line)) / slope))
    return slope, offset, drift, worst, codes


def drift_span(drift, vdd_nominal):
    """Largest change of the drift factor over 0 to 100 C at nominal supply."""
    factors = [drift.factor(temp, vdd_nominal, vdd_nominal) for temp in np.linspace(0, 100, 101)]
    return max(factors) - min(factors)


def _bring_up_temp(corner):
    """The corner's own temperature, or the plant's default for a corner not in the table."""
    try:
        return float(corners()[corner]["temp"])
    except (KeyError, OSError):
        return Plant.temp


def plant_from_sweeps(corner, vdd_nominal, sweeps, comparator, centre=None):
    """(Plant, residual): the fitted plant and the worst fit error in LSBs,
    {"term": ..., "swing": ...}, over the fitted codes of every point.

    The line is fitted at `centre`, (temp, vdd), by default 50 C and the
    nominal supply. The benches put it at the corner's own temperature and
    supply, where bring-up runs, so that the codes there come from a line
    and not from its drift.
    """
    centre = (T_CENTRE, vdd_nominal) if centre is None else (float(centre[0]), float(centre[1]))
    rows = _checked(sweeps, comparator, vdd_nominal, centre)
    centre_row = next(row for row in rows if math.isclose(row[0], centre[0], abs_tol=1e-6)
                      and math.isclose(row[1], centre[1], abs_tol=1e-6))

    def conductance(row, raw=False):
        _, vdd, term, _, _, _ = row
        return term if raw else term / (RCAL * (vdd - term))

    def current(row, raw=False):
        zq = row[3]
        return zq if raw else zq / RCAL

    term_slope, term_offset, term_drift, term_residual, term_codes = _fit_quantity(
        rows, conductance, centre_row, vdd_nominal, lambda row: row[4], 2 ** TERM_BITS)
    cur_slope, cur_offset, cur_drift, cur_residual, cur_codes = _fit_quantity(
        rows, current, centre_row, vdd_nominal, lambda row: VREF, 2 ** SWING_BITS)

    spans = {"term": drift_span(term_drift, vdd_nominal), "swing": drift_span(cur_drift, vdd_nominal)}
    if max(spans.values()) < MIN_DRIFT:
        raise ValueError(f"sweeps hold no drift: termination {spans['term'] * 100:.3g}% and swing "
                         f"{spans['swing'] * 100:.3g}% over 0 to 100 C, below {MIN_DRIFT * 100:g}%")

    # Comparator: offset and its slope in temperature at nominal supply
    nominal = [(row[0], row[5]) for row in rows if math.isclose(row[1], vdd_nominal, abs_tol=1e-6)]
    temps = np.array([temp for temp, _ in nominal])
    offsets = np.array([chosen["offset_mv"] for _, chosen in nominal]) * 1e-3
    offset_t1, offset_centre = np.polyfit(temps - T_CENTRE, offsets, 1)
    trim_lsb = float(np.mean([row[5]["trim_lsb_mv"] for row in rows if row[5] is not None])) * 1e-3

    plant = Plant(corner=corner, vdd_nominal=vdd_nominal, temp=_bring_up_temp(corner),
                  term_slope=term_slope, term_offset=term_offset, term_drift=term_drift,
                  cur_slope=cur_slope, cur_offset=cur_offset, cur_drift=cur_drift, mirror_ratio=1.0,
                  offset_v=float(offset_centre), offset_t1=float(offset_t1), trim_lsb_v=trim_lsb)
    residual = {"term": term_residual, "swing": cur_residual,
                "term_codes": (int(term_codes[0]), int(term_codes[-1])),
                "swing_codes": (int(cur_codes[0]), int(cur_codes[-1]))}
    return plant, residual


def plant_at_point(corner, vdd_nominal, sweep, comparator, point):
    """(Plant, residual) fitted at one (temp, vdd) alone, with no drift, for a
    bring-up that runs at that point and nowhere else (a row's temperature end).

    Each line is fitted over every code run within FIT_HALF_WIDTH of the
    point's own crossing, and the comparator's offset and LSB are the point's
    own: the plant then holds at that point and says nothing of any other.
    """
    if not (isinstance(vdd_nominal, (int, float)) and math.isfinite(vdd_nominal) and vdd_nominal > 0):
        raise ValueError(f"vdd_nominal must be a positive voltage, got {vdd_nominal!r}")
    temp, vdd = float(point[0]), float(point[1])
    where = f"{temp:g} C, {vdd:.4g} V"
    term, zq, vmid = _sweep(sweep, vdd, where)
    comparator = _comparator_point(comparator, where)

    def fitted(raw, values, reference):
        codes = _window(raw, reference, raw.size)
        codes = codes[np.isfinite(values[codes])]
        if codes.size < MIN_CODES:
            raise ValueError(f"only {codes.size} codes of the fit window were run at {where}")
        slope, offset = _line(codes, values[codes])
        worst = float(np.max(np.abs(values[codes] - slope * (codes + offset))) / slope)
        return slope, offset, worst, codes

    term_slope, term_offset, term_residual, term_codes = fitted(term, term / (RCAL * (vdd - term)), vmid)
    cur_slope, cur_offset, cur_residual, cur_codes = fitted(zq, zq / RCAL, VREF)
    plant = Plant(corner=corner, vdd_nominal=vdd_nominal, temp=temp,
                  term_slope=term_slope, term_offset=term_offset, term_drift=Drift(),
                  cur_slope=cur_slope, cur_offset=cur_offset, cur_drift=Drift(), mirror_ratio=1.0,
                  offset_v=float(comparator["offset_mv"]) * 1e-3, offset_t1=0.0,
                  trim_lsb_v=float(comparator["trim_lsb_mv"]) * 1e-3)
    residual = {"term": term_residual, "swing": cur_residual,
                "term_codes": (int(term_codes[0]), int(term_codes[-1])),
                "swing_codes": (int(cur_codes[0]), int(cur_codes[-1]))}
    return plant, residual


# ------------------------------------------------------------------------------
# Plant to sweeps, and the codes it calls for
# ------------------------------------------------------------------------------

def sweeps_from_plant(plant, temps=TEMPS, vdd_ratios=VDD_RATIOS):
    """The sweeps and comparator figures that a plant gives, at every point."""
    sweeps, comparator = {}, {}
    for temp in temps:
        for ratio in vdd_ratios:
            vdd = round(plant.vdd_nominal * ratio, 6)
            term = [plant.inputs("term", code, 0, temp, vdd)[0] for code in range(2 ** TERM_BITS)]
            current = [plant.inputs("cur", 0, code, temp, vdd)[0] for code in range(2 ** SWING_BITS)]
            sweeps[(temp, vdd)] = {"term_zq": np.array(term), "cur_zq": np.array(current), "vmid": vdd * VMID_RATIO}
            offset = plant.offset_v + plant.offset_t1 * (temp - T_CENTRE)
            comparator[(temp, vdd)] = {"offset_mv": offset * 1e3, "trim_lsb_mv": plant.trim_lsb_v * 1e3}
    return sweeps, comparator


def ideal_swing_code(plant, temp, vdd):
    """The continuous swing code at which the mirrored current puts ZQ at VREF."""
    current = VREF / (RCAL * plant.mirror_ratio)
    return current / (plant.cur_slope * plant.cur_drift.factor(temp, vdd, plant.vdd_nominal)) - plant.cur_offset


def ideal_term_code(plant, temp, vdd):
    """The continuous termination code at which ZQ sits at vmid."""
    conductance = VMID_RATIO / ((1 - VMID_RATIO) * RCAL)
    return conductance / (plant.term_slope * plant.term_drift.factor(temp, vdd, plant.vdd_nominal)) - plant.term_offset
