#!/usr/bin/env python3
"""RX16 model and lane benches."""

import argparse
import json
import os
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import cpu_seconds, ctle, dco, sampler  # noqa: E402
from model import bitlink, blocks, lane, link, measure, ngspice, training, tx  # noqa: E402

UI = link.UI
TARGET = 4e9
# The boost search starts at BOOST_START, runs the codes BOOST_STEP either side, and goes on the
# way the eye rises until it falls or meets a rail; the chain compresses more at higher boost.
BOOST_START = 10
BOOST_STEP = 2
BOOST_RAILS = (0, 12)
SETTLE_BITS = 64
COMPARE_BITS = measure.PRBS7_PERIOD
SPARE_BITS = 24
# A longer lane compares up to LONGEST_LANE whole PRBS7 periods, asked by RX16_LANE_PERIODS
LONGEST_LANE = 4
RESET_RELEASE = 0.5e-9
# A clock run settles within about 0.6 ns of its start and then needs two windows of six DCO periods
CLOCK_RUN = 4.0e-9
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
DC_LIMIT = 5e-3
# Fit the start-up DC over the first 64 compared bits with 24 post-cursors and 2 pre-cursors of the
# channel, and a linear drift for the coupling network's 50 ns decay. A fit without the cursors read
# 47 mV on the tt lane, whose DC is below 1 mV, because the channel's tail follows the pattern.
STARTUP_BITS = 64
STARTUP_HISTORY = 24
STARTUP_PREVIEW = 2
# PRBS7 state of the lane's first bit: from here the running disparity stays within 3 over
# the 64 settling bits, so the coupling capacitors meet the compare without a pattern charge.
LANE_STATE = 24


# Lock cases: the rate placed at fine 128 of every band, with the transmitter off by each offset
LOCK_FINE = 128
LOCK_PPM = (-300, 0, 300)
TRACK_CYCLES = 2048
# Stated offset of the eq chain in the lock cases, the size of its mismatch at tt
CHAIN_OFFSET = 25e-3
# Stated noise and jitter of the BER estimate. ngspice's devices are silent in transient, so none
# of these comes from a simulation: sampler input-referred noise, transmitter random jitter, and
# the ring's jitter against the data inside the loop bandwidth.
SAMPLER_NOISE = 1.0e-3
TX_JITTER = 0.3e-12
DCO_JITTER = 0.5e-12
BER_PHASES = 64
# The calibration run takes the sampler runs at the corner and the logic bench's stated DCO and eq,
# and trains the lane case and the lock cases of these bands at the bit rate
CALIBRATION_BANDS = (0, 10, 21, 31)
CALIBRATION_TABLE_BAND = 16


class BenchError(RuntimeError):
    pass


def boost_codes(eyes):
    """Next boost code to run, or None once the tallest eye has a lower eye or a rail on each side.

    eyes maps each code run so far to its eye height.
    """
    if not eyes:
        return BOOST_START
    best = link.pick_boost(eyes)
    for code in (best - BOOST_STEP, best + BOOST_STEP):
        if BOOST_RAILS[0] <= code <= BOOST_RAILS[1] and code not in eyes:
            return code
    return None


def eq_model(env, folder):
    """The eq deck's wave at the boost codes that the search runs, and the code with the tallest eye."""
    pulses, eyes = {}, {}
    code = boost_codes(eyes)
    while code is not None:
        pulse = blocks.eq_pulse(env, folder, code)
        pulses[code], eyes[code] = pulse, pulse["height"]
        print(f"model: boost {code} eye {pulse['height'] * 1e3:.1f} mV (superposed pulses "
              f"{pulse['linear_height'] * 1e3:.1f} mV), width {wave_width(pulse):.3f} UI, "
              f"swing {pulse['swing'] * 1e3:.0f} mVppd, delay {pulse['delay'] * 1e12:.1f} ps", flush=True)
        code = boost_codes(eyes)
    code = link.pick_boost(eyes)
    return code, pulses[code]


def wave_width(pulse):
    """Open width (UI) of the eye curve of an eq deck's wave."""
    return link.eye_width(pulse["curve"], step=UI / bitlink.WAVE_RESOLUTION)


def trained_codes(band, fine, boost, trims=(0,) * 8, eqos=0):
    whole = int(np.floor(fine))
    return {"band": band, "fine": whole, "fraction": int((fine - whole) * 4096), "boost": boost,
            "trims": list(trims), "eqos": eqos, **GAINS}


