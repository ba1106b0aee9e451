"""Demux and divider timing bench"""

import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import OPERATING_POINT_CONTROL, OPERATING_POINT_OPTIONS, cpu_seconds, reference_source  # noqa: E402
from benches import dco_deck, dco_runs  # noqa: E402
from benches import ngspice  # noqa: E402
from model import tx  # noqa: E402
from benches.measure import MeasurementError, crossings, read_wrdata  # noqa: E402

PHASES = 8
BITS = 16
CYCLE = 250e-12
TARGET_FREQUENCY = 1 / CYCLE

# Sources and loads
# Each sampler decision reaches the demux through 1 kohm a latch delay after
# its own phase rises. The clk2g load adds the clock root of the logic, and
# each q carries one logic flop input with its wire.
EDGE = 15e-12
DRIVE_OHMS = 1000.0
LATCH_DELAY = 30e-12
LOGIC_CLOCK_LOAD = 2e-15
Q_LOAD = 1e-15

# Divider clocks
# The nominal run takes copies of clk0 and clk4. Every other run replays them
# from the nominal run, moved by its offset, because an ideal line there cost
# half as much again and stopped on a time step. Each run's own clk0 must stay
# within REPLAY_TOLERANCE of the nominal run's, so the replay still follows
# the ring. It stayed within 0.03 ps at tt.
REPLAY_FILE = "divider_clocks.txt"
REPLAY_TOLERANCE = 0.25e-12

# Bias block and clock generator, wired as in the DCO bench
BIAS_INSTANCE = dco_deck.BIAS_INSTANCE
CLOCK_BIAS = dco_deck.CLOCK_BIAS
CLOCK_INSTANCE = dco_deck.CLOCK_INSTANCE
WINDOW_LEAVES = ("dco_stage", "clk_buf", "cml2cmos", "bias", "sampler", "div2", "demux2")
LEVELS = ("dco", "clockgen")

# Sampler decisions
# Rows of eight PRBS7 bits step on clk0 and each phase takes its bit on its
# own rise, so the data follow the ring at any frequency. The threshold bridge
# sees a crossing at the first time point past it, so a launch comes up to one
# time step late.
PRBS_LENGTH = 7
THRESHOLD_DELAY = 1e-12
LOGIC_DELAY = 1e-12

# Transient
STEP = 2e-12
RAMP = 50e-12
SETTLE = 1.0e-9
WORDS = 8
# Run an eighth of a cycle beyond the last word, so a ring up to 0.7% slower
# than 4 GHz still leaves every word inside the run.
STOP = SETTLE + (WORDS + 1) * 2 * CYCLE + CYCLE / 8

# Word sampling, as fractions of the clk2g period after its rising edge
SAMPLE_FRACTIONS = (0.5, 0.94)
LOW_LEVEL = 0.3
HIGH_LEVEL = 0.7

# Offset sweep
COARSE_OFFSETS = (-60e-12, -30e-12, 0.0, 30e-12, 60e-12)
REFINE_STEPS = 2

# Ring code
# Short runs of the clock generator with the lane's gates on every clock pick
# the code. The first starts cold at band acquisition's band at tt, and each
# later one from the ring's last state, which settles within two cycles. The
# period comes from the rises after RING_SETTLE, at least three down to 2.4 GHz.
FIRST_CODE = (23, 0)
RING_STOP = 1.75e-9
RING_SETTLE = 0.5e-9
RING_TOLERANCE = 1e-3
RING_ATTEMPTS = 5
NO_OPERATING_POINT = dco_runs.NO_OPERATING_POINT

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


def prbs_masks(count):
    """Return PRBS7 bits 7 to 6 + count, each as the mask of the first seven bits whose XOR gives it."""
    masks = [1 << bit for bit in range(PRBS_LENGTH)]
    while len(masks) < PRBS_LENGTH + count:
        masks.append(masks[-7] ^ masks[-6])
    return masks[PRBS_LENGTH:]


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


