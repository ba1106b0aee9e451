"""DCO and clock path bench"""

import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import cpu_seconds, dco_deck, dco_measure, dco_runs, dco_table, reference_source  # noqa: E402
from benches.dco_deck import (BAND_BITS, BIAS_INSTANCE, CLOCK_BIAS, FINE_BITS, FINE_RAILS, PHASES,  # noqa: E402
                              RING_NODES, STATIC_NET, TOP_BAND)
from benches.dco_runs import COARSE_RESIDUAL_PPM, REFERENCE_TIMING, RESIDUAL_PPM  # noqa: E402
from benches.dco_table import TARGET_FREQUENCY  # noqa: E402
from benches import ngspice  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

# Fine steps: carries and the plain LSB step at the top of the fine range, where the
# capacitance is least and an LSB moves the frequency most
FINE_PAIRS = [(63, 64), (127, 128), (254, 255)]

# Mid-run fine steps: the held window ahead of the change, and the run after it. The late
# window of dco_measure starts 4 ns after the change, so 5 ns leaves it four cycles at 4 GHz.
HELD_WINDOW = 1e-9
AFTER_CHANGE = 5e-9

# Stage gain at the ring's balanced operating point, read well below the stage's pole
GAIN_FREQUENCY = 1e6
# A reference stage with its inputs on its own output sets the input common mode; its two
# outputs must agree within this
BALANCE_TOLERANCE = 1e-3

# The whole bench runs without this variable or with it empty; fine-steps runs band 31's fine steps
# and the two ends of the range alone, for the crossed fine bits fault. No row binds the supply
# sensitivity at the operating code (supply) or the stage gain and the loaded clock run (clock), so
# those two scopes run outside CI.
SCOPE_VARIABLE = "RX16_DCO_SCOPE"
FINE_STEP_SCOPE = "fine-steps"
SUPPLY_SCOPE = "supply"
CLOCK_SCOPE = "clock"
STEPS_SCOPE = "steps"
SCOPES = (FINE_STEP_SCOPE, SUPPLY_SCOPE, CLOCK_SCOPE, STEPS_SCOPE)

# Supply sensitivity: two runs at the operating code, this far either side of the corner's supply
SUPPLY_STEP = 5e-3
# A supply run starts from the settled state at the corner's supply with this allowance
SUPPLY_CYCLES = 6
# Supply step: the ring settled at the operating code, then vdd up by this much, its phase read
# this long after the step against the frequency of two windows before it
SUPPLY_STEP_SIZE = 10e-3
STEP_DELAY = 6.5e-9
STEP_WINDOW_CYCLES = 8
# The two windows before the step must agree within this, 0.13 ps over STEP_DELAY
STEP_SETTLED_PPM = 20

# The stage gain deck copies the nets inside the ring's first stage and first buffer
RING_STAGE = "xdco.xstage0."
RING_BUFFER = "xbuf0."


# Code plan

def step_codes(band):
    """Return the fine codes of the steps measured at a band."""
    return list(dict.fromkeys((band, fine) for pair in FINE_PAIRS for fine in pair))


def step_pairs():
    """Return the (from, to) fine codes of the mid-run steps: every pair upward, and each carry downward too."""
    carries = [(upper, lower) for lower, upper in FINE_PAIRS if bin(lower ^ upper).count("1") > 1]
    return list(FINE_PAIRS) + carries


def band_pairs(band):
    """Return the adjacent band pairs whose steps and overlap the bench reports."""
    middle = (band, band + 1) if band < TOP_BAND else (band - 1, band)
    return list(dict.fromkeys([(0, 1), middle, (TOP_BAND - 1, TOP_BAND)]))


def band_codes(band):
    """Return the codes of the band pairs: both fine rails of the lower band, fine 0 of the upper."""
    codes = [(TOP_BAND, FINE_RAILS[1])]
    for lower, upper in band_pairs(band):
        codes += [(lower, FINE_RAILS[0]), (lower, FINE_RAILS[1]), (upper, FINE_RAILS[0])]
    return list(dict.fromkeys(codes))


def relative_step(lower, upper):
    """Return the step from lower to upper as a fraction of lower."""
    if lower <= 0:
        raise MeasurementError("frequency must be positive")
    return (upper - lower) / lower


