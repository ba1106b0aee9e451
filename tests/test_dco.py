"""DCO bench measurement tests."""

import math

import numpy as np
import pytest

from benches import dco
from benches.dco import MeasurementError
from tests.deck_checks import check_operating_point

PS = 1e-12
VDD = 0.7


# Signal helpers

def clock(time, period, delay, duty=0.5, rise=10 * PS):
    """Rail-to-rail trapezoid clock whose rising edge crosses VDD/2 at delay + k * period."""
    phase = np.mod(time - delay + rise / 2, period)
    high_end = duty * period
    level = np.clip(phase / rise, 0, 1)
    falling = np.clip((phase - high_end) / rise, 0, 1)
    return VDD * (level - falling)


def time_axis(stop=4e-9, step=0.5 * PS):
    return np.arange(0, stop, step)


# Crossings

def test_crossings_known_times():
    time = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    value = np.array([0, 1, 0, 1, 0, 1], dtype=float)
    np.testing.assert_allclose(dco.crossings(time, value, 0.5, rising=True), [0.5, 2.5, 4.5])
    np.testing.assert_allclose(dco.crossings(time, value, 0.5, rising=False), [1.5, 3.5])


def test_crossings_of_sine_period():
    time = time_axis()
    value = np.sin(2 * math.pi * 4e9 * time)
    rising = dco.crossings(time, value, 0.0, rising=True)
    np.testing.assert_allclose(np.diff(rising), 250 * PS, rtol=1e-6)


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_crossings_refuse_garbled_input(time, value):
    with pytest.raises(MeasurementError):
        dco.crossings(time, value, 0.5)


# Period

def test_period_known_answer():
    time = time_axis()
    edges = dco.crossings(time, clock(time, 250 * PS, 37 * PS), VDD / 2)
    print(f"{edges.size} edges, period {dco.period(edges) / PS:.4f} ps")
    assert dco.period(edges) == pytest.approx(250 * PS, rel=1e-6)


def test_period_uses_last_cycles():
    edges = np.array([0, 300, 560, 810, 1060, 1310, 1560]) * PS
    assert dco.period(edges, cycles=4) == pytest.approx(250 * PS)
    assert dco.period(edges, cycles=6) == pytest.approx(260 * PS)


def test_period_refuses_too_few_or_unordered_edges():
    with pytest.raises(MeasurementError, match="edges"):
        dco.period(np.array([0, 250, 500]) * PS, cycles=4)
    with pytest.raises(MeasurementError, match="order"):
        dco.period(np.array([0, 250, 500, 450, 1000]) * PS, cycles=4)


# Phase error

def eight_phases(time, period, offsets):
    return [dco.crossings(time, clock(time, period, 100 * PS + phase * period / 8 + offsets[phase]), VDD / 2)
            for phase in range(8)]


def test_phase_error_zero_for_even_phases():
    time = time_axis()
    edges = eight_phases(time, 250 * PS, [0.0] * 8)
    errors = dco.phase_errors(edges, 250 * PS)
    print("errors (ps):", np.round(errors / PS, 4))
    assert np.max(np.abs(errors)) < 0.01 * PS


def test_phase_error_known_offset():
    time = time_axis()
    offsets = [0.0] * 8
    offsets[3] = 4 * PS
    errors = dco.phase_errors(eight_phases(time, 250 * PS, offsets), 250 * PS)
    assert errors[3] == pytest.approx(3.5 * PS, abs=0.01 * PS)
    assert errors[0] == pytest.approx(-0.5 * PS, abs=0.01 * PS)


def test_phase_error_sign_follows_offset():
    time = time_axis()
    early = [0.0] * 8
    early[5] = -2 * PS
    errors = dco.phase_errors(eight_phases(time, 250 * PS, early), 250 * PS)
    assert errors[5] == pytest.approx(-1.75 * PS, abs=0.01 * PS)


def test_phase_error_refuses_missing_phase():
    time = time_axis()
    edges = eight_phases(time, 250 * PS, [0.0] * 8)
    edges[6] = np.array([])
    with pytest.raises(MeasurementError):
        dco.phase_errors(edges, 250 * PS)


# Duty cycle

def test_duty_cycle_known_answer_and_swapped_edges():
    time = time_axis()
    value = clock(time, 250 * PS, 40 * PS, duty=0.3)
    rising = dco.crossings(time, value, VDD / 2, rising=True)
    falling = dco.crossings(time, value, VDD / 2, rising=False)
    duty = dco.duty_cycle(rising, falling, 250 * PS)
    print(f"duty {duty * 100:.3f} %, swapped {dco.duty_cycle(falling, rising, 250 * PS) * 100:.3f} %")
    assert duty == pytest.approx(0.3, abs=1e-3)
    assert dco.duty_cycle(falling, rising, 250 * PS) == pytest.approx(0.7, abs=1e-3)


def test_duty_cycle_refuses_too_few_phases():
    with pytest.raises(MeasurementError, match="high phases"):
        dco.duty_cycle(np.array([0.0, 250.0]) * PS, np.array([125.0]) * PS, 250 * PS)


# Worst of

def test_worst_in_both_orders():
    assert dco.worst([1.0, 3.0, 2.0]) == 3.0
    assert dco.worst([3.0, 1.0, 2.0]) == 3.0
    assert dco.worst([1.0, 3.0, 2.0], largest=False) == 1.0
    assert dco.worst([2.0, 3.0, 1.0], largest=False) == 1.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_worst_refuses_empty_or_not_finite(values):
    with pytest.raises(MeasurementError):
        dco.worst(values)


# Waveform file