def data_clock_edges(waves, vdd):
    """Rising edges of the data samplers' clocks, in time order."""
    edges = np.concatenate([measure.crossings(waves["time"], waves[f"clk{phase}"], vdd / 2, +1)
                            for phase in (0, 2, 4, 6)])
    return np.sort(edges)


def clock_run(env, folder, codes, state=None):
    """The whole front end with the transmitter idle: the clock edges at the samplers."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = lane.deck(env["header"], env["netlist"], codes, 0.0, None, CLOCK_RUN,
                        dco.ring_ic("xafe.xclk.xdco", env["vdd"], state), env["vdd"], release=RESET_RELEASE,
                        wrdata="clock.txt", title="RX16 clock run")
    (folder / "clock.cir").write_text(text)
    ngspice.run(folder / "clock.cir", folder, stop_time=CLOCK_RUN)
    waves = measure.read_wrdata(folder / "clock.txt", list(lane.PROBES))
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


def model_steps(env):
    """Block runs at the corner and the link model's figures."""
    folder = env["dir"]
    measured = dco.model_table(env, folder / "dco", TARGET)
    table, band = measured.table, measured.band
    gain = (table[(band, 255)] - table[(band, 0)]) / 255
    boost, pulse = eq_model(env, folder / "eq")
    samplers = sampler.model_figures(env, folder / "sampler")
    decision_delay, after = samplers["decision_delay"], samplers["decision_after"]
    print(f"model: the sampler decides {decision_delay * 1e12:.2f} ps after its clock's 50% crossing "
          f"({after[0] * 1e12:.2f} ps rising, {after[1] * 1e12:.2f} ps falling, {samplers['runs']} runs)", flush=True)
    print(f"model: trim step {samplers['trim_step'] * 1e3:+.3f} mV a code, nominal offset "
          f"{samplers['nominal_offset'] * 1e3:+.2f} mV, seed offsets "
          f"{' '.join(f'{value * 1e3:+.2f}' for value in samplers['seed_offsets'])} mV", flush=True)
    eqos_step = ctle.model_eqos(env, folder / "eqos")
    print(f"model: eqos step {eqos_step * 1e3:+.3f} mV a code", flush=True)
    skews = run_skews(folder / "dco", measured.state.code, env["vdd"])
    print("model: clock skews " + " ".join(f"{value * 1e12:+.2f}" for value in skews) + " ps", flush=True)
    figures = {"points": [[b, f, frequency] for (b, f), frequency in sorted(table.items())],
               "wave": [float(value) for value in pulse["wave"]], "trim_step": samplers["trim_step"],
               "eqos_step": eqos_step, "noise": SAMPLER_NOISE, "nominal_offset": samplers["nominal_offset"],
               "seed_offsets": [float(value) for value in samplers["seed_offsets"]],
               "clock_skews": [float(value) for value in skews]}
    return {"band": band, "fine_gain": gain, "boost": boost, "pulse": pulse, "data_delay": pulse["delay"],
            "input_delay": pulse["input_delay"], "decision_delay": decision_delay, "figures": figures,
            "ring_state": measured.state}


def run_skews(folder, code, vdd):
    """Static skews of the eight sampler clocks in the DCO run at code, which carries the lane's loads."""
    band, fine = code
    path = pathlib.Path(folder) / f"dco_b{band:02d}_f{fine:03d}.txt"
    time, columns = dco.read_waveforms(path)
    return measure.clock_skews(time, [columns[:, phase] for phase in range(bitlink.PHASES)], vdd / 2)


def lane_case(figures):
    """The case whose codes start the lane: the measured table, the lane's own samplers.

    The eq deck's wave holds the chain's own offset, the eqos DAC's half step at code 0 among
    it, so the case adds no chain offset.
    """
    return {"name": "lane", "scale": 1.0, "ppm": 0, "seed": 1, "launch": 0.37, "chain_offset": 0.0,
            "sampler_offsets": [figures["nominal_offset"]] * bitlink.PHASES, "track": TRACK_CYCLES, "trace": True}