def fine_steps(frequency, band):
    """Return the signed fine steps of FINE_PAIRS at a band, as fractions."""
    steps = {}
    for lower, upper in FINE_PAIRS:
        if (band, lower) not in frequency or (band, upper) not in frequency:
            raise MeasurementError(f"band {band} lacks fine {lower} or {upper}")
        steps[(lower, upper)] = relative_step(frequency[(band, lower)], frequency[(band, upper)])
    return steps


def band_overlap(frequency, band):
    """Return the fine range of a band over its step to the next band."""
    step = frequency[(band + 1, FINE_RAILS[0])] - frequency[(band, FINE_RAILS[0])]
    if step <= 0:
        raise MeasurementError(f"band {band + 1} is not faster than band {band}")
    return (frequency[(band, FINE_RAILS[1])] - frequency[(band, FINE_RAILS[0])]) / step


def table_figures(results, band, references=None):
    """Reduce the table runs to the fine step, the ends of the range and the band figures.

    band is the operating band. The fine step is the largest step of FINE_PAIRS
    at the operating band and at the top band, in either direction. references
    are runs on REFERENCE_TIMING, and the ends of the range come from them where
    they hold those codes. The table runs stand in for any that is missing.
    """
    frequency = {(result["band"], result["fine"]): result["frequency"] for result in results}
    unloaded = dict(frequency)
    unloaded.update({(result["band"], result["fine"]): result["frequency"] for result in references or []})
    needed = band_codes(band) + step_codes(band) + step_codes(TOP_BAND)
    missing = sorted(code for code in set(needed) if code not in frequency)
    if missing:
        raise MeasurementError(f"codes not simulated: {missing}")

    steps = [abs(step) for step_band in dict.fromkeys((band, TOP_BAND))
             for step in fine_steps(frequency, step_band).values()]
    band_steps = [relative_step(frequency[(lower, FINE_RAILS[0])], frequency[(upper, FINE_RAILS[0])])
                  for lower, upper in band_pairs(band)]
    overlaps = [band_overlap(frequency, lower) for lower, _ in band_pairs(band)]
    return {
        "fine_step_ppm": dco_measure.worst(steps) * 1e6,
        "f_min_ghz": unloaded[(0, FINE_RAILS[0])] / 1e9,
        "f_max_ghz": unloaded[(TOP_BAND, FINE_RAILS[1])] / 1e9,
        "band_4ghz": band,
        "band_step_pct": dco_measure.worst(band_steps) * 100,
        "band_overlap": dco_measure.worst(overlaps, largest=False),
    }


def clock_figures(results, clock_results, references=None):
    """Reduce the loaded clock runs to the clock figures.

    A clock run is compared with the unloaded run at its code, taken from
    references (runs on the clock runs' step) where they hold it and from the
    table runs otherwise.
    """
    unloaded = {(result["band"], result["fine"]): result["frequency"] for result in results}
    unloaded.update({(result["band"], result["fine"]): result["frequency"] for result in references or []})
    if not clock_results:
        raise MeasurementError("no clock run")
    errors = [abs(error) for result in clock_results for error in result["phase_error"]]
    duties = [duty for result in clock_results for duty in result["duty"]]
    agreement = []
    for result in clock_results:
        code = (result["band"], result["fine"])
        if code not in unloaded:
            raise MeasurementError(f"clock run at band {code[0]} fine {code[1]} has no table run")
        agreement.append(abs(relative_step(unloaded[code], result["frequency"])))
    nearest = min(clock_results, key=lambda result: abs(result["frequency"] - TARGET_FREQUENCY))
    return {
        "loaded_ring_ppm": dco_measure.worst(agreement) * 1e6,
        "phase_error_ps": dco_measure.worst(errors) * 1e12,
        "duty_pct_min": dco_measure.worst(duties, largest=False) * 100,
        "duty_pct_max": dco_measure.worst(duties) * 100,
        "supply_ma": nearest["supply_current"] * 1e3,
        "ring_to_clk_ps": nearest["ring_to_clk"] * 1e12,
    }


