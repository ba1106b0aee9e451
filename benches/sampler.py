"""Sampler offset and trim bench"""

import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import cpu_seconds  # noqa: E402
from benches import ngspice  # noqa: E402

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
CLOCK_FINS = 8
DRIVE_DELAY = 5e-12
DECISION_STEP = 2e-12
TIMING_CYCLES = 5
TIMING_INPUT = 0.020

# Drive falls through half the supply here, and clk rises an inverter delay later
DRIVE_CROSSING = DRIVE_DELAY + 15e-12 + 110e-12 + 7.5e-12

# Decision reads
# Read a deck before clk falls again near 262 ps, because the reset edge and what follows
# cost a sixth of the Newton iterations of a run to 300 ps. A deck with a decision under half
# swing at the read runs again to DECISION_STOP, where the SR latch has completed it through
# the next precharge, as the demux sees it in the lane.
DECISION_READ = 250e-12
DECISION_STOP = 300e-12

# Previous decisions held through the operating point
HISTORIES = (1, 0)

# Offset search
SEARCH_LIMIT = 0.064
SEARCH_STEPS = 8
RESIDUAL_LIMIT = 0.008
RESIDUAL_STEPS = 5
WIDE_LIMIT = 0.128
WIDE_STEPS = 9

# Decision instant
# The step's clock driver matches the cml2cmos output stage that clocks a sampler in the lane.
STEP_LEVEL = 0.050
STEP_RAMP = 10e-12
STEP_CLOCK_FINS = 4
INSTANT_EARLY = DRIVE_CROSSING - 30e-12
INSTANT_LATE = DRIVE_CROSSING + 40e-12
INSTANT_STEPS = 8
MODEL_INSTANT_STEPS = 6
INSTANT_AGREEMENT = 3e-12

# Nominal codes for the DAC figures
DAC_CODES = (TRIM_MINIMUM, -1, 0, 1, TRIM_MAXIMUM)

# Link model figures
MODEL_SEEDS = 8
MODEL_TRIM_CODES = (-8, 0, 8)
MODEL_LIMIT = 0.032
MODEL_STEPS = 7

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


def decision_vector(values, count):
    """Decisions as a boolean vector of the expected length; anything but 0 or 1 raises."""
    values = numpy.asarray(values)
    if values.shape != (count,):
        raise ValueError(f"expected {count} decisions, got shape {values.shape}")
    if values.dtype != bool and not numpy.all((values == 0) | (values == 1)):
        raise ValueError(f"decisions hold a value other than 0 or 1: {values.tolist()}")
    return values.astype(bool)


def threshold_bracket(decide, count, limit, steps):
    """Binary search for the differential input at which each comparator flips.

    decide(levels) returns True where outp is 1. Returns the thresholds and a mask of
    the comparators whose decisions never changed, whose threshold lies outside +-limit.
    """
    lower = numpy.full(count, -limit)
    upper = numpy.full(count, limit)
    seen_one = numpy.zeros(count, bool)
    seen_zero = numpy.zeros(count, bool)
    for _ in range(steps):
        middle = (lower + upper) / 2
        ones = decision_vector(decide(middle), count)
        seen_one |= ones
        seen_zero |= ~ones
        upper = numpy.where(ones, middle, upper)
        lower = numpy.where(ones, lower, middle)
    return (lower + upper) / 2, ~(seen_one & seen_zero)


def threshold_search(decide, count, limit=SEARCH_LIMIT, steps=SEARCH_STEPS):
    """Thresholds of threshold_bracket; a threshold outside +-limit raises."""
    thresholds, outside = threshold_bracket(decide, count, limit, steps)
    if outside.any():
        raise ValueError(f"threshold outside +-{limit * 1e3:.0f} mV for comparators {numpy.flatnonzero(outside).tolist()}")
    return thresholds