def lock_cases(figures):
    """The rate at fine 128 of each band in turn, with the transmitter at each offset.

    The measured table is scaled as process and temperature move the ring, so that training
    always starts from band 0 and searches up to the band that holds the rate. The samplers take
    the corner's mismatch seeds in a rotating order, and the chain's stated offset alternates in sign.
    """
    table = training.table_of(figures)
    cases = []
    for band in range(bitlink.BANDS):
        for ppm in LOCK_PPM:
            index = len(cases)
            cases.append({
                "name": f"band{band:02d}_{'p' if ppm > 0 else 'm' if ppm < 0 else ''}{abs(ppm)}ppm",
                "scale": bitlink.DCO_RATE / table.frequency(band, LOCK_FINE), "ppm": ppm, "seed": 100 + index,
                "launch": (0.618034 * index) % 1.0,
                "chain_offset": CHAIN_OFFSET * (-1) ** index,
                "sampler_offsets": list(np.roll(figures["seed_offsets"], index)), "band": band})
    return cases


def calibration_steps(env):
    """Sampler runs at the corner, and the stated DCO table and eq pulse of the logic bench."""
    samplers = sampler.calibration_figures(env, env["dir"] / "sampler")
    print(f"calibration: trim step {samplers['trim_step'] * 1e3:+.3f} mV a code, nominal offset "
          f"{samplers['nominal_offset'] * 1e3:+.2f} mV, seed offsets "
          f"{' '.join(f'{value * 1e3:+.2f}' for value in samplers['seed_offsets'])} mV, {samplers['runs']} runs",
          flush=True)
    table = bitlink.DcoTable.holding(CALIBRATION_TABLE_BAND)
    points = [[band, fine, table.frequency(band, fine)] for band in (0, bitlink.BANDS - 1) for fine in (0, 255)]
    figures = {"points": points, "trim_step": samplers["trim_step"], "eqos_step": bitlink.EQOS_STEP,
               "noise": SAMPLER_NOISE, "nominal_offset": samplers["nominal_offset"],
               "seed_offsets": [float(value) for value in samplers["seed_offsets"]]}
    cases = [case for case in lock_cases(figures) if case["band"] in CALIBRATION_BANDS and case["ppm"] == 0]
    return figures, [lane_case(figures)] + cases


def calibrate(env):
    """Train the logic on the calibration run's model; a case that fails ends the bench."""
    figures, cases = calibration_steps(env)
    folder = env["dir"] / "training"
    print(f"training: building rx_digital with Verilator in {folder}", flush=True)
    simulator = training.build(folder)
    plan = {"boost": BOOST_START, **GAINS, "figures": figures, "cases": cases}
    print(f"training: {len(cases)} cases at boost {BOOST_START}", flush=True)
    locks = lock_figures(training.run(simulator, folder, plan))
    return {"lock_time_us": locks["lock_time_us"], "cases": locks["lock_cases"],
            "trim_step_mv": figures["trim_step"] * 1e3}


def train(env, found, with_lock_cases):
    """Train the logic on the link model: the lane case, then the lock cases if asked."""
    folder = env["dir"] / "training"
    print(f"training: building rx_digital with Verilator in {folder}", flush=True)
    simulator = training.build(folder)
    cases = [lane_case(found["figures"])] + (lock_cases(found["figures"]) if with_lock_cases else [])
    plan = {"boost": found["boost"], **GAINS, "figures": found["figures"], "cases": cases}
    print(f"training: {len(cases)} cases at boost {found['boost']}", flush=True)
    records = training.run(simulator, folder, plan)
    return records[0], records[1:]


def trained_link(found):
    """The lane case's link model, for its eye and its BER."""
    return training.link_for(found["figures"], lane_case(found["figures"]))


