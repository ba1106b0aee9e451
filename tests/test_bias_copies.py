"""Bias block copies bench tests."""

import math

import pytest

from benches import bias_copies
from benches.bias_copies import Copy
from benches.measure import MeasurementError

COPIES = {
    "input": Copy("xbias.nin", 20e-6, None, "reference"),
    "copy_up": Copy("xbias.nup", 15.0, "xbias.nin", "15 times the input"),
    "steal": Copy("xbias.nsteal", 1.0, "xbias.nsteal_diode", "1:1"),
}
CURRENTS = {"xbias.nin": 20e-6, "xbias.nup": 315e-6, "xbias.nsteal": 28.5e-6, "xbias.nsteal_diode": 30e-6}


def log_of(currents):
    return "".join(f"current {device} = {value:.6e}\n" for device, value in currents.items())


def test_copy_errors_known_answer():
    errors = bias_copies.copy_errors(CURRENTS, COPIES)
    print({name: f"{error:+.3f}%" for name, (_, _, error) in errors.items()})
    assert errors["input"] == pytest.approx((20e-6, 20e-6, 0.0), abs=1e-12)
    assert errors["copy_up"][1] == pytest.approx(300e-6)
    assert errors["copy_up"][2] == pytest.approx(5.0)
    assert errors["steal"][2] == pytest.approx(-5.0)


def test_worst_error_takes_the_largest_magnitude_in_either_order():
    small = (1.0, 1.0, +2.0)
    large = (1.0, 1.0, -7.5)
    for errors in ({"a": small, "b": large}, {"b": large, "a": small}):
        name, worst = bias_copies.worst_error(errors)
        print(f"worst {name}: {worst}%")
        assert (name, worst) == ("b", 7.5)
    with pytest.raises(MeasurementError):
        bias_copies.worst_error({})


def test_read_currents_takes_magnitudes_and_refuses_a_missing_device():
    log = log_of({"xbias.nin": 20e-6, "xbias.np_copy": -301e-6})
    currents = bias_copies.read_currents(log, ["xbias.nin", "xbias.np_copy"])
    assert currents == pytest.approx({"xbias.nin": 20e-6, "xbias.np_copy": 301e-6})
    with pytest.raises(MeasurementError):
        bias_copies.read_currents(log, ["xbias.nin", "xbias.nup"])


@pytest.mark.parametrize("text", ["current xbias.nin = nan\n", "current xbias.nin = 0\n",
                                  "current xbias.nin = garbled\n", ""])
def test_read_currents_refuses_garbled_values(text):
    with pytest.raises(MeasurementError):
        bias_copies.read_currents(text, ["xbias.nin"])


def test_copy_errors_refuse_a_missing_source_or_a_bad_statement():
    currents = dict(CURRENTS)
    del currents["xbias.nsteal_diode"]
    with pytest.raises(MeasurementError):
        bias_copies.copy_errors(currents, COPIES)
    with pytest.raises(MeasurementError):
        bias_copies.copy_errors(CURRENTS, {"bad": Copy("xbias.nin", -1.0, None, "negative")})
    with pytest.raises(MeasurementError):
        bias_copies.copy_errors(CURRENTS, {"bad": Copy("xbias.nin", math.nan, None, "not a number")})


def test_every_copy_has_a_reason_and_the_deck_prints_every_device(tmp_path):
    environment = {"header": tmp_path / "header.sp", "netlist": tmp_path / "cells.sp", "vdd": 0.7}
    text = bias_copies.deck(environment, tmp_path).read_text()
    printed = text.count('echo "current ')
    print(f"{len(bias_copies.COPIES)} copies, {printed} currents printed")
    assert all(copy.reason for copy in bias_copies.COPIES.values())
    for device in bias_copies.measured_devices():
        assert f'echo "current {device} = $&@n.{device}[ids]"' in text
    lines = text.splitlines()
    assert "xbias iref nclk nbias pbias vcm vdd 0 bias" in lines
    assert "Iref vdd iref 2e-05" in lines
    assert any(line.startswith("xclk nclk band4 ") for line in lines)
    assert any(line.startswith("xc padp padn outp outn vcm cal nbias pbias ") for line in lines)
