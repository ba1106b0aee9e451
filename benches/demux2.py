"""Demux and divider timing bench"""

import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import cpu_seconds  # noqa: E402
from model import ngspice, tx  # noqa: E402
from model.measure import MeasurementError, crossings, read_wrdata  # noqa: E402

PHASES = 8
BITS = 16
CYCLE = 250e-12
PHASE_STEP = CYCLE / PHASES

# Sources and loads
# The 1 kohm drive stands in for the clock converters and the sampler latches.
# The clk2g load adds the clock root of the logic, and each q carries one logic
# flop input with its wire.
EDGE = 15e-12
DRIVE_OHMS = 1000.0
LATCH_DELAY = 30e-12
FIRST_EDGE = 100e-12
LOGIC_CLOCK_LOAD = 2e-15
Q_LOAD = 1e-15

# Transient
STEP = 2e-12
RAMP = 50e-12
SETTLE = 1.0e-9
WORDS = 8
STOP = SETTLE + (WORDS + 1) * 2 * CYCLE

# Word sampling, as fractions of the clk2g period after its rising edge
SAMPLE_FRACTIONS = (0.5, 0.94)
LOW_LEVEL = 0.3
HIGH_LEVEL = 0.7

# Offset sweep
COARSE_OFFSETS = (-60e-12, -30e-12, 0.0, 30e-12, 60e-12)
REFINE_STEPS = 2


# Pattern

def sampler_decisions(cycles):
    """Return the decision of sampler K in 4 GHz cycle n as row n, column K."""
    return np.array(tx.prbs7(cycles * PHASES), dtype=np.int8).reshape(cycles, PHASES)


# Checks

