"""DCO bench runs"""

import math
import pathlib
import re
from typing import NamedTuple

import numpy as np

from benches import dco_deck, dco_measure
from benches.dco_deck import FINE_BITS, PHASES, RING_NODES, STAGES, TOP_BAND
from benches.dco_measure import LEAST_SEQUENCES, SETTLED_PPM, WINDOW_CYCLES
from benches import lane_deck, ngspice
from benches.measure import MeasurementError

# Largest time step of the table runs as a fraction of the expected period. The integration then
# runs the ring slow by nearly the same fraction at every code, so it cancels from the fine steps,
# which moved by less than 4 ppm against a hundredth at tt and ss_hot. The model table's target
# band takes the lane's own step instead.
STEPS_PER_CYCLE = 50
LANE_STEP = 1e-12
# A cold start and the model's anchor bands take a fortieth of the period, about 2000 ppm slow
COARSE_STEPS_PER_CYCLE = 40
# The loaded clock run, an unloaded run beside it and the two ends of the range run again on a
# hundredth. The clock edges rise over 20 to 30 ps, and on a fiftieth the phase error moved by
# 0.16 ps from one run to the next. A fiftieth also reads the ring 1200 to 1400 ppm slower, which
# would move f_min_ghz and f_max_ghz off the step of their recorded figures.
REFERENCE_STEPS_PER_CYCLE = 100

# Frequency windows of the model's points, in cycles
MODEL_WINDOW_CYCLES = 3
# A run whose last window may lie further than this from the settled frequency goes on: the
# codes of a fine step closely, the band rails and the model's points less so
RESIDUAL_PPM = 5
COARSE_RESIDUAL_PPM = 50
MODEL_RESIDUAL_PPM = 25

# Settling allowance ahead of the windows in cycles of the expected period, by how the run starts
# At slow corners the ring settles more slowly: a near or far run that has to go on lengthens the
# allowance of its kind by a cycle for the rest of the corner, up to the longest. A cold start
# takes about 3 ns to come within 30 ppm, so it runs long on the coarse step.
COLD_CYCLES = 16
FAR_CYCLES = 2
NEAR_CYCLES = 1
LONGEST_FAR_CYCLES = 6
LONGEST_NEAR_CYCLES = 3
# A run starts near when its expected frequency lies within this log ratio of its start's
NEAR_STEP = 0.01
SAME_CYCLES = 0.5
STOP_MARGIN = 1.05
ATTEMPTS = 3
# A run still outside its residual after ATTEMPTS goes on at most this many more times and then
# fails, because a figure must never take a frequency that has not settled. At ss_hot band 31 fine
# 255 was once 7.5 ppm short after three runs.
FURTHER_ATTEMPTS = 4
# A further attempt settles for one window and then measures over two windows of this many cycles.
# On a fiftieth of the period one-cycle windows wobble by up to 25 ppm about a settled ring (ff_cold,
# band 11 fine 254, against 0.2 ppm on a 1.2 ps step), and two moves of one sign in that wobble read
# as a ring still settling; windows of eight cycles there still moved by 4.7 ppm. After a cold start
# or a supply step the band plates settle over a few nanoseconds, which a long window also lets pass.
# Every run that goes on from a cold start takes these windows too, because a drift that one-cycle
# windows cannot see moved band 31 fine 255 at ss_hot_rclow by 225 ppm after its short runs read
# 7.1 ppm to come.
FURTHER_WINDOW_CYCLES = 16
MAX_RUNS = 60

# ngspice's error when gmin and source stepping both fail and the transient fallback is off
NO_OPERATING_POINT = "The operating point could not be simulated successfully"

# Rough period law for stop times and time steps only: the period falls by PERIOD_PER_BAND and
# PERIOD_PER_CODE of the band-31 fine-0 period for each band and fine code
PERIOD_PER_BAND = 0.042
PERIOD_PER_CODE = 0.00035
COLD_PERIOD = 1 / 6e9
# A cold run's windows allow for a ring as slow as this, since its period is not known yet
COLD_SLOWEST_PERIOD = 1 / 4e9


