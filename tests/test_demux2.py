"""Demux bench measurement tests."""

import pathlib

import numpy as np

from model import tx
import pytest

from benches import dco_runs, demux2
from benches.measure import MeasurementError
from tests.deck_checks import check_operating_point

ROOT = pathlib.Path(__file__).resolve().parent.parent
PS = 1e-12
VDD = 0.7
PERIOD = 2 * demux2.CYCLE


# Synthetic waveforms

def square(time, first_rise, period, edge=10 * PS, duty=0.5):
    """Return a rail-to-rail clock with linear edges."""
    phase = np.mod(time - first_rise + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - duty * period) / edge, 0, 1)
    level = np.where(phase < duty * period, rising, 1 - falling)
    return VDD * np.where(time < first_rise - edge / 2, 0, level)


def stepped(time, changes, values, edge=10 * PS):
    """Return a net that moves to values[i] over an edge centred on changes[i]."""
    wave = np.full(time.shape, VDD * values[0], dtype=float)
    for change, previous, value in zip(changes, values[:-1], values[1:]):
        ramp = np.clip((time - change + edge / 2) / edge, 0, 1)
        wave += VDD * (value - previous) * ramp
    return wave


def first_rise(clock_start):
    """Return the first clk2g rise after the settling time."""
    return clock_start + PERIOD * np.ceil((demux2.SETTLE - clock_start) / PERIOD)


def demux_waves(words, clock_delay=40 * PS, output_delay=30 * PS, start=100 * PS):
    """Return waveforms of a divider and demux that output the given words."""
    first = first_rise(start + clock_delay)
    time = np.arange(0, first + (len(words) + 2) * PERIOD, 0.5 * PS)
    rises = first + PERIOD * np.arange(len(words))
    waves = {"time": time,
             "divider_clk": square(time, start, demux2.CYCLE),
             "clk2g": square(time, start + clock_delay, PERIOD)}
    words = np.asarray(words)
    for bit in range(demux2.BITS):
        values = np.concatenate(([1 - words[0, bit]], words[:, bit]))
        waves[f"q{bit}"] = stepped(time, rises + output_delay, values)
    waves["idemux"] = np.full(time.shape, -100e-6)
    waves["idivider"] = np.full(time.shape, -20e-6)
    return waves


def aligned_words(decisions, shift, count):
    return decisions[shift:shift + 2 * count].reshape(count, demux2.BITS).copy()


# Pattern

def test_decisions_fill_rows_in_sampler_order():
    rows = demux2.sampler_decisions(3)
    assert rows.shape == (3, demux2.PHASES)
    assert np.array_equal(rows.reshape(-1), tx.prbs7(24))


# Logic levels

def test_levels_split_at_the_thresholds():
    levels = demux2.logic_levels([0.0, 0.2, 0.35, 0.5, 0.7], VDD)
    assert levels.tolist() == [0, 0, -1, 1, 1]


@pytest.mark.parametrize("samples", [[], [0.1, np.nan], [0.1, 1.5], [-0.3]])
def test_unreadable_levels_raise(samples):
    with pytest.raises(MeasurementError):
        demux2.logic_levels(samples, VDD)


# Word comparison

def test_aligned_words_pass_at_their_shift():
    decisions = demux2.sampler_decisions(40)
    words = aligned_words(decisions, 5, demux2.WORDS)
    assert demux2.word_errors(words, decisions) == (5, 0)


def test_swapped_cycles_fail():
    decisions = demux2.sampler_decisions(40)
    words = aligned_words(decisions, 4, demux2.WORDS)
    swapped = np.concatenate((words[:, 8:], words[:, :8]), axis=1)
    assert demux2.word_errors(swapped, decisions)[1] > 0


def test_one_wrong_bit_is_counted():
    decisions = demux2.sampler_decisions(40)
    words = aligned_words(decisions, 6, demux2.WORDS)
    words[3, 11] ^= 1
    assert demux2.word_errors(words, decisions) == (6, 1)


def test_a_bit_with_no_level_is_an_error():
    decisions = demux2.sampler_decisions(40)
    words = aligned_words(decisions, 2, demux2.WORDS)
    words[0, 0] = -1
    assert demux2.word_errors(words, decisions) == (2, 1)


def test_words_from_mixed_cycles_fail():
    decisions = demux2.sampler_decisions(40)
    words = aligned_words(decisions, 3, demux2.WORDS)
    later = aligned_words(decisions, 4, demux2.WORDS)
    words[:, 4:8] = later[:, 4:8]
    assert demux2.word_errors(words, decisions)[1] > 0


def test_too_few_words_raise():
    decisions = demux2.sampler_decisions(40)
    with pytest.raises(MeasurementError):
        demux2.word_errors(aligned_words(decisions, 0, demux2.WORDS - 1), decisions)


def test_wrong_word_width_raises():
    decisions = demux2.sampler_decisions(40)
    with pytest.raises(MeasurementError):
        demux2.word_errors(aligned_words(decisions, 0, demux2.WORDS)[:, :15], decisions)


def test_garbled_decisions_raise():
    decisions = demux2.sampler_decisions(40).astype(int)
    words = aligned_words(decisions, 0, demux2.WORDS)
    decisions[1, 1] = 2
    with pytest.raises(MeasurementError):
        demux2.word_errors(words, decisions)