def test_read_waveforms_refuses_garbled_file(tmp_path):
    header = " ".join(["time"] + [f"v(clk{phase})" for phase in range(8)] + ["ring", "i(vclock)"])
    good = "\n".join(" ".join(str(step * 1e-12 + column) for column in range(11)) for step in range(12))
    path = tmp_path / "good.txt"
    path.write_text(header + "\n" + good + "\n")
    time, columns = dco.read_waveforms(path)
    assert time.size == 12 and columns.shape == (12, 10)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(header + "\n" + good.replace("3.000000000003", "x", 1) + "\n1 2 3\n")
    with pytest.raises(MeasurementError):
        dco.read_waveforms(garbled)
    with pytest.raises(MeasurementError):
        dco.read_waveforms(tmp_path / "missing.txt")


# Whole measurement

def run_columns(time, period, ring_lead, duty=0.5):
    columns = [clock(time, period, 100 * PS + phase * period / 8, duty) for phase in range(8)]
    ring = np.sin(2 * math.pi * (time - 100 * PS + ring_lead) / period)
    current = np.full(time.shape, -13.5e-3)
    return np.column_stack(columns + [ring, current])


def test_measure_known_run():
    time = time_axis()
    result = dco.measure(time, run_columns(time, 250 * PS, 40 * PS), VDD)
    print(f"frequency {result['frequency'] / 1e9:.6f} GHz, ring to clk {result['ring_to_clk'] / PS:.3f} ps")
    assert result["frequency"] == pytest.approx(4e9, rel=1e-6)
    assert result["ring_to_clk"] == pytest.approx(40 * PS, abs=0.05 * PS)
    assert result["supply_current"] == pytest.approx(13.5e-3)
    assert min(result["duty"]) == pytest.approx(0.5, abs=1e-3)


# Figures

def synthetic_results(fine_lsb=2.0e-4, band_step=0.03, bad_code=None):
    """Frequencies of a linear DCO, with one optional code moved down by 1000 ppm."""
    results = []
    for band, fine in dco.bench_codes():
        frequency = 2.5e9 * (1 + band_step) ** band * (1 + fine_lsb) ** fine
        if (band, fine) == bad_code:
            frequency *= 1 - 1e-3
        results.append({"band": band, "fine": fine, "frequency": frequency})
    return results


def clock_result(errors=(0.0,) * 8, duties=(0.5,) * 8):
    return {"frequency": 4e9, "phase_error": np.array(errors) * PS, "duty": list(duties),
            "supply_current": 13.5e-3, "ring_to_clk": 40 * PS}


def test_figures_of_linear_dco():
    figures = dco.bench_figures(synthetic_results(), [clock_result()])
    print(figures)
    assert figures["fine_step_ppm"] == pytest.approx(200, rel=1e-6)
    assert figures["band_step_pct"] == pytest.approx(3.0, rel=1e-6)
    assert figures["band_overlap"] == pytest.approx((1.0002 ** 255 - 1) / 0.03, rel=1e-6)
    assert figures["f_min_ghz"] == pytest.approx(2.5)
    assert figures["supply_ma"] == pytest.approx(13.5)


@pytest.mark.parametrize("bad_code", [(16, 128), (16, 127)])
def test_figures_catch_a_wrong_fine_step_either_way(bad_code):
    figures = dco.bench_figures(synthetic_results(bad_code=bad_code), [clock_result()])
    assert figures["fine_step_ppm"] > 700


def test_figures_take_worst_clock_in_both_orders():
    first = clock_result(errors=(0.5, -2.5, 0, 0, 0, 0, 0, 2.0), duties=(0.47, 0.5, 0.53) + (0.5,) * 5)
    second = clock_result(errors=(2.0, 0, 0, 0, 0, 0, -2.5, 0.5), duties=(0.53, 0.5, 0.47) + (0.5,) * 5)
    for order in ([first, second], [second, first]):
        figures = dco.bench_figures(synthetic_results(), order)
        assert figures["phase_error_ps"] == pytest.approx(2.5)
        assert figures["duty_pct_min"] == pytest.approx(47)
        assert figures["duty_pct_max"] == pytest.approx(53)


def test_figures_refuse_missing_code():
    results = synthetic_results()[:-1]
    with pytest.raises(MeasurementError, match="not simulated"):
        dco.bench_figures(results, [clock_result()])
    with pytest.raises(MeasurementError, match="clock run"):
        dco.bench_figures(synthetic_results(), [])


# Deck pieces

def test_ring_ic_names_parent_nets():
    lines = dco.ring_ic("xclk.xdco", 0.7)
    print("\n".join(lines))
    assert len(lines) == 4
    assert lines[0] == ".ic v(xclk.o0p)=0.5600 v(xclk.o0n)=0.4400"
    assert "v(xclk.o2p)=0.5000 v(xclk.o2n)=0.5000" in lines[2]
    assert dco.ring_ic("xdco", 0.7)[0].startswith(".ic v(o0p)=")


def test_control_sources_bit_order():
    lines = dco.control_sources(0b10010, 0b00000011, 0.7)
    assert lines[0] == "Vband4 band4 vss 0.7"
    assert lines[1] == "Vband3 band3 vss 0"
    assert lines[-1] == "Vfine0 fine0 vss 0.7"
    assert lines[-3] == "Vfine2 fine2 vss 0"
    with pytest.raises(MeasurementError):
        dco.control_sources(32, 0, 0.7)


# Operating point settings


def test_deck_holds_ring_and_operating_point(tmp_path):
    print("DCO deck: ring .ic held, 10 Gohm shunt and no transient fallback ahead of the tran")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("* cells\n")
    environment = {"header": tmp_path / "header.sp", "netlist": netlist, "vdd": 0.7}
    text = dco.write_deck(environment, tmp_path, 16, 128).read_text()
    check_operating_point(text)
    assert text.count(".ic v(xclk.o") == dco.PHASES // 2