def logic_levels(samples, vdd):
    """Map voltages to 1, 0, or -1 for a level between the thresholds.

    A value that is not finite or lies far outside the rails means the waveform is unreadable.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0:
        raise MeasurementError("no samples")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("a sample is not finite")
    if np.any(samples < -0.2 * vdd) or np.any(samples > 1.2 * vdd):
        raise MeasurementError(f"a sample lies outside the rails: {samples.min():.3g} to {samples.max():.3g} V")
    levels = np.full(samples.shape, -1, dtype=np.int8)
    levels[samples <= LOW_LEVEL * vdd] = 0
    levels[samples >= HIGH_LEVEL * vdd] = 1
    return levels


def word_errors(words, decisions, minimum_words=WORDS):
    """Align captured words with the sampler decisions and count wrong bits.

    words holds one row of q0..q15 a clk2g cycle, each 0, 1 or -1 (no valid level). Word m must
    equal the decisions of cycles s + 2m and s + 2m + 1 side by side for one shift s. Returns the
    best shift and its number of wrong bits.
    """
    words = np.asarray(words)
    decisions = np.asarray(decisions)
    if words.ndim != 2 or words.shape[1] != BITS:
        raise MeasurementError(f"expected rows of {BITS} q bits, got shape {words.shape}")
    if words.shape[0] < minimum_words:
        raise MeasurementError(f"{words.shape[0]} words captured, need {minimum_words}")
    if not np.all((words == 0) | (words == 1) | (words == -1)):
        raise MeasurementError("a word holds a value other than 0, 1 or -1")
    if decisions.ndim != 2 or decisions.shape[1] != PHASES:
        raise MeasurementError(f"expected rows of {PHASES} decisions, got shape {decisions.shape}")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("a decision is not 0 or 1")
    count = words.shape[0]
    shifts = decisions.shape[0] - 2 * count + 1
    if shifts < 1:
        raise MeasurementError(f"{decisions.shape[0]} cycles of decisions cannot cover {count} words")

    # Try every alignment
    best = None
    for shift in range(shifts):
        expected = decisions[shift:shift + 2 * count].reshape(count, BITS)
        errors = int(np.count_nonzero(words != expected))
        if best is None or errors < best[1]:
            best = (shift, errors)

    # Require a change on every bit
    shift = best[0]
    expected = decisions[shift:shift + 2 * count].reshape(count, BITS)
    idle = [bit for bit in range(BITS) if np.all(expected[:, bit] == expected[0, bit])]
    if idle:
        raise MeasurementError(f"the pattern never changes q{idle[0]} over {count} words")
    return best


def passing_window(results, nominal=0.0):
    """Return the lowest and highest offset of the passing run that holds the nominal offset.

    results holds (offset, passed) pairs in any order. If the nominal offset fails, both ends are
    the nominal offset, so the width is zero.
    """
    results = list(results)
    if not results:
        raise MeasurementError("no offsets were run")
    offsets = []
    passes = []
    for offset, passed in results:
        if not isinstance(passed, (bool, np.bool_)):
            raise MeasurementError(f"result at {offset} is {passed!r}, not a pass or a fail")
        if not math.isfinite(offset):
            raise MeasurementError(f"offset {offset} is not finite")
        offsets.append(float(offset))
        passes.append(bool(passed))
    if len(set(offsets)) != len(offsets):
        raise MeasurementError("an offset was run twice")
    order = np.argsort(offsets)
    offsets = [offsets[i] for i in order]
    passes = [passes[i] for i in order]
    if nominal not in offsets:
        raise MeasurementError(f"the nominal offset {nominal} was not run")

    # Grow the run outward from the nominal offset
    centre = offsets.index(nominal)
    if not passes[centre]:
        return nominal, nominal
    low = centre
    while low > 0 and passes[low - 1]:
        low -= 1
    high = centre
    while high < len(offsets) - 1 and passes[high + 1]:
        high += 1
    return offsets[low], offsets[high]


# Deck

def source_line(name, node, points):
    """Return a PWL source through the drive resistance."""
    pairs = " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)
    return (f"v{name} {node}_source 0 pwl({pairs})\n"
            f"r{name} {node}_source {node} {DRIVE_OHMS:g}\n")


def clock_points(delay, stop, skipped=0):
    """Return PWL points of a 50% duty clock whose first rise is centred on delay.

    The first `skipped` pulses are left out.
    """
    points = [(0.0, 0)]
    start = delay + skipped * CYCLE
    while start - EDGE / 2 < stop:
        points.append((start - EDGE / 2, 0))
        points.append((start + EDGE / 2, "{vdd}"))
        points.append((start + CYCLE / 2 - EDGE / 2, "{vdd}"))
        points.append((start + CYCLE / 2 + EDGE / 2, 0))
        start += CYCLE
    return points


def data_points(phase, bits):
    """Return PWL points of sampler data that changes a latch delay after its phase rises."""
    points = [(0.0, 0)]
    level = 0
    for cycle, bit in enumerate(bits):
        if bit == level:
            continue
        centre = FIRST_EDGE + phase * PHASE_STEP + cycle * CYCLE + LATCH_DELAY
        points.append((centre - EDGE / 2, "{vdd}" if level else 0))
        points.append((centre + EDGE / 2, "{vdd}" if bit else 0))
        level = bit
    return points


def write_deck(folder, header, netlist, name, offset, decisions, state):
    """Write one transient with the divider clock moved by offset.

    State 1 leaves out the divider's first clock pulse, so clk2g takes the other phase.
    """
    lines = [f"* demux2 at clk2g offset {offset * 1e12:+.2f} ps\n",
             f".include {header}\n", f".include {netlist}\n\n"]

    # Supplies, ramped because the run starts from zero
    ramp = f"pwl(0 0 {RAMP * 1e12:g}p {{vdd}})"
    lines.append(f"vdemux vdd_demux 0 {ramp}\nvdivider vdd_divider 0 {ramp}\n\n")

    # Clock phases
    for phase in range(PHASES):
        points = clock_points(FIRST_EDGE + phase * PHASE_STEP, STOP)
        lines.append(source_line(f"clk{phase}", f"clk{phase}", points))

    # Divider clocks, moved by the offset
    # The divider has its own copy of phases 0 and 4, so clk2g moves against the
    # sampler phases while it still drives its real load.
    start = FIRST_EDGE + offset
    lines.append(source_line("divclk", "divider_clk", clock_points(start, STOP, state)))
    lines.append(source_line("divclkb", "divider_clkb", clock_points(start + CYCLE / 2, STOP, state)))

    # Sampler decisions
    for phase in range(PHASES):
        lines.append(source_line(f"d{phase}", f"d{phase}", data_points(phase, decisions[:, phase])))

    # Blocks and loads
    clocks = " ".join(f"clk{phase}" for phase in reversed(range(PHASES)))
    data = " ".join(f"d{phase}" for phase in reversed(range(PHASES)))
    outputs = " ".join(f"q{bit}" for bit in reversed(range(BITS)))
    lines.append("\nxdivider divider_clk divider_clkb clk2g clk2gb vdd_divider 0 div2\n")
    lines.append(f"xdemux {data} {clocks} clk2g {outputs} vdd_demux 0 demux2\n")
    lines.append(f"clogic clk2g 0 {LOGIC_CLOCK_LOAD:g}\n")
    for bit in range(BITS):
        lines.append(f"cq{bit} q{bit} 0 {Q_LOAD:g}\n")

    # Run and save
    # The run starts from zero with uic, because the operating point of so many
    # dynamic nodes at rest does not converge.
    vectors = ["clk0", "divider_clk", "clk2g"] + [f"q{bit}" for bit in range(BITS)]
    saved = " ".join(f"v({vector})" for vector in vectors) + " i(vdemux) i(vdivider)"
    lines.append(f"\n.tran {STEP * 1e12:g}p {STOP * 1e9:.4f}n uic\n")
    lines.append(".control\nset num_threads=1\nrun\n"
                 f"wrdata {name}.txt {saved}\n"
                 "let reached = time[length(time) - 1]\n"
                 "echo \"reached = $&reached\"\n.endc\n.end\n")
    deck = pathlib.Path(folder, f"{name}.sp")
    deck.write_text("".join(lines))
    return deck, vectors + ["idemux", "idivider"]


# Measurement

def capture_words(waves, vdd):
    """Sample q0..q15 twice in every clk2g period after the settling time.

    A bit whose two samples differ counts as no valid level.
    """
    edges = crossings(waves["time"], waves["clk2g"], vdd / 2, +1)
    edges = edges[(edges > SETTLE) & (edges + 2 * CYCLE < waves["time"][-1])]
    if edges.size < 2:
        raise MeasurementError(f"clk2g has {edges.size} rising edges after {SETTLE * 1e9} ns")
    periods = np.diff(edges)
    if np.any(np.abs(periods - 2 * CYCLE) > 0.1 * CYCLE):
        raise MeasurementError(f"clk2g period runs from {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps")
    levels = []
    for fraction in SAMPLE_FRACTIONS:
        instants = edges + fraction * 2 * CYCLE
        samples = [np.interp(instants, waves["time"], waves[f"q{bit}"]) for bit in range(BITS)]
        levels.append(logic_levels(np.column_stack(samples), vdd))
    words = levels[0].copy()
    words[levels[0] != levels[1]] = -1
    return words, edges


def mean_delay(starts, stops, limit):
    """Return the mean time from each stop back to the latest start, over stops within limit of it."""
    starts = np.sort(np.asarray(starts))
    delays = []
    for stop in stops:
        earlier = starts[starts < stop]
        if earlier.size and stop - earlier[-1] < limit:
            delays.append(stop - earlier[-1])
    if not delays:
        raise MeasurementError("no edge pair to measure a delay on")
    return float(np.mean(delays))


def timing(waves, vdd):
    """Return the divider delay, the clk2g to q delay and the supply current."""
    time_axis = waves["time"]
    settled = time_axis > SETTLE
    clock = crossings(time_axis, waves["divider_clk"], vdd / 2, +1)
    clk2g = crossings(time_axis, waves["clk2g"], vdd / 2, +1)
    clk2g = clk2g[clk2g > SETTLE]
    divider = mean_delay(clock, clk2g, CYCLE)

    # Every q edge after a clk2g rise
    edges = []
    for bit in range(BITS):
        for direction in (+1, -1):
            found = crossings(time_axis, waves[f"q{bit}"], vdd / 2, direction)
            edges.extend(found[found > SETTLE])
    output = mean_delay(clk2g, edges, CYCLE)

    # Average over whole clk2g periods
    start, stop = clk2g[0], clk2g[-1]
    if stop - start < 4 * CYCLE:
        raise MeasurementError("too few clk2g periods to average the supply current")
    window = settled & (time_axis >= start) & (time_axis <= stop)
    current = -(waves["idemux"] + waves["idivider"])
    supply = float(np.trapezoid(current[window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0]))
    if not supply > 0:
        raise MeasurementError(f"supply current of {supply} A")
    return divider, output, supply


def run_offset(env, decisions, offset, state, label):
    """Simulate one offset and return whether every word matched, the cycle shift and the waveforms."""
    name = f"demux2_{label}"
    deck, vectors = write_deck(env["dir"], env["header"], env["netlist"], name, offset, decisions, state)
    ngspice.run(deck, env["dir"], stop_time=STOP)
    waves = read_wrdata(pathlib.Path(env["dir"], f"{name}.txt"), vectors)
    words, _ = capture_words(waves, env["vdd"])
    shift, errors = word_errors(words[:WORDS], decisions)
    passed = errors == 0
    verdict = "pass" if passed else f"fail, {errors} wrong bits"
    print(f"offset {offset * 1e12:+7.2f} ps, divider state {state}: {verdict} "
          f"over {WORDS} words (cycle shift {shift})", flush=True)
    return passed, shift, waves


def refine(env, decisions, results, nominal_pass):
    """Bisect each edge of the passing run that lies inside the sweep."""
    if not nominal_pass:
        return
    for side in (-1, +1):
        for _ in range(REFINE_STEPS):
            low, high = passing_window(results.items())
            inner = low if side < 0 else high
            outside = sorted((offset for offset in results if (offset - inner) * side > 0), key=lambda o: abs(o - inner))
            if not outside:
                break
            middle = round((inner + outside[0]) / 2, 15)
            results[middle], _, _ = run_offset(env, decisions, middle, 0, f"{middle * 1e12:+.2f}ps")


def main():
    began = time.time()
    env = ngspice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    print(f"demux2 bench at {env['corner']}: vdd {env['vdd']} V, {env['temp']} C", flush=True)
    cycles = int(math.ceil((STOP - FIRST_EDGE) / CYCLE)) + 2
    decisions = sampler_decisions(cycles)

    # Coarse sweep from one divider state
    results = {}
    for offset in COARSE_OFFSETS:
        results[offset], shift, waves = run_offset(env, decisions, offset, 0, f"{offset * 1e12:+.0f}ps")
        if offset == 0.0:
            nominal_shift, nominal_waves = shift, waves

    # Other divider state at the nominal offset
    other_pass, other_shift, _ = run_offset(env, decisions, 0.0, 1, "state1")
    if (other_shift - nominal_shift) % 2 != 1:
        raise MeasurementError("both divider runs put clk2g on the same phase of clk0")

    # Edges of the window
    refine(env, decisions, results, results[0.0])
    low, high = passing_window(results.items())
    if not other_pass:
        print("the other divider state fails at the nominal offset, so the window is empty")
        low = high = 0.0
    else:
        print(f"passing offsets {low * 1e12:+.2f} to {high * 1e12:+.2f} ps")
        if low == min(results) or high == max(results):
            print("the window reaches the end of the sweep, so its width is a lower bound")

    # Delays and current at the nominal offset
    divider, output, supply = timing(nominal_waves, env["vdd"])
    print(f"{len(results) + 1} transients, {time.time() - began:.0f} s wall", flush=True)

    print(f"window_ps = {(high - low) * 1e12:.2f}")
    print(f"supply_ua = {supply * 1e6:.1f}")
    print(f"clk2g_to_q_ps = {output * 1e12:.2f}")
    print(f"clk0_to_clk2g_ps = {divider * 1e12:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"demux2 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