def test_a_bit_that_never_changes_raises():
    decisions = demux2.sampler_decisions(40)
    decisions[:, 3] = 1
    with pytest.raises(MeasurementError):
        demux2.word_errors(aligned_words(decisions, 0, demux2.WORDS), decisions)


# Window

OFFSETS = [-60, -40, -20, 0, 20, 40, 60]


def results(passing):
    return [(offset * PS, offset in passing) for offset in OFFSETS]


def test_window_of_a_known_run():
    low, high = demux2.passing_window(results({-20, 0, 20, 40, 60}))
    assert (low / PS, high / PS) == pytest.approx((-20, 60))


def test_window_ignores_input_order():
    forward = results({-40, -20, 0, 20})
    assert demux2.passing_window(forward[::-1]) == demux2.passing_window(forward)
    assert demux2.passing_window(forward)[0] == pytest.approx(-40 * PS)


def test_window_stops_at_a_fail_in_the_middle():
    low, high = demux2.passing_window(results({-60, -40, -20, 0, 40, 60}))
    assert (low / PS, high / PS) == pytest.approx((-60, 0))


def test_failing_nominal_gives_no_window():
    assert demux2.passing_window(results({-60, -40, 40, 60})) == (0.0, 0.0)


@pytest.mark.parametrize("bad", [
    [],
    [(-20 * PS, True), (20 * PS, True)],
    [(0.0, True), (0.0, False)],
    [(0.0, True), (float("nan"), True)],
    [(0.0, 1)],
])
def test_bad_results_raise(bad):
    with pytest.raises(MeasurementError):
        demux2.passing_window(bad)


# Waveform measurements

def test_words_are_read_back_from_waveforms():
    decisions = demux2.sampler_decisions(40)
    words = aligned_words(decisions, 1, demux2.WORDS + 1)
    captured, edges = demux2.capture_words(demux_waves(words), VDD)
    assert edges.size >= demux2.WORDS
    assert np.array_equal(captured[:demux2.WORDS], words[:demux2.WORDS])


def test_a_late_change_reads_as_no_level():
    decisions = demux2.sampler_decisions(40)
    words = aligned_words(decisions, 1, demux2.WORDS + 1)
    waves = demux_waves(words)
    time = waves["time"]
    first = first_rise(140 * PS)
    late = (time > first + 0.7 * PERIOD) & (time < first + PERIOD)
    waves["q9"] = np.where(late, VDD - waves["q9"], waves["q9"])
    captured, _ = demux2.capture_words(waves, VDD)
    assert captured[0, 9] == -1
    assert np.count_nonzero(captured == -1) == 1


def test_missing_clock_raises():
    decisions = demux2.sampler_decisions(40)
    waves = demux_waves(aligned_words(decisions, 0, demux2.WORDS + 1))
    waves["clk2g"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError):
        demux2.capture_words(waves, VDD)


def test_delays_and_supply_of_known_waveforms():
    decisions = demux2.sampler_decisions(40)
    waves = demux_waves(aligned_words(decisions, 0, demux2.WORDS + 1), clock_delay=40 * PS, output_delay=25 * PS)
    divider, output, supply = demux2.timing(waves, VDD)
    assert divider / PS == pytest.approx(40, abs=0.5)
    assert output / PS == pytest.approx(25, abs=0.5)
    assert supply == pytest.approx(120e-6, rel=1e-6)


def test_delay_with_no_edges_raises():
    with pytest.raises(MeasurementError):
        demux2.mean_delay([1e-9], [0.5e-9], 100 * PS)


# Clock path

CLOCK_PERIOD = demux2.CYCLE


def clock_edges(first_rise, duty, cycles=6, period=CLOCK_PERIOD):
    rising = first_rise + period * np.arange(cycles)
    return rising, rising + duty * period


def phase_rises(skews, cycles=6, start=300 * PS):
    """Return the rises of eight phases, phase k late by skews[k] from its place."""
    return [start + phase * CLOCK_PERIOD / demux2.PHASES + skew + CLOCK_PERIOD * np.arange(cycles)
            for phase, skew in enumerate(skews)]


@pytest.mark.parametrize("duty", [0.4, 0.5, 0.6])
def test_duty_cycle_of_known_clocks(duty):
    rising, falling = clock_edges(100 * PS, duty)
    assert demux2.duty_cycle(rising, falling, CLOCK_PERIOD) == pytest.approx(duty, abs=1e-9)


def test_swapped_edges_give_the_complement():
    rising, falling = clock_edges(100 * PS, 0.4)
    assert demux2.duty_cycle(falling, rising + CLOCK_PERIOD, CLOCK_PERIOD) == pytest.approx(0.6, abs=1e-9)


def test_duty_cycle_with_a_missing_fall_raises():
    rising, falling = clock_edges(100 * PS, 0.45)
    with pytest.raises(MeasurementError):
        demux2.duty_cycle(rising, np.delete(falling, 2), CLOCK_PERIOD)


def test_duty_cycle_with_a_missing_rise_raises():
    rising, falling = clock_edges(100 * PS, 0.45)
    with pytest.raises(MeasurementError):
        demux2.duty_cycle(np.delete(rising, 3), falling, CLOCK_PERIOD)


def test_duty_cycle_with_one_rise_raises():
    with pytest.raises(MeasurementError):
        demux2.duty_cycle([100 * PS], [200 * PS], CLOCK_PERIOD)


