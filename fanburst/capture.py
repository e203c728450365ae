# ============================================================================
# fanburst/capture.py : edge counts and capture margins
# ============================================================================
import numpy as np


def _times(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a list of finite times")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} times must rise strictly")
    return values


def edge_errors(trigger, edges):
    """Missed or extra output edges of a clocked stage.

    Every interval between two successive trigger edges must hold exactly
    one output edge. Returns (errors, intervals checked).
    """
    trigger = _times("trigger", trigger)
    edges = _times("edges", edges)
    if trigger.size < 2:
        raise ValueError("fewer than two trigger edges")
    counts = np.histogram(edges, bins=trigger)[0]
    return int(np.sum(np.abs(counts - 1))), int(counts.size)


def delays(trigger, edges):
    """Time from each trigger edge to the first output edge after it.

    Trigger edges with no later output edge are left out.
    """
    trigger = _times("trigger", trigger)
    edges = _times("edges", edges)
    index = np.searchsorted(edges, trigger, side="right")
    keep = index < edges.size
    if not np.any(keep):
        raise ValueError("no output edge follows a trigger edge")
    return edges[index[keep]] - trigger[keep]


def edge_distances(clock, data):
    """Distance from each clock edge back to the last data edge (lead) and
    on to the next one (trail). Clock edges without a data edge on both
    sides are left out. Returns (lead, trail) arrays."""
    clock = _times("clock", clock)
    data = _times("data", data)
    index = np.searchsorted(data, clock, side="right")
    keep = (index > 0) & (index < data.size)
    if not np.any(keep):
        raise ValueError("no clock edge lies between two data edges")
    clock, index = clock[keep], index[keep]
    return clock - data[index - 1], data[index] - clock


def worst_margins(clock, data):
    """Smallest lead and smallest trail distance over all clock edges."""
    lead, trail = edge_distances(clock, data)
    return float(lead.min()), float(trail.min())


def errors_at_lag(sent, received, lag):
    """Bit errors of received against sent delayed by a fixed lag.
    Returns (errors, bits compared)."""
    sent = np.asarray(sent)
    received = np.asarray(received)
    for name, bits in (("sent", sent), ("received", received)):
        if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
            raise ValueError(f"{name} bits are empty or not all 0 or 1")
    length = min(sent.size - lag, received.size)
    if lag < 0 or length <= 0:
        raise ValueError("no overlap between sent and received bits at this lag")
    return int(np.count_nonzero(sent[lag:lag + length] != received[:length])), int(length)


def settled_levels(time, single, edges):
    """Mean high and low level of a single-ended waveform, read mid-way
    between successive edges. Returns (high, low)."""
    edges = _times("edges", edges)
    if edges.size < 3:
        raise ValueError("fewer than three edges")
    middle = 0.5 * (edges[1:] + edges[:-1])
    values = np.interp(middle, np.asarray(time, dtype=float), np.asarray(single, dtype=float))
    threshold = 0.5 * (values.max() + values.min())
    high, low = values[values > threshold], values[values <= threshold]
    if high.size == 0 or low.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("waveform does not switch between two levels")
    return float(high.mean()), float(low.mean())
