"""Lane clock runs and launch placement"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dco_deck, lane_deck, measure, ngspice  # noqa: E402
from benches.lane_measure import (COMPARE_BITS, SETTLE_BITS, SPARE_BITS, UI, BenchError,  # noqa: E402
                                  data_clock_edges)
from model import link, tx  # noqa: E402

TARGET = 4e9
RESET_RELEASE = 0.5e-9
# A clock run needs two windows of six DCO periods after the ring has settled. The clock reference's
# decoupling settles over a few ns from the operating point: at tt the last two windows of a 4 ns run
# lay 115 ppm apart, of a 5 ns run 31 ppm and of a 6 ns run 7.6 ppm.
CLOCK_RUN = 6.0e-9
CLOCK_ATTEMPTS = 4
CLOCK_TOLERANCE = 2.0
# A clock run counts only when its last two windows agree, as a DCO point does. A window holds six
# DCO periods. The divider's load makes alternate periods differ, and at a 3 ps step the integration
# error repeats every three periods of 250 ps and moves single periods by up to 0.1 ps, which read
# 157 ppm between windows of two periods and 112 ppm between windows of four at ff_cold. Both windows
# must also miss the run's first nanosecond, where the ss_hot_rclow ring still settled.
CLOCK_AGREEMENT_PPM = 100.0
CLOCK_WINDOW_PERIODS = 6
# Accept a clock run whose target lies from half a code below its code to one code above
CODE_WINDOW = (-0.5, 1.0)
EARLIEST_LAUNCH = 0.6e-9
GAINS = {"kp": 1, "ki": 1}
CLOCK_GENERATOR = "xafe.xclk"
# Converter nets behind the coupling capacitors, which a start state must hold
COUPLING_NODES = [f"xconv{phase}.in_{side}" for phase in range(dco_deck.PHASES) for side in "pn"]


def trained_codes(band, fine, boost, trims=(0,) * 8, eqos=0):
    whole = int(np.floor(fine))
    return {"band": band, "fine": whole, "fraction": int((fine - whole) * 4096), "boost": boost,
            "trims": list(trims), "eqos": eqos, **GAINS}



def clock_start(vdd, state=None):
    """.ic lines that start the lane's clock generator from a settled ring state.

    The ring starts as ring_ic starts it. Every other net of state outside the ring's
    stages, the buffers' and the converters', starts where the settled run left it,
    and the ring's plates and tails are left to the operating point at the lane's codes.
    Without a state only the ring is started.
    """
    ring = dco_deck.ring_ic(f"{CLOCK_GENERATOR}.xdco", vdd, state)
    if state is None:
        return ring
    nodes = getattr(state, "nodes", state)
    missing = [node for node in COUPLING_NODES if node not in nodes]
    if missing:
        raise measure.MeasurementError(f"ring state lacks the converter nets {missing[:4]}")

    # Start the buffers and converters where the settled run left them. The operating point holds the
    # ring still, so it would charge each coupling capacitor to its buffer's held output, and the
    # converters' self-bias would then move the clock edges by up to 20 ps over the first 1.5 ns.
    held = [f"v({CLOCK_GENERATOR}.{node})={value:.5f}" for node, value in nodes.items()
            if not node.startswith("xdco.") and node not in dco_deck.RING_NODES]
    return ring + dco_deck.card_lines(".ic", held)


def clock_run(env, folder, codes, state=None):
    """The whole front end with the transmitter idle: the clock edges at the samplers."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = lane_deck.deck(env["header"], env["netlist"], codes, 0.0, None, CLOCK_RUN,
                        clock_start(env["vdd"], state), env["vdd"], release=RESET_RELEASE,
                        wrdata="clock.txt", title="RX16 clock run")
    (folder / "clock.cir").write_text(text)
    ngspice.run(folder / "clock.cir", folder, stop_time=CLOCK_RUN)
    waves = measure.read_wrdata(folder / "clock.txt", list(lane_deck.PROBES))
    edges = data_clock_edges(waves, env["vdd"])
    settled = edges[edges > CLOCK_RUN / 2]
    if settled.size < 8:
        raise BenchError("the ring gave too few clock edges in the clock run")
    period = np.polyfit(np.arange(settled.size), settled, 1)[0]
    return settled, period, window_drift(edges)


def window_drift(edges, periods=CLOCK_WINDOW_PERIODS, phases=4):
    """Frequency of the last window of a clock run against the window before it, in ppm.

    edges are the data clocks' rising crossings in time order, phases to a DCO period. Each
    window holds an even number of DCO periods, because the divider's load makes alternate
    periods differ by about 0.4 ps, and whole periods, so the phases' static spread cancels.
    Six periods also take whole cycles of the three-period pattern of a 3 ps step.
    """
    edges = np.asarray(edges, dtype=float)
    count = periods * phases
    if periods % 2 or edges.size < 2 * count + 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BenchError(f"{edges.size} clock edges do not fill two windows of {periods} periods")
    late = edges[-count - 1:]
    early = edges[-2 * count - 1:-count]
    return float(((early[-1] - early[0]) / (late[-1] - late[0]) - 1) * 1e6)



def fine_step(points, table_gain):
    """Codes that move fine from the last clock run to the target, and the gain used.

    The first step takes the DCO table's fine gain. Later steps take the loaded ring's own
    gain from the last two clock runs, because the table's stated loads make its gain
    steeper than the ring's in the front end, which slowed the convergence to 0.07 to 0.27
    of the error a run. A secant that does not rise falls back on the table's gain.
    """
    fine, frequency = points[-1]
    gain = table_gain
    if len(points) >= 2:
        previous_fine, previous_frequency = points[-2]
        if fine != previous_fine and (frequency - previous_frequency) / (fine - previous_fine) > 0:
            gain = (frequency - previous_frequency) / (fine - previous_fine)
    return (TARGET - frequency) / gain, gain


