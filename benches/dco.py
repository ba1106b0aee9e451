"""DCO and clock path bench"""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import OPERATING_POINT_CONTROL, OPERATING_POINT_OPTIONS, cpu_seconds  # noqa: E402
from model import ngspice  # noqa: E402
from model.measure import MeasurementError  # noqa: E402
from model.measure import crossings as level_crossings  # noqa: E402

BAND_BITS = 5
FINE_BITS = 8
PHASES = 8
STOP_TIME = 3.5e-9
TIME_STEP = 2e-12
MEASURED_CYCLES = 4
RING_SWING = 0.12
RING_DROP = 0.2
CLOCK_LOAD = 2e-15
DIVIDER_LOAD = 1e-15
SAMPLER_COMMON_MODE = 0.45
SAMPLER_DIFFERENCE = 0.02

MIDDLE_BAND = 16
FINE_PAIRS = [(63, 64), (127, 128), (191, 192)]
BAND_PAIRS = [(0, 1), (15, 16), (30, 31)]
FINE_RAILS = (0, (1 << FINE_BITS) - 1)
TARGET_FREQUENCY = 4e9


def bench_codes():
    """Return the (band, fine) codes that the figures need, each once."""
    codes = []
    for band_pair in BAND_PAIRS:
        for band in band_pair:
            for fine in FINE_RAILS:
                codes.append((band, fine))
    for fine_pair in FINE_PAIRS:
        for fine in fine_pair:
            codes.append((MIDDLE_BAND, fine))
    return list(dict.fromkeys(codes))


