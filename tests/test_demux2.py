"""Demux bench measurement tests."""

import numpy as np

from model import tx
import pytest

from benches import demux2
from model.measure import MeasurementError
from tests.deck_checks import check_operating_point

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
