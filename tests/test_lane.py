"""Lane deck and lane figure tests."""

import re

import numpy as np
import pytest

from benches import calibration, lane, lane_deck, lane_measure, launch, measure
from model import bitlink, tx
from rtl import cosim_ports
from tests.deck_checks import check_operating_point

CODES = {"band": 20, "fine": 19, "fraction": 2048, "boost": 10, "kp": 2, "ki": 1, "trims": [0, 1, -1, 15, -16, 3, 0, 7]}


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "rx16_cosim.so"
    path.write_bytes(b"")
    return path


def make_deck(library, bits):
    text, centres = lane_deck.deck("header.spice", "cells.spice", CODES, 1e-9, bits, 20e-9, [".ic v(a)=0"], 0.7,
                              library=library)
    return text, centres


def test_bits_of_twos_complement_and_range():
    assert lane_deck.bits_of(5, 5) == [0, 0, 1, 0, 1]
    assert lane_deck.bits_of(-1, 5) == [1, 1, 1, 1, 1]
    assert lane_deck.bits_of(-16, 5) == [1, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        lane_deck.bits_of(16, 4)
    with pytest.raises(ValueError):
        lane_deck.bits_of(-17, 5)


def test_straps_carry_the_trained_codes(library):
    print("decoding the resume straps of the logic instance")
    text, _ = make_deck(library, tx.prbs7(10))
    inputs = re.search(r"^Alogic \[([^\]]*)\]", text, re.MULTILINE).group(1).split()
    assert len(inputs) == cosim_ports.DIN_FIELDS[0][1] + 1
    position = 0
    values = {}
    for name, msb, lsb in cosim_ports.DIN_FIELDS:
        nodes = inputs[position:position + msb - lsb + 1]
        position += len(nodes)
        if all(node in ("dhigh", "dlow") for node in nodes):
            values[name] = int("".join("1" if node == "dhigh" else "0" for node in nodes), 2)
    assert values["band_preset"] == 20
    assert values["fine_preset"] == 19
    assert values["fraction_preset"] == 2048
    assert values["boost_preset"] == 10
    assert values["trim2_preset"] == 31
    assert values["trim4_preset"] == 16
    assert values["trim3_preset"] == 15


def test_deck_has_no_behavioural_element_but_the_logic(library):
    text, _ = make_deck(library, tx.prbs7(20))
    netlist = text.split(".control")[0]
    for line in netlist.splitlines()[1:]:
        word = line.split()[0] if line.split() else ""
        assert not word[:1].lower() in ("b", "e", "g", "f", "h", "s", "w"), line
        if word[:1].lower() == "a":
            assert word in ("Abridge_in", "Alogic", "Abridge_out") or word.startswith("Ahold_"), line


def test_operating_point_holds_the_set_band_and_fine_bits(library):
    print("band 20 and fine 19: bits band4, band2, fine4, fine1 and fine0 are held high until the reset ends")
    text, _ = make_deck(library, tx.prbs7(20))
    holds = re.findall(r"^Ahold_(\w+) \[d_(\w+) d_hold\] d_(\w+)_held hold_or$", text, re.MULTILINE)
    assert sorted(net for net, _, _ in holds) == ["band2", "band4", "fine0", "fine1", "fine4"]
    assert all(a == b == c for a, b, c in holds)
    bridge = re.search(r"^Abridge_out \[([^\]]*)\] \[([^\]]*)\]", text, re.MULTILINE)
    pairs = dict(zip(bridge.group(2).split(), bridge.group(1).split()))
    assert pairs["band4"] == "d_band4_held" and pairs["band3"] == "d_band3" and pairs["fine1"] == "d_fine1_held"
    logic = re.search(r"^Alogic \[[^\]]*\] \[([^\]]*)\]", text, re.MULTILINE).group(1).split()
    assert "d_band4" in logic and not any(net.endswith("_held") for net in logic)
    hold = re.search(r"^Vhold hold 0 pwl\(0 0.7 500.0p 0.7 515.0p 0\)$", text, re.MULTILINE)
    assert hold is not None


def test_deck_keeps_ring_start_without_uic_and_transmitter_idle(library):
    text, centres = make_deck(library, tx.prbs7(20))
    assert " uic" not in text
    assert ".ic v(a)=0" in text
    assert centres[0] > 1e-9
    idle, _ = make_deck(library, None)
    sources = [line for line in idle.splitlines() if line.lower().startswith("vtx")]
    assert len(sources) == 2
    assert all("pwl" not in line.lower() and line.endswith(str(tx.COMMON_MODE)) for line in sources)


def test_deck_operating_point(library):
    print("lane deck: 10 Gohm shunt and no transient fallback ahead of the tran")
    text, _ = make_deck(library, tx.prbs7(20))
    check_operating_point(text)


def test_deck_refuses_a_missing_logic_library(tmp_path):
    with pytest.raises(FileNotFoundError):
        make_deck(tmp_path / "absent.so", tx.prbs7(10))


def test_presets_need_eight_trims():
    with pytest.raises(ValueError):
        lane_deck.presets({**CODES, "trims": [0] * 7})


# Lane figures

VDD = 0.7
UI = lane_deck.UI
PS = 1e-12
CLOCK_RAMP = 10 * PS
FIRST_EDGE = 25 * PS
EXPECTED_EDGE = 40
LAG = 1
DEMUX_ROWS = 2
INPUT_DELAY = 150 * PS
TX_START = 0.1e-9
HIGH_CURRENT = -50e-3
WINDOW_CURRENT = -20e-3
DIGITAL_CURRENT = -2e-3
MODEL_HEIGHT = 0.15
# Coupling network, 1 pF into 50 kOhm
COUPLING_TAU = 1e-12 * 50e3


def clock_wave(time, delay, period):
    """Rail-to-rail clock whose rising edges cross VDD / 2 at delay + n * period."""
    phase = np.mod(time - delay + CLOCK_RAMP / 2, period)
    rise = np.clip(phase / CLOCK_RAMP, 0, 1)
    fall = np.clip((phase - period / 2) / CLOCK_RAMP, 0, 1)
    return VDD * (rise - fall)


def nrz_wave(time, starts, bits, amplitude, ramp, jitter=0.0):
    """NRZ of bits starting at starts, boundary k moved by +jitter (k even) or -jitter (k odd)."""
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    points = [time[0]]
    values = [-amplitude]
    for k, start in enumerate(starts):
        previous = values[-1]
        if levels[k] == previous:
            continue
        boundary = start + (jitter if k % 2 == 0 else -jitter)
        points += [boundary - ramp / 2, boundary + ramp / 2]
        values += [previous, levels[k]]
    points.append(time[-1])
    values.append(values[-1])
    return np.interp(time, points, values)


def logic_wave(time, changes):
    """Logic waveform that ramps to each (time, bit) in changes over 10 ps."""
    points = [time[0]]
    levels = [0]
    for at, bit in changes:
        points += [at, at + 10 * PS]
        levels += [levels[-1], bit]
    points.append(time[-1])
    levels.append(levels[-1])
    return VDD * np.interp(time, points, levels)


def isolated_bits(bits, low, high, count):
    """Indices in [low, high) of bits that differ from both neighbours, spread over the range."""
    found = [k for k in range(low + 1, high - 1) if bits[k - 1] != bits[k] != bits[k + 1]]
    return [found[round(index)] for index in np.linspace(0, len(found) - 1, count)]


def lane_waves(dc=np.zeros_like, centre=15 * PS, flips=3, spacing=UI, periods=1):
    """Waveforms of a lane run as measure.read_wrdata gives them, the sent bits, their centres and found.

    The data clocks' rising edges fall at FIRST_EDGE + m UI. Sent bit s reaches the sampler inputs
    centred at edge EXPECTED_EDGE + LAG + s plus centre, one UI after the model's data delay puts it,
    and the demux delivers each decision DEMUX_ROWS clk2g cycles late. The data clocks and the
    sent bits both step by spacing, and the lane compares periods PRBS7 periods.
    """
    bits = np.array(lane_measure.lane_bits(periods))
    compared = periods * lane_measure.COMPARE_BITS
    edge_count = EXPECTED_EDGE + LAG + bits.size + 16
    time = np.arange(0, FIRST_EDGE + edge_count * spacing, PS)
    edges = FIRST_EDGE + spacing * np.arange(edge_count)
    centres = TX_START + (np.arange(bits.size) + 0.5) * spacing
    waves = {"time": time}

    # Draw the eight clock phases half a UI apart, and clk2g
    for phase in range(8):
        waves[f"clk{phase}"] = clock_wave(time, FIRST_EDGE + phase * spacing / 2, 4 * spacing)
    clk2g_delay = FIRST_EDGE + 7 * spacing
    waves["clk2g"] = clock_wave(time, clk2g_delay, 8 * spacing)

    # Place a 0.68 UI eye of 200 mV at the sampler inputs
    arrival = EXPECTED_EDGE + LAG
    starts = edges[arrival:arrival + bits.size] + centre - spacing / 2
    differential = nrz_wave(time, starts, bits, 0.1, 20 * PS, jitter=10 * PS)
    waves["eqp"] = 0.45 + differential / 2
    waves["eqn"] = 0.45 - differential / 2

    # Put flat bits under the coupling DC at the eq input
    upstream = nrz_wave(time, centres - spacing / 2 + INPUT_DELAY, bits, 0.2, 20 * PS) + dc(time)
    waves["inp"] = 0.40 + upstream / 2
    waves["inn"] = 0.40 - upstream / 2

    # Sample the data and edge clocks, and flip three data bits in the compare. Only isolated bits
    # are flipped, because each then removes two votes of the clocks' own kind and adds none of the other.
    data = (np.interp(edges, time, differential) > 0).astype(int)
    boundary = (np.interp(edges + spacing / 2, time, differential) > 0).astype(int)
    flipped = isolated_bits(bits, lane_measure.SETTLE_BITS - LAG, lane_measure.SETTLE_BITS - LAG + compared, flips)
    data[[arrival + s for s in flipped]] ^= 1

    # Deliver the decisions on q, DEMUX_ROWS cycles of clk2g late
    rows = int(time[-1] // (8 * spacing)) + 1
    for lane_bit in range(8):
        indices = [8 * (row - DEMUX_ROWS) + lane_bit for row in range(rows)]
        instants = [clk2g_delay + row * 8 * spacing + 30 * PS for row in range(rows)]
        for name, stream in ((f"q{2 * lane_bit}", data), (f"q{2 * lane_bit + 1}", boundary)):
            values = [stream[index] if 0 <= index < edges.size else 0 for index in indices]
            waves[name] = logic_wave(time, zip(instants, values))

    # Drop the analog current to WINDOW_CURRENT from half a UI before the compared bits to half a UI after
    window = (edges[EXPECTED_EDGE + lane_measure.SETTLE_BITS] - spacing / 2,
              edges[EXPECTED_EDGE + lane_measure.SETTLE_BITS + compared - 1] + spacing / 2)
    waves["supply"] = np.where((time > window[0]) & (time < window[1]), WINDOW_CURRENT, HIGH_CURRENT)
    waves["digital_supply"] = np.full(time.size, DIGITAL_CURRENT)

    # A model whose eye is MODEL_HEIGHT at every phase
    model = bitlink.Link(bitlink.DcoTable.holding(0), wave=slanted_wave(MODEL_HEIGHT / 2, 0.0), chain_offset=0.0,
                         sampler_offsets=(0.0,) * 8, noise=0.0)
    found = {"data_delay": edges[EXPECTED_EDGE] - centres[0], "input_delay": INPUT_DELAY, "model": model,
             "model_height": MODEL_HEIGHT, "lock_phase": 0.1, "decision_delay": 0.0}
    return waves, list(bits), centres, found


def slanted_wave(level, slant):
    """Model wave whose bit n reads s_n * level * (1 + slant * phase) within half a UI of its position."""
    symbols = 2.0 * np.asarray(tx.prbs7(127)) - 1
    fractions = np.arange(bitlink.WAVE_RESOLUTION) / bitlink.WAVE_RESOLUTION
    early = fractions < 0.5
    phases = np.where(early, fractions, fractions - 1)
    owner = np.where(early[None, :], symbols[:, None], np.roll(symbols, -1)[:, None])
    return (owner * level * (1 + slant * phases)[None, :]).ravel()


def startup_instants(centres):
    """Instants at the eq input of the bits that the start-up DC is fitted over."""
    first = lane_measure.SETTLE_BITS - LAG
    return centres[first:first + lane_measure.STARTUP_BITS] + INPUT_DELAY


# A clock 15 ps off the centre of the 0.68 UI eye sits on a 20 ps crossing ramp at 62.5 mV a side.
@pytest.mark.parametrize("centre, balance", [(15 * PS, 1.0), (-15 * PS, -1.0)])
def test_lane_figures_of_a_known_run(centre, balance):
    print(f"lane figures with the eye centre {centre / PS:+.0f} ps from the clocks and 3 mV of DC")
    waves, bits, centres, found = lane_waves(dc=lambda t: np.full(t.size, 3e-3), centre=centre)
    figures, startup_ok = lane_measure.lane_figures(waves, bits, centres, found, VDD)
    assert figures["errors"] == 3
    assert figures["bits"] == 127
    assert figures["eye_height_mv"] == pytest.approx(125.0, abs=1e-6)
    assert figures["eye_width_ui"] == pytest.approx(42.5 / 62.5, abs=1e-6)
    assert figures["eye_centre_offset_ps"] == pytest.approx(centre / PS, abs=1e-3)
    assert figures["vote_balance"] == balance
    assert figures["model_eye_error_pct"] == pytest.approx(20.0, abs=1e-6)
    assert figures["model_tracked_eye_error_pct"] == pytest.approx(20.0, abs=1e-6)
    # The lane's bits arrive one UI after the model's delay, with the clocks on the model's positions
    assert figures["lane_phase_ui"] == pytest.approx(0.0, abs=1e-9)
    assert figures["lock_phase_error_ui"] == pytest.approx(-0.1, abs=1e-9)
    assert figures["energy_pj_per_bit"] == pytest.approx(22e-3 * VDD / 16e9 * 1e12, rel=1e-9)
    assert figures["dc_offset_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["ring_error_ppm"] == pytest.approx(0.0, abs=1e-3)
    assert startup_ok


@pytest.mark.parametrize("decision_delay", [15 * PS, 5 * PS])
def test_lane_eye_is_taken_at_the_decision_instant(decision_delay):
    print(f"eye centre 15 ps after the clocks, sampler deciding {decision_delay / PS:.0f} ps after them")
    waves, bits, centres, found = lane_waves(centre=15 * PS)
    found = {**found, "decision_delay": decision_delay}
    figures, _ = lane_measure.lane_figures(waves, bits, centres, found, VDD)
    assert figures["eye_centre_offset_ps"] == pytest.approx((15 * PS - decision_delay) / PS, abs=1e-3)
    assert figures["eye_width_ui"] == pytest.approx(42.5 / 62.5, abs=1e-6)
    if decision_delay == 15 * PS:
        assert figures["eye_height_mv"] > 125.0


def test_lane_figures_need_the_decision_delay():
    waves, bits, centres, found = lane_waves()
    found = {key: value for key, value in found.items() if key != "decision_delay"}
    with pytest.raises(KeyError):
        lane_measure.lane_figures(waves, bits, centres, found, VDD)


def test_lane_figures_fail_a_dc_beyond_the_limit():
    print("start-up DC of -7 mV against the 5 mV limit")
    waves, bits, centres, found = lane_waves(dc=lambda t: np.full(t.size, -7e-3))
    figures, startup_ok = lane_measure.lane_figures(waves, bits, centres, found, VDD)
    assert figures["dc_offset_mv"] == pytest.approx(-7.0, abs=1e-6)
    assert not startup_ok


def test_lane_startup_dc_is_taken_at_the_first_compared_bit():
    print("start-up DC of 12 mV at the first compared bit, decaying with 2 ns")
    _, _, centres, _ = lane_waves()
    first = startup_instants(centres)[0]
    waves, bits, centres, found = lane_waves(dc=lambda t: 12e-3 * np.exp(-(t - first) / 2e-9))
    figures, startup_ok = lane_measure.lane_figures(waves, bits, centres, found, VDD)
    assert 12.0 * np.exp(-0.5) < figures["dc_offset_mv"] < 12.0
    assert not startup_ok


def test_lane_parked_tx_case():
    print("transmitter parked at one through the operating point: 400 mV decaying with 50 ns")
    # Keep the sampler inputs clean so that only the start-up gate can fail the case. The coupling
    # capacitors hold the parked one, so the eq input starts 400 mV low once the bits begin.
    waves, bits, centres, found = lane_waves(dc=lambda t: -0.4 * np.exp(-t / COUPLING_TAU))
    figures, startup_ok = lane_measure.lane_figures(waves, bits, centres, found, VDD)
    expected = -0.4 * np.exp(-startup_instants(centres)[0] / COUPLING_TAU)
    assert figures["dc_offset_mv"] == pytest.approx(expected * 1e3, abs=1.0)
    assert figures["errors"] == 3
    assert not startup_ok


def test_lane_figures_fail_a_missing_clk2g_edge():
    print("lane figures with one clk2g pulse missing")
    waves, bits, centres, found = lane_waves()
    edge = measure.crossings(waves["time"], waves["clk2g"], VDD / 2, +1)[10]
    pulse = (waves["time"] > edge - 2 * UI) & (waves["time"] < edge + 6 * UI)
    waves["clk2g"] = np.where(pulse, 0.0, waves["clk2g"])
    with pytest.raises(measure.MeasurementError, match="clock period"):
        lane_measure.lane_figures(waves, bits, centres, found, VDD)


def test_lane_figures_fail_a_missing_vector():
    print("lane figures without the digital supply current")
    waves, bits, centres, found = lane_waves()
    del waves["digital_supply"]
    with pytest.raises(lane_measure.BenchError, match="digital_supply"):
        lane_measure.lane_figures(waves, bits, centres, found, VDD)


def test_lane_figures_fail_a_value_that_is_not_finite():
    print("lane figures with one sampler input point not a number")
    waves, bits, centres, found = lane_waves()
    waves["eqp"][len(waves["time"]) // 2] = np.nan
    with pytest.raises(measure.MeasurementError, match="not finite"):
        lane_measure.lane_figures(waves, bits, centres, found, VDD)


# Eye plot

def test_eye_plot_refuses_a_folder_without_a_run(tmp_path):
    from tools import plot_eye

    with pytest.raises(FileNotFoundError):
        plot_eye.load(tmp_path)
    (tmp_path / "lane.txt").write_text("")
    with pytest.raises(FileNotFoundError):
        plot_eye.load(tmp_path)


# Fine correction from the clock runs

def test_fine_step_takes_the_loaded_gain_after_two_runs():
    print("a loaded ring at 1 MHz a code, 4 GHz at fine 70, against a table gain of 1.3 MHz a code")
    ring = lambda fine: 4e9 + 1e6 * (fine - 70)
    first, gain = launch.fine_step([(20.0, ring(20.0))], 1.3e6)
    assert gain == 1.3e6 and first == pytest.approx(50 / 1.3, rel=1e-9)
    points = [(20.0, ring(20.0)), (20.0 + first, ring(20.0 + first))]
    second, gain = launch.fine_step(points, 1.3e6)
    assert gain == pytest.approx(1e6, rel=1e-9)
    assert 20.0 + first + second == pytest.approx(70.0, abs=1e-6)


def test_fine_step_falls_back_on_a_flat_or_falling_secant():
    slow, fast = launch.TARGET - 2e6, launch.TARGET + 2e6
    for points in ([(10.0, slow), (10.0, slow)], [(10.0, slow), (20.0, slow - 1e6)]):
        step, gain = launch.fine_step(points, 1e6)
        assert gain == 1e6
    step, _ = launch.fine_step([(10.0, slow), (20.0, fast)], 1e6)
    assert step < 0 and step == pytest.approx(-5.0, rel=1e-9)


def test_next_fine_keeps_the_measured_code():
    print("clock runs at code 64 with the target 0.4 above, 0.3 below, 1.4 above and 0.7 below")
    assert launch.next_fine(64.0, 0.4) == (True, 64.4)
    assert launch.next_fine(64.0, -0.3) == (True, 64.0)
    assert launch.next_fine(64.0, 1.4) == (False, 65.4)
    done, fine = launch.next_fine(64.0, -0.7)
    assert not done and fine == pytest.approx(63.3)
    assert int(np.floor(launch.next_fine(64.0, 0.99)[1])) == 64


@pytest.mark.parametrize("ppm", [300, -450])
def test_lane_ring_error_over_the_compared_bits(ppm):
    print(f"data clocks and bits {ppm:+} ppm off the bit rate")
    waves, bits, centres, found = lane_waves(spacing=UI / (1 + ppm * 1e-6))
    figures, _ = lane_measure.lane_figures(waves, bits, centres, found, VDD)
    assert figures["errors"] == 3
    assert figures["ring_error_ppm"] == pytest.approx(ppm, abs=0.5)


# Launch against the sampler's decision instant

def launch_found(decision_delay):
    return {"data_delay": 1.2e-9, "decision_delay": decision_delay}


@pytest.mark.parametrize("decision_delay", [9 * PS, -4 * PS])
def test_launch_puts_the_best_instant_on_the_decision(decision_delay):
    print(f"a sampler deciding {decision_delay / PS:+.0f} ps after its clock's 50% crossing")
    spacing = UI * (1 + 300e-6)
    edges = 0.3e-9 + spacing * np.arange(40)
    placed = launch.place_launch(launch_found(decision_delay), edges, spacing)
    best = placed["launch"] + 1.2e-9 + tx.EDGE / 2 + UI / 2
    assert best == pytest.approx(placed["first_edge"] + decision_delay, abs=1e-15)
    assert np.min(np.abs(placed["edges"] - placed["first_edge"])) < 1e-15
    assert placed["launch"] >= launch.EARLIEST_LAUNCH


@pytest.mark.parametrize("lock_phase", [0.25, -0.1])
def test_launch_puts_the_decision_at_the_lock_phase(lock_phase):
    print(f"a loop that settles {lock_phase:+.2f} UI after the best instant")
    edges = 0.3e-9 + UI * np.arange(40)
    placed = launch.place_launch({**launch_found(6 * PS), "lock_phase": lock_phase}, edges, UI)
    best = placed["launch"] + 1.2e-9 + tx.EDGE / 2 + UI / 2
    assert placed["first_edge"] + 6 * PS - best == pytest.approx(lock_phase * UI, abs=1e-15)


def test_launch_moves_later_with_a_later_decision():
    print("a decision 10 ps later moves the launch 10 ps later at the same clock edge")
    edges = 0.3e-9 + UI * np.arange(40)
    early = launch.place_launch(launch_found(0.0), edges, UI)
    late = launch.place_launch(launch_found(10 * PS), edges, UI)
    assert late["first_edge"] == early["first_edge"]
    assert late["launch"] - early["launch"] == pytest.approx(10 * PS, abs=1e-15)


def test_launch_needs_the_decision_delay():
    print("a found set without the decision delay must raise")
    with pytest.raises(KeyError):
        launch.place_launch({"data_delay": 1.2e-9}, 0.3e-9 + UI * np.arange(40), UI)


def test_nearest_clock_run_in_both_orders_and_out_of_reach():
    runs = [{"applied": 41.0, "error": 17.2}, {"applied": 59.0, "error": 2.6}, {"applied": 61.0, "error": -0.7}]
    assert launch.nearest_clock_run(runs, 2.0)["applied"] == 61.0
    assert launch.nearest_clock_run(runs[::-1], 2.0)["applied"] == 61.0
    with pytest.raises(lane_measure.BenchError):
        launch.nearest_clock_run(runs[:2], 2.0)
    with pytest.raises(lane_measure.BenchError):
        launch.nearest_clock_run([], 2.0)


# Model eye at the lane's instants

def slanted_model():
    return bitlink.Link(bitlink.DcoTable.holding(0), wave=slanted_wave(0.1, 1.0), chain_offset=0.0,
                        sampler_offsets=(0.0,) * 8, noise=0.0)


@pytest.mark.parametrize("phase, height", [(0.2, 0.24), (-0.2, 0.16), (0.0, 0.2)])
def test_model_eye_at_the_lane_instants_known_answer(phase, height):
    print(f"lane instants {phase:+.1f} UI from the model's best instants; the wave rises with the phase")
    bits = np.array(tx.prbs7(167))[40:140]
    centres = 0.3e-9 + np.arange(bits.size) * UI
    delay = 2.0e-9
    instants = centres + delay + phase * UI
    found, mean = lane_measure.model_eye_at(slanted_model(), instants, bits, centres, delay)
    assert found == pytest.approx(height, abs=1e-9)
    assert mean == pytest.approx(phase, abs=1e-12)
    # A lane whose bits come a whole UI later than the model's delay reads the same bits
    assert lane_measure.model_eye_at(slanted_model(), instants + UI, bits, centres, delay)[0] == pytest.approx(height, abs=1e-9)


def test_model_eye_at_takes_the_worst_instant_in_both_orders():
    bits = np.array(tx.prbs7(167))[40:140]
    centres = 0.3e-9 + np.arange(bits.size) * UI
    spread = np.where(np.arange(bits.size) < bits.size // 2, 0.2, -0.2) * UI
    for order in (spread, spread[::-1]):
        height, _ = lane_measure.model_eye_at(slanted_model(), centres + 2e-9 + order, bits, centres, 2e-9)
        assert height == pytest.approx(0.16, abs=1e-9)


def test_model_eye_at_refuses_bits_off_the_pattern_or_mismatched():
    bits = np.array(tx.prbs7(167))[40:140]
    centres = 0.3e-9 + np.arange(bits.size) * UI
    garbled = bits.copy()
    garbled[50] ^= 1
    with pytest.raises(lane_measure.BenchError, match="pattern"):
        lane_measure.model_eye_at(slanted_model(), centres + 2e-9, garbled, centres, 2e-9)
    with pytest.raises(lane_measure.BenchError):
        lane_measure.model_eye_at(slanted_model(), centres[:-1] + 2e-9, bits, centres, 2e-9)
    with pytest.raises(lane_measure.BenchError):
        lane_measure.model_eye_at(slanted_model(), centres[:5] + 2e-9, bits[:5], centres[:5], 2e-9)


# Settling of the clock runs

def four_phase_edges(periods, spread=(0.0, 0.4e-12, -0.3e-12, 0.2e-12)):
    """Rising crossings of four data clocks, a quarter period apart with static offsets, and the next period's first."""
    periods = np.asarray(periods, dtype=float)
    starts = np.concatenate([[0.0], np.cumsum(periods)])
    edges = [start + k * period / 4 + spread[k] for start, period in zip(starts, periods) for k in range(4)]
    return np.array(edges + [starts[-1] + spread[0]])


def test_window_drift_known_answer_and_sign():
    print("a ring whose last six periods are 500 ppm faster, or slower, than the six before")
    base = 250e-12
    faster = four_phase_edges([base] * 8 + [base / 1.0005] * 6)
    assert launch.window_drift(faster) == pytest.approx(500.0, abs=1.0)
    slower = four_phase_edges([base] * 8 + [base * 1.0005] * 6)
    assert launch.window_drift(slower) == pytest.approx(-500.0, abs=1.0)
    assert launch.window_drift(four_phase_edges([base] * 6 + [base / 1.0005] * 2), periods=2) == pytest.approx(500.0,
                                                                                                             abs=1.0)


@pytest.mark.parametrize("start", [0, 1, 2])
def test_window_drift_of_a_period_beat_is_zero(start):
    print("periods that repeat 250.065, 249.960 and 249.982 ps, as the 3 ps step gave at ff_cold, read no drift")
    beat = ([250.065e-12, 249.960e-12, 249.982e-12] * 6)[start:start + 14]
    assert launch.window_drift(four_phase_edges(beat)) == pytest.approx(0.0, abs=1.0)
    assert max(abs(launch.window_drift(four_phase_edges(beat[:length]), periods=4)) for length in (10, 11, 12)) > 100.0


def test_window_drift_of_a_beat_and_alternating_periods_is_zero():
    print("a three-period beat on periods that alternate by 0.46 ps reads no drift")
    periods = [base + (0.23e-12 if k % 2 else -0.23e-12) + [0.05e-12, -0.06e-12, 0.01e-12][k % 3]
               for k, base in enumerate([250e-12] * 14)]
    assert launch.window_drift(four_phase_edges(periods)) == pytest.approx(0.0, abs=1.0)


def test_window_drift_of_a_steady_ring_with_alternating_periods_is_zero():
    print("periods alternating by 0.42 ps and four phases with a static spread read no drift")
    assert launch.window_drift(four_phase_edges([250.22e-12, 249.80e-12] * 7)) == pytest.approx(0.0, abs=1.0)


def test_window_drift_refuses_too_few_or_garbled_edges():
    edges = four_phase_edges([250e-12] * 3)
    with pytest.raises(lane_measure.BenchError):
        launch.window_drift(edges)
    garbled = four_phase_edges([250e-12] * 8)
    garbled[20] = np.nan
    with pytest.raises(lane_measure.BenchError):
        launch.window_drift(garbled)
    with pytest.raises(lane_measure.BenchError):
        launch.window_drift(four_phase_edges([250e-12] * 8), periods=3)


# Start of the clock generator

def settled_state(missing=()):
    """A settled clock generator state with a distinct value on every net, as a DCO run echoes it."""
    nets = [f"o{stage}{side}" for stage in range(4) for side in "pn"]
    nets += [f"buf{phase}{side}" for phase in range(8) for side in "pn"] + [f"xbuf{phase}.tail" for phase in range(8)]
    nets += [f"xconv{phase}.{node}" for phase in range(8) for node in ("in_p", "in_n", "amp_bar", "amp_n_bar", "twin")]
    nets += ["xdco.xstage0.tail", "xdco.xstage0.ctail", "xdco.xstage2.plate_fine2_set_p", "xdco.xstage3.plate_band4_n"]
    nodes = {net: round(0.1 + 0.005 * index, 4) for index, net in enumerate(nets) if net not in missing}
    return launch.dco_deck.RingState((23, 74), nodes)


def held_values(lines):
    """Node and value of every .ic entry."""
    held = {}
    for line in lines:
        assert line.startswith(".ic ")
        for entry in line.split()[1:]:
            node, value = re.fullmatch(r"v\((\S+)\)=(\S+)", entry).groups()
            assert node not in held
            held[node] = float(value)
    return held


def test_clock_start_holds_the_buffers_and_converters_where_the_state_left_them():
    print("every buffer and converter net starts at its settled value, the ring as ring_ic starts it, no plate or tail")
    state = settled_state()
    held = held_values(launch.clock_start(0.7, state))
    assert not [node for node in held if node.startswith("xafe.xclk.xdco.")]
    expected = {f"xafe.xclk.{net}": value for net, value in state.nodes.items() if not net.startswith("xdco.")}
    assert held == pytest.approx(expected, abs=1e-9)
    assert held["xafe.xclk.xconv3.in_p"] != held["xafe.xclk.xconv3.in_n"]
    assert held_values(launch.clock_start(0.7, state)[:4]) == held_values(launch.dco_deck.ring_ic("xafe.xclk.xdco",
                                                                                                   0.7, state))


def test_clock_start_swaps_with_the_state():
    print("a state with every converter's inputs swapped starts them swapped")
    state = settled_state()
    swapped = dict(state.nodes)
    for phase in range(8):
        swapped[f"xconv{phase}.in_p"], swapped[f"xconv{phase}.in_n"] = state.nodes[f"xconv{phase}.in_n"], \
            state.nodes[f"xconv{phase}.in_p"]
    plain = held_values(launch.clock_start(0.7, state))
    turned = held_values(launch.clock_start(0.7, state._replace(nodes=swapped)))
    for phase in range(8):
        assert turned[f"xafe.xclk.xconv{phase}.in_p"] == plain[f"xafe.xclk.xconv{phase}.in_n"]
        assert turned[f"xafe.xclk.xconv{phase}.in_n"] == plain[f"xafe.xclk.xconv{phase}.in_p"]


@pytest.mark.parametrize("missing", [("xconv5.in_p",), ("xconv0.in_n", "xconv7.in_n")])
def test_clock_start_refuses_a_state_without_a_coupling_node(missing):
    print(f"a state without {', '.join(missing)} must fail")
    with pytest.raises(measure.MeasurementError, match=missing[0].replace(".", r"\.")):
        launch.clock_start(0.7, settled_state(missing))


def test_clock_start_without_a_state_starts_the_ring_alone():
    print("without a state the ring starts at its default and the clock path is left to the operating point")
    assert launch.clock_start(0.7) == launch.dco_deck.ring_ic("xafe.xclk.xdco", 0.7)


class DeckWritten(Exception):
    pass


def test_clock_run_and_lane_deck_start_the_converters_from_the_state(monkeypatch, tmp_path):
    print("the clock run and the lane deck both hold every converter's coupling nodes from the ring state")
    starts = []

    def deck(header, cells, codes, launch_time, bits, stop, ic_lines, vdd, **options):
        starts.append(held_values(ic_lines))
        raise DeckWritten

    monkeypatch.setattr(lane_deck, "deck", deck)
    state = settled_state()
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7, "dir": tmp_path}
    with pytest.raises(DeckWritten):
        launch.clock_run(env, tmp_path / "clock0", CODES, state)
    found = {"launch": 1e-9, "data_delay": 2e-9, "codes": CODES, "ring_state": state}
    with pytest.raises(DeckWritten):
        lane.lane_steps(env, found)
    for held in starts:
        assert held["xafe.xclk.xconv6.in_n"] == state.nodes["xconv6.in_n"]
        assert held["xafe.xclk.xconv1.in_p"] == state.nodes["xconv1.in_p"]
    assert len(starts) == 2 and starts[0] == starts[1]


def test_shifted_period_follows_the_fine_gain():
    print("one code up at 1.6 MHz a code shortens a 62.5 ps spacing to that of 4.0016 GHz")
    assert launch.shifted_period(62.5e-12, 1, 1.6e6) == pytest.approx(1 / (4 * 4.0016e9), rel=1e-9)
    assert launch.shifted_period(62.5e-12, -2, 1.6e6) == pytest.approx(1 / (4 * 3.9968e9), rel=1e-9)
    assert launch.shifted_period(62.5e-12, 0, 1.6e6) == pytest.approx(62.5e-12)
    with pytest.raises(lane_measure.BenchError):
        launch.shifted_period(62.5e-12, 1, 0.0)
    with pytest.raises(lane_measure.BenchError):
        launch.shifted_period(62.5e-12, -3000, 1.6e6)


class RampModel:
    """A link model whose wave is level times the bit, plus ramp volts a UI about each bit's centre."""

    def __init__(self, level, ramp):
        self.symbols = np.array([1.0, -1.0, 1.0, 1.0, -1.0, -1.0, 1.0])
        self.level, self.ramp = level, ramp

    def received(self, positions):
        nearest = np.rint(positions)
        return self.symbols[nearest.astype(int) % self.symbols.size] * self.level + self.ramp * (positions - nearest)


def test_ber_log10_known_answers():
    from scipy.special import log_ndtr
    print("7 mV of margin and 1 mV of noise give log10 Q(7); a slope whose jitter term equals the noise gives Q(7/sqrt 2)")
    record = {"phases": [3.0, 4.0, 5.0], "offset_mv": 0.0}
    flat = lane.ber_log10({"model": RampModel(7e-3, 0.0)}, record)
    assert flat == pytest.approx(log_ndtr(-7.0) / np.log(10), abs=0.01)
    jitter = np.hypot(lane.TX_JITTER, lane.DCO_JITTER)
    sloped = lane.ber_log10({"model": RampModel(7e-3, lane.SAMPLER_NOISE * lane_measure.UI / jitter)}, record)
    assert sloped == pytest.approx(log_ndtr(-7.0 / np.sqrt(2)) / np.log(10), abs=0.01)
    offset = lane.ber_log10({"model": RampModel(7e-3, 0.0)}, {**record, "offset_mv": -2.0})
    assert offset == pytest.approx(log_ndtr(-5.0) / np.log(10), abs=0.01)


@pytest.mark.parametrize("phases", [[], [0.1, np.nan], [[0.1, 0.2]]])
def test_ber_log10_refuses_missing_or_garbled_phases(phases):
    with pytest.raises(lane_measure.BenchError):
        lane.ber_log10({"model": RampModel(7e-3, 0.0)}, {"phases": phases, "offset_mv": 0.0})
    with pytest.raises(lane_measure.BenchError):
        lane.ber_log10({"model": RampModel(7e-3, 0.0)}, {"offset_mv": 0.0})


def test_calibration_cases_take_the_measured_sampler_and_the_stated_link(monkeypatch, tmp_path):
    print("the calibration run trains the lane case and one lock case at 0 ppm in each of bands 0, 10, 21 and 31")
    measured = {"trim_step": -2.5e-3, "nominal_offset": 1.5e-3, "seed_offsets": [1e-3 * k for k in range(8)],
                "history_shift": 0.0, "runs": 9}
    monkeypatch.setattr(calibration.sampler, "calibration_figures", lambda env, folder: measured)
    figures, cases = calibration.calibration_steps({"dir": tmp_path})
    assert figures["trim_step"] == -2.5e-3
    assert figures["eqos_step"] == bitlink.EQOS_STEP
    assert sorted({(band, fine) for band, fine, _ in figures["points"]}) == [(0, 0), (0, 255), (31, 0), (31, 255)]
    assert cases[0]["name"] == "lane"
    assert cases[0]["sampler_offsets"] == [1.5e-3] * 8
    assert [case["band"] for case in cases[1:]] == [0, 10, 21, 31]
    assert all(case["ppm"] == 0 for case in cases[1:])


# Rows that do not mask each other

def test_a_refused_clock_run_leaves_the_lane_rows_nan(monkeypatch, tmp_path, capsys):
    print("a clock run refused as still moving gives nan lane rows, and the bench goes on")

    def refused(env, found, periods):
        raise lane_measure.BenchError("the ring still moves in the clock run at fine 120")

    monkeypatch.setattr(lane.launch, "launch_steps", refused)
    monkeypatch.setattr(lane, "lane_steps", lambda *args: pytest.fail("the lane deck ran"))
    figures = lane.lane_run({"dir": tmp_path}, {}, 1)
    assert set(figures) == set(lane.LANE_ROW_FIGURES)
    assert all(np.isnan(value) for value in figures.values())
    assert "the lane deck does not run" in capsys.readouterr().out


def test_dc_left_at_the_first_compared_bit_voids_the_compare(monkeypatch, tmp_path):
    print("14 mV of DC at the first compared bit: errors and bits nan, the eye still printed")
    placed = {"launch": 1e-9, "clock_runs": 1, "clock_drift_ppm": 3.0, "first_clock_error": 0.4, "band": 23,
              "fine": 108.25}
    monkeypatch.setattr(lane.launch, "launch_steps", lambda env, found, periods: placed)
    measured = {"errors": 0, "bits": 127, "eye_height_mv": 250.0, "dc_offset_mv": 14.0}
    monkeypatch.setattr(lane, "lane_steps", lambda env, found, periods: (dict(measured), False))
    figures = lane.lane_run({"dir": tmp_path}, {}, 1)
    assert np.isnan(figures["errors"]) and np.isnan(figures["bits"])
    assert figures["eye_height_mv"] == 250.0 and figures["clock_runs"] == 1
    assert figures["first_clock_error_codes"] == 0.4 and figures["lane_band"] == 23 and figures["lane_fine"] == 108.25
    monkeypatch.setattr(lane, "lane_steps", lambda env, found, periods: (dict(measured), True))
    assert lane.lane_run({"dir": tmp_path}, {}, 1)["errors"] == 0


def test_a_garbled_lane_wave_leaves_the_lane_rows_nan(monkeypatch, tmp_path):
    monkeypatch.setattr(lane.launch, "launch_steps", lambda env, found, periods: {"launch": 1e-9})

    def garbled(env, found, periods):
        raise measure.MeasurementError("lane.txt: row 12 has 40 values, expected 41")

    monkeypatch.setattr(lane, "lane_steps", garbled)
    figures = lane.lane_run({"dir": tmp_path}, {}, 1)
    assert all(np.isnan(figures[name]) for name in lane.LANE_ROW_FIGURES)


def test_a_lane_case_that_does_not_lock_leaves_the_lock_rows_to_the_lock_cases(monkeypatch, tmp_path):
    print("the lane case ends in FAILED: model and lane figures nan, the lock cases still judged")
    found = {"boost": 8, "figures": {"nominal_offset": 1e-3, "seed_offsets": [0.0] * 8,
                                     "points": [[0, 0, 3.0e9], [0, 255, 3.2e9], [31, 0, 5.0e9], [31, 255, 5.3e9]]}}
    monkeypatch.setattr(lane, "model_steps", lambda env: found)
    monkeypatch.setattr(lane, "rx_digital", lambda folder: (None, tmp_path / "build"))
    failed = {"case": "lane", "failed": ["ended in FAILED (TRIM_RAIL)"]}
    monkeypatch.setattr(lane.training, "run", lambda simulator, folder, plan, build_dir=None: [failed])

    class Finished:
        def __init__(self, folder, plan, build):
            self.cases = plan["cases"]

        def finish(self):
            return [{"case": case["name"], "lock_us": 20.0 + index / 10, "failed": []}
                    for index, case in enumerate(self.cases)]

        def stop(self):
            pass

    monkeypatch.setattr(lane, "LockCases", Finished)
    monkeypatch.setattr(lane, "lane_run", lambda *args: pytest.fail("the lane deck ran"))
    figures = lane.bench({"dir": tmp_path}, 1)
    assert all(np.isnan(figures[name]) for name in lane.MODEL_FIGURES + lane.LANE_ROW_FIGURES)
    assert figures["lock_cases"] == 96 and figures["lock_time_us"] == pytest.approx(29.5)


def test_model_steps_join_the_table_and_the_data_path_runs(monkeypatch, tmp_path):
    print("the table's band 23 spans 3.8 to 4.2 GHz over 255 codes, so the fine gain is 400 MHz / 255")
    table = {(23, 0): 3.8e9, (23, 255): 4.2e9, (23, 126): 3.997e9}
    state = lane.dco_deck.RingState((23, 126), {})
    monkeypatch.setattr(lane.dco_table, "model_table",
                        lambda env, folder, target: lane.dco_table.ModelTable(table, 23, 3, state))
    pulse = {"wave": [0.1, -0.1], "delay": 2.03e-9, "input_delay": 0.15e-9}
    samplers = {"decision_delay": 8.8e-12, "trim_step": 2.6e-3, "nominal_offset": 1.5e-3, "seed_offsets": [0.0] * 8}
    monkeypatch.setattr(lane, "data_path_runs", lambda env, folder: (8, pulse, samplers, 3.2e-3))
    monkeypatch.setattr(lane, "run_skews", lambda folder, code, vdd: [0.0] * 8)
    found = lane.model_steps({"dir": tmp_path, "vdd": 0.7})
    assert found["fine_gain"] == pytest.approx(0.4e9 / 255)
    assert found["band"] == 23 and found["boost"] == 8 and found["decision_delay"] == 8.8e-12
    assert found["figures"]["points"][0] == [23, 0, 3.8e9] and found["figures"]["eqos_step"] == 3.2e-3
    assert found["ring_state"] is state


def test_model_steps_fail_when_a_block_run_fails(monkeypatch, tmp_path):
    def stopped(env, folder, target):
        raise lane.ngspice.SimulationError("dco_b00_f000.sp stopped at 1.2 ns of 2.3 ns")

    monkeypatch.setattr(lane.dco_table, "model_table", stopped)
    monkeypatch.setattr(lane, "data_path_runs", lambda env, folder: (8, {}, {}, 0.0))
    with pytest.raises(lane.ngspice.SimulationError):
        lane.model_steps({"dir": tmp_path, "vdd": 0.7})


def test_launch_steps_report_the_first_clock_runs_distance(monkeypatch, tmp_path):
    print("a ring 17.5 codes slow at 1.4 MHz a code, then on its code: the first run's distance is printed")
    gain = 1.4e6
    rings = []

    def clock_run(env, folder, codes, state=None):
        frequency = launch.TARGET + (codes["fine"] - 125.2) * gain
        rings.append(codes["fine"])
        period = 1 / (4 * frequency)
        return 0.5e-9 + period * np.arange(64), period, 3.0

    monkeypatch.setattr(launch, "clock_run", clock_run)
    found = {"band": 23, "fine": 107.7, "boost": 8, "codes": {"trims": [0] * 8, "eqos": 0}, "fine_gain": gain,
             "data_delay": 2.03e-9, "decision_delay": 8.8e-12, "lock_phase": 0.2}
    placed = launch.launch_steps({"dir": tmp_path}, found)
    assert rings == [107, 125]
    assert placed["first_clock_error"] == pytest.approx(18.2)
    assert placed["clock_runs"] == 2 and int(placed["fine"]) == 125
