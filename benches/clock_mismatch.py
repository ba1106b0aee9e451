"""Clock path mismatch bench"""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import cpu_seconds, dco, dco_deck, dco_measure, dco_runs  # noqa: E402
from benches.dco_deck import (BIAS_INSTANCE, CLOCK_GENERATOR, CLOCK_INSTANCE, PHASES, RING_NODES,  # noqa: E402
                              STAGES)
from benches.dco_measure import LEAST_SEQUENCES  # noqa: E402
from benches import ngspice  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

# Four seeds keep the bench at ss_hot_rclow near 6 CPU minutes, the operating code search included
SEEDS_VARIABLE = "RX16_CLOCK_SEEDS"
DEFAULT_SEEDS = 4
# Offsets on part of the path only, to find which devices set a figure: the devices whose paths begin
# with one of the listed prefixes keep their offsets, for example "xclk.xconv xclk.xbuf"
PARTS_VARIABLE = "RX16_CLOCK_OFFSETS"
SEED_BASE = 9000
SIGMA_PER_FIN = 0.030

# Every run starts cold, so a seed whose ring cannot start fails here as it would at power-up. It
# settles for SETTLE_CYCLES of the nominal period and is measured over the last of two windows of
# WINDOW_CYCLES, about 4.4 ns in all. From a cold start at ss_hot_rclow the nominal swing, duty and
# phase error were within 2 mV, 0.1% and 0.1 ps of their values at 9 ns after 3 ns. A seed may run
# slower than the nominal ring, so its stop time has STOP_MARGIN on the nominal period.
SETTLE_CYCLES = 12
WINDOW_CYCLES = 2
STEPS_PER_CYCLE = dco_runs.COARSE_STEPS_PER_CYCLE
STOP_MARGIN = 1.2
# A ring of little excess gain still drifts by hundreds of ppm after a cold start, far below the
# spread of the seeds, so a seed is refused as still moving only beyond this
MOVING_PPM = 2000

DEVICE_MULTIPLIER = re.compile(r"\bm=(\d+)")
DELVTRAND = re.compile(r"\s+delvtrand=\S+", re.IGNORECASE)


# Seeds

def seed_count(environ=None):
    """Return the number of seeds that SEEDS_VARIABLE asks for, DEFAULT_SEEDS when unset or empty."""
    environ = os.environ if environ is None else environ
    text = environ.get(SEEDS_VARIABLE, "").strip()
    if text == "":
        return DEFAULT_SEEDS
    if not text.isdigit() or int(text) < 1:
        raise MeasurementError(f"{SEEDS_VARIABLE} = {text!r} is not a positive whole number of seeds")
    return int(text)


def offset_parts(environ=None):
    """Return the path prefixes that PARTS_VARIABLE lists, or None for every device when unset or empty."""
    environ = os.environ if environ is None else environ
    parts = environ.get(PARTS_VARIABLE, "").replace(",", " ").split()
    return parts or None


def kept_offsets(offsets, parts):
    """Return offsets with every device whose path begins with none of parts set to zero.

    The draws are those of every device, so each seed keeps the same offsets on
    the parts it holds. A part that begins no device's path fails.
    """
    if parts is None:
        return dict(offsets)
    unmatched = [part for part in parts if not any(device.startswith(part) for device in offsets)]
    if unmatched:
        raise MeasurementError(f"{PARTS_VARIABLE} names {unmatched}, which begin no device's path")
    return {device: value if device.startswith(tuple(parts)) else 0.0 for device, value in offsets.items()}


# Per-instance copies

def device_size(line):
    """Return the fins times the multiplier of a FinFET line."""
    match = DEVICE_MULTIPLIER.search(line)
    return dco_deck.device_fins(line) * (int(match.group(1)) if match else 1)


