"""CTLE bench measurements and boost map"""

import math

import numpy
import pytest

from benches import ctle
from model import boost, ngspice
from tests.deck_checks import check_operating_point


# Boost map

def test_levels_at_named_codes():
    print("boost map at codes 0, 1, 4, 5, 12")
    assert boost.levels(0) == [0, 0, 0, 0]
    assert boost.levels(1) == [1, 0, 0, 0]
    assert boost.levels(4) == [1, 1, 1, 1]
    assert boost.levels(5) == [2, 1, 1, 1]
    assert boost.levels(12) == [3, 3, 3, 3]


def test_each_code_raises_one_cell_by_one_level():
    print("each step raises exactly one cell")
    for code in range(1, 13):
        steps = [after - before for before, after in zip(boost.levels(code - 1), boost.levels(code))]
        assert sorted(steps) == [0, 0, 0, 1]


def test_lvl_bits_put_cell_zero_in_the_low_bits():
    print("lvl7..lvl0 at code 1 and code 9")
    assert boost.lvl_bits(1) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert boost.lvl_bits(9) == [1, 0, 1, 0, 1, 0, 1, 1]


@pytest.mark.parametrize("code", [-1, 13, 16])
def test_code_outside_range_raises(code):
    print(f"code {code} is refused")
    with pytest.raises(ValueError):
        boost.levels(code)


@pytest.mark.parametrize("code", [4.0, "4", None, True])
def test_code_of_wrong_type_raises(code):
    print(f"code {code!r} is refused")
    with pytest.raises(TypeError):
        boost.levels(code)


# Boost measurement

def first_order(frequency, zero, pole):
    s = 2j * math.pi * frequency
    return (1 + s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole))


def test_boost_of_zero_pole_pair():
    print("zero at 1 GHz, pole at 4 GHz, known gain at 8 GHz")
    frequency = numpy.logspace(6, math.log10(20e9), 400)
    expected = 20 * math.log10(abs(first_order(8e9, 1e9, 4e9)))
    assert ctle.boost_db(frequency, first_order(frequency, 1e9, 4e9)) == pytest.approx(expected, abs=0.05)


def test_boost_sign_follows_response():
    print("a low-pass response gives negative boost")
    frequency = numpy.logspace(6, math.log10(20e9), 400)
    peaking = ctle.boost_db(frequency, first_order(frequency, 2e9, 20e9))
    rolling = ctle.boost_db(frequency, first_order(frequency, 20e9, 2e9))
    assert peaking > 10
    assert rolling == pytest.approx(-peaking, abs=0.1)


def test_boost_catches_factor_of_two():
    print("doubling the high-frequency gain adds 6 dB")
    frequency = numpy.array([1e6, 4e9, 8e9, 16e9])
    flat = numpy.array([1.0, 1.0, 1.0, 1.0])
    assert ctle.boost_db(frequency, flat) == pytest.approx(0.0, abs=1e-9)
    assert ctle.boost_db(frequency, flat * [1, 1, 2, 2]) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("frequency, response", [
    ([], []),
    ([1e6, 8e9], [1.0]),
    ([1e6, 4e9], [1.0, 2.0]),
    ([8e9, 1e6], [1.0, 2.0]),
    ([1e6, 8e9], [1.0, float("nan")]),
    ([1e6, 8e9], [0.0, 1.0]),
])
def test_boost_refuses_garbled_input(frequency, response):
    print(f"garbled sweep {frequency} is refused")
    with pytest.raises(ValueError):
        ctle.boost_db(frequency, response)


# Transient measurements

def test_long_run_ends():
    print("runs of five or more, last index and value")
    bits = [1, 1, 1, 1, 1, 0, 0, 1, 0, 0, 0, 0, 0, 0]
    assert ctle.long_run_ends(bits) == [(4, 1), (13, 0)]
    assert ctle.long_run_ends([1, 0, 1, 0]) == []


