"""RX16 bench transmitter"""

import numpy as np

UNIT_INTERVAL = 62.5e-12
EDGE = 15e-12
SWING = 0.8
COMMON_MODE = 0.35
RESISTANCE = 50.0


def prbs7(count, state=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1, so that b[n] = b[n-7] xor b[n-6].

    Each bit is the feedback shifted into the seven-bit state, so the all-ones
    seed starts 0000001 0000011 0000101 0001111 and repeats every 127 bits.
    """
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")
    if not 0 < state < 0x80:
        raise ValueError(f"state must be a nonzero 7-bit value, got {state:#x}")
    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return bits


def picoseconds(seconds):
    text = f"{seconds * 1e12:.4f}".rstrip("0").rstrip(".")
    return f"{text}p"


def nrz_source(bits, launch, outputs=("txp", "txn"), name="tx", swing=SWING, common_mode=COMMON_MODE,
               unit_interval=UNIT_INTERVAL, edge=EDGE, resistance=RESISTANCE):
    """SPICE lines of a differential NRZ transmitter and the time each bit's centre leaves it.

    Each side is a PWL source behind its own series resistor to an output pin.
    swing is the differential peak-to-peak voltage into a matched 100 ohm load,
    so each source moves by swing / 2 around common_mode and each pin by swing / 4.
    Both sides sit at common_mode until launch, where the edge into the first
    bit starts; bit k then starts its edge at launch + k * unit_interval.
    """
    bits = [int(bit) for bit in bits]
    if not bits:
        raise ValueError("no bits to send")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    if not np.isfinite(launch) or launch < 0:
        raise ValueError(f"launch must be a time of zero or more, got {launch}")
    if not 0 < edge < unit_interval:
        raise ValueError(f"edge {edge} must lie between zero and the unit interval {unit_interval}")
    if swing <= 0 or resistance <= 0:
        raise ValueError("swing and resistance must be positive")

    # Build one side's waveform as a swing of -1, 0 or +1
    points = [(0.0, 0)]
    level = 0
    for index, bit in enumerate(bits):
        wanted = 1 if bit else -1
        if wanted != level:
            start = launch + index * unit_interval
            if start > points[-1][0]:
                points.append((start, level))
            points.append((start + edge, wanted))
            level = wanted

    # Write both sources and their series resistors
    lines = []
    for side, (output, sign) in enumerate(zip(outputs, (1, -1))):
        source = f"{name}_{'pn'[side]}src"
        pairs = [f"{picoseconds(time)} {common_mode + sign * step * swing / 2:.6g}" for time, step in points]
        rows = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
        lines.append(f"V{name}{'pn'[side]} {source} 0 PWL({rows[0]}")
        lines += [f"+ {row}" for row in rows[1:]]
        lines[-1] += ")"
        lines.append(f"R{name}{'pn'[side]} {source} {output} {resistance:g}")

    centres = launch + edge / 2 + (np.arange(len(bits)) + 0.5) * unit_interval
    return lines, centres
