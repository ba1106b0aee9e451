"""Block runs that give the link model its parameters at a corner."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import OPERATING_POINT_CONTROL, OPERATING_POINT_OPTIONS, lane_deck, measure, ngspice, reference_source  # noqa: E402
from model import bitlink, boost, link, tx  # noqa: E402

UI = link.UI
LAUNCH = 100e-12
PULSE_BITS = 127 + 40
# Whole UIs of channel delay, so that the main cursor falls near the first fitted cursor
CHANNEL_UI = 32
PRE, POST = 3, 20
# First bit of the pattern period that the model's wave takes from the deck: the channel's tail
# has settled to about 0.5 mV 21 bits in, and the last bit taken lies PRE bits before the end.
WAVE_FIRST = 30
PATTERN = 127
# Largest time step; the edges still set the step where the waveforms move
TMAX = "5p"

# Boost search
# The chain compresses, so the tallest full-swing eye lies where the fitted pulse is already
# over-equalised. The split lies between the start deck's ratios at tt (-0.104, tallest eye at
# code 8) and ss_cold (-0.044, tallest at code 12).
SEARCH_START = 10
SEARCH_STEP = 2
POST_CURSOR_SPLIT = -0.07

# Sampler clocks
PHASES = 8
CLOCK_PERIOD = 4 * UI
# The ring's phases are near sinusoids between vdd and vdd - 0.4 V behind its 200 ohm loads.
# Sine sources carry no breakpoints, which took a third off the deck's time against
# trapezoids, and clk_buf and cml2cmos give the samplers edges of about 23 ps at tt.
CLOCK_SWING = 0.4
CLOCK_OHMS = 200.0
# A bit's best instant from its centre at the transmitter, the sampler's decision delay after
# its clock crossing, and the delay of clk_buf and cml2cmos from a ring crossing to the clock
# pin, all at tt. They place every data clock on its bit as the lane does, within a few ps.
DATA_DELAY = 2035e-12
DECISION_DELAY = 8.8e-12
# Mean of the eight phases' settled edges on this deck's sines at tt, boost 10, from the ring's
# differential zero crossing to the clock pin at half the supply. The first edges after the hold
# come up to 12 ps earlier while the converters' coupling capacitors settle.
CLOCK_PATH_DELAY = 22.4e-12


def clock_rise(phase, first_centre):
    """First rising crossing at the sampler's clock pin of a phase, in [0, one clock period).

    Data phases (even) sample bits n to n+3 at each bit's best instant less the decision
    delay, and edge phases (odd) half a UI later, as in the lane.
    """
    if not 0 <= phase < PHASES:
        raise ValueError(f"phase {phase} outside 0..{PHASES - 1}")
    instant = first_centre + DATA_DELAY - DECISION_DELAY + phase * UI / 2
    return instant % CLOCK_PERIOD


def clock_sources(vdd, first_centre, begin=0.0):
    """Bench ring phases, each a CML pair behind the ring's load resistance.

    Every phase is held low until its first rise after begin, so the samplers sit in
    precharge through the operating point and until the data that the fit uses arrives.
    From there a sine runs from its rising crossing, and the hold ramps out over a
    quarter period.
    """
    high, low = vdd, vdd - CLOCK_SWING
    middle, amplitude = (high + low) / 2, (high - low) / 2
    lines = []
    for phase in range(PHASES):
        start = (clock_rise(phase, first_centre) - CLOCK_PATH_DELAY) % CLOCK_PERIOD
        if begin > start:
            start += np.ceil((begin - start) / CLOCK_PERIOD) * CLOCK_PERIOD
        release = start + CLOCK_PERIOD / 4
        for side, sign in (("p", 1), ("n", -1)):
            node = f"ring{phase}{side}"
            lines += [f"Vring{phase}{side} {node}_src {node}_hold sin({middle:.4g} {sign * amplitude:.4g} "
                      f"{1 / CLOCK_PERIOD:.6g} {start * 1e12:.3f}p 0 0)",
                      f"Vhold{phase}{side} {node}_hold 0 pwl(0 {-sign * amplitude:.4g} {start * 1e12:.3f}p "
                      f"{-sign * amplitude:.4g} {release * 1e12:.3f}p 0)",
                      f"Rring{phase}{side} {node}_src {node} {CLOCK_OHMS:g}"]
    return lines


def clock_begin(first_centre):
    """Time from which the deck clocks the samplers.

    The clocks start eight UI before the first bit that the fit reads, which saves the
    time steps of the clock edges while the channel's delay runs out.
    """
    return first_centre + (CHANNEL_UI + POST - 8) * UI


def eq_deck(env, code, bits, launch, stop, wrdata):
    """Transmitter, channel and eq chain at a boost code, loaded by the eight samplers on their clocks.

    Each sampler takes its clock from a bench CML source through clk_buf and cml2cmos, as
    clockgen drives it, and runs at 4 GHz on its phase, so the chain sees the samplers'
    kickback and their input while they evaluate. The offset DAC sits at code 0.
    """
    vdd = env["vdd"]
    source, centres = tx.nrz_source(bits, launch)
    lines = [f"Eq chain at boost {code}", f".include {env['header']}", f".include {env['netlist']}",
             f".include {ROOT / 'circuits' / 'eq_chain.sp'}", f".include {lane_deck.CHANNEL}", "",
             "* Bench transmitter and channel", *source, "xchannel txp txn padp padn channel", "",
             "* Front end", f"Vdd vdd 0 {vdd:.4g}", *reference_source(), "xbias iref nclk nbias pbias vcm vdd 0 bias",
             "Vcal cal 0 0",
             "xeq padp padn eqp eqn vcm cal nbias pbias lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0",
             "+ eqos5 eqos4 eqos3 eqos2 eqos1 eqos0 vdd 0 eq_chain"]
    for net, bit in zip(lane_deck.bus("lvl", 7), boost.lvl_bits(code)):
        lines.append(f"V{net} {net} 0 {vdd * bit:.4g}")
    lines += [f"V{net} {net} 0 0" for net in lane_deck.bus("eqos", 5)]

    # Clock the sampler bank through the clock path
    lines += ["", "* Ring phases at 4 GHz", *clock_sources(vdd, centres[0], clock_begin(centres[0])), "",
              "* Clock buffers and converters"]
    for phase in range(PHASES):
        lines += [f"xbuf{phase} ring{phase}p ring{phase}n buf{phase}p buf{phase}n nclk vdd 0 clk_buf",
                  f"xconv{phase} buf{phase}p buf{phase}n clk{phase} vdd 0 cml2cmos"]
    lines += ["", "* Sampler bank, data on even phases and edges on odd"]
    lines += [f"xs{phase} eqp eqn clk{phase} 0 0 0 0 0 bank_p{phase} bank_n{phase} vdd 0 sampler"
              for phase in range(PHASES)]
    probes = "v(eqp) v(eqn) v(xeq.eq0p) v(xeq.eq0n) v(clk0)"
    lines += ["",
              ".options minbreak=1e-15", *OPERATING_POINT_OPTIONS, ".control", "set num_threads=1", "option klu",
              *OPERATING_POINT_CONTROL, f"tran 1p {stop:.4g} 0 {TMAX}",
              "let last = time[length(time) - 1]", "echo \"reached = $&last\"",
              f"linearize {probes}", f"wrdata {wrdata} {probes}", ".endc", ".end", ""]
    return "\n".join(lines), centres


def periodic_wave(time, signal, origin, bits, first=WAVE_FIRST, resolution=bitlink.WAVE_RESOLUTION):
    """One pattern period of a received waveform, resolution samples a UI.

    Bit k of bits has position k on the grid, at origin + k UI in time. Positions first to
    first + PATTERN - 1 are read and folded by the pattern's period, so sample n * resolution + r
    holds the signal at n + r / resolution UI from bit 0's position. The bits must repeat with
    the period, and the waveform must cover the whole window.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    bits = np.asarray(bits)
    if time.size < 2 or time.shape != signal.shape or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("the waveform needs rising times and one value a time")
    if first < 0 or bits.size < first + PATTERN or np.any(bits[PATTERN:] != bits[:-PATTERN]):
        raise measure.MeasurementError(f"the bits must repeat every {PATTERN} and cover positions {first} "
                                       f"to {first + PATTERN - 1}")
    positions = np.arange(first, first + PATTERN)[:, None] + np.arange(resolution)[None, :] / resolution
    instants = origin + positions * UI
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise measure.MeasurementError("the waveform does not cover the pattern period")
    values = np.interp(instants, time, signal)
    return np.roll(values, first % PATTERN, axis=0).ravel()