def clock_period(time, clock, vdd, start):
    """Return the period of a clock from a straight line through its rises at half the supply after start.

    Every interval between rises must lie within an eighth of the mean, so a
    missing or extra edge fails.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    settled = time >= start
    if np.count_nonzero(settled) < 2:
        raise MeasurementError(f"the waveform ends before {start * 1e9:.2f} ns")
    rises = crossings(time[settled], clock[settled], vdd / 2, +1)
    if rises.size < 3:
        raise MeasurementError(f"{rises.size} rising edges after {start * 1e9:.2f} ns, need three")
    intervals = np.diff(rises)
    if np.any(np.abs(intervals - intervals.mean()) > intervals.mean() / 8):
        raise MeasurementError(f"rises come {intervals.min() * 1e12:.1f} to {intervals.max() * 1e12:.1f} ps apart")
    return float(np.polyfit(np.arange(rises.size), rises, 1)[0])


# Deck

def cell_files(env, leaves):
    """Return the files that a deck includes after its header, and the leaves taken from circuits/.

    The bench's netlist comes first, then the leaves that it lacks from their
    schematics, then the dco and clockgen levels.
    """
    netlist = env["netlist"].read_text().lower()
    missing = [cell for cell in leaves if f".subckt {cell} " not in netlist]
    files = [env["netlist"], *(ROOT / "circuits" / f"{cell}.sp" for cell in missing),
             *(ROOT / "circuits" / f"{level}.sp" for level in LEVELS)]
    return files, missing


def gate_loads(cells_text, clocks, real=()):
    """Return the gates that rx_afe's instances hang on the clocks, leaving out the cells in real."""
    afe_text = (ROOT / "circuits" / "rx_afe.sp").read_text()
    kept = [line for line in dco_deck.logical_lines(afe_text)
            if line[0] not in "xX" or dco_deck.instance_of(line)[2] not in real]
    return dco_deck.input_device_loads("\n".join(kept), cells_text, clocks)


def clock_generator_lines(code, vdd, ring_state=None):
    """Return the bias block, the ring code, the clock generator and the ring's start.

    ring_state holds the ring nets o0p to o3n, as a ring run leaves them;
    without it the ring starts cold as in the DCO bench.
    """
    band, fine = code
    bands = " ".join(f"band{bit}" for bit in reversed(range(dco_deck.BAND_BITS)))
    fines = " ".join(f"fine{bit}" for bit in reversed(range(dco_deck.FINE_BITS)))
    clocks = " ".join(f"clk{phase}" for phase in reversed(range(PHASES)))
    return ["* bias from the lane's reference current", *reference_source(), BIAS_INSTANCE, "",
            "* ring code", *dco_deck.control_sources(band, fine, vdd), "",
            "* clock generator", f"{CLOCK_INSTANCE} {CLOCK_BIAS} {bands} {fines} {clocks} vdd vss clockgen", "",
            "* ring start", *dco_deck.ring_ic(f"{CLOCK_INSTANCE}.xdco", vdd, ring_state)]


