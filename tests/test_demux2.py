"""Demux bench measurement tests."""

import numpy as np

from model import tx
import pytest

from benches import demux2
from model.measure import MeasurementError

PS = 1e-12
VDD = 0.7
PERIOD = 2 * demux2.CYCLE


# Synthetic waveforms

def square(time, first_rise, period, edge=10 * PS):
    """Return a rail-to-rail clock with linear edges."""
    phase = np.mod(time - first_rise + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    level = np.where(phase < period / 2, rising, 1 - falling)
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
