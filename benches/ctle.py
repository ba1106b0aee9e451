"""CTLE bench"""

import math
import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import OPERATING_POINT_CONTROL, OPERATING_POINT_OPTIONS, cpu_seconds, reference_source  # noqa: E402
from benches import ngspice  # noqa: E402
from model import boost, tx  # noqa: E402

CELLS = 4
HIGH_FREQUENCY = 8e9
LOW_FREQUENCY = 1e6
SAMPLERS = 8
# Sampler clocks high under each loading, by phase. In the lane four adjacent phases are high at any time.
LOADINGS = {"precharged": (), "evaluating": (0, 1, 2, 3)}
CODES = range(13)
SOURCE_OHMS = 50.0

# Transient stimulus
UI = 62.5e-12
EDGE = 15e-12
SWING_PPD = 0.8
LEAD_BITS = 16
# Bit edge at the source to its middle at the far pads, from the channel's pulse response
CHANNEL_DELAY = 2.03e-9
PATTERN_BITS = 127
LONG_RUN = 5
# Solved with KLU at a 3 ps largest step, which moved the compression by 0.014 dB and the least
# Vds - Vdsat by 0.01 mV at ss_hot_rclow against a 1 ps step without KLU
TIME_STEP = 3e-12
SWING_CODE = 12

# The full-swing transient runs outside CI, asked for by RX16_CTLE_SCOPE=swing
SCOPE_VARIABLE = "RX16_CTLE_SCOPE"
SWING_SCOPE = "swing"

# Offset DAC
EQOS_BITS = 6
EQOS_CODES = range(-32, 32)
# Ends, the sign change and both sides of the largest magnitude carry
EQOS_SWEEP = (-32, -17, -16, -1, 0, 1, 15, 16, 31)

BOLTZMANN_OVER_Q = 8.617333e-5
SATURATION_THERMAL_VOLTAGES = 3


def boost_db(frequency, response, at=HIGH_FREQUENCY):
    """Gain at `at` over the gain at the lowest frequency, in dB."""
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.abs(numpy.asarray(response))
    if frequency.ndim != 1 or frequency.size < 2 or frequency.size != magnitude.size:
        raise ValueError("frequency and response must be matching 1-D arrays of two or more points")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(magnitude))):
        raise ValueError("response has non-finite points")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    if not frequency[0] < at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the swept range")
    if magnitude[0] <= 0:
        raise ValueError("zero gain at the lowest frequency")
    high = numpy.interp(math.log(at), numpy.log(frequency), magnitude)
    return 20 * math.log10(high / magnitude[0])


def long_run_ends(bits, minimum=LONG_RUN):
    """Index of the last bit and the value of every run of at least `minimum` equal bits."""
    ends = []
    start = 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[start]:
            if index - start >= minimum:
                ends.append((index - 1, bits[start]))
            start = index
    return ends


def settled_swing(time, signal, ends, first_bit_time, ui=UI, delay=0.0):
    """Mean settled level at the ends of long ones minus that of long zeros."""
    highs = []
    lows = []
    for index, value in ends:
        when = first_bit_time + (index + 0.8) * ui + delay
        level = numpy.interp(when, time, signal)
        (highs if value else lows).append(level)
    if not highs or not lows:
        raise ValueError("need at least one long run of each polarity")
    return float(numpy.mean(highs) - numpy.mean(lows))


def compression_db(small_signal_gain, input_swing, output_swing):
    """How far the large-signal gain falls below the small-signal gain, in dB."""
    if small_signal_gain <= 0 or input_swing <= 0:
        raise ValueError("gain and input swing must be positive")
    if output_swing <= 0:
        raise ValueError("output swing has the wrong sign or is missing")
    return 20 * math.log10(small_signal_gain * input_swing / output_swing)


def saturation_voltage(vgs, vth, temperature):
    """Vgs - Vth, but no less than three thermal voltages in weak inversion."""
    floor = SATURATION_THERMAL_VOLTAGES * BOLTZMANN_OVER_Q * (temperature + 273.15)
    return numpy.maximum(numpy.asarray(vgs) - vth, floor)


def vds_margin(drain, gate, source, vth, temperature):
    """Least Vds - Vdsat of one device over a waveform."""
    drain, gate, source = (numpy.asarray(wave, dtype=float) for wave in (drain, gate, source))
    if drain.size == 0 or not drain.shape == gate.shape == source.shape:
        raise ValueError("drain, gate and source waveforms must match and be non-empty")
    if not math.isfinite(vth):
        raise ValueError("threshold is missing")
    margin = (drain - source) - saturation_voltage(gate - source, vth, temperature)
    if not numpy.all(numpy.isfinite(margin)):
        raise ValueError("waveform has non-finite points")
    return float(margin.min())


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ngspice.SimulationError(f"{path} holds no data")
    names = lines[0].split()
    data = numpy.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ngspice.SimulationError(f"{path} is empty or garbled")
    return {name: data[:, column] for column, name in enumerate(names)}