def sweep(environment, folder, history, budget):
    """Run the table codes and return the operating band and the frequencies.

    The runs go down in frequency, so that each starts near the one before: band
    31 and band 30, the search for the operating band at fine 0, the operating
    band, and bands 0 and 1 last. The codes of the fine steps at band 31 and the
    operating band settle within RESIDUAL_PPM, the rest within
    COARSE_RESIDUAL_PPM.
    """
    frequency = {}
    tight = set(step_codes(TOP_BAND))

    def run(codes):
        for code in dict.fromkeys(codes):
            if code in frequency:
                continue
            residual = RESIDUAL_PPM if code in tight else COARSE_RESIDUAL_PPM
            result = dco_runs.simulate(environment, folder, [code], history, budget, residual=residual)[0]
            frequency[code] = result["frequency"]

    top = TOP_BAND
    run([(top, 255), (top, 254), (top - 1, 255), (top, 128), (top, 127), (top, 64), (top, 63), (top, 0),
         (top - 1, 0)])

    # Find the operating band from fine 0 runs
    while True:
        band, next_band = dco_table.operating_band(frequency)
        if band is not None:
            break
        run([(next_band, FINE_RAILS[0])])
    if band < TOP_BAND:
        run([(band + 1, FINE_RAILS[0])])
    print(f"band {band} is the highest band below {TARGET_FREQUENCY / 1e9:g} GHz at fine 0", flush=True)

    # The operating band down from its top, then the lowest bands
    tight.update(step_codes(band))
    run([(band, 255), (band, 254), (band, 128), (band, 127), (band, 64), (band, 63), (band, FINE_RAILS[0])])
    run([(0, 255), (1, 0), (0, 0)])
    if not frequency[(band, FINE_RAILS[0])] <= TARGET_FREQUENCY <= frequency[(band, FINE_RAILS[1])]:
        print(f"band {band} spans {frequency[(band, FINE_RAILS[0])] / 1e9:.5f} to "
              f"{frequency[(band, FINE_RAILS[1])] / 1e9:.5f} GHz and misses the target", flush=True)
    return band, frequency


def fine_step_sweep(environment, folder, history, budget):
    """Run band 31's fine step codes from its top within RESIDUAL_PPM, then band 0 at fine 0; return the frequencies."""
    frequency = {}
    for code in step_codes(TOP_BAND)[::-1] + [(0, FINE_RAILS[0])]:
        residual = RESIDUAL_PPM if code[0] == TOP_BAND else COARSE_RESIDUAL_PPM
        result = dco_runs.simulate(environment, folder, [code], history, budget, residual=residual)[0]
        frequency[code] = result["frequency"]
    return frequency


# Mid-run fine steps

def step_run(environment, folder, band, before, after, history, budget, layout=None):
    """Change fine from before to after mid-run at band and return the held frequency and the steps.

    The run starts from the latest settled run at (band, before) on its step,
    holds the code for HELD_WINDOW after half a cycle, and then changes every
    differing bit at once through the code sources. The steps are those of
    dco_measure.step_in_time, up to AFTER_CHANGE after the change.
    """
    code = (band, before)
    settled = [result for result in history if result["code"] == code and not result.get("loaded")]
    if not settled:
        raise MeasurementError(f"no settled run at band {band} fine {before} to start a step from")
    start = settled[-1]
    if layout is None:
        layout = dco_deck.ring_layout(environment)
    held_start = dco_runs.SAME_CYCLES / start["frequency"]
    change = held_start + HELD_WINDOW
    stop = change + AFTER_CHANGE
    step, largest = dco_runs.time_steps(dco_runs.BENCH_TIMING, dco_runs.step_period(code, history))
    levels = dco_deck.plate_levels(history, layout.plates)
    number = budget.take()
    deck, _ = dco_runs.run_deck(environment, folder, code, stop, step, start["state"], largest=largest, layout=layout,
                                levels=levels, change=(after, change))
    time, columns = dco_measure.read_waveforms(pathlib.Path(folder) / f"{deck.stem}.txt")
    ring = columns[:, PHASES:PHASES + len(RING_NODES)]
    swing = dco_measure.swing_of(time, ring)
    if swing < dco_measure.STOPPED_SWING:
        raise dco_measure.RingStopped(f"band {band} fine {before} to {after}: the ring does not oscillate")
    result = dco_measure.step_in_time(dco_measure.ring_sequences(time, ring), held_start, change, stop)
    held_ppm = relative_step(start["frequency"], result["held"]) * 1e6
    print(f"run {number}: band {band} fine {before} to {after} at {change * 1e9:.2f} ns, held at "
          f"{result['held'] / 1e9:.6f} GHz ({held_ppm:+.1f} ppm from its table run), {stop * 1e9:.2f} ns in steps "
          f"up to {step * 1e12:.2f} ps", flush=True)
    return result


