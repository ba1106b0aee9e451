"""CTLE bench measurements and boost map"""

import math
import pathlib
import subprocess

import numpy
import pytest

from benches import ctle
from benches import ngspice
from model import boost
from tests.deck_checks import check_operating_point

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ENVIRONMENT = {"header": "header.spice", "netlist": "netlist.sp", "vdd": 0.7}


# Boost map

def test_levels_at_named_codes():
    print("boost map at codes 0, 1, 4, 5, 12")
    assert boost.levels(0) == [0, 0, 0, 0]
    assert boost.levels(1) == [1, 0, 0, 0]
    assert boost.levels(4) == [1, 1, 1, 1]
    assert boost.levels(5) == [2, 1, 1, 1]
    assert boost.levels(12) == [3, 3, 3, 3]


def test_each_code_raises_one_cell_by_one_level():
    print("each step raises exactly one cell")
    for code in range(1, 13):
        steps = [after - before for before, after in zip(boost.levels(code - 1), boost.levels(code))]
        assert sorted(steps) == [0, 0, 0, 1]


def test_lvl_bits_put_cell_zero_in_the_low_bits():
    print("lvl7..lvl0 at code 1 and code 9")
    assert boost.lvl_bits(1) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert boost.lvl_bits(9) == [1, 0, 1, 0, 1, 0, 1, 1]


@pytest.mark.parametrize("code", [-1, 13, 16])
def test_code_outside_range_raises(code):
    print(f"code {code} is refused")
    with pytest.raises(ValueError):
        boost.levels(code)


@pytest.mark.parametrize("code", [4.0, "4", None, True])
def test_code_of_wrong_type_raises(code):
    print(f"code {code!r} is refused")
    with pytest.raises(TypeError):
        boost.levels(code)


# Boost measurement

def first_order(frequency, zero, pole):
    s = 2j * math.pi * frequency
    return (1 + s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole))


def test_boost_of_zero_pole_pair():
    print("zero at 1 GHz, pole at 4 GHz, known gain at 8 GHz")
    frequency = numpy.logspace(6, math.log10(20e9), 400)
    expected = 20 * math.log10(abs(first_order(8e9, 1e9, 4e9)))
    assert ctle.boost_db(frequency, first_order(frequency, 1e9, 4e9)) == pytest.approx(expected, abs=0.05)


def test_boost_sign_follows_response():
    print("a low-pass response gives negative boost")
    frequency = numpy.logspace(6, math.log10(20e9), 400)
    peaking = ctle.boost_db(frequency, first_order(frequency, 2e9, 20e9))
    rolling = ctle.boost_db(frequency, first_order(frequency, 20e9, 2e9))
    assert peaking > 10
    assert rolling == pytest.approx(-peaking, abs=0.1)


def test_boost_catches_factor_of_two():
    print("doubling the high-frequency gain adds 6 dB")
    frequency = numpy.array([1e6, 4e9, 8e9, 16e9])
    flat = numpy.array([1.0, 1.0, 1.0, 1.0])
    assert ctle.boost_db(frequency, flat) == pytest.approx(0.0, abs=1e-9)
    assert ctle.boost_db(frequency, flat * [1, 1, 2, 2]) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("frequency, response", [
    ([], []),
    ([1e6, 8e9], [1.0]),
    ([1e6, 4e9], [1.0, 2.0]),
    ([8e9, 1e6], [1.0, 2.0]),
    ([1e6, 8e9], [1.0, float("nan")]),
    ([1e6, 8e9], [0.0, 1.0]),
])
def test_boost_refuses_garbled_input(frequency, response):
    print(f"garbled sweep {frequency} is refused")
    with pytest.raises(ValueError):
        ctle.boost_db(frequency, response)


# Transient measurements

def test_long_run_ends():
    print("runs of five or more, last index and value")
    bits = [1, 1, 1, 1, 1, 0, 0, 1, 0, 0, 0, 0, 0, 0]
    assert ctle.long_run_ends(bits) == [(4, 1), (13, 0)]
    assert ctle.long_run_ends([1, 0, 1, 0]) == []