def cell_nodes(cell):
    """Input, output and source node names of one cell in the deck."""
    inputs = (f"xc.eq{cell}p", f"xc.eq{cell}n")
    outputs = ("outp", "outn") if cell == CELLS - 1 else (f"xc.eq{cell + 1}p", f"xc.eq{cell + 1}n")
    return inputs, outputs, (f"xc.xeq{cell}.sp", f"xc.xeq{cell}.sn"), f"xc.xeq{cell}.ntail"


def eqos_bits(code):
    """Bits of a two's complement eqos code, eqos5 first."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"eqos code {code!r} is not an integer")
    if not EQOS_CODES[0] <= code <= EQOS_CODES[-1]:
        raise ValueError(f"eqos code {code} lies outside -32..31")
    return [(code >> bit) & 1 for bit in range(EQOS_BITS - 1, -1, -1)]


def deck_body(env, code, stimulus, eqos=0, cal=0):
    """Netlist of supply, bias, chain, offset DAC, sampler bank and input."""
    bits = boost.lvl_bits(code)
    lines = [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'circuits' / 'eq_chain.sp'}",
        "",
        "* supply and reference",
        "vdd vdd 0 {vdd}",
        *reference_source(),
        "xbias iref nclk nbias pbias vcm vdd 0 bias",
        f"vcal cal 0 {{{cal}*vdd}}",
        "",
        "* boost code",
    ]
    for position, bit in enumerate(bits):
        lines.append(f"vlvl{7 - position} lvl{7 - position} 0 {{{bit}*vdd}}")
    lines += ["", "* offset code"]
    for position, bit in enumerate(eqos_bits(eqos)):
        lines.append(f"veqos{EQOS_BITS - 1 - position} eqos{EQOS_BITS - 1 - position} 0 {{{bit}*vdd}}")
    lines += [
        "",
        "* source",
        *stimulus,
        "",
        "* chain",
        "xc padp padn outp outn vcm cal nbias pbias lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0",
        "+ eqos5 eqos4 eqos3 eqos2 eqos1 eqos0 vdd 0 eq_chain",
        "",
        "* sampler bank, every clock low",
    ]
    for index in range(SAMPLERS):
        lines.append(f"vclk{index} clk{index} 0 0")
    for index in range(SAMPLERS):
        lines.append(f"xs{index} outp outn clk{index} 0 0 0 0 0 sp{index} sn{index} vdd 0 sampler")
    return lines


def operating_point_lines():
    """Control lines that print the threshold of every measured device."""
    lines = []
    for cell in range(CELLS):
        for device in ("ninput_p", "ninput_n", "ntail_p", "ntail_n"):
            lines.append(f'echo "vth.{cell}.{device} = $&@n.xc.xeq{cell}.{device}[vth]"')
        outputs = cell_nodes(cell)[1]
        lines.append(f'echo "cm.{cell} = $&v({outputs[0]})"')
    return lines


def ac_deck(env, loadings=tuple(LOADINGS), codes=CODES):
    """Deck of the small-signal sweep over the codes under the sampler loadings."""
    stimulus = ["vsource_p srcp vtx dc 0 ac 0.5", "vsource_n srcn vtx dc 0 ac -0.5", "vtx vtx 0 {vdd/2}",
                f"rsource_p srcp padp {SOURCE_OHMS}", f"rsource_n srcn padn {SOURCE_OHMS}"]
    lines = ["CTLE small-signal response", *deck_body(env, 0, stimulus), "", *OPERATING_POINT_OPTIONS, "",
             ".control", *OPERATING_POINT_CONTROL, "set wr_vecnames", "set wr_singlescale"]
    # Set the clocks of each loading
    # An evaluating latch settles at its balance point in the operating point. Its input
    # capacitance there is within 1% of a resolved latch's, so the AC load stands.
    for loading in loadings:
        phases = LOADINGS[loading]
        lines.append(f"* {loading} samplers")
        for index in range(SAMPLERS):
            lines.append(f"alter vclk{index} dc = {env['vdd'] if index in phases else 0}")
        lines.append("op")
        for cell in range(CELLS):
            lines.append(f'echo "cm.{loading}.{cell} = $&v({cell_nodes(cell)[1][0]})"')
        for code in codes:
            for position, bit in enumerate(boost.lvl_bits(code)):
                lines.append(f"alter vlvl{7 - position} dc = {bit * env['vdd']}")
            lines += [
                "ac dec 40 1e6 20e9",
                "let input = v(xc.eq0p) - v(xc.eq0n)",
                "let chain = (v(outp) - v(outn)) / input",
                "let first = (v(xc.eq1p) - v(xc.eq1n)) / input",
                "let chain_re = real(chain)",
                "let chain_im = imag(chain)",
                "let first_mag = mag(first)",
                f"wrdata ac_{loading}_code{code}.txt chain_re chain_im first_mag",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def worst_boosts(boosts):
    """Boost of every code under the worse sampler loading, in dB.

    boosts maps each loading to the boost of every code. Code 0 takes the higher
    of the loadings, because it must stay flat, and every other code the lower,
    because it must deliver its boost.
    """
    missing = [loading for loading in LOADINGS if loading not in boosts]
    if missing:
        raise ValueError(f"no sweep with {', '.join(missing)} samplers")
    worst = {}
    for code in CODES:
        values = []
        for loading in LOADINGS:
            value = boosts[loading].get(code)
            if value is None or not math.isfinite(value):
                raise ValueError(f"no boost at code {code} with {loading} samplers")
            values.append(value)
        worst[code] = max(values) if code == 0 else min(values)
    return worst


def common_mode_range(operating):
    """Lowest and highest cell output common mode over every loading, in volts."""
    values = []
    for loading in LOADINGS:
        for cell in range(CELLS):
            value = operating.get(f"cm.{loading}.{cell}")
            if value is None or not math.isfinite(value):
                raise ValueError(f"no common mode of cell {cell} with {loading} samplers")
            values.append(value)
    return min(values), max(values)


def eqos_deck(env, codes):
    """Deck of the operating points at each offset code, calibrating as offset_cal does.

    The cal short is on and the boost is 0, so the chain's output holds only its own
    offset, which is zero without mismatch, and the DAC's.
    """
    stimulus = ["vsource_p srcp vtx dc 0", "vsource_n srcn vtx dc 0", "vtx vtx 0 {vdd/2}",
                f"rsource_p srcp padp {SOURCE_OHMS}", f"rsource_n srcn padn {SOURCE_OHMS}"]
    lines = ["CTLE offset DAC", *deck_body(env, 0, stimulus, eqos=codes[0], cal=1), "", *OPERATING_POINT_OPTIONS,
             "", ".control", *OPERATING_POINT_CONTROL]
    for index, code in enumerate(codes):
        for position, bit in enumerate(eqos_bits(code)):
            lines.append(f"alter veqos{EQOS_BITS - 1 - position} dc = {bit * env['vdd']}")
        lines += ["op", "let level = v(outp) - v(outn)", "let middle = (v(outp) + v(outn)) / 2",
                  f'echo "eqos_level.{index} = $&level"', f'echo "eqos_cm.{index} = $&middle"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_eqos(env, folder, codes):
    """Differential and common mode at the sampler inputs at each offset code, in volts."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "ctle_eqos.sp"
    deck.write_text(eqos_deck(env, list(codes)))
    found = ngspice.figures(ngspice.run(deck, folder))
    levels, common_modes = {}, {}
    for index, code in enumerate(codes):
        names = (f"eqos_level.{index}", f"eqos_cm.{index}")
        if not all(name in found for name in names):
            raise ngspice.SimulationError(f"no operating point at eqos {code} in {deck}")
        levels[code], common_modes[code] = (found[name] for name in names)
    return levels, common_modes


