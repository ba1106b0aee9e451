"""Sampler bench search and figure tests"""

import pathlib
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import benches  # noqa: E402
import sampler  # noqa: E402
from benches import ctle, dco, demux2  # noqa: E402
from benches import ngspice  # noqa: E402


def comparator(offsets, lsb=0.0, codes=None):
    """Stand-in sampler: outp is 1 when level + code*lsb + offset > 0."""
    offsets = numpy.asarray(offsets, float)

    def decide(levels):
        trim = 0 if codes is None else numpy.asarray(codes)
        return numpy.asarray(levels) + trim * lsb + offsets > 0
    return decide


def test_threshold_search_finds_known_offsets():
    print("threshold search on offsets of +12.3, -31.0 and 0.4 mV")
    offsets = [0.0123, -0.0310, 0.0004]
    found = -sampler.threshold_search(comparator(offsets), 3)
    assert found == pytest.approx(offsets, abs=1.01 * sampler.SEARCH_LIMIT / 2 ** sampler.SEARCH_STEPS)


def test_threshold_search_sign_is_not_swapped():
    print("a positive offset favours outp, so its threshold is negative")
    threshold = sampler.threshold_search(comparator([0.020]), 1)
    assert threshold[0] == pytest.approx(-0.020, abs=0.001)


def test_threshold_search_rejects_offset_outside_range():
    print("an offset beyond the search range must raise")
    with pytest.raises(ValueError):
        sampler.threshold_search(comparator([0.5]), 1)


def test_threshold_search_rejects_wrong_decision_count():
    print("a decision vector of the wrong length must raise")
    with pytest.raises(ValueError):
        sampler.threshold_search(lambda levels: numpy.array([True]), 2)


def test_residual_search_takes_narrow_and_wide_cases():
    print("residuals of +2.3 and -71.0 mV: the first within the narrow range, the second searched again wide")
    offsets = numpy.array([0.0023, -0.0710])
    asked = []

    def decide_for(indices):
        asked.append(list(indices))
        return comparator(offsets[indices])
    found = -sampler.residual_search(decide_for, 2)
    assert asked == [[0, 1], [1]]
    assert found[0] == pytest.approx(0.0023, abs=1.01 * sampler.RESIDUAL_LIMIT / 2 ** sampler.RESIDUAL_STEPS)
    assert found[1] == pytest.approx(-0.0710, abs=1.01 * sampler.WIDE_LIMIT / 2 ** sampler.WIDE_STEPS)


def test_residual_search_rejects_offset_beyond_wide_range():
    print("a residual beyond the wide range must raise")
    with pytest.raises(ValueError):
        sampler.residual_search(lambda indices: comparator(numpy.array([0.2])[indices]), 1)


def test_decision_vector_rejects_garbled_values():
    print("decisions of the wrong length, or other than 0 and 1, must raise")
    assert sampler.decision_vector([1, 0], 2).tolist() == [True, False]
    with pytest.raises(ValueError):
        sampler.decision_vector([True], 2)
    with pytest.raises(ValueError):
        sampler.decision_vector([1.0, float("nan")], 2)
    with pytest.raises(ValueError):
        sampler.decision_vector([0.5, 1.0], 2)