def decision_lines(vdd):
    """Return the XSPICE lines that drive d0 to d7 with the rows of sampler_decisions.

    A register on clk0 holds the first seven bits of a row, and XOR gates give
    its last bit and the next row. Phase k takes bit k on its own rise, except
    phase 0, whose rise steps the register, so it takes the first bit of the
    next row. Each bit then ramps over EDGE behind DRIVE_OHMS, centred a latch
    delay after its phase crosses half the supply.
    """
    seed = tx.prbs7(PRBS_LENGTH)
    masks = prbs_masks(PHASES)
    capture = LATCH_DELAY - THRESHOLD_DELAY - LOGIC_DELAY - EDGE / 2
    timing = (f"set_delay={LOGIC_DELAY:g} reset_delay={LOGIC_DELAY:g} "
              f"rise_delay={LOGIC_DELAY:g} fall_delay={LOGIC_DELAY:g}")
    phases = [f"phase{phase}" for phase in reversed(range(PHASES))]
    lines = [
        f".model decision_threshold adc_bridge in_low={vdd / 2:.5g} in_high={vdd / 2:.5g} "
        f"rise_delay={THRESHOLD_DELAY:g} fall_delay={THRESHOLD_DELAY:g}",
        f".model decision_gate d_xor rise_delay={LOGIC_DELAY:g} fall_delay={LOGIC_DELAY:g}",
        f".model decision_low d_dff ic=0 clk_delay={LOGIC_DELAY:g} {timing}",
        f".model decision_high d_dff ic=1 clk_delay={LOGIC_DELAY:g} {timing}",
        f".model decision_capture d_dff ic=0 clk_delay={capture:g} {timing}",
        f".model decision_output dac_bridge out_low=0 out_high={vdd:.4g} out_undef=0 "
        f"t_rise={EDGE:g} t_fall={EDGE:g}",
        f"Athreshold [{' '.join(f'clk{phase}' for phase in reversed(range(PHASES)))}] [{' '.join(phases)}] "
        "decision_threshold",
    ]

    # Row register and gates
    for bit in range(PRBS_LENGTH):
        model = "decision_high" if seed[bit] else "decision_low"
        lines.append(f"Arow{bit} next{bit} phase0 NULL NULL row{bit} NULL {model}")
    for index, mask in enumerate(masks):
        output = "row7" if index == 0 else f"next{index - 1}"
        inputs = " ".join(f"row{bit}" for bit in range(PRBS_LENGTH) if mask >> bit & 1)
        lines.append(f"Agate_{output} [{inputs}] {output} decision_gate")

    # Bit of each phase
    sources = ["next0", *(f"row{phase}" for phase in range(1, PHASES))]
    for phase, source in enumerate(sources):
        lines.append(f"Acapture{phase} {source} phase{phase} NULL NULL bit{phase} NULL decision_capture")
    bits = " ".join(f"bit{phase}" for phase in reversed(range(PHASES)))
    drives = " ".join(f"d{phase}_source" for phase in reversed(range(PHASES)))
    lines.append(f"Aoutput [{bits}] [{drives}] decision_output")
    lines += [f"Rd{phase} d{phase}_source d{phase} {DRIVE_OHMS:g}" for phase in range(PHASES)]
    return lines


def divider_delay(offset, state, period=None):
    """Return how far the divider's clocks lag clk0 and clk4 for an offset and a divider state.

    A negative offset lags by a ring period more, and state 1 adds a period, so
    that clk2g takes the other phase of clk0. Only these need the period.
    """
    if state not in (0, 1):
        raise MeasurementError(f"divider state {state!r}, not 0 or 1")
    if not math.isfinite(offset):
        raise MeasurementError(f"offset {offset} is not finite")
    if offset >= 0 and state == 0 and period is None:
        return offset
    if period is None or not period > 0:
        raise MeasurementError(f"a ring period of {period} s cannot place offset {offset} in state {state}")
    if abs(offset) >= period / 2:
        raise MeasurementError(f"offset {offset * 1e12:.1f} ps is half a ring period or more")
    return offset + (period if offset < 0 else 0.0) + state * period


def divider_clock_lines(delay, replay=None):
    """Return the divider's clocks: copies of clk0 and clk4, or the nominal run's clk0 and clk4 played delay later.

    replay names the file that replay_text wrote from the nominal run.
    """
    if delay == 0 and replay is None:
        return ["Edivider_clk divider_clk vss clk0 vss 1", "Edivider_clkb divider_clkb vss clk4 vss 1"]
    if replay is None or not delay >= 0:
        raise MeasurementError(f"a divider clock delay of {delay} s needs the nominal run's clocks")
    return [f".model divider_replay filesource file=\"{replay}\" amploffset=[0 0] amplscale=[1 1] "
            f"timeoffset={delay:.6e} timescale=1 timerelative=false amplstep=false",
            "Adivider_clocks %vd([divider_clk vss divider_clkb vss]) divider_replay"]


