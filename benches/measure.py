"""Lane waveform measurements."""

import pathlib
from typing import NamedTuple

import numpy as np

UI = 62.5e-12
BIT_RATE = 16e9
PRBS7_PERIOD = 127


class MeasurementError(ValueError):
    pass


class Comparison(NamedTuple):
    errors: int
    bits: int
    lag: int
    polarity: int


class Votes(NamedTuple):
    early: int
    late: int
    balance: float


class Eye(NamedTuple):
    height: float
    width: float
    centre_offset: float


# Input checks

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasurementError(f"time has shape {time.shape} and the waveform {value.shape}")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    return time, value


def _bits(values, name):
    bits = np.asarray(values)
    if bits.ndim != 1:
        raise MeasurementError(f"{name} must be one stream of bits, not shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError(f"{name} holds a value other than 0 or 1")
    return bits.astype(np.int8)


# Waveform file

def read_wrdata(path, names):
    """Read an ngspice wrdata file into arrays keyed by vector name and "time".

    The file must hold a time column and a value column for every name, in order, on one time axis.
    """
    path = pathlib.Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise MeasurementError(f"vector names must be distinct and not 'time': {names}")
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    # Parse every row
    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(path.read_text().rstrip().splitlines(), start=1):
        tokens = line.split()
        if len(tokens) != columns:
            raise MeasurementError(f"{path}:{number}: {len(tokens)} columns, expected {columns} for {names}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric token in '{line.strip()}'") from None
        if not np.all(np.isfinite(row)):
            raise MeasurementError(f"{path}:{number}: value that is not finite in '{line.strip()}'")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows, need at least two")
    table = np.array(rows)

    # Check the shared time axis
    time = table[:, 0]
    for index, name in enumerate(names):
        if not np.array_equal(table[:, 2 * index], time):
            raise MeasurementError(f"{path}: time column of {name} differs from the first")
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise MeasurementError(f"{path}:{row}: time is not increasing")

    vectors = {"time": time.copy()}
    for index, name in enumerate(names):
        vectors[name] = table[:, 2 * index + 1].copy()
    return vectors


# Edges

def crossings(time, value, level, direction):
    """Return the interpolated times at which value crosses level rising (+1) or falling (-1)."""
    time, value = _waveform(time, value)
    if direction not in (1, -1):
        raise MeasurementError(f"direction must be +1 or -1, not {direction}")

    above = value >= level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    start, stop = time[index], time[index + 1]
    low, high = value[index], value[index + 1]
    return start + (level - low) * (stop - start) / (high - low)


# Digital nets

def sample_bits(time, vectors, clock, threshold, fraction=0.9):
    """Sample digital nets once per rising clock edge, a fraction of the period after it.

    Returns one row per clock cycle and one column per net, with threshold applied to the clock and
    the nets alike. Flop outputs change just after the edge, so the default samples just before the next.
    """
    if not 0 < fraction < 1:
        raise MeasurementError(f"fraction must lie between 0 and 1, not {fraction}")
    edges = crossings(time, clock, threshold, +1)
    if edges.size < 2:
        raise MeasurementError(f"clock has {edges.size} rising edges, need at least two")

    # Reject a missing or extra clock edge
    periods = np.diff(edges)
    typical = np.median(periods)
    odd = np.flatnonzero((periods > 1.5 * typical) | (periods < 0.5 * typical))
    if odd.size:
        raise MeasurementError(f"clock period of {periods[odd[0]]:.4g} s after the edge at "
                               f"{edges[odd[0]]:.6g} s, typical {typical:.4g} s")

    instants = edges[:-1] + fraction * periods
    columns = []
    for vector in vectors:
        time_checked, value = _waveform(time, vector)
        columns.append(np.interp(instants, time_checked, value) > threshold)
    if not columns:
        raise MeasurementError("no nets to sample")
    return np.column_stack(columns).astype(np.int8)


def unpack_q(samples):
    """Split rows of q[15:0] into the data stream (even q) and the edge stream (odd q), in time order.

    Edge bit j lies between data bits j and j + 1.
    """
    samples = np.asarray(samples)
    if samples.ndim != 2 or samples.shape[1] != 16:
        raise MeasurementError(f"expected rows of q[15:0], got shape {samples.shape}")
    _bits(samples.reshape(-1), "q")
    data = samples[:, 0::2].reshape(-1).astype(np.int8)
    edges = samples[:, 1::2].reshape(-1).astype(np.int8)
    return data, edges


# Bit checks

def compare(sent, received, settle=64, count=127, period=PRBS7_PERIOD):
    """Align the received data with the sent bits after `settle` bits and count errors over `count` bits.

    lag is the received index minus the sent index. An inverted lock reports polarity -1 and the
    errors of the true polarity at that lag, so it fails.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if received.size - settle < count:
        raise MeasurementError(f"{received.size} bits received, {settle} to settle and {count} to compare")
    starts = min(period, sent.size - count + 1)
    if starts < 1:
        raise MeasurementError(f"{sent.size} bits sent, fewer than the {count} to compare")

    # Try every start within one pattern period
    window = received[settle:settle + count]
    candidates = np.array([sent[start:start + count] for start in range(starts)])
    errors = np.count_nonzero(candidates != window, axis=1)
    inverted = count - errors

    # Prefer the true polarity on a tie
    best = int(np.argmin(errors))
    polarity = 1
    best_inverted = int(np.argmin(inverted))
    if inverted[best_inverted] < errors[best]:
        best = best_inverted
        polarity = -1
    return Comparison(int(errors[best]), count, settle - best, polarity)


def stream_offset(reference, received, largest=64, overlap=64):
    """Shift c at which received[i] best matches reference[i + c], for |c| up to largest.

    Used to find which clock edge each demultiplexed bit came from, with the
    reference taken from the analog signal at the data clocks. Every shift must
    leave at least `overlap` bits in common.
    """
    reference = _bits(reference, "reference")
    received = _bits(received, "received")
    scores = {}
    for shift in range(-largest, largest + 1):
        low = max(0, -shift)
        high = min(received.size, reference.size - shift)
        if high - low < overlap:
            continue
        scores[shift] = np.count_nonzero(received[low:high] != reference[low + shift:high + shift]) / (high - low)
    if not scores:
        raise MeasurementError(f"streams of {reference.size} and {received.size} bits overlap by fewer than {overlap}")
    return min(scores, key=lambda shift: (scores[shift], abs(shift)))


def pattern_dc(time, diff, sample_times, bits, history=0, preview=0, worst_residual=0.1):
    """DC of a differential waveform under a known bit pattern, at the first instant.

    bits holds history bits ahead of the first instant, one bit for each instant, and preview
    bits after the last. The samples are fitted as the sum of h_j * (2b - 1) over the bits from
    preview ahead to history behind, plus c0 + c1 * (t - t0), so the pattern and its intersymbol
    interference drop out and c0 is the DC held on the coupling capacitors at the first instant.
    The fit fails when its residual exceeds worst_residual of the samples' spread, because the
    pattern then does not explain the waveform.
    """
    time, diff = _waveform(time, diff)
    bits = _bits(bits, "bits")
    sample_times = np.asarray(sample_times, dtype=float)
    count = sample_times.size
    if history < 0 or preview < 0 or bits.size != history + count + preview:
        raise MeasurementError(f"{bits.size} bits for {count} instants with {history} ahead and {preview} after")
    if bits.min() == bits.max():
        raise MeasurementError("the DC fit needs bits of both values")
    if count < 2 * (history + preview + 3):
        raise MeasurementError(f"{count} instants are too few for {history + preview + 3} unknowns")
    if sample_times[0] < time[0] or sample_times[-1] > time[-1]:
        raise MeasurementError("the sample instants lie outside the waveform")

    # Fit the cursors, the DC and its drift together
    samples = np.interp(sample_times, time, diff)
    symbols = 2.0 * bits - 1
    columns = [symbols[history - lag:history - lag + count] for lag in range(-preview, history + 1)]
    columns += [np.ones(count), (sample_times - sample_times[0]) / (sample_times[-1] - sample_times[0])]
    design = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(design, samples, rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("the bit pattern is too short or too regular to separate the DC")
    residual = np.std(samples - design @ solution)
    if residual > worst_residual * np.std(samples):
        raise MeasurementError(f"the pattern leaves {residual * 1e3:.1f} mV rms unexplained "
                               f"against {np.std(samples) * 1e3:.1f} mV of signal")
    return float(solution[-2])


def vote_balance(data, edges):
    """Count Alexander early and late votes and return them with (early - late) / (early + late).

    At a transition between data bits j and j + 1, an edge bit equal to the later bit is late and
    one equal to the earlier bit is early. The balance is negative when the clocks sample late
    and positive when they sample early.
    """
    data = _bits(data, "data")
    edges = _bits(edges, "edges")
    if edges.size not in (data.size - 1, data.size):
        raise MeasurementError(f"{edges.size} edge bits do not fit {data.size} data bits")

    earlier = data[:-1]
    later = data[1:]
    edge = edges[:data.size - 1]
    transition = earlier != later
    early = int(np.count_nonzero(transition & (edge == earlier)))
    late = int(np.count_nonzero(transition & (edge == later)))
    if early + late == 0:
        raise MeasurementError("no transitions in the data stream")
    return Votes(early, late, (early - late) / (early + late))


# Eye and energy

def eye(time, diff, sample_times, bits, ui=UI, step=1e-12):
    """Return the eye of diff at the sampling instants of the given bits.

    height (V) is the lowest one minus the highest zero at the sampling instants. The width (UI)
    is that of the open interval around the tallest point of a sweep over +-1 UI, in which every
    instant keeps its own bit. centre_offset (s) is the middle of that interval less the sampling
    instant, so it is positive when the eye centre lies after the clock. A closed eye has width 0
    and its centre_offset at its least closed point.
    """
    time, diff = _waveform(time, diff)
    sample_times = np.asarray(sample_times, dtype=float)
    bits = _bits(bits, "bits")
    if sample_times.shape != bits.shape:
        raise MeasurementError(f"{sample_times.size} sampling instants for {bits.size} bits")
    if bits.all() or not bits.any():
        raise MeasurementError("every bit has the same value, so there is no eye")
    if not (ui > 0 and 0 < step <= ui / 4):
        raise MeasurementError(f"UI {ui} and step {step} must be positive, with the step at most a quarter UI")

    # Sweep the offset over +-1 UI
    reach = int(np.floor(ui / step + 1e-9))
    offsets = step * np.arange(-reach, reach + 1)
    if sample_times.min() + offsets[0] < time[0] or sample_times.max() + offsets[-1] > time[-1]:
        raise MeasurementError("a sampling instant lies within one UI of the end of the waveform")
    levels = np.interp(sample_times[:, None] + offsets[None, :], time, diff)
    heights = levels[bits == 1].min(axis=0) - levels[bits == 0].max(axis=0)
    height = float(heights[reach])

    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return Eye(height, 0.0, float(offsets[best]))

    # Find the open interval around the tallest point
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < offsets.size - 1 and heights[right + 1] > 0:
        right += 1

    # Refuse an eye still open at the sweep limit, which means the UI or the instants are wrong.
    if left == 0 or right == offsets.size - 1:
        raise MeasurementError(f"the eye is still open {ui * 1e12:.1f} ps from the sampling instants; "
                               f"check the bit rate and the instants")

    # Interpolate the zero crossings at either side
    opening = offsets[left] - step * heights[left] / (heights[left] - heights[left - 1])
    closing = offsets[right] + step * heights[right] / (heights[right] - heights[right + 1])
    return Eye(height, float((closing - opening) / ui), float((opening + closing) / 2))


def energy_per_bit(time, current, vdd, start, stop, bit_rate=BIT_RATE, sign=-1):
    """Return the supply energy per bit (J) averaged over [start, stop].

    With sign -1, current is ngspice's i(vsource), which is negative while the source delivers
    power. Pass sign +1 for a current that already flows out of the supply into the circuit.
    """
    time, current = _waveform(time, current)
    if sign not in (1, -1):
        raise MeasurementError(f"sign must be +1 or -1, not {sign}")
    if vdd <= 0 or bit_rate <= 0:
        raise MeasurementError(f"vdd {vdd} and bit rate {bit_rate} must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window [{start}, {stop}] is empty or outside [{time[0]}, {time[-1]}]")

    # Integrate the current over the window
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    charge = np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)
    average = sign * charge / (stop - start)

    # Refuse a negative average, which means the sign convention does not fit this current.
    if average <= 0:
        raise MeasurementError(f"supply delivers {average:.4g} A on average; check the current's sign")
    return float(average * vdd / bit_rate)


def clock_skews(time, clocks, level, settle=0.5):
    """Static skew of each of eight clock phases from its ideal place, in seconds, mean zero.

    clocks holds the eight phases in order, phase k ideally rising k eighths of a period after
    phase 0. Only rising crossings after settle of the run's span count, and each phase's skew
    is its mean offset from the grid of phase 0's period. Positive means the phase rises late.
    """
    if len(clocks) != 8:
        raise MeasurementError(f"{len(clocks)} clock phases, expected 8")
    start = time[0] + settle * (time[-1] - time[0])
    rises = []
    for clock in clocks:
        found = crossings(time, clock, level, +1)
        rises.append(found[found > start])
    if min(found.size for found in rises) < 3:
        raise MeasurementError("a clock phase rises fewer than three times in the settled part of the run")
    period = float(np.polyfit(np.arange(rises[0].size), rises[0], 1)[0])
    origin = rises[0][0]
    skews = []
    for phase, found in enumerate(rises):
        offsets = found - origin - phase * period / 8
        skews.append(float(np.mean((offsets + period / 2) % period - period / 2)))
    skews = np.array(skews)
    return skews - skews.mean()