def test_phase_errors_of_known_skews():
    skews = np.array([0, 0, 0, 2, 0, 0, -3, 0]) * PS
    errors = demux2.phase_errors(phase_rises(skews), CLOCK_PERIOD)
    assert errors / PS == pytest.approx((skews - skews.mean()) / PS, abs=1e-6)
    assert errors[3] > 0 > errors[6]


def test_common_delay_is_removed():
    errors = demux2.phase_errors(phase_rises(np.full(8, 7 * PS)), CLOCK_PERIOD)
    assert np.abs(errors).max() < 1e-15


def test_swapped_phases_raise():
    rises = phase_rises(np.zeros(8))
    rises[2], rises[3] = rises[3], rises[2]
    with pytest.raises(MeasurementError):
        demux2.phase_errors(rises, CLOCK_PERIOD)


def test_a_missing_phase_edge_raises():
    rises = phase_rises(np.zeros(8))
    rises[4] = np.delete(rises[4], 2)
    with pytest.raises(MeasurementError):
        demux2.phase_errors(rises, CLOCK_PERIOD)


def test_a_phase_with_no_edge_raises():
    rises = phase_rises(np.zeros(8))
    rises[7] = np.array([])
    with pytest.raises(MeasurementError):
        demux2.phase_errors(rises, CLOCK_PERIOD)


def test_an_extra_edge_raises():
    rises = phase_rises(np.zeros(8))
    rises[1] = np.sort(np.append(rises[1], rises[1][2] + 3 * PS))
    with pytest.raises(MeasurementError):
        demux2.phase_errors(rises, CLOCK_PERIOD)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    duties = np.array([0.47, 0.52, 0.50, 0.49])[::order]
    errors = np.array([0.5, -2.5, 1.0, 2.0])[::order] * PS
    lowest, highest, worst = demux2.clock_summary(duties, errors)
    assert (lowest, highest) == pytest.approx((0.47, 0.52))
    assert worst / PS == pytest.approx(2.5)


@pytest.mark.parametrize("duties, errors", [([], [0.0]), ([0.5], []), ([np.nan], [0.0]), ([0.5], [np.inf])])
def test_summary_of_bad_figures_raises(duties, errors):
    with pytest.raises(MeasurementError):
        demux2.clock_summary(duties, errors)


def test_clock_figures_from_waveforms():
    time = np.arange(0, 3e-9, 0.25 * PS)
    skews = np.array([0, 1.5, 0, 0, -2, 0, 0, 0]) * PS
    duties = [0.5, 0.5, 0.46, 0.5, 0.5, 0.5, 0.5, 0.54]
    clocks = [square(time, 100 * PS + phase * CLOCK_PERIOD / 8 + skew, CLOCK_PERIOD, duty=duty)
              for phase, (skew, duty) in enumerate(zip(skews, duties))]
    measured, errors = demux2.clock_figures(time, clocks, VDD, CLOCK_PERIOD, 1e-9)
    assert measured == pytest.approx(duties, abs=2e-4)
    assert errors / PS == pytest.approx((skews - skews.mean()) / PS, abs=0.01)


def test_clock_figures_of_a_stopped_clock_raise():
    time = np.arange(0, 3e-9, 0.25 * PS)
    clocks = [square(time, 100 * PS + phase * CLOCK_PERIOD / 8, CLOCK_PERIOD) for phase in range(8)]
    clocks[6] = np.where(time > 2e-9, 0.0, clocks[6])
    with pytest.raises(MeasurementError):
        demux2.clock_figures(time, clocks, VDD, CLOCK_PERIOD, 1e-9)


def test_clock_figures_after_the_end_raise():
    time = np.arange(0, 1e-9, 0.25 * PS)
    clocks = [square(time, 100 * PS, CLOCK_PERIOD) for _ in range(8)]
    with pytest.raises(MeasurementError):
        demux2.clock_figures(time, clocks, VDD, CLOCK_PERIOD, 2e-9)


# Clock path deck

def clock_path_text(tmp_path, cells):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    env = {"header": tmp_path / "header.spice", "netlist": netlist, "vdd": VDD}
    deck, clocks, missing = demux2.clock_path_deck(env, tmp_path)
    return deck.read_text(), clocks, missing


def test_clock_path_deck_drives_the_lane_loads(tmp_path):
    text, clocks, missing = clock_path_text(tmp_path, ["cml2cmos", "div2", "demux2"])
    check_operating_point(text)
    assert "set num_threads=1" in text
    assert missing == ["clk_buf", "sampler", "bias"]
    assert clocks == [f"clk{phase}" for phase in range(8)]
    for phase in range(8):
        assert f"xconv{phase} buf{phase}p buf{phase}n clk{phase} vdd vss cml2cmos" in text
        assert f" clk{phase} " in next(line for line in text.splitlines() if line.startswith(f"xs{phase} "))
    assert any(line.startswith("xdiv clk0 clk4 ") for line in text.splitlines())
    assert any(line.startswith("xdmx ") and line.endswith(" demux2") for line in text.splitlines())


