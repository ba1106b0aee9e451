"""DCO bench waveforms and measurements"""

import math

import numpy as np

from benches.dco_deck import PHASES, RING_NODES, STAGES
from benches.measure import MeasurementError
from benches.measure import crossings as level_crossings

# Below this differential amplitude at the end of a run the ring counts as stopped
STOPPED_SWING = 0.02

# Settled frequency: two successive windows of ring crossings
WINDOW_CYCLES = 1
SETTLED_PPM = 100
# A window-to-window move below this is noise, and a ring recovers by at most this ratio a cycle
# (0.35 to 0.58 at ss_hot, near 0.1 at tt)
NOISE_PPM = 10
SLOWEST_RATIO = 0.7
# Crossing sequences (four stages, both directions) that a window must average at least
LEAST_SEQUENCES = 4

# Windows of a mid-run fine step after the code changes, in seconds
EARLY_WINDOW = 2e-9
LATE_START = 4e-9


# Waveforms

def read_waveforms(path):
    """Read a wrdata table into the time axis and its columns."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    columns = PHASES + len(RING_NODES) + 1
    if table.ndim != 2 or table.shape[1] != columns + 1 or table.shape[0] < 10:
        raise MeasurementError(f"{path} has shape {table.shape}, expected {columns + 1} columns")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return table[:, 0], table[:, 1:]


def crossings(time, value, level, rising=True):
    """Return the interpolated times at which value crosses level in one direction."""
    return level_crossings(time, value, level, 1 if rising else -1)


def smooth_crossings(time, value, level, rising=True):
    """Return the times at which value crosses level in one direction, on the cubic through two samples either side.

    The cubic gives time as a function of value through the four samples. A
    crossing without two samples on each side, or whose four samples do not run
    one way, keeps the straight line between its two samples.
    """
    found = crossings(time, value, level, rising)
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value >= level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    inner = (index >= 1) & (index + 2 < value.size)
    stencil = index[inner][:, None] + np.arange(-1, 3)
    times, values = time[stencil], value[stencil] - level
    steps = np.diff(values, axis=1)
    one_way = np.all(steps > 0 if rising else steps < 0, axis=1)

    # Interpolate time at the level over the four samples (Lagrange in value)
    cubic = np.zeros(len(stencil))
    with np.errstate(divide="ignore", invalid="ignore"):
        for node in range(4):
            weight = np.ones(len(stencil))
            for other in range(4):
                if other != node:
                    weight *= -values[:, other] / (values[:, node] - values[:, other])
            cubic += weight * times[:, node]
    inside = one_way & (cubic >= times[:, 1]) & (cubic <= times[:, 2])
    smooth = found.copy()
    smooth[np.flatnonzero(inner)[inside]] = cubic[inside]
    return smooth


def ring_sequences(time, ring_columns):
    """Return the zero crossings of the four stage differentials, rising and falling, as eight sequences.

    The crossings lie on smooth_crossings, because the straight line between
    samples at 50 a period moves a one-cycle window by 10 to 40 ppm from one
    window to the next, against 1 to 2 ppm on the cubic.
    """
    ring_columns = np.asarray(ring_columns, dtype=float)
    if ring_columns.ndim != 2 or ring_columns.shape[1] != len(RING_NODES):
        raise MeasurementError(f"ring columns have shape {ring_columns.shape}")
    sequences = []
    for stage in range(STAGES):
        difference = ring_columns[:, 2 * stage] - ring_columns[:, 2 * stage + 1]
        sequences += [smooth_crossings(time, difference, 0.0, True), smooth_crossings(time, difference, 0.0, False)]
    return sequences


def window_frequencies(sequences, cycles=WINDOW_CYCLES, count=2, least=1):
    """Return the frequencies of the last count windows of cycles, oldest first.

    sequences holds one array of edges, one crossing a cycle, or several such
    arrays (the rising and falling crossings of each stage). Each sequence with
    count * cycles + 1 edges gives every window from its last edges, and each
    window is the mean over those sequences, of which there must be at least
    least.
    """
    if isinstance(sequences, np.ndarray) and sequences.ndim == 1:
        sequences = [sequences]
    windows, short = [], 0
    for edges in sequences:
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1:
            raise MeasurementError(f"edges have shape {edges.shape}")
        if edges.size < count * cycles + 1:
            short += 1
            continue
        last = edges[-count * cycles - 1:]
        if not np.all(np.isfinite(last)) or np.any(np.diff(last) <= 0):
            raise MeasurementError("edges are not finite and in time order")
        windows.append(cycles / np.diff(last[::cycles]))
    if len(windows) < max(least, 1):
        raise MeasurementError(f"{len(windows)} crossing sequences hold {count} windows of {cycles} cycles "
                               f"({short} too short), need {max(least, 1)}")
    return np.mean(windows, axis=0)


def settled_frequency(sequences, cycles=WINDOW_CYCLES, tolerance_ppm=SETTLED_PPM, least=1):
    """Return the frequency of the last window of cycles, once it agrees with the window before.

    The windows are those of window_frequencies. A ring whose last two windows
    differ by more than tolerance_ppm is still moving and is refused. Returns the
    later window's frequency and the move between the windows in ppm.
    """
    earlier, later = window_frequencies(sequences, cycles, 2, least)
    moved = (later - earlier) / earlier * 1e6
    if abs(moved) > tolerance_ppm:
        raise MeasurementError(f"still moving: the last two windows differ by {moved:+.0f} ppm")
    return float(later), float(moved)


def settling_time(sequences, cycles=WINDOW_CYCLES, tolerance_ppm=SETTLED_PPM, least=1):
    """Return the end of the window from which every two successive windows agree within tolerance_ppm.

    The windows are those of window_frequencies, as many as every sequence with
    enough edges holds, and each ends at the mean time of its last edge over
    those sequences. A ring whose last two windows still differ by more than
    tolerance_ppm is refused.
    """
    if isinstance(sequences, np.ndarray) and sequences.ndim == 1:
        sequences = [sequences]
    sequences = [np.asarray(edges, dtype=float) for edges in sequences]
    held = [edges for edges in sequences if edges.ndim == 1 and edges.size >= 2 * cycles + 1]
    if len(held) < max(least, 1):
        raise MeasurementError(f"{len(held)} crossing sequences hold two windows of {cycles} cycles, "
                               f"need {max(least, 1)}")
    count = min((edges.size - 1) // cycles for edges in held)
    frequencies = window_frequencies(held, cycles, count, least)
    ends = np.mean([edges[edges.size - 1 - cycles * np.arange(count)[::-1]] for edges in held], axis=0)
    moves = np.abs(np.diff(frequencies) / frequencies[:-1]) * 1e6
    if moves[-1] > tolerance_ppm:
        raise MeasurementError(f"still moving: the last two windows differ by {moves[-1]:.0f} ppm")
    outside = np.nonzero(moves > tolerance_ppm)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(ends[first + 1])


def residual_ppm(sequences, cycles=WINDOW_CYCLES, least=1):
    """Return how far the last window may still lie from the settled frequency, in ppm.

    The ring settles geometrically, so with the moves d1 and d2 between the last
    three windows the ratio r = d2 / d1 (held below SLOWEST_RATIO) leaves
    d2 r / (1 - r) to come. Moves of opposite signs are noise about a settled
    ring and leave nothing, and after a first move below NOISE_PPM the last move
    counts in full, as it does with fewer than three windows.
    """
    try:
        first, second, third = window_frequencies(sequences, cycles, 3, least)
    except MeasurementError:
        first, second = window_frequencies(sequences, cycles, 2, least)
        return abs(second - first) / first * 1e6
    moves = (second - first) / first * 1e6, (third - second) / second * 1e6
    if abs(moves[0]) < NOISE_PPM:
        return abs(moves[1])
    ratio = moves[1] / moves[0]
    if ratio <= 0:
        # Moves that change sign are the integration's noise about a settled ring
        return 0.0
    ratio = min(ratio, SLOWEST_RATIO)
    return abs(moves[1] * ratio / (1 - ratio))


def mean_frequency(sequences, start, stop, least=1):
    """Return the mean frequency over the whole cycles that each sequence holds between start and stop.

    Each sequence with two edges or more in the window gives its edge count less
    one over the time from its first to its last edge there, and the result is
    the mean over those sequences, of which there must be at least least.
    """
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasurementError(f"window from {start} s to {stop} s is empty")
    if isinstance(sequences, np.ndarray) and sequences.ndim == 1:
        sequences = [sequences]
    frequencies = []
    for edges in sequences:
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError("edges are not finite and in time order")
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size >= 2:
            frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    if len(frequencies) < max(least, 1):
        raise MeasurementError(f"{len(frequencies)} crossing sequences hold a whole cycle from "
                               f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns, need {max(least, 1)}")
    return float(np.mean(frequencies))


def step_in_time(sequences, held_start, change, stop, least=LEAST_SEQUENCES):
    """Return a mid-run step: the held frequency, and the steps early and late after the change as fractions.

    The held frequency is the mean from held_start to the change. The early
    step takes the mean over EARLY_WINDOW after the change, the late step the
    mean from LATE_START after it to stop, each against the held frequency.
    """
    if not held_start < change < change + LATE_START < stop:
        raise MeasurementError(f"a held window from {held_start * 1e9:.3f} ns, a change at {change * 1e9:.3f} ns "
                               f"and a stop at {stop * 1e9:.3f} ns leave no late window")
    held = mean_frequency(sequences, held_start, change, least)
    early = mean_frequency(sequences, change, change + EARLY_WINDOW, least)
    late = mean_frequency(sequences, change + LATE_START, stop, least)
    return {"held": held, "early": (early - held) / held, "late": (late - held) / held}


def wrong_signs(pairs):
    """Count the (static, early) step pairs of opposite signs, refusing a static step that is zero or not finite."""
    count = 0
    for static, early in pairs:
        if not (math.isfinite(static) and math.isfinite(early)) or static == 0:
            raise MeasurementError(f"cannot compare an early step of {early} with a static step of {static}")
        count += (early > 0) != (static > 0)
    return count


def swing_of(time, ring_columns):
    """Return half the peak-to-peak of the stage-0 differential over its last whole cycle."""
    difference = np.asarray(ring_columns)[:, 0] - np.asarray(ring_columns)[:, 1]
    edges = crossings(time, difference, 0.0, True)
    if edges.size < 2:
        return float(np.ptp(difference[time >= time[-1] - (time[-1] - time[0]) / 4]) / 2)
    cycle = (time >= edges[-2]) & (time <= edges[-1])
    return float(np.ptp(difference[cycle]) / 2)


def phase_errors(rising_edges, clock_period):
    """Return each clock's offset from an evenly spaced grid fitted to all of them.

    rising_edges holds one edge array for each phase. Each phase is taken at
    its first rising edge after the last rising edge of phase 0 that leaves a
    whole period for the others.
    """
    phases = len(rising_edges)
    if phases < 2 or clock_period <= 0:
        raise MeasurementError("need two phases and a positive period")
    if any(np.size(edges) == 0 for edges in rising_edges):
        raise MeasurementError("a phase has no rising edge")
    reference_edges = np.asarray(rising_edges[0], dtype=float)
    reference_edges = reference_edges[reference_edges <= max(np.max(edges) for edges in rising_edges)
                                      - clock_period]
    if reference_edges.size == 0:
        raise MeasurementError("no phase-0 edge leaves a whole period after it")
    reference = reference_edges[-1]
    offsets = []
    for phase, edges in enumerate(rising_edges):
        edges = np.asarray(edges, dtype=float)
        later = edges[edges >= reference]
        if later.size == 0:
            raise MeasurementError(f"phase {phase} has no edge after the reference")
        offsets.append(later[0] - reference)
    ideal = np.arange(phases) * clock_period / phases
    error = np.asarray(offsets) - ideal
    error = (error + clock_period / 2) % clock_period - clock_period / 2
    return error - error.mean()


def duty_cycle(rising, falling, clock_period, cycles=1):
    """Return the mean high fraction over the last cycles."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if clock_period <= 0:
        raise MeasurementError("period must be positive")
    highs = []
    for edge in rising[::-1]:
        following = falling[falling > edge]
        if following.size == 0:
            continue
        high = following[0] - edge
        if high >= clock_period:
            raise MeasurementError("a high phase lasts longer than a period")
        highs.append(high)
        if len(highs) == cycles:
            break
    if len(highs) < cycles:
        raise MeasurementError(f"{len(highs)} complete high phases, need {cycles}")
    return float(np.mean(highs)) / clock_period


