"""Sampler offset and trim bench"""

import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import cpu_seconds  # noqa: E402
from model import ngspice  # noqa: E402

SEEDS = 20
SEED_BASE = 7000
SIGMA_PER_FIN = 0.030
TRIM_BITS = 5
TRIM_MINIMUM = -(1 << (TRIM_BITS - 1))
TRIM_MAXIMUM = (1 << (TRIM_BITS - 1)) - 1

# Test conditions
COMMON_MODE = 0.45
SOURCE_OHMS = 400.0
LOAD_FARADS = 1e-15
CLOCK_PERIOD = 250e-12
DECISION_DELAY = 5e-12
DECISION_STOP = 300e-12
DECISION_STEP = 2e-12
TIMING_CYCLES = 5
TIMING_INPUT = 0.020

# Offset search
SEARCH_LIMIT = 0.128
SEARCH_STEPS = 9

# Nominal codes for the DAC figures
DAC_CODES = (TRIM_MINIMUM, -1, 0, 1, TRIM_MAXIMUM)

DEVICE = re.compile(r"^(N\w+)\s.*?\bnfin=(\d+)(?:\s+m=(\d+))?.*?\bdelvtrand=\{(\w+)\}", re.IGNORECASE)


def sampler_devices(netlist_text):
    """Return (instance, parameter, fins) for every transistor of the sampler subcircuit."""
    devices = []
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "sampler"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("n"):
            match = DEVICE.match(line)
            if not match:
                raise ngspice.SimulationError(f"sampler device without nfin or delvtrand: {line.strip()}")
            name, nfin, multiplier, parameter = match.groups()
            devices.append((name, parameter, int(nfin) * int(multiplier or 1)))
    if not devices:
        raise ngspice.SimulationError("no sampler subcircuit with transistors in the netlist")
    return devices


def draw_mismatch(devices, seed):
    """Draw one threshold offset per device from the seed's own generator."""
    generator = numpy.random.default_rng(SEED_BASE + seed)
    return {parameter: float(generator.normal(0.0, SIGMA_PER_FIN / numpy.sqrt(fins)))
            for _, parameter, fins in devices}


def threshold_search(decide, count, limit=SEARCH_LIMIT, steps=SEARCH_STEPS):
    """Binary search for the differential input at which each comparator flips.

    decide(levels) returns True where outp is 1. A comparator whose decisions
    never changed over the search has its threshold outside +-limit, which raises.
    """
    lower = numpy.full(count, -limit)
    upper = numpy.full(count, limit)
    seen_one = numpy.zeros(count, bool)
    seen_zero = numpy.zeros(count, bool)
    for _ in range(steps):
        middle = (lower + upper) / 2
        ones = numpy.asarray(decide(middle), bool)
        if ones.shape != (count,):
            raise ValueError(f"expected {count} decisions, got shape {ones.shape}")
        seen_one |= ones
        seen_zero |= ~ones
        upper = numpy.where(ones, middle, upper)
        lower = numpy.where(ones, lower, middle)
    outside = ~(seen_one & seen_zero)
    if outside.any():
        raise ValueError(f"threshold outside +-{limit * 1e3:.0f} mV for comparators {numpy.flatnonzero(outside).tolist()}")
    return (lower + upper) / 2


def trim_search(decide_at_code, count, bits=TRIM_BITS):
    """Successive approximation on the two's complement trim code, MSB first.

    A one means the code already adds too much, so the trial bit is dropped. The
    result is the highest code whose decision is zero, as offset_cal settles.
    """
    bias = 1 << (bits - 1)
    unsigned = numpy.zeros(count, int)
    for bit in reversed(range(bits)):
        trial = unsigned | (1 << bit)
        ones = numpy.asarray(decide_at_code(trial - bias), bool)
        if ones.shape != (count,):
            raise ValueError(f"expected {count} decisions, got shape {ones.shape}")
        unsigned = numpy.where(ones, unsigned, trial)
    return unsigned - bias


def worst_magnitude(values):
    """Largest magnitude of a non-empty set of finite values."""
    values = numpy.asarray(values, float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"cannot pick a worst value from {values.tolist()}")
    return float(numpy.max(numpy.abs(values)))


def dac_figures(offsets_by_code):
    """LSB and range of the trim DAC from input-referred offsets at a few codes.

    The LSB is the largest of the measured adjacent steps and the mean step. The
    range is the smaller of the two shifts from code 0 to the end codes, and it is
    negative when a positive code acts as a negative input voltage.
    """
    codes = sorted(offsets_by_code)
    if TRIM_MINIMUM not in codes or TRIM_MAXIMUM not in codes or 0 not in codes:
        raise ValueError(f"codes {codes} miss an end code or zero")
    shift = {code: offsets_by_code[code] - offsets_by_code[0] for code in codes}
    steps = [(shift[TRIM_MAXIMUM] - shift[TRIM_MINIMUM]) / (TRIM_MAXIMUM - TRIM_MINIMUM)]
    steps += [shift[high] - shift[low] for low, high in zip(codes, codes[1:]) if high == low + 1]
    return max(abs(step) for step in steps), min(shift[TRIM_MAXIMUM], -shift[TRIM_MINIMUM]), min(steps) > 0