def replay_text(waves):
    """Return the file that replays clk0 and clk4 of a run, a line of time, clk0 and clk4 for each point."""
    time_axis = np.asarray(waves["time"], dtype=float)
    columns = [np.asarray(waves[clock], dtype=float) for clock in ("clk0", "clk4")]
    if time_axis.size < 2 or any(column.shape != time_axis.shape for column in columns):
        raise MeasurementError("the nominal run's clocks do not share one time axis of two points or more")
    if not (np.all(np.isfinite(time_axis)) and all(np.all(np.isfinite(column)) for column in columns)):
        raise MeasurementError("the nominal run's clocks hold a value that is not finite")
    if time_axis[0] != 0 or np.any(np.diff(time_axis) <= 0):
        raise MeasurementError("the nominal run's time axis does not rise from zero")
    return "".join(f"{moment:.9e} {first:.6e} {second:.6e}\n"
                   for moment, first, second in zip(time_axis, *columns))


def tracking_error(reference, waves, vdd, start):
    """Return the largest distance between the clk0 rises of a run and those of the reference run after start."""
    rises = []
    for run in (reference, waves):
        settled = run["time"] >= start
        rises.append(crossings(run["time"][settled], run["clk0"][settled], vdd / 2, +1))
    if rises[0].size < 2 or rises[0].size != rises[1].size:
        raise MeasurementError(f"clk0 rises {rises[1].size} times after {start * 1e9:.2f} ns against "
                               f"{rises[0].size} in the nominal run")
    return float(np.abs(rises[1] - rises[0]).max())


def ramp(start, vdd):
    """Return a PWL supply that rises over RAMP from start."""
    points = [(0.0, 0.0)] + ([(start, 0.0)] if start > 0 else []) + [(start + RAMP, vdd)]
    return "pwl(" + " ".join(f"{time * 1e12:.3f}p {level:.4g}" for time, level in points) + ")"


def control_lines(stop, name, saved, extra=()):
    """Return the options and control block of a transient that writes saved and echoes its end."""
    return [".options minbreak=1e-15", *OPERATING_POINT_OPTIONS, "", ".control", "set num_threads=1",
            "option klu", *OPERATING_POINT_CONTROL,
            f"tran {STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {STEP * 1e12:g}p",
            f"wrdata {name}.txt {saved}", *extra,
            "let reached = time[length(time) - 1]", "echo \"reached = $&reached\"", ".endc", ".end", ""]


def write_deck(env, folder, name, code, delay, ring_state=None, replay=None):
    """Write one window run: the clock generator clocks the demux, and the divider's clocks lag by delay.

    The demux, divider and samplers load the clocks as in the lane: the demux
    itself, and the gates of the others. The divider's supply rises as its
    clocks arrive, so a delay moves its whole start.
    """
    vdd = env["vdd"]
    files, _ = cell_files(env, WINDOW_LEAVES)
    cells_text = "\n".join(path.read_text() for path in files)
    clocks = [f"clk{phase}" for phase in range(PHASES)]
    data = " ".join(f"d{phase}" for phase in reversed(range(PHASES)))
    outputs = " ".join(f"q{bit}" for bit in reversed(range(BITS)))
    vectors = ["clk0", "clk4", "divider_clk", "clk2g"] + [f"q{bit}" for bit in range(BITS)]
    saved = " ".join(f"v({vector})" for vector in vectors) + " i(vdemux) i(vdivider)"
    lines = [f"* demux2 with the divider's clocks {delay * 1e12:.2f} ps behind the ring",
             f".include {env['header']}", *(f".include {path}" for path in files), "",
             "* supplies", f"Vdd vdd vss {vdd:.4g}", "Vss vss 0 0", "",
             *clock_generator_lines(code, vdd, ring_state), "",
             "* gates of the samplers and the divider on the clocks", *gate_loads(cells_text, clocks, ("demux2",)), "",
             "* sampler decisions", *decision_lines(vdd), "",
             "* divider clocks", *divider_clock_lines(delay, replay), "",
             "* divider and demux, powered after the operating point",
             f"Vdemux vdd_demux vss {ramp(0.0, vdd)}", f"Vdivider vdd_divider vss {ramp(delay, vdd)}",
             "xdivider divider_clk divider_clkb clk2g clk2gb vdd_divider vss div2",
             f"xdemux {data} {' '.join(reversed(clocks))} clk2g {outputs} vdd_demux vss demux2",
             f"Clogic clk2g vss {LOGIC_CLOCK_LOAD:g}", *(f"Cq{bit} q{bit} vss {Q_LOAD:g}" for bit in range(BITS)), "",
             *control_lines(STOP, name, saved)]
    deck = pathlib.Path(folder, f"{name}.sp")
    deck.write_text("\n".join(lines))
    return deck, vectors + ["idemux", "idivider"]


