"""Demux and divider timing bench"""

import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import OPERATING_POINT_CONTROL, OPERATING_POINT_OPTIONS, cpu_seconds  # noqa: E402
from benches import dco  # noqa: E402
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

# Clock path run
# Bench ring phases drive clk_buf and cml2cmos as in clockgen, and each clock
# carries the lane's own samplers, divider and demux from rx_afe.
CLOCK_PATH_LEAVES = ("clk_buf", "sampler", "bias")

# Ring phases
# The sources take the least settled ring swing seen, 156 mV of differential
# amplitude at ss_hot, at every corner. The common mode and the source
# resistance follow the ring's 2 mA tail and 200 ohm loads.
RING_AMPLITUDE = 0.156
RING_TAIL = 2e-3
RING_OHMS = 200.0
CLOCK_PATH_STOP = 3e-9
CLOCK_PATH_SETTLE = 1.5e-9
CLOCK_PATH_STEP = 1e-12
LATEST_EDGE = CYCLE / 16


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


# Clock path measurements

def duty_cycle(rising, falling, period):
    """Return the mean high fraction of a clock over its complete high phases.

    Every rise must be followed by exactly one fall before the next rise, and
    every high phase must be shorter than a period.
    """
    rising = np.sort(np.asarray(rising, dtype=float))
    falling = np.sort(np.asarray(falling, dtype=float))
    if not period > 0:
        raise MeasurementError(f"period of {period} s")
    if rising.size < 2:
        raise MeasurementError(f"{rising.size} rising edges, need two")
    highs = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges between the rises at {start * 1e12:.1f} and "
                                   f"{stop * 1e12:.1f} ps")
        highs.append(inside[0] - start)
    if np.any(np.abs(np.diff(rising) - period) > period / 8):
        raise MeasurementError(f"rises come {np.diff(rising).min() * 1e12:.1f} to {np.diff(rising).max() * 1e12:.1f} "
                               f"ps apart against a {period * 1e12:.1f} ps period")
    return float(np.mean(highs) / period)


def phase_errors(rising, period):
    """Return each phase's mean offset from an even grid, with the common delay removed.

    rising holds the rising crossings of phases 0 to N-1. Phase k must rise once
    near k/N of a period after every rise of phase 0 that leaves room for the
    others, within a sixteenth of a period of that place.
    """
    phases = len(rising)
    if phases < 2:
        raise MeasurementError(f"{phases} phases, need two")
    if not period > 0:
        raise MeasurementError(f"period of {period} s")
    edges = [np.sort(np.asarray(phase_edges, dtype=float)) for phase_edges in rising]
    if any(phase_edges.size == 0 for phase_edges in edges):
        raise MeasurementError("a phase has no rising edge")
    window = LATEST_EDGE * period / CYCLE
    last = min(phase_edges[-1] for phase_edges in edges)
    references = edges[0][edges[0] + period <= last + window]
    if references.size == 0:
        raise MeasurementError("no rise of phase 0 leaves a whole period for the others")

    # Match each phase to its place after every reference
    offsets = np.zeros((references.size, phases))
    for row, reference in enumerate(references):
        for phase in range(phases):
            place = reference + phase * period / phases
            near = edges[phase][np.abs(edges[phase] - place) < window]
            if near.size != 1:
                raise MeasurementError(f"phase {phase} has {near.size} rises within {window * 1e12:.1f} ps of "
                                       f"{place * 1e12:.1f} ps")
            offsets[row, phase] = near[0] - place

    # Remove the common delay
    error = offsets.mean(axis=0)
    return error - error.mean()