def parse_decisions(text, count):
    """Return outp > outn for each instance from the 'decision_i = value' lines."""
    found = ngspice.figures(text)
    missing = [index for index in range(count) if f"decision_{index}" not in found]
    if missing:
        raise ngspice.SimulationError(f"no decision for instances {missing}")
    return numpy.array([found[f"decision_{index}"] > 0 for index in range(count)])


def code_bits(code):
    """Trim bit levels trim4..trim0 of a two's complement code, as vdd or vss nodes."""
    if not TRIM_MINIMUM <= code <= TRIM_MAXIMUM:
        raise ValueError(f"trim code {code} out of range")
    unsigned = code & ((1 << TRIM_BITS) - 1)
    return ["vdd" if unsigned >> bit & 1 else "vss" for bit in reversed(range(TRIM_BITS))]


class Bench:
    """Builds and runs sampler decks at one corner inside the run folder."""

    def __init__(self, setup):
        self.setup = setup
        self.folder = setup["dir"]
        self.vdd = setup["vdd"]
        self.runs = 0
        self.unresolved = 0

    def preamble(self, title):
        return [f"* {title}", f".include {self.setup['header']}", f".include {self.setup['netlist']}",
                "Vsupply vdd 0 {vdd}", "Vground vss 0 0", "Vclock vclock 0 {vdd}"]

    def instance(self, index, mismatch, code, source_p, source_n, supply="vdd"):
        overrides = " ".join(f"{name}={value:.6e}" for name, value in sorted(mismatch.items()))
        bits = " ".join(code_bits(code))
        return [
            f"Nclock_p{index} clk{index} drive vclock vclock pmos_lvt l=20n nfin=4 m=2 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7",
            f"Nclock_n{index} clk{index} drive vss vss nmos_lvt l=20n nfin=4 m=2 asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7",
            f"Vinput_p{index} source_p{index} vss {source_p}",
            f"Vinput_n{index} source_n{index} vss {source_n}",
            f"Rsource_p{index} source_p{index} inp{index} {{{SOURCE_OHMS}*rspread}}",
            f"Rsource_n{index} source_n{index} inn{index} {{{SOURCE_OHMS}*rspread}}",
            f"Xsampler{index} inp{index} inn{index} clk{index} {bits} outp{index} outn{index} {supply} vss sampler {overrides}",
            f"Cload_p{index} outp{index} vss {LOAD_FARADS}",
            f"Cload_n{index} outn{index} vss {LOAD_FARADS}",
        ]

    def previous_one(self, index):
        """Hold the last decision at a one through the operating point, which is otherwise metastable."""
        return (f".ic v(xsampler{index}.ap)=0 v(xsampler{index}.an)={self.vdd} "
                f"v(outp{index})={self.vdd} v(outn{index})=0")

    def run(self, name, lines, stop):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        self.runs += 1
        return ngspice.run(deck, self.folder, stop_time=stop)

    def decide(self, cases, levels):
        """One clock edge for each (mismatch, code) case at its differential input level."""
        lines = self.preamble("sampler decisions")
        # Start at the end of an evaluation, so the floating tail and finger nodes enter
        # the reset phase as they do in every cycle, then precharge and decide once.
        lines.append(f"Vdrive drive vss PULSE(0 {self.vdd} {DECISION_DELAY:.4g} 15p 15p 110p {CLOCK_PERIOD})")
        for index, ((mismatch, code), level) in enumerate(zip(cases, levels)):
            lines += self.instance(index, mismatch, code,
                                   f"{COMMON_MODE + level / 2:.7f}", f"{COMMON_MODE - level / 2:.7f}")
        lines += [self.previous_one(index) for index in range(len(cases))]
        lines += [".control", f"tran {DECISION_STEP:.4g} {DECISION_STOP:.4g}", "let last = time[length(time)-1]"]
        for index in range(len(cases)):
            lines.append(f"let decision_{index} = v(outp{index})[length(time)-1] - v(outn{index})[length(time)-1]")
            lines.append(f'echo "decision_{index} = $&decision_{index}"')
        lines += ['echo "reached = $&last"', ".endc", ".end"]
        text = self.run("decide", lines, DECISION_STOP)
        found = ngspice.figures(text)
        self.unresolved += sum(abs(found.get(f"decision_{index}", 0.0)) < self.vdd / 2 for index in range(len(cases)))
        return parse_decisions(text, len(cases))

    def timing(self):
        """Clock-to-output delay and supply current with decisions alternating every cycle."""
        lines = self.preamble("sampler timing")
        lines.append(f"Vdrive drive vss PULSE({self.vdd} 0 30p 15p 15p 110p {CLOCK_PERIOD})")
        levels = [TIMING_INPUT if cycle % 2 == 0 else -TIMING_INPUT for cycle in range(TIMING_CYCLES)]
        points = [(0.0, levels[0])]
        for cycle in range(1, TIMING_CYCLES):
            # Change the input near the falling clock edge, well away from the next decision.
            change = cycle * CLOCK_PERIOD - 85e-12
            points += [(change, levels[cycle - 1]), (change + 10e-12, levels[cycle])]
        points_p = " ".join(f"{moment:.4g} {COMMON_MODE + level / 2:.6f}" for moment, level in points)
        points_n = " ".join(f"{moment:.4g} {COMMON_MODE - level / 2:.6f}" for moment, level in points)
        lines += self.instance(0, {}, 0, f"PWL({points_p})", f"PWL({points_n})",
                               supply="vsampler")
        lines += ["Vmeasure vdd vsampler 0", self.previous_one(0)]
        stop = TIMING_CYCLES * CLOCK_PERIOD
        half = self.vdd / 2
        lines += [".control", f"tran 0.5p {stop:.4g}", "let last = time[length(time)-1]"]
        for cycle in range(1, TIMING_CYCLES):
            output = "outp0" if cycle % 2 == 0 else "outn0"
            after = cycle * CLOCK_PERIOD
            lines.append(f"meas tran delay_{cycle} trig v(clk0) val={half:.4f} td={after:.4g} rise=1 "
                         f"targ v({output}) val={half:.4f} td={after:.4g} rise=1")
            lines.append(f'echo "delay_{cycle} = $&delay_{cycle}"')
        lines.append(f"meas tran supply avg i(Vmeasure) from={CLOCK_PERIOD:.4g} to={stop:.4g}")
        lines += ['echo "supply = $&supply"', 'echo "reached = $&last"', ".endc", ".end"]
        found = ngspice.figures(self.run("timing", lines, stop))
        names = [f"delay_{cycle}" for cycle in range(1, TIMING_CYCLES)] + ["supply"]
        missing = [name for name in names if name not in found]
        if missing:
            raise ngspice.SimulationError(f"timing run measured no {', '.join(missing)}")
        delays = [found[f"delay_{cycle}"] for cycle in range(1, TIMING_CYCLES)]
        if min(delays) <= 0 or max(delays) > CLOCK_PERIOD / 2:
            raise ngspice.SimulationError(f"clock-to-output delays out of range: {delays}")
        if found["supply"] <= 0:
            raise ngspice.SimulationError(f"supply current {found['supply']} A is not drawn from vdd")
        return max(delays), found["supply"]