def ring_deck(env, folder, code, ring_state=None):
    """Write a run of the clock generator alone at code, with the gates of the lane on every clock."""
    vdd = env["vdd"]
    files, _ = cell_files(env, WINDOW_LEAVES)
    cells_text = "\n".join(path.read_text() for path in files)
    clocks = [f"clk{phase}" for phase in range(PHASES)]
    name = f"ring_b{code[0]:02d}_f{code[1]:03d}"
    lines = [f"* ring at band {code[0]} fine {code[1]}",
             f".include {env['header']}", *(f".include {path}" for path in files), "",
             "* supplies", f"Vdd vdd vss {vdd:.4g}", "Vss vss 0 0", "",
             *clock_generator_lines(code, vdd, ring_state), "",
             "* gates of the lane on the clocks", *gate_loads(cells_text, clocks), "",
             *control_lines(RING_STOP, name, "v(clk0)",
                            dco_deck.state_lines(f"{CLOCK_INSTANCE}.", dco_deck.RING_NODES))]
    deck = pathlib.Path(folder, f"{name}.sp")
    deck.write_text("\n".join(lines))
    return deck, name


def clock_path_deck(env, folder):
    """Write the clock path run: bench ring phases through clk_buf and cml2cmos into the lane's loads."""
    netlist = env["netlist"].read_text().lower()
    lines = ["* clock path with the lane's loads", f".include {env['header']}", f".include {env['netlist']}"]

    # Take the leaves that the bench's netlist lacks from circuits/
    missing = [cell for cell in CLOCK_PATH_LEAVES if f".subckt {cell} " not in netlist]
    lines += [f".include {ROOT / 'circuits' / f'{cell}.sp'}" for cell in missing]

    # Supplies and bias
    lines += ["", f"Vdd vdd vss {env['vdd']:.4g}", "Vss vss 0 0", *reference_source(), BIAS_INSTANCE, ""]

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
        lines += [f"xbuf{phase} ring{phase}p ring{phase}n buf{phase}p buf{phase}n {CLOCK_BIAS} vdd vss clk_buf",
                  f"xconv{phase} buf{phase}p buf{phase}n clk{phase} vdd vss cml2cmos"]

    # Loads of the lane
    clocks = [f"clk{phase}" for phase in range(PHASES)]
    afe_text = (ROOT / "circuits" / "rx_afe.sp").read_text()
    lines += ["", "* loads", *dco_deck.lane_loads(afe_text, clocks, env["vdd"])]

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


# Ring code

