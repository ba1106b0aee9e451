"""Lane measurement tests."""

import pathlib

import numpy as np
import pytest

from benches import measure
from model import tx
from benches.measure import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
UI = 62.5e-12
PS = 1e-12


# Signal helpers

def prbs7(count):
    return np.array(tx.prbs7(count), dtype=np.int8)


def ramps(time, changes, initial, high=0.7, rise=15 * PS):
    """Piecewise-linear logic waveform that ramps to each (time, bit) in changes over `rise`."""
    points = [time[0]]
    levels = [initial * high]
    for at, bit in changes:
        points += [at, at + rise]
        levels += [levels[-1], bit * high]
    points.append(time[-1])
    levels.append(levels[-1])
    return np.interp(time, points, levels)


def nrz(bits, amplitude, jitter, rise):
    """Breakpoints of a differential NRZ waveform whose boundary k moves by +jitter (k even) or -jitter (k odd)."""
    levels = np.where(bits == 1, amplitude, -amplitude)
    points = [-4 * UI]
    values = [levels[0]]
    for k in range(1, bits.size):
        if bits[k] == bits[k - 1]:
            continue
        boundary = k * UI + (jitter if k % 2 == 0 else -jitter)
        points += [boundary - rise / 2, boundary + rise / 2]
        values += [levels[k - 1], levels[k]]
    points.append((bits.size + 4) * UI)
    values.append(levels[-1])
    return np.array(points), np.array(values)


# Waveform file

def test_read_wrdata_three_vectors():
    vectors = measure.read_wrdata(CASES / "wrdata_three_vectors.txt", ["v(outp)", "v(outn)", "i(vdd)"])
    assert sorted(vectors) == ["i(vdd)", "time", "v(outn)", "v(outp)"]
    np.testing.assert_allclose(vectors["time"], [0, 1e-12, 2e-12, 2.5e-12, 4e-12, 5e-12], rtol=0, atol=1e-24)
    np.testing.assert_allclose(vectors["v(outp)"], [0.45, 0.47, 0.52, 0.55, 0.58, 0.6])
    np.testing.assert_allclose(vectors["v(outn)"], [0.45, 0.43, 0.38, 0.35, 0.32, 0.3])
    assert vectors["i(vdd)"][3] == pytest.approx(-1.5e-3)


def test_read_wrdata_wrong_column_count():
    with pytest.raises(MeasurementError, match="columns"):
        measure.read_wrdata(CASES / "wrdata_three_vectors.txt", ["v(outp)", "v(outn)"])
    with pytest.raises(MeasurementError, match="columns"):
        measure.read_wrdata(CASES / "wrdata_three_vectors.txt", ["v(outp)", "v(outn)", "i(vdd)", "v(clk)"])