def test_clock_path_phases_are_45_degrees_apart(tmp_path):
    text, _, _ = clock_path_text(tmp_path, ["cml2cmos", "div2", "demux2"])
    sources = [line for line in text.splitlines() if line.startswith("Vring") and line.split()[0].endswith("p")]
    degrees = [float(line.rstrip(")").split()[-1]) for line in sources]
    assert degrees == [0, 315, 270, 225, 180, 135, 90, 45]


def test_clock_path_includes_only_the_leaves_the_netlist_lacks(tmp_path):
    text, _, missing = clock_path_text(tmp_path, ["cml2cmos", "div2", "demux2", "clk_buf", "sampler", "bias"])
    assert missing == []
    assert "circuits" not in text


def test_clock_figures_with_rises_on_the_window_ends():
    time = np.arange(0.5 * PS, 3e-9, 1 * PS)
    clocks = [square(time, 1.5e-9 + 0.1 * PS + phase * CLOCK_PERIOD / 8 - 2 * CLOCK_PERIOD, CLOCK_PERIOD)
              for phase in range(8)]
    duties, errors = demux2.clock_figures(time, clocks, VDD, CLOCK_PERIOD, 1.5e-9)
    assert duties == pytest.approx(np.full(8, 0.5), abs=2e-4)
    assert np.abs(errors).max() < 0.01 * PS


# Sampler decisions

def generator_rows(count):
    """Step the decision generator's logic as the deck wires it, from its seed."""
    masks = demux2.prbs_masks(demux2.PHASES)
    state = tx.prbs7(demux2.PRBS_LENGTH)
    rows = []
    for _ in range(count):
        values = [sum(state[bit] for bit in range(7) if mask >> bit & 1) % 2 for mask in masks]
        rows.append(state + values[:1])
        state = values[1:]
    return np.array(rows)


def test_generator_logic_gives_the_sampler_decisions():
    print("the generator's register and gates step through 300 rows of the sampler decisions")
    assert np.array_equal(generator_rows(300), demux2.sampler_decisions(300))


def test_masks_of_known_bits():
    print("bits 7, 13 and 14 of PRBS7 are b0^b1, b0^b1^b6 and b0^b2")
    masks = demux2.prbs_masks(8)
    assert masks[0] == 0b0000011
    assert masks[6] == 0b1000011
    assert masks[7] == 0b0000101


