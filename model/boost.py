"""Boost code map"""

CELLS = 4
LEVELS = 4
CODES = range(0, 13)


def levels(code):
    """Return lvl[1:0] of each cell, cell 0 first after the termination."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"boost code must be an integer, not {code!r}")
    if code not in CODES:
        raise ValueError(f"boost code {code} is outside 0..12")
    return [(code + LEVELS - 1 - cell) // CELLS for cell in range(CELLS)]


def lvl_bits(code):
    """Return lvl7..lvl0 as 0 or 1, in port order (cell 3 high bit first)."""
    bits = []
    for level in reversed(levels(code)):
        bits += [(level >> 1) & 1, level & 1]
    return bits