def clock_summary(duties, errors):
    """Return the lowest and highest duty cycle and the largest phase error in either sense."""
    duties = np.asarray(duties, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if duties.size == 0 or errors.size == 0:
        raise MeasurementError("no clock to summarise")
    if not (np.all(np.isfinite(duties)) and np.all(np.isfinite(errors))):
        raise MeasurementError("a duty cycle or phase error is not finite")
    return float(duties.min()), float(duties.max()), float(np.abs(errors).max())


def clock_figures(time, clocks, vdd, period, start):
    """Return the duty cycles and phase errors of the clocks from start on, at half the supply."""
    settled = time >= start
    if np.count_nonzero(settled) < 2:
        raise MeasurementError(f"the waveform ends before {start * 1e9:.2f} ns")
    rising, duties = [], []
    for clock in clocks:
        up = crossings(time[settled], clock[settled], vdd / 2, +1)
        down = crossings(time[settled], clock[settled], vdd / 2, -1)
        # Allow a quarter period at each end, where a rise can fall just outside the window
        if up.size == 0 or up[0] > start + 1.25 * period or up[-1] < time[-1] - 1.25 * period:
            raise MeasurementError(f"clock {len(rising)} does not rise in every period from "
                                   f"{start * 1e9:.2f} ns to the end")
        duties.append(duty_cycle(up, down, period))
        rising.append(up)
    return np.array(duties), phase_errors(rising, period)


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


def clock_path_deck(env, folder):
    """Write the clock path run: bench ring phases through clk_buf and cml2cmos into the lane's loads."""
    netlist = env["netlist"].read_text().lower()
    lines = ["* clock path with the lane's loads", f".include {env['header']}", f".include {env['netlist']}"]

    # Take the leaves that the bench's netlist lacks from circuits/
    # The bench's cell list names div2, demux2 and cml2cmos only, so clk_buf, the
    # sampler and the bias block come from their schematics until it names them.
    missing = [cell for cell in CLOCK_PATH_LEAVES if f".subckt {cell} " not in netlist]
    lines += [f".include {ROOT / 'circuits' / f'{cell}.sp'}" for cell in missing]

    # Supplies and bias
    lines += ["", f"Vdd vdd vss {env['vdd']:.4g}", "Vss vss 0 0", "Iref vdd iref 20u",
              "xbias iref nbias pbias vcm vdd vss bias", ""]

    # Ring phases 45 degrees apart
    lines.append("* ring phases")
    middle = f"{{vdd-{RING_TAIL / 2 * RING_OHMS:g}*rspread}}"
    for phase in range(PHASES):
        degrees = (360 - 360 * phase / PHASES) % 360
        for side, sign in (("p", 1), ("n", -1)):
            node = f"ring{phase}{side}"
            lines += [f"Vring{phase}{side} {node}_source 0 sin({middle} {sign * RING_AMPLITUDE / 2:.4g} "
                      f"{1 / CYCLE:.6g} 0 0 {degrees:g})",
                      f"Rring{phase}{side} {node}_source {node} {{{RING_OHMS:g}*rspread}}"]

    # Buffers and converters
    lines += ["", "* clock path"]
    for phase in range(PHASES):
        lines += [f"xbuf{phase} ring{phase}p ring{phase}n buf{phase}p buf{phase}n nbias vdd vss clk_buf",
                  f"xconv{phase} buf{phase}p buf{phase}n clk{phase} vdd vss cml2cmos"]

    # Loads of the lane
    clocks = [f"clk{phase}" for phase in range(PHASES)]
    afe_text = (ROOT / "circuits" / "rx_afe.sp").read_text()
    lines += ["", "* loads", *dco.lane_loads(afe_text, clocks, env["vdd"])]

    # Run and save
    saved = " ".join(f"v({clock})" for clock in clocks)
    lines += ["", ".options minbreak=1e-15", *OPERATING_POINT_OPTIONS, "", ".control", "set num_threads=1",
              "option klu", *OPERATING_POINT_CONTROL,
              f"tran {CLOCK_PATH_STEP * 1e12:g}p {CLOCK_PATH_STOP * 1e9:g}n 0 {CLOCK_PATH_STEP * 1e12:g}p",
              f"wrdata clock_path.txt {saved}", "let reached = time[length(time) - 1]",
              "echo \"reached = $&reached\"", ".endc", ".end", ""]
    deck = pathlib.Path(folder, "clock_path.sp")
    deck.write_text("\n".join(lines))
    return deck, clocks, missing


def run_clock_path(env):
    """Simulate the clock path and return the duty cycles and phase errors of the eight clocks."""
    deck, clocks, missing = clock_path_deck(env, env["dir"])
    if missing:
        print(f"clock path: {', '.join(missing)} from circuits/, not in the bench's netlist", flush=True)
    ngspice.run(deck, env["dir"], stop_time=CLOCK_PATH_STOP)
    waves = read_wrdata(pathlib.Path(env["dir"], "clock_path.txt"), clocks)
    duties, errors = clock_figures(waves["time"], [waves[clock] for clock in clocks], env["vdd"], CYCLE,
                                   CLOCK_PATH_SETTLE)
    for phase in range(PHASES):
        print(f"clk{phase}: duty cycle {duties[phase] * 100:.2f}%, phase error {errors[phase] * 1e12:+.2f} ps",
              flush=True)
    return duties, errors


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

    # Clock path into the lane's loads
    lowest_duty, highest_duty, phase_error = clock_summary(*run_clock_path(env))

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
    print(f"{len(results) + 2} transients, {time.time() - began:.0f} s wall", flush=True)

    print(f"window_ps = {(high - low) * 1e12:.2f}")
    print(f"supply_ua = {supply * 1e6:.1f}")
    print(f"clk2g_to_q_ps = {output * 1e12:.2f}")
    print(f"clk0_to_clk2g_ps = {divider * 1e12:.2f}")
    print(f"duty_cycle_pct_min = {lowest_duty * 100:.2f}")
    print(f"duty_cycle_pct_max = {highest_duty * 100:.2f}")
    print(f"phase_error_ps = {phase_error * 1e12:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"demux2 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
