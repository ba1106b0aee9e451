"""Clock path mismatch bench tests."""

import math
import re

import numpy as np
import pytest

from benches import clock_mismatch, dco_deck, dco_measure
from benches.dco_deck import BIAS_INSTANCE, CLOCK_GENERATOR, CLOCK_INSTANCE
from benches.measure import MeasurementError

ROOT = dco_deck.ROOT
CASES = ROOT / "tests" / "cases"

PS = 1e-12
VDD = 0.7
PERIOD = 250 * PS


# Signal helpers

def clock(time, delay, duty=0.5, rise=10 * PS):
    """Rail-to-rail trapezoid clock whose rising edge crosses VDD/2 at delay + k * PERIOD."""
    phase = np.mod(time - delay + rise / 2, PERIOD)
    return VDD * (np.clip(phase / rise, 0, 1) - np.clip((phase - duty * PERIOD) / rise, 0, 1))


def run_columns(time, swings=(0.15,) * 4, duties=(0.5,) * 8, offsets=(0.0,) * 8, period=PERIOD):
    """Eight clocks, the eight ring nets with stage k 45 k degrees late at its own swing, and a supply current."""
    clocks = [clock(time * PERIOD / period, 100 * PS + phase * PERIOD / 8 + offsets[phase], duties[phase])
              for phase in range(8)]
    ring = []
    for stage, swing in enumerate(swings):
        difference = swing * np.cos(2 * math.pi * time / period - math.radians(45 * stage))
        ring += [0.5 + difference / 2, 0.5 - difference / 2]
    return np.column_stack(clocks + ring + [np.full(time.shape, -10e-3)])


def time_axis(stop=4e-9, step=0.5 * PS):
    return np.arange(0, stop, step)


# Seed count

def test_seed_count_defaults_and_reads_a_whole_number():
    assert clock_mismatch.seed_count({}) == clock_mismatch.DEFAULT_SEEDS
    assert clock_mismatch.seed_count({"RX16_CLOCK_SEEDS": ""}) == clock_mismatch.DEFAULT_SEEDS
    assert clock_mismatch.seed_count({"RX16_CLOCK_SEEDS": "50"}) == 50


@pytest.mark.parametrize("text", ["0", "-3", "four", "2.5", "1e2"])
def test_seed_count_refuses_a_garbled_count(text):
    with pytest.raises(MeasurementError, match="RX16_CLOCK_SEEDS"):
        clock_mismatch.seed_count({"RX16_CLOCK_SEEDS": text})


# Offsets

def case_cells():
    return dco_deck.subcircuits((CASES / "clock_mismatch_cells.sp").read_text())


def test_devices_follow_the_instances_with_fins_times_multiplier():
    devices = clock_mismatch.instance_devices(case_cells(), "chain", "xtop")
    assert devices == [("xtop.Nspare", 6),
                       ("xtop.xfirst.Npair", 8), ("xtop.xfirst.Ntail", 25),
                       ("xtop.xsecond.Npair", 8), ("xtop.xsecond.Ntail", 25)]
    with pytest.raises(MeasurementError, match="not in the netlist"):
        clock_mismatch.instance_devices(case_cells(), "missing", "xtop")
    with pytest.raises(MeasurementError, match="nfin"):
        clock_mismatch.device_size("Nodd d g s b nmos_lvt l=20n")


def test_offsets_are_the_seeds_own_and_scale_with_the_root_of_the_fins():
    devices = [(f"x.N{index}", 9 if index % 2 else 4) for index in range(4000)]
    first = clock_mismatch.draw_offsets(devices, 0)
    assert clock_mismatch.draw_offsets(devices, 0) == first
    assert clock_mismatch.draw_offsets(devices, 1) != first
    nine = np.array([value for (_, fins), value in zip(devices, first.values()) if fins == 9])
    four = np.array([value for (_, fins), value in zip(devices, first.values()) if fins == 4])
    print(f"sigma {np.std(nine) * 1e3:.2f} mV at 9 fins, {np.std(four) * 1e3:.2f} mV at 4 fins")
    assert np.std(nine) == pytest.approx(0.010, rel=0.06)
    assert np.std(four) == pytest.approx(0.015, rel=0.06)
    assert abs(np.mean(nine)) < 0.001


