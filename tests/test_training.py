"""Training on the link model and the lane bench's model figures"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import lane, lane_measure  # noqa: E402
from model import bitlink, link, training  # noqa: E402

UI = bitlink.UI


def corner_points(base=3.2e9, band_ratio=1.034, span=1.08):
    """Measured points of a geometric table: bands 0, 16 and 31 and band 9 with a middle code."""
    points = {}
    for band in (0, 9, 16, 31):
        low = base * band_ratio ** band
        points[(band, 0)] = low
        points[(band, 255)] = low * span
    points[(9, 100)] = points[(9, 0)] * (1 + (span - 1) * 100 / 255 * 1.02)
    return points


# DCO table from measured points

def test_table_passes_through_the_points_and_interpolates_between_bands():
    points = corner_points()
    table = bitlink.DcoTable.from_points(points)
    for (band, fine), frequency in points.items():
        assert table.frequency(band, fine) == pytest.approx(frequency, rel=1e-12)
    # Band 4 lies between bands 0 and 9, geometric in band and linear in fine
    assert table.frequency(4, 0) == pytest.approx(3.2e9 * 1.034 ** 4, rel=1e-9)
    assert table.frequency(4, 255) / table.frequency(4, 0) == pytest.approx(1.08, rel=1e-9)
    assert table.frequency(4, 51) == pytest.approx(table.frequency(4, 0) * (1 + 0.08 * 51 / 255), rel=1e-9)
    # Band 9 follows its middle code
    assert table.frequency(9, 100) == pytest.approx(points[(9, 100)], rel=1e-12)


def test_scaled_table_moves_every_code():
    table = bitlink.DcoTable.from_points(corner_points())
    scaled = table.scaled(1.05)
    assert scaled.frequency(20, 77) == pytest.approx(1.05 * table.frequency(20, 77), rel=1e-12)
    for factor in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            table.scaled(factor)


@pytest.mark.parametrize("garble", ["no_band_31", "band_31_rail_missing", "nan", "negative", "code_out_of_range",
                                    "fine_falls"])
def test_garbled_points_fail(garble):
    points = corner_points()
    if garble == "no_band_31":
        points = {key: value for key, value in points.items() if key[0] != 31}
    elif garble == "band_31_rail_missing":
        del points[(31, 255)]
    elif garble == "nan":
        points[(16, 0)] = float("nan")
    elif garble == "negative":
        points[(0, 0)] = -1.0
    elif garble == "code_out_of_range":
        points[(32, 0)] = 9e9
    else:
        points[(9, 100)] = points[(9, 0)] * 0.99
    with pytest.raises(ValueError):
        bitlink.DcoTable.from_points(points)


# Measured pulse in the link model

def cursor_response(cursors, pre, phases=63):
    """Response matrix with one cursor value a row, flat over the UI, peaking at phase 31."""
    offsets = np.arange(phases) * 1e-12
    bump = 1 - 0.5 * ((offsets - 31e-12) / UI) ** 2
    response = np.outer(cursors, bump)
    return offsets, response


def test_pulse_shape_centres_the_best_instant():
    offsets, response = cursor_response([0.01, 0.2, 0.05], pre=1)
    knots, values = link.pulse_shape(offsets, response, 1, 1, 31)
    assert np.all(np.diff(knots) > 0)
    centre = int(np.argmin(np.abs(knots)))
    assert knots[centre] == pytest.approx(0.0, abs=1e-12)
    assert values[centre] == pytest.approx(0.2)
    assert values[int(np.argmin(np.abs(knots - 1.0)))] == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(ValueError):
        link.pulse_shape(offsets[:10], response, 1, 1, 31)
    with pytest.raises(ValueError):
        link.pulse_shape(offsets, response, 1, 5, 31)


def test_link_eye_of_a_measured_shape():
    offsets, response = cursor_response([0.01, 0.2, 0.05, 0.02], pre=1)
    shape = link.pulse_shape(offsets, response, 1, 1, 31)
    model = bitlink.Link(bitlink.DcoTable.holding(0), shape=shape, chain_offset=0.0,
                         sampler_offsets=(0.0,) * 8, noise=0.0)
    expected = 2 * (0.2 - 0.01 - 0.05 - 0.02)
    print(f"eye at the centre {model.eye_at(0.0) * 1e3:.1f} mV, expected {expected * 1e3:.1f} mV")
    assert model.eye_at(0.0) == pytest.approx(expected, abs=1e-9)
    assert model.eye_at(0.3) < model.eye_at(0.0)
    assert model.eye_at(-0.3) < model.eye_at(0.0)


def test_measured_steps_carry_their_sign():
    table = bitlink.DcoTable.holding(0)
    quiet = {"chain_offset": 0.0, "sampler_offsets": (-5e-3,) + (0.0,) * 7, "noise": 0.0}
    for step, expected in ((3e-3, 1), (-3e-3, 0)):
        model = bitlink.Link(table, trim_step=step, **quiet)
        decisions = {model.advance(0, 60, (4,) + (0,) * 7, 0, cal=True)[0] & 1 for _ in range(20)}
        assert decisions == {expected}
    for step in (0.0, float("nan")):
        with pytest.raises(ValueError):
            bitlink.Link(table, trim_step=step)
    with pytest.raises(ValueError):
        bitlink.Link(table, shape=([0.0, 1.0], [0.1]))
    with pytest.raises(ValueError):
        bitlink.Link(table, shape=([1.0, 0.0], [0.1, 0.2]))


# BER estimate

def test_ber_of_one_margin_is_the_gaussian_tail():
    # Q(5) = 2.8665e-7
    assert link.ber_estimate([5e-3], [0.0], 0.0, 1e-3, 0.0) == pytest.approx(math.log10(2.8665e-7), abs=1e-3)
    # Twice the noise is Q(2.5) = 6.21e-3
    assert link.ber_estimate([5e-3], [0.0], 0.0, 2e-3, 0.0) == pytest.approx(math.log10(6.2097e-3), abs=1e-3)
    # An offset of either sign takes from the margin
    for offset in (2e-3, -2e-3):
        assert link.ber_estimate([5e-3], [0.0], offset, 1e-3, 0.0) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    # Jitter on a slope adds in quadrature: sqrt(1 + (1e9 * 1e-12 / 1e-3)^2) doubles nothing, 3e-12 gives sqrt(10)
    slope = 1e9
    expected = math.log10(0.5 * math.erfc(5 / math.sqrt(10) / math.sqrt(2)))
    assert link.ber_estimate([5e-3], [slope], 0.0, 1e-3, 3e-12) == pytest.approx(expected, abs=1e-6)


def test_ber_averages_over_bits_whatever_their_order():
    samples = [20e-3, 4e-3, 30e-3]
    forward = link.ber_estimate(samples, [0.0] * 3, 0.0, 1e-3, 0.0)
    backward = link.ber_estimate(samples[::-1], [0.0] * 3, 0.0, 1e-3, 0.0)
    # The 4 mV bit dominates: Q(4) / 3
    assert forward == pytest.approx(math.log10(3.1671e-5 / 3), abs=1e-3)
    assert forward == pytest.approx(backward, abs=1e-12)


def test_ber_refuses_garbled_input():
    with pytest.raises(ValueError):
        link.ber_estimate([], [], 0.0, 1e-3, 0.0)
    with pytest.raises(ValueError):
        link.ber_estimate([1e-3, 2e-3], [0.0], 0.0, 1e-3, 0.0)
    with pytest.raises(ValueError):
        link.ber_estimate([float("nan")], [0.0], 0.0, 1e-3, 0.0)
    with pytest.raises(ValueError):
        link.ber_estimate([1e-3], [0.0], 0.0, 0.0, 0.0)


# Harness measurements

def test_votes_of_late_and_early_clocks():
    # Data 0,1,0,1,... with each edge bit equal to the later data bit: every transition votes late
    late_q = 0
    for pair in range(8):
        data = pair % 2
        edge = (pair + 1) % 2
        late_q |= data << (2 * pair) | edge << (2 * pair + 1)
    previous = 1 << 14 | 0 << 15
    assert training.votes_of(late_q, previous) == (0, 8)
    # The same data with each edge bit equal to the earlier data bit votes early
    early_q = 0
    for pair in range(8):
        data = pair % 2
        early_q |= data << (2 * pair) | data << (2 * pair + 1)
    assert training.votes_of(early_q, 1 << 14 | 1 << 15) == (8, 0)
    assert training.votes_of(0, 0) == (0, 0)


def test_wrapped_phase_across_the_wrap():
    mean, spread = training.wrapped_phase([0.48, -0.49, 0.47, 10.5, -3.46])
    assert mean == pytest.approx(0.5, abs=0.02) or mean == pytest.approx(-0.5, abs=0.02)
    assert spread == pytest.approx(0.07, abs=1e-9)
    mean, spread = training.wrapped_phase([0.10, 0.14, 3.12])
    assert mean == pytest.approx(0.12, abs=1e-3) and spread == pytest.approx(0.04, abs=1e-9)
    with pytest.raises(ValueError):
        training.wrapped_phase([])


def test_config_word_fields():
    assert training.config_word(10, 1, 2) == 0x21A
    assert training.config_word(0, 4, 0) == 0x040
    for fields in ((16, 1, 1), (12, 0, 1), (12, 5, 1), (12, 1, 5), (-1, 1, 1)):
        with pytest.raises(ValueError):
            training.config_word(*fields)


def lock_record(**changes):
    record = {"state": "LOCKED", "cause": "none", "lock_us": 20.0, "shortest_ps": 490.0, "reset_bands": [0],
              "offset_mv": 3.0}
    return {**record, **changes}


@pytest.mark.parametrize("changes, words", [
    ({}, []), ({"state": "FAILED", "cause": "TRIM_RAIL", "lock_us": None}, ["FAILED"]),
    ({"lock_us": 50.5}, ["50.50 us"]), ({"shortest_ps": 430.0}, ["430.0 ps"]),
    ({"reset_bands": [0, 3]}, ["in reset"]), ({"offset_mv": 10.5}, ["10.5 mV"]),
    ({"unlocked_cycles": 3}, ["3 cycles while tracking"]), ({"unlocked_cycles": 0}, [])])
def test_judge_names_each_failure(changes, words):
    failed = training.judge(lock_record(**changes))
    assert len(failed) == len(words)
    for word, text in zip(words, failed):
        assert word in text


# Lock cases and their figures

def figures_of(points):
    return {"points": [[band, fine, value] for (band, fine), value in points.items()], "nominal_offset": 1e-3,
            "eqos_step": 3e-3,
            "seed_offsets": [float(k) * 1e-3 for k in range(8)]}


def test_lock_cases_place_the_rate_in_every_band():
    points = corner_points()
    cases = lane.lock_cases(figures_of(points))
    table = bitlink.DcoTable.from_points(points)
    assert len(cases) == 96
    assert len({case["name"] for case in cases}) == 96
    assert sorted({case["band"] for case in cases}) == list(range(32))
    assert {case["ppm"] for case in cases} == {-300, 0, 300}
    for case in cases:
        scaled = table.scaled(case["scale"])
        assert scaled.frequency(case["band"], lane.LOCK_FINE) == pytest.approx(bitlink.DCO_RATE, rel=1e-12)
        # Training starts at band 0, which must not run faster than the logic's 440 ps clk2g allows
        assert 2 / scaled.frequency(0, 0) >= training.SHORTEST_PERIOD
        assert 0 <= case["launch"] < 1
    # The eq deck's wave carries the chain's own offset, so the cases add only the stated one
    assert {round(case["chain_offset"], 6) for case in cases} == {0.025, -0.025}
    case = lane.lane_case(figures_of(points))
    assert case["sampler_offsets"] == [1e-3] * 8 and case["chain_offset"] == 0.0


def test_lock_figures_take_the_worst_in_both_orders():
    records = [{**lock_record(lock_us=value), "case": f"c{index}", "failed": []}
               for index, value in enumerate((18.0, 31.5, 22.0))]
    assert lane.lock_figures(records, 3) == {"lock_time_us": 31.5, "lock_cases": 3}
    assert lane.lock_figures(records[::-1], 3) == {"lock_time_us": 31.5, "lock_cases": 3}


def test_lock_figures_print_nan_for_a_case_that_did_not_lock(capsys):
    print("a case that ends in TRIM_RAIL leaves the lock time nan and the case count as run")
    records = [{**lock_record(lock_us=value), "case": f"c{index}", "failed": []}
               for index, value in enumerate((18.0, 31.5, 22.0))]
    records[2] = {**records[2], "lock_us": None, "failed": ["ended in FAILED (TRIM_RAIL)"]}
    figures = lane.lock_figures(records, 3)
    assert math.isnan(figures["lock_time_us"]) and figures["lock_cases"] == 3
    assert "1 of 3 lock cases did not lock" in capsys.readouterr().out
    figures = lane.lock_figures(records[::-1], 3)
    assert math.isnan(figures["lock_time_us"])


def test_lock_figures_refuse_missing_records():
    records = [{**lock_record(lock_us=20.0), "case": "c0", "failed": []}]
    with pytest.raises(lane_measure.BenchError):
        lane.lock_figures(records, 2)
    with pytest.raises(lane_measure.BenchError):
        lane.lock_figures([], 0)


# Training trace plot

def test_vote_balance_of_a_trace_known_answer_and_sign():
    from tools import plot_training
    early = np.array([1, 0] * 32, dtype=float)
    late = np.array([0, 0] * 32, dtype=float)
    assert np.allclose(plot_training.vote_balance(early, late, window=4)[4:-4], 1.0)
    assert np.allclose(plot_training.vote_balance(late, early, window=4)[4:-4], -1.0)
    assert np.allclose(plot_training.vote_balance(early, 3 * early, window=4)[4:-4], -0.5)
    assert np.all(plot_training.vote_balance(late, late, window=4) == 0)


def test_training_plot_refuses_a_missing_or_short_trace(tmp_path):
    from tools import plot_training
    with pytest.raises(plot_training.PlotError):
        plot_training.read_trace(tmp_path / "lane_case.json")
    path = tmp_path / "lane_case.json"
    path.write_text('{"trace": [[0.1, 0, 128, 0, 0, 1]]}')
    with pytest.raises(plot_training.PlotError):
        plot_training.read_trace(path)
    rows = [[0.1 * k, 0, 128, 1, 0, 1] for k in range(80)]
    rows[40][0] = 0.0
    path.write_text('{"trace": ' + str(rows) + '}')
    with pytest.raises(plot_training.PlotError):
        plot_training.read_trace(path)


def test_launch_shift_reads_its_variable(monkeypatch):
    monkeypatch.delenv("RX16_LAUNCH_SHIFT_UI", raising=False)
    assert lane.launch_shift() == 0.0
    monkeypatch.setenv("RX16_LAUNCH_SHIFT_UI", "0.2")
    assert lane.launch_shift() == pytest.approx(0.2)
    for garbled in ("0.2ui", "1.5", "nan"):
        monkeypatch.setenv("RX16_LAUNCH_SHIFT_UI", garbled)
        with pytest.raises(ValueError):
            lane.launch_shift()


def test_tracked_eye_at_known_instants():
    offsets, response = cursor_response([0.01, 0.2, 0.05, 0.02], pre=1)
    shape = link.pulse_shape(offsets, response, 1, 1, 31)
    model = bitlink.Link(bitlink.DcoTable.holding(0), shape=shape, chain_offset=0.0,
                         sampler_offsets=(0.0,) * 8, noise=0.0)
    # Eight data bits a cycle, every one on its bit centre
    centred = np.arange(0, 8 * 40, 8, dtype=float)
    assert lane.tracked_eye(model, centred) == pytest.approx(model.eye_at(0.0), abs=1e-9)
    # A loop 0.2 UI late gives the eye 0.2 UI after the centres, whichever way it drifts there
    assert lane.tracked_eye(model, centred + 0.2) == pytest.approx(model.eye_at(0.2), abs=1e-9)
    dithered = centred + np.where(np.arange(centred.size) % 2, 0.2, -0.2)
    assert lane.tracked_eye(model, dithered) < model.eye_at(0.0)
    with pytest.raises(lane_measure.BenchError):
        lane.tracked_eye(model, [3.0])
    with pytest.raises(lane_measure.BenchError):
        lane.tracked_eye(model, centred[::-1])


def test_build_runs_without_the_flags_of_a_calling_make(monkeypatch, tmp_path):
    from cocotb_tools import runner
    seen = {}

    class FakeSimulator:
        def build(self, build_dir, **options):
            seen["flags"] = {name: training.os.environ.get(name) for name in training.MAKE_VARIABLES}
            (pathlib.Path(build_dir) / training.TOP).write_text("")

    monkeypatch.setattr(runner, "get_runner", lambda name: FakeSimulator())
    monkeypatch.setenv("MAKEFLAGS", "n")
    monkeypatch.setenv("MAKELEVEL", "1")
    training.build(tmp_path)
    print(f"flags seen by the build: {seen['flags']}")
    assert seen["flags"] == dict.fromkeys(training.MAKE_VARIABLES)
    assert training.os.environ["MAKEFLAGS"] == "n" and training.os.environ["MAKELEVEL"] == "1"


def test_build_restores_the_flags_when_it_fails(monkeypatch, tmp_path):
    from cocotb_tools import runner

    class FailingSimulator:
        def build(self, build_dir, **options):
            raise RuntimeError("verilator stopped")

    monkeypatch.setattr(runner, "get_runner", lambda name: FailingSimulator())
    monkeypatch.setenv("MAKEFLAGS", "n")
    with pytest.raises(training.TrainingError, match="verilator stopped"):
        training.build(tmp_path)
    assert training.os.environ["MAKEFLAGS"] == "n"


# The build that make cocotb leaves

def test_prebuilt_is_refused_when_missing_or_built_from_other_sources(tmp_path):
    print("a build counts only with its executable and a stamp of the present RTL")
    assert training.prebuilt(tmp_path) is None
    (tmp_path / training.TOP).write_text("")
    assert training.prebuilt(tmp_path) is None
    (tmp_path / training.STAMP).write_text(training.sources_digest(training.rtl_sources(), {"SHORT": 1}) + "\n")
    assert training.prebuilt(tmp_path) is None
    (tmp_path / training.STAMP).write_text(training.sources_digest(training.rtl_sources()) + "\n")
    assert training.prebuilt(tmp_path) is not None


def test_sources_digest_follows_every_byte(tmp_path):
    first, second = tmp_path / "a.sv", tmp_path / "b.sv"
    first.write_text("module a; endmodule\n")
    second.write_text("module b; endmodule\n")
    digest = training.sources_digest([first, second])
    second.write_text("module b; wire w; endmodule\n")
    assert training.sources_digest([first, second]) != digest


@pytest.mark.parametrize("text", [None, '{"case": "lane"}\n{"case": \n', '{"case": "lane"}\n'])
def test_read_records_refuses_missing_garbled_or_short_results(tmp_path, text):
    if text is not None:
        (tmp_path / "results.jsonl").write_text(text)
    with pytest.raises(training.TrainingError):
        training.read_records(tmp_path, 2)


def test_read_records_of_a_whole_run(tmp_path):
    (tmp_path / "results.jsonl").write_text('{"case": "lane"}\n{"case": "band00_m300ppm"}\n')
    assert [record["case"] for record in training.read_records(tmp_path, 2)] == ["lane", "band00_m300ppm"]


def test_training_command_refuses_unknown_words(capsys):
    assert training.main(["training.py", "rebuild", "folder"]) == 2
    assert "usage" in capsys.readouterr().err