# Runs

def switch_distance(first, second):
    """Order codes by how far a run started from one moves the switches of the other.

    A band bit outweighs every fine bit, and each bit weighs its capacitor.
    """
    band_flips, fine_flips = dco_deck.flipped_bits(first, second)
    return band_flips * (1 << FINE_BITS) + fine_flips


def relative_period(code):
    """Return the rough period of a code in band-31 fine-0 periods."""
    return 1 + PERIOD_PER_BAND * (TOP_BAND - code[0]) - PERIOD_PER_CODE * code[1]


class RunPlan(NamedTuple):
    state: object
    allowance_cycles: float
    period: float
    source: tuple = None
    kind: str = "cold"


def expected_frequency(code, history):
    """Return the rough frequency of code from the code in history that moves the fewest switches."""
    nearest = min(history, key=lambda result: switch_distance(code, result["code"]))
    return nearest["frequency"] * relative_period(nearest["code"]) / relative_period(code)


def predicted_swing(frequency, history):
    """Return the swing that the ring settles at near frequency, interpolated in log frequency over history."""
    points = sorted((math.log(result["frequency"]), result["swing"]) for result in history)
    return float(np.interp(math.log(frequency), [point[0] for point in points], [point[1] for point in points]))


def scaled(state, factor):
    """Return a state whose ring differentials are factor times those of state, about the same common modes."""
    nodes = dict(state.nodes)
    for stage in range(STAGES):
        positive, negative = nodes[f"o{stage}p"], nodes[f"o{stage}n"]
        common, half = (positive + negative) / 2, (positive - negative) / 2 * factor
        nodes[f"o{stage}p"], nodes[f"o{stage}n"] = common + half, common - half
    return state._replace(nodes=nodes)


def start_of(code, history, allowances=None):
    """Return the start state, the settling allowance in cycles and the expected period of a run at code.

    The run starts from the state of the run in history nearest its expected
    frequency, the one that moves the fewest switches on a tie, with the ring's
    swing scaled to the swing expected at the new frequency: at ss_hot the ring
    settles its swing slowly and its frequency follows the swing by about 200 ppm
    a percent. The allowance is COLD_CYCLES without a run, SAME_CYCLES for the
    same code, and the near or far allowance of allowances (NEAR_CYCLES and
    FAR_CYCLES unless given) within NEAR_STEP of the start's frequency or beyond.
    """
    if not history:
        return RunPlan(None, COLD_CYCLES, COLD_PERIOD)
    expected = expected_frequency(code, history)
    nearest = min(history, key=lambda result: (round(abs(math.log(result["frequency"] / expected)), 4),
                                               switch_distance(code, result["code"])))
    distance = abs(math.log(nearest["frequency"] / expected))
    allowances = allowances or {"near": NEAR_CYCLES, "far": FAR_CYCLES}
    if nearest["code"] == tuple(code):
        kind, allowance = "same", SAME_CYCLES
    else:
        kind = "near" if distance <= NEAR_STEP else "far"
        allowance = allowances[kind]
    state = scaled(nearest["state"], predicted_swing(expected, history) / nearest["swing"])
    return RunPlan(state, allowance, 1 / expected, nearest["code"], kind)


def step_period(code, history):
    """Return the period that the largest time step of a run at code is a fraction of.

    It follows the rough period law from the step period of the first run of the
    corner (its period if the run does not give it), so that the step changes
    smoothly with the code and both codes of a fine step take nearly the same
    step. Without a run it is COLD_PERIOD.
    """
    if not history:
        return COLD_PERIOD
    reference = history[0]
    period = reference.get("step_period", 1 / reference["frequency"])
    return relative_period(code) / relative_period(reference["code"]) * period