def mid_run_steps(environment, folder, frequency, bands, history, budget):
    """Run every step of step_pairs at each band mid-run and return them with the static steps.

    frequency holds the table runs. Each entry maps (band, before, after) to
    the static step and the early and late steps of step_run, as fractions.
    """
    plan = [(band, before, after) for band in dict.fromkeys(bands) for before, after in step_pairs()]
    for band, before, after in plan:
        if (band, before) not in frequency or (band, after) not in frequency:
            raise MeasurementError(f"band {band} lacks the table run at fine {before} or {after}")
    layout = dco_deck.ring_layout(environment)
    steps = {}
    for band, before, after in plan:
        static = relative_step(frequency[(band, before)], frequency[(band, after)])
        result = step_run(environment, folder, band, before, after, history, budget, layout)
        steps[(band, before, after)] = {"static": static, "early": result["early"], "late": result["late"]}
    return steps


def report_steps(steps):
    """Print each mid-run step beside its static step and return the count of early steps of the wrong sign."""
    for (band, before, after), step in steps.items():
        print(f"band {band} fine {before} to {after} mid-run: {step['early'] * 1e6:+.1f} ppm within "
              f"{dco_measure.EARLY_WINDOW * 1e9:g} ns, {step['late'] * 1e6:+.1f} ppm after "
              f"{dco_measure.LATE_START * 1e9:g} ns, static {step['static'] * 1e6:+.1f} ppm", flush=True)
    return dco_measure.wrong_signs((step["static"], step["early"]) for step in steps.values())


# Stage gain and supply

def stage_gain_deck(environment, folder, codes, guesses=None):
    """Write the AC deck of the stage gain at each (band, fine) code and return its path.

    Each code has a stage under test loaded as in the ring, with the next stage
    and the two clock buffers that take each ring pair in both senses. A
    reference stage with both inputs on its positive output sets the input
    common mode, which is the ring's balanced operating point. The deck prints
    gain_K, the differential gain at GAIN_FREQUENCY, and balance_K, the offset
    between the reference's outputs. guesses start the operating point.
    """
    vdd = environment["vdd"]
    bands = " ".join(f"band{bit}" for bit in range(BAND_BITS - 1, -1, -1))
    fines = " ".join(f"fine{bit}" for bit in range(FINE_BITS - 1, -1, -1))
    lines = [
        "DCO stage gain",
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        "",
        "* supplies",
        f"Vdd vdd vss {vdd}",
        "Vss vss 0 0",
        "",
        "* bias from the lane's reference current",
        *reference_source(),
        BIAS_INSTANCE,
    ]
    control = []
    for index, (band, fine) in enumerate(codes):
        suffix = f"_{index}"
        code_nets = " ".join(f"{net}{suffix}" for net in (bands + " " + fines).split())
        lines += [
            "",
            f"* band {band} fine {fine}",
            *dco_deck.control_sources(band, fine, vdd, suffix),
            f"xreference{suffix} common{suffix} common{suffix} common{suffix} commonn{suffix} {CLOCK_BIAS} {code_nets} "
            "vdd vss dco_stage",
            f"Vinput_p{suffix} inp{suffix} common{suffix} dc 0 ac 0.5",
            f"Vinput_n{suffix} inn{suffix} common{suffix} dc 0 ac -0.5",
            f"xstage{suffix} inp{suffix} inn{suffix} outp{suffix} outn{suffix} {CLOCK_BIAS} {code_nets} vdd vss dco_stage",
            f"xnext{suffix} outp{suffix} outn{suffix} nextp{suffix} nextn{suffix} {CLOCK_BIAS} {code_nets} "
            "vdd vss dco_stage",
            f"xbuffer{suffix} outp{suffix} outn{suffix} bufp{suffix} bufn{suffix} {CLOCK_BIAS} vdd vss clk_buf",
            f"xinverse{suffix} outn{suffix} outp{suffix} invp{suffix} invn{suffix} {CLOCK_BIAS} vdd vss clk_buf",
        ]
        control += [f"let balance{suffix} = v(common{suffix}) - v(commonn{suffix})",
                    f"print balance{suffix}"]
    if guesses:
        lines += ["", "* operating point guesses from the ring runs", *dco_deck.guess_lines(guesses)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        *control,
        f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
        *[line for index in range(len(codes))
          for line in (f"let gain_{index} = mag(v(outp_{index}) - v(outn_{index}))", f"print gain_{index}")],
        ".endc",
        ".end",
    ]
    deck = pathlib.Path(folder) / "dco_stage_gain.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_stage_gains(log_text, codes):
    """Return the gain of each code from the stage gain deck's log, refusing a missing or unbalanced one."""
    found = ngspice.figures(log_text)
    gains = {}
    for index, code in enumerate(codes):
        gain, balance = found.get(f"gain_{index}"), found.get(f"balance_{index}")
        if gain is None or balance is None:
            raise MeasurementError(f"the stage gain deck printed no gain or balance for band {code[0]} "
                                   f"fine {code[1]}")
        if not math.isfinite(gain) or gain <= 0:
            raise MeasurementError(f"stage gain {gain} at band {code[0]} fine {code[1]}")
        if not abs(balance) <= BALANCE_TOLERANCE:
            raise MeasurementError(f"the reference stage at band {code[0]} fine {code[1]} is off balance by "
                                   f"{balance * 1e3:.2f} mV")
        gains[tuple(code)] = gain
    return gains


