"""Lane compare and eye"""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane_deck, measure  # noqa: E402
from model import link, tx  # noqa: E402

UI = link.UI
SETTLE_BITS = 64
COMPARE_BITS = measure.PRBS7_PERIOD
SPARE_BITS = 24
# A longer lane compares up to LONGEST_LANE whole PRBS7 periods, asked by RX16_LANE_PERIODS
LONGEST_LANE = 4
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


class BenchError(RuntimeError):
    pass


def data_clock_edges(waves, vdd):
    """Rising edges of the data samplers' clocks, in time order."""
    edges = np.concatenate([measure.crossings(waves["time"], waves[f"clk{phase}"], vdd / 2, +1)
                            for phase in (0, 2, 4, 6)])
    return np.sort(edges)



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



def lane_window(waves, bits, centres, found, vdd):
    """Align the received stream with the sent bits and find the compared window.

    The compared bits are the whole PRBS7 periods that the sent bits hold after the settling bits.
    Returns the compare result, the slices of the compared bits in the sent bits and in the
    received stream, the data clock instants of the compared bits, the received data and edge
    streams, and the differential at the sampler inputs.
    """
    missing = [name for name in ["time", *lane_deck.PROBES] if name not in waves]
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

    waves holds the vectors of lane_deck.PROBES as measure.read_wrdata gives them, bits the sent bits and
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