class RunBudget:
    """Counts the transients of a corner against its limit, and keeps its settling allowances."""

    def __init__(self, limit=MAX_RUNS):
        self.limit = limit
        self.used = 0
        self.allowances = {"near": NEAR_CYCLES, "far": FAR_CYCLES}

    def take(self):
        if self.used >= self.limit:
            raise MeasurementError(f"the bench would need more than {self.limit} transients")
        self.used += 1
        return self.used

    def lengthen(self, kind):
        """Lengthen the near or far allowance by a cycle, up to its longest."""
        longest = {"near": LONGEST_NEAR_CYCLES, "far": LONGEST_FAR_CYCLES}[kind]
        self.allowances[kind] = min(self.allowances[kind] + 1, longest)


class Timing(NamedTuple):
    """How a run is integrated and measured.

    The largest time step is a steps_per_cycle-th of the period that step_period
    gives with law, or of the expected period of the code without it, or the
    lane's own step with lane. cycles is the length of a frequency window. With
    restep the first run of a corner goes on once its period is known, so that
    its step follows the period law as every later step does.
    """
    lane: bool = False
    cycles: int = WINDOW_CYCLES
    steps_per_cycle: int = STEPS_PER_CYCLE
    restep: bool = True
    law: bool = True


BENCH_TIMING = Timing()
MODEL_TIMING = Timing(lane=True, cycles=MODEL_WINDOW_CYCLES, restep=False)
ANCHOR_TIMING = Timing(steps_per_cycle=COARSE_STEPS_PER_CYCLE, restep=False, law=False)
REFERENCE_TIMING = Timing(steps_per_cycle=REFERENCE_STEPS_PER_CYCLE, restep=False)


def time_steps(timing, period, cold=False):
    """Return the tran step and the largest step (None for the tran step itself) of a run.

    period is the expected period that the step follows. A cold start takes
    COARSE_STEPS_PER_CYCLE, because it only has to bring the ring near its
    settled swing.
    """
    if timing.lane:
        return LANE_STEP, lane_deck.TMAX
    return period / (COARSE_STEPS_PER_CYCLE if cold else timing.steps_per_cycle), None