def stage_gains(environment, folder, codes, history=()):
    """Run the stage gain deck and return the gain of each (band, fine) code.

    The ring runs of history at the codes guess the deck's operating point,
    which otherwise takes about 40 s of stepping.
    """
    guesses = stage_gain_guesses(environment, codes, history) if history else None
    deck = stage_gain_deck(environment, folder, codes, guesses)
    return read_stage_gains(ngspice.run(deck, folder), codes)


def stage_gain_guesses(environment, codes, history):
    """Return the stage gain deck's operating point guesses from the latest unloaded ring run at each code.

    Every stage of a code takes the nets of the ring's first stage, both buffers
    those of its first buffer, and every stage input and output the mean common
    mode of the ring, as does each buffer output with the buffers' own.
    """
    cells = dco_deck.subcircuits(dco_deck.netlist_text(environment))
    static = [net for net in dco_deck.internal_nets(cells, "dco_stage") if STATIC_NET.search(net)]
    guesses = {}
    for index, code in enumerate(codes):
        runs = [result for result in history if result["code"] == tuple(code) and not result.get("loaded")]
        if not runs:
            continue
        state, suffix = runs[-1]["state"], f"_{index}"
        nodes = state.nodes
        guesses.update(state.bias or {})

        # Put every stage pin on the ring's common mode
        ring_common = float(np.mean([nodes[node] for node in RING_NODES]))
        for net in ("common", "commonn", "inp", "inn", "outp", "outn", "nextp", "nextn"):
            guesses[net + suffix] = ring_common
        buffers = [value for node, value in nodes.items() if re.fullmatch(r"buf\d+[pn]", node)]
        if buffers:
            for net in ("bufp", "bufn", "invp", "invn"):
                guesses[net + suffix] = float(np.mean(buffers))

        # Copy the nets inside the ring's first stage and first buffer
        for instance in ("xreference", "xstage", "xnext"):
            for net in static:
                guesses[f"{instance}{suffix}.{net}"] = dco_deck.static_level(net, code, environment["vdd"])
            for node, value in nodes.items():
                if node.startswith(RING_STAGE):
                    guesses[f"{instance}{suffix}.{node[len(RING_STAGE):]}"] = value
        for instance in ("xbuffer", "xinverse"):
            for node, value in nodes.items():
                if node.startswith(RING_BUFFER):
                    guesses[f"{instance}{suffix}.{node[len(RING_BUFFER):]}"] = value
    return guesses