def average_over(time, value, start, stop):
    """Return the time average of value between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.interp(window_time, time, value)
    return float(np.trapezoid(window_value, window_time) / (stop - start))


def step_phase(sequences, step_time, frequency, delay, least=1):
    """Return how far the ring's edges have moved at delay after step_time against a ring held at frequency, in s.

    Each sequence holds one crossing a cycle. Its held ring runs at frequency
    through the mean phase of its edges before step_time, and its move at
    step_time + delay is interpolated between the moves of the edges either
    side. The result is the mean over the sequences, of which at least least
    must hold edges on both sides, and it is negative when the ring has run
    ahead of the held one.
    """
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(delay) and delay > 0
            and math.isfinite(step_time)):
        raise MeasurementError(f"step at {step_time} s, {frequency} Hz and {delay} s must be finite and positive")
    if isinstance(sequences, np.ndarray) and sequences.ndim == 1:
        sequences = [sequences]
    moves, at = [], step_time + delay
    for edges in sequences:
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError("edges are not finite and in time order")
        before = edges < step_time
        if np.count_nonzero(before) < 2 or edges[-1] < at or edges[0] > step_time:
            continue
        count = np.arange(edges.size) / frequency
        held = np.mean(edges[before] - count[before])
        moved = edges - count - held
        moves.append(float(np.interp(at, edges, moved)))
    if len(moves) < max(least, 1):
        raise MeasurementError(f"{len(moves)} crossing sequences span the step and {delay * 1e9:.2f} ns after it, "
                               f"need {max(least, 1)}")
    return float(np.mean(moves))


def worst(values, largest=True):
    """Return the largest or smallest of values, refusing an empty or non-finite set."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no finite value to take the worst of")
    return max(values) if largest else min(values)