def run_code(environment, folder, code, history, budget, loaded=False, timing=BENCH_TIMING, layout=None,
             residual=RESIDUAL_PPM, allowance=None):
    """Run one code until its frequency has settled, and return its measurement.

    A run refused as still moving, or whose last window may still lie more than
    residual ppm from the settled frequency, goes on from its own last state, up
    to ATTEMPTS runs a code. A run still outside residual then goes on up to
    FURTHER_ATTEMPTS more times, each settling for FURTHER_WINDOW_CYCLES and
    measuring over windows of as many cycles, and fails
    if it has not settled by then, so a returned run always lies within
    residual. The first run of a corner with timing.restep goes on as well once
    its period is known, and its cold start does not count against ATTEMPTS. A
    cold start is never returned: every run that goes on from it settles and
    measures as a further attempt does. A ring that does not oscillate fails at
    once, and a run refused on its last attempt fails. allowance replaces the
    settling allowance of the plan in cycles.
    """
    band, fine = code
    if layout is None:
        layout = dco_deck.ring_layout(environment)
    plan = start_of(code, history, budget.allowances)
    state, period = plan.state, plan.period
    allowance = plan.allowance_cycles if allowance is None else allowance
    kind = plan.kind if plan.kind in budget.allowances else None
    levels = dco_deck.plate_levels(history, layout.plates)
    stepped = step_period(code, history)
    cold_start = state is None
    cold = cold_start and timing.restep and not timing.lane
    attempts = ATTEMPTS + 1 if cold else ATTEMPTS
    for attempt in range(1, attempts + FURTHER_ATTEMPTS + 1):
        cycles = timing.cycles
        if attempt > attempts or (cold_start and attempt > 1):
            cycles = allowance = max(timing.cycles, FURTHER_WINDOW_CYCLES)
        start = allowance * period
        windows = max(period, COLD_SLOWEST_PERIOD) if state is None else period
        stop = start + (2 * cycles + 0.6) * windows * STOP_MARGIN
        if not timing.law:
            stepped = period
        step, largest = time_steps(timing, stepped, cold)
        number = budget.take()
        deck, log_text = run_deck(environment, folder, (band, fine), stop, step, state, loaded, largest, layout, levels)
        time, columns = dco_measure.read_waveforms(pathlib.Path(folder) / f"{deck.stem}.txt")
        own_state = dco_deck.read_state(log_text, code, layout.nodes, layout.bias)
        try:
            result = dco_measure.measure(time, columns, environment["vdd"], start, cycles, clock=loaded)
        except dco_measure.RingStopped as error:
            raise dco_measure.RingStopped(f"band {band} fine {fine}: {error}") from error
        except MeasurementError as error:
            if attempt >= attempts:
                raise MeasurementError(f"band {band} fine {fine}: {error}") from error
            print(f"run {number}: band {band} fine {fine} refused ({error}), "
                  f"going on from its last state", flush=True)
            if attempt == 1 and kind:
                budget.lengthen(kind)
            state, allowance, period = own_state, SAME_CYCLES, measured_period(time, columns, period)
            levels = dco_deck.plate_levels(history + [{"state": own_state}], layout.plates)
            continue
        result.update(band=band, fine=fine, code=tuple(code), loaded=loaded, stop=stop, step=step,
                      step_period=stepped, state=own_state, runs=attempt)
        if state is None:
            sequences = dco_measure.ring_sequences(time, columns[:, PHASES:PHASES + len(RING_NODES)])
            settled_at = dco_measure.settling_time(sequences, least=LEAST_SEQUENCES)
            print(f"run {number}: from the cold start the windows agree within {SETTLED_PPM} ppm "
                  f"after {settled_at * 1e9:.2f} ns", flush=True)
        loads = " with the lane loads" if loaded else ""
        steps = f"{step * 1e12:.2f} ps" if largest is None else largest
        print(f"run {number}: band {band} fine {fine}{loads} at {result['frequency'] / 1e9:.6f} GHz, "
              f"windows {result['moved_ppm']:+.1f} ppm apart, {result['residual_ppm']:.1f} ppm to come, "
              f"swing {result['swing'] * 1e3:.0f} mV, {stop * 1e9:.2f} ns in steps up to {steps} "
              f"from {describe_start(plan, attempt)}", flush=True)
        restep = timing.restep and not history and (cold or abs(stepped * result["frequency"] - 1) > 0.01)
        settled = result["residual_ppm"] <= residual
        if settled and (attempt >= attempts or not restep) and not (cold_start and attempt == 1):
            return result
        if cold_start and attempt == 1:
            print(f"run {number}: band {band} fine {fine} goes on from the cold start over windows of "
                  f"{max(timing.cycles, FURTHER_WINDOW_CYCLES)} cycles", flush=True)

        # Refuse a run that is still outside its residual after every further attempt
        if attempt == attempts + FURTHER_ATTEMPTS:
            raise MeasurementError(f"band {band} fine {fine} has not settled after {attempt} runs: its last "
                                   f"window may lie {result['residual_ppm']:.1f} ppm from the settled "
                                   f"frequency, {residual:g} ppm allowed")
        if attempt >= attempts:
            print(f"run {number}: band {band} fine {fine} is {result['residual_ppm']:.1f} ppm outside "
                  f"{residual:g} ppm after {attempt} runs, going on from its last state", flush=True)
        if restep:
            stepped, allowance, cold = 1 / result["frequency"], NEAR_CYCLES, False
        else:
            allowance = SAME_CYCLES
            if attempt == 1 and kind:
                budget.lengthen(kind)
        state, period = own_state, 1 / result["frequency"]
        levels = dco_deck.plate_levels(history + [{"state": own_state}], layout.plates)