@pytest.mark.parametrize("name, message", [
    ("wrdata_short_row.txt", "columns"),
    ("wrdata_empty.txt", "rows"),
    ("wrdata_one_row.txt", "rows"),
    ("wrdata_nan_value.txt", "not finite"),
    ("wrdata_garbled_token.txt", "non-numeric"),
    ("wrdata_vector_names.txt", "non-numeric"),
    ("wrdata_time_reversed.txt", "not increasing"),
    ("wrdata_time_repeated.txt", "not increasing"),
    ("wrdata_time_columns_differ.txt", "time column"),
    ("wrdata_missing.txt", "no such file"),
])
def test_read_wrdata_rejects_bad_file(name, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(CASES / name, ["v(outp)", "v(outn)", "i(vdd)"])


# Edges

def test_crossings_triangle():
    time = np.array([0, 10, 20, 30, 40]) * PS
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    np.testing.assert_allclose(measure.crossings(time, value, 0.25, +1), [2.5 * PS, 22.5 * PS])
    np.testing.assert_allclose(measure.crossings(time, value, 0.25, -1), [17.5 * PS, 37.5 * PS])
    np.testing.assert_allclose(measure.crossings(time, value, 0.75, +1), [7.5 * PS, 27.5 * PS])


def test_crossings_rejects_bad_input():
    time = np.array([0, 10, 20]) * PS
    with pytest.raises(MeasurementError):
        measure.crossings(time, [0.0, 1.0, 0.0], 0.5, 0)
    with pytest.raises(MeasurementError):
        measure.crossings(time, [0.0, 1.0], 0.5, +1)
    with pytest.raises(MeasurementError):
        measure.crossings(time[::-1], [0.0, 1.0, 0.0], 0.5, +1)


# Digital nets

ROWS = np.array([[1, 0], [0, 0], [1, 1], [0, 1], [1, 0]])


def clocked_nets(skip=None):
    time = np.arange(0, 3201) * PS
    clock_changes = []
    for k in range(6):
        if k != skip:
            clock_changes += [((100 + 500 * k) * PS, 1), ((350 + 500 * k) * PS, 0)]
    clock = ramps(time, clock_changes, 0)
    nets = []
    for column in range(ROWS.shape[1]):
        changes = [((120 + 500 * k) * PS, ROWS[k, column]) for k in range(ROWS.shape[0])]
        nets.append(ramps(time, changes, 0))
    return time, nets, clock


def test_sample_bits_before_next_edge():
    time, nets, clock = clocked_nets()
    np.testing.assert_array_equal(measure.sample_bits(time, nets, clock, 0.35), ROWS)


def test_sample_bits_just_after_edge_sees_previous_row():
    time, nets, clock = clocked_nets()
    previous = np.vstack([[0, 0], ROWS[:-1]])
    np.testing.assert_array_equal(measure.sample_bits(time, nets, clock, 0.35, fraction=0.01), previous)


def test_sample_bits_missing_clock_edge_fails():
    time, nets, clock = clocked_nets(skip=3)
    with pytest.raises(MeasurementError, match="clock period"):
        measure.sample_bits(time, nets, clock, 0.35)


def test_unpack_q_order():
    data = [[1, 0, 1, 1, 0, 0, 1, 0], [0, 1, 1, 1, 0, 1, 0, 0]]
    edges = [[0, 0, 1, 1, 1, 0, 0, 1], [1, 1, 0, 1, 0, 0, 1, 0]]
    samples = np.zeros((2, 16), dtype=np.int8)
    samples[:, 0::2] = data
    samples[:, 1::2] = edges
    data_stream, edge_stream = measure.unpack_q(samples)
    np.testing.assert_array_equal(data_stream, data[0] + data[1])
    np.testing.assert_array_equal(edge_stream, edges[0] + edges[1])


def test_unpack_q_rejects_bad_rows():
    with pytest.raises(MeasurementError):
        measure.unpack_q(np.zeros((2, 15)))
    with pytest.raises(MeasurementError):
        measure.unpack_q(np.full((2, 16), 2))


# Bit checks

def delayed(sent, lag, errors=()):
    if lag >= 0:
        received = np.concatenate([np.zeros(lag, dtype=np.int8), sent])
    else:
        received = sent[-lag:].copy()
    for index in errors:
        received[index] ^= 1
    return received


def test_compare_three_errors_at_known_lag():
    sent = prbs7(400)
    received = delayed(sent, 37, errors=[64 + 5, 64 + 60, 64 + 126])
    assert measure.compare(sent, received) == (3, 127, 37, 1)


def test_compare_negative_lag():
    sent = prbs7(400)
    received = delayed(sent, -20, errors=[70, 100, 150])
    assert measure.compare(sent, received) == (3, 127, -20, 1)


def test_compare_ignores_settling_bits():
    sent = prbs7(400)
    received = delayed(sent, 37, errors=[10, 40, 63])
    assert measure.compare(sent, received) == (0, 127, 37, 1)


def test_compare_inverted_lock_fails():
    sent = prbs7(400)
    received = 1 - delayed(sent, 37, errors=[64 + 5, 64 + 60, 64 + 126])
    assert measure.compare(sent, received) == (124, 127, 37, -1)


def test_compare_too_few_bits_fails():
    sent = prbs7(400)
    received = sent[:64 + 127]
    assert measure.compare(sent, received).errors == 0
    with pytest.raises(MeasurementError):
        measure.compare(sent, received[:-1])
    with pytest.raises(MeasurementError):
        measure.compare(sent[:126], sent)


def test_vote_balance_late_pattern():
    data = [0, 1, 1, 0, 0, 1]
    edges = [1, 0, 1, 1, 1, 0]
    votes = measure.vote_balance(data, edges)
    assert (votes.early, votes.late) == (1, 2)
    assert votes.balance == pytest.approx(-1 / 3)


def test_vote_balance_early_mirror():
    data = [0, 1, 1, 0, 0, 1]
    edges = [0, 0, 0, 1, 0, 0]
    votes = measure.vote_balance(data, edges)
    assert (votes.early, votes.late) == (2, 1)
    assert votes.balance == pytest.approx(1 / 3)


def test_vote_balance_without_transitions_fails():
    with pytest.raises(MeasurementError):
        measure.vote_balance([1, 1, 1, 1], [0, 0, 0, 0])
    with pytest.raises(MeasurementError):
        measure.vote_balance([0, 1, 0, 1], [0, 1])


# Eye

def jittered_eye(shift=0.0):
    bits = prbs7(127)
    time, diff = nrz(bits, amplitude=0.1, jitter=10 * PS, rise=20 * PS)
    centres = (np.arange(bits.size) + 0.5) * UI + shift
    return time, diff, centres, bits


def test_eye_of_jittered_nrz():
    time, diff, centres, bits = jittered_eye()
    result = measure.eye(time, diff, centres, bits)
    assert result.height == pytest.approx(0.2, abs=1e-9)
    assert result.width == pytest.approx(42.5 / 62.5, abs=1e-6)
    assert result.centre_offset == pytest.approx(0.0, abs=1e-15)


def test_eye_follows_sampling_shift():
    time, diff, centres, bits = jittered_eye(shift=5 * PS)
    result = measure.eye(time, diff, centres, bits)
    assert result.height == pytest.approx(0.2, abs=1e-9)
    assert result.width == pytest.approx(42.5 / 62.5, abs=1e-6)
    assert result.centre_offset == pytest.approx(-5 * PS, abs=1e-15)


# A clock 25 ps off the centre sits on the 20 ps crossing ramps, where the eye is -75 mV,
# and one 30 ps off sees -175 mV.
@pytest.mark.parametrize("shift, height", [
    (-25 * PS, -0.075), (-30 * PS, -0.175), (25 * PS, -0.075), (30 * PS, -0.175),
])
def test_eye_width_and_centre_of_off_centre_clocks(shift, height):
    print(f"eye of a centred 0.68 UI eye sampled {shift / PS:+.0f} ps from its centre")
    time, diff, centres, bits = jittered_eye(shift=shift)
    result = measure.eye(time, diff, centres, bits)
    assert result.width == pytest.approx(42.5 / 62.5, abs=1e-6)
    assert result.centre_offset == pytest.approx(-shift, abs=1e-15)
    assert result.height == pytest.approx(height, abs=1e-9)


def test_eye_with_inverted_bits_is_closed():
    time, diff, centres, bits = jittered_eye()
    result = measure.eye(time, diff, centres, 1 - bits)
    assert result.height == pytest.approx(-0.2, abs=1e-9)
    assert result.width == 0.0


def test_eye_open_at_the_sweep_limit_fails():
    print("eye of half-rate data sampled as full-rate bits")
    bits = prbs7(127)
    time, diff = nrz(np.repeat(bits, 2), amplitude=0.1, jitter=0.0, rise=10 * PS)
    centres = (2 * np.arange(bits.size) + 1) * UI
    with pytest.raises(MeasurementError, match="still open"):
        measure.eye(time, diff, centres, bits)


# Within the 2 ps crossings the lowest one meets the highest zero 31.117 ps after the centre and 31.083 ps
# before it. The eye is therefore 62.2 ps wide with its centre 1/60 ps late, and the mirrored levels move it early.
@pytest.mark.parametrize("levels, centre", [
    ([0.12, -0.05, 0.08, -0.09, 0.10, -0.07], PS / 60),
    ([-0.07, 0.10, -0.09, 0.08, -0.05, 0.12], -PS / 60),
])
def test_eye_uses_lowest_one_and_highest_zero(levels, centre):
    levels = np.array(levels)
    bits = (levels > 0).astype(np.int8)
    points = [-2 * UI]
    values = [levels[0]]
    for k in range(1, levels.size):
        points += [k * UI - PS, k * UI + PS]
        values += [levels[k - 1], levels[k]]
    points.append((levels.size + 2) * UI)
    values.append(levels[-1])
    centres = (np.arange(levels.size) + 0.5) * UI
    result = measure.eye(np.array(points), np.array(values), centres, bits)
    assert result.height == pytest.approx(0.13, abs=1e-9)
    assert result.width == pytest.approx(62.2 / 62.5, abs=0.02 / 62.5)
    assert result.centre_offset == pytest.approx(centre, abs=0.01 * PS)


def test_eye_rejects_bad_input():
    time, diff, centres, bits = jittered_eye()
    with pytest.raises(MeasurementError):
        measure.eye(time, diff, centres, np.ones_like(bits))
    with pytest.raises(MeasurementError):
        measure.eye(time, diff, centres + 130 * UI, bits)
    with pytest.raises(MeasurementError):
        measure.eye(time, diff, centres[:-1], bits)
    with pytest.raises(MeasurementError, match="within one UI"):
        measure.eye(time, diff, centres - 3.6 * UI, bits)
    with pytest.raises(MeasurementError, match="not finite"):
        measure.eye(time, np.where(time > 60 * UI, np.nan, diff), centres, bits)
    with pytest.raises(MeasurementError, match="step"):
        measure.eye(time, diff, centres, bits, step=0.0)
    with pytest.raises(MeasurementError, match="step"):
        measure.eye(time, diff, centres, bits, ui=-UI)


# Energy

def test_energy_of_constant_current():
    time = np.linspace(0, 4e-9, 9)
    current = np.full(time.size, -1.5e-3)
    energy = measure.energy_per_bit(time, current, 0.7, 1e-9, 3e-9)
    assert energy == pytest.approx(1.5e-3 * 0.7 / 16e9, rel=1e-12, abs=0)
    assert measure.energy_per_bit(time, -current, 0.7, 1e-9, 3e-9, sign=+1) == pytest.approx(energy, rel=1e-12, abs=0)


def test_energy_uses_only_the_window():
    time = np.array([0, 1.9995e-9, 2.0005e-9, 4e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    assert measure.energy_per_bit(time, current, 0.7, 1e-9, 3e-9) == pytest.approx(2e-3 * 0.7 / 16e9, rel=1e-12, abs=0)
    assert measure.energy_per_bit(time, current, 0.7, 2.5e-9, 4e-9) == pytest.approx(3e-3 * 0.7 / 16e9, rel=1e-12, abs=0)


def test_energy_rejects_wrong_sign_and_empty_window():
    time = np.linspace(0, 4e-9, 9)
    current = np.full(time.size, -1.5e-3)
    with pytest.raises(MeasurementError, match="sign"):
        measure.energy_per_bit(time, current, 0.7, 1e-9, 3e-9, sign=+1)
    with pytest.raises(MeasurementError, match="window"):
        measure.energy_per_bit(time, current, 0.7, 2e-9, 2e-9)
    with pytest.raises(MeasurementError, match="window"):
        measure.energy_per_bit(time, current, 0.7, 3e-9, 1e-9)
    with pytest.raises(MeasurementError, match="window"):
        measure.energy_per_bit(time, current, 0.7, 3e-9, 5e-9)


def test_stream_offset_finds_known_shift_both_signs():
    print("stream offset of a random stream shifted by +7 and -5")
    reference = np.random.default_rng(11).integers(0, 2, 400)
    assert measure.stream_offset(reference, reference[7:300]) == 7
    shifted = np.concatenate([np.zeros(5, int), reference[:300]])
    assert measure.stream_offset(reference, shifted) == -5


def test_stream_offset_tolerates_errors_and_rejects_short_streams():
    reference = np.random.default_rng(12).integers(0, 2, 400)
    received = reference[3:303].copy()
    received[[10, 50, 90]] ^= 1
    assert measure.stream_offset(reference, received) == 3
    with pytest.raises(measure.MeasurementError):
        measure.stream_offset(reference[:20], received[:20])
    with pytest.raises(measure.MeasurementError):
        measure.stream_offset(reference, np.array([0, 2, 1] * 40))


def test_pattern_dc_of_known_offset_and_sign():
    print("DC under an unbalanced stretch of PRBS7 with a 10 mV offset")
    bits = np.array(tx.prbs7(300))
    ui = measure.UI
    time = np.arange(0, 300 * ui, 0.5e-12)
    levels = np.where(bits[(time // ui).astype(int)] == 1, 0.2, -0.2)
    instants = (np.arange(10, 74) + 0.5) * ui
    assert measure.pattern_dc(time, levels + 0.01, instants, bits[10:74]) == pytest.approx(0.01, abs=1e-6)
    assert measure.pattern_dc(time, -levels - 0.01, instants, 1 - bits[10:74]) == pytest.approx(-0.01, abs=1e-6)
    assert measure.pattern_dc(time, 2 * levels, instants, bits[10:74]) == pytest.approx(0.0, abs=1e-6)


def channel_tail(bits, cursors, dc, ui, time):
    """NRZ through known cursors, held over each UI, plus a DC that may drift."""
    symbols = 2.0 * bits - 1
    levels = np.convolve(symbols, cursors)[:bits.size]
    return levels[(time // ui).astype(int)] + dc(time)


def test_pattern_dc_separates_the_dc_from_a_long_channel_tail():
    print("DC of 3 mV drifting by -0.5 mV over the fit, under a tail of 12 post-cursors")
    bits = np.array(tx.prbs7(300))
    ui = measure.UI
    time = np.arange(0, 300 * ui, 0.5e-12)
    cursors = 0.15 * 0.7 ** np.arange(13)
    instants = (np.arange(40, 104) + 0.5) * ui
    start = instants[0]
    drift = lambda t: 3e-3 - 0.5e-3 * (t - start) / (instants[-1] - start)
    wave = channel_tail(bits, cursors, drift, ui, time)
    found = measure.pattern_dc(time, wave, instants, bits[40 - 16:104 + 2], history=16, preview=2)
    assert found == pytest.approx(3e-3, abs=1e-6)
    assert measure.pattern_dc(time, -wave, instants, bits[40 - 16:104 + 2], history=16, preview=2) \
        == pytest.approx(-3e-3, abs=1e-6)

    # Refuse a fit that leaves the tail unexplained
    with pytest.raises(measure.MeasurementError):
        measure.pattern_dc(time, wave, instants, bits[40:104])


def test_pattern_dc_rejects_bad_instants_or_bits():
    time = np.arange(0, 100 * measure.UI, 1e-12)
    with pytest.raises(measure.MeasurementError):
        measure.pattern_dc(time, np.zeros(time.size), [200e-9, 201e-9], [0, 1])
    with pytest.raises(measure.MeasurementError):
        measure.pattern_dc(time, np.zeros(time.size), [1e-9, 2e-9], [1, 1])
    with pytest.raises(measure.MeasurementError):
        measure.pattern_dc(time, np.zeros(time.size), [1e-9], [0, 1])
    with pytest.raises(measure.MeasurementError):
        measure.pattern_dc(time, np.zeros(time.size), [1e-9, 2e-9], [0, 1, 1], history=2)
    with pytest.raises(measure.MeasurementError):
        measure.pattern_dc(time, np.zeros(time.size), np.arange(1, 9) * 1e-10, [0, 1] * 7, history=6)


# Clock skews

def skewed_clocks(skews, period=250e-12, stop=3e-9, vdd=0.7):
    time = np.arange(0, stop, 0.25e-12)
    clocks = []
    ramp = 10e-12
    for phase, skew in enumerate(skews):
        # Rising through vdd / 2 where place is 0, falling half a period later, over 10 ps edges
        place = (time - phase * period / 8 - skew + period / 4) % period - period / 4
        clocks.append(vdd * np.clip(0.5 + np.minimum(place, period / 2 - place) / ramp, 0, 1))
    return time, clocks


def test_clock_skews_known_answer_and_sign():
    print("phases 3 and 7 rise 1.5 ps late and phase 4 1.0 ps early")
    skews = np.array([0, 0, 0, 1.5, -1.0, 0, 0, 1.5]) * 1e-12
    time, clocks = skewed_clocks(skews)
    found = measure.clock_skews(time, clocks, 0.35)
    assert found == pytest.approx(skews - skews.mean(), abs=0.05e-12)
    early = np.array([0, -2.0, 0, 0, 0, 0, 0, 0]) * 1e-12
    time, clocks = skewed_clocks(early)
    assert measure.clock_skews(time, clocks, 0.35)[1] == pytest.approx(-1.75e-12, abs=0.05e-12)


def test_clock_skews_refuse_a_missing_or_silent_phase():
    time, clocks = skewed_clocks(np.zeros(8))
    with pytest.raises(measure.MeasurementError):
        measure.clock_skews(time, clocks[:7], 0.35)
    clocks[5] = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError):
        measure.clock_skews(time, clocks, 0.35)