def main():
    setup = ngspice.environment()
    bench = Bench(setup)
    devices = sampler_devices(setup["netlist"].read_text())
    print(f"sampler: corner {setup['corner']}, {len(devices)} devices with mismatch, {SEEDS} seeds", flush=True)

    # Measure delay and supply
    delay, supply = bench.timing()
    print(f"timing: clk to output {delay * 1e12:.1f} ps, supply {supply * 1e6:.1f} uA", flush=True)

    # Find untrimmed offsets and the nominal DAC
    mismatches = [draw_mismatch(devices, seed) for seed in range(SEEDS)]
    cases = [(mismatch, 0) for mismatch in mismatches] + [({}, code) for code in DAC_CODES]
    thresholds = threshold_search(lambda levels: bench.decide(cases, levels), len(cases))
    offsets = -thresholds[:SEEDS]
    nominal = dict(zip(DAC_CODES, -thresholds[SEEDS:]))
    lsb, trim_range, monotonic = dac_figures(nominal)
    print("untrimmed offsets (mV): " + " ".join(f"{value * 1e3:.1f}" for value in offsets), flush=True)
    print(f"trim DAC: LSB {lsb * 1e3:.2f} mV, range {trim_range * 1e3:.1f} mV, nominal offset "
          f"{nominal[0] * 1e3:.2f} mV", flush=True)
    if not monotonic:
        print("trim DAC is not monotonic over the measured codes", flush=True)

    # Trim at zero input
    codes = trim_search(lambda trial: bench.decide(list(zip(mismatches, trial)), numpy.zeros(SEEDS)), SEEDS)
    print("trim codes: " + " ".join(str(code) for code in codes), flush=True)
    saturated = [seed for seed, code in enumerate(codes) if code in (TRIM_MINIMUM, TRIM_MAXIMUM)]
    if saturated:
        print(f"trim at a rail for seeds {saturated}", flush=True)

    # Measure the residual at the trimmed codes
    trimmed = list(zip(mismatches, codes))
    residuals = -threshold_search(lambda levels: bench.decide(trimmed, levels), SEEDS)
    print("residual offsets (mV): " + " ".join(f"{value * 1e3:.2f}" for value in residuals), flush=True)
    print(f"{bench.runs} runs, {bench.unresolved} decisions under half swing at the read time", flush=True)

    # Report
    print(f"offset_trimmed_mv = {worst_magnitude(residuals) * 1e3:.3f}")
    print(f"seeds = {residuals.size}")
    print(f"offset_untrimmed_mv = {worst_magnitude(offsets) * 1e3:.3f}")
    print(f"trim_lsb_mv = {lsb * 1e3:.3f}")
    print(f"trim_range_mv = {trim_range * 1e3:.3f}")
    print(f"clk_to_q_ps = {delay * 1e12:.2f}")
    print(f"supply_ua = {supply * 1e6:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
