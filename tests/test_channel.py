"""Channel model and ngspice subcircuit"""

import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from channel import channel  # noqa: E402
from model import ngspice  # noqa: E402

# Agreement of the ngspice pulse response with the FFT of the model S21
PEAK_TOLERANCE = 0.01
PEAK_TIME_TOLERANCE = 1e-12
CURSOR_TOLERANCE = 0.005
AC_TOLERANCE_DB = 0.5


def decibels(value):
    return 20 * np.log10(np.abs(value))


def check_pulse(subcircuit, folder):
    """Raise unless the ngspice pulse response matches the FFT of the model S21."""
    times, voltage = channel.simulate_pulse(subcircuit, folder, amplitude=0.8, start=100e-12)
    model_times, model_voltage = channel.fft_response(channel.sdd21, 0.8, 100e-12)
    peak, peak_time, post = channel.cursors(times, voltage)
    model_peak, model_time, model_post = channel.cursors(model_times, model_voltage)
    print(f"ngspice peak {peak * 1e3:.2f} mV at {peak_time * 1e12:.1f} ps, "
          f"post-cursors {np.round(post * 1e3, 2)} mV")
    print(f"FFT     peak {model_peak * 1e3:.2f} mV at {model_time * 1e12:.1f} ps, "
          f"post-cursors {np.round(model_post * 1e3, 2)} mV")
    assert abs(peak - model_peak) <= PEAK_TOLERANCE * model_peak
    assert abs(peak_time - model_time) <= PEAK_TIME_TOLERANCE
    assert np.all(np.abs(post - model_post) <= CURSOR_TOLERANCE * model_peak)


def element_values(text):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "RLC" and len(fields) == 4:
            values[fields[0]] = float(fields[3])
        elif fields and fields[0].startswith("T"):
            values[fields[0]] = float(re.search(r"td=(\S+)", line).group(1))
    return values


# Model

def test_trace_loss_is_fourteen_db_at_nyquist():
    trace = decibels(channel.sdd21([8e9], pads=False)[0])
    whole = decibels(channel.sdd21([8e9])[0])
    print(f"SDD21 at 8 GHz: trace {trace:.3f} dB, with pads {whole:.3f} dB")
    assert trace == pytest.approx(-14.0, abs=0.01)
    assert -15.0 < whole < trace - 0.1


def test_loss_grows_with_frequency_like_skin_and_dielectric():
    freq = np.array([1e6, 1e9, 4e9, 8e9])
    loss = -decibels(channel.sdd21(freq, pads=False))
    print("trace loss (dB):", np.round(loss, 3))
    series = 20 * np.log10(1 + channel.dc_resistance() * channel.trace_length() / 100)
    assert loss[0] == pytest.approx(series, abs=0.03)
    assert np.all(np.diff(loss) > 0)
    assert 7.0 < loss[2] < 9.0


def test_mixed_mode_matches_one_side():
    freq = np.array([1e9, 8e9])
    side = channel.transmission(channel.side_abcd(freq))
    four_port = channel.network(freq)
    print("S21 of one side:", np.round(side, 4))
    assert np.allclose(channel.sdd21(freq), side, rtol=1e-9)
    assert np.allclose(four_port.s[:, 2, 0], side, rtol=1e-9)
    assert np.allclose(four_port.s[:, 1, 0], 0)


def test_fft_response_of_a_thru_is_half_the_source():
    times, voltage = channel.fft_response(lambda freq: np.ones(len(freq)), 0.8, 100e-12)
    centre, before, after = np.interp([131.25e-12, 60e-12, 200e-12], times, voltage)
    print(f"thru: {centre:.4f} V at the pulse centre, {before:.4f} V before, {after:.4f} V after")
    assert centre == pytest.approx(0.4, rel=2e-3)
    assert abs(before) < 1e-3 and abs(after) < 1e-3