def deck_lines(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def test_decision_deck_wires_the_generator():
    print("the deck's register, gates and captures follow the masks, phase 0 taking the next row")
    text = "\n".join(demux2.decision_lines(VDD))
    seed = tx.prbs7(7)
    rows = {fields[0]: fields for fields in deck_lines(text, "Arow")}
    for bit in range(7):
        assert rows[f"Arow{bit}"][1:6] == [f"next{bit}", "phase0", "NULL", "NULL", f"row{bit}"]
        assert rows[f"Arow{bit}"][-1] == ("decision_high" if seed[bit] else "decision_low")
    gates = {fields[-2]: fields for fields in deck_lines(text, "Agate_")}
    for index, mask in enumerate(demux2.prbs_masks(8)):
        output = "row7" if index == 0 else f"next{index - 1}"
        inputs = " ".join(gates[output][1:-2]).strip("[]").split()
        assert inputs == [f"row{bit}" for bit in range(7) if mask >> bit & 1]
        assert len(inputs) >= 2
    captures = {fields[0]: fields[1:6] for fields in deck_lines(text, "Acapture")}
    assert captures["Acapture0"] == ["next0", "phase0", "NULL", "NULL", "bit0"]
    for phase in range(1, 8):
        assert captures[f"Acapture{phase}"] == [f"row{phase}", f"phase{phase}", "NULL", "NULL", f"bit{phase}"]
    for phase in range(8):
        assert f"Rd{phase} d{phase}_source d{phase} 1000" in text


def test_decisions_launch_a_latch_delay_after_half_the_supply():
    print("a decision's edge is centred 30 ps after its phase crosses half the supply")
    text = "\n".join(demux2.decision_lines(VDD))
    threshold = next(line for line in text.splitlines() if "adc_bridge" in line)
    assert "in_low=0.35 " in threshold and "in_high=0.35 " in threshold
    capture = next(line for line in text.splitlines() if line.startswith(".model decision_capture"))
    delay = float(capture.split("clk_delay=")[1].split()[0])
    total = delay + demux2.THRESHOLD_DELAY + demux2.LOGIC_DELAY + demux2.EDGE / 2
    assert total / PS == pytest.approx(demux2.LATCH_DELAY / PS)
    output = next(line for line in text.splitlines() if "dac_bridge" in line)
    assert "t_rise=1.5e-11" in output and "out_high=0.7" in output


# Ring period

def test_period_of_a_known_clock():
    print("a 251.3 ps clock reads 251.3 ps")
    time = np.arange(0, 3e-9, 0.5 * PS)
    clock = square(time, 37 * PS, 251.3 * PS)
    assert demux2.clock_period(time, clock, VDD, 1e-9) / PS == pytest.approx(251.3, abs=0.01)


def test_period_ignores_edges_before_the_start():
    print("a 200 ps start before the window does not move a 250 ps period")
    time = np.arange(0, 3e-9, 0.5 * PS)
    clock = np.where(time < 0.8e-9, square(time, 10 * PS, 200 * PS), square(time, 10 * PS, 250 * PS))
    assert demux2.clock_period(time, clock, VDD, 1e-9) / PS == pytest.approx(250, abs=0.01)


def test_period_with_a_missing_rise_raises():
    print("a clock with a missing rise fails")
    time = np.arange(0, 3e-9, 0.5 * PS)
    clock = square(time, 10 * PS, 250 * PS)
    clock[(time > 1.7e-9) & (time < 1.95e-9)] = 0.0
    with pytest.raises(MeasurementError):
        demux2.clock_period(time, clock, VDD, 1e-9)


@pytest.mark.parametrize("start", [2.9e-9, 3.5e-9])
def test_period_with_too_few_rises_raises(start):
    print("a window with fewer than three rises fails")
    time = np.arange(0, 3e-9, 0.5 * PS)
    with pytest.raises(MeasurementError):
        demux2.clock_period(time, square(time, 10 * PS, 250 * PS), VDD, start)


def test_period_of_a_garbled_clock_raises():
    print("a clock with a NaN sample fails")
    time = np.arange(0, 3e-9, 0.5 * PS)
    clock = square(time, 10 * PS, 250 * PS)
    clock[4000] = np.nan
    with pytest.raises(MeasurementError):
        demux2.clock_period(time, clock, VDD, 1e-9)


# Divider clocks

def test_divider_delays_of_known_offsets():
    print("offsets and divider states map to their delays behind clk0")
    period = 251 * PS
    assert demux2.divider_delay(30 * PS, 0) == pytest.approx(30 * PS)
    assert demux2.divider_delay(30 * PS, 0, period) == pytest.approx(30 * PS)
    assert demux2.divider_delay(-60 * PS, 0, period) == pytest.approx(191 * PS)
    assert demux2.divider_delay(0.0, 1, period) == pytest.approx(251 * PS)
    assert demux2.divider_delay(-30 * PS, 1, period) == pytest.approx(472 * PS)


@pytest.mark.parametrize("offset, state, period", [
    (-30 * PS, 0, None),
    (0.0, 1, None),
    (0.0, 2, 250 * PS),
    (130 * PS, 0, 250 * PS),
    (-125 * PS, 0, 250 * PS),
    (float("nan"), 0, 250 * PS),
    (-30 * PS, 0, -250 * PS),
])
def test_bad_divider_delays_raise(offset, state, period):
    print("a delay that needs a missing period, a bad state or too large an offset fails")
    with pytest.raises(MeasurementError):
        demux2.divider_delay(offset, state, period)


def test_nominal_divider_clocks_copy_clk0_and_clk4():
    print("the nominal run copies clk0 and clk4 to the divider")
    assert demux2.divider_clock_lines(0.0) == ["Edivider_clk divider_clk vss clk0 vss 1",
                                               "Edivider_clkb divider_clkb vss clk4 vss 1"]


def test_moved_divider_clocks_replay_the_nominal_run():
    print("a moved run replays the nominal clocks at its delay")
    lines = demux2.divider_clock_lines(205.03 * PS, "divider_clocks.txt")
    model = lines[0].split()
    assert model[:3] == [".model", "divider_replay", "filesource"]
    assert 'file="divider_clocks.txt"' in model
    assert "timeoffset=2.050300e-10" in model and "amplscale=[1" in model
    assert lines[1] == "Adivider_clocks %vd([divider_clk vss divider_clkb vss]) divider_replay"


@pytest.mark.parametrize("delay, replay", [(42.5 * PS, None), (-1 * PS, "divider_clocks.txt"),
                                           (float("nan"), "divider_clocks.txt")])
def test_divider_clocks_without_a_replay_or_with_a_bad_delay_raise(delay, replay):
    print("a moved run without a replay, or a negative delay, fails")
    with pytest.raises(MeasurementError):
        demux2.divider_clock_lines(delay, replay)


def replay_waves():
    time = np.arange(0, 2e-9, 0.5 * PS)
    return {"time": time, "clk0": square(time, 30 * PS, CLOCK_PERIOD), "clk4": square(time, 155 * PS, CLOCK_PERIOD)}


def test_replay_holds_time_clk0_and_clk4_in_order():
    print("the replay file holds time, clk0 and clk4 in that order")
    waves = replay_waves()
    rows = np.array([[float(value) for value in line.split()] for line in demux2.replay_text(waves).splitlines()])
    assert rows.shape == (waves["time"].size, 3)
    assert rows[:, 0] == pytest.approx(waves["time"], abs=1e-20)
    assert rows[:, 1] == pytest.approx(waves["clk0"], abs=1e-6)
    assert rows[:, 2] == pytest.approx(waves["clk4"], abs=1e-6)


@pytest.mark.parametrize("change", ["nan", "short", "reversed", "late start", "one point"])
def test_garbled_replay_raises(change):
    print("a garbled nominal run gives no replay")
    waves = replay_waves()
    if change == "nan":
        waves["clk4"][100] = np.nan
    elif change == "short":
        waves["clk0"] = waves["clk0"][:-1]
    elif change == "reversed":
        waves["time"] = waves["time"].copy()
        waves["time"][[10, 11]] = waves["time"][[11, 10]]
    elif change == "late start":
        waves["time"] = waves["time"] + 1 * PS
    else:
        waves = {key: value[:1] for key, value in waves.items()}
    with pytest.raises(MeasurementError):
        demux2.replay_text(waves)


def test_tracking_error_of_a_known_shift():
    print("a clk0 0.3 ps late reads 0.3 ps either way round")
    reference = replay_waves()
    later = dict(reference, clk0=square(reference["time"], 30.3 * PS, CLOCK_PERIOD))
    assert demux2.tracking_error(reference, later, VDD, 0.5e-9) / PS == pytest.approx(0.3, abs=0.01)
    assert demux2.tracking_error(later, reference, VDD, 0.5e-9) / PS == pytest.approx(0.3, abs=0.01)
    assert demux2.tracking_error(reference, reference, VDD, 0.5e-9) == 0.0


def test_tracking_error_of_a_missing_rise_raises():
    print("a clk0 that stops fails")
    reference = replay_waves()
    broken = dict(reference, clk0=np.where(reference["time"] > 1.5e-9, 0.0, reference["clk0"]))
    with pytest.raises(MeasurementError):
        demux2.tracking_error(reference, broken, VDD, 0.5e-9)


# Ring code

@pytest.mark.parametrize("wanted", [(23, 40), (31, 200), (8, 3), (16, 119)])
def test_law_code_lands_where_the_law_puts_the_target(wanted):
    print("a ring that follows the law lands on the code that makes 4 GHz")
    frequency = 4e9 * dco_runs.relative_period(wanted) / dco_runs.relative_period((31, 0))
    assert demux2.law_code((31, 0), frequency) == wanted
    scale = dco_runs.relative_period((31, 0)) / dco_runs.relative_period((5, 77))
    assert demux2.law_code((5, 77), frequency * scale) == wanted


def test_law_code_takes_the_highest_band_below_the_target():
    print("the band whose fine 0 lies just below the target is taken")
    low = 5e9 / dco_runs.relative_period((20, 0))
    assert demux2.law_code((20, 0), low, target=low * 1.0001) == (20, 0)
    band, fine = demux2.law_code((20, 0), low, target=low * 0.9999)
    assert band == 19 and fine > 100


@pytest.mark.parametrize("frequency, code", [(1e9, (31, 255)), (20e9, (0, 0))])
def test_law_code_stops_at_the_rails(frequency, code):
    print("a ring too slow or too fast for any code ends on a rail")
    assert demux2.law_code((16, 128), frequency) == code


@pytest.mark.parametrize("frequency", [0.0, -4e9, float("nan")])
def test_law_code_of_a_stopped_ring_raises(frequency):
    print("a stopped ring gives no code")
    with pytest.raises(MeasurementError):
        demux2.law_code((16, 128), frequency)


def test_next_code_steps_fine_by_the_law_from_one_run():
    print("one run 10 codes slow or fast moves fine by 10")
    frequency = 4e9 * (1 - 10 * dco_runs.PERIOD_PER_CODE / dco_runs.relative_period((20, 50)))
    assert demux2.next_code({(20, 50): frequency}) == (20, 60)
    assert demux2.next_code({(20, 50): 4e9 ** 2 / frequency}) == (20, 40)


def test_next_code_steps_fine_between_two_runs():
    print("two runs either side of the target, in both orders, put fine between them")
    periods = {40: 251.0 * PS, 60: 249.0 * PS}
    runs = {(20, fine): 1 / period for fine, period in periods.items()}
    assert demux2.next_code(runs) == (20, 50)
    assert demux2.next_code(dict(reversed(list(runs.items())))) == (20, 50)
    runs = {(20, fine): 1 / period for fine, period in {40: 252.0 * PS, 60: 251.0 * PS}.items()}
    assert demux2.next_code(runs) == (20, 80)


def test_next_code_keeps_the_two_runs_nearest_the_target():
    print("a far run of the band is left out of the step")
    runs = {(20, 0): 1 / (262 * PS), (20, 60): 1 / (249 * PS), (20, 40): 1 / (251 * PS)}
    assert demux2.next_code(runs) == (20, 50)


def test_next_code_leaves_a_band_that_cannot_reach_the_target():
    print("a band whose top fine is too slow gives way to the law's band")
    runs = {(20, 200): 1 / (262 * PS)}
    assert demux2.next_code(runs) == demux2.law_code((20, 200), 1 / (262 * PS))
    assert demux2.next_code(runs)[0] > 20


def test_next_code_follows_the_latest_band():
    print("the latest run's band is kept")
    runs = {(16, 128): 3.5e9, (21, 100): 3.99e9}
    assert demux2.next_code(runs)[0] == 21


@pytest.mark.parametrize("runs", [{}, {(20, 40): 0.0}, {(20, 40): 4e9, (20, 60): 3.9e9}])
def test_bad_ring_runs_raise(runs):
    print("no run, a stopped ring or a band that slows with fine fails")
    with pytest.raises(MeasurementError):
        demux2.next_code(runs)


def fake_ring(monkeypatch, frequency_of):
    runs = []

    def run_ring(env, code, ring_state=None):
        runs.append((code, ring_state))
        return frequency_of(code), {"after": code}

    monkeypatch.setattr(demux2, "run_ring", run_ring)
    return runs


def test_code_search_follows_a_ring_off_the_law(monkeypatch):
    print("the search comes within 0.1% of 4 GHz on a ring off the law")
    # The ring's fine step is 15% steeper than the law's and its band step 10% shallower
    def frequency_of(code):
        return 5.3e9 / (1 + 0.038 * (31 - code[0]) - 0.0004 * code[1])

    runs = fake_ring(monkeypatch, frequency_of)
    code, frequency, state = demux2.find_code({})
    assert abs(frequency / 4e9 - 1) <= demux2.RING_TOLERANCE
    assert frequency == frequency_of(code)
    assert state == {"after": code}
    assert runs[0] == (demux2.FIRST_CODE, None)
    assert all(runs[index][1] == {"after": runs[index - 1][0]} for index in range(1, len(runs)))
    assert len(runs) <= demux2.RING_ATTEMPTS


def test_code_search_of_a_ring_that_cannot_reach_4_ghz_raises(monkeypatch):
    print("a ring that cannot reach 4 GHz fails the search")
    fake_ring(monkeypatch, lambda code: 3.5e9 * (1 + 0.0001 * code[1]))
    with pytest.raises(MeasurementError, match="no code came within"):
        demux2.find_code({})


# Window and ring decks

CELLS = ("bias", "clk_buf", "cml2cmos", "demux2", "div2", "sampler")


def lane_env(tmp_path, cells=CELLS):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in cells))
    return {"header": tmp_path / "header.spice", "netlist": netlist, "vdd": VDD, "dir": tmp_path}