def stepped(flips):
    """Stand-in sampler: a step takes effect when it comes before the case's flip instant."""
    flips = numpy.asarray(flips, float)

    def decide(times):
        times = numpy.asarray(times)
        return times < numpy.tile(flips, times.size // flips.size)
    return decide


def test_instant_search_finds_known_flips():
    print("flip instants 3.0 ps before and 11.4 ps after the window's middle")
    middle = (sampler.INSTANT_EARLY + sampler.INSTANT_LATE) / 2
    flips = middle + numpy.array([-3.0e-12, 11.4e-12])
    found = sampler.instant_search(stepped(flips), 2)
    resolution = (sampler.INSTANT_LATE - sampler.INSTANT_EARLY) / 2 ** sampler.INSTANT_STEPS
    assert found == pytest.approx(flips, abs=0.51 * resolution)
    assert resolution < 0.3e-12


def test_instant_search_with_fewer_steps_for_the_model():
    print("the model's shorter search stays within 1.1 ps")
    flips = numpy.array([sampler.DRIVE_CROSSING + 7.7e-12])
    found = sampler.instant_search(stepped(flips), 1, steps=sampler.MODEL_INSTANT_STEPS)
    assert abs(found[0] - flips[0]) <= (sampler.INSTANT_LATE - sampler.INSTANT_EARLY) / 2 ** (sampler.MODEL_INSTANT_STEPS + 1)


def test_instant_search_rejects_a_swapped_sense():
    print("a decision that takes late steps and ignores early ones must raise")
    flip = sampler.DRIVE_CROSSING
    with pytest.raises(ValueError):
        sampler.instant_search(lambda times: numpy.asarray(times) > flip, 1)


def test_instant_search_rejects_a_decision_that_flips_back():
    print("a decision that flips back before the late end must raise")
    lower, upper = sampler.DRIVE_CROSSING - 5e-12, sampler.DRIVE_CROSSING + 20e-12

    def decide(times):
        times = numpy.asarray(times)
        return (times < lower) | (times > upper)
    with pytest.raises(ValueError):
        sampler.instant_search(decide, 1)


def test_instant_search_rejects_a_decision_that_never_flips():
    print("a decision that takes every step, or none, must raise")
    with pytest.raises(ValueError):
        sampler.instant_search(lambda times: numpy.ones(numpy.size(times), bool), 1)
    with pytest.raises(ValueError):
        sampler.instant_search(lambda times: numpy.zeros(numpy.size(times), bool), 1)


def test_instant_search_rejects_garbled_decisions():
    print("decisions of the wrong count or not 0 and 1 must raise")
    with pytest.raises(ValueError):
        sampler.instant_search(lambda times: numpy.array([True]), 2)
    with pytest.raises(ValueError):
        sampler.instant_search(lambda times: numpy.full(numpy.size(times), numpy.nan), 1)


def test_decision_delay_averages_and_keeps_its_sign():
    print("a sampler deciding after its clock gives a positive delay, before it a negative one")
    assert sampler.decision_delay(6.0e-12, 8.0e-12) == pytest.approx(7.0e-12)
    assert sampler.decision_delay(8.0e-12, 6.0e-12) == pytest.approx(7.0e-12)
    assert sampler.decision_delay(-3.0e-12, -2.0e-12) == pytest.approx(-2.5e-12)


def test_decision_delay_rejects_disagreeing_or_missing_steps():
    print("steps more than 3 ps apart, or a value that is not a number, must raise")
    with pytest.raises(ValueError):
        sampler.decision_delay(2.0e-12, 9.0e-12)
    with pytest.raises(ValueError):
        sampler.decision_delay(2.0e-12, float("nan"))


def test_both_histories_needs_two_ones():
    print("a trial code adds too much only when both histories decide one")
    ones = [True, True, False, False, True, False, True, False]
    assert sampler.both_histories(ones, 4).tolist() == [True, False, False, False]
    with pytest.raises(ValueError):
        sampler.both_histories(ones[:7], 4)


@pytest.mark.parametrize("shift, expected", [(0.0033, [-4, 6, -1]), (-0.0033, [-3, 7, 0])])
def test_trim_search_after_both_histories(shift, expected):
    print(f"a {shift * 1e3:+.1f} mV history shift: the trim keeps the worse residual within the shift")
    lsb = 0.003
    offsets = numpy.array([0.010, -0.020, 0.001])
    after_zero = offsets + shift

    def decide_at_code(trial):
        ones = numpy.concatenate([comparator(offsets, lsb, trial)(numpy.zeros(3)),
                                  comparator(after_zero, lsb, trial)(numpy.zeros(3))])
        return sampler.both_histories(ones, 3)
    codes = sampler.trim_search(decide_at_code, 3)
    assert codes.tolist() == expected
    worst = numpy.maximum(numpy.abs(offsets + codes * lsb), numpy.abs(after_zero + codes * lsb))
    assert numpy.all(worst <= abs(shift) + 1e-12)


def test_trim_search_settles_on_flip_code():
    print("trim search with a 3 mV step against offsets of +10, -20 and +1 mV")
    lsb = 0.003
    offsets = numpy.array([0.010, -0.020, 0.001])
    codes = sampler.trim_search(lambda trial: comparator(offsets, lsb, trial)(numpy.zeros(3)), 3)
    assert codes.tolist() == [-4, 6, -1]
    residuals = offsets + codes * lsb
    assert numpy.all(residuals <= 0) and numpy.all(residuals > -lsb)


def test_trim_search_tells_the_step_size():
    print("a 6 mV step gives half the code of a 3 mV step")
    offsets = numpy.array([-0.024])
    fine = sampler.trim_search(lambda trial: comparator(offsets, 0.003, trial)(numpy.zeros(1)), 1)
    coarse = sampler.trim_search(lambda trial: comparator(offsets, 0.006, trial)(numpy.zeros(1)), 1)
    assert fine[0] == 8 and coarse[0] == 4


def test_trim_search_with_inverted_dac_ends_on_a_rail():
    print("an inverted trim sign drives the search to a rail")
    offsets = numpy.array([0.010])
    codes = sampler.trim_search(lambda trial: comparator(offsets, -0.003, trial)(numpy.zeros(1)), 1)
    assert codes[0] == sampler.TRIM_MINIMUM


def test_worst_magnitude_in_both_orders():
    print("worst magnitude of unequal values, worst first and worst last")
    values = [-0.007, 0.002, 0.005]
    assert sampler.worst_magnitude(values) == pytest.approx(0.007)
    assert sampler.worst_magnitude(values[::-1]) == pytest.approx(0.007)
    assert sampler.worst_magnitude([0.009, -0.003]) == pytest.approx(0.009)
    assert sampler.worst_magnitude([-0.003, 0.009]) == pytest.approx(0.009)


def test_worst_magnitude_rejects_empty_and_nan():
    print("no values or a NaN must raise")
    with pytest.raises(ValueError):
        sampler.worst_magnitude([])
    with pytest.raises(ValueError):
        sampler.worst_magnitude([0.001, float("nan")])


def test_dac_figures_from_known_steps():
    print("DAC figures from a 3 mV step with one 4 mV step at zero")
    offsets = {code: code * 0.003 for code in sampler.DAC_CODES}
    offsets[-1] = -0.004
    lsb, trim_range, monotonic = sampler.dac_figures(offsets)
    assert lsb == pytest.approx(0.004)
    assert trim_range == pytest.approx(0.045)
    assert monotonic


def test_dac_figures_flag_inverted_dac():
    print("an inverted DAC gives a negative range and is not monotonic")
    lsb, trim_range, monotonic = sampler.dac_figures({code: -code * 0.003 for code in sampler.DAC_CODES})
    assert lsb == pytest.approx(0.003)
    assert trim_range == pytest.approx(-0.048)
    assert not monotonic


def test_dac_figures_reject_missing_code():
    print("a missing end code must raise")
    with pytest.raises(ValueError):
        sampler.dac_figures({-1: -0.003, 0: 0.0, 1: 0.003})


def test_mean_step_keeps_its_sign():
    print("a 3 mV step reads +3 mV a code, an inverted DAC -3 mV, and a 6 mV step twice that")
    assert sampler.mean_step({code: code * 0.003 for code in sampler.DAC_CODES}) == pytest.approx(0.003)
    assert sampler.mean_step({code: -code * 0.003 for code in sampler.DAC_CODES}) == pytest.approx(-0.003)
    assert sampler.mean_step({code: 0.001 + code * 0.006 for code in sampler.DAC_CODES}) == pytest.approx(0.006)
    with pytest.raises(ValueError):
        sampler.mean_step({0: 0.0, 1: 0.003})


def test_seed_steps_from_two_offsets():
    print("seed steps from the untrimmed offset and the residual at the trimmed code")
    steps = sampler.seed_steps([0.010, -0.020, 0.001, 0.004], [-0.002, 0.001, 0.001, -0.002], [-4, 7, 0, 2])
    assert steps[0] == pytest.approx(0.003)
    assert steps[1] == pytest.approx(0.003)
    assert steps[2] is None
    assert steps[3] == pytest.approx(-0.003)
    with pytest.raises(ValueError):
        sampler.seed_steps([0.01, 0.02], [0.0], [1, 2])
    with pytest.raises(ValueError):
        sampler.seed_steps([0.01, float("nan")], [0.0, 0.0], [1, 2])


def test_code_bits_twos_complement():
    print("trim bits are two's complement, MSB first")
    assert sampler.code_bits(-16) == ["vdd", "vss", "vss", "vss", "vss"]
    assert sampler.code_bits(-1) == ["vdd"] * 5
    assert sampler.code_bits(5) == ["vss", "vss", "vdd", "vss", "vdd"]
    with pytest.raises(ValueError):
        sampler.code_bits(16)


def test_parse_decisions():
    print("decisions parsed from ngspice output")
    text = "decision_0 = 0.70\ndecision_1 = -0.69\nreached = 3e-10\n"
    assert sampler.parse_decisions(text, 2).tolist() == [True, False]


def test_parse_decisions_rejects_garbled_output():
    print("garbled or missing ngspice output must raise")
    with pytest.raises(ngspice.SimulationError):
        sampler.parse_decisions("decision_0 = 0.70\ndecision_1 = nan\n", 2)
    with pytest.raises(ngspice.SimulationError):
        sampler.parse_decisions("Error: no such vector outp1\n", 2)


def test_sampler_devices_count_fins():
    print("device list and fins read from a subcircuit")
    text = (".subckt sampler a b vdd vss delvt_one=0 delvt_two=0\n"
            "Ntail t clk vss vss nmos_lvt l=20n nfin=8 delvtrand={delvt_one} asej=8e-15\n"
            "Ninput x a t vss nmos_lvt l=20n nfin=4 m=2 delvtrand={delvt_two} asej=8e-15\n"
            "Cw_t t vss {cwire}\n.ends sampler\n")
    assert sampler.sampler_devices(text) == [("Ntail", "delvt_one", 8), ("Ninput", "delvt_two", 8)]


def test_sampler_devices_rejects_device_without_mismatch():
    print("a transistor without delvtrand must raise")
    text = ".subckt sampler a vdd vss\nNtail t clk vss vss nmos_lvt l=20n nfin=8\n.ends\n"
    with pytest.raises(ngspice.SimulationError):
        sampler.sampler_devices(text)


def test_mismatch_is_fixed_per_seed_and_scaled_by_fins():
    print("mismatch draws repeat for a seed and shrink with fins")
    devices = [("Nsmall", "delvt_small", 1), ("Nlarge", "delvt_large", 100)]
    assert sampler.draw_mismatch(devices, 3) == sampler.draw_mismatch(devices, 3)
    assert sampler.draw_mismatch(devices, 3) != sampler.draw_mismatch(devices, 4)
    small = [sampler.draw_mismatch(devices, seed)["delvt_small"] for seed in range(400)]
    large = [sampler.draw_mismatch(devices, seed)["delvt_large"] for seed in range(400)]
    assert numpy.std(small) == pytest.approx(0.030, rel=0.15)
    assert numpy.std(large) == pytest.approx(0.003, rel=0.15)


def test_every_bench_takes_the_one_cpu_time():
    print("sampler, ctle, dco and demux2 print CPU time from benches.cpu_seconds")
    for module in (sampler, ctle, dco, demux2):
        assert module.cpu_seconds is benches.cpu_seconds, module.__name__


def test_cpu_seconds_counts_a_simulator_child():
    print("a child that spins for 0.3 CPU s is counted")
    busy = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end:\n    pass\n"
    before = benches.cpu_seconds()
    subprocess.run([sys.executable, "-c", busy], check=True)
    assert benches.cpu_seconds() - before >= 0.25


def test_fitted_step_known_answer_sign_and_size():
    print("a +2.7 mV step reads +2.7 mV a code, an inverted DAC -2.7 mV, and a 5.4 mV step twice that")
    codes = sampler.MODEL_TRIM_CODES
    assert sampler.fitted_step({code: 0.0015 + 0.0027 * code for code in codes}) == pytest.approx(0.0027)
    assert sampler.fitted_step({code: 0.0015 - 0.0027 * code for code in codes}) == pytest.approx(-0.0027)
    assert sampler.fitted_step({code: 0.0054 * code for code in codes}) == pytest.approx(0.0054)


def test_fitted_step_in_both_orders():
    print("a bowed DAC read with its codes given high to low and low to high")
    offsets = {-8: -0.020, 0: 0.001, 8: 0.024}
    assert sampler.fitted_step(offsets) == pytest.approx(0.00275)
    assert sampler.fitted_step(dict(reversed(list(offsets.items())))) == pytest.approx(0.00275)


def test_fitted_step_rejects_one_code_or_nan():
    print("one code, or an offset that is not a number, must raise")
    with pytest.raises(ValueError):
        sampler.fitted_step({0: 0.001})
    with pytest.raises(ValueError):
        sampler.fitted_step({-8: -0.02, 0: float("nan"), 8: 0.02})


def test_history_mean_and_shift():
    print("after a one +5.0 and -2.0 mV, after a zero 3.5 mV lower: means +3.25 and -3.75 mV, shift -3.5 mV")
    mean, shift = sampler.history_mean([0.005, -0.002], [0.0015, -0.0055])
    assert mean == pytest.approx([0.00325, -0.00375])
    assert shift == pytest.approx([-0.0035, -0.0035])


def test_history_mean_rejects_unpaired_or_nan():
    print("offsets that do not pair up, or are not numbers, must raise")
    with pytest.raises(ValueError):
        sampler.history_mean([0.001, 0.002], [0.001])
    with pytest.raises(ValueError):
        sampler.history_mean([], [])
    with pytest.raises(ValueError):
        sampler.history_mean([0.001], [float("nan")])


def model_sampler(nominal, step, shift):
    """Stand-in for Bench.decide_levels: offset = nominal + seed + step * code, shift / 2 higher after a one."""
    def decide_levels(cases, levels):
        offsets = numpy.array([nominal + mismatch.get("seed", 0.0) + step * code
                               + (shift / 2 if previous else -shift / 2) for mismatch, code, previous in cases])
        return numpy.asarray(levels) + offsets > 0
    return decide_levels


@pytest.mark.parametrize("step", [0.0027, -0.0027])
def test_measure_offsets_known_answer_and_sign(step):
    print(f"a {step * 1e3:+.1f} mV trim step, a +1.5 mV nominal offset and a 3.5 mV history shift")
    seeds = [0.012, -0.007, 0.004, -0.015, 0.009, -0.003, 0.018, -0.011]
    figures = sampler.measure_offsets(model_sampler(0.0015, step, 0.0035), [{"seed": value} for value in seeds])
    resolution = 2 * sampler.SEARCH_LIMIT / 2 ** sampler.SEARCH_STEPS
    assert figures["trim_step"] == pytest.approx(step, abs=resolution / 16)
    assert figures["nominal_offset"] == pytest.approx(0.0015, abs=resolution / 2)
    assert figures["seed_offsets"] == pytest.approx([0.0015 + value for value in seeds], abs=resolution / 2)
    assert figures["history_shift"] == pytest.approx(-0.0035, abs=resolution)


def test_measure_offsets_keep_the_seed_order():
    print("unequal seed offsets come back in seed order, given high to low and low to high")
    seeds = [0.020, 0.010, 0.0, -0.010]
    for order in (seeds, seeds[::-1]):
        figures = sampler.measure_offsets(model_sampler(0.0, 0.003, 0.0), [{"seed": value} for value in order])
        assert figures["seed_offsets"] == pytest.approx(order, abs=0.00026)


def test_measure_offsets_reject_garbled_decisions_and_a_lost_threshold():
    print("decisions of the wrong count, or a seed beyond the search range, must raise")
    with pytest.raises(ValueError):
        sampler.measure_offsets(lambda cases, levels: numpy.ones(len(cases) - 1, bool), [{"seed": 0.0}])
    with pytest.raises(ValueError):
        sampler.measure_offsets(model_sampler(0.0, 0.003, 0.0), [{"seed": 0.1}])


def test_model_offsets_reject_a_short_list():
    print("offsets of the wrong count must raise")
    count = len(sampler.MODEL_TRIM_CODES) + 2
    with pytest.raises(ValueError):
        sampler.model_offsets(numpy.zeros(2 * count - 1), 2)


SAMPLER_TEXT = (".subckt sampler a b vdd vss delvt_one=0 delvt_two=0\n"
                "Ntail t clk vss vss nmos_lvt l=20n nfin=8 delvtrand={delvt_one} asej=8e-15\n"
                "Ninput x a t vss nmos_lvt l=20n nfin=4 delvtrand={delvt_two} asej=4e-15\n.ends sampler\n")


def test_model_figures_take_the_bench_seeds_and_the_decision_delay(tmp_path, monkeypatch):
    print("model figures from a stand-in sampler whose offset is half of delvt_one less delvt_two")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SAMPLER_TEXT)

    def decide_levels(self, cases, levels):
        self.runs += 1
        offsets = [0.001 + 0.5 * (mismatch.get("delvt_one", 0.0) - mismatch.get("delvt_two", 0.0)) + 0.0027 * code
                   for mismatch, code, _ in cases]
        return numpy.asarray(levels) + numpy.array(offsets) > 0

    def instant(self, steps):
        assert steps == sampler.MODEL_INSTANT_STEPS
        self.runs += 7
        return 8.8e-12, numpy.array([8.5e-12, 9.1e-12])
    monkeypatch.setattr(sampler.Bench, "decide_levels", decide_levels)
    monkeypatch.setattr(sampler.Bench, "instant", instant)
    env = {"header": tmp_path / "header.spice", "netlist": netlist, "vdd": 0.7}
    figures = sampler.model_figures(env, tmp_path / "run")
    devices = sampler.sampler_devices(SAMPLER_TEXT)
    expected = [0.001 + 0.5 * (draw["delvt_one"] - draw["delvt_two"])
                for draw in (sampler.draw_mismatch(devices, seed) for seed in range(8))]
    assert len(figures["seed_offsets"]) == 8
    assert figures["seed_offsets"] == pytest.approx(expected, abs=0.00026)
    assert figures["trim_step"] == pytest.approx(0.0027, abs=0.00004)
    assert figures["nominal_offset"] == pytest.approx(0.001, abs=0.00026)
    assert figures["decision_delay"] == pytest.approx(8.8e-12)
    assert figures["decision_after"] == pytest.approx([8.5e-12, 9.1e-12])
    assert figures["runs"] == sampler.MODEL_STEPS + 7