def eqos_figures(levels):
    """Mean step (signed), least reach of the two ends and largest single step, in volts.

    levels maps eqos codes to the differential at the sampler inputs. The step is the
    slope from -32 to +31 and is positive when a positive code raises outp - outn. The
    reach is the smaller of the two ends, measured from zero; it is negative when the
    DAC runs the wrong way.
    """
    for code in (EQOS_CODES[0], EQOS_CODES[-1]):
        if code not in levels:
            raise ValueError(f"no level at eqos {code}")
    codes = sorted(levels)
    values = numpy.array([levels[code] for code in codes], dtype=float)
    if codes[0] < EQOS_CODES[0] or codes[-1] > EQOS_CODES[-1]:
        raise ValueError("eqos code outside -32..31")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("an eqos level is not finite")
    low, high = levels[EQOS_CODES[0]], levels[EQOS_CODES[-1]]
    step = (high - low) / (EQOS_CODES[-1] - EQOS_CODES[0])
    neighbours = [(later - earlier) for code, earlier, later in zip(codes, values, values[1:])
                  if levels.get(code + 1) is not None]
    largest = max(neighbours, key=abs) if neighbours else step
    return {"step": step, "range": min(high, -low), "largest_step": float(largest)}


def model_eqos(env, folder):
    """Offset DAC step at the corner in volts a code, with its sign, from two operating points."""
    levels, _ = run_eqos(env, folder, (EQOS_CODES[0], EQOS_CODES[-1]))
    return eqos_figures(levels)["step"]


