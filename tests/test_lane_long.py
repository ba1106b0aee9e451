"""Long lane tests."""

import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from benches import lane, lane_deck, lane_measure, launch
from model import tx
from tests.test_lane import CODES, PS, UI, VDD, lane_waves, nrz_wave

ROOT = pathlib.Path(__file__).resolve().parent.parent


# Periods asked by RX16_LANE_PERIODS

def test_lane_periods_default_to_one(monkeypatch):
    monkeypatch.delenv("RX16_LANE_PERIODS", raising=False)
    assert lane_measure.lane_periods() == 1


@pytest.mark.parametrize("text, periods", [("1", 1), ("3", 3), (" 4\n", 4)])
def test_lane_periods_read_a_whole_number(monkeypatch, text, periods):
    monkeypatch.setenv("RX16_LANE_PERIODS", text)
    assert lane_measure.lane_periods() == periods


@pytest.mark.parametrize("text", ["0", "5", "127", "2.5", "-1", "+3", "three", "", "3 periods"])
def test_lane_periods_refuse_anything_else(monkeypatch, text):
    print(f"RX16_LANE_PERIODS={text!r} must be refused")
    monkeypatch.setenv("RX16_LANE_PERIODS", text)
    with pytest.raises(ValueError, match="whole number from 1 to 4"):
        lane_measure.lane_periods()


def test_lane_bench_refuses_a_bad_period_count_before_any_run(monkeypatch, tmp_path, capsys):
    print("the lane bench with RX16_LANE_PERIODS=7 stops before the block runs")
    monkeypatch.setenv("RX16_LANE_PERIODS", "7")
    monkeypatch.setattr(sys, "argv", ["lane.py"])
    monkeypatch.setattr(lane.ngspice, "environment", lambda: {"corner": "ss_hot", "dir": tmp_path})

    def refuse(env):
        raise AssertionError("the block runs started")

    monkeypatch.setattr(lane, "model_steps", refuse)
    assert lane.main() == 1
    assert "lane: failed: RX16_LANE_PERIODS must be a whole number from 1 to 4, not '7'" in capsys.readouterr().out


# Bit counts

def test_one_period_sends_the_bits_of_the_ci_lane():
    bits = lane_measure.lane_bits(1)
    assert len(bits) == 64 + 127 + 24
    assert bits == tx.prbs7(215, state=lane_measure.LANE_STATE)
    assert lane_measure.compared_bits(bits) == 127


def test_three_periods_send_three_times_the_compared_bits():
    bits = lane_measure.lane_bits(3)
    assert len(bits) == 64 + 381 + 24
    assert bits[:215] == lane_measure.lane_bits(1)
    assert lane_measure.compared_bits(bits) == 381
    assert bits[64:64 + 127] == bits[64 + 127:64 + 254] == bits[64 + 254:64 + 381]


@pytest.mark.parametrize("periods", [0, 5])
def test_lane_bits_refuse_a_period_count_out_of_reach(periods):
    with pytest.raises(lane_measure.BenchError, match="1 to 4 PRBS7 periods"):
        lane_measure.lane_bits(periods)