def law_code(code, frequency, target=TARGET_FREQUENCY):
    """Return the code that the DCO bench's rough period law puts at target, from a run at code.

    The band is the highest whose fine-0 frequency the law puts at or below
    target, as band acquisition leaves it, and fine is rounded within its rails.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"ring frequency of {frequency} Hz")
    top = 1 / frequency / dco_runs.relative_period(code)
    slower = [band for band in range(dco_deck.TOP_BAND + 1)
              if top * dco_runs.relative_period((band, dco_deck.FINE_RAILS[0])) >= 1 / target]
    band = max(slower) if slower else 0
    fine = (dco_runs.relative_period((band, dco_deck.FINE_RAILS[0])) - 1 / (target * top)) / dco_runs.PERIOD_PER_CODE
    return band, int(min(max(round(fine), dco_deck.FINE_RAILS[0]), dco_deck.FINE_RAILS[1]))


def next_code(runs, target=TARGET_FREQUENCY):
    """Return the code to run next, from runs that map the codes run so far, in order, to their frequencies.

    The latest run's band stays while a fine code within the rails reaches
    target. The fine step comes from the band's two runs nearest target, or from
    the rough period law with one. Otherwise law_code picks the band afresh.
    """
    if not runs:
        raise MeasurementError("no ring run to start from")
    if not all(math.isfinite(frequency) and frequency > 0 for frequency in runs.values()):
        raise MeasurementError(f"ring frequencies {list(runs.values())}")
    latest = list(runs)[-1]
    band = latest[0]
    points = sorted(((fine, 1 / frequency) for (run_band, fine), frequency in runs.items() if run_band == band),
                    key=lambda point: abs(point[1] - 1 / target))
    fine, period = points[0]
    if len(points) > 1:
        slope = (points[1][1] - period) / (points[1][0] - fine)
    else:
        slope = -dco_runs.PERIOD_PER_CODE * period / dco_runs.relative_period((band, fine))
    if not slope < 0:
        raise MeasurementError(f"band {band} does not speed up with fine: {points}")
    wanted = fine + (1 / target - period) / slope
    if dco_deck.FINE_RAILS[0] - 0.5 <= wanted <= dco_deck.FINE_RAILS[1] + 0.5:
        return band, int(min(max(round(wanted), dco_deck.FINE_RAILS[0]), dco_deck.FINE_RAILS[1]))
    return law_code(latest, runs[latest], target)


def run_ring(env, code, ring_state=None):
    """Simulate the clock generator at code and return its frequency and the ring's last state.

    A warm start whose operating point fails runs again from the cold start of the first code,
    because gmin stepping can fail with the ring held at another code's state (seen at ff_cold
    with R and C at 1.2).
    """
    deck, name = ring_deck(env, env["dir"], code, ring_state)
    try:
        log_text = ngspice.run(deck, env["dir"], stop_time=RING_STOP)
    except ngspice.SimulationError:
        log = pathlib.Path(env["dir"], f"{name}.log")
        if ring_state is None or NO_OPERATING_POINT not in log.read_text(errors="replace"):
            raise
        print(f"ring at band {code[0]} fine {code[1]}: no operating point from the last ring state, "
              "starting cold", flush=True)
        deck, name = ring_deck(env, env["dir"], code)
        log_text = ngspice.run(deck, env["dir"], stop_time=RING_STOP)
    waves = read_wrdata(pathlib.Path(env["dir"], f"{name}.txt"), ["clk0"])
    frequency = 1 / clock_period(waves["time"], waves["clk0"], env["vdd"], RING_SETTLE)
    print(f"ring at band {code[0]} fine {code[1]}: {frequency / 1e9:.4f} GHz", flush=True)
    return frequency, dco_deck.read_state(log_text, code, dco_deck.RING_NODES)


def find_code(env):
    """Return a code within RING_TOLERANCE of 4 GHz, its frequency and the ring's state there."""
    runs = {}
    code, ring_state = FIRST_CODE, None
    for _ in range(RING_ATTEMPTS):
        frequency, ring_state = run_ring(env, code, ring_state)
        runs[code] = frequency
        if abs(frequency / TARGET_FREQUENCY - 1) <= RING_TOLERANCE:
            return code, frequency, ring_state
        code = next_code(runs)
        if code in runs:
            break
    tried = ", ".join(f"band {band} fine {fine} at {value / 1e9:.4f} GHz" for (band, fine), value in runs.items())
    raise MeasurementError(f"no code came within {RING_TOLERANCE * 1e6:.0f} ppm of "
                           f"{TARGET_FREQUENCY / 1e9:g} GHz: {tried}")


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