def supply_sensitivity(low, high):
    """Return the ring's move in ppm a millivolt between two runs given as (vdd, frequency).

    The move is taken against the mean of the two frequencies, and it is
    positive when the ring runs faster on the higher supply.
    """
    (low_vdd, low_frequency), (high_vdd, high_frequency) = low, high
    values = (low_vdd, low_frequency, high_vdd, high_frequency)
    if not all(math.isfinite(value) for value in values) or low_frequency <= 0 or high_frequency <= 0:
        raise MeasurementError(f"supply runs {low} and {high} are not positive and finite")
    if high_vdd <= low_vdd:
        raise MeasurementError(f"supply {high_vdd} V is not above {low_vdd} V")
    middle = (low_frequency + high_frequency) / 2
    return (high_frequency - low_frequency) / middle * 1e6 / ((high_vdd - low_vdd) * 1e3)


def supply_runs(environment, folder, code, history, budget):
    """Run code at SUPPLY_STEP below and above the corner's supply, ring and bias alike.

    Each run starts from the settled runs of history with SUPPLY_CYCLES to
    settle, and runs
    in a folder of its own so that it keeps the deck and waveform of the run at
    the corner's supply. Each must settle within RESIDUAL_PPM as run_code
    holds it, or the bench fails. Returns the two (vdd, frequency) pairs, lower
    supply first.
    """
    pairs = []
    for sign in (-1, 1):
        vdd = environment["vdd"] + sign * SUPPLY_STEP
        shifted = dict(environment, vdd=vdd)
        supply_folder = pathlib.Path(folder) / f"supply_{vdd * 1e3:.0f}mv"
        result = dco_runs.simulate(shifted, supply_folder, [code], history=list(history), budget=budget,
                                   residual=RESIDUAL_PPM, allowance=SUPPLY_CYCLES)[0]
        pairs.append((vdd, result["frequency"]))
    return pairs


def supply_step_run(environment, folder, code, history, budget):
    """Step vdd by SUPPLY_STEP_SIZE at code, ring, bias and buffers alike, and return the phase moved in s.

    The run starts from the latest settled run of history at code, measures the
    ring's frequency over two windows of STEP_WINDOW_CYCLES before the step, and
    returns the phase that step_phase reads STEP_DELAY after the step's start.
    """
    settled = [result for result in history if result["code"] == tuple(code) and not result.get("loaded")]
    if not settled:
        raise MeasurementError(f"no settled run at band {code[0]} fine {code[1]} to start the supply step from")
    period = 1 / settled[-1]["frequency"]
    start = dco_runs.SAME_CYCLES * period
    step_time = start + (2 * STEP_WINDOW_CYCLES + 0.5) * period
    stop = step_time + STEP_DELAY + 2 * period
    tran_step, largest = dco_runs.time_steps(dco_runs.BENCH_TIMING, dco_runs.step_period(code, history))
    layout = dco_deck.ring_layout(environment)
    levels = dco_deck.plate_levels(history, layout.plates)
    step_folder = pathlib.Path(folder) / "supply_step"
    step_folder.mkdir(parents=True, exist_ok=True)
    number = budget.take()
    deck, _ = dco_runs.run_deck(environment, step_folder, code, stop, tran_step, settled[-1]["state"],
                                largest=largest, layout=layout, levels=levels,
                                supply_step=(step_time, SUPPLY_STEP_SIZE))
    time, columns = dco_measure.read_waveforms(step_folder / f"{deck.stem}.txt")

    # Take the held frequency from the windows before the step
    sequences = dco_measure.ring_sequences(time, columns[:, dco_deck.PHASES:dco_deck.PHASES + len(RING_NODES)])
    sequences = [edges[edges >= start] for edges in sequences]
    before = [edges[edges < step_time] for edges in sequences]
    frequency, moved = dco_measure.settled_frequency(before, STEP_WINDOW_CYCLES, STEP_SETTLED_PPM,
                                                     least=dco_measure.LEAST_SEQUENCES)
    print(f"run {number}: band {code[0]} fine {code[1]} at {frequency / 1e9:.6f} GHz before the step, windows "
          f"{moved:+.1f} ppm apart, vdd up {SUPPLY_STEP_SIZE * 1e3:g} mV at {step_time * 1e9:.2f} ns", flush=True)

    # Report the phase each nanosecond after the step
    for delay in [*np.arange(1, STEP_DELAY * 1e9) * 1e-9, STEP_DELAY]:
        phase = dco_measure.step_phase(sequences, step_time, frequency, delay, least=dco_measure.LEAST_SEQUENCES)
        print(f"phase {delay * 1e9:.1f} ns after the step: {phase * 1e12:+.3f} ps", flush=True)
    return phase


