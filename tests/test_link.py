"""Link model tests."""

import numpy as np
import pytest

from model import link

UI = link.UI


def gaussian_pulse(lag_values, width=25e-12, centre=30e-12):
    """A sum of Gaussian bumps, one per cursor, at centre + lag UI."""
    def shape(x):
        return sum(value * np.exp(-((x - centre - lag * UI) / width) ** 2) for lag, value in lag_values.items())
    return shape


def received(bits, shape, offset=0.0, step=1e-12):
    time = np.arange(0, (len(bits) + 20) * UI, step)
    signal = np.full(time.size, offset)
    for index, bit in enumerate(bits):
        signal += (2 * bit - 1) * shape(time - index * UI)
    return time, signal


def random_bits(count, seed):
    return np.random.default_rng(seed).integers(0, 2, count)


def test_pulse_response_recovers_cursors():
    print("fitting a known pulse with a pre- and a post-cursor")
    bits = random_bits(300, 1)
    shape = gaussian_pulse({0: 0.1, 1: 0.04, -1: 0.01})
    time, signal = received(bits, shape, offset=0.003)
    offsets, response = link.pulse_response(time, signal, 0.0, bits)
    column = 30
    assert response[2, column] == pytest.approx(shape(30e-12), rel=0.02)
    assert response[3, column] == pytest.approx(shape(30e-12 + UI), rel=0.02)
    assert response[1, column] == pytest.approx(shape(30e-12 - UI), rel=0.05)


def test_pulse_response_rejects_short_waveform():
    bits = random_bits(100, 2)
    time, signal = received(bits, gaussian_pulse({0: 0.1}))
    with pytest.raises(ValueError):
        link.pulse_response(time[: time.size // 2], signal[: time.size // 2], 0.0, bits)


def test_eye_height_of_known_isi():
    print("eye of a main cursor of 0.1 V and a post-cursor of 0.04 V")
    bits = random_bits(127, 3)
    response = np.zeros((27, 63))
    response[2, :] = 0.1
    response[3, :] = 0.04
    height, best, curve = link.eye(response, bits)
    assert height == pytest.approx(2 * (0.1 - 0.04))
    response[3, :] = -0.04
    assert link.eye(response, bits)[0] == pytest.approx(2 * (0.1 - 0.04))


def test_eye_sign_of_inverted_main_cursor_is_closed():
    bits = random_bits(127, 4)
    response = np.zeros((27, 63))
    response[2, :] = -0.1
    assert link.eye(response, bits)[0] < 0


def test_eye_rejects_constant_sequence():
    with pytest.raises(ValueError):
        link.eye(np.ones((27, 63)), np.ones(127, int))


def test_eye_width_counts_open_phases_around_best():
    curve = np.full(62, -1.0)
    curve[10:41] = 1.0
    curve[25] = 2.0
    assert link.eye_width(curve) == pytest.approx(31e-12 / UI)
    wrapped = np.roll(curve, 40)
    assert link.eye_width(wrapped) == pytest.approx(31e-12 / UI)
    assert link.eye_width(-np.ones(62)) == 0.0


def test_pick_boost_takes_tallest_in_both_orders():
    assert link.pick_boost({3: 0.05, 7: 0.09, 12: 0.08}) == 7
    assert link.pick_boost({12: 0.08, 7: 0.09, 3: 0.05}) == 7
    assert link.pick_boost({9: 0.09, 7: 0.09}) == 7
    with pytest.raises(ValueError):
        link.pick_boost({})


def test_pick_codes_interpolates_and_prefers_centre():
    table = {(3, 0): 3.90e9, (3, 255): 4.02e9, (4, 0): 3.95e9, (4, 255): 4.10e9}
    band, fine = link.pick_codes(table, 4.0e9)
    assert band == 4
    assert fine == pytest.approx(255 * 0.05 / 0.15)
    with pytest.raises(ValueError):
        link.pick_codes(table, 4.5e9)


def test_launch_time_meets_first_edge_after_arrival():
    edges = 1e-9 + np.arange(50) * UI
    launch, edge = link.launch_time(edges, data_delay=0.8e-9, decision_delay=30e-12, earliest=0.5e-9)
    assert edge == pytest.approx(1e-9 + 5 * UI)
    assert launch + 0.8e-9 == pytest.approx(edge + 30e-12)
    assert launch >= 0.5e-9
    with pytest.raises(ValueError):
        link.launch_time(edges, data_delay=5e-9, decision_delay=0, earliest=0)


def test_launch_time_follows_the_decision_delay():
    print("a sampler deciding 8 ps after its clock moves the launch 8 ps later, one deciding before it earlier")
    edges = 1e-9 + np.arange(50) * UI
    base, edge = link.launch_time(edges, data_delay=0.8e-9, decision_delay=0.0, earliest=0.5e-9)
    late, late_edge = link.launch_time(edges, data_delay=0.8e-9, decision_delay=8e-12, earliest=0.5e-9)
    early, early_edge = link.launch_time(edges, data_delay=0.8e-9, decision_delay=-8e-12, earliest=0.5e-9)
    assert late_edge == edge and late - base == pytest.approx(8e-12)
    assert early_edge == edge and early - base == pytest.approx(-8e-12)
