"""Channel model and ngspice subcircuit"""

import difflib
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import channel  # noqa: E402
from benches import ngspice  # noqa: E402

# Agreement of the ngspice pulse response with the FFT of the model S21
PEAK_TOLERANCE = 0.01
PEAK_TIME_TOLERANCE = 1e-12
CURSOR_TOLERANCE = 0.005
AC_TOLERANCE_DB = 0.5

# Ladder against the exact trace S21 up to 20 GHz
FIT_TOLERANCE_DB = 0.05
FIT_TOLERANCE_DEGREES = 0.25
DELAY_TOLERANCE = 0.25e-12
DELAY_FREQUENCIES = [1e9, 4e9, 8e9, 16e9]

# Fresh fit against the committed ladder, which holds the delay to 6 digits
REFIT_TOLERANCE_DB = 0.01
REFIT_TOLERANCE_DEGREES = 0.1

CASES = ROOT / "tests" / "cases"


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


def group_delay(transfer, freq, step=1e6):
    freq = np.asarray(freq, dtype=float)
    return -np.angle(transfer(freq + step) / transfer(freq - step)) / (4 * np.pi * step)


def check_ladder(ladder):
    """Raise unless the ladder follows the exact trace S21 in loss, phase and group delay."""
    decibels_error, degrees_error = channel.fit_error(ladder)
    length = channel.trace_length()
    exact = group_delay(lambda freq: channel.transmission(channel.line_abcd(freq, length)), DELAY_FREQUENCIES)
    fitted = group_delay(lambda freq: channel.transmission(ladder.abcd(freq)), DELAY_FREQUENCIES)
    print(f"ladder: ideal line {ladder.delay * 1e12:.2f} ps, error to 20 GHz {decibels_error:.3f} dB "
          f"and {degrees_error:.3f} degrees")
    print(f"group delay at 1, 4, 8, 16 GHz: ladder {np.round(fitted * 1e12, 2)} ps, "
          f"trace {np.round(exact * 1e12, 2)} ps")
    assert decibels_error < FIT_TOLERANCE_DB and degrees_error < FIT_TOLERANCE_DEGREES
    assert np.all(np.abs(fitted - exact) < DELAY_TOLERANCE)
    assert np.all(ladder.branches >= 0) and ladder.inductance >= 0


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


def test_ladder_fit_converges_and_follows_the_model():
    ladder, result = channel.fit_ladder()
    print(f"fit status {result.status} after {result.nfev} evaluations: {result.message}")
    assert result.success
    check_ladder(ladder)

    # Compare the responses, because the last printed digit of a converged fit can move with the BLAS kernel
    committed = channel.read_ladder()
    freq = np.logspace(7, np.log10(20e9), 200)
    ratio = channel.transmission(ladder.abcd(freq)) / channel.transmission(committed.abcd(freq))
    decibels_error = np.max(np.abs(decibels(ratio)))
    degrees_error = np.max(np.abs(np.degrees(np.angle(ratio))))
    print(f"fresh fit against trace.sp: {decibels_error:.2e} dB, {degrees_error:.2e} degrees")
    assert decibels_error < REFIT_TOLERANCE_DB and degrees_error < REFIT_TOLERANCE_DEGREES


def test_fit_fails_unless_it_converges(monkeypatch):
    monkeypatch.setattr(channel, "FIT_EVALUATIONS", 10)
    with pytest.raises(channel.FitError, match="did not converge"):
        channel.fit_ladder()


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

    ladder = channel.read_ladder()
    print(f"trace.sp holds {ladder.sections} sections and {np.count_nonzero(ladder.branches)} skin branches")
    check_ladder(ladder)

    rendered = channel.subcircuit_text(ladder)
    differences = list(difflib.unified_diff(text.splitlines(), rendered.splitlines(), "trace.sp", "rendered",
                                            lineterm="", n=0))
    print("\n".join(differences[:12]) if differences else "trace.sp renders back byte for byte")
    assert rendered == text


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
    with pytest.raises(FileNotFoundError, match="trace.sp not found"):
        channel.read_ladder(tmp_path / "trace.sp")
    with pytest.raises(FileNotFoundError):
        check_pulse(tmp_path / "trace.sp", tmp_path / "run")
    with pytest.raises(FileNotFoundError):
        channel.simulate_ac(tmp_path / "trace.sp", tmp_path / "run")


def garble(text, damage):
    return {
        "empty": "",
        "truncated": text[:len(text) // 2],
        "value": re.sub(r"^(Rsk2_3 \S+ \S+) \S+$", r"\1 0.76O262", text, count=1, flags=re.MULTILINE),
        "missing": re.sub(r"^Cdi4_5 .*\n", "", text, flags=re.MULTILINE),
        "digits": re.sub(r"^(Lx3 \S+ \S+) (\S+)$", lambda match: f"{match.group(1)} {float(match.group(2)):.9e}",
                         text, count=1, flags=re.MULTILINE),
        "dielectric": re.sub(r"^(Cdi\S+ \S+) 0 ", r"\1 float ", text, flags=re.MULTILINE),
        "delay": re.sub(r"td=(\S+)", lambda match: f"td={2 * float(match.group(1)):g}", text),
    }[damage]


@pytest.mark.parametrize("damage, message", [
    ("empty", "no complete channel_side"),
    ("truncated", "no complete channel_side"),
    ("value", "is not a positive 6-digit value"),
    ("missing", "lacks"),
    ("digits", "is not a positive 6-digit value"),
])
def test_garbled_subcircuit_fails_to_parse(tmp_path, damage, message):
    garbled = garble(channel.SUBCIRCUIT.read_text(), damage)
    assert garbled != channel.SUBCIRCUIT.read_text()
    path = tmp_path / "trace.sp"
    path.write_text(garbled)
    print(f"parsing the {damage} copy")
    with pytest.raises(channel.SubcircuitError, match=message) as caught:
        channel.read_ladder(path)
    print(caught.value)


def test_inconsistent_subcircuit_fails_to_parse():
    path = CASES / "trace_skin_branch_disagrees.sp"
    print(f"parsing {path.name}")
    with pytest.raises(channel.SubcircuitError, match="Rsk1_0, Lsk1_0 disagree") as caught:
        channel.read_ladder(path)
    print(caught.value)


@pytest.mark.parametrize("damage", ["dielectric", "delay"])
def test_altered_subcircuit_fails_its_checks(damage):
    garbled = garble(channel.SUBCIRCUIT.read_text(), damage)
    ladder = channel.parse_ladder(garbled)
    renders_back = channel.subcircuit_text(ladder) == garbled
    print(f"the {damage} copy parses and {'renders' if renders_back else 'does not render'} back")
    with pytest.raises(AssertionError):
        assert renders_back
        check_ladder(ladder)


@pytest.mark.parametrize("damage", ["truncated", "dielectric", "delay"])
def test_garbled_subcircuit_fails_in_ngspice(tmp_path, damage):
    path = tmp_path / "trace.sp"
    path.write_text(garble(channel.SUBCIRCUIT.read_text(), damage))
    print(f"simulating the {damage} copy")
    with pytest.raises((AssertionError, ngspice.SimulationError)):
        check_pulse(path, tmp_path / "run")
