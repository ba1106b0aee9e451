"""Bench transmitter"""

import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import ngspice  # noqa: E402
from model import tx  # noqa: E402


def waveforms(lines):
    """Time and voltage points of each PWL source, keyed by source name."""
    text = " ".join(line[1:] if line.startswith("+") else "\n" + line for line in lines)
    found = {}
    for match in re.finditer(r"^(V\S+) \S+ 0 PWL\(([^)]*)\)", text, re.MULTILINE):
        values = match.group(2).split()
        times = [float(value.rstrip("p")) * 1e-12 for value in values[0::2]]
        found[match.group(1)] = (np.array(times), np.array([float(value) for value in values[1::2]]))
    return found


# PRBS7

def test_prbs7_first_bits():
    bits = "".join(map(str, tx.prbs7(28)))
    print("first 28 bits:", bits)
    assert bits == "0000001" "0000011" "0000101" "0001111"


def test_prbs7_period_and_balance():
    bits = np.array(tx.prbs7(3 * 127))
    period = bits[:127]
    transitions = np.count_nonzero(period != np.roll(period, 1))
    print(f"ones {period.sum()}, transitions {transitions} per 127 bits")
    assert np.array_equal(bits[127:254], period) and np.array_equal(bits[254:], period)
    assert all(not np.array_equal(np.roll(period, shift), period) for shift in range(1, 127))
    assert period.sum() == 64
    assert transitions == 64
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_prbs7_seed_and_bad_arguments():
    assert tx.prbs7(7, state=0x7F) == tx.prbs7(14)[:7]
    assert tx.prbs7(7, state=0b0000001) == tx.prbs7(14)[7:]
    assert tx.prbs7(7, state=0b1000000) == [1, 0, 0, 0, 0, 0, 1]
    assert tx.prbs7(0) == []
    for state in (0, 0x80, -1):
        with pytest.raises(ValueError):
            tx.prbs7(10, state=state)
    with pytest.raises(ValueError):
        tx.prbs7(-1)


# NRZ source

def test_source_levels_edges_and_centres():
    bits = [1, 1, 0, 1, 0, 0, 0, 1]
    launch = 200e-12
    lines, centres = tx.nrz_source(bits, launch)
    sources = waveforms(lines)
    print("\n".join(lines))
    assert set(sources) == {"Vtxp", "Vtxn"}
    assert sum(line.startswith("R") and line.split()[-1] == "50" for line in lines) == 2

    positive_times, positive = sources["Vtxp"]
    negative_times, negative = sources["Vtxn"]
    assert np.array_equal(positive_times, negative_times)
    assert np.allclose(positive + negative, 2 * tx.COMMON_MODE)
    assert positive.max() == pytest.approx(tx.COMMON_MODE + 0.4)
    assert positive.min() == pytest.approx(tx.COMMON_MODE - 0.4)

    # Edges start at each change of bit and last 15 ps
    starts = positive_times[1::2]
    ends = positive_times[2::2]
    expected = launch + 62.5e-12 * np.array([0, 2, 3, 4, 7])
    assert np.allclose(starts, expected, atol=1e-16)
    assert np.allclose(ends - starts, 15e-12, atol=1e-16)

    # Centres are half a bit after each edge's half-way point
    assert np.allclose(centres, launch + 7.5e-12 + 62.5e-12 * (np.arange(len(bits)) + 0.5), atol=1e-16)
    differential = np.interp(centres, positive_times, positive - negative)
    assert np.allclose(differential, np.where(np.array(bits) == 1, 0.8, -0.8))


def test_source_holds_zero_differential_before_launch():
    lines, _ = tx.nrz_source([0, 1], 1e-9)
    times, positive = waveforms(lines)["Vtxp"]
    _, negative = waveforms(lines)["Vtxn"]
    before = np.linspace(0, 1e-9, 50)
    print(f"differential before launch: {np.abs(np.interp(before, times, positive - negative)).max()} V")
    assert np.all(np.interp(before, times, positive - negative) == 0)
    assert np.all(np.interp(before, times, positive) == tx.COMMON_MODE)
    assert np.interp(1e-9 + 15e-12, times, positive - negative) == pytest.approx(-0.8)


@pytest.mark.parametrize("arguments", [
    {"bits": [], "launch": 0.0},
    {"bits": [1, 0], "launch": -1e-12},
    {"bits": [1, 2], "launch": 0.0},
    {"bits": [1, 0], "launch": float("nan")},
    {"bits": [1, 0], "launch": 0.0, "edge": 70e-12},
    {"bits": [1, 0], "launch": 0.0, "edge": 0.0},
])
def test_source_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        tx.nrz_source(**arguments)


def test_source_swing_into_matched_load(tmp_path):
    bits = tx.prbs7(16)
    launch = 100e-12
    lines, centres = tx.nrz_source(bits, launch)
    stop = centres[-1] + 100e-12
    deck = tmp_path / "tx.sp"
    deck.write_text("\n".join([
        "RX16 bench transmitter into 100 ohm",
        *lines,
        "Rload txp txn 100",
        ".control",
        "set num_threads=1",
        f"tran 0.5p {stop:.6g}",
        "wrdata tx.txt v(txp)-v(txn) v(txp)+v(txn)",
        "let reached = time[length(time) - 1]",
        'echo "reached = $&reached"',
        ".endc",
        ".end",
    ]) + "\n")
    ngspice.run(deck, tmp_path, stop_time=stop)
    data = np.loadtxt(tmp_path / "tx.txt")
    times, differential, common = data[:, 0], data[:, 1], data[:, 3] / 2
    at_centres = np.interp(centres, times, differential)
    print(f"differential at bit centres {at_centres.min():.4f} to {at_centres.max():.4f} V")
    assert np.allclose(at_centres, np.where(np.array(bits) == 1, 0.4, -0.4), atol=1e-4)
    assert np.abs(differential[times < launch]).max() < 1e-6
    assert np.allclose(common, tx.COMMON_MODE, atol=1e-6)