def test_copies_carry_each_devices_own_offset():
    cells = case_cells()
    devices = clock_mismatch.instance_devices(cells, "chain", "xtop")
    offsets = {device: 0.001 * (index + 1) for index, (device, _) in enumerate(devices)}
    lines = clock_mismatch.instance_copies(cells, "chain", "xtop", offsets)
    text = "\n".join(lines)
    copies = dco_deck.subcircuits(text)
    assert set(copies) == {"chain_xtop", "leaf_xtop_xfirst", "leaf_xtop_xsecond"}
    assert copies["chain_xtop"][0] == ["in", "out", "nbias", "vdd", "vss"]
    assert "xfirst in mid nbias vdd vss leaf_xtop_xfirst" in copies["chain_xtop"][1]
    assert "xsecond mid out nbias vdd vss leaf_xtop_xsecond" in copies["chain_xtop"][1]
    assert "Rload vdd out 1k" in copies["leaf_xtop_xsecond"][1]

    # Check every device's value, the old delvtrand dropped
    found = {}
    for cell, prefix in (("chain_xtop", "xtop"), ("leaf_xtop_xfirst", "xtop.xfirst"),
                         ("leaf_xtop_xsecond", "xtop.xsecond")):
        for line in copies[cell][1]:
            if line.startswith("N"):
                assert line.count("delvtrand=") == 1
                found[f"{prefix}.{line.split()[0]}"] = float(re.search(r"delvtrand=(\S+)", line).group(1))
    assert found == pytest.approx(offsets)
    assert "adej=25e-15" in text


def test_copies_refuse_a_device_without_an_offset_or_a_missing_cell():
    cells = case_cells()
    devices = clock_mismatch.instance_devices(cells, "chain", "xtop")
    offsets = {device: 0.0 for device, _ in devices[:-1]}
    with pytest.raises(MeasurementError, match="xtop.xsecond.Ntail"):
        clock_mismatch.instance_copies(cells, "chain", "xtop", offsets)
    with pytest.raises(MeasurementError, match="not in the netlist"):
        clock_mismatch.instance_copies(cells, "missing", "xtop", {})


def real_cells():
    names = ["bias", "dco_stage", "clk_buf", "cml2cmos", "dco", "clockgen"]
    return "\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in names)


def device_lines(name):
    return sum(1 for line in (ROOT / "circuits" / f"{name}.sp").read_text().splitlines() if line.startswith("N"))


def test_real_clock_path_has_every_device_of_its_instances():
    cells = dco_deck.subcircuits(real_cells())
    devices = clock_mismatch.clock_path_devices(cells)
    expected = (device_lines("bias") + 4 * device_lines("dco_stage") + 8 * device_lines("clk_buf")
                + 8 * device_lines("cml2cmos"))
    print(f"{len(devices)} devices in the bias block and the clock path")
    assert len(devices) == expected
    assert len({device for device, _ in devices}) == len(devices)
    assert ("xclk.xdco.xstage3.Ntail", 618) in devices
    assert ("xclk.xbuf7.Ntail", 137) in devices
    assert any(device.startswith("xbias.") for device, _ in devices)