def measure(time, columns, vdd, start=0.0, cycles=WINDOW_CYCLES, clock=False):
    """Measure one run: the settled frequency, the swing and the supply current, and with clock the clocks.

    The frequency windows take only ring crossings after start. With clock the
    result adds the clock edges, duty cycles, phase errors and the delay from
    the ring's crossing to clk0.
    """
    ring_columns = columns[:, PHASES:PHASES + len(RING_NODES)]
    swing = swing_of(time, ring_columns)
    if swing < STOPPED_SWING:
        raise RingStopped(f"the ring does not oscillate: {swing * 1e3:.2f} mV of differential amplitude "
                          f"at {time[-1] * 1e9:.2f} ns")
    every = ring_sequences(time, ring_columns)
    sequences = [edges[edges >= start] for edges in every]
    frequency, moved = settled_frequency(sequences, cycles, least=LEAST_SEQUENCES)
    # The residual may take one window from the allowance
    earlier = [edges[edges >= start - cycles / frequency] for edges in every]
    residual = residual_ppm(earlier, cycles, least=LEAST_SEQUENCES)
    clock_period = 1 / frequency
    window_stop = time[-1]
    window_start = window_stop - cycles * clock_period
    result = {
        "frequency": frequency,
        "moved_ppm": moved,
        "residual_ppm": residual,
        "swing": swing,
        "supply_current": -average_over(time, columns[:, -1], max(window_start, time[0]), window_stop),
    }
    if clock:
        level = vdd / 2
        rising = [crossings(time, columns[:, phase], level, True) for phase in range(PHASES)]
        falling = [crossings(time, columns[:, phase], level, False) for phase in range(PHASES)]
        if rising[0].size == 0:
            raise MeasurementError("clk0 has no rising edge")
        ring = sequences[0]
        before = ring[ring <= rising[0][-1]]
        if before.size == 0:
            raise MeasurementError("no ring crossing before the last clk0 edge")
        result.update(
            rising=rising, falling=falling, ring_to_clk=rising[0][-1] - before[-1],
            duty=[duty_cycle(rising[phase], falling[phase], clock_period) for phase in range(PHASES)],
            phase_error=phase_errors(rising, clock_period))
    return result


class RingStopped(MeasurementError):
    """The ring has no oscillation to measure, so no rerun can help."""