def instance_devices(cells, cell, path):
    """Return (path, fins) of every FinFET inside an instance of cell, in netlist order.

    path is the instance's path, for example "xclk", and each device is named
    by its own, for example "xclk.xdco.xstage0.Ntail".
    """
    if cell not in cells:
        raise MeasurementError(f"subcircuit {cell} is not in the netlist")
    devices = []
    for line in cells[cell][1]:
        kind = line[0].lower()
        if kind == "n":
            devices.append((f"{path}.{line.split()[0]}", device_size(line)))
        elif kind == "x":
            name, _, inner = dco_deck.instance_of(line)
            devices += instance_devices(cells, inner, f"{path}.{name}")
    return devices


def copy_name(cell, path):
    """Return the name of the copy of cell at an instance path."""
    return f"{cell}_{path.replace('.', '_')}".lower()


def instance_copies(cells, cell, path, offsets):
    """Return the subcircuit lines of a renamed copy of cell and of every instance inside it.

    Every FinFET of the copy at path carries delvtrand set to its offset in
    offsets, keyed as instance_devices names it, and every instance calls the
    copy made for its own path. The copies keep the instance and net names, so
    the nets inside read as they do in the shared cells.
    """
    if cell not in cells:
        raise MeasurementError(f"subcircuit {cell} is not in the netlist")
    ports, body = cells[cell]
    own, inner_lines = [f".subckt {copy_name(cell, path)} {' '.join(ports)}"], []
    for line in body:
        kind = line[0].lower()
        if kind == "n":
            device = f"{path}.{line.split()[0]}"
            if device not in offsets:
                raise MeasurementError(f"no offset drawn for {device}")
            own.append(f"{DELVTRAND.sub('', line)} delvtrand={offsets[device]:.6g}")
        elif kind == "x":
            name, _, inner = dco_deck.instance_of(line)
            tokens = line.split()
            if tokens[-1].lower() != inner:
                raise MeasurementError(f"instance {name} in {cell} carries parameters after its subcircuit")
            own.append(" ".join(tokens[:-1] + [copy_name(inner, f"{path}.{name}")]))
            inner_lines += instance_copies(cells, inner, f"{path}.{name}", offsets)
        else:
            own.append(line)
    return inner_lines + own + [f".ends {copy_name(cell, path)}"]


def clock_path_devices(cells):
    """Return (path, fins) of every FinFET of the bias block and the clock generator, as the decks place them."""
    bias_name, bias_cell = BIAS_INSTANCE.split()[0], BIAS_INSTANCE.split()[-1].lower()
    return instance_devices(cells, bias_cell, bias_name) + instance_devices(cells, CLOCK_GENERATOR, CLOCK_INSTANCE)


def draw_offsets(devices, seed):
    """Draw one threshold offset a device, SIGMA_PER_FIN over the root of its fins, from the seed's own generator."""
    generator = np.random.default_rng(SEED_BASE + seed)
    return {device: float(generator.normal(0.0, SIGMA_PER_FIN / np.sqrt(fins))) for device, fins in devices}


def mismatch_deck(deck_text, cells, offsets):
    """Return a deck's text with the bias block and the clock generator replaced by copies carrying offsets.

    The deck must hold BIAS_INSTANCE and one instance of the clock generator
    named CLOCK_INSTANCE, as the DCO bench's decks do.
    """
    bias_name, bias_cell = BIAS_INSTANCE.split()[0], BIAS_INSTANCE.split()[-1].lower()
    lines = deck_text.splitlines()
    targets = {bias_name: bias_cell, CLOCK_INSTANCE: CLOCK_GENERATOR}
    found = {}
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0] in targets and tokens[-1].lower() == targets[tokens[0]]:
            if tokens[0] in found:
                raise MeasurementError(f"the deck holds {tokens[0]} twice")
            found[tokens[0]] = index
            lines[index] = " ".join(tokens[:-1] + [copy_name(targets[tokens[0]], tokens[0])])
    missing = [name for name in targets if name not in found]
    if missing:
        raise MeasurementError(f"the deck has no instance {missing}")

    # Define the copies ahead of the instances
    copies = ["* per-instance copies with threshold offsets"]
    for name, cell in targets.items():
        copies += instance_copies(cells, cell, name, offsets)
    first = min(found.values())
    return "\n".join(lines[:first] + copies + [""] + lines[first:]) + "\n"


# Measurement