def next_fine(applied, error):
    """Whether a clock run at code applied, error codes from the target, ends the search, and the next fine.

    A run ends the search when the target lies from half a code below its code to one code
    above, and the fine it gives then keeps that integer code with the rest as fraction.
    """
    if CODE_WINDOW[0] <= error < CODE_WINDOW[1]:
        return True, applied + max(error, 0.0)
    return False, applied + error


def shifted_period(period, shift, gain):
    """Data clock spacing (s) of a ring shift codes from the one whose spacing was period, at gain Hz a code.

    The data clocks are four phases of a DCO period apart, so the spacing is a quarter period.
    """
    frequency = 1 / (4 * period) + shift * gain
    if not (np.isfinite(frequency) and frequency > 0 and gain > 0):
        raise BenchError(f"a shift of {shift} codes at {gain:.4g} Hz a code leaves no positive frequency")
    return 1 / (4 * frequency)


def launch_steps(env, found, periods=1):
    """Clock runs at the trained codes, and the launch that meets their data clocks over a lane of periods.

    The deck's operating point holds the trained band and fine bits, so the ring and its
    capacitor plates start at the codes that the clock run measures. Each clock run measures the
    frequency at the integer code that the DCO sees, and fine moves by the measured error
    over the fine gain until the target lies within that code's step. The rest of the error
    goes to the integrator's fraction, so the lane starts at the code that the last clock
    run measured. A run that misses the window by at most CLOCK_TOLERANCE codes ends the
    search too: the lane then starts at the target's code, and the run's clock spacing moves by
    the fine gain to that code, which leaves about a picosecond of phase over the lane. When no
    run comes that near, the run nearest the target is taken if it lies within CLOCK_TOLERANCE
    codes, which the loop pulls in within its settling bits.
    """
    fine = found["fine"]
    points, runs = [], []
    for attempt in range(CLOCK_ATTEMPTS):
        codes = trained_codes(found["band"], fine, found["boost"], found["codes"]["trims"], found["codes"]["eqos"])
        edges, period, drift = clock_run(env, env["dir"] / f"clock{attempt}", codes, found.get("ring_state"))
        frequency = 1 / (4 * period)
        applied = float(codes["fine"])
        points.append((applied, frequency))
        error, gain = fine_step(points, found["fine_gain"])
        print(f"lane: clock run at fine {applied:.0f} gives {frequency / 1e9:.5f} GHz, {error:+.2f} codes off "
              f"at {gain / 1e6:.3f} MHz a code, last window {drift:+.0f} ppm from the one before", flush=True)
        if abs(drift) > CLOCK_AGREEMENT_PPM:
            raise BenchError(f"the ring still moves in the clock run at fine {applied:.0f}: its last window lies "
                             f"{drift:+.0f} ppm from the one before, beyond {CLOCK_AGREEMENT_PPM:.0f} ppm")
        runs.append({"applied": applied, "error": error, "edges": edges, "period": period, "drift": drift})
        done, fine = next_fine(applied, error)
        if not done and abs(error) <= CLOCK_TOLERANCE and 0 <= fine < 256:
            shift = int(np.floor(fine)) - int(applied)
            period = shifted_period(period, shift, gain)
            print(f"lane: the lane starts {shift:+d} codes from the clock run, its clock spacing "
                  f"moved to {period * 1e12:.4f} ps by the fine gain", flush=True)
            done = True
        if done:
            break
        if not 0 <= fine < 256:
            raise BenchError(f"the loaded ring needs fine {fine:.1f}, outside its band")
    else:
        nearest = nearest_clock_run(runs, CLOCK_TOLERANCE)
        print(f"lane: no clock run landed in the code window; fine {nearest['applied']:.0f}, "
              f"{nearest['error']:+.2f} codes off, is taken", flush=True)
        fine, edges, period = nearest["applied"] + max(nearest["error"], 0.0), nearest["edges"], nearest["period"]
        drift = nearest["drift"]
    print(f"lane: {len(runs)} clock runs", flush=True)
    codes = trained_codes(found["band"], fine, found["boost"], found["codes"]["trims"], found["codes"]["eqos"])
    return place_launch({**found, "fine": fine, "codes": codes, "clock_runs": len(runs), "clock_drift_ppm": drift,
                         "first_clock_error": runs[0]["error"]},
                        edges, period, periods)


def nearest_clock_run(runs, tolerance):
    """The clock run whose code lies nearest the target, if within tolerance codes; the earlier wins a tie."""
    if not runs:
        raise BenchError("no clock run to choose from")
    nearest = min(runs, key=lambda run: abs(run["error"]))
    if abs(nearest["error"]) > tolerance:
        raise BenchError(f"the loaded ring is still {nearest['error']:+.2f} codes off after {len(runs)} clock runs")
    return nearest


def place_launch(found, edges, period, periods=1):
    """Extend the measured data clock edges over a lane of periods compared PRBS7 periods and place the first bit.

    Each data clock's 50% crossing plus the sampler's decision delay falls at the lock phase
    that the model's loop settled to, lock_phase UI after the bit's best sampling instant. The
    decision delay counts because the StrongARM takes its input after the crossing.
    """
    count = int((SETTLE_BITS + periods * COMPARE_BITS + SPARE_BITS + 80) * UI / period) + 8
    extended = edges[0] + period * np.arange(count)
    centre = tx.EDGE / 2 + UI / 2
    arrival = found["data_delay"] + centre + found.get("lock_phase", 0.0) * UI
    launch, first_edge = link.launch_time(extended, arrival, found["decision_delay"], EARLIEST_LAUNCH)
    return {**found, "period": period, "edges": extended, "launch": launch, "first_edge": first_edge}