def run_ac(env, folder, loadings=tuple(LOADINGS), codes=CODES):
    """Small-signal response of the chain at the codes under the loadings, keyed by loading and code."""
    deck = folder / "ctle_ac.sp"
    deck.write_text(ac_deck(env, loadings, codes))
    text = ngspice.run(deck, folder)
    found = ngspice.figures(text)
    response = {}
    for loading in loadings:
        for code in codes:
            response[loading, code] = read_table(folder / f"ac_{loading}_code{code}.txt")
    return found, response


def transient_deck(env):
    """Deck of the full-swing PRBS7 at SWING_CODE, with its bits, first sampled time and stop time."""
    bits = tx.prbs7(LEAD_BITS + PATTERN_BITS)
    launch = 200e-12
    source, centres = tx.nrz_source(bits, launch)
    stimulus = [f".include {ROOT / 'channel' / 'trace.sp'}", *source, "xchannel txp txn padp padn channel"]
    start = launch + CHANNEL_DELAY
    stop = start + len(bits) * UI + 100e-12
    saved = ["v(xc.eq0p)", "v(xc.eq0n)", "v(outp)", "v(outn)"]
    for cell in range(CELLS):
        inputs, outputs, sources, tail = cell_nodes(cell)
        saved += [f"v({node})" for node in (*outputs, *sources, tail)]
    saved = list(dict.fromkeys(saved))
    lines = ["CTLE full-swing transient", *deck_body(env, SWING_CODE, stimulus), "",
             f".tran {TIME_STEP} {stop} 0 {TIME_STEP}",
             "* Keep the time step from collapsing one rounding step short of a PWL corner.",
             ".options minbreak=1e-15", *OPERATING_POINT_OPTIONS, "", ".control", *OPERATING_POINT_CONTROL,
             "set wr_vecnames", "set wr_singlescale", "option klu", "op", *operating_point_lines(), "run",
             f"wrdata tran.txt {' '.join(saved)}", "let last = time[length(time) - 1]", 'echo "reached = $&last"',
             ".endc", ".end", ""]
    return "\n".join(lines), bits, start, stop


def run_transient(env, folder):
    """Full-swing PRBS7 at SWING_CODE from the bench transmitter through the channel."""
    text, bits, start, stop = transient_deck(env)
    deck = folder / "ctle_tran.sp"
    deck.write_text(text)
    text = ngspice.run(deck, folder, stop_time=stop)
    return ngspice.figures(text), read_table(folder / "tran.txt"), bits, start


def bench_scope(environ=None):
    """Return the scope that SCOPE_VARIABLE asks for: None for the CI bench, or SWING_SCOPE."""
    environ = os.environ if environ is None else environ
    value = environ.get(SCOPE_VARIABLE, "")
    if value == "":
        return None
    if value != SWING_SCOPE:
        raise ValueError(f"{SCOPE_VARIABLE} = {value!r} names no scope: set it to {SWING_SCOPE!r}, "
                         "or leave it unset or empty for the CI bench")
    return value