def test_mismatch_deck_replaces_both_instances_with_their_copies():
    cells = dco_deck.subcircuits(real_cells())
    devices = clock_mismatch.clock_path_devices(cells)
    offsets = clock_mismatch.draw_offsets(devices, 3)
    clock_line = f"{CLOCK_INSTANCE} iref b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss " \
                 f"{CLOCK_GENERATOR}"
    deck = "\n".join(["clock", ".include cells.sp", "Iref vdd iref 20u", BIAS_INSTANCE, clock_line, ".end"])
    text = clock_mismatch.mismatch_deck(deck, cells, offsets)
    lines = text.splitlines()
    assert lines[0] == "clock"
    assert BIAS_INSTANCE.rsplit(" ", 1)[0] + " bias_xbias" in lines
    assert clock_line.rsplit(" ", 1)[0] + " clockgen_xclk" in lines
    copies = dco_deck.subcircuits(text)
    assert len([name for name in copies if name.startswith("dco_stage_")]) == 4
    assert len([name for name in copies if name.startswith("clk_buf_")]) == 8
    assert len([name for name in copies if name.startswith("cml2cmos_")]) == 8
    devices_in_copies = [line for _, body in copies.values() for line in body if line.startswith("N")]
    assert len(devices_in_copies) == len(devices)
    assert all(line.count("delvtrand=") == 1 for line in devices_in_copies)
    assert lines.index(BIAS_INSTANCE.rsplit(" ", 1)[0] + " bias_xbias") > max(
        index for index, line in enumerate(lines) if line.startswith(".ends"))


def test_mismatch_deck_refuses_a_missing_or_repeated_instance():
    cells = dco_deck.subcircuits(real_cells())
    offsets = clock_mismatch.draw_offsets(clock_mismatch.clock_path_devices(cells), 0)
    clock_line = f"{CLOCK_INSTANCE} a b {CLOCK_GENERATOR}"
    with pytest.raises(MeasurementError, match="no instance"):
        clock_mismatch.mismatch_deck("\n".join(["clock", BIAS_INSTANCE, ".end"]), cells, offsets)
    with pytest.raises(MeasurementError, match="twice"):
        clock_mismatch.mismatch_deck("\n".join(["clock", BIAS_INSTANCE, clock_line, clock_line]), cells, offsets)


# Measurement

def test_stage_swings_known_answer_and_least():
    time = time_axis()
    columns = run_columns(time, swings=(0.15, 0.15, 0.075, 0.3))
    swings = clock_mismatch.stage_swings(time, columns[:, 8:16])
    assert swings == pytest.approx([0.15, 0.15, 0.075, 0.3], rel=1e-3)
    with pytest.raises(MeasurementError, match="shape"):
        clock_mismatch.stage_swings(time, columns[:, 8:15])


def test_clock_figures_known_run():
    time = time_axis()
    duties = [0.5] * 8
    duties[2], duties[6] = 0.4, 0.55
    offsets = [0.0] * 8
    offsets[5] = 4 * PS
    result = clock_mismatch.clock_figures(time, run_columns(time, (0.15, 0.12, 0.15, 0.15), duties, offsets),
                                          VDD, 2e-9)
    assert result["frequency"] == pytest.approx(4e9, rel=1e-6)
    assert result["swing"] == pytest.approx(0.12, rel=1e-3)
    assert result["duty"][2] == pytest.approx(0.4, abs=1e-3)
    assert result["duty"][6] == pytest.approx(0.55, abs=1e-3)
    assert result["phase_error"][5] == pytest.approx(3.5 * PS, abs=0.01 * PS)
    assert result["phase_error"][0] == pytest.approx(-0.5 * PS, abs=0.01 * PS)


def test_clock_figures_fail_on_a_stopped_ring_or_a_dead_clock():
    time = time_axis()
    with pytest.raises(dco_measure.RingStopped, match="5.00 mV"):
        clock_mismatch.clock_figures(time, run_columns(time, (0.15, 0.005, 0.15, 0.15)), VDD, 2e-9)
    columns = run_columns(time)
    columns[:, 3] = 0.1
    with pytest.raises(MeasurementError, match="clk3"):
        clock_mismatch.clock_figures(time, columns, VDD, 2e-9)
    with pytest.raises(MeasurementError, match="windows"):
        clock_mismatch.clock_figures(time, columns, VDD, 3.5e-9)


# Figures

def result(swing, frequency, duty=(0.5, 0.5), phase_error=(0.0, 0.0)):
    return {"swing": swing, "frequency": frequency, "duty": list(duty), "phase_error": list(phase_error)}


