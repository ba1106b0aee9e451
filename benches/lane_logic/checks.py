"""Logic bench measurements"""

import numpy as np

from model import bitlink

# Sequencer states, causes and limits, shared with the lane bench's training
from model.training import (  # noqa: E402,F401
    BAND_SEARCH, BAND_TOP, CAUSE_NAMES, EQOS_RAIL, FAILED, FINE_HELD, FINE_RAIL, FINE_SEARCH, FREQ_CHECK, LOCK_LIMIT,
    LOCK_LOST, LOCKED, NO_SIGNAL, NONE, OFFSET_CAL, PHASE_SETTLE, PRBS_CHECK, PRBS_TIMEOUT, RESET, RESIDUAL_OFFSET_LIMIT,
    SHORTEST_PERIOD, SIGNAL_LOST, SIGNAL_WAIT, STATE_NAMES, STATE_TIMEOUT, SYNC_LOST, TRACKING, TRIM_RAIL, name_of,
    worst_residual_offset)


def frequency_error(dco_periods, elapsed, bit_period):
    """Mean DCO frequency over a stretch against a quarter of the bit rate, as a fraction."""
    if dco_periods <= 0 or elapsed <= 0 or bit_period <= 0:
        raise ValueError("a frequency error needs DCO periods, an elapsed time and a bit period above zero")
    return dco_periods / elapsed * 4 * bit_period - 1


def fine_step_at(table, band, fine):
    """Relative frequency step of one fine code at a code of a band."""
    upper = min(int(fine) + 1, bitlink.FINE_CODES - 1)
    lower = upper - 1
    return table.frequency(band, upper) / table.frequency(band, lower) - 1


def words_to_bits(words):
    """Bits of 32-bit words in time order, earliest bit in bit 0."""
    bits = []
    for word in words:
        word = int(word)
        if not 0 <= word < 1 << 32:
            raise ValueError(f"word {word:#x} is not a 32-bit value")
        bits.extend((word >> index) & 1 for index in range(32))
    return np.array(bits, dtype=np.int8)


def prbs7_errors(bits):
    """Errors that a self-synchronising x^7 + x^6 + 1 checker counts on a bit stream.

    Each bit is predicted from the bits six and seven before it, so one flipped bit
    counts three times and an inverted stream fails on every bit.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 8 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a PRBS7 check needs one stream of at least eight bits of 0 or 1")
    return int(np.count_nonzero(bits[7:] ^ bits[1:-6] ^ bits[:-7]))