def square_wave(bits, high, low, ui=1.0):
    time = numpy.arange(0, len(bits) * ui, ui / 20)
    signal = numpy.array([high if bits[int(t // ui)] else low for t in time])
    return time, signal


def test_settled_swing_and_polarity():
    print("settled swing of a 0.3/-0.1 wave, and of its inverse")
    bits = [1] * 6 + [0] * 6 + [1] * 5
    ends = ctle.long_run_ends(bits)
    time, signal = square_wave(bits, 0.3, -0.1)
    assert ctle.settled_swing(time, signal, ends, 0.0, ui=1.0) == pytest.approx(0.4)
    assert ctle.settled_swing(time, -signal, ends, 0.0, ui=1.0) == pytest.approx(-0.4)


def test_settled_swing_needs_both_polarities():
    print("a pattern without long zeros is refused")
    bits = [1] * 6 + [0, 1]
    time, signal = square_wave(bits, 0.3, -0.1)
    with pytest.raises(ValueError):
        ctle.settled_swing(time, signal, ctle.long_run_ends(bits), 0.0, ui=1.0)


def test_compression():
    print("half the expected output is 6 dB of compression")
    assert ctle.compression_db(0.5, 0.8, 0.4) == pytest.approx(0.0, abs=1e-9)
    assert ctle.compression_db(0.5, 0.8, 0.2) == pytest.approx(6.02, abs=0.01)
    assert ctle.compression_db(0.5, 0.8, 0.8) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(ValueError):
        ctle.compression_db(0.5, 0.8, -0.4)
    with pytest.raises(ValueError):
        ctle.compression_db(0.5, 0.0, 0.4)


def test_vds_margin_known_answer():
    print("strong inversion margin and the weak-inversion floor")
    # Vds 0.30, Vgs 0.45, Vth 0.30, so Vdsat 0.15 and margin 0.15.
    assert ctle.vds_margin([0.40], [0.55], [0.10], 0.30, 25.0) == pytest.approx(0.15)
    # Vgs below Vth leaves three thermal voltages, 77 mV at 25 C.
    floor = 3 * 8.617333e-5 * 298.15
    assert ctle.vds_margin([0.20], [0.30], [0.10], 0.30, 25.0) == pytest.approx(0.10 - floor)


def test_vds_margin_takes_worst_in_either_order():
    print("worst point first and last")
    drain = numpy.array([0.40, 0.20])
    gate = numpy.array([0.50, 0.50])
    source = numpy.zeros(2)
    forward = ctle.vds_margin(drain, gate, source, 0.30, 25.0)
    backward = ctle.vds_margin(drain[::-1], gate, source, 0.30, 25.0)
    assert forward == pytest.approx(0.0)
    assert backward == pytest.approx(0.0)


def test_vds_margin_refuses_missing_input():
    print("empty, mismatched and threshold-less waveforms are refused")
    with pytest.raises(ValueError):
        ctle.vds_margin([], [], [], 0.3, 25.0)
    with pytest.raises(ValueError):
        ctle.vds_margin([0.4, 0.4], [0.5], [0.1], 0.3, 25.0)
    with pytest.raises(ValueError):
        ctle.vds_margin([0.4], [0.5], [0.1], float("nan"), 25.0)


def test_read_table_refuses_garbled_file(tmp_path):
    print("a wrdata file without data is refused")
    path = tmp_path / "empty.txt"
    path.write_text("frequency chain_re\n")
    with pytest.raises(ngspice.SimulationError):
        ctle.read_table(path)


# Operating point settings


def test_ac_deck_operating_point():
    print("AC deck: 10 Gohm shunt and no transient fallback ahead of the op")
    environment = {"header": "header.sp", "netlist": "netlist.sp", "vdd": 0.7}
    check_operating_point(ctle.ac_deck(environment))


def test_transient_deck_operating_point():
    print("transient deck: 10 Gohm shunt and no transient fallback ahead of the op")
    environment = {"header": "header.sp", "netlist": "netlist.sp", "vdd": 0.7}
    text, bits, start, stop = ctle.transient_deck(environment)
    check_operating_point(text)
    assert len(bits) == ctle.LEAD_BITS + ctle.PATTERN_BITS
    assert start < stop