def run_offset(env, plan, decisions, offset, state, label):
    """Simulate one offset and return whether every word matched, the cycle shift and the waveforms.

    plan holds the ring's code and start, and once the nominal run has given
    them, its waveforms, its replay file and the ring period.
    """
    name = f"demux2_{label}"
    delay = divider_delay(offset, state, plan.get("period"))
    deck, vectors = write_deck(env, env["dir"], name, plan["code"], delay, plan["ring_state"], plan.get("replay"))
    ngspice.run(deck, env["dir"], stop_time=STOP)
    waves = read_wrdata(pathlib.Path(env["dir"], f"{name}.txt"), vectors)
    if "nominal" in plan:
        error = tracking_error(plan["nominal"], waves, env["vdd"], SETTLE)
        if error > REPLAY_TOLERANCE:
            raise MeasurementError(f"clk0 moved {error * 1e12:.3f} ps from the nominal run, so the divider's "
                                   "replayed clocks no longer follow the ring")
    words, _ = capture_words(waves, env["vdd"])
    shift, errors = word_errors(words[:WORDS], decisions)
    passed = errors == 0
    verdict = "pass" if passed else f"fail, {errors} wrong bits"
    print(f"offset {offset * 1e12:+7.2f} ps, divider state {state}: {verdict} "
          f"over {WORDS} words (cycle shift {shift}, divider clocks {delay * 1e12:.2f} ps late)", flush=True)
    return passed, shift, waves


def refine(env, plan, decisions, results, nominal_pass):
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
            results[middle], _, _ = run_offset(env, plan, decisions, middle, 0, f"{middle * 1e12:+.2f}ps")


def main():
    began = time.time()
    env = ngspice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    print(f"demux2 bench at {env['corner']}: vdd {env['vdd']} V, {env['temp']} C", flush=True)
    _, missing = cell_files(env, WINDOW_LEAVES)
    if missing:
        print(f"window runs: {', '.join(missing)} from circuits/, not in the bench's netlist", flush=True)
    decisions = sampler_decisions(int(math.ceil(STOP / CYCLE)) + 4)

    # Clock path into the lane's loads
    lowest_duty, highest_duty, phase_error = clock_summary(*run_clock_path(env))

    # Ring code near 4 GHz
    code, frequency, ring_state = find_code(env)
    plan = {"code": code, "ring_state": ring_state}
    print(f"window runs at band {code[0]} fine {code[1]}, {frequency / 1e9:.4f} GHz", flush=True)

    # Nominal offset, whose clocks and ring period the other runs replay
    results = {}
    results[0.0], nominal_shift, nominal_waves = run_offset(env, plan, decisions, 0.0, 0, "+0ps")
    plan["period"] = clock_period(nominal_waves["time"], nominal_waves["clk0"], env["vdd"], SETTLE)
    pathlib.Path(env["dir"], REPLAY_FILE).write_text(replay_text(nominal_waves))
    plan.update(nominal=nominal_waves, replay=REPLAY_FILE)
    print(f"ring period {plan['period'] * 1e12:.3f} ps over the words", flush=True)

    # Other divider state at the nominal offset
    other_pass, other_shift, _ = run_offset(env, plan, decisions, 0.0, 1, "state1")
    if (other_shift - nominal_shift) % 2 != 1:
        raise MeasurementError("both divider runs put clk2g on the same phase of clk0")

    # Coarse sweep from one divider state
    for offset in COARSE_OFFSETS:
        if offset not in results:
            results[offset], _, _ = run_offset(env, plan, decisions, offset, 0, f"{offset * 1e12:+.0f}ps")

    # Edges of the window
    refine(env, plan, decisions, results, results[0.0])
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
    print(f"{len(results) + 1} window transients, {time.time() - began:.0f} s wall", flush=True)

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