def test_seed_figures_known_answer():
    nominal = result(0.150, 4e9)
    seeds = {0: result(0.120, 4.004e9, (0.47, 0.52), (1e-12, -2e-12)),
             1: result(0.180, 3.990e9, (0.45, 0.56), (3e-12, 0.5e-12))}
    figures = clock_mismatch.seed_figures(nominal, seeds)
    assert figures == pytest.approx({"seeds": 2, "swing_ratio_min": 0.8, "swing_mv_min": 120.0,
                                     "duty_pct_min": 45.0, "duty_pct_max": 56.0, "phase_error_ps_max": 3.0,
                                     "frequency_ppm_max": 2500.0})


def test_seed_figures_take_the_worst_seed_in_both_orders_and_either_sign():
    nominal = result(0.150, 4e9)
    slow = result(0.100, 3.996e9, (0.44, 0.50), (-5e-12, 1e-12))
    fast = result(0.140, 4.002e9, (0.50, 0.57), (2e-12, 1e-12))
    for seeds in ({0: slow, 1: fast}, {0: fast, 1: slow}):
        figures = clock_mismatch.seed_figures(nominal, seeds)
        assert figures["swing_mv_min"] == pytest.approx(100.0)
        assert figures["swing_ratio_min"] == pytest.approx(2 / 3)
        assert figures["duty_pct_min"] == pytest.approx(44.0)
        assert figures["duty_pct_max"] == pytest.approx(57.0)
        assert figures["phase_error_ps_max"] == pytest.approx(5.0)
        assert figures["frequency_ppm_max"] == pytest.approx(1000.0)
    assert clock_mismatch.seed_figures(nominal, {0: fast})["frequency_ppm_max"] == pytest.approx(500.0)


def test_seed_figures_refuse_no_seed_or_a_value_that_is_not_finite():
    nominal = result(0.150, 4e9)
    with pytest.raises(MeasurementError):
        clock_mismatch.seed_figures(nominal, {})
    with pytest.raises(MeasurementError):
        clock_mismatch.seed_figures(nominal, {0: result(float("nan"), 4e9)})
    with pytest.raises(MeasurementError):
        clock_mismatch.seed_figures(nominal, {0: result(0.1, 4e9, (0.5, float("nan")))})
    with pytest.raises(MeasurementError):
        clock_mismatch.seed_figures(result(0.150, 0.0), {0: result(0.1, 4e9)})


# Bench

def fake_bench(monkeypatch, tmp_path, outcomes):
    """Stand in for the runs: the operating code, and each run's figures or failure from outcomes."""
    def operating_code(environment, folder, history, budget):
        history.append({"code": (12, 92), "frequency": 4e9})
        return 12, 92

    def run_seed(environment, folder, code, frequency, layout, cells, offsets=None):
        assert code == (12, 92) and frequency == 4e9
        outcome = outcomes["nominal" if offsets is None else int(folder.name.split("_")[1])]
        if isinstance(outcome, Exception):
            raise outcome
        return dict(outcome, swings=[outcome["swing"]] * 4)

    environment = {"corner": "ss_hot_rclow", "dir": tmp_path, "netlist": tmp_path / "cells.spice", "vdd": 0.665}
    (tmp_path / "cells.spice").write_text(real_cells())
    monkeypatch.setattr(clock_mismatch.ngspice, "environment", lambda: environment)
    monkeypatch.setattr(clock_mismatch.dco, "operating_code", operating_code)
    monkeypatch.setattr(clock_mismatch.dco_deck, "ring_layout", lambda environment: None)
    monkeypatch.setattr(clock_mismatch.dco_deck, "netlist_text", lambda environment: real_cells())
    monkeypatch.setattr(clock_mismatch, "run_seed", run_seed)