@pytest.mark.parametrize("count", [214, 216, 64 + 24, 64 + 5 * 127 + 24])
def test_compared_bits_refuse_a_count_that_is_not_whole_periods(count):
    with pytest.raises(lane_measure.BenchError, match="sent bits do not hold"):
        lane_measure.compared_bits([0, 1] * (count // 2) + [0] * (count % 2))


@pytest.mark.parametrize("periods", [1, 3])
def test_launch_extends_the_clocks_over_the_lane(periods):
    placed = launch.place_launch({"data_delay": 1.2e-9, "decision_delay": 10 * PS}, 0.3e-9 + UI * np.arange(40), UI,
                              periods)
    assert placed["edges"].size == int((64 + periods * 127 + 24 + 80) * UI / UI) + 8


@pytest.mark.parametrize("periods, bits", [(1, 215), (3, 469)])
def test_lane_deck_carries_the_bits_and_stop_time(monkeypatch, tmp_path, periods, bits):
    print(f"lane deck of {periods} periods: {bits} bits, stopping 20 UI after the last arrives")
    library = tmp_path / "rx16_cosim.so"
    library.write_bytes(b"")
    real_deck = lane_deck.deck
    monkeypatch.setattr(lane.lane_deck, "deck", lambda *args, **kwargs: real_deck(*args, **kwargs, library=library))
    stops = []

    class Stopped(Exception):
        pass

    def stop_here(deck, folder, stop_time=None):
        stops.append(stop_time)
        raise Stopped

    monkeypatch.setattr(lane.ngspice, "run", stop_here)
    env = {"dir": tmp_path, "vdd": VDD, "header": "header.spice", "netlist": "cells.spice", "corner": "ss_hot"}
    found = {"launch": 0.6e-9, "data_delay": 0.3e-9, "codes": {**CODES, "eqos": 0}, "input_delay": 0.15e-9,
             "model_height": 0.15, "decision_delay": 10 * PS, "lock_phase": 0.1}
    with pytest.raises(Stopped):
        lane.lane_steps(env, found, periods)
    record = (tmp_path / "lane" / "record.json").read_text()
    assert len(re.search(r'"bits": \[([^\]]*)\]', record).group(1).split(",")) == bits
    assert stops == [pytest.approx(0.9e-9 + (bits + 20) * UI, rel=1e-12)]
    assert f"tran 1e-12 {stops[0]:.4g} 0 {lane_deck.TMAX}" in (tmp_path / "lane" / "lane.cir").read_text()


# Figures over the compared bits and each period

def stretch_input(jitters, rates):
    """Sampler differential and instants whose period k has boundary jitter jitters[k] and its ring rates[k] ppm.

    Each bit's boundaries lie halfway between its instant and its neighbours', moved alternately
    by the period's jitter, so period k's eye is its spacing less twice its jitter wide.
    """
    bits = np.array(lane_measure.lane_bits(3)[64:64 + 381])
    spacings = np.repeat([UI / (1 + ppm * 1e-6) for ppm in rates], 127)
    instants = 1e-9 + np.concatenate([[0.0], np.cumsum(spacings[:-1])])
    jitter = np.repeat(jitters, 127)
    signs = np.where(np.arange(bits.size) % 2 == 0, 1.0, -1.0)
    halves = np.concatenate([[spacings[0] / 2], np.diff(instants) / 2])
    starts = instants - halves + signs * jitter
    time = np.arange(0, instants[-1] + 3e-9, PS)
    return time, nrz_wave(time, starts, bits, 0.1, 20 * PS), instants, bits


def test_stretch_figures_known_answer():
    print("three periods: jitter 4, 12 and 8 ps, ring +700, -300 and +100 ppm")
    jitters, rates = (4 * PS, 12 * PS, 8 * PS), (700, -300, 100)
    time, differential, instants, bits = stretch_input(jitters, rates)
    figures = lane_measure.stretch_figures(time, differential, instants, bits, instants)
    assert sorted(figures) == sorted(f"{name}_stretch{k}" for name in ("eye_width_ui", "ring_error_ppm")
                                     for k in (1, 2, 3))
    for k, (jitter, ppm) in enumerate(zip(jitters, rates), start=1):
        assert figures[f"eye_width_ui_stretch{k}"] == pytest.approx((UI - 2 * jitter) / UI, abs=2e-3)
        assert figures[f"ring_error_ppm_stretch{k}"] == pytest.approx(ppm, abs=0.5)


def test_stretch_figures_refuse_a_partial_or_single_period():
    time, differential, instants, bits = stretch_input((4 * PS,) * 3, (0, 0, 0))
    for count in (127, 380):
        with pytest.raises(lane_measure.BenchError, match="not whole PRBS7 periods"):
            lane_measure.stretch_figures(time, differential, instants[:count], bits[:count], instants[:count])
    with pytest.raises(lane_measure.BenchError, match="not whole PRBS7 periods"):
        lane_measure.stretch_figures(time, differential, instants, bits, instants[:-1])


def test_one_period_lane_prints_no_stretch():
    waves, bits, centres, found = lane_waves()
    figures, _ = lane_measure.lane_figures(waves, bits, centres, found, VDD)
    assert figures["bits"] == 127
    assert not [name for name in figures if "stretch" in name]


def test_model_eye_over_three_periods():
    print("the model eye at the lane's instants over three periods, 150 mV against the lane's 125 mV")
    waves, bits, centres, found = lane_waves(periods=3)
    figures, _ = lane_measure.lane_figures(waves, bits, centres, found, VDD)
    assert figures["model_eye_mv"] == pytest.approx(150.0, abs=1e-6)
    assert figures["model_eye_error_pct"] == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("ppm", [0, 300, -450])
def test_three_period_lane_figures(ppm):
    print(f"lane of three periods with the data clocks and bits {ppm:+} ppm off the bit rate")
    waves, bits, centres, found = lane_waves(spacing=UI / (1 + ppm * 1e-6), periods=3)
    figures, startup_ok = lane_measure.lane_figures(waves, bits, centres, found, VDD)
    assert figures["errors"] == 3 and figures["bits"] == 381
    assert figures["eye_width_ui"] == pytest.approx(42.5 / 62.5, abs=1e-3)
    assert figures["ring_error_ppm"] == pytest.approx(ppm, abs=0.5)
    for k in (1, 2, 3):
        assert figures[f"eye_width_ui_stretch{k}"] == pytest.approx(42.5 / 62.5, abs=1e-3)
        assert figures[f"ring_error_ppm_stretch{k}"] == pytest.approx(ppm, abs=0.5)
    assert startup_ok


# Summary of the lane-long target

FIGURES = {"errors": "0", "bits": "381", "eye_width_ui": "0.41", "ring_error_ppm": "-120.5",
           "eye_width_ui_stretch1": "0.47", "ring_error_ppm_stretch1": "717", "eye_width_ui_stretch2": "0.41",
           "ring_error_ppm_stretch2": "-332", "eye_width_ui_stretch3": "0.44", "ring_error_ppm_stretch3": "12",
           "cpu_s": "2700"}


def summarise(folder, lines):
    """Write a bench console into a long lane's run folder and run the summary target on it."""
    log = folder / "spec" / "lane" / "ss_hot" / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("".join(line + "\n" for line in lines))
    return subprocess.run(["make", "-s", "-C", str(ROOT), "lane-long-summary", f"LANE_LONG_RUN={folder}"],
                          capture_output=True, text=True)


def test_summary_keeps_every_figure(tmp_path):
    print("summary of a whole long lane console")
    console = ["lane: corner ss_hot", "lane: comparing 3 PRBS7 periods, 381 bits", "eye_height_mv = 150",
               *(f"{name} = {value}" for name, value in FIGURES.items()), "lane: 2710 s wall"]
    result = summarise(tmp_path, console)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = (tmp_path / "summary.txt").read_text().splitlines()
    assert lines[0].startswith("ss_hot lane over 3 PRBS7 periods, commit ")
    assert lines[1:] == [f"{name} = {value}" for name, value in FIGURES.items()]


def test_summary_records_a_failed_bench_and_fails(tmp_path):
    result = summarise(tmp_path, ["lane: corner ss_hot", "cpu_s = 900", "lane: failed: the lane case did not lock"])
    assert result.returncode != 0
    assert (tmp_path / "summary.txt").read_text().splitlines()[1] == "lane: failed: the lane case did not lock"


def test_summary_fails_a_missing_figure_or_console(tmp_path):
    result = summarise(tmp_path / "short", [f"{name} = {value}" for name, value in FIGURES.items()
                                            if name != "ring_error_ppm_stretch2"])
    assert result.returncode != 0 and "has no ring_error_ppm_stretch2" in result.stdout
    absent = subprocess.run(["make", "-s", "-C", str(ROOT), "lane-long-summary", f"LANE_LONG_RUN={tmp_path / 'none'}"],
                            capture_output=True, text=True)
    assert absent.returncode != 0 and "is missing" in absent.stdout