def bench_scope(environ=None):
    """Return the scope that SCOPE_VARIABLE asks for: None for the whole bench, or one of SCOPES."""
    environ = os.environ if environ is None else environ
    value = environ.get(SCOPE_VARIABLE, "")
    if value == "":
        return None
    if value not in SCOPES:
        names = " or ".join(repr(scope) for scope in SCOPES)
        raise MeasurementError(f"{SCOPE_VARIABLE} = {value!r} names no scope: set it to {names}, "
                               "or leave it unset or empty for the whole bench")
    return value


def range_ends(environment, history, budget, codes=()):
    """Run the two ends of the range, and any other codes, again on REFERENCE_TIMING; return the results."""
    ends = list(dict.fromkeys([(0, FINE_RAILS[0]), (TOP_BAND, FINE_RAILS[1]), *codes]))
    return dco_runs.simulate(environment, pathlib.Path(environment["dir"]) / "reference_step", ends,
                             history=list(history), budget=budget, timing=REFERENCE_TIMING)


def fine_step_figures(frequency, ends):
    """Reduce the runs of the fine-steps scope to band 31's fine step and the two ends of the range.

    ends maps the two ends of the range to their frequencies on REFERENCE_TIMING.
    """
    codes = [(0, FINE_RAILS[0]), (TOP_BAND, FINE_RAILS[1])]
    missing = [code for code in codes if code not in ends]
    if missing:
        raise MeasurementError(f"codes not simulated: {missing}")
    steps = [abs(step) for step in fine_steps(frequency, TOP_BAND).values()]
    return {
        "fine_step_ppm": dco_measure.worst(steps) * 1e6,
        "f_min_ghz": ends[codes[0]] / 1e9,
        "f_max_ghz": ends[codes[1]] / 1e9,
    }


def fine_step_bench(environment, history, budget):
    """Run the fine-steps scope and return its figures."""
    frequency = fine_step_sweep(environment, environment["dir"], history, budget)
    for (lower, upper), step in fine_steps(frequency, TOP_BAND).items():
        print(f"band {TOP_BAND} fine {lower} to {upper}: {step * 1e6:+.1f} ppm", flush=True)
    ends = {result["code"]: result["frequency"] for result in range_ends(environment, history, budget)}
    return fine_step_figures(frequency, ends)


def whole_bench(environment, history, budget, mid_run=False):
    """Run the whole bench and return its figures, with the mid-run fine steps when mid_run is set."""
    band, frequency = sweep(environment, environment["dir"], history, budget)

    # Report every fine step
    for step_band in dict.fromkeys((band, TOP_BAND)):
        for (lower, upper), step in fine_steps(frequency, step_band).items():
            print(f"band {step_band} fine {lower} to {upper}: {step * 1e6:+.1f} ppm", flush=True)

    # Change the code mid-run at the operating band only
    # Those are the steps the loop makes. Band 31 keeps its static steps in fine_step_ppm.
    wrong = None
    if mid_run:
        started = cpu_seconds()
        steps = mid_run_steps(environment, environment["dir"], frequency, (band,), history, budget)
        wrong = report_steps(steps)
        print(f"mid-run steps: {len(steps)} runs in {cpu_seconds() - started:.0f} CPU s", flush=True)

    references = range_ends(environment, history, budget)
    figures = table_figures(history, band, references)
    if mid_run:
        figures["fine_step_early_wrong_sign"] = wrong
    return figures


def clock_bench(environment, history, budget):
    """Run the clock scope: the stage gain and the loaded clock run at the code nearest the target."""
    band, _ = sweep(environment, environment["dir"], history, budget)

    # Pick the code of the operating band nearest the target
    table = [result for result in history if result["band"] == band]
    nearest = min(table, key=lambda result: abs(result["frequency"] - TARGET_FREQUENCY))

    # Take the stage gain at that code and the band rails
    gain_codes = list(dict.fromkeys([nearest["code"], (0, FINE_RAILS[0]), (TOP_BAND, FINE_RAILS[1])]))
    gains = stage_gains(environment, environment["dir"], gain_codes, history)
    for (gain_band, gain_fine), gain in gains.items():
        print(f"stage gain at band {gain_band} fine {gain_fine}: {gain:.4f}", flush=True)

    # Take the clock figures with the lane loads at that code, against an unloaded run on the same step
    references = dco_runs.simulate(environment, pathlib.Path(environment["dir"]) / "reference_step",
                                   [nearest["code"]], history=list(history), budget=budget, timing=REFERENCE_TIMING)
    clock_results = dco_runs.simulate(environment, environment["dir"], [nearest["code"]], history=list(history),
                                      budget=budget, loaded=True, timing=REFERENCE_TIMING)
    figures = {"band_4ghz": band, "stage_gain": dco_measure.worst(gains.values(), largest=False)}
    figures.update(clock_figures(history, clock_results, references))
    return figures