def narrow_search(decide_for, count, narrow, wide):
    """Thresholds within the narrow (limit, steps), and the few outside it again within the wide one.

    decide_for(indices) returns a decide function over those cases. Both searches must end
    on cells of the same width, so that a case gets the same cell from either. A threshold
    outside the wide range raises.
    """
    if narrow[0] / 2 ** narrow[1] != wide[0] / 2 ** wide[1]:
        raise ValueError(f"searches of +-{narrow[0] * 1e3:g} mV in {narrow[1]} steps and +-{wide[0] * 1e3:g} mV "
                         f"in {wide[1]} steps end on different cells")
    thresholds, outside = threshold_bracket(decide_for(numpy.arange(count)), count, *narrow)
    again = numpy.flatnonzero(outside)
    if again.size:
        thresholds[again] = threshold_search(decide_for(again), again.size, *wide)
    return thresholds


def residual_search(decide_for, count):
    """Thresholds near zero at RESIDUAL_LIMIT, and the few outside it again at WIDE_LIMIT.

    A trimmed comparator lies within a few steps of zero, so only a failed trim pays for
    the wide search, which reaches past a trim at a rail.
    """
    return narrow_search(decide_for, count, (RESIDUAL_LIMIT, RESIDUAL_STEPS), (WIDE_LIMIT, WIDE_STEPS))


def instant_search(decide, count, early=INSTANT_EARLY, late=INSTANT_LATE, steps=INSTANT_STEPS):
    """Bisection on the time of an input step for the instant at which each decision flips.

    decide(times) takes one step time per case, the cases repeated whole when times is
    longer, and returns True where the decision took the input after the step. Every
    step at early must be taken and every step at late must not; a decision that fails
    either end does not flip once over the window, and the search raises.
    """
    ends = decision_vector(decide(numpy.concatenate([numpy.full(count, early), numpy.full(count, late)])), 2 * count)
    wrong = numpy.flatnonzero(~ends[:count] | ends[count:])
    if wrong.size:
        raise ValueError(f"decisions of cases {wrong.tolist()} do not flip once between "
                         f"{early * 1e12:.1f} and {late * 1e12:.1f} ps")
    lower = numpy.full(count, float(early))
    upper = numpy.full(count, float(late))
    for _ in range(steps):
        middle = (lower + upper) / 2
        taken = decision_vector(decide(middle), count)
        lower = numpy.where(taken, middle, lower)
        upper = numpy.where(taken, upper, middle)
    return (lower + upper) / 2


def decision_delay(rising, falling, agreement=INSTANT_AGREEMENT):
    """Mean decision instant after the clock crossing over a rising and a falling step.

    rising and falling are the flip instants less the clock's 50% crossing. Averaging the
    two cancels the shift that the offset gives a step of one sign. Two instants further
    apart than agreement, or one that is not finite, raise.
    """
    pair = numpy.array([rising, falling], float)
    if not numpy.all(numpy.isfinite(pair)):
        raise ValueError(f"decision instants {pair.tolist()} are not finite")
    if abs(pair[0] - pair[1]) > agreement:
        raise ValueError(f"rising and falling steps flip {pair[0] * 1e12:.2f} and {pair[1] * 1e12:.2f} ps "
                         f"after the clock, more than {agreement * 1e12:.1f} ps apart")
    return float(pair.mean())


def both_histories(ones, count):
    """A trial code adds too much only when the decisions after a one and after a zero are both ones.

    ones holds count decisions after a one, then count after a zero. When the two differ the
    code sits between the two thresholds and the ones density of offset_cal is near half.
    """
    ones = decision_vector(ones, 2 * count)
    return ones[:count] & ones[count:]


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


def mean_step(offsets_by_code):
    """Signed trim step from the end codes, positive when a positive code acts as a positive input."""
    if TRIM_MINIMUM not in offsets_by_code or TRIM_MAXIMUM not in offsets_by_code:
        raise ValueError(f"codes {sorted(offsets_by_code)} miss an end code")
    step = (offsets_by_code[TRIM_MAXIMUM] - offsets_by_code[TRIM_MINIMUM]) / (TRIM_MAXIMUM - TRIM_MINIMUM)
    if not numpy.isfinite(step):
        raise ValueError("the end code offsets are not finite")
    return float(step)