def test_fft_response_of_a_delay_moves_and_keeps_the_pulse():
    delay = 500e-12
    times, voltage = channel.fft_response(lambda freq: -np.exp(-2j * np.pi * freq * delay), 0.8, 100e-12)
    centre = 131.25e-12
    moved, left = np.interp([centre + delay, centre], times, voltage)
    print(f"inverted pulse delayed by 500 ps: {moved:.4f} V at its centre, {left:.4f} V at the old centre")
    assert moved == pytest.approx(-0.4, rel=1e-3)
    assert abs(left) < 1e-3


def test_ladder_fit_follows_the_model():
    ladder = channel.fit_ladder()
    decibels_error, degrees_error = channel.fit_error(ladder)
    print(f"ladder fit: delay {ladder.delay * 1e12:.2f} ps, {decibels_error:.3f} dB, {degrees_error:.2f} degrees")
    assert decibels_error < 0.2 and degrees_error < 1.0
    assert np.all(ladder.branches >= 0) and ladder.inductance >= 0


# Generated subcircuit

def test_subcircuit_is_generated_and_current():
    text = channel.SUBCIRCUIT.read_text()
    first = text.splitlines()[0]
    print("first line:", first)
    assert "generated" in first.lower() and "channel/channel.py" in first
    assert ".subckt channel txp txn rxp rxn" in text
    for forbidden in ("rspread", "cspread", "ltra", "txl", "cpl"):
        assert forbidden not in text.lower()
    assert re.search(r"^T\w+ .* rel=10$", text, re.MULTILINE)
    assert len(re.findall(r"^Cpad_\w+ (txp|txn|rxp|rxn) 0 1\.5e-13$", text, re.MULTILINE)) == 4

    committed = element_values(text)
    fresh = element_values(channel.subcircuit_text(channel.fit_ladder()))
    print(f"{len(committed)} elements in trace.sp, {len(fresh)} from a fresh fit")
    assert committed.keys() == fresh.keys()
    for name, value in fresh.items():
        assert committed[name] == pytest.approx(value, rel=1e-3), name


def test_pulse_response_matches_fft(tmp_path):
    check_pulse(channel.SUBCIRCUIT, tmp_path)


def test_ac_loss_at_nyquist(tmp_path):
    freq, trace, whole = channel.simulate_ac(channel.SUBCIRCUIT, tmp_path)
    at_nyquist = lambda values: np.interp(np.log(8e9), np.log(freq), decibels(values))
    model_whole = decibels(channel.sdd21([8e9])[0])
    print(f"ngspice SDD21 at 8 GHz: trace {at_nyquist(trace):.3f} dB, with pads {at_nyquist(whole):.3f} dB "
          f"(model {model_whole:.3f} dB)")
    assert at_nyquist(trace) == pytest.approx(-14.0, abs=AC_TOLERANCE_DB)
    assert at_nyquist(whole) == pytest.approx(model_whole, abs=AC_TOLERANCE_DB)
    assert at_nyquist(whole) < at_nyquist(trace)


# Bad subcircuits

def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_pulse(tmp_path / "trace.sp", tmp_path / "run")
    with pytest.raises(FileNotFoundError):
        channel.simulate_ac(tmp_path / "trace.sp", tmp_path / "run")


@pytest.mark.parametrize("damage", ["truncated", "dielectric", "delay"])
def test_garbled_subcircuit_fails(tmp_path, damage):
    text = channel.SUBCIRCUIT.read_text()
    garbled = {
        "truncated": text[:len(text) // 2],
        "dielectric": re.sub(r"^(Cdi\S+ \S+) 0 ", r"\1 float ", text, flags=re.MULTILINE),
        "delay": re.sub(r"td=(\S+)", lambda match: f"td={2 * float(match.group(1)):g}", text),
    }[damage]
    path = tmp_path / "trace.sp"
    path.write_text(garbled)
    print(f"checking a {damage} copy")
    with pytest.raises((AssertionError, ngspice.SimulationError)):
        check_pulse(path, tmp_path / "run")