def stage_swings(time, ring_columns):
    """Return the differential amplitude of each ring stage over its last whole cycle."""
    ring_columns = np.asarray(ring_columns, dtype=float)
    if ring_columns.ndim != 2 or ring_columns.shape[1] != len(RING_NODES):
        raise MeasurementError(f"ring columns have shape {ring_columns.shape}")
    return [dco_measure.swing_of(time, ring_columns[:, 2 * stage:2 * stage + 2]) for stage in range(STAGES)]


def clock_figures(time, columns, vdd, start, cycles=WINDOW_CYCLES):
    """Measure one run: the least stage swing, the frequency, and each clock's duty and phase error.

    The frequency is the later of two windows of cycles after start, and the
    duty is each clock's mean over its last cycles high phases. A ring whose
    least stage swing lies below STOPPED_SWING raises RingStopped, which
    names that swing.
    """
    swings = stage_swings(time, columns[:, PHASES:PHASES + len(RING_NODES)])
    swing = dco_measure.worst(swings, largest=False)
    if swing < dco_measure.STOPPED_SWING:
        raise dco_measure.RingStopped(f"the ring does not oscillate: {swing * 1e3:.2f} mV of differential "
                                      f"amplitude at {time[-1] * 1e9:.2f} ns")
    sequences = [edges[edges >= start]
                 for edges in dco_measure.ring_sequences(time, columns[:, PHASES:PHASES + len(RING_NODES)])]
    frequency, moved = dco_measure.settled_frequency(sequences, cycles, MOVING_PPM, LEAST_SEQUENCES)
    period = 1 / frequency
    level = vdd / 2
    rising = [dco_measure.crossings(time, columns[:, phase], level, True) for phase in range(PHASES)]
    falling = [dco_measure.crossings(time, columns[:, phase], level, False) for phase in range(PHASES)]
    duty = []
    for phase in range(PHASES):
        try:
            duty.append(dco_measure.duty_cycle(rising[phase], falling[phase], period, cycles))
        except MeasurementError as error:
            raise MeasurementError(f"clk{phase}: {error}") from error
    return {
        "swing": swing,
        "swings": swings,
        "frequency": frequency,
        "moved_ppm": moved,
        "duty": duty,
        "phase_error": [float(error) for error in dco_measure.phase_errors(rising, period)],
    }


def seed_figures(nominal, seeds):
    """Reduce the nominal run and the seed runs to the bench's figures, each at its worst seed.

    seeds maps each seed to its clock_figures. The swing ratio is the least
    seed swing over the nominal swing, and the frequency figure is the largest
    deviation from the nominal in either direction.
    """
    if not seeds:
        raise MeasurementError("no seed run")
    results = list(seeds.values())
    deviations = [abs(dco.relative_step(nominal["frequency"], result["frequency"])) * 1e6 for result in results]
    swing = dco_measure.worst([result["swing"] for result in results], largest=False)
    return {
        "seeds": len(results),
        "swing_ratio_min": swing / nominal["swing"],
        "swing_mv_min": swing * 1e3,
        "duty_pct_min": dco_measure.worst([duty for result in results for duty in result["duty"]], False) * 100,
        "duty_pct_max": dco_measure.worst([duty for result in results for duty in result["duty"]]) * 100,
        "phase_error_ps_max": dco_measure.worst([abs(error) for result in results
                                                 for error in result["phase_error"]]) * 1e12,
        "frequency_ppm_max": dco_measure.worst(deviations),
    }


def describe(result, nominal=None):
    """Say a run's figures on one line."""
    text = (f"swing {result['swing'] * 1e3:.1f} mV (stages "
            f"{' '.join(f'{swing * 1e3:.0f}' for swing in result['swings'])})")
    if nominal is not None:
        text += f", {result['swing'] / nominal['swing']:.3f} of nominal"
    text += f", {result['frequency'] / 1e9:.6f} GHz"
    if nominal is not None:
        text += f" ({dco.relative_step(nominal['frequency'], result['frequency']) * 1e6:+.0f} ppm)"
    text += (f", duty {min(result['duty']) * 100:.1f} to {max(result['duty']) * 100:.1f}%, phase error "
             f"{max(abs(error) for error in result['phase_error']) * 1e12:.2f} ps")
    return text


