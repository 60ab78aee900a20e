# ==============================================================================
# timing.py : crossings, interface windows and edge times
# ==============================================================================
"""Timing readings of lane waveforms: where signals cross a level, how far
data edges stay from the edges or phases that sample them, and edge times."""

import math

import numpy as np

from .measure import checked_waveform


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} must be a list of finite times")
    if np.any(np.diff(edges) < 0):
        raise ValueError(f"{name} must be sorted")
    return edges


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(t, v, level, rising=True):
    """Times at which v crosses level upwards (or downwards), by linear interpolation."""
    t, v = checked_waveform(t, v)
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def all_crossings(t, v, level):
    """Rising and falling crossings together, in time order."""
    return np.sort(np.concatenate([crossings(t, v, level, True), crossings(t, v, level, False)]))


# ------------------------------------------------------------------------------
# Interface windows
# ------------------------------------------------------------------------------

def window_margins(data_edges, sample_edges):
    """(setup, hold): the worst time from a sampling edge back to the last data
    edge before it, and from the sampling edge on to the next data edge.

    Only sampling edges with data edges on both sides count. Raises when
    none has.
    """
    data_edges = _edges(data_edges, "data edges")
    sample_edges = _edges(sample_edges, "sampling edges")
    setup, hold = math.inf, math.inf
    for edge in sample_edges:
        before = data_edges[data_edges <= edge]
        after = data_edges[data_edges > edge]
        if before.size and after.size:
            setup = min(setup, edge - before[-1])
            hold = min(hold, after[0] - edge)
    if math.isinf(setup):
        raise ValueError("no sampling edge has data edges on both sides")
    return setup, hold


def phase_margins(data_edges, opens, closes):
    """(setup, hold) of an input that must hold still while a phase lasts: from
    the last data edge to the phase's start, and from its end to the next
    data edge. A data edge inside a phase gives -inf for both.
    """
    data_edges = _edges(data_edges, "data edges")
    opens = _edges(opens, "phase starts")
    closes = _edges(closes, "phase ends")
    setup, hold = math.inf, math.inf
    for start in opens:
        ends = closes[closes > start]
        if not ends.size:
            continue
        end = ends[0]
        if np.any((data_edges > start) & (data_edges < end)):
            return -math.inf, -math.inf
        before = data_edges[data_edges <= start]
        after = data_edges[data_edges >= end]
        if before.size and after.size:
            setup = min(setup, start - before[-1])
            hold = min(hold, after[0] - end)
    if math.isinf(setup):
        raise ValueError("no phase has data edges on both sides")
    return setup, hold


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def delay_after(edges, references):
    """Median time from each edge back to the latest reference edge before it."""
    edges = _edges(edges, "edges")
    references = _edges(references, "reference edges")
    before = np.searchsorted(references, edges) - 1
    valid = before >= 0
    if not valid.any():
        raise ValueError("no edge follows a reference edge")
    return float(np.median(edges[valid] - references[before[valid]]))


def rise_time(t, v, swing, longest):
    """Mean 20-80% time of the full-swing rising edges of a signal centred on
    zero with the given peak-to-peak swing. An edge counts when it passes
    from 20% to 80% within `longest` seconds."""
    t, v = checked_waveform(t, v)
    if not swing > 0:
        raise ValueError(f"swing must be positive, got {swing}")
    starts = crossings(t, v, -0.3 * swing, True)
    stops = crossings(t, v, 0.3 * swing, True)
    times = []
    for start in starts:
        later = stops[stops > start]
        if later.size and later[0] - start < longest:
            times.append(later[0] - start)
    if not times:
        raise ValueError("no full-swing rising edge")
    return float(np.mean(times))