def test_model_figures_reject_a_netlist_without_a_sampler(tmp_path):
    print("a netlist with no sampler subcircuit, or none at all, must raise")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    env = {"header": tmp_path / "header.spice", "netlist": netlist, "vdd": 0.7}
    with pytest.raises(ngspice.SimulationError):
        sampler.model_figures(env, tmp_path / "run")
    with pytest.raises(OSError):
        sampler.model_figures({**env, "netlist": tmp_path / "missing.spice"}, tmp_path / "run")


def test_unsettled_at_half_swing_of_either_sign():
    print("a decision under half the supply, of either sign, keeps its deck running")
    assert not sampler.unsettled([0.70, -0.69], 0.7)
    assert sampler.unsettled([0.70, 0.34], 0.7)
    assert sampler.unsettled([-0.34, 0.70], 0.7)
    assert not sampler.unsettled([0.36, -0.36], 0.7)
    print("half of the swing that settles a 0.7 V read does not settle a 1.4 V one")
    assert sampler.unsettled([0.36, -0.70], 1.4)


def test_unsettled_rejects_empty_or_garbled_decisions():
    print("no decisions or a value that is not finite must raise")
    with pytest.raises(ngspice.SimulationError):
        sampler.unsettled([], 0.7)
    with pytest.raises(ngspice.SimulationError):
        sampler.unsettled([0.70, float("nan")], 0.7)