def run_deck(environment, folder, code, stop, step, state=None, loaded=False, largest=None, layout=None, levels=None,
             supply_step=None, change=None):
    """Write and run the deck of one code, and return the deck and its log.

    A deck whose operating point fails with the bias block's guesses runs once
    more without them; any other failure stands. The guesses only start the iteration, but with the
    stacked mirrors of the reference chain they have stopped gmin and source
    stepping after a band change (tt, band 30 fine 255 from band 31). A deck
    that ngspice aborts on too small a time step runs once more with half its
    largest step.
    """
    try:
        return guessed_run(environment, folder, code, stop, step, state, loaded, largest, layout, levels, supply_step,
                           change)
    except ngspice.SimulationError as error:
        if not aborted_on_step(folder, error):
            raise
        halved = (step if largest is None else float(largest)) / 2
        print(f"band {code[0]} fine {code[1]}: ngspice aborted on its time step ({error}), running again in "
              f"steps up to {halved * 1e12:.3g} ps", flush=True)
    return guessed_run(environment, folder, code, stop, step, state, loaded, halved, layout, levels, supply_step, change)


def guessed_run(environment, folder, code, stop, step, state, loaded, largest, layout, levels, supply_step, change):
    """Run one deck, and once more without the bias block's guesses if it fails with them."""
    deck = dco_deck.write_deck(environment, folder, code[0], code[1], stop, step, state, loaded, largest, layout,
                               levels, supply_step, change)
    try:
        return deck, ngspice.run(deck, folder, stop)
    except ngspice.SimulationError as error:
        if state is None or not state.bias or not logged(folder, error, NO_OPERATING_POINT):
            raise
        print(f"band {code[0]} fine {code[1]}: no operating point with the bias block's guesses ({error}), "
              f"running again without them", flush=True)
    deck = dco_deck.write_deck(environment, folder, code[0], code[1], stop, step, state._replace(bias=None), loaded,
                               largest, layout, levels, supply_step, change)
    return deck, ngspice.run(deck, folder, stop)


def aborted_on_step(folder, error):
    """Return whether the log that error names reports ngspice's abort on too small a time step."""
    return logged(folder, error, "Timestep too small")


def logged(folder, error, phrase):
    """Return whether the log that error names holds phrase."""
    match = re.search(r"\(see (\S+\.log)\)", str(error))
    if not match:
        return False
    log = pathlib.Path(match.group(1))
    if not log.is_absolute():
        log = pathlib.Path(folder) / log
    return log.is_file() and phrase in log.read_text(errors="replace")


def measured_period(time, columns, expected):
    """Return the ring's period from its last crossings, or expected if it has too few."""
    edges = dco_measure.ring_sequences(time, columns[:, PHASES:PHASES + len(RING_NODES)])[0]
    if edges.size < 3:
        return expected
    return float(np.median(np.diff(edges[-3:])))


def describe_start(plan, attempt):
    """Say where a run started, for the log."""
    if attempt > 1:
        return "its own last state"
    if plan.state is None:
        return "the cold start"
    return f"band {plan.source[0]} fine {plan.source[1]}"


def simulate(environment, folder, codes, history=None, budget=None, loaded=False, timing=BENCH_TIMING,
             residual=RESIDUAL_PPM, **start):
    """Run each (band, fine) code and return its settled measurements in code order.

    history holds earlier results of the same corner, whose states start the
    new runs; the new results are added to it. residual is the ppm that a
    table point may still lie from its settled frequency. start passes the
    allowance of run_code.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    history = [] if history is None else history
    budget = RunBudget() if budget is None else budget
    layout = dco_deck.ring_layout(environment)
    results = []
    for code in codes:
        result = run_code(environment, folder, tuple(code), history, budget, loaded, timing, layout, residual,
                          **start)
        history.append(result)
        results.append(result)
    return results