# Runs

def run_seed(environment, folder, code, frequency, layout, cells, offsets=None):
    """Run the clock path at code with the lane loads from a cold start, with offsets if given; return its figures.

    frequency is the nominal ring's, which sets the time step and the windows.
    A ring that stops or a clock that does not switch raises MeasurementError,
    with the least stage swing in its message where the run has one.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / frequency
    start = SETTLE_CYCLES * period
    stop = start + (2 * WINDOW_CYCLES + 0.6) * period * STOP_MARGIN
    deck = dco_deck.write_deck(environment, folder, code[0], code[1], stop, period / STEPS_PER_CYCLE,
                               loaded=True, layout=layout)
    if offsets is not None:
        deck.write_text(mismatch_deck(deck.read_text(), cells, offsets))
    ngspice.run(deck, folder, stop)
    time, columns = dco_measure.read_waveforms(folder / f"{deck.stem}.txt")
    try:
        return clock_figures(time, columns, environment["vdd"], start)
    except dco_measure.RingStopped:
        raise
    except MeasurementError as error:
        swing = min(stage_swings(time, columns[:, PHASES:PHASES + len(RING_NODES)]))
        raise MeasurementError(f"{error}, least stage swing {swing * 1e3:.1f} mV") from error


def bench(environment, seeds, parts=None):
    """Find the operating code, run the nominal clock path and every seed there; return figures and failures.

    parts limits the offsets to the devices whose paths begin with one of them.
    """
    folder = pathlib.Path(environment["dir"])
    history, budget = [], dco_runs.RunBudget()
    code = dco.operating_code(environment, folder / "operating_code", history, budget)
    frequency = next(result["frequency"] for result in reversed(history) if result["code"] == code)
    layout = dco_deck.ring_layout(environment)
    cells = dco_deck.subcircuits(dco_deck.netlist_text(environment))
    devices = clock_path_devices(cells)
    held = sum(1 for value in kept_offsets({device: 1.0 for device, _ in devices}, parts).values() if value)
    scope = "" if parts is None else f" ({' '.join(parts)} only)"
    print(f"band {code[0]} fine {code[1]}: {held} of {len(devices)} devices with offsets{scope}, {seeds} seeds "
          f"from a cold start, {SETTLE_CYCLES} cycles to settle and windows of {WINDOW_CYCLES}", flush=True)

    started = cpu_seconds()
    nominal = run_seed(environment, folder / "nominal", code, frequency, layout, cells)
    print(f"nominal: {describe(nominal)}, {cpu_seconds() - started:.0f} CPU s", flush=True)

    # Run every seed, keeping a failed one as a failure
    results, failures = {}, {}
    for seed in range(seeds):
        offsets = kept_offsets(draw_offsets(devices, seed), parts)
        started = cpu_seconds()
        try:
            results[seed] = run_seed(environment, folder / f"seed_{seed:03d}", code, frequency, layout, cells,
                                     offsets)
        except (MeasurementError, ngspice.SimulationError) as error:
            failures[seed] = str(error)
            print(f"seed {seed}: failed, {error}", flush=True)
            continue
        print(f"seed {seed}: {describe(results[seed], nominal)}, {cpu_seconds() - started:.0f} CPU s", flush=True)
    return code, nominal, results, failures


def main():
    try:
        seeds, parts = seed_count(), offset_parts()
        environment = ngspice.environment()
        print(f"clock bench at {environment['corner']}: bias block and clock path with threshold offsets, "
              f"the lane's loads on every clock", flush=True)
        code, nominal, results, failures = bench(environment, seeds, parts)
        figures = seed_figures(nominal, results) if results else {}
    except (ngspice.SimulationError, MeasurementError, OSError) as error:
        print(f"clock bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}", flush=True)
        return 1

    # Print the figures, over the seeds that ran when any failed
    figures.update(band=code[0], fine=code[1])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)
    if failures:
        print(f"clock bench failed: {len(failures)} of {seeds} seeds failed: {sorted(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