def ber_log10(found, record):
    """BER estimate at the tracked sampling phases of the lane case, with the stated noise and jitter."""
    model = found["model"]
    phases = np.asarray(record.get("phases", []), dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise BenchError("the BER estimate needs the lane case's tracked sampling phases")
    phases = (phases + 0.5) % 1.0 - 0.5
    phases = phases[np.linspace(0, phases.size - 1, BER_PHASES).astype(int)]
    positions = (np.arange(model.symbols.size)[:, None] + phases[None, :]).ravel()
    signs = np.repeat(model.symbols, phases.size)
    step = 0.01
    slopes = (model.received(positions + step) - model.received(positions - step)) / (2 * step * UI)
    jitter = float(np.hypot(TX_JITTER, DCO_JITTER))
    return link.ber_estimate(model.received(positions) * signs, slopes * signs, record["offset_mv"] * 1e-3,
                             SAMPLER_NOISE, jitter)


def tracked_eye(model, phases):
    """Noise-free eye of the link model at the data instants where its loop sampled while tracking.

    phases are the positions of each cycle's first data sample on the bit grid, in UI from bit 0's
    centre, one a clk2g cycle. The eight data samples of a cycle are spread evenly up to the next
    cycle's first, and each takes the bit whose centre lies nearest.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)) or np.any(np.diff(phases) <= 0):
        raise BenchError("the tracked sampling phases must be at least two rising positions")
    advance = np.diff(phases)
    positions = (phases[:-1, None] + np.arange(bitlink.PHASES)[None, :] * advance[:, None] / bitlink.PHASES).ravel()
    values = model.received(positions)
    ones = model.symbols[np.rint(positions).astype(np.int64) % model.symbols.size] > 0
    if ones.all() or not ones.any():
        raise BenchError("the tracked samples hold one bit value only")
    return float(values[ones].min() - values[~ones].max())


def lane_start(found, record):
    """Codes and lock phase of the lane from the trained lane case."""
    if record["failed"]:
        raise BenchError(f"the lane case did not lock: {'; '.join(record['failed'])}")
    fine = record["integer"] + record["fraction"] / (1 << training.FRACTION_BITS)
    codes = trained_codes(record["band"], fine, found["boost"], record["trims"], record["eqos"])
    model = trained_link(found)
    return {**found, "band": record["band"], "fine": fine, "codes": codes, "lock_phase": record["lock_phase_ui"],
            "model": model, "model_height": tracked_eye(model, record["phases"]),
            "phase_height": model.eye_at(record["lock_phase_ui"])}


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
    return place_launch({**found, "fine": fine, "codes": codes, "clock_runs": len(runs), "clock_drift_ppm": drift},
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


def lane_periods():
    """PRBS7 periods that the lane compares, from RX16_LANE_PERIODS, one when it is unset."""
    text = os.environ.get("RX16_LANE_PERIODS")
    if text is None:
        return 1
    if not re.fullmatch(r"[0-9]+", text.strip()) or not 1 <= int(text) <= LONGEST_LANE:
        raise ValueError(f"RX16_LANE_PERIODS must be a whole number from 1 to {LONGEST_LANE}, not '{text}'")
    return int(text)


def lane_bits(periods=1):
    """Sent bits of a lane that compares periods PRBS7 periods after its settling bits."""
    if not 1 <= periods <= LONGEST_LANE:
        raise BenchError(f"a lane compares 1 to {LONGEST_LANE} PRBS7 periods, not {periods}")
    return tx.prbs7(SETTLE_BITS + periods * COMPARE_BITS + SPARE_BITS, state=LANE_STATE)


def compared_bits(bits):
    """Count of compared bits in a lane that sent bits: whole PRBS7 periods after the settling bits."""
    periods, rest = divmod(len(bits) - SETTLE_BITS - SPARE_BITS, COMPARE_BITS)
    if rest or not 1 <= periods <= LONGEST_LANE:
        raise BenchError(f"{len(bits)} sent bits do not hold {SETTLE_BITS} settling bits, 1 to {LONGEST_LANE} "
                         f"PRBS7 periods and {SPARE_BITS} spare bits")
    return periods * COMPARE_BITS


def lane_steps(env, found, periods=1):
    """The corner's whole transistor deck with the trained codes, and its figures."""
    folder = env["dir"] / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    bits = lane_bits(periods)
    arrival = found["launch"] + found["data_delay"]
    stop = arrival + (len(bits) + 20) * UI
    ring = dco.ring_ic("xafe.xclk.xdco", vdd, found.get("ring_state"))
    text, centres = lane.deck(env["header"], env["netlist"], found["codes"], found["launch"], bits, stop, ring, vdd,
                              release=RESET_RELEASE)
    (folder / "lane.cir").write_text(text)
    print(f"lane: launch at {found['launch'] * 1e12:.1f} ps, {len(bits)} bits, stop at {stop * 1e9:.2f} ns",
          flush=True)
    # Record what the eye plot needs beside the waveforms
    record = {"corner": env["corner"], "vdd": vdd, "bits": [int(bit) for bit in bits],
              "centres": [float(centre) for centre in centres], "data_delay": found["data_delay"],
              "decision_delay": found["decision_delay"],
              "input_delay": found["input_delay"], "model_height": found["model_height"],
              "lock_phase": found["lock_phase"]}
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")

    ngspice.run(folder / "lane.cir", folder, stop_time=stop)
    waves = measure.read_wrdata(folder / "lane.txt", list(lane.PROBES))
    return lane_figures(waves, bits, centres, found, vdd)


def lane_window(waves, bits, centres, found, vdd):
    """Align the received stream with the sent bits and find the compared window.

    The compared bits are the whole PRBS7 periods that the sent bits hold after the settling bits.
    Returns the compare result, the slices of the compared bits in the sent bits and in the
    received stream, the data clock instants of the compared bits, the received data and edge
    streams, and the differential at the sampler inputs.
    """
    missing = [name for name in ["time", *lane.PROBES] if name not in waves]
    if missing:
        raise BenchError(f"the lane waveforms lack {', '.join(missing)}")
    count = compared_bits(bits)
    time_axis = waves["time"]
    rows = measure.sample_bits(time_axis, [waves[f"q{k}"] for k in range(16)], waves["clk2g"], vdd / 2)
    data, edges = measure.unpack_q(rows)

    # Place the first sent bit in the received stream
    differential = waves["eqp"] - waves["eqn"]
    clocks = data_clock_edges(waves, vdd)
    decisions = (np.interp(clocks, time_axis, differential) > 0).astype(np.int8)
    shift = measure.stream_offset(decisions, data)
    first = int(np.argmin(np.abs(clocks - (centres[0] + found["data_delay"]))))
    start = first - shift
    if start < 0:
        raise BenchError("the first bit arrived before the demux delivered data")
    result = measure.compare(bits, data[start:], settle=SETTLE_BITS, count=count)
    if result.lag != 0:
        print(f"lane: the compare aligned at a lag of {result.lag} bits", flush=True)

    # Index the compared bits in the sent bits, the received stream and the data clocks
    sent = slice(SETTLE_BITS - result.lag, SETTLE_BITS - result.lag + count)
    received = slice(start + SETTLE_BITS, start + SETTLE_BITS + count)
    sampled = clocks[first + SETTLE_BITS:first + SETTLE_BITS + count]
    if sampled.size != count:
        raise BenchError(f"{sampled.size} data clock edges over the {count} compared bits")
    return {"result": result, "sent": sent, "received": received, "sampled": sampled, "data": data,
            "edges": edges, "differential": differential}


def pattern_index(symbols, bits):
    """Where a run of bits starts in the model's repeating pattern of symbols (+1 or -1)."""
    pattern = np.asarray(symbols) > 0
    bits = np.asarray(bits, dtype=bool)
    if bits.size < 2 * 7:
        raise BenchError(f"{bits.size} bits are too few to place in the pattern")
    repeats = np.resize(pattern, pattern.size + bits.size)
    for start in range(pattern.size):
        if np.array_equal(repeats[start:start + bits.size], bits):
            return start
    raise BenchError("the compared bits are not a run of the model's pattern")


def model_eye_at(model, instants, bits, centres, data_delay):
    """Eye of the link model at the lane's sampling instants, and their mean phase on its bit grid.

    instants (s) are where the lane sampled bits, sent with centres (s) at the transmitter. The
    model's bit n has its best instant data_delay after its centre, at position n on its grid, so a
    lane instant sits at its bit's position plus (instant - centre - data_delay) / UI. A whole number
    of UIs between the two, where the lane's bits arrive later than the model's delay says, is folded
    out and printed. Returns the height (V), min over ones less max over zeros, and the mean phase (UI).
    """
    instants, centres, bits = np.asarray(instants, float), np.asarray(centres, float), np.asarray(bits)
    if not (instants.shape == centres.shape == bits.shape) or instants.size == 0:
        raise BenchError("the model eye needs one instant and one centre a bit")
    phases = (instants - centres - data_delay) / UI
    whole = int(np.rint(np.mean(phases)))
    if whole:
        print(f"lane: the bits reach the samplers {whole:+d} UI from the model's data delay", flush=True)
    phases = phases - whole
    positions = pattern_index(model.symbols, bits) + np.arange(bits.size) + phases
    values = model.received(positions)
    ones = bits == 1
    if ones.all() or not ones.any():
        raise BenchError("the compared bits hold one value only")
    return float(values[ones].min() - values[~ones].max()), float(np.mean(phases))


def lane_figures(waves, bits, centres, found, vdd):
    """Compare, eye, energy, vote balance and the start-up check of one lane run.

    waves holds the vectors of lane.PROBES as measure.read_wrdata gives them, bits the sent bits and
    centres their centres at the transmitter. found gives data_delay and input_delay (s), the link
    model of the lane case as model, the eye at the model loop's own tracked instants as model_height
    and its lock phase (UI). Every figure is taken over the bits that the compare compared. The eye
    is taken at the samplers' decision instants, found["decision_delay"] after the data clocks'
    crossings, and the model's eye at the same instants, placed on the model's bit grid by its data
    delay. The vote balance is (early - late) / (early + late), negative when the clocks sample late,
    and eye_centre_offset_ps is positive when the eye centre lies after the decision instants.
    Returns the figures and whether the eq input's DC at the first compared bit is within DC_LIMIT.
    """
    window = lane_window(waves, bits, centres, found, vdd)
    time_axis, sent, received, sampled = waves["time"], window["sent"], window["received"], window["sampled"]
    result = window["result"]

    # Take the eye at the samplers' decision instants, a decision delay after the clock crossings
    instants = sampled + found["decision_delay"]
    eye = measure.eye(time_axis, window["differential"], instants, np.asarray(bits[sent]))
    model_height, lane_phase = model_eye_at(found["model"], instants, np.asarray(bits[sent]),
                                            np.asarray(centres)[sent], found["data_delay"])
    supply = waves["supply"] + waves["digital_supply"]
    energy = measure.energy_per_bit(time_axis, supply, vdd, sampled[0], sampled[-1])
    votes = measure.vote_balance(window["data"][received], window["edges"][received])

    # Fit the DC left on the coupling capacitors at the first compared bit
    stretch = slice(sent.start, sent.start + STARTUP_BITS)
    upstream = np.asarray(centres[stretch]) + found["input_delay"]
    pattern = bits[sent.start - STARTUP_HISTORY:sent.start + STARTUP_BITS + STARTUP_PREVIEW]
    dc_offset = measure.pattern_dc(time_axis, waves["inp"] - waves["inn"], upstream, pattern,
                                   history=STARTUP_HISTORY, preview=STARTUP_PREVIEW)

    figures = {
        "errors": result.errors, "bits": result.bits, "ring_error_ppm": ring_rate(sampled),
        "eye_height_mv": eye.height * 1e3, "eye_width_ui": eye.width,
        "energy_pj_per_bit": energy * 1e12,
        "model_eye_error_pct": abs(model_height - eye.height) / abs(eye.height) * 100,
        "model_eye_mv": model_height * 1e3,
        "model_tracked_eye_error_pct": abs(found["model_height"] - eye.height) / abs(eye.height) * 100,
        "lane_phase_ui": lane_phase, "lock_phase_error_ui": lane_phase - found["lock_phase"],
        "vote_balance": votes.balance, "eye_centre_offset_ps": eye.centre_offset * 1e12,
        "dc_offset_mv": dc_offset * 1e3,
    }
    if result.bits > COMPARE_BITS:
        figures |= stretch_figures(time_axis, window["differential"], instants, np.asarray(bits[sent]), sampled)
    return figures, abs(dc_offset) <= DC_LIMIT


def ring_rate(sampled):
    """Rate of the ring against the bit rate in ppm, from the fitted spacing of the data clock instants."""
    spacing = np.polyfit(np.arange(sampled.size), sampled, 1)[0]
    return (UI / spacing - 1) * 1e6


def stretch_figures(time_axis, differential, instants, bits, sampled):
    """Eye width and ring rate over each PRBS7 period of the compared bits, numbered from 1.

    The CDR's proportional step dithers the ring by about a fine code, so a whole lane's figures
    can hide a stretch whose eye is narrower or whose rate lies further off.
    """
    periods, rest = divmod(len(bits), COMPARE_BITS)
    if rest or periods < 2 or len(instants) != len(bits) or len(sampled) != len(bits):
        raise BenchError(f"{len(bits)} compared bits with {len(instants)} instants and {len(sampled)} clocks "
                         f"are not whole PRBS7 periods of one instant and one clock a bit")
    figures = {}
    for index in range(periods):
        stretch = slice(index * COMPARE_BITS, (index + 1) * COMPARE_BITS)
        eye = measure.eye(time_axis, differential, instants[stretch], bits[stretch])
        figures[f"eye_width_ui_stretch{index + 1}"] = eye.width
        figures[f"ring_error_ppm_stretch{index + 1}"] = ring_rate(sampled[stretch])
    return figures


def launch_shift():
    """Launch shift in UI asked by RX16_LAUNCH_SHIFT_UI for the launch-shift case, zero when unset."""
    text = os.environ.get("RX16_LAUNCH_SHIFT_UI", "").strip()
    if not text:
        return 0.0
    shift = float(text)
    if not -1 < shift < 1:
        raise ValueError(f"a launch shift of {shift} UI lies outside -1..1 UI")
    return shift


def lock_figures(records):
    """Worst lock time and case count of the lock cases; a case that failed ends the bench."""
    failed = [record for record in records if record["failed"]]
    if not records:
        raise BenchError("no lock case ran")
    if failed:
        first = failed[0]
        raise BenchError(f"{len(failed)} of {len(records)} lock cases did not lock (first {first['case']}: "
                         f"{'; '.join(first['failed'])})")
    worst = max(records, key=lambda record: record["lock_us"])
    print(f"model: worst lock {worst['lock_us']:.2f} us in case {worst['case']}", flush=True)
    return {"lock_time_us": worst["lock_us"], "lock_cases": len(records)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "lane", "calibration"))
    args = parser.parse_args()
    started = time.time()
    try:
        env = ngspice.environment()
        print(f"{args.bench}: corner {env['corner']}", flush=True)
        periods = lane_periods() if args.bench == "lane" else 1
        if periods > 1:
            print(f"lane: comparing {periods} PRBS7 periods, {periods * COMPARE_BITS} bits", flush=True)
        if args.bench == "calibration":
            return report(args.bench, calibrate(env), started)
        found = model_steps(env)
        record, locks = train(env, found, args.bench == "model")
        (env["dir"] / "training" / "lane_case.json").write_text(json.dumps(record) + "\n")
        lock = lock_figures(locks) if args.bench == "model" else {}
        found = lane_start(found, record)
        print(f"{args.bench}: trained band {record['band']}, fine {record['integer']} + "
              f"{record['fraction']}/4096, trims {record['trims']}, eqos {record['eqos']}, boost {found['boost']}, "
              f"lock phase {found['lock_phase']:+.3f} UI ({record['phase_spread_ui']:.3f} UI pk-pk)", flush=True)
        figures = {"eye_height_mv": found["model_height"] * 1e3, "lock_phase_eye_mv": found["phase_height"] * 1e3,
                   "best_eye_height_mv": found["pulse"]["height"] * 1e3,
                   "linear_eye_height_mv": found["pulse"]["linear_height"] * 1e3,
                   "eye_width_ui": wave_width(found["pulse"]), "boost": found["boost"],
                   "band": found["band"], "fine": found["fine"], "lock_phase_ui": found["lock_phase"],
                   "data_delay_ps": found["data_delay"] * 1e12}
        startup_ok = True
        if args.bench == "model":
            figures |= lock
            figures["ber_log10"] = ber_log10(found, record)
        else:
            placed = launch_steps(env, found, periods)
            shift = launch_shift()
            if shift:
                print(f"lane: launch moved {shift:+.3f} UI from the model's lock phase", flush=True)
                placed = {**placed, "launch": placed["launch"] + shift * UI}
            figures, startup_ok = lane_steps(env, placed, periods)
            figures["clock_runs"] = placed["clock_runs"]
            figures["clock_drift_ppm"] = placed["clock_drift_ppm"]
            if shift:
                figures["launch_shift_ui"] = shift
        figures["decision_delay_ps"] = found["decision_delay"] * 1e12
    except (ngspice.SimulationError, measure.MeasurementError, dco.MeasurementError, training.TrainingError,
            BenchError, ValueError, OSError) as error:
        print(f"cpu_s = {cpu_seconds():.0f}")
        print(f"{args.bench}: failed: {error}", flush=True)
        return 1
    status = report(args.bench, figures, started)
    if not startup_ok:
        print(f"lane: failed: the eq input held {figures['dc_offset_mv']:.1f} mV of DC at the first compared bit",
              flush=True)
        return 1
    return status


def report(bench, figures, started):
    """Print the figures, the CPU time and the wall time of a bench run."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    print(f"{bench}: {time.time() - started:.0f} s wall", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