def source_nodes(text):
    """Return the nodes of every independent or controlled source and behavioural element."""
    nodes = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "VvIiEeBbGgHhFf":
            nodes.update(fields[1:3])
    return nodes


def test_window_deck_clocks_the_demux_from_the_clock_generator(tmp_path):
    print("the window deck clocks the demux from clockgen with no ideal clock")
    env = lane_env(tmp_path)
    deck, vectors = demux2.write_deck(env, tmp_path, "window", (23, 40), 0.0)
    text = deck.read_text()
    lines = text.splitlines()
    check_operating_point(text)
    assert "set num_threads=1" in text
    assert ".include " + str(ROOT / "circuits" / "dco_stage.sp") in lines
    assert ".include " + str(ROOT / "circuits" / "clockgen.sp") in lines
    assert demux2.BIAS_INSTANCE in lines
    clock_generator = next(line for line in lines if line.startswith("xclk "))
    assert clock_generator.split() == ["xclk", "nclk", "band4", "band3", "band2", "band1", "band0",
                                       *(f"fine{bit}" for bit in range(7, -1, -1)),
                                       *(f"clk{phase}" for phase in range(7, -1, -1)), "vdd", "vss", "clockgen"]
    assert any(line.startswith(".ic v(xclk.o0p)=") for line in lines)
    assert not any(clock in source_nodes(text) for clock in (f"clk{phase}" for phase in range(8)))
    assert "pulse" not in text.lower()
    touching = {line.split()[0] for line in lines
                if not line.startswith(("*", ".")) and set(line.replace("[", " ").replace("]", " ").split())
                & {f"clk{phase}" for phase in range(8)}}
    assert {name for name in touching if not name.startswith("Nload")} == {
        "xclk", "xdemux", "Athreshold", "Edivider_clk", "Edivider_clkb"}
    demux = next(line for line in lines if line.startswith("xdemux "))
    assert demux.split()[9:18] == [*(f"clk{phase}" for phase in range(7, -1, -1)), "clk2g"]
    assert "xdivider divider_clk divider_clkb clk2g clk2gb vdd_divider vss div2" in lines
    assert vectors[:4] == ["clk0", "clk4", "divider_clk", "clk2g"]
    assert "Edivider_clk divider_clk vss clk0 vss 1" in lines