def ring_ic(path, vdd):
    """Return the .ic lines that start the ring at a fixed phase.

    path is the instance path of the dco, for example "xclk.xdco". The ring
    nets are ports of dco, so they are named in its parent, which must call
    them o0p to o3n as clockgen does.
    """
    parent = path.rpartition(".")[0]
    prefix = parent + "." if parent else ""
    common = vdd - RING_DROP
    lines = []
    for stage in range(PHASES // 2):
        difference = RING_SWING * math.cos(math.radians(45 * stage))
        lines.append(f".ic v({prefix}o{stage}p)={common + difference / 2:.4f} "
                     f"v({prefix}o{stage}n)={common - difference / 2:.4f}")
    return lines


def control_sources(band, fine, vdd):
    """Return the sources that hold band and fine at full CMOS levels."""
    if not 0 <= band < 1 << BAND_BITS or not 0 <= fine < 1 << FINE_BITS:
        raise MeasurementError(f"code out of range: band {band} fine {fine}")
    lines = []
    for name, value, width in (("band", band, BAND_BITS), ("fine", fine, FINE_BITS)):
        for bit in range(width - 1, -1, -1):
            level = vdd if (value >> bit) & 1 else 0
            lines.append(f"V{name}{bit} {name}{bit} vss {level}")
    return lines


def clock_loads(netlist_text, vdd, sampler_loads):
    """Return the include lines, load lines and a description of the clock loads."""
    defined = netlist_text.lower()
    includes, lines, parts = [], [], []
    sampler = ROOT / "circuits" / "sampler.sp"
    if sampler_loads and (".subckt sampler " in defined or sampler.exists()):
        if ".subckt sampler " not in defined:
            includes.append(f".include {sampler}")
        lines.append(f"Vsample_p sample_p vss {SAMPLER_COMMON_MODE + SAMPLER_DIFFERENCE / 2}")
        lines.append(f"Vsample_n sample_n vss {SAMPLER_COMMON_MODE - SAMPLER_DIFFERENCE / 2}")
        for phase in range(PHASES):
            lines.append(f"xsampler{phase} sample_p sample_n clk{phase} vss vss vss vss vss "
                         f"decision{phase}p decision{phase}n vload vss sampler")
            lines.append(f".nodeset v(decision{phase}p)=0 v(decision{phase}n)={vdd}")
        parts.append("a sampler on every clock")
    else:
        for phase in range(PHASES):
            lines.append(f"Cload{phase} clk{phase} vss {CLOCK_LOAD}")
        parts.append(f"{CLOCK_LOAD * 1e15:g} fF on every clock in place of the sampler")

    # Stand in for div2 with a capacitor, because its operating point does not
    # converge in this deck. It loads only clk0, which overstates the skew.
    lines.append(f"Cdivider clk0 vss {DIVIDER_LOAD}")
    parts.append(f"{DIVIDER_LOAD * 1e15:g} fF on clk0 in place of div2")
    return includes, lines, ", ".join(parts)


def write_deck(environment, folder, band, fine, sampler_loads=False):
    """Write the transient deck of one code and return its path."""
    vdd = environment["vdd"]
    includes, loads, _ = clock_loads(environment["netlist"].read_text(), vdd, sampler_loads)
    clocks = " ".join(f"clk{phase}" for phase in range(PHASES - 1, -1, -1))
    bands = " ".join(f"band{bit}" for bit in range(BAND_BITS - 1, -1, -1))
    fines = " ".join(f"fine{bit}" for bit in range(FINE_BITS - 1, -1, -1))
    saved = " ".join(f"v(clk{phase})" for phase in range(PHASES))
    name = f"dco_b{band:02d}_f{fine:03d}" + ("_sampler" if sampler_loads else "")
    lines = [
        f"DCO band {band} fine {fine}",
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        f".include {ROOT / 'circuits' / 'dco.sp'}",
        f".include {ROOT / 'circuits' / 'clockgen.sp'}",
        *includes,
        "",
        "* supplies",
        f"Vclock vclock vss {vdd}",
        f"Vload vload vss {vdd}",
        f"Vbias vbias vss {vdd}",
        "Vss vss 0 0",
        "",
        "* tail bias from a 20 uA diode",
        "Iref vbias nbias 20u",
        "Ndiode nbias nbias vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7",
        "",
        "* codes",
        *control_sources(band, fine, vdd),
        "",
        f"xclk nbias {bands} {fines} {clocks} vclock vss clockgen",
        "",
        "* clock loads",
        *loads,
        "",
        *ring_ic("xclk.xdco", vdd),
        "",
        *OPERATING_POINT_OPTIONS,
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        *OPERATING_POINT_CONTROL,
        f"tran {TIME_STEP} {STOP_TIME}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {saved} v(xclk.o0p)-v(xclk.o0n) i(vclock)",
        "let last_time = time[length(time) - 1]",
        'echo "reached = $&last_time"',
        ".endc",
        ".end",
    ]
    deck = pathlib.Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_waveforms(path):
    """Read a wrdata table into the time axis and its columns."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != PHASES + 3 or table.shape[0] < 10:
        raise MeasurementError(f"{path} has shape {table.shape}, expected {PHASES + 3} columns")
    return table[:, 0], table[:, 1:]


def crossings(time, value, level, rising=True):
    """Return the interpolated times at which value crosses level in one direction."""
    return level_crossings(time, value, level, 1 if rising else -1)


def period(edges, cycles=MEASURED_CYCLES):
    """Return the mean period over the last cycles between rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < cycles + 1:
        raise MeasurementError(f"{edges.size} edges, need {cycles + 1}")
    last = edges[-cycles - 1:]
    if np.any(np.diff(last) <= 0):
        raise MeasurementError("edges are not in time order")
    return (last[-1] - last[0]) / cycles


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


def duty_cycle(rising, falling, clock_period, cycles=MEASURED_CYCLES):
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


def worst(values, largest=True):
    """Return the largest or smallest of values, refusing an empty or non-finite set."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no finite value to take the worst of")
    return max(values) if largest else min(values)


def measure(time, columns, vdd):
    """Measure one run: frequency, clock edges, ring crossings, duty cycles and current."""
    level = vdd / 2
    rising = [crossings(time, columns[:, phase], level, True) for phase in range(PHASES)]
    falling = [crossings(time, columns[:, phase], level, False) for phase in range(PHASES)]
    clock_period = period(rising[0])
    ring = crossings(time, columns[:, PHASES], 0.0, True)
    window_stop = rising[0][-1]
    window_start = window_stop - MEASURED_CYCLES * clock_period
    before = ring[ring <= window_stop]
    if before.size == 0:
        raise MeasurementError("no ring crossing before the last clk0 edge")
    return {
        "frequency": 1 / clock_period,
        "rising": rising,
        "falling": falling,
        "ring_rising": ring,
        "ring_to_clk": window_stop - before[-1],
        "duty": [duty_cycle(rising[phase], falling[phase], clock_period) for phase in range(PHASES)],
        "phase_error": phase_errors(rising, clock_period),
        "supply_current": -average_over(time, columns[:, PHASES + 1], window_start, window_stop),
    }


def simulate(environment, folder, codes, sampler_loads=False):
    """Run one transient for each (band, fine) code and return its measurements in code order.

    With sampler_loads the clocks drive real samplers, which takes more than ten
    times as long as the stated capacitors and leaves the frequency unchanged,
    so the sweep in main uses the stated capacitors.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = []
    for band, fine in codes:
        deck = write_deck(environment, folder, band, fine, sampler_loads)
        ngspice.run(deck, folder, STOP_TIME)
        time, columns = read_waveforms(folder / f"{deck.stem}.txt")
        result = measure(time, columns, environment["vdd"])
        result.update(band=band, fine=fine)
        results.append(result)
    return results


def relative_step(lower, upper):
    """Return the step from lower to upper as a fraction of lower."""
    if lower <= 0:
        raise MeasurementError("frequency must be positive")
    return (upper - lower) / lower


def band_overlap(frequency, band):
    """Return the fine range of a band over its step to the next band."""
    step = frequency[(band + 1, FINE_RAILS[0])] - frequency[(band, FINE_RAILS[0])]
    if step <= 0:
        raise MeasurementError(f"band {band + 1} is not faster than band {band}")
    return (frequency[(band, FINE_RAILS[1])] - frequency[(band, FINE_RAILS[0])]) / step


def bench_figures(results, clock_results):
    """Reduce the runs of bench_codes() and the loaded clock runs to the printed figures."""
    frequency = {(result["band"], result["fine"]): result["frequency"] for result in results}
    missing = [code for code in bench_codes() if code not in frequency]
    if missing:
        raise MeasurementError(f"codes not simulated: {missing}")

    fine_steps = [abs(relative_step(frequency[(MIDDLE_BAND, lower)], frequency[(MIDDLE_BAND, upper)]))
                  for lower, upper in FINE_PAIRS]
    band_steps = [relative_step(frequency[(lower, fine)], frequency[(upper, fine)])
                  for lower, upper in BAND_PAIRS for fine in FINE_RAILS]
    overlaps = [band_overlap(frequency, lower) for lower, _ in BAND_PAIRS]
    if not clock_results:
        raise MeasurementError("no clock run")
    nearest = min(clock_results, key=lambda result: abs(result["frequency"] - TARGET_FREQUENCY))
    errors = [abs(error) for result in clock_results for error in result["phase_error"]]
    duties = [duty for result in clock_results for duty in result["duty"]]

    return {
        "fine_step_ppm": worst(fine_steps) * 1e6,
        "f_min_ghz": frequency[(0, FINE_RAILS[0])] / 1e9,
        "f_max_ghz": frequency[((1 << BAND_BITS) - 1, FINE_RAILS[1])] / 1e9,
        "band_step_pct": worst(band_steps) * 100,
        "band_overlap": worst(overlaps, largest=False),
        "phase_error_ps": worst(errors) * 1e12,
        "duty_pct_min": worst(duties, largest=False) * 100,
        "duty_pct_max": worst(duties) * 100,
        "supply_ma": nearest["supply_current"] * 1e3,
        "ring_to_clk_ps": nearest["ring_to_clk"] * 1e12,
    }


def main():
    try:
        environment = ngspice.environment()
        netlist_text = environment["netlist"].read_text()
        vdd = environment["vdd"]
        print(f"dco bench at {environment['corner']}", flush=True)

        # Sweep the codes with stated clock loads
        print("clock loads: " + clock_loads(netlist_text, vdd, False)[2], flush=True)
        codes = bench_codes()
        results = []
        for index, code in enumerate(codes, 1):
            result = simulate(environment, environment["dir"], [code])[0]
            print(f"run {index} of {len(codes)}: band {code[0]} fine {code[1]} "
                  f"at {result['frequency'] / 1e9:.5f} GHz", flush=True)
            results.append(result)

        # Take the clock figures at the code nearest the operating frequency
        nearest = min(results, key=lambda result: abs(result["frequency"] - TARGET_FREQUENCY))
        print(f"clock figures from band {nearest['band']} fine {nearest['fine']}", flush=True)
        clock_results = [nearest]

        figures = bench_figures(results, clock_results)
    except (ngspice.SimulationError, MeasurementError, OSError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
