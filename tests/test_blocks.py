"""Eq pulse deck and front-end wiring tests"""

import pathlib
import re

import numpy as np
import pytest

from benches import ctle
from benches import blocks, lane_deck, measure
from model import tx
from tests.deck_checks import check_operating_point

ROOT = pathlib.Path(__file__).resolve().parent.parent
ENVIRONMENT = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}
UI = blocks.UI


def subckt_ports(name):
    """Ports of a subcircuit in circuits/NAME.sp, continuation lines joined."""
    text = (ROOT / "circuits" / f"{name}.sp").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith(f".subckt {name} "))
    return [word for word in line.split()[2:] if "=" not in word]


def instances(text, cell):
    """Port lists of every instance of cell in a deck, continuation lines joined."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] == cell:
            found.append(words[1:-1])
    return found


def pulse_deck(code=12, bits=40):
    return blocks.eq_deck(ENVIRONMENT, code, tx.prbs7(bits), blocks.LAUNCH, 5e-9, "eq.txt")


# Instance lines against their subcircuits

def test_eq_chain_carries_the_offset_code():
    print("eq_chain ends with eqos5..eqos0 before the supplies")
    assert subckt_ports("eq_chain")[-8:] == [*lane_deck.bus("eqos", 5), "vdd", "vss"]


@pytest.mark.parametrize("deck", ["pulse", "ac", "eqos", "transient"])
def test_every_eq_chain_instance_matches_its_ports(deck):
    print(f"{deck} deck: eq_chain instance has one net a port")
    text = {"pulse": lambda: pulse_deck()[0], "ac": lambda: ctle.ac_deck(ENVIRONMENT),
            "eqos": lambda: ctle.eqos_deck(ENVIRONMENT, [0, 31]),
            "transient": lambda: ctle.transient_deck(ENVIRONMENT)[0]}[deck]()
    found = instances(text, "eq_chain")
    assert len(found) == 1
    ports = subckt_ports("eq_chain")
    assert len(found[0]) == len(ports)
    assert found[0][ports.index("eqos5"):ports.index("eqos0") + 1] == lane_deck.bus("eqos", 5)


def test_eq_chain_instance_in_rx_afe_matches_its_ports():
    print("rx_afe passes its eqos ports to eq_chain")
    found = instances((ROOT / "circuits" / "rx_afe.sp").read_text(), "eq_chain")
    ports = subckt_ports("eq_chain")
    assert len(found) == 1 and len(found[0]) == len(ports)
    assert found[0][ports.index("eqos5"):ports.index("eqos0") + 1] == lane_deck.bus("eqos", 5)
    assert lane_deck.bus("eqos", 5) == [port for port in subckt_ports("rx_afe") if port.startswith("eqos")]


def test_offset_dac_sits_on_the_chain_outputs():
    print("eq_chain drives eq_offset from its outputs and eqos ports")
    found = instances((ROOT / "circuits" / "eq_chain.sp").read_text(), "eq_offset")
    assert found == [["outp", "outn", "nbias", *lane_deck.bus("eqos", 5), "vdd", "vss"]]
    assert len(subckt_ports("eq_offset")) == len(found[0])


def test_lane_instance_matches_rx_afe_and_the_logic_drives_eqos():
    print("afe_instance has one net a port and eqos5..eqos0 come from the logic's bridge")
    nets = lane_deck.afe_instance().split()[1:-1]
    ports = subckt_ports("rx_afe")
    assert len(nets) == len(ports)
    assert [nets[ports.index(name)] for name in lane_deck.bus("eqos", 5)] == lane_deck.bus("eqos", 5)
    bridge = next(line for line in lane_deck.logic_lines({"band": 1, "fine": 2, "fraction": 0, "boost": 3, "kp": 1,
                                                     "ki": 1, "trims": [0] * 8}, "lib.so", 0.5e-9, 0.7)
                  if line.startswith("Abridge_out"))
    analog = bridge.split("] [")[1].split("]")[0].split()
    assert all(net in analog for net in lane_deck.bus("eqos", 5))


# Converter coupling

def coupling_paths(text):
    """Map each input of cml2cmos to its inverter's input and output behind a coupling capacitor.

    An input must reach one capacitor and nothing else, and the inverter behind it
    must carry a resistor from its output to its input.
    """
    lines = [line.split() for line in text.replace("\n+", " ").splitlines() if line[:1] in ("C", "R", "N")]
    paths = {}
    for port in ("inp", "inn"):
        touching = [words for words in lines if port in words[1:3 if words[0][0] in "CR" else 5]]
        if len(touching) != 1 or touching[0][0][0] != "C":
            raise ValueError(f"{port} reaches {[words[0] for words in touching]}, not one coupling capacitor")
        gate = next(node for node in touching[0][1:3] if node != port)
        outputs = {words[1] for words in lines if words[0][0] == "N" and words[2] == gate}
        if len(outputs) != 1:
            raise ValueError(f"{gate} drives {sorted(outputs)}, not one inverter")
        output = outputs.pop()
        if not any(words[0][0] == "R" and {words[1], words[2]} == {gate, output} for words in lines):
            raise ValueError(f"no resistor holds {gate} on {output}")
        paths[port] = (gate, output)
    return paths


def test_converter_couples_each_input_into_a_self_biased_inverter():
    print("cml2cmos: inp and inn each reach one capacitor, and its inverter holds itself on its threshold")
    paths = coupling_paths((ROOT / "circuits" / "cml2cmos.sp").read_text())
    assert paths == {"inp": ("in_p", "amp_bar"), "inn": ("in_n", "amp_n_bar")}


@pytest.mark.parametrize("case, message", [("cml2cmos_dc_coupled.sp", "not one coupling capacitor"),
                                           ("cml2cmos_no_self_bias.sp", "no resistor holds in_n")])
def test_converter_coupling_refuses_a_dc_path_or_a_missing_resistor(case, message):
    print(f"{case}: refused")
    with pytest.raises(ValueError, match=message):
        coupling_paths((ROOT / "tests" / "cases" / case).read_text())


def test_converter_drives_each_clock_from_four_fins():
    print("cml2cmos: the output inverter and its twin keep 4 fins a device, the driver the sampler bench models")
    lines = [line.split() for line in (ROOT / "circuits" / "cml2cmos.sp").read_text().splitlines() if line[:1] == "N"]
    drivers = {words[0]: int(re.search(r"nfin=(\d+)", " ".join(words)).group(1)) for words in lines
               if words[1] in ("out", "twin")}
    assert drivers == {"Nout_p": 4, "Nout_n": 4, "Ntwin_p": 4, "Ntwin_n": 4}


# Clocked pulse deck

def test_pulse_deck_clocks_every_sampler_through_the_clock_path():
    print("eight samplers, each clocked by a cml2cmos behind a clk_buf on its ring phase")
    text, _ = pulse_deck()
    samplers = instances(text, "sampler")
    buffers = instances(text, "clk_buf")
    converters = instances(text, "cml2cmos")
    assert len(samplers) == len(buffers) == len(converters) == 8
    for phase, (sampler, buffer, converter) in enumerate(zip(samplers, buffers, converters)):
        assert sampler[:3] == ["eqp", "eqn", f"clk{phase}"]
        assert converter == [buffer[2], buffer[3], f"clk{phase}", "vdd", "0"]
        assert buffer[:2] == [f"ring{phase}p", f"ring{phase}n"]


def test_pulse_deck_has_no_source_inside_the_front_end():
    print("bench sources drive only supplies, codes, the transmitter and the ring phases")
    text, _ = pulse_deck()
    netlist = text.split(".control")[0]
    for line in netlist.splitlines()[1:]:
        words = line.split()
        if not words or words[0][0] not in "VvIiEeGgFfHhBb":
            continue
        assert words[0][0] in "VvIi", line
        assert not any(re.fullmatch(r"clk\d|buf\d[pn]|ring\d[pn]|eq[pn]|nbias|pbias|vcm", net)
                       for net in words[1:3]), line
    for phase in range(8):
        assert re.search(rf"^Rring{phase}p ring{phase}p_src ring{phase}p {blocks.CLOCK_OHMS:g}$", text, re.M)


def test_pulse_deck_holds_the_offset_dac_at_zero():
    text, _ = pulse_deck()
    for net in lane_deck.bus("eqos", 5):
        assert f"V{net} {net} 0 0" in text


def source_level(text, name, time):
    """Value of a bench sin source in series with its pwl hold at a time."""
    sine = re.search(rf"^Vring{name} \S+ \S+ sin\((\S+) (\S+) (\S+) (\S+)p 0 0\)$", text, re.M)
    hold = re.search(rf"^Vhold{name} \S+ 0 pwl\((.*)\)$", text, re.M)
    middle, amplitude, frequency, start = (float(value) for value in sine.groups())
    start *= 1e-12
    level = middle + (amplitude * np.sin(2 * np.pi * frequency * (time - start)) if time > start else 0.0)
    points = [float(value.rstrip("p")) * (1e-12 if value.endswith("p") else 1) for value in hold.group(1).split()]
    level += np.interp(time, points[0::2], points[1::2])
    return level


def test_clock_sources_hold_low_then_rise_on_their_phase():
    print("every phase is low at the operating point and rises eight phases apart")
    text, centres = pulse_deck()
    begin = blocks.clock_begin(centres[0])
    rises = []
    for phase in range(8):
        assert source_level(text, f"{phase}p", 0.0) == pytest.approx(0.7 - blocks.CLOCK_SWING)
        assert source_level(text, f"{phase}n", 0.0) == pytest.approx(0.7)
        start = float(re.search(rf"^Vring{phase}p \S+ \S+ sin\(\S+ \S+ \S+ (\S+)p", text, re.M).group(1)) * 1e-12
        assert begin <= start < begin + blocks.CLOCK_PERIOD
        # One period later the pair crosses upwards at the sine's own start phase
        later = start + blocks.CLOCK_PERIOD
        assert source_level(text, f"{phase}p", later) == pytest.approx(source_level(text, f"{phase}n", later))
        assert source_level(text, f"{phase}p", later + 5e-12) > source_level(text, f"{phase}n", later + 5e-12)
        rises.append(start % blocks.CLOCK_PERIOD)
    spacing = np.diff(np.unwrap(np.array(rises) / blocks.CLOCK_PERIOD * 2 * np.pi)) / (2 * np.pi)
    assert spacing * blocks.CLOCK_PERIOD == pytest.approx([UI / 2] * 7, abs=1e-15)


def test_data_clock_decides_at_the_expected_best_instant():
    print("phase 0 crosses at the pin a decision delay before a bit's expected best instant")
    first = 0.13e-9
    rise = blocks.clock_rise(0, first)
    best = first + blocks.DATA_DELAY
    assert ((rise + blocks.DECISION_DELAY - best) / UI) % 1 == pytest.approx(0, abs=1e-9)
    assert (blocks.clock_rise(1, first) - rise) % blocks.CLOCK_PERIOD == pytest.approx(UI / 2)
    with pytest.raises(ValueError):
        blocks.clock_rise(8, first)


# Clock placement

@pytest.mark.parametrize("shift", [-7e-12, -2e-12, 0.0, 3e-12, 12e-12])
def test_sampling_offset_known_answer(shift):
    print(f"clocks {shift * 1e12:+.0f} ps from the best instant")
    best = 2.0e-9
    rises = best - blocks.DECISION_DELAY + shift + 4 * UI * np.arange(10) + 3 * UI
    assert blocks.sampling_offset(rises, best) == pytest.approx(shift, abs=1e-15)


def test_sampling_offset_folds_into_half_a_ui():
    print("an offset of 40 ps reads as -22.5 ps")
    best = 2.0e-9
    rises = best - blocks.DECISION_DELAY + 40e-12 + 4 * UI * np.arange(6)
    assert blocks.sampling_offset(rises, best) == pytest.approx(40e-12 - UI, abs=1e-15)


def test_sampling_offset_refuses_missing_edges():
    with pytest.raises(measure.MeasurementError):
        blocks.sampling_offset([1e-9], 2e-9)
    with pytest.raises(measure.MeasurementError):
        blocks.sampling_offset([1e-9, float("nan")], 2e-9)


# Periodic wave of the eq deck

def skewed_wave(time, origin, bits):
    """Each bit a pulse that peaks at its position, rising over half a UI and falling over a quarter."""
    symbols = 2.0 * np.asarray(bits) - 1
    position = (np.asarray(time) - origin) / UI
    nearest = np.floor(position + 0.5).astype(int)
    distance = position - nearest
    shape = np.where(distance <= 0, 1 + 2 * distance, np.clip(1 - 4 * distance, 0, None))
    return symbols[nearest % symbols.size] * shape


def test_periodic_wave_known_answer_and_sides():
    print("pulses peak at their bits, rise over half a UI and fall over a quarter")
    bits = tx.prbs7(167)
    origin = 0.3e-9
    time = origin + np.arange(-2 * 128, 170 * 128) * UI / 128
    signal = skewed_wave(time, origin, tx.prbs7(127))
    wave = blocks.periodic_wave(time, signal, origin, bits)
    rows = wave.reshape(127, 128)
    symbols = 2.0 * np.asarray(tx.prbs7(127)) - 1
    assert rows[:, 0] == pytest.approx(symbols, abs=1e-9)
    assert rows[:, 16] == pytest.approx(0.5 * symbols, abs=1e-9)
    curve = blocks.wave_eye(wave, tx.prbs7(127))
    # An eighth of a UI after the peak the eye is 1.0 high, an eighth before it 1.5
    assert curve[64] == pytest.approx(2.0, abs=1e-9)
    assert curve[64 + 16] == pytest.approx(1.0, abs=1e-9)
    assert curve[64 - 16] == pytest.approx(1.5, abs=1e-9)


@pytest.mark.parametrize("guess", [-0.25, -0.125, 0.0, 0.125, 0.375])
def test_centred_wave_finds_the_peak_from_either_side(guess):
    print(f"first guess {guess:+.3f} UI from the true best instant")
    bits = tx.prbs7(167)
    origin = 0.3e-9
    time = origin + np.arange(-2 * 128, 170 * 128) * UI / 128
    signal = skewed_wave(time, origin, tx.prbs7(127))
    wave, shift, curve = blocks.centred_wave(time, signal, origin + guess * UI, bits)
    assert shift == pytest.approx(-guess * UI, abs=1e-18)
    assert int(np.argmax(curve)) == 64 and curve.max() == pytest.approx(2.0, abs=1e-9)


def test_periodic_wave_refuses_a_short_waveform_or_bits_that_do_not_repeat():
    bits = tx.prbs7(167)
    origin = 0.3e-9
    time = origin + np.arange(0, 150 * 128) * UI / 128
    signal = skewed_wave(time, origin, tx.prbs7(127))
    with pytest.raises(measure.MeasurementError, match="cover"):
        blocks.periodic_wave(time, signal, origin, bits)
    garbled = list(bits)
    garbled[150] ^= 1
    with pytest.raises(measure.MeasurementError, match="repeat"):
        blocks.periodic_wave(time, signal, origin, garbled)
    with pytest.raises(measure.MeasurementError, match="repeat"):
        blocks.periodic_wave(time, signal, origin, bits[:140])
    with pytest.raises(measure.MeasurementError):
        blocks.wave_eye(np.zeros(127 * 128), [1] * 127)


# Boost search

def fitted_pulse(main, post, height=0.3):
    """An eq_pulse result whose fitted pulse has the given main and first post-cursor at phase 5."""
    response = np.zeros((blocks.PRE + blocks.POST + 1, 62))
    response[blocks.PRE, 5] = main
    response[blocks.PRE + 1, 5] = post
    response[blocks.PRE + 1, 6] = 10 * main
    return {"response": response, "main": blocks.PRE, "best": 5, "height": height, "linear_height": height,
            "curve": np.full(128, height), "swing": 0.8, "delay": 2.03e-9}


def test_post_cursor_ratio_known_answer_and_sign():
    print("first post-cursor -30 mV on a 300 mV main cursor reads -0.1, and +30 mV +0.1")
    assert blocks.post_cursor_ratio(fitted_pulse(0.3, -0.03)) == pytest.approx(-0.1)
    assert blocks.post_cursor_ratio(fitted_pulse(0.3, 0.03)) == pytest.approx(0.1)
    assert blocks.post_cursor_ratio(fitted_pulse(0.15, -0.03)) == pytest.approx(-0.2)


def test_post_cursor_ratio_refuses_a_garbled_pulse():
    for pulse in (fitted_pulse(0.0, 0.01), fitted_pulse(-0.3, 0.01), fitted_pulse(float("nan"), 0.01),
                  fitted_pulse(0.3, float("nan"))):
        with pytest.raises(measure.MeasurementError):
            blocks.post_cursor_ratio(pulse)
    last = fitted_pulse(0.3, 0.0)
    last["main"] = last["response"].shape[0] - 1
    with pytest.raises(measure.MeasurementError):
        blocks.post_cursor_ratio(last)
    with pytest.raises(KeyError):
        blocks.post_cursor_ratio({"main": 3, "best": 5})


def test_search_direction_splits_at_the_ratio():
    print(f"up above {blocks.POST_CURSOR_SPLIT}, down at or below it")
    assert blocks.search_direction(0.05) == 1
    assert blocks.search_direction(blocks.POST_CURSOR_SPLIT / 2) == 1
    assert blocks.search_direction(blocks.POST_CURSOR_SPLIT * 2) == -1
    assert blocks.search_direction(blocks.POST_CURSOR_SPLIT) == -1
    with pytest.raises(measure.MeasurementError):
        blocks.search_direction(float("nan"))


def search(monkeypatch, eyes, ratio):
    """Run boost_search on fake decks with these eyes; every deck's post-cursor ratio is ratio."""
    runs = []

    def eq_pulse(env, folder, code):
        runs.append(code)
        return fitted_pulse(0.3, 0.3 * ratio, eyes[code])

    monkeypatch.setattr(blocks, "eq_pulse", eq_pulse)
    code, pulse, found = blocks.boost_search({}, "unused")
    assert pulse["height"] == eyes[code]
    assert found == {run: eyes[run] for run in runs}
    return code, runs


