"""ngspice runs and the corner that signoff hands a bench."""

import pathlib

import pytest

from benches import ngspice

CORNER = {"SIGNOFF_HEADER": "/x/header.spice", "SIGNOFF_NETLIST": "/x/cells.spice", "SIGNOFF_DIR": "/x",
          "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "85", "SIGNOFF_RSPREAD": "1.2",
          "SIGNOFF_CSPREAD": "0.8", "SIGNOFF_CWIRE": "1.5e-16"}


@pytest.fixture
def corner(monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    return monkeypatch


def test_environment_reads_the_corner(corner):
    print("every corner variable reaches the bench")
    env = ngspice.environment()
    assert env["corner"] == "ss_hot"
    assert (env["vdd"], env["temp"], env["rspread"], env["cspread"], env["cwire"]) == (0.665, 85.0, 1.2, 0.8, 1.5e-16)
    assert env["netlist"] == pathlib.Path("/x/cells.spice")


@pytest.mark.parametrize("name", sorted(CORNER))
def test_a_missing_corner_variable_fails(corner, name):
    corner.delenv(name)
    with pytest.raises(ngspice.SimulationError, match=name):
        ngspice.environment()


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_RSPREAD"])
def test_an_empty_corner_variable_fails(corner, name):
    corner.setenv(name, " ")
    with pytest.raises(ngspice.SimulationError, match=name):
        ngspice.environment()


def test_a_garbled_number_fails(corner):
    corner.setenv("SIGNOFF_CSPREAD", "1.2x")
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_CSPREAD"):
        ngspice.environment()


def fake_simulator(calls, log, code=0):
    """A stand-in for ngspice that writes the given log and counts its runs."""
    def simulate(deck, folder, timeout):
        calls.append(pathlib.Path(folder) / deck.name)
        (pathlib.Path(folder) / (deck.stem + ".log")).write_text(log)
        return code
    return simulate


@pytest.fixture
def deck(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "write_spiceinit", lambda folder: None)
    path = tmp_path / "run.cir"
    path.write_text("title\n.end\n")
    return path


def test_every_run_simulates(deck, monkeypatch):
    print("two runs of one deck in one folder both reach the simulator")
    calls = []
    monkeypatch.setattr(ngspice, "simulate", fake_simulator(calls, "reached = 1e-09\nvalue = 3.5\n"))
    for _ in range(2):
        text = ngspice.run(deck, deck.parent, stop_time=1e-9)
        assert ngspice.figures(text)["value"] == 3.5
    assert calls == [deck, deck]


def test_a_run_short_of_its_stop_time_fails(deck, monkeypatch):
    monkeypatch.setattr(ngspice, "simulate", fake_simulator([], "reached = 1e-09\n"))
    with pytest.raises(ngspice.SimulationError, match="stopped"):
        ngspice.run(deck, deck.parent, stop_time=2e-9)


def test_a_run_that_never_says_where_it_stopped_fails(deck, monkeypatch):
    monkeypatch.setattr(ngspice, "simulate", fake_simulator([], "value = 1\n"))
    with pytest.raises(ngspice.SimulationError, match="stopped"):
        ngspice.run(deck, deck.parent, stop_time=1e-9)


@pytest.mark.parametrize("log", ["Error: no such vector\nreached = 1e-09\n", "Timestep too small\nreached = 1e-09\n"])
def test_a_reported_error_fails(deck, monkeypatch, log):
    monkeypatch.setattr(ngspice, "simulate", fake_simulator([], log))
    with pytest.raises(ngspice.SimulationError, match="reported"):
        ngspice.run(deck, deck.parent, stop_time=1e-9)


def test_a_nonzero_exit_fails(deck, monkeypatch):
    monkeypatch.setattr(ngspice, "simulate", fake_simulator([], "reached = 1e-09\n", code=1))
    with pytest.raises(ngspice.SimulationError, match="exited 1"):
        ngspice.run(deck, deck.parent, stop_time=1e-9)


# Logs as ngspice 45 prints an operating point found by gmin stepping and by the transient fallback
GMIN_LOG = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nreached = 1e-09\n")
FALLBACK_LOG = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                "Note: Starting source stepping\nWarning: source stepping failed\n"
                "Note: Transient op started\nNote: Transient op finished successfully\nreached = 1e-09\n")


def test_an_operating_point_from_gmin_stepping_runs(deck, monkeypatch):
    monkeypatch.setattr(ngspice, "simulate", fake_simulator([], GMIN_LOG))
    assert "reached" in ngspice.run(deck, deck.parent, stop_time=1e-9)


def test_an_operating_point_from_the_transient_fallback_fails(deck, monkeypatch):
    print("a transient that starts from the pseudo-transient's state is refused, though ngspice calls it a success")
    monkeypatch.setattr(ngspice, "simulate", fake_simulator([], FALLBACK_LOG))
    with pytest.raises(ngspice.SimulationError, match="transient fallback"):
        ngspice.run(deck, deck.parent, stop_time=1e-9)