def operating_code(environment, folder, history, budget, target=TARGET_FREQUENCY):
    """Find the code that the logic trains the ring to at target, and return it.

    The band search runs fine 0 down from band 31 as far as operating_band
    needs, then the band's fine 255 within COARSE_RESIDUAL_PPM. The target code
    is interpolated between the band's rails, and trained_band moves it to the
    band beside it as the logic does, whose rails then run too. The code itself
    settles within RESIDUAL_PPM, so that a supply run can start from it.
    """
    frequency = {}

    def run(codes, residual=COARSE_RESIDUAL_PPM):
        for code in codes:
            if code not in frequency:
                frequency[code] = dco_runs.simulate(environment, folder, [code], history, budget,
                                                    residual=residual)[0]["frequency"]

    # Search the bands at fine 0 and span the operating band
    run([(TOP_BAND, FINE_RAILS[0])])
    while True:
        band, next_band = dco_table.operating_band(frequency, target)
        if band is not None:
            break
        run([(next_band, FINE_RAILS[0])])
    run([(band, FINE_RAILS[1])])

    # Step band as the logic does when the target code lies outside the middle half
    band, code = dco_table.trained_code(frequency, band, target, run)
    if not frequency[(band, FINE_RAILS[0])] <= target <= frequency[(band, FINE_RAILS[1])]:
        raise MeasurementError(f"band {band} spans {frequency[(band, FINE_RAILS[0])] / 1e9:.5f} to "
                               f"{frequency[(band, FINE_RAILS[1])] / 1e9:.5f} GHz and misses {target / 1e9:g} GHz")
    run([(band, code)], RESIDUAL_PPM)
    print(f"band {band} fine {code} is the operating code at {frequency[(band, code)] / 1e9:.6f} GHz", flush=True)
    return band, code


def supply_bench(environment, history, budget):
    """Run the supply scope: find the operating code, move the supply about it, step it, and return the figures."""
    code = operating_code(environment, environment["dir"], history, budget)
    low, high = supply_runs(environment, environment["dir"], code, history, budget)
    for vdd, frequency in (low, high):
        print(f"band {code[0]} fine {code[1]} at {vdd * 1e3:.0f} mV: {frequency / 1e9:.6f} GHz", flush=True)
    sensitivity = supply_sensitivity(low, high)
    print(f"supply sensitivity {sensitivity:+.1f} ppm/mV", flush=True)
    phase = supply_step_run(environment, environment["dir"], code, history, budget)
    return {"supply_band": code[0], "supply_fine": code[1], "supply_ppm_per_mv": sensitivity,
            "supply_step_phase_ps": phase * 1e12}


def main():
    try:
        scope = bench_scope()
        environment = ngspice.environment()
        print(f"dco bench at {environment['corner']}" + (f", scope {scope}" if scope else ""), flush=True)
        print("clock loads: the lane's clocked gates on every phase, and the lane's samplers, divider "
              "and demux in the clock run", flush=True)
        history, budget = [], dco_runs.RunBudget()
        if scope == FINE_STEP_SCOPE:
            figures = fine_step_bench(environment, history, budget)
        elif scope == SUPPLY_SCOPE:
            figures = supply_bench(environment, history, budget)
        elif scope == CLOCK_SCOPE:
            figures = clock_bench(environment, history, budget)
        elif scope == STEPS_SCOPE:
            figures = whole_bench(environment, history, budget, mid_run=True)
        else:
            figures = whole_bench(environment, history, budget)
    except (ngspice.SimulationError, MeasurementError, OSError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        return 1
    print(f"{budget.used} transients", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
