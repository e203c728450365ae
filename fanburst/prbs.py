# ============================================================================
# fanburst/prbs.py : PRBS7 patterns and bit comparison
# ============================================================================
import numpy as np


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), first bit from the register's top stage."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1 to 127")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = (state >> 6) & 1
        state = ((state << 1) | new) & 0x7F
    return bits


def preamble(count):
    """Alternating 1010 preamble, starting with 1."""
    return np.array([(index + 1) % 2 for index in range(count)], dtype=np.int8)


def compare(sent, received, max_shift):
    """Align received bits to sent ones and count errors.

    The received stream is tried at every lag from 0 to max_shift bits
    behind the sent one, and the lag with fewest errors is kept. Returns
    (errors, bits compared, lag). Raises on empty or non-binary input.
    """
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.size == 0 or received.size == 0:
        raise ValueError("nothing to compare")
    for name, bits in (("sent", sent), ("received", received)):
        if not np.all((bits == 0) | (bits == 1)):
            raise ValueError(f"{name} bits are not all 0 or 1")
    best = None
    for lag in range(0, max_shift + 1):
        length = min(sent.size - lag, received.size)
        if length <= 0:
            break
        errors = int(np.count_nonzero(sent[lag:lag + length] != received[:length]))
        if best is None or errors < best[0]:
            best = (errors, length, lag)
    if best is None:
        raise ValueError("no overlap between sent and received bits")
    return best


def check_prbs7(bits):
    """Errors of a self-synchronised PRBS7 check: each bit against the
    recurrence of the seven before it. Returns (errors, bits checked)."""
    bits = np.asarray(bits)
    if bits.size < 8:
        raise ValueError("a PRBS7 check needs at least 8 bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits are not all 0 or 1")
    predicted = bits[1:-6] ^ bits[:-7]
    errors = int(np.count_nonzero(predicted != bits[7:]))
    return errors, int(bits.size - 7)