CASES = pathlib.Path(__file__).resolve().parent / "cases"


def scripted_bench(tmp_path, monkeypatch, logs):
    """A bench whose ngspice runs answer with a case log chosen by the deck's stop time."""
    stops = []

    def run(deck, folder, stop_time=None):
        text = pathlib.Path(deck).read_text()
        stop = float(text.split("\ntran ")[1].split()[1])
        stops.append((stop, stop_time))
        return (CASES / logs[stop]).read_text()
    monkeypatch.setattr(ngspice, "run", run)
    bench = sampler.Bench({"dir": tmp_path, "vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"})
    return bench, stops


def test_decide_reads_a_settled_deck_once(tmp_path, monkeypatch):
    print("a deck settled at the read runs once, to 250 ps")
    bench, stops = scripted_bench(tmp_path, monkeypatch, {2.5e-10: "sampler_read_settled.txt"})
    decisions = bench.decide([({}, 0, 1), ({}, 0, 0)], [("0.46", "0.44"), ("0.44", "0.46")])
    assert decisions.tolist() == [True, False]
    assert stops == [(2.5e-10, sampler.DECISION_READ)]
    assert (bench.runs, bench.late, bench.unresolved) == (1, 0, 0)


def test_decide_runs_an_unsettled_deck_on_to_300_ps(tmp_path, monkeypatch):
    print("a decision under half swing at 250 ps takes the whole deck again to 300 ps")
    bench, stops = scripted_bench(tmp_path, monkeypatch, {2.5e-10: "sampler_read_unsettled.txt",
                                                          3e-10: "sampler_stop.txt"})
    decisions = bench.decide([({}, 0, 1), ({}, 0, 0)], [("0.46", "0.44"), ("0.4501", "0.4499")])
    assert decisions.tolist() == [True, False]
    assert stops == [(2.5e-10, sampler.DECISION_READ), (3e-10, sampler.DECISION_STOP)]
    assert (bench.runs, bench.late, bench.unresolved) == (2, 1, 0)


