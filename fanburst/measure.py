# ============================================================================
# fanburst/measure.py : eye centre, decisions and bias errors
# ============================================================================
import numpy as np

from fanburst import prbs, wave
from fanburst.spice import SimulationError


# ----------------------------------------------------------------------------
# Eye centre
# ----------------------------------------------------------------------------

def eye_centre(time, value, start, ui):
    """Phase within the UI (s) half a UI from the mean crossing phase."""
    edges = wave.crossings(time, value, 0.0)
    edges = edges[edges > start]
    if edges.size < 8:
        raise SimulationError(f"only {edges.size} crossings at the LA output")
    angle = 2 * np.pi * edges / ui
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return ((mean / (2 * np.pi)) * ui + ui / 2) % ui


# ----------------------------------------------------------------------------
# Converted data stream
# ----------------------------------------------------------------------------

def data_errors(bits, table, vdd, start, bit, edge, lead_bits):
    """Errors, bits compared and delay (s) of a CMOS copy of bits.

    The delay is the median from an input edge to the output crossing that
    follows it, and each bit is decided half a bit after its delayed edge.
    """
    time, out = table["time"], table["out"]
    starts = start + np.arange(len(bits)) * bit + edge / 2
    changes = starts[1:][np.diff(bits) != 0]
    crossings = wave.crossings(time, out, 0.5 * vdd)
    if crossings.size < 0.5 * changes.size:
        raise SimulationError(f"data output crossed {crossings.size} times "
                              f"for {changes.size} input edges")
    before = np.searchsorted(changes, crossings) - 1
    delay = float(np.median(crossings[before >= 0] - changes[before[before >= 0]]))
    if not 0 < delay < bit:
        raise SimulationError(f"data delay {delay * 1e12:.0f} ps is outside one bit")
    instants = starts + delay + bit / 2
    keep = instants < time[-1]
    received = wave.sample(time, out, instants[keep], 0.5 * vdd)
    errors, count, _ = prbs.compare(bits[lead_bits:], received[lead_bits:], 1)
    return errors, count, delay


# ----------------------------------------------------------------------------
# Deserialiser words
# ----------------------------------------------------------------------------

def read_words(table, vdd, bit, skip_words):
    """q0..q3 as the logic reads them, on each rising word clock edge."""
    time = table["time"]
    edges = wave.crossings(time, table["wck"], 0.5 * vdd, +1)
    if edges.size < skip_words + 32:
        raise SimulationError(f"only {edges.size} word clock edges")
    edges = edges[skip_words:]
    words = [wave.sample(time, table[f"q{index}"], edges, 0.5 * vdd) for index in range(4)]
    periods = np.diff(edges)
    if np.any(np.abs(periods - 4 * bit) > 0.1 * bit):
        raise SimulationError("word clock is not a quarter of the bit clock")
    return np.stack(words, axis=1)


# ----------------------------------------------------------------------------
# Bias outputs and vcm
# ----------------------------------------------------------------------------

def bias_errors(values, levels, outputs, unit, tap):
    """Worst output current and vcm errors in percent over the load cases.

    levels maps each case name to the load level it must have run at.
    """
    current_error = 0.0
    vcm_error = 0.0
    for name, level in levels.items():
        keys = [f"{name}_vcm", f"{name}_vbe", f"{name}_power", f"{name}_level"]
        keys += [f"{name}_i{i}" for i in range(outputs)]
        missing = [key for key in keys if key not in values]
        if missing:
            raise SimulationError(f"bias: no value for {', '.join(missing[:4])}")
        if abs(values[f"{name}_level"] - level) > 1e-3:
            raise SimulationError(f"bias: case {name} ran at the wrong load level")
        for i in range(outputs):
            error = abs(values[f"{name}_i{i}"] / unit - 1.0) * 100
            current_error = max(current_error, error)
        design = tap + values[f"{name}_vbe"]
        vcm_error = max(vcm_error, abs(values[f"{name}_vcm"] / design - 1.0) * 100)
    return current_error, vcm_error
