"""Link model tests."""

import math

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


# BER estimate

def q_log10(ratio):
    """log10 of the Gaussian tail Q(ratio), from erfc."""
    return math.log10(0.5 * math.erfc(ratio / math.sqrt(2)))


def test_ber_near_the_stretch_limit_is_the_gaussian_tail():
    print("one bit 7 mV from the threshold, no slope, 1 mV rms of noise: Q(7) = 1.28e-12")
    found = link.ber_estimate([7e-3], [0.0], 0.0, 1e-3, 0.0)
    assert found == pytest.approx(-11.893, abs=0.01)
    assert found == pytest.approx(q_log10(7.0), abs=1e-6)


def test_ber_halving_the_noise_gains_decades():
    print("the same bit with 0.5 mV rms of noise: Q(14) = 7.8e-45")
    full = link.ber_estimate([7e-3], [0.0], 0.0, 1e-3, 0.0)
    half = link.ber_estimate([7e-3], [0.0], 0.0, 0.5e-3, 0.0)
    assert half == pytest.approx(q_log10(14.0), abs=1e-6)
    # A rate that only followed the noise would move by log10(2)
    assert full - half > 30


def test_ber_beyond_the_range_of_a_double():
    print("one bit 40 sigma from the threshold, whose rate lies below the smallest double")
    # Take log Q(x) from phi(x) / x and the first terms of its asymptotic series
    ratio = 40.0
    series = 1 - ratio ** -2 + 3 * ratio ** -4 - 15 * ratio ** -6
    expected = (-ratio ** 2 / 2 - math.log(ratio * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)
    found = link.ber_estimate([40e-3], [0.0], 0.0, 1e-3, 0.0)
    assert found == pytest.approx(expected, abs=1e-6)
    assert found < -340


def test_ber_refuses_garbled_slope_offset_noise_or_jitter():
    print("a NaN slope or offset, and a negative, NaN or infinite noise or jitter")
    good = {"samples": [7e-3], "slopes": [1e9], "offset": 0.0, "noise": 1e-3, "jitter": 1e-12}
    garbled = [{"slopes": [float("nan")]}, {"offset": float("nan")}, {"noise": -1e-3}, {"noise": float("nan")},
               {"noise": float("inf")}, {"jitter": -1e-12}, {"jitter": float("nan")}, {"jitter": float("inf")}]
    for change in garbled:
        with pytest.raises(ValueError):
            link.ber_estimate(**(good | change))
