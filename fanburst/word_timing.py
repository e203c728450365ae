# ============================================================================
# fanburst/word_timing.py : deserialiser output timing against the word clock
# ============================================================================
import numpy as np

from fanburst import capture
from fanburst.capture import _times


def merged_changes(*outputs):
    """Output changes of several pins as one rising list of times."""
    if not outputs:
        raise ValueError("no output to merge")
    times = [_times("output changes", output) for output in outputs]
    return np.unique(np.concatenate(times))


def output_delays(word_edges, changes):
    """Time from the last word clock edge before each output change to that
    change. Changes before the first edge are left out."""
    word_edges = _times("word clock edges", word_edges)
    changes = _times("output changes", changes)
    index = np.searchsorted(word_edges, changes, side="right") - 1
    keep = index >= 0
    if not np.any(keep):
        raise ValueError("no output change follows a word clock edge")
    return changes[keep] - word_edges[index[keep]]


def capture_margins(edges, changes):
    """Setup (last change to edge) and hold (edge to next change) margins,
    the smallest over every edge that has changes on both sides."""
    return capture.worst_margins(edges, changes)


def best_capture(margins):
    """Name of the capture edge whose smaller margin is the larger.

    margins maps an edge name to its (setup, hold) pair.
    """
    if not margins:
        raise ValueError("no capture edge to choose from")
    for name, pair in margins.items():
        if len(pair) != 2 or not np.all(np.isfinite(pair)):
            raise ValueError(f"margins of edge {name} are not a finite pair")
    return max(margins, key=lambda name: min(margins[name]))


def count_per_word(word_edges, events):
    """Events (parallel loads, output changes) between successive word clock
    edges, one count a word."""
    word_edges = _times("word clock edges", word_edges)
    events = _times("events", events) if len(events) else np.zeros(0)
    if word_edges.size < 2:
        raise ValueError("fewer than two word clock edges")
    return np.histogram(events, bins=word_edges)[0]


def load_instants(clock_edges, time, enable, threshold):
    """Clock edges at which the load enable is above threshold."""
    clock_edges = _times("clock edges", clock_edges)
    time = _times("time", time)
    enable = np.asarray(enable, dtype=float)
    if enable.shape != time.shape or not np.all(np.isfinite(enable)):
        raise ValueError("enable waveform is garbled")
    inside = (clock_edges >= time[0]) & (clock_edges <= time[-1])
    clock_edges = clock_edges[inside]
    return clock_edges[np.interp(clock_edges, time, enable) > threshold]