def seed_steps(untrimmed, trimmed, codes):
    """Signed trim step of each seed from its offset at code 0 and at its trimmed code.

    Both offsets must be taken after the same previous decision. A seed trimmed to code 0
    has no step and gives None.
    """
    untrimmed, trimmed, codes = (numpy.asarray(values) for values in (untrimmed, trimmed, codes))
    if not untrimmed.shape == trimmed.shape == codes.shape or untrimmed.ndim != 1:
        raise ValueError(f"shapes {untrimmed.shape}, {trimmed.shape} and {codes.shape} differ")
    if not (numpy.all(numpy.isfinite(untrimmed)) and numpy.all(numpy.isfinite(trimmed))):
        raise ValueError("an offset is not finite")
    return [None if code == 0 else float((after - before) / code)
            for before, after, code in zip(untrimmed, trimmed, codes)]


def fitted_step(offsets_by_code):
    """Signed trim step from a straight-line fit of offset against code.

    The step is positive when a positive code raises the ones density.
    """
    codes = numpy.array(sorted(offsets_by_code), float)
    if numpy.unique(codes).size < 2:
        raise ValueError(f"codes {codes.tolist()} are too few for a step")
    offsets = numpy.array([offsets_by_code[code] for code in sorted(offsets_by_code)], float)
    if not numpy.all(numpy.isfinite(offsets)):
        raise ValueError(f"offsets {offsets.tolist()} are not all finite")
    return float(numpy.polyfit(codes, offsets, 1)[0])


def history_mean(after_one, after_zero):
    """Mean of the offsets after a one and after a zero, and the shift from the first to the second."""
    after_one, after_zero = numpy.asarray(after_one, float), numpy.asarray(after_zero, float)
    if after_one.shape != after_zero.shape or after_one.ndim != 1 or after_one.size == 0:
        raise ValueError(f"offsets of shapes {after_one.shape} and {after_zero.shape} do not pair up")
    if not (numpy.all(numpy.isfinite(after_one)) and numpy.all(numpy.isfinite(after_zero))):
        raise ValueError("an offset is not finite")
    return (after_one + after_zero) / 2, after_zero - after_one


def model_cases(mismatches):
    """The nominal sampler at each of MODEL_TRIM_CODES, then every mismatch at code 0, after a one and after a zero."""
    once = [({}, code) for code in MODEL_TRIM_CODES] + [(mismatch, 0) for mismatch in mismatches]
    return [(mismatch, code, previous) for previous in (1, 0) for mismatch, code in once]


def model_offsets(offsets, seeds):
    """Trim step, nominal offset and seed offsets from the input-referred offsets of model_cases.

    Every figure is the mean over the two histories, because the link model gives each
    sampler one threshold. The history shift of the nominal sampler comes with them.
    """
    offsets = numpy.asarray(offsets, float)
    count = len(MODEL_TRIM_CODES) + seeds
    if offsets.shape != (2 * count,):
        raise ValueError(f"expected {2 * count} offsets, got shape {offsets.shape}")
    mean, shift = history_mean(offsets[:count], offsets[count:])
    nominal = dict(zip(MODEL_TRIM_CODES, mean[:len(MODEL_TRIM_CODES)]))
    return {"trim_step": fitted_step(nominal), "nominal_offset": float(nominal[0]),
            "seed_offsets": [float(value) for value in mean[len(MODEL_TRIM_CODES):]],
            "history_shift": float(shift[MODEL_TRIM_CODES.index(0)])}


def measure_offsets(decide_levels, mismatches):
    """Model offsets by threshold search, decide_levels(cases, levels) giving the decisions of model_cases.

    The cases are searched over MODEL_LIMIT, which holds the nominal sampler at codes -8
    and +8, and the few outside it again over SEARCH_LIMIT.
    """
    cases = model_cases(mismatches)
    thresholds = narrow_search(lambda indices: lambda levels: decide_levels([cases[index] for index in indices], levels),
                               len(cases), (MODEL_LIMIT, MODEL_STEPS), (SEARCH_LIMIT, SEARCH_STEPS))
    return model_offsets(-thresholds, len(mismatches))