def boost_bench(env, folder):
    """Boost of every code, the cell output common modes and the offset DAC."""
    corner = env["corner"]
    results = {}

    # Sweep boost codes
    # Boost is 20 log10(|H(8 GHz)| / |H(DC)|) from the term output to the last
    # cell output. The 1 MHz point stands for DC, because the coupling corner
    # lies ahead of the term output and cancels in the ratio.
    print(f"ctle: small-signal sweep of codes 0..12 at {corner}, samplers precharged and then phases "
          f"{', '.join(str(phase) for phase in LOADINGS['evaluating'])} evaluating", flush=True)
    operating, response = run_ac(env, folder)
    boosts = {loading: {} for loading in LOADINGS}
    for (loading, code), table in response.items():
        chain = table["chain_re"] + 1j * table["chain_im"]
        boosts[loading][code] = boost_db(table["frequency"], chain)
    worst = worst_boosts(boosts)
    for code in CODES:
        each = ", ".join(f"{boosts[loading][code]:+.2f} dB {loading}" for loading in LOADINGS)
        print(f"ctle: code {code:2d} levels {boost.levels(code)} boost {each}, worse {worst[code]:+.2f} dB",
              flush=True)
        results[f"boost_db_code{code}"] = worst[code]
    results["boost_max_db"] = worst[CODES[-1]]
    results["boost_min_db"] = worst[0]

    # Take the common mode range over both loadings
    results["output_cm_min_v"], results["output_cm_max_v"] = common_mode_range(operating)
    for loading in LOADINGS:
        levels = " ".join(f"{operating[f'cm.{loading}.{cell}']:.4f}" for cell in range(CELLS))
        print(f"ctle: cell output common modes {levels} V with {loading} samplers", flush=True)

    # Step the offset DAC
    # The DAC is measured as offset_cal uses it, with the cal short on and boost 0.
    print(f"ctle: offset DAC at {len(EQOS_SWEEP)} codes", flush=True)
    levels, common_modes = run_eqos(env, folder, EQOS_SWEEP)
    dac = eqos_figures(levels)
    for code in EQOS_SWEEP:
        print(f"ctle: eqos {code:+3d} gives {1000 * levels[code]:+7.2f} mV at common mode "
              f"{common_modes[code]:.4f} V", flush=True)
    results["eqos_step_mv"] = 1000 * dac["step"]
    results["eqos_range_mv"] = 1000 * dac["range"]
    results["eqos_step_max_mv"] = 1000 * dac["largest_step"]
    results["eqos_cm_drop_mv"] = 1000 * (common_modes[0] - min(common_modes.values()))
    return results


def swing_bench(env, folder):
    """Compression of the first cell and the least Vds - Vdsat of the chain on a full-swing PRBS7."""
    results = {}

    # Take the first cell's small-signal gain with the samplers precharged, as in the transient
    print(f"ctle: small-signal gain of the first cell at code {SWING_CODE} with precharged samplers", flush=True)
    _, response = run_ac(env, folder, ("precharged",), (SWING_CODE,))
    first_gain = float(response["precharged", SWING_CODE]["first_mag"][0])

    # Drive full swing
    print(f"ctle: full-swing PRBS7 at code {SWING_CODE} through the channel", flush=True)
    tran_operating, wave, bits, start = run_transient(env, folder)
    time = wave["time"]
    pattern = bits[LEAD_BITS:]
    first_bit_time = start + LEAD_BITS * UI
    ends = long_run_ends(pattern)
    cell_input = wave["v(xc.eq0p)"] - wave["v(xc.eq0n)"]
    cell_output = wave["v(xc.eq1p)"] - wave["v(xc.eq1n)"]
    input_swing = settled_swing(time, cell_input, ends, first_bit_time)
    output_swing = settled_swing(time, cell_output, ends, first_bit_time, delay=10e-12)
    results["first_cell_input_mvppd"] = 1000 * input_swing
    results["compression_db"] = compression_db(first_gain, input_swing, output_swing)

    # Check headroom of every pair and tail
    window = time >= first_bit_time
    margins = {}
    for cell in range(CELLS):
        inputs, outputs, sources, tail = cell_nodes(cell)
        devices = {
            "ninput_p": (outputs[1], inputs[0], sources[0]),
            "ninput_n": (outputs[0], inputs[1], sources[1]),
            "ntail_p": (sources[0], tail, None),
            "ntail_n": (sources[1], tail, None),
        }
        for device, (drain, gate, source) in devices.items():
            def node(name):
                return wave[f"v({name})"][window] if name else numpy.zeros(window.sum())
            vth = tran_operating[f"vth.{cell}.{device}"]
            margins[f"{cell}.{device}"] = vds_margin(node(drain), node(gate), node(source), vth, env["temp"])
    for cell in range(CELLS):
        least = min(value for name, value in margins.items() if name.startswith(f"{cell}."))
        print(f"ctle: cell {cell} least Vds - Vdsat {1000 * least:+.1f} mV", flush=True)
    worst = min(margins, key=margins.get)
    print(f"ctle: least Vds - Vdsat in cell {worst}", flush=True)
    results["vds_margin_mv"] = 1000 * margins[worst]
    chain_output = (wave["v(outp)"] - wave["v(outn)"])[window]
    results["output_swing_mvppd"] = 1000 * float(chain_output.max() - chain_output.min())
    return results


def main():
    env = ngspice.environment()
    folder = env["dir"] / "ctle"
    folder.mkdir(parents=True, exist_ok=True)
    bench = swing_bench if bench_scope() == SWING_SCOPE else boost_bench
    results = bench(env, folder)

    # Report
    for name, value in results.items():
        if not math.isfinite(value):
            raise ngspice.SimulationError(f"{name} was not measured")
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"ctle: failed: {error}", file=sys.stderr)
        sys.exit(1)