def gate_fins(text, clock):
    """Return the gate fins that the load lines hang on a clock, by flavour and rail."""
    fins = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Nload") and fields[2] == clock:
            count = int(next(field for field in fields if field.startswith("m=")).split("=")[1])
            nfin = int(next(field for field in fields if field.startswith("nfin=")).split("=")[1])
            key = (fields[5], fields[1])
            fins[key] = fins.get(key, 0) + count * nfin
    return fins


def test_window_deck_loads_the_clocks_with_the_samplers_and_the_divider(tmp_path):
    print("each clock carries a sampler's gates, and clk0 and clk4 the divider's")
    env = lane_env(tmp_path)
    text = demux2.write_deck(env, tmp_path, "window", (23, 40), 0.0)[0].read_text()
    sampler = {("nmos_lvt", "vss"): 32, ("pmos_lvt", "vdd"): 24}
    for phase in (1, 2, 3, 5, 6, 7):
        assert gate_fins(text, f"clk{phase}") == sampler
    # div2 takes 12 PMOS and 12 NMOS gate fins on each of its clocks
    assert gate_fins(text, "clk0") == {("nmos_lvt", "vss"): 44, ("pmos_lvt", "vdd"): 36}
    assert gate_fins(text, "clk4") == {("nmos_lvt", "vss"): 44, ("pmos_lvt", "vdd"): 36}


def test_window_deck_delays_the_divider_and_its_supply(tmp_path):
    print("a moved run delays the divider's clocks and supply alike")
    env = lane_env(tmp_path)
    text = demux2.write_deck(env, tmp_path, "window", (23, 40), 191 * PS, replay="divider_clocks.txt")[0].read_text()
    lines = text.splitlines()
    assert "Adivider_clocks %vd([divider_clk vss divider_clkb vss]) divider_replay" in lines
    assert "timeoffset=1.910000e-10" in text
    assert not any(line.startswith("Edivider") for line in lines)
    assert "Vdivider vdd_divider vss pwl(0.000p 0 191.000p 0 241.000p 0.7)" in lines
    assert "Vdemux vdd_demux vss pwl(0.000p 0 50.000p 0.7)" in lines