def test_bench_prints_every_seed_and_the_worst(monkeypatch, tmp_path, capsys):
    outcomes = {"nominal": result(0.150, 4e9), 0: result(0.140, 4.001e9, (0.48, 0.51)),
                1: result(0.120, 3.998e9, (0.46, 0.50))}
    fake_bench(monkeypatch, tmp_path, outcomes)
    monkeypatch.setenv("RX16_CLOCK_SEEDS", "2")
    assert clock_mismatch.main() == 0
    out = capsys.readouterr().out
    assert "seed 0: swing 140.0 mV" in out and "seed 1: swing 120.0 mV" in out
    assert "\nseeds = 2\n" in out
    assert "\nswing_mv_min = 120\n" in out
    assert "\nduty_pct_min = 46\n" in out
    assert "\nfrequency_ppm_max = 500\n" in out


def test_a_stopped_ring_fails_its_seed_and_the_bench_without_a_crash(monkeypatch, tmp_path, capsys):
    outcomes = {"nominal": result(0.150, 4e9), 0: result(0.140, 4.001e9),
                1: dco_measure.RingStopped("the ring does not oscillate: 3.10 mV of differential amplitude"),
                2: result(0.130, 4.002e9)}
    fake_bench(monkeypatch, tmp_path, outcomes)
    monkeypatch.setenv("RX16_CLOCK_SEEDS", "3")
    assert clock_mismatch.main() == 1
    captured = capsys.readouterr()
    assert "seed 1: failed, the ring does not oscillate: 3.10 mV" in captured.out
    assert "seed 2: swing 130.0 mV" in captured.out
    assert "\nseeds = 2\n" in captured.out
    assert "1 of 3 seeds failed: [1]" in captured.err


def test_a_failed_nominal_run_or_a_bad_seed_count_fails_the_bench(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, {"nominal": MeasurementError("clk0: 0 complete high phases")})
    assert clock_mismatch.main() == 1
    assert "clk0" in capsys.readouterr().err
    monkeypatch.setenv("RX16_CLOCK_SEEDS", "none")
    assert clock_mismatch.main() == 1
    assert "RX16_CLOCK_SEEDS" in capsys.readouterr().err


# Offsets on part of the path

def test_offset_parts_read_a_list_or_every_device():
    assert clock_mismatch.offset_parts({}) is None
    assert clock_mismatch.offset_parts({"RX16_CLOCK_OFFSETS": " "}) is None
    assert clock_mismatch.offset_parts({"RX16_CLOCK_OFFSETS": "xclk.xconv, xbias"}) == ["xclk.xconv", "xbias"]


def test_kept_offsets_zero_every_other_device_and_keep_the_draws():
    offsets = {"xbias.Nref_diode": 0.011, "xclk.xconv0.Npair_p": -0.004, "xclk.xconv7.Nlatch_n": 0.02,
               "xclk.xbuf0.Ntail": 0.002}
    kept = clock_mismatch.kept_offsets(offsets, ["xclk.xconv"])
    assert kept == {"xbias.Nref_diode": 0.0, "xclk.xconv0.Npair_p": -0.004, "xclk.xconv7.Nlatch_n": 0.02,
                    "xclk.xbuf0.Ntail": 0.0}
    assert clock_mismatch.kept_offsets(offsets, ["xbias", "xclk.xbuf0"]) == {
        "xbias.Nref_diode": 0.011, "xclk.xconv0.Npair_p": 0.0, "xclk.xconv7.Nlatch_n": 0.0, "xclk.xbuf0.Ntail": 0.002}
    assert clock_mismatch.kept_offsets(offsets, None) == offsets
    with pytest.raises(MeasurementError, match="xclk.xconverter"):
        clock_mismatch.kept_offsets(offsets, ["xclk.xconverter"])


def test_bench_with_part_of_the_path_says_so(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, {"nominal": result(0.150, 4e9), 0: result(0.140, 4.001e9)})
    monkeypatch.setenv("RX16_CLOCK_SEEDS", "1")
    monkeypatch.setenv("RX16_CLOCK_OFFSETS", "xclk.xconv")
    assert clock_mismatch.main() == 0
    assert f"{8 * device_lines('cml2cmos')} of " in capsys.readouterr().out
    monkeypatch.setenv("RX16_CLOCK_OFFSETS", "xclk.xconverter")
    assert clock_mismatch.main() == 1
    assert "begin no device" in capsys.readouterr().err