def rising_to(peak):
    """Eyes that rise by 5 mV a code up to peak and fall by 5 mV a code after it."""
    return {code: 0.4 - 0.005 * abs(code - peak) for code in range(13)}


@pytest.mark.parametrize("peak, ratio, runs", [
    (8, -0.10, [10, 8, 6]), (6, -0.10, [10, 8, 6, 4]), (0, -0.10, [10, 8, 6, 4, 2, 0]),
    (10, -0.10, [10, 8, 12]), (10, -0.01, [10, 12, 8]), (12, -0.01, [10, 12]), (11, -0.01, [10, 12, 8]),
    (6, -0.01, [10, 12, 8, 6, 4]), (12, -0.10, [10, 8, 12])])
def test_boost_search_steps_the_way_of_the_post_cursor_while_the_eye_rises(monkeypatch, capsys, peak, ratio, runs):
    code, ran = search(monkeypatch, rising_to(peak), ratio)
    print(capsys.readouterr().out)
    assert ran == runs
    assert code == max(runs, key=rising_to(peak).get)


@pytest.mark.parametrize("first, second", [(0.30, 0.31), (0.31, 0.30)])
def test_boost_search_takes_the_taller_of_start_and_neighbour_in_either_order(monkeypatch, first, second):
    print(f"start eye {first * 1e3:.0f} mV, neighbour {second * 1e3:.0f} mV")
    eyes = {10: first, 12: second, 8: 0.1}
    eyes.update({code: 0.0 for code in range(13) if code not in eyes})
    code, ran = search(monkeypatch, eyes, 0.0)
    assert code == (10 if first > second else 12)
    assert ran == ([10, 12, 8] if first > second else [10, 12])


def test_boost_search_stops_on_a_tie_and_keeps_the_lower_code(monkeypatch):
    print("equal eyes: the search runs both neighbours of the start and keeps the lower code for headroom")
    eyes = {code: 0.3 for code in range(13)}
    assert search(monkeypatch, eyes, -0.2) == (8, [10, 8, 12])
    assert search(monkeypatch, eyes, 0.0) == (8, [10, 12, 8])


def test_boost_search_fails_on_a_failed_deck(monkeypatch):
    def eq_pulse(env, folder, code):
        raise measure.MeasurementError("the waveform does not cover the pattern period")

    monkeypatch.setattr(blocks, "eq_pulse", eq_pulse)
    with pytest.raises(measure.MeasurementError):
        blocks.boost_search({}, "unused")


def test_the_pulse_deck_refuses_the_transient_operating_point():
    print("the eq pulse deck shunts its nodes and switches off ngspice's transient fallback, as the lane deck does")
    check_operating_point(pulse_deck()[0])
