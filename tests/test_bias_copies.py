"""Bias block copies bench tests."""

import math
import pathlib
import re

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


# Bias block netlist

BIAS = pathlib.Path(__file__).resolve().parents[1] / "circuits" / "bias.sp"
PORTS = {"vdd", "vss"}
SUFFIXES = {"k": 1e3, "meg": 1e6}


def elements(text):
    """Return the element lines of the bias subcircuit by name, their end comments dropped."""
    lines = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line and line[0].lower() in "nrc":
            lines[line.split()[0]] = line.split()
    return lines


def fins(tokens):
    return int(next(token for token in tokens if token.startswith("nfin=")).split("=")[1])


def ohms(tokens):
    match = re.fullmatch(r"\{([\d.]+)(k|meg)?\*rspread\}", tokens[3])
    if not match:
        raise ValueError(f"{tokens[0]} has no resistance of the form {{value*rspread}}: {tokens[3]}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def layout_faults(text):
    """Return every FinFET whose junctions do not follow its fins and every net without its wire load."""
    faults, nets = [], set()
    lines = elements(text)
    for name, tokens in lines.items():
        if name.startswith("N"):
            count = fins(tokens)
            wanted = {"asej": f"{count}e-15", "adej": f"{count}e-15", "psej": f"{count}e-7", "pdej": f"{count}e-7"}
            found = dict(token.split("=") for token in tokens if "=" in token)
            faults += [f"{name} {key}={found.get(key)}" for key, value in wanted.items() if found.get(key) != value]
            nets.update(tokens[1:4])
        elif not name.startswith("Cw_"):
            nets.update(tokens[1:3])
    faults += [f"{net} has no wire load" for net in sorted(nets - PORTS) if f"Cw_{net}" not in lines]
    return faults


def test_every_device_has_its_junctions_and_every_net_its_wire_load():
    text = BIAS.read_text()
    faults = layout_faults(text)
    print(f"{len(elements(text))} elements, faults: {faults}")
    assert faults == []

    # Catch a doubled junction and a dropped wire load
    doubled = text.replace("nfin=56 asej=56e-15", "nfin=56 asej=112e-15", 1)
    assert layout_faults(doubled) == ["Nsteal_diode asej=112e-15"]
    dropped = text.replace("Cw_ssteal ssteal vss {cwire}\n", "")
    assert layout_faults(dropped) == ["ssteal has no wire load"]


def test_stated_ratios_follow_the_chain():
    lines = elements(BIAS.read_text())
    copy_up = bias_copies.COPIES["copy_up"].ratio
    print(f"copy up {copy_up:.4f}: fins {fins(lines['Nup_copy']) / fins(lines['Nin_diode']):.4f}, "
          f"resistors {ohms(lines['Rin']) / ohms(lines['Rup']):.4f}")
    for copy, source in (("Nup_copy", "Nin_diode"), ("Nup_copy_low", "Nin_diode_low"), ("Nup_cas", "Nin_cas")):
        assert fins(lines[copy]) / fins(lines[source]) == pytest.approx(copy_up, rel=0.005), copy
    assert ohms(lines["Rin"]) / ohms(lines["Rup"]) == pytest.approx(copy_up, rel=0.005)

    # Check the 1:1 copies device for device
    pairs = [("Nin_diode_low", "Nin_diode"), ("Nbias_sink", "Nin_diode"),
             ("Nbias_sink_low", "Nin_diode"), ("Nsteal", "Nsteal_diode")]
    for copy, source in pairs:
        assert fins(lines[copy]) == fins(lines[source]), copy
    assert ohms(lines["Rbias"]) == ohms(lines["Rin"])
    assert ohms(lines["Rsteal_copy"]) == ohms(lines["Rsteal_diode"])
    assert fins(lines["Nclk_diode"]) >= 100

    with pytest.raises(ValueError):
        ohms(["Rbad", "a", "b", "5k"])