def test_window_deck_starts_the_ring_from_a_given_state(tmp_path):
    print("the ring starts from the state it is given")
    env = lane_env(tmp_path)
    state = {f"o{stage}{side}": 0.4 + 0.01 * stage + (0.05 if side == "p" else 0)
             for stage in range(4) for side in "pn"}
    text = demux2.write_deck(env, tmp_path, "window", (23, 40), 0.0, state)[0].read_text()
    assert ".ic v(xclk.o2p)=0.4700 v(xclk.o2n)=0.4200" in text.splitlines()


def test_ring_deck_runs_the_clock_generator_with_every_lane_gate(tmp_path):
    print("the ring deck holds clockgen, the code and every lane gate")
    env = lane_env(tmp_path)
    deck, name = demux2.ring_deck(env, tmp_path, (12, 7))
    text = deck.read_text()
    check_operating_point(text)
    assert name == "ring_b12_f007"
    assert "Vband3 band3 vss 0.7" in text and "Vband2 band2 vss 0" in text and "Vfine0 fine0 vss 0.7" in text
    assert not any(line.startswith(("xdemux", "xdivider", "A")) for line in text.splitlines())
    # Every phase carries a sampler and 12 PMOS and 12 NMOS gate fins of the demux or the divider
    for phase in range(8):
        assert gate_fins(text, f"clk{phase}") == {("nmos_lvt", "vss"): 44, ("pmos_lvt", "vdd"): 36}
    assert 'echo "state o3n = $&state_value"' in text
    assert f"wrdata {name}.txt v(clk0)" in text


def test_bias_net_of_the_clock_path_is_named_once(tmp_path, monkeypatch):
    print("a new clock bias net reaches both the window deck and the clock path")
    monkeypatch.setattr(demux2, "CLOCK_BIAS", "cbias")
    env = lane_env(tmp_path)
    window = demux2.write_deck(env, tmp_path, "window", (23, 40), 0.0)[0].read_text()
    assert next(line for line in window.splitlines() if line.startswith("xclk ")).split()[1] == "cbias"
    path = demux2.clock_path_deck(env, tmp_path)[0].read_text()
    buffers = [line.split() for line in path.splitlines() if line.startswith("xbuf")]
    assert len(buffers) == 8 and all(fields[5] == "cbias" for fields in buffers)


def test_leaves_missing_from_the_netlist_come_from_circuits(tmp_path):
    print("leaves that the netlist lacks come from circuits/")
    env = lane_env(tmp_path, ("demux2", "div2", "cml2cmos"))
    files, missing = demux2.cell_files(env, demux2.WINDOW_LEAVES)
    assert missing == ["dco_stage", "clk_buf", "bias", "sampler"]
    assert files[0] == env["netlist"]
    assert files[-2:] == [ROOT / "circuits" / "dco.sp", ROOT / "circuits" / "clockgen.sp"]
    assert ROOT / "circuits" / "sampler.sp" in files


# Ring runs

def ring_runs(tmp_path, monkeypatch, failing_log):
    """Run run_ring from a warm state with decks that fail while warm, and return the states they started from."""
    starts = []

    def deck(env, folder, code, ring_state=None):
        starts.append(ring_state)
        return tmp_path / "ring_b31_f082.sp", "ring_b31_f082"

    def run(deck, folder, stop_time=None):
        if starts[-1] is not None:
            (tmp_path / "ring_b31_f082.log").write_text(failing_log)
            raise demux2.ngspice.SimulationError(f"ngspice exited 1 on {deck}")
        return "state o0p = 0.66\n"

    monkeypatch.setattr(demux2, "ring_deck", deck)
    monkeypatch.setattr(demux2.ngspice, "run", run)
    monkeypatch.setattr(demux2, "read_wrdata", lambda path, names: {"time": None, "clk0": None})
    monkeypatch.setattr(demux2, "clock_period", lambda *arguments: 250e-12)
    monkeypatch.setattr(demux2.dco_deck, "read_state", lambda *arguments: {"o0p": 0.66})
    frequency, state = demux2.run_ring({"dir": tmp_path, "vdd": VDD}, (31, 82), {"o0p": 0.5})
    return starts, frequency, state


def test_warm_ring_without_operating_point_starts_cold(tmp_path, monkeypatch):
    print("a warm ring run whose operating point fails runs again from the cold start")
    log = "Warning: source stepping failed\nError: " + demux2.NO_OPERATING_POINT + ".\n"
    starts, frequency, state = ring_runs(tmp_path, monkeypatch, log)
    assert starts == [{"o0p": 0.5}, None]
    assert frequency == pytest.approx(4e9)
    assert state == {"o0p": 0.66}


def test_warm_ring_with_another_failure_raises(tmp_path, monkeypatch):
    print("a warm ring run that stops on a time step is not run again")
    log = "doAnalyses: TRAN:  Timestep too small; time = 1.7e-10\n"
    with pytest.raises(demux2.ngspice.SimulationError):
        ring_runs(tmp_path, monkeypatch, log)
