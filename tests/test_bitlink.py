"""Bit-by-bit link model"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import bitlink  # noqa: E402
from benches.lane_logic import checks  # noqa: E402

UI = bitlink.UI
QUIET = {"chain_offset": 0.0, "sampler_offsets": (0.0,) * 8, "noise": 0.0}


def table_at(ppm):
    """Typical table whose band 0, fine 0 runs ppm above a quarter of the bit rate."""
    return bitlink.DcoTable.typical(bitlink.DCO_RATE * (1 + ppm * 1e-6))


# DCO and sampling phase

@pytest.mark.parametrize("dco_ppm, tx_ppm", [(1000, 0), (-500, 0), (0, 300), (0, -300)])
def test_sampling_phase_moves_by_the_frequency_offset(dco_ppm, tx_ppm):
    link = bitlink.Link(table_at(dco_ppm), ppm=tx_ppm, **QUIET)
    start = link.sampling_phase()
    periods = [link.advance(0, 0)[1] for _ in range(10)]
    advance = (link.sampling_phase() - start) / 10
    expected = 8 * (1 + tx_ppm * 1e-6) / (1 + dco_ppm * 1e-6)
    print(f"DCO {dco_ppm:+} ppm, TX {tx_ppm:+} ppm: {advance:.9f} bits a clk2g cycle, expected {expected:.9f}")
    assert advance == pytest.approx(expected, abs=1e-9)
    assert periods[0] == pytest.approx(500e-12 / (1 + dco_ppm * 1e-6), rel=1e-12)


def test_fine_code_interpolates_and_steps_by_the_stated_lsb():
    table = bitlink.DcoTable.typical(4e9)
    assert table.frequency(0, 1) / table.frequency(0, 0) - 1 == pytest.approx(250e-6, rel=1e-9)
    assert table.frequency(1, 0) / table.frequency(0, 0) - 1 == pytest.approx(0.03, rel=1e-9)
    assert table.frequency(0, 10.5) == pytest.approx((table.frequency(0, 10) + table.frequency(0, 11)) / 2)
    assert table.fine_code(0, table.frequency(0, 37)) == pytest.approx(37)


def test_holding_table_puts_the_rate_between_two_bands():
    for band in (0, 30):
        table = bitlink.DcoTable.holding(band)
        assert table.frequency(band, 0) < bitlink.DCO_RATE < table.frequency(band + 1, 0)
        assert table.frequency(band, 255) > bitlink.DCO_RATE


# Input and samplers

def test_cal_gives_zero_input():
    link = bitlink.Link(bitlink.DcoTable.holding(0))
    times = np.arange(64) * UI / 2
    assert np.all(link.differential(times, cal=True) == 0)
    assert np.max(np.abs(link.differential(times))) > 0.1
    link.signal = False
    assert np.all(link.differential(times) == 0)


@pytest.mark.parametrize("offset, trim, eqos, expected", [
    (10e-3, 0, 0, 1), (-10e-3, 0, 0, 0), (10e-3, -6, 0, 0), (-10e-3, 6, 0, 1), (-10e-3, 0, 9, 1)])
def test_sampler_offset_trim_and_eqos_signs(offset, trim, eqos, expected):
    offsets = (offset,) + (0.0,) * 7
    link = bitlink.Link(bitlink.DcoTable.holding(0), sampler_offsets=offsets, chain_offset=0.0, seed=3)
    trims = (trim,) + (0,) * 7
    decisions = [link.advance(0, 60, trims, eqos, cal=True)[0] for _ in range(200)]
    sampler0 = {(q >> 0) & 1 for q in decisions} | {(q >> 8) & 1 for q in decisions}
    print(f"offset {offset * 1e3:+.0f} mV, trim {trim:+}, eqos {eqos:+}: sampler 0 gives {sampler0}")
    assert sampler0 == {expected}


def test_offsets_sum_at_the_stated_steps():
    link = bitlink.Link(bitlink.DcoTable.holding(0), chain_offset=5e-3, sampler_offsets=(1e-3,) * 8)
    offsets = link.offsets((2,) + (0,) * 7, -3)
    assert offsets[0] == pytest.approx(5e-3 + 1e-3 - 6e-3 + 6e-3)
    assert offsets[1] == pytest.approx(5e-3 + 1e-3 - 6e-3)


def test_q_maps_data_and_edges_in_time_order():
    pattern = [1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1]
    table = bitlink.DcoTable.exact(0, 0)
    # Put bit 0's centre on the first phase-0 sample
    link = bitlink.Link(table, launch=-UI / 2, pattern=pattern, **QUIET)
    for _ in range(3):
        q, _ = link.advance(0, 0)
        bits = [(q >> index) & 1 for index in range(16)]
        assert bits[0::2] == pattern[:8]
        for j in range(7):
            if pattern[j] == pattern[j + 1]:
                assert bits[2 * j + 1] == pattern[j]
        q, _ = link.advance(0, 0)
        bits = [(q >> index) & 1 for index in range(16)]
        assert bits[0::2] == pattern[8:]


def test_eye_at_the_bit_centre_is_twice_main_less_isi():
    link = bitlink.Link(bitlink.DcoTable.holding(0), **QUIET)
    centres = np.arange(127, 254, dtype=float)
    values = link.received(centres)
    bits = (link.symbols[centres.astype(int) % 127] > 0)
    height = values[bits].min() - values[~bits].max()
    expected = 2 * (0.2 - 0.012 - 0.04 - 0.01)
    print(f"eye height {height * 1e3:.1f} mV, expected {expected * 1e3:.1f} mV")
    assert height == pytest.approx(expected, abs=1e-9)


def test_lower_boost_closes_the_eye():
    link = bitlink.Link(bitlink.DcoTable.holding(0), **QUIET)
    centres = np.arange(127, 254, dtype=float)
    bits = link.symbols[centres.astype(int) % 127] > 0
    heights = {}
    for levels in (0, 12):
        values = link.received(centres, levels)
        heights[levels] = values[bits].min() - values[~bits].max()
    assert heights[0] == pytest.approx(2 * (0.2 - 0.012 - 0.08 - 0.02), abs=1e-9)
    assert heights[0] < heights[12]


def test_prbs7_period_127_with_64_transitions():
    link = bitlink.Link(bitlink.DcoTable.holding(0))
    symbols = link.symbols
    assert symbols.size == 127
    assert np.count_nonzero(symbols != np.roll(symbols, 1)) == 64
    assert np.count_nonzero(symbols > 0) == 64


def test_code_fields_decode_as_twos_complement():
    trims = [-16, 15, 0, -1, 1, 7, -8, 3]
    word = sum((trim & 0x1F) << (5 * index) for index, trim in enumerate(trims))
    assert bitlink.unpack_trims(word) == trims
    assert bitlink.signed(0x20, 6) == -32 and bitlink.signed(0x1F, 6) == 31
    assert bitlink.eq_levels(0xFF) == 12 and bitlink.eq_levels(0b01_00_10_11) == 6


# Garbled inputs

@pytest.mark.parametrize("garble", ["nan", "negative", "zero", "fine_falls", "band_falls", "shape"])
def test_garbled_table_fails(garble):
    frequencies = bitlink.DcoTable.typical(3.9e9).frequencies.copy()
    if garble == "nan":
        frequencies[4, 7] = np.nan
    elif garble == "negative":
        frequencies *= -1
    elif garble == "zero":
        frequencies[0, 0] = 0.0
    elif garble == "fine_falls":
        frequencies[3, 100] = frequencies[3, 99] * 0.999
    elif garble == "band_falls":
        frequencies[9:] /= 1.2
    else:
        frequencies = frequencies[:, :128]
    with pytest.raises(ValueError):
        bitlink.DcoTable(frequencies)


def test_negative_base_and_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        bitlink.DcoTable.typical(-4e9)
    link = bitlink.Link(bitlink.DcoTable.holding(0))
    for band, fine, trims, eqos in [(32, 0, (0,) * 8, 0), (0, 256, (0,) * 8, 0), (0, -1, (0,) * 8, 0),
                                    (0, 0, (16,) + (0,) * 7, 0), (0, 0, (0,) * 7, 0), (0, 0, (0,) * 8, 32)]:
        with pytest.raises(ValueError):
            link.advance(band, fine, trims, eqos)
    with pytest.raises(ValueError):
        bitlink.Link(bitlink.DcoTable.holding(0), pattern=[1, 1, 2])
    with pytest.raises(ValueError):
        bitlink.pulse(13)


# Bench measurements

def test_worst_residual_offset_in_both_orders():
    values = [1e-3, -4e-3, 2e-3, 0.0, 3e-3, -1e-3, 0.5e-3, 2.5e-3]
    assert checks.worst_residual_offset(values) == (pytest.approx(4e-3), 1)
    assert checks.worst_residual_offset(values[::-1]) == (pytest.approx(4e-3), 6)
    with pytest.raises(ValueError):
        checks.worst_residual_offset(values[:7])
    with pytest.raises(ValueError):
        checks.worst_residual_offset(values[:7] + [float("nan")])


def test_frequency_error_known_answer():
    bit_period = UI / (1 + 300e-6)
    # 2000 DCO periods at 250 ps against a transmitter 300 ppm fast
    error = checks.frequency_error(2000, 2000 * 250e-12, bit_period)
    assert error == pytest.approx(-300e-6 / (1 + 300e-6), rel=1e-9)
    assert checks.frequency_error(2000, 2000 * 250e-12 / 1.001, UI) == pytest.approx(1e-3, rel=1e-9)
    with pytest.raises(ValueError):
        checks.frequency_error(0, 1e-6, UI)


def test_prbs7_checker_counts_a_flipped_bit_three_times():
    from model.tx import prbs7
    bits = np.array(prbs7(400), dtype=np.int8)
    assert checks.prbs7_errors(bits) == 0
    flipped = bits.copy()
    flipped[200] ^= 1
    assert checks.prbs7_errors(flipped) == 3
    assert checks.prbs7_errors(1 - bits) == bits.size - 7
    with pytest.raises(ValueError):
        checks.prbs7_errors(bits[:5])


def test_words_unpack_earliest_bit_first():
    bits = checks.words_to_bits([0x00000001, 0x80000000])
    assert bits[0] == 1 and bits[1:63].sum() == 0 and bits[63] == 1
    with pytest.raises(ValueError):
        checks.words_to_bits([1 << 32])


# Bench tally

def test_tally_counts_a_crashed_case_and_passed_calibration_failures():
    from benches import logic
    records = [{"case": "a", "result": "PASS", "checks": 5, "failed": [], "cal_fail": True},
               {"case": "b", "result": "FAIL", "checks": 6, "failed": ["locked", "lock within 50 us"],
                "cal_fail": False},
               {"case": "c", "result": "FAIL", "checks": 5, "failed": ["never locked"], "cal_fail": True}]
    reported = {"a": False, "b": True, "c": True, "d": True}
    failures, cases, cal_fail, rows = logic.tally(records, reported)
    assert (failures, cases, cal_fail) == (4, 4, 1)
    assert rows[-1][1] == "FAIL"


def test_tally_rejects_an_empty_or_inconsistent_run():
    from benches import logic
    with pytest.raises(logic.BenchError):
        logic.tally([], {})
    with pytest.raises(logic.BenchError):
        logic.tally([{"case": "x", "result": "PASS", "checks": 1, "failed": [], "cal_fail": False}], {"y": False})
    with pytest.raises(logic.BenchError):
        logic.tally([{"case": "x", "result": "PASS", "checks": 1, "failed": [], "cal_fail": False}], {"x": True})


def test_reset_test_without_icarus_fails(monkeypatch, tmp_path):
    from benches import logic
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.BenchError):
        logic.reset_test(tmp_path)


def test_measured_wave_replaces_the_pulse_response():
    print("a measured wave of +-0.3 V at the bit positions gives an eye of 0.6 V there")
    symbols = 2.0 * np.asarray(bitlink.prbs7(127)) - 1
    ramp = 1 - np.abs(np.arange(bitlink.WAVE_RESOLUTION) / bitlink.WAVE_RESOLUTION - 0.0)
    wave = (0.3 * symbols[:, None] * ramp[None, :]).ravel()
    link = bitlink.Link(bitlink.DcoTable.holding(0), wave=wave, **QUIET)
    assert link.eye_at(0.0) == pytest.approx(0.6, abs=1e-12)
    assert link.eye_at(0.25) == pytest.approx(0.45, abs=1e-12)
    assert link.received([3.0, 130.0]) == pytest.approx([0.3 * symbols[3], 0.3 * symbols[3]], abs=1e-12)
    # Every boost level reads the one measured wave
    assert link.eye_at(0.0, levels=0) == pytest.approx(0.6, abs=1e-12)


def test_measured_wave_refuses_a_wrong_size_a_nan_or_a_shape_beside_it():
    table = bitlink.DcoTable.holding(0)
    with pytest.raises(ValueError, match="samples"):
        bitlink.Link(table, wave=np.zeros(127 * bitlink.WAVE_RESOLUTION - 1))
    garbled = np.zeros(127 * bitlink.WAVE_RESOLUTION)
    garbled[5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        bitlink.Link(table, wave=garbled)
    with pytest.raises(ValueError, match="not both"):
        bitlink.Link(table, wave=np.zeros(127 * bitlink.WAVE_RESOLUTION), shape=([0.0, 1.0], [0.1, 0.0]))


def test_clock_skews_move_each_phase_sample():
    print("phase 3 skewed 1.5 ps late and phase 4 1.0 ps early move samples 3, 11, 4 and 12 alone")
    skews = np.array([0, 0, 0, 1.5, -1.0, 0, 0, 0]) * 1e-12
    table = bitlink.DcoTable.holding(0)
    plain = bitlink.Link(table, **QUIET).sample_positions(4 * bitlink.UI)
    skewed = bitlink.Link(table, clock_skews=skews, **QUIET).sample_positions(4 * bitlink.UI)
    shift = (skewed - plain) * bitlink.UI
    expected = np.zeros(16)
    expected[[3, 11]] = 1.5e-12
    expected[[4, 12]] = -1.0e-12
    assert shift == pytest.approx(expected, abs=1e-18)
    # Samples half a UI apart, so a data sample and the next edge sample lie 0.5 UI apart
    assert np.diff(plain) == pytest.approx([0.5] * 15, abs=1e-12)


def test_clock_skews_refuse_a_wrong_count_or_size():
    table = bitlink.DcoTable.holding(0)
    with pytest.raises(ValueError):
        bitlink.Link(table, clock_skews=np.zeros(7))
    with pytest.raises(ValueError):
        bitlink.Link(table, clock_skews=[0, 0, 0, 20e-12, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        bitlink.Link(table, clock_skews=[0, 0, 0, float("nan"), 0, 0, 0, 0])


# Rate steps and pattern changes while the lane runs

@pytest.mark.parametrize("step_ppm", [1000, -1000])
def test_retune_keeps_the_bit_grid_and_moves_the_rate(step_ppm):
    print(f"a {step_ppm:+} ppm step keeps the sample position and then moves it {step_ppm:+} ppm a cycle")
    link = bitlink.Link(table_at(0), **QUIET)
    for _ in range(5):
        link.advance(0, 0)
    before = link.sampling_phase()
    link.retune(step_ppm)
    assert link.sampling_phase() == pytest.approx(before, abs=1e-12)
    link.advance(0, 0)
    expected = 8 * (1 + step_ppm * 1e-6)
    assert link.sampling_phase() - before == pytest.approx(expected, abs=1e-9)


def test_retune_keeps_each_clock_skew_in_seconds():
    skews = np.array([0, 0, 0, 1.5, 0, 0, 0, 0]) * 1e-12
    link = bitlink.Link(table_at(0), clock_skews=skews, **QUIET)
    link.retune(50000)
    shift = (link.sample_positions(4 * UI)[3] - link.sample_positions(4 * UI)[2]) * link.bit_period
    assert shift == pytest.approx(4 * UI / 8 + 1.5e-12, abs=1e-18)


def test_retune_refuses_an_offset_out_of_range():
    link = bitlink.Link(table_at(0), **QUIET)
    for ppm in (1e5, float("nan")):
        with pytest.raises(ValueError):
            link.retune(ppm)


def test_send_changes_the_data_from_now_on():
    print("all ones sent after PRBS7 read +main cursor plus ISI on every data sample")
    link = bitlink.Link(table_at(0), launch=-0.5 * UI, **QUIET)
    link.send([1] * 64)
    q, _ = link.advance(0, 0)
    assert q & 0x5555 == 0x5555
    link.send([0] * 64)
    q, _ = link.advance(0, 0)
    assert q == 0


def test_send_refuses_a_garbled_pattern_or_a_measured_wave():
    link = bitlink.Link(table_at(0), **QUIET)
    for bits in ([1], [0, 2, 1], [[0, 1], [1, 0]]):
        with pytest.raises(ValueError):
            link.send(bits)
    wave = np.zeros(127 * bitlink.WAVE_RESOLUTION)
    measured = bitlink.Link(table_at(0), wave=wave, **QUIET)
    with pytest.raises(ValueError, match="measured"):
        measured.send([0, 1] * 64)