def wave_eye(wave, bits, resolution=bitlink.WAVE_RESOLUTION):
    """Eye height of a periodic wave at each phase from -1/2 to 1/2 UI about the bit positions.

    Entry i is at phase (i - resolution // 2) / resolution UI, where bit n is read at n plus
    the phase; the height is the lowest one less the highest zero.
    """
    bits = np.asarray(bits)
    rows = np.asarray(wave, float).reshape(bits.size, resolution)
    if bits.all() or not bits.any():
        raise measure.MeasurementError("every bit has the same value, so there is no eye")
    half = resolution // 2
    # Phases before the position read the previous row's tail
    shifted = np.concatenate([np.roll(rows, 1, axis=0)[:, half:], rows[:, :half]], axis=1)
    ones, zeros = shifted[bits == 1], shifted[bits == 0]
    return ones.min(axis=0) - zeros.max(axis=0)


def centred_wave(time, signal, origin, bits, resolution=bitlink.WAVE_RESOLUTION):
    """Periodic wave re-centred on its tallest eye, the shift in seconds, and its eye curve.

    origin is a first guess of bit 0's best instant; the wave is read again from the phase of
    its tallest eye within half a UI of it, so that position 0 is the best sampling instant.
    """
    pattern = np.asarray(bits)[:PATTERN]
    curve = wave_eye(periodic_wave(time, signal, origin, bits, resolution=resolution), pattern, resolution)
    shift = (int(np.argmax(curve)) - resolution // 2) / resolution * UI
    wave = periodic_wave(time, signal, origin + shift, bits, resolution=resolution)
    return wave, shift, wave_eye(wave, pattern, resolution)


def eq_pulse(env, folder, code, bit_count=PULSE_BITS):
    """Full-swing response of channel and eq chain at a code.

    Returns the cursors of the least-squares pulse response and its eye (linear_height), the
    deck's own received wave over one PRBS7 period and its eye height and curve over the phase,
    the data-path delay from a bit's centre at the transmitter to the wave's best sampling
    instant at the sampler inputs, the delay to the peak of its pulse at the eq input, and how
    far the deck's data clocks decide after the best instant (clock_offset, within half a UI).
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = tx.prbs7(bit_count)
    stop = LAUNCH + (bit_count + CHANNEL_UI + 4) * UI
    text, centres = eq_deck(env, code, bits, LAUNCH, stop, f"eq_code{code}.txt")
    deck = folder / f"eq_code{code}.cir"
    deck.write_text(text)
    ngspice.run(deck, folder, stop_time=stop)
    waves = measure.read_wrdata(folder / f"eq_code{code}.txt", ["eqp", "eqn", "inp", "inn", "clk0"])
    differential = waves["eqp"] - waves["eqn"]

    # Fit the cursors from a whole number of UI after the first centre
    reference = centres[0] + CHANNEL_UI * UI
    offsets, response = link.pulse_response(waves["time"], differential, reference, bits, pre=PRE, post=POST)
    main = int(np.unravel_index(np.argmax(response), response.shape)[0])
    linear_height, best, _ = link.eye(response, tx.prbs7(PATTERN), pre=main)
    delay = reference - centres[0] + (main - PRE) * UI + offsets[best]
    # The chain compresses large swings, so superposed pulses overstate its eye: the model takes
    # the deck's own wave, read from the pulse response's best instant and centred on its own
    wave, shift, curve = centred_wave(waves["time"], differential, centres[0] + delay, bits)
    delay += shift

    # Time the peak of the same pulse at the eq input
    _, entry = link.pulse_response(waves["time"], waves["inp"] - waves["inn"], reference, bits, pre=PRE, post=POST)
    row, column = np.unravel_index(np.argmax(entry), entry.shape)
    input_delay = reference - centres[0] + (row - PRE) * UI + offsets[column]

    # Place the data clocks' decision instants against the best instant
    rises = measure.crossings(waves["time"], waves["clk0"], env["vdd"] / 2, +1)
    periods = int((stop - clock_begin(centres[0])) / CLOCK_PERIOD)
    if rises.size < periods - 1:
        raise measure.MeasurementError(f"clk0 rose {rises.size} times in the eq deck, expected {periods}")
    return {"offsets": offsets, "response": response, "main": main, "linear_height": linear_height,
            "best": best, "wave": wave, "height": float(curve.max()), "curve": curve, "delay": delay,
            "input_delay": input_delay,
            "swing": float(differential.max() - differential.min()),
            "clock_offset": sampling_offset(rises, centres[0] + delay)}


def sampling_offset(rises, best):
    """Mean time from the best instant to the decision instants of a data clock, folded into one UI.

    rises are the clock's rising crossings at its pin and best the best sampling instant of
    any bit; the decision instant is DECISION_DELAY after a crossing. Data clocks sample every
    bit in turn, so the offset is taken modulo one UI, in [-UI/2, UI/2).
    """
    rises = np.asarray(rises, dtype=float)
    if rises.size < 2 or not np.all(np.isfinite(rises)):
        raise measure.MeasurementError("too few clock edges in the eq deck")
    folded = (rises + DECISION_DELAY - best + UI / 2) % UI - UI / 2
    # Average on the circle, so offsets near half a UI do not cancel
    angle = np.angle(np.mean(np.exp(2j * np.pi * folded / UI)))
    return float(angle / (2 * np.pi) * UI)


def post_cursor_ratio(pulse):
    """First post-cursor over the main cursor of an eq deck's fitted pulse, at its best phase."""
    response = np.asarray(pulse["response"], float)
    main, best = pulse["main"], pulse["best"]
    if response.ndim != 2 or not 0 <= main < response.shape[0] - 1 or not 0 <= best < response.shape[1]:
        raise measure.MeasurementError("the pulse response has no first post-cursor at its best phase")
    cursors = response[main:main + 2, best]
    if not np.all(np.isfinite(cursors)) or cursors[0] <= 0:
        raise measure.MeasurementError("the pulse response's main cursor is not a positive number")
    return float(cursors[1] / cursors[0])


def search_direction(ratio):
    """+1 to raise the boost from the start code, -1 to lower it, from the start deck's post-cursor ratio."""
    if not np.isfinite(ratio):
        raise measure.MeasurementError("the post-cursor ratio is not a number")
    return 1 if ratio > POST_CURSOR_SPLIT else -1


def wave_width(pulse):
    """Open width (UI) of the eye curve of an eq deck's wave."""
    return link.eye_width(pulse["curve"], step=UI / bitlink.WAVE_RESOLUTION)


def boost_search(env, folder):
    """Boost code with the tallest full-swing eye, its eq_pulse, and the eye of every code run.

    The start code runs first. The search steps first up when the first post-cursor of its fitted
    pulse lies above POST_CURSOR_SPLIT of the main cursor and down otherwise, and goes on that way
    while the eye rises. When the first step does not raise the eye, it steps the other way in the
    same manner, so the post-cursor only orders the search and the tallest eye always has a lower
    eye or a rail on each side.
    """
    folder = pathlib.Path(folder)
    pulses = {}

    def run(code):
        pulse = eq_pulse(env, folder, code)
        pulses[code] = pulse
        print(f"model: boost {code} eye {pulse['height'] * 1e3:.1f} mV (superposed pulses "
              f"{pulse['linear_height'] * 1e3:.1f} mV), width {wave_width(pulse):.3f} UI, "
              f"swing {pulse['swing'] * 1e3:.0f} mVppd, delay {pulse['delay'] * 1e12:.1f} ps, "
              f"post-cursor {post_cursor_ratio(pulse):+.3f} of the main", flush=True)
        return pulse["height"]

    # Step from the start code while the eye rises, the way the post-cursor points first
    run(SEARCH_START)
    first = SEARCH_STEP * search_direction(post_cursor_ratio(pulses[SEARCH_START]))
    for step in (first, -first):
        code = SEARCH_START
        while code + step in boost.CODES and code + step not in pulses:
            if run(code + step) <= pulses[code]["height"]:
                break
            code += step
        if code != SEARCH_START:
            break

    eyes = {each: pulse["height"] for each, pulse in pulses.items()}
    best = link.pick_boost(eyes)
    return best, pulses[best], eyes