def test_decide_rejects_a_garbled_late_run(tmp_path, monkeypatch):
    print("a run to 300 ps that lost a decision must raise")
    bench, _ = scripted_bench(tmp_path, monkeypatch, {2.5e-10: "sampler_read_unsettled.txt",
                                                      3e-10: "sampler_stop_garbled.txt"})
    with pytest.raises(ngspice.SimulationError):
        bench.decide([({}, 0, 1), ({}, 0, 0)], [("0.46", "0.44"), ("0.4501", "0.4499")])


def recording_bench(tmp_path, monkeypatch, offsets):
    """A bench whose decide answers level + offset > 0 from the source levels and records each deck."""
    decks = []

    def decide(self, cases, sources):
        decks.append([(mismatch.get("seed"), code, previous, float(source_p) - float(source_n))
                      for (mismatch, code, previous), (source_p, source_n) in zip(cases, sources)])
        self.runs += 1
        return numpy.array([float(source_p) - float(source_n) + offsets[mismatch.get("seed")] + 0.003 * code > 0
                            for (mismatch, code, _), (source_p, source_n) in zip(cases, sources)])
    monkeypatch.setattr(sampler.Bench, "decide", decide)
    return sampler.Bench({"dir": tmp_path, "vdd": 0.7}), decks


def test_decide_levels_runs_only_cases_not_yet_decided(tmp_path, monkeypatch):
    print("a case decided before at the same levels is taken from this bench's own earlier deck")
    bench, decks = recording_bench(tmp_path, monkeypatch, {1: 0.004, 2: -0.004, 3: 0.0005})
    one, two, three = ({"seed": 1}, 0, 1), ({"seed": 2}, 0, 1), ({"seed": 3}, 0, 1)
    assert bench.decide_levels([one, two], [0.0, 0.0]).tolist() == [True, False]
    assert bench.decide_levels([two, three, one], [0.0, 0.0, -0.005]).tolist() == [False, True, False]
    assert decks[1] == [(3, 0, 1, pytest.approx(0.0)), (1, 0, 1, pytest.approx(-0.005))]
    print("the same cases in the other order keep their own decisions, and no deck runs")
    assert bench.decide_levels([two, one], [0.0, 0.0]).tolist() == [False, True]
    assert bench.runs == 2 and len(decks) == 2


