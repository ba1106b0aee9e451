"""Shared runs of identical decks inside one signoff run."""

import pathlib

import pytest

from model import ngspice


def fake_simulator(calls, fail=False):
    """A stand-in for ngspice that writes a log and the deck's wrdata file, and counts its runs."""
    def simulate(deck, folder, timeout):
        calls.append(pathlib.Path(folder) / deck.name)
        (pathlib.Path(folder) / (deck.stem + ".log")).write_text("reached = 1e-09\nvalue = 3.5\n")
        (pathlib.Path(folder) / "out.txt").write_text(f"written in {pathlib.Path(folder).parent.name}\n")
        return 1 if fail else 0
    return simulate


@pytest.fixture
def benches(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "write_spiceinit", lambda folder: None)
    folders = []
    for bench in ("model", "lane"):
        folder = tmp_path / "out" / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n.subckt r a b\nR1 a b 1k\n.ends\n")
        (folder / "run.cir").write_text("title\n.include cells.spice\nwrdata out.txt v(a)\n.end\n")
        folders.append(folder)
    return folders


def test_second_bench_shares_an_identical_deck(benches, monkeypatch):
    print("two benches run one deck whose netlists differ only in their title line")
    calls = []
    monkeypatch.setattr(ngspice, "simulate", fake_simulator(calls))
    for folder in benches:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        text = ngspice.run(folder / "run.cir", folder, stop_time=1e-9)
        assert ngspice.figures(text)["value"] == 3.5
    assert calls == [benches[0] / "run.cir"]
    assert (benches[1] / "out.txt").read_text() == "written in model\n"
    assert (benches[1] / "run.log").is_file()


def test_a_changed_netlist_runs_again(benches, monkeypatch):
    calls = []
    monkeypatch.setattr(ngspice, "simulate", fake_simulator(calls))
    (benches[1] / "cells.spice").write_text("* The cells of bench lane\n.subckt r a b\nR1 a b 2k\n.ends\n")
    for folder in benches:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        ngspice.run(folder / "run.cir", folder)
    assert len(calls) == 2


def test_a_failed_run_is_not_shared(benches, monkeypatch):
    calls = []
    monkeypatch.setattr(ngspice, "simulate", fake_simulator(calls, fail=True))
    for folder in benches:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        with pytest.raises(ngspice.SimulationError):
            ngspice.run(folder / "run.cir", folder)
    assert len(calls) == 2


def test_a_shared_run_is_checked_again(benches, monkeypatch):
    print("a stop time that the shared log does not reach fails the second bench too")
    calls = []
    monkeypatch.setattr(ngspice, "simulate", fake_simulator(calls))
    monkeypatch.setenv("SIGNOFF_DIR", str(benches[0]))
    ngspice.run(benches[0] / "run.cir", benches[0])
    monkeypatch.setenv("SIGNOFF_DIR", str(benches[1]))
    with pytest.raises(ngspice.SimulationError, match="stopped"):
        ngspice.run(benches[1] / "run.cir", benches[1], stop_time=2e-9)
    assert len(calls) == 1


def test_no_sharing_outside_signoff(benches, monkeypatch):
    calls = []
    monkeypatch.setattr(ngspice, "simulate", fake_simulator(calls))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    for folder in benches:
        ngspice.run(folder / "run.cir", folder)
    assert len(calls) == 2
    assert not (benches[0].parents[2] / "shared_runs").exists()


def test_deck_key_follows_the_included_text(tmp_path):
    (tmp_path / "a.sp").write_text("* one title\nR1 a b 1k\n")
    (tmp_path / "b.sp").write_text("* another title\nR1 a b 1k\n")
    (tmp_path / "c.sp").write_text("* one title\nR1 a b 1.1k\n")
    key = {name: ngspice.deck_key(f"t\n.include {name}\n.end\n", tmp_path) for name in ("a.sp", "b.sp", "c.sp")}
    assert key["a.sp"] == key["b.sp"] != key["c.sp"]
    assert ngspice.deck_key("t\n.include a.sp\n.end\n", tmp_path) != ngspice.deck_key("t\n.include a.sp\n.op\n.end\n",
                                                                                      tmp_path)