def square_wave(bits, high, low, ui=1.0):
    time = numpy.arange(0, len(bits) * ui, ui / 20)
    signal = numpy.array([high if bits[int(t // ui)] else low for t in time])
    return time, signal


def test_settled_swing_and_polarity():
    print("settled swing of a 0.3/-0.1 wave, and of its inverse")
    bits = [1] * 6 + [0] * 6 + [1] * 5
    ends = ctle.long_run_ends(bits)
    time, signal = square_wave(bits, 0.3, -0.1)
    assert ctle.settled_swing(time, signal, ends, 0.0, ui=1.0) == pytest.approx(0.4)
    assert ctle.settled_swing(time, -signal, ends, 0.0, ui=1.0) == pytest.approx(-0.4)


def test_settled_swing_needs_both_polarities():
    print("a pattern without long zeros is refused")
    bits = [1] * 6 + [0, 1]
    time, signal = square_wave(bits, 0.3, -0.1)
    with pytest.raises(ValueError):
        ctle.settled_swing(time, signal, ctle.long_run_ends(bits), 0.0, ui=1.0)


def test_compression():
    print("half the expected output is 6 dB of compression")
    assert ctle.compression_db(0.5, 0.8, 0.4) == pytest.approx(0.0, abs=1e-9)
    assert ctle.compression_db(0.5, 0.8, 0.2) == pytest.approx(6.02, abs=0.01)
    assert ctle.compression_db(0.5, 0.8, 0.8) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(ValueError):
        ctle.compression_db(0.5, 0.8, -0.4)
    with pytest.raises(ValueError):
        ctle.compression_db(0.5, 0.0, 0.4)


def test_vds_margin_known_answer():
    print("strong inversion margin and the weak-inversion floor")
    # Vds 0.30, Vgs 0.45, Vth 0.30, so Vdsat 0.15 and margin 0.15.
    assert ctle.vds_margin([0.40], [0.55], [0.10], 0.30, 25.0) == pytest.approx(0.15)
    # Vgs below Vth leaves three thermal voltages, 77 mV at 25 C.
    floor = 3 * 8.617333e-5 * 298.15
    assert ctle.vds_margin([0.20], [0.30], [0.10], 0.30, 25.0) == pytest.approx(0.10 - floor)


def test_vds_margin_takes_worst_in_either_order():
    print("worst point first and last")
    drain = numpy.array([0.40, 0.20])
    gate = numpy.array([0.50, 0.50])
    source = numpy.zeros(2)
    forward = ctle.vds_margin(drain, gate, source, 0.30, 25.0)
    backward = ctle.vds_margin(drain[::-1], gate, source, 0.30, 25.0)
    assert forward == pytest.approx(0.0)
    assert backward == pytest.approx(0.0)


def test_vds_margin_refuses_missing_input():
    print("empty, mismatched and threshold-less waveforms are refused")
    with pytest.raises(ValueError):
        ctle.vds_margin([], [], [], 0.3, 25.0)
    with pytest.raises(ValueError):
        ctle.vds_margin([0.4, 0.4], [0.5], [0.1], 0.3, 25.0)
    with pytest.raises(ValueError):
        ctle.vds_margin([0.4], [0.5], [0.1], float("nan"), 25.0)


def test_read_table_refuses_garbled_file(tmp_path):
    print("a wrdata file without data is refused")
    path = tmp_path / "empty.txt"
    path.write_text("frequency chain_re\n")
    with pytest.raises(ngspice.SimulationError):
        ctle.read_table(path)


# Worse sampler loading

def flat_boosts(value=5.0):
    return {loading: {code: value for code in ctle.CODES} for loading in ctle.LOADINGS}


@pytest.mark.parametrize("worse", ["precharged", "evaluating"])
def test_worst_boosts_take_the_lower_at_the_top_code(worse):
    print(f"code 12 gives 16.5 dB {worse} and 17.0 dB otherwise")
    boosts = flat_boosts(17.0)
    boosts[worse][12] = 16.5
    assert ctle.worst_boosts(boosts)[12] == pytest.approx(16.5)


@pytest.mark.parametrize("worse", ["precharged", "evaluating"])
def test_worst_boosts_take_the_higher_at_code_zero(worse):
    print(f"code 0 gives -0.5 dB {worse} and -1.0 dB otherwise")
    boosts = flat_boosts(-1.0)
    boosts[worse][0] = -0.5
    assert ctle.worst_boosts(boosts)[0] == pytest.approx(-0.5)


def test_worst_boosts_take_the_lower_at_a_middle_code():
    print("code 6 gives 12 dB precharged and 11 dB evaluating")
    boosts = flat_boosts()
    boosts["precharged"][6], boosts["evaluating"][6] = 12.0, 11.0
    assert ctle.worst_boosts(boosts)[6] == pytest.approx(11.0)


@pytest.mark.parametrize("loading", ["precharged", "evaluating"])
def test_worst_boosts_refuse_a_missing_loading(loading):
    print(f"a sweep without {loading} samplers fails")
    boosts = flat_boosts()
    del boosts[loading]
    with pytest.raises(ValueError):
        ctle.worst_boosts(boosts)


@pytest.mark.parametrize("code, value", [(0, None), (12, None), (12, float("nan"))])
def test_worst_boosts_refuse_a_missing_code(code, value):
    print(f"code {code} without a boost ({value}) under the evaluating samplers fails")
    boosts = flat_boosts()
    if value is None:
        del boosts["evaluating"][code]
    else:
        boosts["evaluating"][code] = value
    with pytest.raises(ValueError):
        ctle.worst_boosts(boosts)


def common_modes(precharged, evaluating):
    found = {}
    for loading, levels in (("precharged", precharged), ("evaluating", evaluating)):
        for cell, level in enumerate(levels):
            found[f"cm.{loading}.{cell}"] = level
    return found


def test_common_mode_range_spans_both_loadings_in_either_order():
    print("lowest and highest common mode from either loading")
    one = [0.47, 0.48, 0.48, 0.48]
    other = [0.48, 0.48, 0.48, 0.49]
    assert ctle.common_mode_range(common_modes(one, other)) == pytest.approx((0.47, 0.49))
    assert ctle.common_mode_range(common_modes(other, one)) == pytest.approx((0.47, 0.49))


def test_common_mode_range_refuses_a_missing_loading():
    print("an operating point without the evaluating samplers fails")
    found = common_modes([0.48] * 4, [0.48] * 4)
    del found["cm.evaluating.3"]
    with pytest.raises(ValueError):
        ctle.common_mode_range(found)


def copy_tables(folder, loadings):
    table = (CASES / "ctle_ac_table.txt").read_text()
    for loading in loadings:
        for code in ctle.CODES:
            (folder / f"ac_{loading}_code{code}.txt").write_text(table)


def test_run_ac_reads_every_loading(tmp_path, monkeypatch):
    print("26 tables, each with a 6 dB boost")
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: "")
    copy_tables(tmp_path, ctle.LOADINGS)
    _, response = ctle.run_ac(ENVIRONMENT, tmp_path)
    assert sorted(response) == sorted((loading, code) for loading in ctle.LOADINGS for code in ctle.CODES)
    table = response["evaluating", 12]
    chain = table["chain_re"] + 1j * table["chain_im"]
    assert ctle.boost_db(table["frequency"], chain) == pytest.approx(6.02, abs=0.01)


def test_run_ac_fails_without_the_evaluating_tables(tmp_path, monkeypatch):
    print("a run that wrote only the precharged tables fails")
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: "")
    copy_tables(tmp_path, ["precharged"])
    with pytest.raises(OSError):
        ctle.run_ac(ENVIRONMENT, tmp_path)


def loading_blocks(text):
    """Control lines of each loading, from its comment to the next."""
    control = text.split(".control")[1].splitlines()
    starts = [index for index, line in enumerate(control) if line.endswith(" samplers") and line.startswith("* ")]
    ends = starts[1:] + [len(control)]
    return {control[start][2:-len(" samplers")]: control[start:end] for start, end in zip(starts, ends)}


def clock_levels(block):
    levels = {}
    for line in block:
        words = line.split()
        if words[:1] == ["alter"] and words[1].startswith("vclk"):
            levels[int(words[1][4:])] = float(words[-1])
    return levels


def test_ac_deck_clocks_four_adjacent_samplers_in_the_evaluating_sweep():
    print("AC deck: no clock high with the samplers precharged, phases 0..3 high when evaluating")
    text = ctle.ac_deck(ENVIRONMENT)
    netlist = text.split(".control")[0].splitlines()
    for index in range(ctle.SAMPLERS):
        assert f"vclk{index} clk{index} 0 0" in netlist
        assert next(line for line in netlist if line.startswith(f"xs{index} ")).split()[3] == f"clk{index}"
    blocks = loading_blocks(text)
    assert list(blocks) == ["precharged", "evaluating"]
    precharged = clock_levels(blocks["precharged"])
    evaluating = clock_levels(blocks["evaluating"])
    assert precharged == {index: 0.0 for index in range(8)}
    assert [index for index, level in evaluating.items() if level == 0.7] == [0, 1, 2, 3]
    assert [index for index, level in evaluating.items() if level == 0.0] == [4, 5, 6, 7]


@pytest.mark.parametrize("loading", ["precharged", "evaluating"])
def test_ac_deck_sweeps_every_code_after_its_clocks(loading):
    print(f"AC deck: {loading} op after the clocks, then 13 sweeps with their own tables")
    block = loading_blocks(ctle.ac_deck(ENVIRONMENT))[loading]
    last_clock = max(index for index, line in enumerate(block) if line.startswith("alter vclk"))
    operating_point = block.index("op")
    sweeps = [index for index, line in enumerate(block) if line.startswith("ac ")]
    assert last_clock < operating_point < sweeps[0]
    assert len(sweeps) == 13
    assert [line for line in block if line.startswith("wrdata")] == [
        f"wrdata ac_{loading}_code{code}.txt chain_re chain_im first_mag" for code in range(13)]
    outputs = ["xc.eq1p", "xc.eq2p", "xc.eq3p", "outp"]
    assert [line for line in block if line.startswith("echo")] == [
        f'echo "cm.{loading}.{cell} = $&v({net})"' for cell, net in enumerate(outputs)]


def test_ac_deck_holds_one_bias_instance():
    print("AC deck: one bias instance")
    lines = ctle.ac_deck(ENVIRONMENT).splitlines()
    assert len([line for line in lines if line.split()[-1:] == ["bias"]]) == 1


# Operating point settings


def test_ac_deck_operating_point():
    print("AC deck: 10 Gohm shunt and no transient fallback ahead of the op")
    environment = {"header": "header.sp", "netlist": "netlist.sp", "vdd": 0.7}
    check_operating_point(ctle.ac_deck(environment))


def test_transient_deck_operating_point():
    print("transient deck: 10 Gohm shunt and no transient fallback ahead of the op")
    environment = {"header": "header.sp", "netlist": "netlist.sp", "vdd": 0.7}
    text, bits, start, stop = ctle.transient_deck(environment)
    check_operating_point(text)
    assert len(bits) == ctle.LEAD_BITS + ctle.PATTERN_BITS
    assert start < stop


def test_transient_deck_solves_with_klu_at_its_largest_step():
    print("transient deck: KLU before the op and the run, 3 ps largest step")
    text, _, _, stop = ctle.transient_deck(ENVIRONMENT)
    control = text.split(".control")[1].splitlines()
    assert control.index("option klu") < control.index("op") < control.index("run")
    assert f".tran 3e-12 {stop} 0 3e-12" in text.splitlines()


# Offset DAC

def test_eqos_bits_in_twos_complement():
    print("eqos bits at -32, -1, 0, 5 and 31")
    assert ctle.eqos_bits(-32) == [1, 0, 0, 0, 0, 0]
    assert ctle.eqos_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert ctle.eqos_bits(0) == [0, 0, 0, 0, 0, 0]
    assert ctle.eqos_bits(5) == [0, 0, 0, 1, 0, 1]
    assert ctle.eqos_bits(31) == [0, 1, 1, 1, 1, 1]


@pytest.mark.parametrize("code, error", [(32, ValueError), (-33, ValueError), (1.0, TypeError), (True, TypeError)])
def test_eqos_bits_refuse_bad_codes(code, error):
    print(f"eqos code {code!r} is refused")
    with pytest.raises(error):
        ctle.eqos_bits(code)


def linear_dac(step, codes=ctle.EQOS_SWEEP):
    return {code: (code + 0.5) * step for code in codes}


def test_eqos_figures_of_a_linear_dac():
    print("a 3 mV DAC with a half step at code 0 reaches 94.5 mV")
    figures = ctle.eqos_figures(linear_dac(3e-3))
    assert figures["step"] == pytest.approx(3e-3)
    assert figures["range"] == pytest.approx(94.5e-3)
    assert figures["largest_step"] == pytest.approx(3e-3)


def test_eqos_figures_catch_a_factor_of_two_and_the_sign():
    print("a 6 mV DAC and an inverted DAC")
    assert ctle.eqos_figures(linear_dac(6e-3))["step"] == pytest.approx(6e-3)
    inverted = ctle.eqos_figures(linear_dac(-3e-3))
    assert inverted["step"] == pytest.approx(-3e-3)
    assert inverted["range"] == pytest.approx(-94.5e-3)


def test_eqos_range_takes_the_shorter_end_in_either_order():
    print("ends at +90 and -70 mV, then at +70 and -90 mV")
    levels = linear_dac(3e-3)
    levels[31], levels[-32] = 90e-3, -70e-3
    assert ctle.eqos_figures(levels)["range"] == pytest.approx(70e-3)
    levels[31], levels[-32] = 70e-3, -90e-3
    assert ctle.eqos_figures(levels)["range"] == pytest.approx(70e-3)


def test_eqos_largest_step_in_either_place():
    print("a 9 mV step at the sign change, then at the top carry")
    levels = linear_dac(3e-3)
    levels[0] = levels[-1] + 9e-3
    assert ctle.eqos_figures(levels)["largest_step"] == pytest.approx(9e-3)
    levels = linear_dac(3e-3)
    levels[16] = levels[15] + 9e-3
    assert ctle.eqos_figures(levels)["largest_step"] == pytest.approx(9e-3)


@pytest.mark.parametrize("levels", [
    {-32: -0.09},
    {31: 0.09},
    {-32: -0.09, 31: float("nan")},
    {-32: -0.09, 31: 0.09, 40: 0.1},
])
def test_eqos_figures_refuse_garbled_levels(levels):
    print(f"levels {levels} are refused")
    with pytest.raises(ValueError):
        ctle.eqos_figures(levels)


def test_eqos_deck_steps_every_code_with_the_cal_short_on():
    print("eqos deck: cal high, boost 0, one op a code after its alters")
    environment = {"header": "header.spice", "netlist": "netlist.sp", "vdd": 0.7}
    text = ctle.eqos_deck(environment, [-32, 5, 31])
    check_operating_point(text)
    assert "vcal cal 0 {1*vdd}" in text
    assert all(f"vlvl{bit} lvl{bit} 0 {{0*vdd}}" in text for bit in range(8))
    control = text.split(".control")[1].splitlines()
    assert [line for line in control if line == "op"] == ["op"] * 3
    second = control.index("op") + 1
    alters = [line for line in control[second:] if line.startswith("alter")][:6]
    assert alters == [f"alter veqos{5 - position} dc = {bit * 0.7}" for position, bit in
                      enumerate(ctle.eqos_bits(5))]
    assert 'echo "eqos_level.2 = $&level"' in control


def test_run_eqos_fails_on_a_missing_level(tmp_path, monkeypatch):
    print("an operating point that printed nothing fails")
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: "eqos_level.0 = 0.01\neqos_cm.0 = 0.45\n")
    environment = {"header": "header.spice", "netlist": "netlist.sp", "vdd": 0.7}
    with pytest.raises(ngspice.SimulationError):
        ctle.run_eqos(environment, tmp_path, [-32, 31])


def test_model_eqos_returns_the_signed_step(tmp_path, monkeypatch):
    print("levels of -94.5 and +94.5 mV give +3 mV a code, and swapped give -3 mV")
    environment = {"header": "header.spice", "netlist": "netlist.sp", "vdd": 0.7}
    for sign in (1, -1):
        text = f"eqos_level.0 = {-sign * 0.0945}\neqos_cm.0 = 0.45\neqos_level.1 = {sign * 0.0945}\neqos_cm.1 = 0.45\n"
        monkeypatch.setattr(ngspice, "run", lambda deck, folder, text=text: text)
        assert ctle.model_eqos(environment, tmp_path) == pytest.approx(sign * 3e-3)


# Scope

def test_scope_from_the_environment():
    assert ctle.bench_scope({}) is None
    assert ctle.bench_scope({"RX16_CTLE_SCOPE": ""}) is None
    assert ctle.bench_scope({"RX16_CTLE_SCOPE": "swing"}) == "swing"
    for value in ("Swing", " swing", "transient", "all"):
        with pytest.raises(ValueError, match="RX16_CTLE_SCOPE"):
            ctle.bench_scope({"RX16_CTLE_SCOPE": value})


def bench_environment(monkeypatch, tmp_path):
    environment = {**ENVIRONMENT, "corner": "ss_hot", "dir": tmp_path, "temp": 85.0}
    monkeypatch.setattr(ngspice, "environment", lambda: environment)
    return environment


def refuse(name):
    def run(*args, **kwargs):
        pytest.fail(f"the bench ran {name}")
    return run


def test_a_bad_scope_fails_before_any_run(monkeypatch, tmp_path):
    print("RX16_CTLE_SCOPE=transient stops the bench before a deck")
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(ngspice, "run", refuse("a deck"))
    monkeypatch.setenv("RX16_CTLE_SCOPE", "transient")
    with pytest.raises(ValueError, match="'transient'"):
        ctle.main()


def fake_ac(calls):
    def run_ac(env, folder, loadings=tuple(ctle.LOADINGS), codes=ctle.CODES):
        calls.append(("ac", tuple(loadings), tuple(codes)))
        frequency = numpy.array([1e6, 1e9, 8e9, 20e9])
        response = {}
        for loading in loadings:
            for code in codes:
                chain = numpy.array([1.0, 1.0, 2.0 + code / 10, 1.0])
                response[loading, code] = {"frequency": frequency, "chain_re": chain, "chain_im": 0 * chain,
                                           "first_mag": numpy.array([1.5, 1.5, 2.0, 1.0])}
        operating = {f"cm.{loading}.{cell}": 0.45 for loading in ctle.LOADINGS for cell in range(ctle.CELLS)}
        return operating, response
    return run_ac


def fake_eqos(env, folder, codes):
    return {code: 2e-3 * (code + 0.5) for code in codes}, {code: 0.45 - abs(code) * 1e-4 for code in codes}


@pytest.mark.parametrize("value", [None, ""])
def test_ci_bench_prints_the_boost_rows_and_runs_no_transient(monkeypatch, tmp_path, capsys, value):
    bench_environment(monkeypatch, tmp_path)
    calls = []
    monkeypatch.setattr(ctle, "run_ac", fake_ac(calls))
    monkeypatch.setattr(ctle, "run_eqos", fake_eqos)
    monkeypatch.setattr(ctle, "run_transient", refuse("the full-swing transient"))
    if value is None:
        monkeypatch.delenv("RX16_CTLE_SCOPE", raising=False)
    else:
        monkeypatch.setenv("RX16_CTLE_SCOPE", value)
    ctle.main()
    output = capsys.readouterr().out
    print(output)
    printed = ngspice.figures(output)
    assert calls == [("ac", ("precharged", "evaluating"), tuple(ctle.CODES))]
    assert list(printed) == [*(f"boost_db_code{code}" for code in ctle.CODES), "boost_max_db", "boost_min_db",
                             "output_cm_min_v", "output_cm_max_v", "eqos_step_mv", "eqos_range_mv",
                             "eqos_step_max_mv", "eqos_cm_drop_mv", "cpu_s"]
    assert printed["boost_max_db"] == pytest.approx(20 * math.log10(3.2), abs=0.01)
    assert printed["boost_min_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)
    assert "full-swing" not in output


def fake_transient(env, folder):
    """Square bits with no delay: 400 mVppd into cell 0, 600 mVppd out of every cell, 3.ninput_n the worst device."""
    bits = [int(bit) for bit in numpy.resize([1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0],
                                             ctle.LEAD_BITS + ctle.PATTERN_BITS)]
    start = 1e-9
    time = numpy.arange(0, start + (len(bits) + 1) * ctle.UI, 1e-12)
    index = numpy.clip(numpy.floor((time - start) / ctle.UI).astype(int), 0, len(bits) - 1)
    sign = 2.0 * numpy.array(bits)[index] - 1
    wave = {"time": time}
    for cell in range(ctle.CELLS):
        inputs, outputs, sources, tail = ctle.cell_nodes(cell)
        half = 0.1 if cell == 0 else 0.15
        wave[f"v({inputs[0]})"], wave[f"v({inputs[1]})"] = 0.45 + half * sign, 0.45 - half * sign
        wave[f"v({outputs[0]})"], wave[f"v({outputs[1]})"] = 0.45 + 0.15 * sign, 0.45 - 0.15 * sign
        for node in sources:
            wave[f"v({node})"] = numpy.full(time.size, 0.2)
        wave[f"v({tail})"] = numpy.full(time.size, 0.3)
    operating = {f"vth.{cell}.{device}": 0.25 for cell in range(ctle.CELLS)
                 for device in ("ninput_p", "ninput_n", "ntail_p", "ntail_n")}
    operating["vth.3.ninput_n"] = 0.2
    return operating, wave, bits, start


def test_swing_scope_sweeps_one_code_and_runs_the_transient(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    calls = []
    run_ac = fake_ac(calls)

    def first_cell_gain(env, folder, loadings, codes):
        operating, response = run_ac(env, folder, loadings, codes)
        response["precharged", 12]["first_mag"] = numpy.array([3.0, 3.0, 2.0, 1.0])
        return operating, response

    monkeypatch.setattr(ctle, "run_ac", first_cell_gain)
    monkeypatch.setattr(ctle, "run_eqos", refuse("the offset DAC"))
    monkeypatch.setattr(ctle, "run_transient", fake_transient)
    monkeypatch.setenv("RX16_CTLE_SCOPE", "swing")
    ctle.main()
    output = capsys.readouterr().out
    print(output)
    printed = ngspice.figures(output)
    assert calls == [("ac", ("precharged",), (12,))]
    assert list(printed) == ["first_cell_input_mvppd", "compression_db", "vds_margin_mv", "output_swing_mvppd",
                             "cpu_s"]
    assert printed["first_cell_input_mvppd"] == pytest.approx(400, abs=0.05)
    assert printed["compression_db"] == pytest.approx(20 * math.log10(3 * 0.4 / 0.6), abs=1e-3)
    assert printed["vds_margin_mv"] == pytest.approx(-100, abs=0.05)
    assert printed["output_swing_mvppd"] == pytest.approx(600, abs=0.05)
    assert "least Vds - Vdsat in cell 3.ninput_n" in output


# Summary of the ctle-swing target

SWING_CORNERS = ("ss_hot", "ss_hot_rclow", "ss_cold")
SWING_FIGURES = {"first_cell_input_mvppd": "515.1", "compression_db": "1.758", "vds_margin_mv": "-115",
                 "output_swing_mvppd": "809.4", "cpu_s": "65"}


def swing_summary(folder, consoles, commit="9c502fe"):
    """Write each corner's bench console into a ctle-swing run folder and run the summary target on it."""
    folder.mkdir(parents=True, exist_ok=True)
    if commit is not None:
        (folder / "commit").write_text(commit + "\n")
    for corner, lines in consoles.items():
        log = folder / corner / "spec" / "ctle" / corner / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("".join(line + "\n" for line in lines))
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "ctle-swing-summary", f"SWING_RUN={folder}"],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def whole_console():
    return ["ctle: full-swing PRBS7 at code 12 through the channel", "ctle: cell 0 least Vds - Vdsat -115.0 mV",
            *(f"{name} = {value}" for name, value in SWING_FIGURES.items())]


def test_swing_summary_keeps_every_figure_of_every_corner(tmp_path):
    result = swing_summary(tmp_path, {corner: whole_console() for corner in SWING_CORNERS})
    assert result.returncode == 0
    lines = (tmp_path / "summary.txt").read_text().splitlines()
    assert lines[0] == "ctle full-swing PRBS7 at code 12, commit 9c502fe, schematic"
    assert lines[1:] == [f"{corner}: {name} = {value}" for corner in SWING_CORNERS
                         for name, value in SWING_FIGURES.items()]


def test_swing_summary_records_a_failed_corner_and_fails(tmp_path):
    consoles = {corner: whole_console() for corner in SWING_CORNERS}
    consoles["ss_cold"] = ["ctle: full-swing PRBS7 at code 12 through the channel",
                           "ctle: failed: ctle_tran.sp stopped at 5e-09 s before 1.1e-08 s"]
    result = swing_summary(tmp_path, consoles)
    assert result.returncode != 0
    summary = (tmp_path / "summary.txt").read_text()
    assert "ss_cold: ctle: failed: ctle_tran.sp stopped" in summary and "ss_cold: no compression_db" in summary


def test_swing_summary_fails_a_missing_figure_console_or_commit(tmp_path):
    consoles = {corner: whole_console() for corner in SWING_CORNERS}
    consoles["ss_hot_rclow"] = [line for line in consoles["ss_hot_rclow"] if not line.startswith("vds_margin_mv")]
    short = swing_summary(tmp_path / "short", consoles)
    assert short.returncode != 0 and "ss_hot_rclow: no vds_margin_mv" in short.stdout
    absent = swing_summary(tmp_path / "absent", {corner: whole_console() for corner in SWING_CORNERS[:2]})
    assert absent.returncode != 0 and "ss_cold/command.log is missing" in absent.stdout
    unknown = swing_summary(tmp_path / "unknown", {corner: whole_console() for corner in SWING_CORNERS},
                            commit=None)
    assert unknown.returncode != 0 and "commit unknown" in unknown.stdout