def decision_values(text, count):
    """Return outp - outn of each instance from the 'decision_i = value' lines."""
    found = ngspice.figures(text)
    missing = [index for index in range(count) if f"decision_{index}" not in found]
    if missing:
        raise ngspice.SimulationError(f"no decision for instances {missing}")
    return numpy.array([found[f"decision_{index}"] for index in range(count)])


def parse_decisions(text, count):
    """Return outp > outn for each instance from the 'decision_i = value' lines."""
    return decision_values(text, count) > 0


def unsettled(values, vdd):
    """Whether any decision of a read lies under half swing, so its deck must run on."""
    values = numpy.asarray(values, float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ngspice.SimulationError(f"decisions {values.tolist()} are empty or not finite")
    return bool(numpy.any(numpy.abs(values) < vdd / 2))


def case_key(case, source):
    """Identity of a decision: the mismatch, trim code, history and both source levels."""
    mismatch, code, previous = case
    return tuple(sorted(mismatch.items())), int(code), int(previous), tuple(source)


def code_bits(code):
    """Trim bit levels trim4..trim0 of a two's complement code, as vdd or vss nodes."""
    if not TRIM_MINIMUM <= code <= TRIM_MAXIMUM:
        raise ValueError(f"trim code {code} out of range")
    unsigned = code & ((1 << TRIM_BITS) - 1)
    return ["vdd" if unsigned >> bit & 1 else "vss" for bit in reversed(range(TRIM_BITS))]


class Bench:
    """Builds and runs sampler decks at one corner inside the run folder.

    A case is (mismatch, code, history), history being the previous decision that the
    SR latch holds through the operating point.
    """

    def __init__(self, setup):
        self.setup = setup
        self.folder = pathlib.Path(setup["dir"])
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = setup["vdd"]
        self.runs = 0
        self.late = 0
        self.unresolved = 0
        self.crossings = None
        self.decided = {}

    def preamble(self, title):
        return [f"* {title}", f".include {self.setup['header']}", f".include {self.setup['netlist']}",
                "Vsupply vdd 0 {vdd}", "Vground vss 0 0", "Vclock vclock 0 {vdd}"]

    def instance(self, index, mismatch, code, source_p, source_n, supply="vdd", clock_fins=CLOCK_FINS):
        overrides = " ".join(f"{name}={value:.6e}" for name, value in sorted(mismatch.items()))
        bits = " ".join(code_bits(code))
        area = f"asej={clock_fins}e-15 adej={clock_fins}e-15 psej={clock_fins}e-7 pdej={clock_fins}e-7"
        return [
            f"Nclock_p{index} clk{index} drive vclock vclock pmos_lvt l=20n nfin={clock_fins} {area}",
            f"Nclock_n{index} clk{index} drive vss vss nmos_lvt l=20n nfin={clock_fins} {area}",
            f"Vinput_p{index} source_p{index} vss {source_p}",
            f"Vinput_n{index} source_n{index} vss {source_n}",
            f"Rsource_p{index} source_p{index} inp{index} {{{SOURCE_OHMS}*rspread}}",
            f"Rsource_n{index} source_n{index} inn{index} {{{SOURCE_OHMS}*rspread}}",
            f"Xsampler{index} inp{index} inn{index} clk{index} {bits} outp{index} outn{index} {supply} vss sampler {overrides}",
            f"Cload_p{index} outp{index} vss {LOAD_FARADS}",
            f"Cload_n{index} outn{index} vss {LOAD_FARADS}",
        ]

    def history(self, index, previous):
        """Hold the last decision through the operating point, which is otherwise metastable."""
        high, low = (self.vdd, 0) if previous else (0, self.vdd)
        return (f".ic v(xsampler{index}.ap)={low} v(xsampler{index}.an)={high} "
                f"v(outp{index})={high} v(outn{index})={low}")

    def run(self, name, lines, stop):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        self.runs += 1
        return ngspice.run(deck, self.folder, stop_time=stop)

    def decide(self, cases, sources, name="decide", clock_fins=CLOCK_FINS, crossings=False):
        """One clock edge for each case with its (inp, inn) sources.

        Returns outp > outn for each case, and with crossings the instant at which each
        sampler's clock rises through half the supply before that decision. The deck is
        read at DECISION_READ, and run again to DECISION_STOP when a decision is unsettled.
        """
        lines = self.preamble(f"sampler decisions, {name}")
        # Start at the end of an evaluation, so the floating tail and finger nodes enter
        # the reset phase as they do in every cycle, then precharge and decide once.
        lines.append(f"Vdrive drive vss PULSE(0 {self.vdd} {DRIVE_DELAY:.4g} 15p 15p 110p {CLOCK_PERIOD})")
        for index, ((mismatch, code, _), (source_p, source_n)) in enumerate(zip(cases, sources)):
            lines += self.instance(index, mismatch, code, source_p, source_n, clock_fins=clock_fins)
        lines += [self.history(index, previous) for index, (_, _, previous) in enumerate(cases)]

        def control(stop):
            # Solve with KLU, because Sparse spent a third of a 40-sampler deck reordering in the
            # gmin stepping of the operating point, and KLU gives the same decisions.
            steps = [".control", "option klu", f"tran {DECISION_STEP:.4g} {stop:.4g}",
                     "let last = time[length(time)-1]"]
            for index in range(len(cases)):
                steps.append(f"let decision_{index} = v(outp{index})[length(time)-1] - v(outn{index})[length(time)-1]")
                steps.append(f'echo "decision_{index} = $&decision_{index}"')
                if crossings:
                    steps.append(f"meas tran clock_{index} when v(clk{index})={self.vdd / 2:.4f} rise=1 "
                                 f"td={DRIVE_CROSSING - 40e-12:.4g}")
                    steps.append(f'echo "clock_{index} = $&clock_{index}"')
            return steps + ['echo "reached = $&last"', ".endc", ".end"]

        text = self.run(name, lines + control(DECISION_READ), DECISION_READ)
        values = decision_values(text, len(cases))
        if unsettled(values, self.vdd):
            self.late += 1
            text = self.run(name, lines + control(DECISION_STOP), DECISION_STOP)
            values = decision_values(text, len(cases))
        self.unresolved += int(numpy.sum(numpy.abs(values) < self.vdd / 2))
        decisions = values > 0
        if not crossings:
            return decisions
        found = ngspice.figures(text)
        missing = [index for index in range(len(cases)) if f"clock_{index}" not in found]
        if missing:
            raise ngspice.SimulationError(f"no clock crossing for instances {missing}")
        return decisions, numpy.array([found[f"clock_{index}"] for index in range(len(cases))])

    def decide_levels(self, cases, levels):
        """Decisions at a constant differential input level for each case.

        A case that this bench has already decided at the same source levels is not run
        again, so a deck holds only the new ones and none runs when every case is known.
        """
        sources = [(f"{COMMON_MODE + level / 2:.7f}", f"{COMMON_MODE - level / 2:.7f}") for level in levels]
        keys = [case_key(case, source) for case, source in zip(cases, sources)]
        first = {}
        for index, key in enumerate(keys):
            if key not in self.decided:
                first.setdefault(key, index)
        new = list(first.values())
        if new:
            decisions = decision_vector(self.decide([cases[index] for index in new], [sources[index] for index in new]),
                                        len(new))
            self.decided.update(zip((keys[index] for index in new), decisions))
        return numpy.array([self.decided[key] for key in keys], bool)

    def decide_steps(self, cases, rising, times):
        """Whether each decision took the input after a step at the given time.

        times holds one step time per case, the cases repeated whole when it is longer. A
        rising step goes from -STEP_LEVEL to +STEP_LEVEL over STEP_RAMP, centred on its time.
        Returns the decisions and the clock crossings of the first copy of the cases.
        """
        times = numpy.asarray(times, float)
        copies = times.size // len(cases)
        if copies * len(cases) != times.size:
            raise ValueError(f"{times.size} step times for {len(cases)} cases")
        sources = []
        for moment, up in zip(times, list(rising) * copies):
            before, after = (-STEP_LEVEL, STEP_LEVEL) if up else (STEP_LEVEL, -STEP_LEVEL)
            corners = [(0.0, before), (moment - STEP_RAMP / 2, before), (moment + STEP_RAMP / 2, after)]
            sources.append(tuple(
                "PWL(" + " ".join(f"{at:.6g} {COMMON_MODE + sign * level / 2:.7f}" for at, level in corners) + ")"
                for sign in (1, -1)))
        decisions, crossings = self.decide(list(cases) * copies, sources, name="step",
                                           clock_fins=STEP_CLOCK_FINS, crossings=True)
        self.crossings = crossings[:len(cases)]
        return decisions == numpy.tile(numpy.asarray(rising, bool), copies)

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
        lines += ["Vmeasure vdd vsampler 0", self.history(0, 1)]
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

    def instant(self, steps=INSTANT_STEPS):
        """Decision delay of the nominal sampler after its clock's 50% crossing.

        A rising step follows a zero and a falling step a one, so both the offset and the
        history enter the two steps with opposite signs and cancel in their mean.
        """
        cases = [({}, 0, 0), ({}, 0, 1)]
        rising = [True, False]
        flips = instant_search(lambda times: self.decide_steps(cases, rising, times), len(cases), steps=steps)
        after = flips - self.crossings
        return decision_delay(after[0], after[1]), after


def model_decision_delay(env, folder):
    """The shortest decision delay run, for the model's block runs at a corner."""
    bench = Bench({**env, "dir": folder})
    delay, after = bench.instant(steps=MODEL_INSTANT_STEPS)
    return delay, after, bench.runs


def model_offsets_of(bench, env):
    """Trim step, nominal offset and the first MODEL_SEEDS seed offsets of the link model, from bench's runs."""
    devices = sampler_devices(pathlib.Path(env["netlist"]).read_text())
    mismatches = [draw_mismatch(devices, seed) for seed in range(MODEL_SEEDS)]
    return measure_offsets(bench.decide_levels, mismatches)


def calibration_figures(env, folder):
    """Trim step and offsets of the link model at a corner, without the decision instant."""
    bench = Bench({**env, "dir": folder})
    return {**model_offsets_of(bench, env), "runs": bench.runs}


def model_figures(env, folder):
    """Sampler figures of the link model at a corner, in its convention.

    A positive trim_step means a positive trim code raises the ones density, and a
    positive offset means the sampler decides one more often. The seed offsets are those
    of the first MODEL_SEEDS seeds of this bench, untrimmed.
    """
    bench = Bench({**env, "dir": folder})
    figures = model_offsets_of(bench, env)
    delay, after = bench.instant(steps=MODEL_INSTANT_STEPS)
    return {**figures, "decision_delay": delay, "decision_after": [float(value) for value in after],
            "runs": bench.runs, "unresolved": bench.unresolved}


def millivolts(values):
    return " ".join(f"{value * 1e3:.2f}" for value in values)


def main():
    setup = ngspice.environment()
    bench = Bench(setup)
    devices = sampler_devices(setup["netlist"].read_text())
    print(f"sampler: corner {setup['corner']}, {len(devices)} devices with mismatch, {SEEDS} seeds, "
          f"histories {' and '.join(map(str, HISTORIES))}", flush=True)

    # Measure delay and supply
    delay, supply = bench.timing()
    print(f"timing: clk to output {delay * 1e12:.1f} ps, supply {supply * 1e6:.1f} uA", flush=True)

    # Time the decision against the clock's 50% crossing
    instant, after = bench.instant()
    print(f"decision instant: {after[0] * 1e12:.2f} ps after the clock on a rising step, "
          f"{after[1] * 1e12:.2f} ps on a falling step", flush=True)

    # Trim at zero input after both histories
    # Trim first, because its first trial is code 0 at zero input, which is also the first
    # step of the untrimmed search after a one, and every trial may be a residual's first step.
    mismatches = [draw_mismatch(devices, seed) for seed in range(SEEDS)]

    def history_cases(codes):
        return [(mismatch, int(code), previous) for previous in HISTORIES for mismatch, code in zip(mismatches, codes)]

    codes = trim_search(lambda trial: both_histories(
        bench.decide_levels(history_cases(trial), numpy.zeros(2 * SEEDS)), SEEDS), SEEDS)

    # Find untrimmed offsets and the nominal DAC after a one
    cases = [(mismatch, 0, 1) for mismatch in mismatches] + [({}, code, 1) for code in DAC_CODES]
    thresholds = threshold_search(lambda levels: bench.decide_levels(cases, levels), len(cases))
    offsets = -thresholds[:SEEDS]
    nominal = dict(zip(DAC_CODES, -thresholds[SEEDS:]))
    lsb, trim_range, monotonic = dac_figures(nominal)
    step = mean_step(nominal)
    print(f"untrimmed offsets after a one (mV): {millivolts(offsets)}", flush=True)
    print(f"trim DAC: LSB {lsb * 1e3:.2f} mV, mean step {step * 1e3:+.3f} mV a code, range {trim_range * 1e3:.1f} mV, "
          f"nominal offset {nominal[0] * 1e3:.2f} mV", flush=True)
    if not monotonic:
        print("trim DAC is not monotonic over the measured codes", flush=True)

    # Report the trim
    print("trim codes: " + " ".join(str(code) for code in codes), flush=True)
    saturated = [seed for seed, code in enumerate(codes) if code in (TRIM_MINIMUM, TRIM_MAXIMUM)]
    if saturated:
        print(f"trim at a rail for seeds {saturated}", flush=True)

    # Measure the residual at the trimmed codes after both histories
    trimmed = history_cases(codes)
    residuals = -residual_search(
        lambda indices: lambda levels: bench.decide_levels([trimmed[index] for index in indices], levels),
        len(trimmed))
    after_one, after_zero = residuals[:SEEDS], residuals[SEEDS:]
    print(f"residual offsets after a one (mV): {millivolts(after_one)}", flush=True)
    print(f"residual offsets after a zero (mV): {millivolts(after_zero)}", flush=True)
    print(f"history shift, after a zero less after a one (mV): {millivolts(after_zero - after_one)}", flush=True)
    steps = seed_steps(offsets, after_one, codes)
    print("trim steps (mV a code, positive when a positive code acts as a positive input): "
          + " ".join("-" if value is None else f"{value * 1e3:+.2f}" for value in steps), flush=True)
    print(f"{bench.runs} runs, {bench.late} of them again to {DECISION_STOP * 1e12:.0f} ps for a decision under half "
          f"swing at {DECISION_READ * 1e12:.0f} ps, {bench.unresolved} decisions under half swing at the last read",
          flush=True)

    # Report
    print(f"offset_trimmed_mv = {worst_magnitude(residuals) * 1e3:.3f}")
    print(f"seeds = {len(mismatches)}")
    print(f"offset_trimmed_after_one_mv = {worst_magnitude(after_one) * 1e3:.3f}")
    print(f"offset_trimmed_after_zero_mv = {worst_magnitude(after_zero) * 1e3:.3f}")
    print(f"offset_untrimmed_mv = {worst_magnitude(offsets) * 1e3:.3f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"trim_lsb_mv = {lsb * 1e3:.3f}")
    print(f"trim_range_mv = {trim_range * 1e3:.3f}")
    print(f"decision_delay_ps = {instant * 1e12:.3f}")
    print(f"clk_to_q_ps = {delay * 1e12:.2f}")
    print(f"supply_ua = {supply * 1e6:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