def test_decide_levels_runs_again_at_another_code_history_or_level(tmp_path, monkeypatch):
    print("a case that differs in code, history or level by 0.2 uV is a new decision")
    bench, decks = recording_bench(tmp_path, monkeypatch, {1: -0.002})
    bench.decide_levels([({"seed": 1}, 0, 1)], [0.0])
    assert bench.decide_levels([({"seed": 1}, 1, 1), ({"seed": 1}, 0, 0), ({"seed": 1}, 0, 1)],
                               [0.0, 0.0, 2e-7]).tolist() == [True, False, False]
    assert len(decks[1]) == 3


def test_decide_levels_rejects_a_short_deck(tmp_path, monkeypatch):
    print("a deck that answers fewer cases than it ran must raise")
    monkeypatch.setattr(sampler.Bench, "decide", lambda self, cases, sources: numpy.array([True]))
    bench = sampler.Bench({"dir": tmp_path, "vdd": 0.7})
    with pytest.raises(ValueError):
        bench.decide_levels([({"seed": 1}, 0, 1), ({"seed": 2}, 0, 1)], [0.0, 0.0])


def test_narrow_search_ends_on_the_cells_of_the_one_wide_search():
    print("+-32 mV in seven steps, then +-64 mV in eight for the rest, gives every offset of a +-60 mV spread "
          "the cell of one +-64 mV search")
    offsets = numpy.linspace(-0.060, 0.060, 241) + 0.0001234
    asked = []

    def decide_for(indices):
        asked.append(len(indices))
        return comparator(offsets[indices])
    found = sampler.narrow_search(decide_for, offsets.size, (0.032, 7), (0.064, 8))
    assert found.tolist() == sampler.threshold_search(comparator(offsets), offsets.size, 0.064, 8).tolist()
    assert asked == [241, int(numpy.sum(numpy.abs(offsets) > 0.0315))]


def test_narrow_search_rejects_searches_on_different_cells():
    print("a narrow search on 1 mV cells against a wide one on 0.5 mV cells must raise")
    with pytest.raises(ValueError):
        sampler.narrow_search(lambda indices: comparator(numpy.zeros(len(indices))), 1, (0.032, 6), (0.064, 8))


def test_measure_offsets_search_a_far_seed_again_over_64_mv():
    print("a seed offset of +45 mV lies beyond +-32 mV and is found by the second search, in its two histories only")
    sizes = []
    stand_in = model_sampler(0.0015, 0.0027, 0.0035)

    def decide_levels(cases, levels):
        sizes.append(len(cases))
        return stand_in(cases, levels)
    figures = sampler.measure_offsets(decide_levels, [{"seed": 0.045}, {"seed": -0.004}])
    assert figures["seed_offsets"] == pytest.approx([0.0465, -0.0025], abs=0.00026)
    assert sizes == [10] * sampler.MODEL_STEPS + [2] * sampler.SEARCH_STEPS
