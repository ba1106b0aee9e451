"""DCO bench measurement tests."""

import inspect
import math
import pathlib

import numpy as np
import pytest

from benches import dco, dco_deck, dco_measure, dco_runs, dco_table
from benches.measure import MeasurementError
from benches import lane_deck, ngspice
from model import bitlink
from tests.deck_checks import check_operating_point

ROOT = dco_deck.ROOT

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


def ring_columns(time, period, swing, common=0.5, phase=None):
    """The eight ring nets of a ring whose stage k lags stage 0 by 45 k degrees."""
    if phase is None:
        phase = 2 * math.pi * time / period
    columns = []
    for stage in range(4):
        difference = swing * np.cos(phase - math.radians(45 * stage))
        columns += [common + difference / 2, common - difference / 2]
    return np.column_stack(columns)


def chirp_phase(time, frequency):
    """Phase in radians of a signal whose frequency follows frequency(time)."""
    return 2 * math.pi * np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))


# Crossings

def test_crossings_known_times():
    time = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    value = np.array([0, 1, 0, 1, 0, 1], dtype=float)
    np.testing.assert_allclose(dco_measure.crossings(time, value, 0.5, rising=True), [0.5, 2.5, 4.5])
    np.testing.assert_allclose(dco_measure.crossings(time, value, 0.5, rising=False), [1.5, 3.5])


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_crossings_refuse_garbled_input(time, value):
    with pytest.raises(MeasurementError):
        dco_measure.crossings(time, value, 0.5)


def test_smooth_crossings_follow_a_coarsely_sampled_edge():
    # sin - 0.4 sin^2 crosses zero rising at whole periods and falling at half periods, with curvature,
    # sampled 50 times a period as a bench run is
    period = 240 * PS
    time = (np.arange(200) + 0.37) * period / 50
    angle = 2 * math.pi * time / period
    value = np.sin(angle) - 0.4 * np.sin(angle) ** 2
    for rising, exact in ((True, np.arange(1, 4) * period), (False, (np.arange(4) + 0.5) * period)):
        linear = dco_measure.crossings(time, value, 0.0, rising)
        smooth = dco_measure.smooth_crossings(time, value, 0.0, rising)
        print(f"rising {rising}: linear off by {np.max(np.abs(linear - exact)) / PS:.4f} ps, "
              f"cubic by {np.max(np.abs(smooth - exact)) / PS:.5f} ps")
        assert np.max(np.abs(linear - exact)) > 0.04 * PS
        assert np.max(np.abs(smooth - exact)) < 0.004 * PS


def test_smooth_crossings_keep_the_straight_line_where_the_cubic_cannot_go():
    # A crossing between the first two samples, and one whose next samples turn back
    time = np.arange(8, dtype=float)
    value = np.array([-1.0, 1.0, 2.0, 3.0, 2.5, -0.5, 0.5, -3.0])
    for rising in (True, False):
        np.testing.assert_allclose(dco_measure.smooth_crossings(time, value, 0.0, rising),
                                   dco_measure.crossings(time, value, 0.0, rising))
    with pytest.raises(MeasurementError):
        dco_measure.smooth_crossings(np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 2.0]), 0.5)


def test_ring_sequences_hold_both_directions_of_every_stage():
    time = time_axis(stop=2e-9)
    sequences = dco_measure.ring_sequences(time, ring_columns(time, 250 * PS, 0.2))
    assert len(sequences) == 8
    for edges in sequences:
        np.testing.assert_allclose(np.diff(edges), 250 * PS, rtol=1e-6)
    # Stage 1 lags stage 0 by an eighth of a period
    assert (sequences[2][0] - sequences[0][0]) % (250 * PS) == pytest.approx(250 * PS / 8, rel=1e-4)
    with pytest.raises(MeasurementError):
        dco_measure.ring_sequences(time, ring_columns(time, 250 * PS, 0.2)[:, :6])


# Settled frequency

def test_settled_frequency_reads_a_known_frequency():
    time = time_axis(stop=3e-9, step=0.2 * PS)
    sequences = dco_measure.ring_sequences(time, ring_columns(time, 1 / 4.0123e9, 0.2))
    value, moved = dco_measure.settled_frequency(sequences, cycles=1, least=8)
    print(f"settled at {value / 1e9:.7f} GHz, windows {moved:+.3f} ppm apart")
    assert value == pytest.approx(4.0123e9, rel=1e-6)
    assert abs(moved) < 1


def test_settled_frequency_reads_a_ring_that_has_settled():
    time = time_axis(stop=12e-9, step=0.2 * PS)
    frequency = 4e9 * (1 + 0.02 * np.exp(-time / 0.8e-9))
    sequences = dco_measure.ring_sequences(time, ring_columns(time, None, 0.2, phase=chirp_phase(time, frequency)))
    value, moved = dco_measure.settled_frequency(sequences, cycles=1, least=8)
    assert value == pytest.approx(4e9, rel=5e-6)
    assert abs(moved) < 5


def test_settled_frequency_refuses_a_drifting_ring_either_way():
    time = time_axis(stop=4e-9, step=0.2 * PS)
    for sign in (1, -1):
        frequency = 4e9 * (1 + sign * 0.01 * np.exp(-time / 3e-9))
        sequences = dco_measure.ring_sequences(time, ring_columns(time, None, 0.2, phase=chirp_phase(time, frequency)))
        with pytest.raises(MeasurementError, match="still moving"):
            dco_measure.settled_frequency(sequences, cycles=1)


def test_settled_frequency_tolerance_edges():
    # Two windows of four 250 ps cycles, the later one 80 ppm and then 120 ppm faster
    for faster_ppm, accepted in ((80, True), (120, False)):
        later = 250 * PS / (1 + faster_ppm * 1e-6)
        edges = np.concatenate((np.arange(5) * 250 * PS, 1000 * PS + np.arange(1, 5) * later))
        if accepted:
            value, moved = dco_measure.settled_frequency(edges, cycles=4)
            assert moved == pytest.approx(faster_ppm, rel=1e-6)
            assert value == pytest.approx(4e9 * (1 + faster_ppm * 1e-6), rel=1e-9)
        else:
            with pytest.raises(MeasurementError, match="still moving"):
                dco_measure.settled_frequency(edges, cycles=4)


def test_settled_frequency_averages_the_sequences_that_are_long_enough():
    long = np.arange(5) * 250 * PS
    faster = np.arange(5) * 250 * PS / (1 + 50e-6)
    short = np.arange(2) * 250 * PS
    value, _ = dco_measure.settled_frequency([long, faster, short], cycles=2, least=2)
    assert value == pytest.approx(4e9 * (1 + 25e-6), rel=1e-7)
    with pytest.raises(MeasurementError, match="need 3"):
        dco_measure.settled_frequency([long, faster, short], cycles=2, least=3)


@pytest.mark.parametrize("edges", [
    np.arange(2 * dco_measure.WINDOW_CYCLES) * 250 * PS,
    np.array([0, 250, 500, 750, 1000, 1250, 1200, 1750, 2000]) * PS,
    np.array([0, 250, 500, 750, np.nan, 1250, 1500, 1750, 2000]) * PS,
    np.array([]),
    [np.array([[0.0, 1.0], [2.0, 3.0]])],
    [],
])
def test_settled_frequency_refuses_missing_or_garbled_edges(edges):
    with pytest.raises(MeasurementError):
        dco_measure.settled_frequency(edges, cycles=4)


def test_residual_follows_a_geometric_settling():
    # Windows 1000, 400 and 160 ppm above 4 GHz: ratio 0.4, so 107 ppm are still to come
    periods = [250 * PS / (1 + error * 1e-6) for error in (1000, 400, 160)]
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    assert dco_measure.residual_ppm(edges, cycles=1) == pytest.approx(240 * 0.4 / 0.6, rel=1e-2)
    steady = np.arange(4) * 250 * PS
    assert dco_measure.residual_ppm(steady, cycles=1) == pytest.approx(0, abs=1e-6)
    # Windows 20 ppm above, 20 below and 20 above: noise about a settled ring
    noisy = np.concatenate(([0.0], np.cumsum([250 * PS / (1 + error * 1e-6) for error in (20, -20, 20)])))
    assert dco_measure.residual_ppm(noisy, cycles=1) == 0
    # Moves of 4 and then 3.6 ppm are noise as well, not a slow settling with 32 ppm to come
    small = np.concatenate(([0.0], np.cumsum([250 * PS / (1 + error * 1e-6) for error in (0, 4, 7.6)])))
    assert dco_measure.residual_ppm(small, cycles=1) == pytest.approx(3.6, rel=1e-2)
    # Two windows alone count their move in full
    assert dco_measure.residual_ppm(edges[1:], cycles=1) == pytest.approx(240 / 1.0004, rel=1e-3)


# Period, phase error and duty cycle

def eight_phases(time, period, offsets):
    return [dco_measure.crossings(time, clock(time, period, 100 * PS + phase * period / 8 + offsets[phase]), VDD / 2)
            for phase in range(8)]


def test_phase_error_zero_for_even_phases():
    time = time_axis()
    errors = dco_measure.phase_errors(eight_phases(time, 250 * PS, [0.0] * 8), 250 * PS)
    assert np.max(np.abs(errors)) < 0.01 * PS


def test_phase_error_known_offset_and_sign():
    time = time_axis()
    offsets = [0.0] * 8
    offsets[3] = 4 * PS
    errors = dco_measure.phase_errors(eight_phases(time, 250 * PS, offsets), 250 * PS)
    assert errors[3] == pytest.approx(3.5 * PS, abs=0.01 * PS)
    assert errors[0] == pytest.approx(-0.5 * PS, abs=0.01 * PS)
    early = [0.0] * 8
    early[5] = -2 * PS
    errors = dco_measure.phase_errors(eight_phases(time, 250 * PS, early), 250 * PS)
    assert errors[5] == pytest.approx(-1.75 * PS, abs=0.01 * PS)


def test_phase_error_refuses_missing_phase():
    time = time_axis()
    edges = eight_phases(time, 250 * PS, [0.0] * 8)
    edges[6] = np.array([])
    with pytest.raises(MeasurementError):
        dco_measure.phase_errors(edges, 250 * PS)


def test_duty_cycle_known_answer_and_swapped_edges():
    time = time_axis()
    value = clock(time, 250 * PS, 40 * PS, duty=0.3)
    rising = dco_measure.crossings(time, value, VDD / 2, rising=True)
    falling = dco_measure.crossings(time, value, VDD / 2, rising=False)
    assert dco_measure.duty_cycle(rising, falling, 250 * PS) == pytest.approx(0.3, abs=1e-3)
    assert dco_measure.duty_cycle(falling, rising, 250 * PS) == pytest.approx(0.7, abs=1e-3)
    with pytest.raises(MeasurementError, match="high phases"):
        dco_measure.duty_cycle(np.array([0.0, 250.0]) * PS, np.array([125.0]) * PS, 250 * PS, cycles=2)


def test_worst_in_both_orders_and_refusals():
    assert dco_measure.worst([1.0, 3.0, 2.0]) == dco_measure.worst([3.0, 1.0, 2.0]) == 3.0
    assert dco_measure.worst([1.0, 3.0, 2.0], largest=False) == dco_measure.worst([2.0, 3.0, 1.0], largest=False) == 1.0
    for values in ([], [1.0, float("nan")], [float("inf")]):
        with pytest.raises(MeasurementError):
            dco_measure.worst(values)


# Waveform file and run measurement

def table_header():
    return " ".join(["time"] + [f"v(clk{phase})" for phase in range(8)]
                    + [f"v(xclk.{node})" for node in dco_deck.RING_NODES] + ["i(vclock)"])


def test_read_waveforms_refuses_garbled_file(tmp_path):
    good = "\n".join(" ".join(str(step * 1e-12 + column) for column in range(18)) for step in range(12))
    path = tmp_path / "good.txt"
    path.write_text(table_header() + "\n" + good + "\n")
    time, columns = dco_measure.read_waveforms(path)
    assert time.size == 12 and columns.shape == (12, 17)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(table_header() + "\n" + good.replace("3.000000000003", "x", 1) + "\n1 2 3\n")
    short = tmp_path / "short.txt"
    short.write_text(table_header() + "\n" + "\n".join(" ".join(line.split()[:11]) for line in good.splitlines()))
    for path in (garbled, short, tmp_path / "missing.txt"):
        with pytest.raises(MeasurementError):
            dco_measure.read_waveforms(path)


def run_columns(time, period, ring_lead, duty=0.5, swing=0.2):
    columns = [clock(time, period, 100 * PS + phase * period / 8, duty) for phase in range(8)]
    ring = ring_columns(time - 100 * PS + ring_lead - period / 4, period, swing)
    current = np.full(time.shape, -13.5e-3)
    return np.column_stack(columns + [ring, current])


def test_measure_known_run():
    time = time_axis()
    result = dco_measure.measure(time, run_columns(time, 250 * PS, 40 * PS), VDD, clock=True)
    print(f"frequency {result['frequency'] / 1e9:.6f} GHz, ring to clk {result['ring_to_clk'] / PS:.3f} ps")
    assert result["frequency"] == pytest.approx(4e9, rel=1e-6)
    assert result["ring_to_clk"] == pytest.approx(40 * PS, abs=0.05 * PS)
    assert result["supply_current"] == pytest.approx(13.5e-3)
    assert min(result["duty"]) == pytest.approx(0.5, abs=1e-3)
    assert result["swing"] == pytest.approx(0.2, rel=1e-3)
    assert np.max(np.abs(result["phase_error"])) < 0.01 * PS
    assert "duty" not in dco_measure.measure(time, run_columns(time, 250 * PS, 40 * PS), VDD)


def test_measure_counts_no_edge_before_start_and_refuses_a_moving_ring():
    time = time_axis(stop=3e-9)
    columns = run_columns(time, 250 * PS, 40 * PS)
    slow = time < 0.6e-9
    columns[slow, 8:16] = ring_columns(time[slow] * 0.95, 250 * PS, 0.2)
    assert dco_measure.measure(time, columns, VDD, start=0.6e-9)["frequency"] == pytest.approx(4e9, rel=1e-6)
    short = time < 1.1e-9
    with pytest.raises(MeasurementError, match="still moving"):
        dco_measure.measure(time[short], columns[short], VDD, start=0.3e-9)
    with pytest.raises(MeasurementError, match="windows"):
        dco_measure.measure(time[short], columns[short], VDD, start=0.7e-9)


def test_measure_fails_at_once_on_a_stopped_ring():
    time = time_axis(stop=2e-9)
    columns = run_columns(time, 250 * PS, 40 * PS, swing=0.01)
    with pytest.raises(dco_measure.RingStopped, match="does not oscillate"):
        dco_measure.measure(time, columns, VDD)


# Netlist reading

AFE = """* afe
.subckt rx_afe in clk0 clk1 vdd vddd vss
xclk clk1 clk0 vdd vss clockgen
xs0 in clk0 out0 vdd vss
+ probe
xs1 in clk0 out1 vdd vss probe
xd clk0 clk1 q vddd vss pair
.ends rx_afe
"""

CELLS = """* cells
.subckt probe in clk out vdd vss p=0
Ntail tail clk vss vss nmos_lvt l=20n nfin=32 delvtrand={p} asej=32e-15 $ tail
Nreset out clk vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15
Ninput out in tail vss nmos_lvt l=20n nfin=4
.ends probe
.subckt pair a b q vdd vss
.subckt leaf c q vdd vss
Nleaf q c vss vss nmos_lvt l=20n nfin=2
.ends leaf
xa a q vdd vss leaf
xb b q vdd vss leaf
xc b q vdd vss leaf
.ends pair
"""


def test_input_device_loads_merge_identical_gates():
    lines = dco_deck.input_device_loads(AFE, CELLS, ["clk0", "clk1"])
    print("\n".join(lines))
    assert lines == [
        "Nload0_clk0 vss clk0 vss vss nmos_lvt l=20n nfin=32 asej=32e-15 m=2",
        "Nload1_clk0 vdd clk0 vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 m=2",
        "Nload2_clk0 vss clk0 vss vss nmos_lvt l=20n nfin=2 m=1",
        "Nload3_clk1 vss clk1 vss vss nmos_lvt l=20n nfin=2 m=2",
    ]


def test_input_device_loads_refuse_a_missing_cell():
    with pytest.raises(MeasurementError, match="pair"):
        dco_deck.input_device_loads(AFE, CELLS.split(".subckt pair")[0], ["clk0", "clk1"])
    with pytest.raises(MeasurementError):
        dco_deck.subcircuits(".subckt open a b\nR1 a b 1\n")


def test_lane_loads_copy_the_afe_instances():
    lines = dco_deck.lane_loads(AFE, ["clk0", "clk1"], 0.7)
    assert "xs0 in clk0 out0 vdd vss probe" in lines
    assert "xd clk0 clk1 q vddd vss pair" in lines
    assert not any(line.startswith("xclk") for line in lines)
    assert any(line.startswith("Vddd vddd vss pwl(0 0 50p") for line in lines)


def real_cells():
    return "".join((ROOT / "circuits" / f"{name}.sp").read_text() + "\n"
                   for name in ("dco_stage", "clk_buf", "cml2cmos", "bias", "sampler", "div2", "demux2"))


def real_text():
    return "\n".join([real_cells(), (ROOT / "circuits" / "dco.sp").read_text(),
                      (ROOT / "circuits" / "clockgen.sp").read_text()])


def test_real_afe_loads_every_phase():
    afe = (ROOT / "circuits" / "rx_afe.sp").read_text()
    clocks = [f"clk{phase}" for phase in range(8)]
    lines = dco_deck.input_device_loads(afe, real_cells(), clocks)
    gates = {clock: sum(int(line.split("m=")[1]) for line in lines if line.split()[2] == clock) for clock in clocks}
    print(gates)
    assert all(count >= 5 for count in gates.values())
    assert all("delvtrand" not in line for line in lines)


def test_state_nodes_hold_the_ring_and_leave_the_static_nets():
    nodes = dco_deck.state_nodes(real_text())
    assert nodes[:8] == dco_deck.RING_NODES
    assert "xdco.xstage2.tail" in nodes and "xbuf5.tail" in nodes and "xconv7.amp_bar" in nodes
    assert "xdco.xstage0.plate_band4_p" in nodes and "xdco.xstage3.plate_fine0_set_n" in nodes
    assert not any(node.endswith("fine3_bar") for node in nodes)
    assert not any(node in ("vdd", "vss", "nbias") for node in nodes)


def test_plates_read_their_outputs_switches_and_twins():
    plates = dco_deck.plates(real_text())
    assert len(plates) == 4 * 2 * (5 + 2 * 8)
    band = plates["xdco.xstage1.plate_band4_n"]
    assert (band.output, band.partner, band.fins, band.rail) == ("o1n", "o1p", 128, "vdd")
    assert band.capacitance == pytest.approx(121.6e-15)
    # A set band bit turns its PMOS off; a set fine bit turns its set switch on and its clear switch off
    assert not band.is_on((0b10000, 0)) and band.is_on((0b01111, 255))
    fine_set = plates["xdco.xstage0.plate_fine7_set_p"]
    fine_clear = plates["xdco.xstage0.plate_fine7_clear_p"]
    assert fine_set.is_on((0, 128)) and not fine_set.is_on((0, 127))
    assert fine_clear.is_on((0, 127)) and not fine_clear.is_on((0, 128))
    assert fine_set.twin == "xdco.xstage0.plate_fine7_clear_p" and band.twin == ""
    # Stage 0 hangs on o0p and o0n: the last stage's outputs close the ring into stage 0's inputs
    assert plates["xdco.xstage0.plate_fine0_set_n"].output == "o0n"
    assert 0.85 < plates["xdco.xstage0.plate_fine0_set_p"].coupling() < band.coupling() < 1


def test_capacitor_values():
    assert dco_deck.capacitor_value("{121.6f*cspread}") == pytest.approx(121.6e-15)
    assert dco_deck.capacitor_value("3f") == pytest.approx(3e-15)
    with pytest.raises(MeasurementError):
        dco_deck.capacitor_value("{cwire}")


# Starts

def test_ring_ic_default_and_settled_states():
    lines = dco_deck.ring_ic("xclk.xdco", 0.7)
    print("\n".join(lines))
    assert len(lines) == 4
    half = dco_deck.RING_SWING / 2
    assert lines[0] == f".ic v(xclk.o0p)={0.5 + half:.4f} v(xclk.o0n)={0.5 - half:.4f}"
    assert "v(xclk.o2p)=0.5000 v(xclk.o2n)=0.5000" in lines[2]
    assert dco_deck.ring_ic("xdco", 0.7)[0].startswith(".ic v(o0p)=")
    nodes = {node: 0.4 + 0.01 * index for index, node in enumerate(dco_deck.RING_NODES)}
    nodes["xdco.xstage0.tail"] = 0.2
    state = dco_deck.RingState((20, 64), nodes)
    for given in (state, nodes):
        lines = dco_deck.ring_ic("xafe.xclk.xdco", 0.7, given)
        assert lines[3] == ".ic v(xafe.xclk.o3p)=0.4600 v(xafe.xclk.o3n)=0.4700"
        assert not any("tail" in line for line in lines)
    del nodes["o1n"]
    with pytest.raises(MeasurementError, match="o1n"):
        dco_deck.ring_ic("xclk.xdco", 0.7, nodes)


def held_values(lines):
    values = {}
    for line in lines:
        assert line.startswith(".ic ")
        for item in line[4:].split():
            name, value = item.split("=")
            values[name[2:-1]] = float(value)
    return values


def ring_state(code, plates, plate_value):
    """A state at code whose ring sits at 0.5 V common mode with 0.1 V on each p side."""
    nodes = {node: 0.5 + (0.05 if node.endswith("p") else -0.05) for node in dco_deck.RING_NODES}
    nodes["xbuf0.tail"] = 0.19
    for node, plate in plates.items():
        nodes[node] = plate_value(node, plate)
    return dco_deck.RingState(code, nodes)


def test_state_ic_sets_every_plate_as_a_settled_plate():
    plates = dco_deck.plates(real_text())
    start = ring_state((20, 64), plates, lambda node, plate: 0.011 if plate.is_on((20, 64)) and plate.rail == "vss"
                       else (0.69 if plate.is_on((20, 64)) else 0.6))
    levels = {plate.kind: 0.58 if plate.code == "fine" else 0.22 for plate in plates.values()}
    environment = {"vdd": 0.7, "cwire": 0.15e-15, "cspread": 1.0}
    values = held_values(dco_deck.state_ic("xclk.", start, (20, 63), plates, levels, environment))
    assert values["xclk.o0p"] == pytest.approx(0.55) and values["xclk.xbuf0.tail"] == pytest.approx(0.19)
    # Off at 63: its level plus its share of the output's 50 mV above the common mode
    off = plates["xdco.xstage0.plate_fine0_clear_p"]
    assert values["xclk.xdco.xstage0.plate_fine0_clear_p"] == pytest.approx(0.58 + off.coupling() * 0.05, abs=1e-5)
    assert values["xclk.xdco.xstage0.plate_fine0_clear_n"] == pytest.approx(0.58 - off.coupling() * 0.05, abs=1e-5)
    # Turned on at 63: the twin's 11 mV of ripple, scaled by the capacitances
    assert values["xclk.xdco.xstage0.plate_fine0_set_p"] == pytest.approx(0.011 * 3 / 3.066, abs=1e-5)
    # Kept on: its own value
    assert values["xclk.xdco.xstage0.plate_fine7_clear_p"] == pytest.approx(0.011)
    # Kept off: a fine plate keeps its own value, which its pull-up has settled
    assert values["xclk.xdco.xstage0.plate_fine7_set_p"] == pytest.approx(0.6)
    assert values["xclk.xdco.xstage0.plate_fine7_set_n"] == pytest.approx(0.6)
    # Band plates keep their state and are off at band 20's set bits
    assert values["xclk.xdco.xstage0.plate_band4_p"] == pytest.approx(0.22 + plates[
        "xdco.xstage0.plate_band4_p"].coupling() * 0.05, abs=1e-5)
    assert values["xclk.xdco.xstage0.plate_band0_p"] == pytest.approx(0.69)


def test_state_ic_leaves_plates_it_cannot_place_to_the_operating_point():
    plates = dco_deck.plates(real_text())
    start = ring_state((31, 255), plates, lambda node, plate: 0.3)
    values = held_values(dco_deck.state_ic("xclk.", start, (30, 0), plates, {}, {"vdd": 0.7}))
    # band0 turns on with no band plate on to lend its ripple
    assert "xclk.xdco.xstage0.plate_band0_p" not in values
    # The fine set plates turn off with no state to give their level, so they start on their pull-up's vdd
    share = plates["xdco.xstage0.plate_fine3_set_n"].coupling()
    assert values["xclk.xdco.xstage0.plate_fine3_set_n"] == pytest.approx(0.7 - share * 0.05, abs=1e-5)
    assert values["xclk.xdco.xstage0.plate_fine3_set_p"] == pytest.approx(0.7 + share * 0.05, abs=1e-5)
    # The fine clear plates turn on beside their twins, which were on
    assert values["xclk.xdco.xstage0.plate_fine3_clear_n"] == pytest.approx(0.3 * 3.528 / 3, abs=1e-5)
    # Off plates of unknown level keep their value when they were off before
    assert values["xclk.xdco.xstage0.plate_band4_p"] == pytest.approx(0.3)
    # Without a plate map, a plate whose switch flips is left out by its name
    named = dco_deck.RingState((20, 64), {"o0p": 0.5, "xdco.xstage0.plate_fine0_set_p": 0.6,
                                          "xdco.xstage0.plate_fine1_set_p": 0.6})
    assert held_values(dco_deck.state_ic("", named, (20, 65))) == {"o0p": 0.5, "xdco.xstage0.plate_fine1_set_p": 0.6}


def test_plate_levels_take_the_latest_state_with_the_plate_off():
    plates = dco_deck.plates(real_text())
    older = ring_state((0, 0), plates, lambda node, plate: 0.30 if node.endswith("_p") else 0.20)
    newer = ring_state((31, 255), plates, lambda node, plate: 0.62 if node.endswith("_p") else 0.56)
    levels = dco_deck.plate_levels([{"state": older}, {"state": newer}], plates)
    assert levels["plate_band2"] == pytest.approx(0.59)      # off at band 31
    assert levels["plate_fine5_clear"] == pytest.approx(0.59)  # off at fine 255
    assert levels["plate_fine5_set"] == pytest.approx(0.25)    # off only at fine 0


def test_read_state_and_state_lines(tmp_path):
    nodes = ["o0p", "xdco.xstage0.tail"]
    lines = dco_deck.state_lines("xclk.", nodes)
    assert lines[0] == "let state_value = v(xclk.o0p)[length(time) - 1]"
    assert lines[1] == 'echo "state o0p = $&state_value"'
    log_text = "state o0p = 0.5771\nstate xdco.xstage0.tail = 2.0e-01\nreached = 1e-9\n"
    state = dco_deck.read_state(log_text, (20, 64), nodes)
    assert state == dco_deck.RingState((20, 64), {"o0p": 0.5771, "xdco.xstage0.tail": 0.2})
    with pytest.raises(MeasurementError, match="tail"):
        dco_deck.read_state("state o0p = 0.5771\n", (20, 64), nodes)
    with pytest.raises(MeasurementError):
        dco_deck.read_state("state o0p = nan\nstate xdco.xstage0.tail = 0.2\n", (20, 64), nodes)


def history_entry(code, frequency, swing=0.2, offset=0.0):
    nodes = {node: 0.5 + (swing / 2 if node.endswith("p") else -swing / 2) + offset for node in dco_deck.RING_NODES}
    return {"code": code, "band": code[0], "fine": code[1], "frequency": frequency, "swing": swing,
            "state": dco_deck.RingState(code, nodes)}


def test_start_of_takes_the_nearest_frequency_and_scales_the_swing():
    assert dco_runs.start_of((31, 255), []) == dco_runs.RunPlan(None, dco_runs.COLD_CYCLES, dco_runs.COLD_PERIOD)
    history = [history_entry((31, 255), 6.2e9, 0.24), history_entry((20, 0), 3.96e9, 0.22)]
    plan = dco_runs.start_of((20, 1), history)
    assert plan.source == (20, 0) and plan.allowance_cycles == dco_runs.NEAR_CYCLES
    assert 1 / plan.period == pytest.approx(3.96e9 * (1 + dco_runs.PERIOD_PER_CODE / dco_runs.relative_period((20, 0))),
                                            rel=1e-4)
    plan = dco_runs.start_of((25, 0), history)
    assert plan.allowance_cycles == dco_runs.FAR_CYCLES
    # The swing expected between the two runs, interpolated in log frequency
    expected = 1 / plan.period
    share = math.log(expected / 3.96e9) / math.log(6.2e9 / 3.96e9)
    swing = 0.22 + share * 0.02
    differential = plan.state.nodes["o0p"] - plan.state.nodes["o0n"]
    assert differential == pytest.approx(swing, rel=1e-6)
    assert dco_runs.start_of((20, 0), history).allowance_cycles == dco_runs.SAME_CYCLES


def test_step_follows_the_first_run_of_the_corner():
    history = [history_entry((31, 255), 6.2e9)]
    assert dco_runs.step_period((31, 255), []) == dco_runs.COLD_PERIOD
    assert dco_runs.step_period((31, 255), history) == pytest.approx(1 / 6.2e9)
    # Both codes of a fine step take steps within their period ratio
    ratio = dco_runs.step_period((20, 64), history) / dco_runs.step_period((20, 63), history)
    assert ratio == pytest.approx(1 - dco_runs.PERIOD_PER_CODE / dco_runs.relative_period((20, 63)), rel=1e-9)


def test_step_follows_the_step_period_of_the_first_run():
    # The first run settled 0.2% above the period its step was taken from
    first = dict(history_entry((31, 255), 6.2e9 * 1.002), step_period=1 / 6.2e9)
    assert dco_runs.step_period((31, 255), [first]) == pytest.approx(1 / 6.2e9, rel=1e-12)
    ratio = dco_runs.step_period((20, 64), [first]) / dco_runs.step_period((20, 64), [history_entry((31, 255), 6.2e9)])
    assert ratio == pytest.approx(1, rel=1e-12)


def test_time_steps_of_each_timing():
    period = 250 * PS
    steps = dco_runs.STEPS_PER_CYCLE
    assert dco_runs.time_steps(dco_runs.BENCH_TIMING, period) == (pytest.approx(period / steps), None)
    assert dco_runs.time_steps(dco_runs.BENCH_TIMING, period, cold=True) == (pytest.approx(period / 40), None)
    assert dco_runs.time_steps(dco_runs.ANCHOR_TIMING, period) == (pytest.approx(period / 40), None)
    assert dco_runs.time_steps(dco_runs.MODEL_TIMING, period) == (dco_runs.LANE_STEP, lane_deck.TMAX)
    assert dco_runs.time_steps(dco_runs.MODEL_TIMING, period, cold=True) == (dco_runs.LANE_STEP, lane_deck.TMAX)


def test_model_timing_is_the_lanes():
    assert dco_runs.LANE_STEP == inspect.signature(lane_deck.deck).parameters["step"].default
    assert dco_runs.MODEL_TIMING.lane and not dco_runs.BENCH_TIMING.lane


# Figures

def synthetic_frequency(band, fine, fine_lsb=2.0e-4, band_step=0.03):
    return 2.5e9 * (1 + band_step) ** band * (1 + fine_lsb) ** fine


def synthetic_results(band=16, fine_lsb=2.0e-4, moved=None):
    """Frequencies of a linear DCO at the codes the figures need, with optional codes moved by a factor."""
    moved = moved or {}
    codes = dco.band_codes(band) + dco.step_codes(band) + dco.step_codes(dco_deck.TOP_BAND)
    results = []
    for code in dict.fromkeys(codes):
        frequency = synthetic_frequency(*code, fine_lsb=fine_lsb) * moved.get(code, 1.0)
        results.append({"band": code[0], "fine": code[1], "frequency": frequency})
    return results


def clock_result(errors=(0.0,) * 8, duties=(0.5,) * 8, code=(16, 128), scale=1.0):
    return {"band": code[0], "fine": code[1], "frequency": synthetic_frequency(*code) * scale,
            "phase_error": np.array(errors) * PS, "duty": list(duties), "supply_current": 13.5e-3,
            "ring_to_clk": 40 * PS}


def test_figures_of_linear_dco():
    figures = dco.table_figures(synthetic_results(), 16)
    print(figures)
    assert figures["fine_step_ppm"] == pytest.approx(200, rel=1e-6)
    assert figures["band_step_pct"] == pytest.approx(3.0, rel=1e-6)
    assert figures["band_overlap"] == pytest.approx((1.0002 ** 255 - 1) / 0.03, rel=1e-6)
    assert figures["f_min_ghz"] == pytest.approx(2.5)
    assert figures["f_max_ghz"] == pytest.approx(synthetic_frequency(31, 255) / 1e9)
    assert figures["band_4ghz"] == 16
    clock = dco.clock_figures(synthetic_results(), [clock_result()])
    assert clock["supply_ma"] == pytest.approx(13.5)
    assert clock["loaded_ring_ppm"] == pytest.approx(0, abs=1e-6)
    assert not set(figures) & set(clock)


def test_fine_steps_are_carries_and_the_top_plain_step():
    assert dco.FINE_PAIRS == [(63, 64), (127, 128), (254, 255)]
    assert dco.step_codes(20) == [(20, 63), (20, 64), (20, 127), (20, 128), (20, 254), (20, 255)]


@pytest.mark.parametrize("band", [16, 31])
@pytest.mark.parametrize("code, factor", [(64, 1 + 1e-3), (127, 1 - 1e-3), (128, 0.99), (254, 1.02)])
def test_figures_catch_a_wrong_step_at_either_band_and_sign(band, code, factor):
    figures = dco.table_figures(synthetic_results(moved={(band, code): factor}), 16)
    print(band, code, factor, figures["fine_step_ppm"])
    assert figures["fine_step_ppm"] > 700


def test_crossed_fine_bits_read_as_a_carry_of_65_codes():
    # fine6 switching fine7's pair turns 64 into 128
    moved = {(16, 64): (1.0002 ** 128) / (1.0002 ** 64)}
    figures = dco.table_figures(synthetic_results(moved=moved), 16)
    assert figures["fine_step_ppm"] == pytest.approx((1.0002 ** 65 - 1) * 1e6, rel=1e-6)
    assert figures["fine_step_ppm"] > 500


def test_figures_take_worst_clock_in_both_orders():
    first = clock_result(errors=(0.5, -2.5, 0, 0, 0, 0, 0, 2.0), duties=(0.47, 0.5, 0.53) + (0.5,) * 5)
    second = clock_result(errors=(2.0, 0, 0, 0, 0, 0, -2.5, 0.5), duties=(0.53, 0.5, 0.47) + (0.5,) * 5,
                          code=(16, 254), scale=1 + 40e-6)
    for order in ([first, second], [second, first]):
        figures = dco.clock_figures(synthetic_results(), order)
        assert figures["phase_error_ps"] == pytest.approx(2.5)
        assert figures["duty_pct_min"] == pytest.approx(47)
        assert figures["duty_pct_max"] == pytest.approx(53)
        assert figures["loaded_ring_ppm"] == pytest.approx(40, rel=1e-6)


def test_clock_runs_compare_with_the_unloaded_run_on_their_step():
    # The table run reads 1400 ppm slow against a finer step, which the unloaded runs beside the clock run share
    references = [{"band": band, "fine": fine, "frequency": synthetic_frequency(band, fine) * 1.0014}
                  for band, fine in ((16, 128), (0, 0), (31, 255))]
    figures = dco.clock_figures(synthetic_results(), [clock_result(scale=1.0014 * (1 + 3e-6))], references)
    assert figures["loaded_ring_ppm"] == pytest.approx(3, rel=1e-3)
    figures = dco.table_figures(synthetic_results(), 16, references)
    assert figures["f_min_ghz"] == pytest.approx(2.5 * 1.0014)
    assert figures["f_max_ghz"] == pytest.approx(synthetic_frequency(31, 255) * 1.0014 / 1e9)
    assert figures["fine_step_ppm"] == pytest.approx(200, rel=1e-6)
    assert dco.clock_figures(synthetic_results(), [clock_result(scale=1.0014)])["loaded_ring_ppm"] == \
        pytest.approx(1400, rel=1e-6)
    assert dco.clock_figures(synthetic_results(), [clock_result()], [])["loaded_ring_ppm"] == pytest.approx(0)


def test_figures_refuse_missing_code():
    results = [result for result in synthetic_results() if (result["band"], result["fine"]) != (31, 127)]
    with pytest.raises(MeasurementError, match="not simulated"):
        dco.table_figures(results, 16)
    with pytest.raises(MeasurementError, match="clock run"):
        dco.clock_figures(synthetic_results(), [])
    with pytest.raises(MeasurementError, match="no table run"):
        dco.clock_figures(synthetic_results(), [clock_result(code=(16, 100))])


# Operating band

def fine_zero_table(bands, scale=1.0):
    return {(band, 0): synthetic_frequency(band, 0) * scale for band in bands}


@pytest.mark.parametrize("start", [[0, 1, 30, 31], [30, 31], [0, 1], [16]])
def test_operating_band_is_highest_band_below_target_from_any_start(start):
    expected = int(math.floor(math.log(4e9 / 2.5e9) / math.log(1.03)))
    frequency = fine_zero_table(start)
    runs = 0
    while True:
        band, next_band = dco_table.operating_band(frequency)
        if band is not None:
            break
        assert (next_band, 0) not in frequency
        frequency[(next_band, 0)] = synthetic_frequency(next_band, 0)
        runs += 1
    print(f"band {band} after {runs} more runs from {start}")
    assert band == expected
    assert runs <= 5


def test_operating_band_at_the_ends():
    assert dco_table.operating_band(fine_zero_table([0, 1, 30, 31], scale=2.0)) == (0, None)
    assert dco_table.operating_band(fine_zero_table([0, 1, 30, 31], scale=0.5)) == (31, None)
    assert dco_table.operating_band(fine_zero_table([30, 31], scale=2.0))[1] is not None
    with pytest.raises(MeasurementError):
        dco_table.operating_band({(16, 255): 4e9})
    with pytest.raises(MeasurementError, match="faster"):
        dco_table.operating_band({(1, 0): 4.2e9, (30, 0): 3.8e9})


# Model table

def fake_simulate(frequency_of, calls):
    def simulate(environment, folder, codes, history=None, budget=None, loaded=False, timing=dco_runs.BENCH_TIMING,
                 residual=dco_runs.RESIDUAL_PPM, **start):
        results = []
        for code in codes:
            calls.append((code, timing, residual))
            budget.take()
            result = history_entry(code, frequency_of(*code))
            history.append(result)
            results.append(result)
        return results
    return simulate


def test_model_table_runs_the_anchors_and_the_target_band(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(dco_runs, "simulate", fake_simulate(synthetic_frequency, calls))
    found = dco_table.model_table({}, tmp_path, target=4e9)
    band = int(math.floor(math.log(4e9 / 2.5e9) / math.log(1.03)))
    code = round(math.log(4e9 / synthetic_frequency(band, 0)) / math.log(1.0002))
    print(found.band, sorted(found.table), found.runs)
    assert found.band == band
    assert {(anchor, fine) for anchor in (0, 16, 31) for fine in (0, 255)} <= set(found.table)
    assert {(band, 0), (band, 255), (band + 1, 0)} <= set(found.table)
    # One run at the code interpolated linearly between the band's rails, a few codes from the exact one
    assert [fine for held, fine in found.table if held == band and 0 < fine < 255] == [pytest.approx(code, abs=3)]
    assert found.runs == len(calls) <= 13
    # The anchors run coarsely, and every point of the band search and the target band on the lane's step
    anchors = [(anchor, fine) for anchor in (31, 16, 0) for fine in (255, 0)]
    assert calls[:6] == [(anchor, dco_runs.ANCHOR_TIMING, dco_runs.COARSE_RESIDUAL_PPM) for anchor in anchors]
    assert all(timing == dco_runs.MODEL_TIMING and residual == dco_runs.MODEL_RESIDUAL_PPM
               for _, timing, residual in calls[6:])
    last = {code: timing for code, timing, _ in calls}
    assert all(last[code] == dco_runs.MODEL_TIMING for code in found.table if code[0] == band or code == (band + 1, 0))
    assert found.state.code in found.table
    table, band_again, runs, state = found
    assert band_again == band and runs == found.runs


def test_trained_band_steps_once_toward_the_middle():
    fines = (0, 63, 64, 128, 191, 192, 255)
    assert [dco_table.trained_band(20, fine) for fine in fines] == [19, 19, 20, 20, 20, 21, 21]
    assert dco_table.trained_band(0, 10) == 0 and dco_table.trained_band(0, 200) == 1
    assert dco_table.trained_band(31, 250) == 31 and dco_table.trained_band(31, 10) == 30


@pytest.mark.parametrize("held, fine, trained", [
    (15, 20, 14),    # low in its band: the band below holds the target near fine 168
    (15, 240, 16),   # high in its band: the band above holds it near fine 92
    (15, 128, 15),
    (0, 30, 0),      # low in band 0, which has no band below
    (31, 230, 31),   # high in band 31, which has no band above
])
def test_model_table_trains_in_the_band_the_logic_steps_to(monkeypatch, tmp_path, held, fine, trained):
    calls = []
    monkeypatch.setattr(dco_runs, "simulate", fake_simulate(synthetic_frequency, calls))
    target = synthetic_frequency(held, fine + 0.4)
    found = dco_table.model_table({}, tmp_path, target=target)
    code = round(math.log(target / synthetic_frequency(trained, 0)) / math.log(1.0002))
    print(held, fine, "->", found.band, sorted(code for code in found.table if code[0] == found.band))
    assert found.band == trained
    assert 64 <= code < 192 or trained == held
    # The trained band's rails and its target code run last on the lane's step, and its target run is the state
    last = {code: timing for code, timing, _ in calls}
    points = sorted(fine for band, fine in found.table if band == trained)
    assert points[0] == 0 and points[-1] == 255 and len(points) == 3
    assert points[1] == pytest.approx(code, abs=3)
    assert all(last[(trained, fine)] == dco_runs.MODEL_TIMING for fine in points)
    assert found.state.code == (trained, points[1])
    # The link model's row of the trained band passes through its measured points
    row = bitlink.DcoTable.from_points(found.table).frequencies[trained]
    assert [row[fine] for fine in points] == [found.table[(trained, fine)] for fine in points]
    assert bitlink.DcoTable.from_points(found.table).fine_code(trained, target) == pytest.approx(code, abs=3)


def test_model_table_refuses_a_trained_band_that_misses_the_target(monkeypatch, tmp_path):
    # Band 14 ends below band 15's fine 20, so the band the logic steps to cannot reach the target
    def frequency_of(band, fine):
        return synthetic_frequency(band, fine) * (0.97 if band <= 14 else 1.0)

    monkeypatch.setattr(dco_runs, "simulate", fake_simulate(frequency_of, []))
    with pytest.raises(MeasurementError, match="band 14, where the logic trains"):
        dco_table.model_table({}, tmp_path, target=synthetic_frequency(15, 20))


def test_anchor_timing_is_one_coarse_window():
    assert dco_runs.ANCHOR_TIMING == dco_runs.Timing(lane=False, cycles=1, steps_per_cycle=40, restep=False, law=False)
    assert dco_runs.COARSE_STEPS_PER_CYCLE == 40 and dco_runs.COARSE_STEPS_PER_CYCLE < dco_runs.STEPS_PER_CYCLE
    assert dco_runs.MODEL_TIMING.lane and dco_runs.MODEL_TIMING.cycles == 3 and not dco_runs.MODEL_TIMING.restep
    assert dco_runs.BENCH_TIMING.restep and dco_runs.BENCH_TIMING.steps_per_cycle == dco_runs.STEPS_PER_CYCLE


def test_model_table_reruns_an_anchor_of_the_target_band_on_the_lanes_step(monkeypatch, tmp_path):
    # Band 16 holds the target, so both its anchors and band 17 at fine 0 are points of the target band
    calls = []
    monkeypatch.setattr(dco_runs, "simulate", fake_simulate(synthetic_frequency, calls))
    found = dco_table.model_table({}, tmp_path, target=synthetic_frequency(16, 100))
    print([(code, timing.lane) for code, timing, _ in calls])
    assert found.band == 16
    first = {}
    for code, timing, _ in calls:
        first.setdefault(code, timing)
    last = {code: timing for code, timing, _ in calls}
    assert first[(16, 0)] == first[(16, 255)] == dco_runs.ANCHOR_TIMING
    assert last[(16, 0)] == last[(16, 255)] == last[(17, 0)] == dco_runs.MODEL_TIMING
    assert last[(31, 255)] == last[(0, 0)] == dco_runs.ANCHOR_TIMING
    assert [held for held, timing, _ in calls].count((16, 0)) == 2


def test_model_table_reruns_an_unsettled_anchor_on_the_bench_step(monkeypatch, tmp_path):
    calls = []
    settled = fake_simulate(synthetic_frequency, calls)

    def simulate(environment, folder, codes, history=None, budget=None, loaded=False, timing=dco_runs.BENCH_TIMING,
                 residual=dco_runs.RESIDUAL_PPM):
        # Band 31 never settles on the coarse step, and band 16 at fine 0 decides the target band
        if timing == dco_runs.ANCHOR_TIMING and any(code[0] == 31 for code in codes):
            calls.append((codes[0], timing, residual))
            raise MeasurementError("still moving: the last two windows differ by +146 ppm")
        return settled(environment, folder, codes, history, budget, loaded, timing, residual)

    monkeypatch.setattr(dco_runs, "simulate", simulate)
    found = dco_table.model_table({}, tmp_path, target=4e9)
    refused = [code for code, timing, _ in calls if timing == dco_runs.ANCHOR_TIMING and code[0] == 31]
    rerun = [(code, residual) for code, timing, residual in calls if timing == dco_runs.BENCH_TIMING]
    assert refused == [(31, 255), (31, 0)]
    assert rerun == [((31, 255), dco_runs.COARSE_RESIDUAL_PPM), ((31, 0), dco_runs.COARSE_RESIDUAL_PPM)]
    assert {(31, 0), (31, 255)} <= set(found.table)
    last = {code: timing for code, timing, _ in calls}
    assert all(last[code] == dco_runs.ANCHOR_TIMING for code in found.table if code[0] in (0, 16) and code != (16, 0))
    assert all(last[code] == dco_runs.MODEL_TIMING for code in found.table if code[0] in (15, 16) and code != (16, 255))


def test_model_table_reruns_an_anchor_whose_transient_stops(monkeypatch, tmp_path):
    calls = []
    settled = fake_simulate(synthetic_frequency, calls)

    def simulate(environment, folder, codes, history=None, budget=None, loaded=False, timing=dco_runs.BENCH_TIMING,
                 residual=dco_runs.RESIDUAL_PPM):
        if timing == dco_runs.ANCHOR_TIMING and codes[0] == (0, 255):
            calls.append((codes[0], timing, residual))
            raise ngspice.SimulationError("dco_b00_f255.sp stopped at 2.6e-10 s before 2e-09 s")
        return settled(environment, folder, codes, history, budget, loaded, timing, residual)

    monkeypatch.setattr(dco_runs, "simulate", simulate)
    found = dco_table.model_table({}, tmp_path, target=4e9)
    assert [(code, timing) for code, timing, _ in calls if code == (0, 255)] == [
        ((0, 255), dco_runs.ANCHOR_TIMING), ((0, 255), dco_runs.BENCH_TIMING)]
    assert (0, 255) in found.table


def test_model_table_stops_on_a_ring_that_does_not_oscillate(monkeypatch, tmp_path):
    def simulate(*args, **kwargs):
        raise dco_measure.RingStopped("band 31 fine 255: the ring does not oscillate")
    monkeypatch.setattr(dco_runs, "simulate", simulate)
    with pytest.raises(dco_measure.RingStopped):
        dco_table.model_table({}, tmp_path, target=4e9)


def test_model_table_refuses_a_target_out_of_reach(monkeypatch, tmp_path):
    monkeypatch.setattr(dco_runs, "simulate", fake_simulate(lambda band, fine: synthetic_frequency(band, fine) / 3, []))
    with pytest.raises(MeasurementError, match="holds"):
        dco_table.model_table({}, tmp_path, target=4e9)


# Runs

def fake_runs(monkeypatch, frequency_of, residuals=()):
    """Stand in for the simulator under run_code and record each deck it writes.

    Each run settles at frequency_of(deck) with the next of residuals still to come, or
    residuals(deck) where it is a function. An exception among them refuses that run.
    """
    decks = []
    residual_of = residuals if callable(residuals) else None
    residuals = [] if residual_of else list(residuals)

    def write_deck(environment, folder, band, fine, stop, step, state=None, loaded=False, largest_step=None,
                   layout=None, levels=None, supply_step=None, change=None):
        decks.append({"code": (band, fine), "stop": stop, "step": step, "largest": largest_step, "state": state,
                      "vdd": environment.get("vdd")})
        return pathlib.Path(folder) / f"dco_b{band:02d}_f{fine:03d}.sp"

    def measure(time, columns, vdd, start=0.0, cycles=1, clock=False):
        if residual_of:
            residual = residual_of(decks[-1])
        else:
            residual = residuals.pop(0) if residuals else 0.0
        if isinstance(residual, Exception):
            raise residual
        return {"frequency": frequency_of(decks[-1]), "moved_ppm": 0.0, "residual_ppm": residual, "swing": 0.3}

    def read_state(log_text, code, nodes, bias_nets=()):
        return dco_deck.RingState(tuple(code), {node: 0.5 for node in nodes}, {net: 0.4 for net in bias_nets} or None)

    monkeypatch.setattr(dco_deck, "write_deck", write_deck)
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, stop=None: "")
    monkeypatch.setattr(dco_measure, "read_waveforms", lambda path: (np.arange(2.0), np.zeros((2, 17))))
    monkeypatch.setattr(dco_deck, "read_state", read_state)
    monkeypatch.setattr(dco_measure, "measure", measure)
    monkeypatch.setattr(dco_measure, "settling_time", lambda *args, **kwargs: 1e-9)
    return decks


LAYOUT = dco_deck.RingLayout(
    list(dco_deck.RING_NODES) + ["xdco.xstage0.ntail", "xdco.xstage0.pmirror", "xdco.xstage0.tail"], {}, [], ["nbias"])


def test_cold_start_runs_coarsely_and_then_on_the_step_of_its_period(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, lambda deck: 5.8e9)
    budget = dco_runs.RunBudget()
    result = dco_runs.run_code({"vdd": 0.7}, tmp_path, (31, 255), [], budget, layout=LAYOUT)
    print([(deck["step"] / PS, deck["state"] is None) for deck in decks])
    assert len(decks) == budget.used == 2
    assert decks[0]["state"] is None and decks[0]["step"] == pytest.approx(dco_runs.COLD_PERIOD / 40)
    assert decks[1]["state"] is not None and decks[1]["step"] == pytest.approx(1 / 5.8e9 / dco_runs.STEPS_PER_CYCLE)
    assert result["step_period"] == pytest.approx(1 / 5.8e9) and result["runs"] == 2


def test_cold_start_does_not_count_against_the_attempts(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, lambda deck: 5.8e9, residuals=[0.0, 30.0, 20.0, 4.0])
    result = dco_runs.run_code({"vdd": 0.7}, tmp_path, (31, 255), [], dco_runs.RunBudget(), layout=LAYOUT)
    assert len(decks) == 1 + dco_runs.ATTEMPTS
    assert result["residual_ppm"] == 4.0 and result["runs"] == 1 + dco_runs.ATTEMPTS

    # A cold start that never settles has its further attempts after the attempts of its own
    decks = fake_runs(monkeypatch, lambda deck: 5.8e9, residuals=[0.0] + [9.0] * 10)
    with pytest.raises(MeasurementError, match="not settled"):
        dco_runs.run_code({"vdd": 0.7}, tmp_path, (31, 255), [], dco_runs.RunBudget(), layout=LAYOUT)
    assert len(decks) == 1 + dco_runs.ATTEMPTS + dco_runs.FURTHER_ATTEMPTS


def test_anchor_cold_start_goes_on_once_over_long_windows(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, lambda deck: 5.8e9)
    result = dco_runs.run_code({"vdd": 0.7}, tmp_path, (31, 255), [], dco_runs.RunBudget(),
                               timing=dco_runs.ANCHOR_TIMING, layout=LAYOUT, residual=dco_runs.COARSE_RESIDUAL_PPM)
    assert len(decks) == result["runs"] == 2
    assert decks[0]["step"] == pytest.approx(dco_runs.COLD_PERIOD / 40) and decks[0]["largest"] is None
    # The run that goes on settles and measures over FURTHER_WINDOW_CYCLES on a fortieth of the measured period
    period = 1 / 5.8e9
    cycles = dco_runs.FURTHER_WINDOW_CYCLES
    assert decks[1]["step"] == pytest.approx(period / 40) and decks[1]["state"].code == (31, 255)
    assert decks[1]["stop"] == pytest.approx((cycles + (2 * cycles + 0.6) * dco_runs.STOP_MARGIN) * period, rel=1e-3)
    assert result["step_period"] == pytest.approx(period)

    # A later anchor takes a fortieth of its expected period, and of its measured period when it goes on
    first = dict(history_entry((31, 255), 5.8e9), step_period=1 / 5.7e9)
    decks = fake_runs(monkeypatch, lambda deck: 3.2e9, residuals=[80.0, 1.0])
    later = dco_runs.run_code({"vdd": 0.7}, tmp_path, (16, 255), [first], dco_runs.RunBudget(),
                              timing=dco_runs.ANCHOR_TIMING, layout=LAYOUT, residual=dco_runs.COARSE_RESIDUAL_PPM)
    expected = dco_runs.start_of((16, 255), [first]).period
    assert expected != pytest.approx(dco_runs.step_period((16, 255), [first]), rel=1e-3)
    assert [deck["step"] for deck in decks] == [pytest.approx(expected / 40), pytest.approx(1 / 3.2e9 / 40)]
    assert later["step_period"] == pytest.approx(1 / 3.2e9)


def test_model_runs_take_the_lanes_step(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, lambda deck: 4.0e9)
    history = [history_entry((20, 0), 3.96e9)]
    dco_runs.run_code({"vdd": 0.7}, tmp_path, (20, 40), history, dco_runs.RunBudget(), timing=dco_runs.MODEL_TIMING,
                      layout=LAYOUT)
    assert [(deck["step"], deck["largest"]) for deck in decks] == [(dco_runs.LANE_STEP, lane_deck.TMAX)]


def test_a_run_can_lengthen_its_allowance(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, lambda deck: 4.0e9, residuals=[8.0, 1.0])
    entry = history_entry((20, 63), 4.0e9)
    dco_runs.run_code({"vdd": 0.705}, tmp_path, (20, 63), [entry], dco_runs.RunBudget(), layout=LAYOUT,
                      allowance=dco.SUPPLY_CYCLES)
    first, second = decks
    period = 1 / 4.0e9
    assert first["stop"] == pytest.approx((dco.SUPPLY_CYCLES + 2.6 * dco_runs.STOP_MARGIN) * period, rel=1e-3)
    # The run that goes on takes the short allowance of the same code
    assert second["stop"] == pytest.approx((dco_runs.SAME_CYCLES + 2.6 * dco_runs.STOP_MARGIN) * period, rel=1e-3)


# Settling rule

def run_near(monkeypatch, tmp_path, residuals, residual=dco_runs.RESIDUAL_PPM, frequency_of=lambda deck: 4.0e9):
    """Run band 20 fine 63 from a settled neighbour on fake runs; return the result, the decks and the budget."""
    decks = fake_runs(monkeypatch, frequency_of, residuals)
    budget = dco_runs.RunBudget()
    result = dco_runs.run_code({"vdd": 0.7}, tmp_path, (20, 63), [history_entry((20, 64), 4.0e9)], budget,
                               layout=LAYOUT, residual=residual)
    return result, decks, budget


def test_a_settled_first_run_takes_exactly_one_run(monkeypatch, tmp_path):
    for first in (0.0, 1.0, float(dco_runs.RESIDUAL_PPM)):
        result, decks, budget = run_near(monkeypatch, tmp_path, [first, 0.0])
        print(f"{first} ppm to come: {len(decks)} runs")
        assert len(decks) == budget.used == result["runs"] == 1
        assert result["residual_ppm"] == first


def test_a_run_that_settles_on_its_second_attempt_takes_two_runs(monkeypatch, tmp_path):
    result, decks, budget = run_near(monkeypatch, tmp_path, [dco_runs.RESIDUAL_PPM + 0.1, 1.0, 0.0])
    assert len(decks) == budget.used == result["runs"] == 2
    assert result["residual_ppm"] == 1.0
    assert decks[1]["state"].code == (20, 63)


def test_a_run_outside_its_residual_after_its_attempts_goes_on(monkeypatch, tmp_path, capsys):
    result, decks, budget = run_near(monkeypatch, tmp_path, [30.0, 20.0, 9.0, 2.0])
    assert len(decks) == budget.used == result["runs"] == dco_runs.ATTEMPTS + 1
    assert result["residual_ppm"] == 2.0
    assert "band 20 fine 63 is 9.0 ppm outside 5 ppm after 3 runs, going on" in capsys.readouterr().out


@pytest.mark.parametrize("residual, left, allowed", [
    (dco_runs.RESIDUAL_PPM, 9.0, "9.0 ppm from the settled frequency, 5 ppm allowed"),
    (dco_runs.COARSE_RESIDUAL_PPM, 60.0, "60.0 ppm from the settled frequency, 50 ppm allowed"),
    (dco_runs.MODEL_RESIDUAL_PPM, float("nan"), "nan ppm from the settled frequency, 25 ppm allowed"),
])
def test_a_run_that_never_settles_fails_and_says_why(monkeypatch, tmp_path, residual, left, allowed):
    runs = dco_runs.ATTEMPTS + dco_runs.FURTHER_ATTEMPTS
    with pytest.raises(MeasurementError) as refusal:
        run_near(monkeypatch, tmp_path, [left] * runs + [0.0], residual)
    print(refusal.value)
    assert str(refusal.value) == f"band 20 fine 63 has not settled after {runs} runs: its last window may lie {allowed}"


def test_a_further_attempt_measures_over_longer_windows(monkeypatch, tmp_path):
    seen = []
    decks = fake_runs(monkeypatch, lambda deck: 4.0e9, [9.0] * dco_runs.ATTEMPTS + [1.0])
    measure = dco_measure.measure

    def recording(time, columns, vdd, start=0.0, cycles=1, clock=False):
        seen.append(cycles)
        return measure(time, columns, vdd, start, cycles, clock)

    monkeypatch.setattr(dco_measure, "measure", recording)
    result = dco_runs.run_code({"vdd": 0.7}, tmp_path, (20, 63), [history_entry((20, 64), 4.0e9)], dco_runs.RunBudget(),
                               layout=LAYOUT)
    print(f"window cycles {seen}")
    assert seen == [dco_measure.WINDOW_CYCLES] * dco_runs.ATTEMPTS + [dco_runs.FURTHER_WINDOW_CYCLES]
    assert result["residual_ppm"] == 1.0
    period, further = 1 / 4.0e9, dco_runs.FURTHER_WINDOW_CYCLES
    assert decks[-2]["stop"] == pytest.approx((dco_runs.SAME_CYCLES + 2.6 * dco_runs.STOP_MARGIN) * period, rel=1e-3)
    assert decks[-1]["stop"] == pytest.approx(
        (further + (2 * further + 0.6) * dco_runs.STOP_MARGIN) * period, rel=1e-3)


def test_a_run_that_never_settles_takes_its_further_attempts_and_no_more(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, lambda deck: 4.0e9, [9.0] * 10)
    budget = dco_runs.RunBudget()
    with pytest.raises(MeasurementError, match="not settled"):
        dco_runs.run_code({"vdd": 0.7}, tmp_path, (20, 63), [history_entry((20, 64), 4.0e9)], budget, layout=LAYOUT)
    assert len(decks) == budget.used == dco_runs.ATTEMPTS + dco_runs.FURTHER_ATTEMPTS
    assert all(deck["state"].code == (20, 63) for deck in decks[1:])


def test_a_refused_run_fails_on_its_last_attempt_as_before(monkeypatch, tmp_path):
    moving = MeasurementError("still moving: the last two windows differ by +146 ppm")
    with pytest.raises(MeasurementError, match="band 20 fine 63: still moving") as refusal:
        run_near(monkeypatch, tmp_path, [moving] * 10)
    assert "not settled" not in str(refusal.value)
    _, decks, _ = run_near(monkeypatch, tmp_path, [moving, moving, 1.0])
    assert len(decks) == dco_runs.ATTEMPTS

    # A refusal on a further attempt fails at once
    decks = fake_runs(monkeypatch, lambda deck: 4.0e9, [9.0] * dco_runs.ATTEMPTS + [moving, 0.0])
    with pytest.raises(MeasurementError, match="still moving"):
        dco_runs.run_code({"vdd": 0.7}, tmp_path, (20, 63), [history_entry((20, 64), 4.0e9)], dco_runs.RunBudget(),
                          layout=LAYOUT)
    assert len(decks) == dco_runs.ATTEMPTS + 1


def test_a_stopped_ring_fails_at_once(monkeypatch, tmp_path):
    with pytest.raises(dco_measure.RingStopped, match="band 20 fine 63"):
        run_near(monkeypatch, tmp_path, [dco_measure.RingStopped("the ring does not oscillate"), 0.0])


# Cold start

def drifting_columns(start, stop, settled, drift_ppm, time_constant, step=1 * PS):
    """Columns of a run from start to stop of a ring whose frequency rises to settled as exp(-t / time_constant)."""
    time = np.arange(0.0, stop, step)
    frequency = settled * (1 - drift_ppm * 1e-6 * np.exp(-(start + time) / time_constant))
    ring = ring_columns(time, None, 0.3, phase=chirp_phase(time, frequency))
    return time, np.column_stack([np.zeros((time.size, 8)), ring, np.zeros(time.size)])


def drifting_runs(monkeypatch, settled, drift_ppm, time_constant):
    """Run the real measurement on a drifting ring that each run continues; return the decks."""
    decks = []

    def write_deck(environment, folder, band, fine, stop, step, state=None, loaded=False, largest_step=None,
                   layout=None, levels=None, supply_step=None, change=None):
        decks.append({"code": (band, fine), "stop": stop, "state": state})
        return pathlib.Path(folder) / f"dco_b{band:02d}_f{fine:03d}.sp"

    def read_waveforms(path):
        start = sum(deck["stop"] for deck in decks[:-1])
        return drifting_columns(start, decks[-1]["stop"], settled, drift_ppm, time_constant)

    def read_state(log_text, code, nodes, bias_nets=()):
        return dco_deck.RingState(tuple(code), {node: 0.5 for node in nodes})

    monkeypatch.setattr(dco_deck, "write_deck", write_deck)
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, stop=None: "")
    monkeypatch.setattr(dco_measure, "read_waveforms", read_waveforms)
    monkeypatch.setattr(dco_deck, "read_state", read_state)
    return decks


def test_a_cold_start_takes_a_long_run_that_sees_a_slow_drift(monkeypatch, tmp_path):
    # The ring creeps up 1000 ppm over 100 ns, which one-cycle windows read as about 2 ppm a window
    settled, drift_ppm, time_constant = 5e9, 1000.0, 100e-9
    decks = drifting_runs(monkeypatch, settled, drift_ppm, time_constant)
    with pytest.raises(MeasurementError, match="has not settled") as refusal:
        dco_runs.run_code({"vdd": 0.7}, tmp_path, (31, 255), [], dco_runs.RunBudget(), layout=LAYOUT)
    print(refusal.value)
    runs = 1 + dco_runs.ATTEMPTS + dco_runs.FURTHER_ATTEMPTS
    assert len(decks) == runs
    cycles = dco_runs.FURTHER_WINDOW_CYCLES
    assert all(deck["stop"] * settled > cycles + 2 * cycles * dco_runs.STOP_MARGIN for deck in decks[1:])

    # The short run that once followed the cold start reads within RESIDUAL_PPM, 950 ppm from the settled ring
    period = 1 / settled
    stop = (dco_runs.NEAR_CYCLES + (2 * dco_measure.WINDOW_CYCLES + 0.6) * dco_runs.STOP_MARGIN) * period
    time, columns = drifting_columns(decks[0]["stop"], stop, settled, drift_ppm, time_constant)
    short = dco_measure.measure(time, columns, 0.7, start=dco_runs.NEAR_CYCLES * period)
    error_ppm = (short["frequency"] / settled - 1) * 1e6
    print(f"short run: {short['residual_ppm']:.2f} ppm to come, {error_ppm:+.0f} ppm from the settled ring")
    assert short["residual_ppm"] <= dco_runs.RESIDUAL_PPM
    assert -1000 < error_ppm < -900


def test_a_cold_start_that_settles_is_taken_from_its_long_run(monkeypatch, tmp_path):
    settled = 5e9
    decks = drifting_runs(monkeypatch, settled, 1000.0, 1e-9)
    result = dco_runs.run_code({"vdd": 0.7}, tmp_path, (31, 255), [], dco_runs.RunBudget(), layout=LAYOUT)
    print(f"{result['runs']} runs, {result['residual_ppm']:.2f} ppm to come, "
          f"{(result['frequency'] / settled - 1) * 1e6:+.2f} ppm from the settled ring")
    assert len(decks) == result["runs"] == 2
    assert decks[1]["state"].code == (31, 255)
    assert result["residual_ppm"] <= dco_runs.RESIDUAL_PPM
    assert result["frequency"] == pytest.approx(settled, abs=2e-6 * settled)


def test_only_settled_runs_reach_the_fine_steps(monkeypatch, tmp_path):
    # Each unsettled run reads 500 ppm fast, which would move every fine step
    count = {}

    def residual_of(deck):
        count[deck["code"]] = count.get(deck["code"], 0) + 1
        return 9.0 if deck["code"] == (31, 128) and count[deck["code"]] <= dco_runs.ATTEMPTS else 0.0

    def frequency_of(deck):
        unsettled = deck["code"] == (31, 128) and count[deck["code"]] <= dco_runs.ATTEMPTS
        return synthetic_frequency(*deck["code"]) * (1.0005 if unsettled else 1.0)

    monkeypatch.setattr(dco_deck, "ring_layout", lambda environment: LAYOUT)
    fake_runs(monkeypatch, frequency_of, residual_of)
    frequency = dco.fine_step_sweep({"vdd": 0.7}, tmp_path, [], dco_runs.RunBudget())
    assert count[(31, 128)] == dco_runs.ATTEMPTS + 1
    assert frequency[(31, 128)] == synthetic_frequency(31, 128)
    assert dco.fine_steps(frequency, 31)[(127, 128)] == pytest.approx(2e-4, rel=1e-9)


def model_runs(monkeypatch, residual_of, unsettled_factor=1.0):
    """Fake every run of the model table; a run outside its tolerance reads unsettled_factor fast."""
    count = {}

    def residual(deck):
        count[deck["code"]] = count.get(deck["code"], 0) + 1
        deck["residual"] = residual_of(deck, count[deck["code"]])
        return deck["residual"]

    def frequency_of(deck):
        tolerance = dco_runs.MODEL_RESIDUAL_PPM if deck["largest"] == lane_deck.TMAX else dco_runs.COARSE_RESIDUAL_PPM
        return synthetic_frequency(*deck["code"]) * (unsettled_factor if deck["residual"] > tolerance else 1.0)

    monkeypatch.setattr(dco_deck, "ring_layout", lambda environment: LAYOUT)
    return fake_runs(monkeypatch, frequency_of, residual), count


def test_model_table_takes_no_anchor_outside_its_tolerance(monkeypatch, tmp_path, capsys):
    # Band 31 fine 255 stays 60 ppm short on the coarse step, and every other anchor is 40 ppm short
    coarse = dco_runs.ATTEMPTS + dco_runs.FURTHER_ATTEMPTS

    def residual_of(deck, number):
        if deck["largest"] == lane_deck.TMAX:
            return 1.0
        if deck["code"] == (31, 255):
            return 60.0 if number <= coarse else 1.0
        return 40.0

    decks, count = model_runs(monkeypatch, residual_of, unsettled_factor=1.002)
    found = dco_table.model_table({"vdd": 0.7}, tmp_path, target=4e9)
    print(count)
    assert found.table[(31, 255)] == synthetic_frequency(31, 255)
    # Its coarse runs, then a cold start and one run on the bench's step
    assert count[(31, 255)] == coarse + 2
    anchor_runs = [deck["code"] for deck in decks if deck["largest"] != lane_deck.TMAX and deck["code"] != (31, 255)]
    assert sorted(anchor_runs) == sorted({(31, 0), (16, 0), (16, 255), (0, 0), (0, 255)})
    assert all(deck["residual"] <= dco_runs.MODEL_RESIDUAL_PPM for deck in decks if deck["largest"] == lane_deck.TMAX)
    assert (f"model: band 31 fine 255 has not settled after {coarse} runs: its last window may lie 60.0 ppm from "
            "the settled frequency, 50 ppm allowed; band 31 fine 255 runs again on the bench's step") in capsys.readouterr().out


def test_model_table_refuses_a_point_outside_the_models_tolerance(monkeypatch, tmp_path):
    # 30 ppm would pass as an anchor but not as a point of the target band
    model_runs(monkeypatch, lambda deck, number: 30.0)
    with pytest.raises(MeasurementError, match="30.0 ppm from the settled frequency, 25 ppm allowed"):
        dco_table.model_table({"vdd": 0.7}, tmp_path, target=4e9)


def sweep_residuals(monkeypatch, band_law=1.03):
    calls = []

    def simulate(environment, folder, codes, history=None, budget=None, loaded=False, timing=dco_runs.BENCH_TIMING,
                 residual=dco_runs.RESIDUAL_PPM, **start):
        results = []
        for code in codes:
            calls.append((tuple(code), residual))
            result = history_entry(tuple(code), 2.5e9 * band_law ** code[0] * 1.0002 ** code[1])
            history.append(result)
            results.append(result)
        return results

    monkeypatch.setattr(dco_runs, "simulate", simulate)
    return calls


def test_sweep_holds_only_the_fine_step_codes_to_the_tight_residual(monkeypatch, tmp_path):
    calls = sweep_residuals(monkeypatch)
    band, frequency = dco.sweep({}, tmp_path, [], dco_runs.RunBudget())
    print(band, calls)
    tight = {code for code, residual in calls if residual == dco_runs.RESIDUAL_PPM}
    assert band == 15
    assert tight == set(dco.step_codes(31) + dco.step_codes(15))
    assert {code for code, residual in calls if residual == dco_runs.COARSE_RESIDUAL_PPM} >= {
        (30, 255), (0, 255), (0, 0), (1, 0), (31, 0), (30, 0), (15, 0), (16, 0)}
    assert len(calls) == len(set(calls))
    assert set(dco.band_codes(band) + dco.step_codes(band) + dco.step_codes(31)) <= set(frequency)


# Scope

def test_scope_from_the_environment():
    assert dco.bench_scope({}) is None
    assert dco.bench_scope({"RX16_DCO_SCOPE": ""}) is None
    assert dco.bench_scope({"RX16_DCO_SCOPE": "fine-steps"}) == "fine-steps"
    assert dco.bench_scope({"RX16_DCO_SCOPE": "supply"}) == "supply"
    assert dco.bench_scope({"RX16_DCO_SCOPE": "clock"}) == "clock"
    for value in ("fine_steps", "Fine-steps", " fine-steps", "all", "Supply", "supply ", "Clock", "clocks"):
        with pytest.raises(MeasurementError, match="RX16_DCO_SCOPE"):
            dco.bench_scope({"RX16_DCO_SCOPE": value})


def test_a_bad_scope_fails_before_any_run(monkeypatch, capsys):
    def simulate(*args, **kwargs):
        raise AssertionError("the bench ran a code")

    monkeypatch.setattr(dco_runs, "simulate", simulate)
    monkeypatch.setenv("RX16_DCO_SCOPE", "fine")
    assert dco.main() == 1
    error = capsys.readouterr().err
    print(error)
    assert "RX16_DCO_SCOPE = 'fine'" in error and "'fine-steps' or 'supply' or 'clock'" in error


def scope_environment(monkeypatch, tmp_path):
    environment = {"corner": "tt", "dir": tmp_path, "vdd": 0.7}
    monkeypatch.setattr(ngspice, "environment", lambda: environment)
    return environment


def test_fine_steps_scope_runs_band_31_steps_and_both_ends(monkeypatch, tmp_path, capsys):
    scope_environment(monkeypatch, tmp_path)
    calls = []
    monkeypatch.setattr(dco_runs, "simulate", fake_simulate(synthetic_frequency, calls))
    monkeypatch.setattr(dco, "whole_bench", lambda *args: pytest.fail("the whole bench ran"))
    monkeypatch.setenv("RX16_DCO_SCOPE", "fine-steps")
    assert dco.main() == 0
    output = capsys.readouterr().out
    print(output)
    assert [code for code, _, _ in calls] == dco.step_codes(31)[::-1] + [(0, 0), (0, 0), (31, 255)]
    assert [residual for _, _, residual in calls] == [dco_runs.RESIDUAL_PPM] * 6 + [dco_runs.COARSE_RESIDUAL_PPM] + [
        dco_runs.RESIDUAL_PPM] * 2
    assert [timing for _, timing, _ in calls] == [dco_runs.BENCH_TIMING] * 7 + [dco_runs.REFERENCE_TIMING] * 2
    printed = ngspice.figures(output)
    assert list(printed) == ["fine_step_ppm", "f_min_ghz", "f_max_ghz", "cpu_s"]
    assert printed["fine_step_ppm"] == pytest.approx(200, rel=1e-5)
    assert printed["f_min_ghz"] == pytest.approx(2.5)
    assert printed["f_max_ghz"] == pytest.approx(synthetic_frequency(31, 255) / 1e9, rel=1e-5)
    assert "band 31 fine 254 to 255: +200.0 ppm" in output


@pytest.mark.parametrize("value", [None, ""])
def test_whole_bench_runs_without_a_scope(monkeypatch, tmp_path, capsys, value):
    scope_environment(monkeypatch, tmp_path)
    ran = []
    monkeypatch.setattr(dco, "whole_bench", lambda *args: ran.append("whole") or {"band_4ghz": 23.0})
    monkeypatch.setattr(dco, "fine_step_bench", lambda *args: ran.append("fine steps") or {})
    if value is None:
        monkeypatch.delenv("RX16_DCO_SCOPE", raising=False)
    else:
        monkeypatch.setenv("RX16_DCO_SCOPE", value)
    assert dco.main() == 0
    assert ran == ["whole"]
    assert "band_4ghz = 23" in capsys.readouterr().out


def supply_scope_runs(monkeypatch, tmp_path, frequency_of):
    """Run the supply scope on stated frequencies that move by 160 ppm/mV; return the calls and the output."""
    scope_environment(monkeypatch, tmp_path)
    calls = []

    def simulate(environment, folder, codes, history=None, budget=None, loaded=False, timing=dco_runs.BENCH_TIMING,
                 residual=dco_runs.RESIDUAL_PPM, **start):
        results = []
        for code in codes:
            calls.append((code, environment["vdd"], residual, start))
            budget.take()
            frequency = frequency_of(*code) * (1 + (environment["vdd"] - 0.7) * 0.16)
            result = history_entry(code, frequency)
            history.append(result)
            results.append(result)
        return results

    def supply_step_run(environment, folder, code, history, budget):
        calls.append((code, environment["vdd"], "step", history[-1]["code"]))
        return -2.5e-12

    monkeypatch.setattr(dco_runs, "simulate", simulate)
    monkeypatch.setattr(dco, "supply_step_run", supply_step_run)
    monkeypatch.setattr(dco, "whole_bench", lambda *args: pytest.fail("the whole bench ran"))
    monkeypatch.setattr(dco, "fine_step_bench", lambda *args: pytest.fail("the fine-steps scope ran"))
    monkeypatch.setenv("RX16_DCO_SCOPE", "supply")
    assert dco.main() == 0
    return calls


def test_supply_scope_finds_its_own_operating_code(monkeypatch, tmp_path, capsys):
    calls = supply_scope_runs(monkeypatch, tmp_path, synthetic_frequency)
    output = capsys.readouterr().out
    print(output)
    code = round(np.interp(4e9, [synthetic_frequency(15, 0), synthetic_frequency(15, 255)], [0, 255]))
    at_supply = [call for call in calls if call[1] == 0.7 and call[2] != "step"]
    # A cold start at band 31 fine 0, the band search, the band's top rail and the code, all at the corner's supply
    assert at_supply[0][0] == (31, 0)
    assert {(15, 0), (16, 0), (15, 255)} <= {call[0] for call in at_supply}
    assert at_supply[-1][0] == (15, code) and at_supply[-1][2] == dco_runs.RESIDUAL_PPM
    assert all(residual == dco_runs.COARSE_RESIDUAL_PPM for _, _, residual, _ in at_supply[:-1])
    moved = [call for call in calls if call[1] != 0.7 and call[2] != "step"]
    assert [(call[0], call[1]) for call in moved] == [((15, code), pytest.approx(0.695)),
                                                      ((15, code), pytest.approx(0.705))]
    assert all(call[3] == {"allowance": dco.SUPPLY_CYCLES} for call in moved)
    # The step starts from the code's settled run at the corner's supply
    assert calls[-1] == ((15, code), 0.7, "step", (15, code))
    printed = ngspice.figures(output)
    assert list(printed) == ["supply_band", "supply_fine", "supply_ppm_per_mv", "supply_step_phase_ps", "cpu_s"]
    assert printed["supply_step_phase_ps"] == pytest.approx(-2.5)
    assert printed["supply_band"] == 15 and printed["supply_fine"] == code
    assert printed["supply_ppm_per_mv"] == pytest.approx(160, rel=1e-3)


def test_supply_scope_moves_its_code_as_the_logic_does(monkeypatch, tmp_path, capsys):
    # Band 15 meets the target near fine 20, so the logic and the scope take band 14
    def frequency_of(band, fine):
        return synthetic_frequency(band, fine) * 4e9 / synthetic_frequency(15, 20)

    calls = supply_scope_runs(monkeypatch, tmp_path, frequency_of)
    output = capsys.readouterr().out
    print(output)
    assert "band 15 meets 4 GHz near fine 20, so the logic trains in band 14" in output
    printed = ngspice.figures(output)
    code = round(np.interp(4e9, [frequency_of(14, 0), frequency_of(14, 255)], [0, 255]))
    assert printed["supply_band"] == 14 and printed["supply_fine"] == code
    assert {(14, 0), (14, 255)} <= {call[0] for call in calls}


def fake_sweep(environment, folder, history, budget):
    for result in synthetic_results():
        history.append(dict(history_entry((result["band"], result["fine"]), result["frequency"])))
    return 16, {(result["band"], result["fine"]): result["frequency"] for result in synthetic_results()}


def test_whole_bench_takes_no_supply_or_clock_run(monkeypatch, tmp_path, capsys):
    print("whole bench: the table, the mid-run steps and the ends of the range, no stage gain and no clock run")
    stepped = []

    def step_run(environment, folder, band, before, after, history, budget, layout=None):
        stepped.append((band, before, after))
        static = synthetic_frequency(band, after) / synthetic_frequency(band, before) - 1
        return {"held": synthetic_frequency(band, before), "early": static * 0.9, "late": static}

    def range_ends(environment, history, budget, codes=()):
        assert not codes
        return [{"band": 0, "fine": 0, "frequency": 2.5e9 * 1.0013}]

    monkeypatch.setattr(dco, "sweep", fake_sweep)
    monkeypatch.setattr(dco, "step_run", step_run)
    monkeypatch.setattr(dco_deck, "ring_layout", lambda environment: LAYOUT)
    monkeypatch.setattr(dco, "stage_gains", lambda *args: pytest.fail("the whole bench took the stage gain"))
    monkeypatch.setattr(dco, "range_ends", range_ends)
    monkeypatch.setattr(dco_runs, "simulate", lambda *args, **kwargs: pytest.fail("the whole bench ran a clock run"))
    monkeypatch.setattr(dco, "supply_runs", lambda *args: pytest.fail("the whole bench moved the supply"))
    figures = dco.whole_bench({"dir": tmp_path, "vdd": 0.7}, [], dco_runs.RunBudget(), mid_run=True)
    output = capsys.readouterr().out
    print(output, figures)
    assert set(figures) == {"fine_step_ppm", "f_min_ghz", "f_max_ghz", "band_4ghz", "band_step_pct", "band_overlap",
                            "fine_step_early_wrong_sign"}
    assert figures["fine_step_early_wrong_sign"] == 0 and figures["band_4ghz"] == 16
    assert figures["f_min_ghz"] == pytest.approx(2.5 * 1.0013)
    assert stepped == [(16, before, after) for before, after in dco.step_pairs()]
    assert "band 16 fine 128 to 127 mid-run: -180.0 ppm within 2 ns, -200.0 ppm after 4 ns, static -200.0 ppm" in output
    assert "band 31 fine 128 to 127 mid-run" not in output


def test_whole_bench_without_the_steps_scope_runs_no_mid_run_step(monkeypatch, tmp_path):
    monkeypatch.setattr(dco, "sweep", fake_sweep)
    monkeypatch.setattr(dco, "step_run", lambda *args, **kwargs: pytest.fail("the whole bench stepped mid-run"))
    monkeypatch.setattr(dco, "range_ends", lambda *args, **kwargs: [{"band": 0, "fine": 0, "frequency": 2.5e9}])
    figures = dco.whole_bench({"dir": tmp_path, "vdd": 0.7}, [], dco_runs.RunBudget())
    assert "fine_step_early_wrong_sign" not in figures and figures["band_4ghz"] == 16


def test_clock_scope_takes_the_stage_gain_and_the_loaded_run(monkeypatch, tmp_path, capsys):
    calls = []

    def simulate(environment, folder, codes, history=None, budget=None, loaded=False, timing=dco_runs.BENCH_TIMING,
                 **options):
        calls.append((list(codes), loaded, timing))
        if loaded:
            return [clock_result(code=(16, 0), scale=1 + 5e-6)]
        return [dict(history_entry(code, synthetic_frequency(*code))) for code in codes]

    monkeypatch.setattr(dco, "sweep", fake_sweep)
    monkeypatch.setattr(dco, "stage_gains", lambda environment, folder, codes, history: {
        code: 1.9 - 0.1 * index for index, code in enumerate(codes)})
    monkeypatch.setattr(dco_runs, "simulate", simulate)
    monkeypatch.setattr(dco, "step_run", lambda *args, **kwargs: pytest.fail("the clock scope ran a mid-run step"))
    monkeypatch.setenv("RX16_DCO_SCOPE", "clock")
    scope_environment(monkeypatch, tmp_path)
    assert dco.main() == 0
    output = capsys.readouterr().out
    print(output)
    printed = ngspice.figures(output)
    assert list(printed) == ["band_4ghz", "stage_gain", "loaded_ring_ppm", "phase_error_ps", "duty_pct_min",
                             "duty_pct_max", "supply_ma", "ring_to_clk_ps", "cpu_s"]
    assert printed["stage_gain"] == pytest.approx(1.7)
    assert printed["loaded_ring_ppm"] == pytest.approx(5, rel=1e-3)
    assert calls == [([(16, 0)], False, dco_runs.REFERENCE_TIMING), ([(16, 0)], True, dco_runs.REFERENCE_TIMING)]


def fine_step_table(moved=None):
    moved = moved or {}
    codes = dco.step_codes(31) + [(0, 0)]
    return {code: synthetic_frequency(*code) * moved.get(code, 1.0) for code in codes}


# The ends of the range on the finer step read 1300 ppm faster than the table
ENDS = {(0, 0): 2.5e9 * 1.0013, (31, 255): synthetic_frequency(31, 255) * 1.0013}


def test_fine_step_figures_known_answer_and_either_sign():
    figures = dco.fine_step_figures(fine_step_table(), ENDS)
    assert figures == {"fine_step_ppm": pytest.approx(200, rel=1e-6), "f_min_ghz": pytest.approx(2.5 * 1.0013),
                       "f_max_ghz": pytest.approx(synthetic_frequency(31, 255) * 1.0013 / 1e9)}
    for code, factor in (((31, 64), 1.0006), ((31, 128), 0.999), ((31, 254), 0.9994), ((31, 63), 1.001)):
        assert dco.fine_step_figures(fine_step_table({code: factor}), ENDS)["fine_step_ppm"] > 700


def test_fine_step_figures_read_crossed_fine_bits():
    figures = dco.fine_step_figures(fine_step_table({(31, 64): 1.0002 ** 64}), ENDS)
    assert figures["fine_step_ppm"] == pytest.approx((1.0002 ** 65 - 1) * 1e6, rel=1e-6)
    assert figures["fine_step_ppm"] > 500


@pytest.mark.parametrize("code", [(0, 0), (31, 255), (31, 63)])
def test_fine_step_figures_refuse_a_missing_code(code):
    table, ends = fine_step_table(), dict(ENDS)
    del table[code]
    ends.pop(code, None)
    with pytest.raises(MeasurementError):
        dco.fine_step_figures(table, ends)


# Decks

def real_environment(tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(real_cells())
    return {"header": tmp_path / "header.sp", "netlist": netlist, "vdd": 0.7, "cwire": 0.15e-15, "cspread": 1.0}


def test_deck_holds_ring_bias_and_operating_point(tmp_path):
    print("DCO deck: ring .ic held, real bias, clock loads, 10 Gohm shunt and no fallback ahead of the tran")
    deck = dco_deck.write_deck(real_environment(tmp_path), tmp_path, 16, 128, 3e-9, 2.5e-12)
    text = deck.read_text()
    check_operating_point(text)
    assert text.count(".ic v(xclk.o") == dco_deck.PHASES // 2
    assert "xbias iref nclk nbias pbias vcm vdd vss bias" in text
    assert "Iref vdd iref 2e-05" in text
    assert "Rref vdd iref 5e+06" in text
    assert "Ndiode" not in text
    assert sum(int(line.split("m=")[1]) for line in text.splitlines() if line.startswith("Nload")) >= 8 * 5
    assert "tran 2.5e-12 3e-09 0 2.5e-12" in text
    assert text.count('echo "state ') == len(dco_deck.state_nodes(real_text()))
    assert text.count('echo "bias ') == len(dco_deck.ring_layout(real_environment(tmp_path)).bias)
    assert ".nodeset" not in text


def test_deck_from_a_state_and_with_the_lane_step(tmp_path):
    environment = real_environment(tmp_path)
    layout = dco_deck.ring_layout(environment)
    state = ring_state((16, 127), layout.plates, lambda node, plate: 0.0 if plate.is_on((16, 127)) else 0.6)
    text = dco_deck.write_deck(environment, tmp_path, 16, 128, 3e-9, dco_runs.LANE_STEP, state, largest_step=lane_deck.TMAX,
                               layout=layout, levels={}).read_text()
    check_operating_point(text)
    assert f"tran 1e-12 3e-09 0 {lane_deck.TMAX}" in text
    held = held_values([line for line in text.splitlines() if line.startswith(".ic")])
    assert held["xclk.o0p"] == pytest.approx(0.55) and held["xclk.xbuf0.tail"] == pytest.approx(0.19)
    # The code's static nets guess the operating point, and no net is both held and guessed
    guessed = held_values([line.replace(".nodeset", ".ic", 1) for line in text.splitlines()
                           if line.startswith(".nodeset")])
    assert len(guessed) == 4 * 8 * 4 and not set(guessed) & set(held)
    assert guessed["xclk.xdco.xstage2.fine7_bar"] == 0.0 and guessed["xclk.xdco.xstage2.fine6_bar"] == 0.7
    assert guessed["xclk.xdco.xstage2.fine0_bar"] == 0.7
    assert guessed["xclk.xdco.xstage2.fine7_set"] == 0.7 and guessed["xclk.xdco.xstage2.fine7_clear"] == 0.0
    assert guessed["xclk.xdco.xstage2.fine6_pass"] == 0.0 and guessed["xclk.xdco.xstage2.fine6_clear"] == 0.7


def test_layout_knows_the_static_and_bias_nets(tmp_path):
    layout = dco_deck.ring_layout(real_environment(tmp_path))
    assert layout.bias[:5] == ["iref", "nclk", "nbias", "pbias", "vcm"]
    assert "xbias.pref" in layout.bias and "xbias.oout" in layout.bias
    assert not set(layout.bias) & dco_deck.RAILS
    assert len(layout.static) == 4 * 8 * 4 and "xdco.xstage3.fine5_bar" in layout.static
    assert {"xdco.xstage3.fine5_set", "xdco.xstage3.fine5_clear", "xdco.xstage3.fine5_pass"} <= set(layout.static)
    assert not set(layout.static) & set(layout.nodes)


def test_static_levels_and_guesses():
    assert dco_deck.static_level("xdco.xstage0.fine7_bar", (3, 0b10000000), 0.7) == 0.0
    assert dco_deck.static_level("xdco.xstage0.fine6_bar", (3, 0b10000000), 0.7) == 0.7
    assert dco_deck.static_level("band2_bar", (0b00100, 0), 0.665) == 0.0
    # The fine drivers' set and pass nets follow the bit, the clear net its complement
    assert dco_deck.static_level("xdco.xstage0.fine7_set", (3, 0b10000000), 0.7) == 0.7
    assert dco_deck.static_level("xdco.xstage0.fine6_set", (3, 0b10000000), 0.7) == 0.0
    assert dco_deck.static_level("xdco.xstage0.fine7_pass", (3, 0b10000000), 0.7) == 0.7
    assert dco_deck.static_level("xdco.xstage0.fine7_clear", (3, 0b10000000), 0.7) == 0.0
    assert dco_deck.static_level("xdco.xstage0.fine6_clear", (3, 0b10000000), 0.7) == 0.7
    with pytest.raises(MeasurementError):
        dco_deck.static_level("xdco.xstage0.fine7_hold", (3, 0), 0.7)
    with pytest.raises(MeasurementError):
        dco_deck.static_level("xdco.xstage0.tail", (3, 0), 0.7)
    layout = dco_deck.RingLayout([], {}, ["xdco.xstage0.fine1_bar"], ["nbias"])
    state = dco_deck.RingState((20, 0), {}, {"nbias": 0.468})
    assert dco_deck.operating_guesses("xclk.", layout, (20, 2), 0.7, state) == {"xclk.xdco.xstage0.fine1_bar": 0.0,
                                                                          "nbias": 0.468}
    assert dco_deck.operating_guesses("xclk.", layout, (20, 0), 0.7) == {"xclk.xdco.xstage0.fine1_bar": 0.7}
    lines = dco_deck.guess_lines({f"n{index}": 0.1 * index for index in range(8)})
    assert lines == [".nodeset v(n0)=0.0000 v(n1)=0.1000 v(n2)=0.2000 v(n3)=0.3000 v(n4)=0.4000 v(n5)=0.5000",
                     ".nodeset v(n6)=0.6000 v(n7)=0.7000"]


def test_read_state_takes_the_bias_nets():
    log = "state o0p = 0.5771\nbias nbias = 0.4681\nbias xbias.pref = 3.4e-01\n"
    state = dco_deck.read_state(log, (20, 64), ["o0p"], ["nbias", "xbias.pref"])
    assert state == dco_deck.RingState((20, 64), {"o0p": 0.5771}, {"nbias": 0.4681, "xbias.pref": 0.34})
    assert dco_deck.read_state(log, (20, 64), ["o0p"]).bias is None
    assert dco_deck.bias_lines(["nbias"]) == ["let bias_value = v(nbias)[length(time) - 1]",
                                              'echo "bias nbias = $&bias_value"']
    with pytest.raises(MeasurementError, match="vcm"):
        dco_deck.read_state(log, (20, 64), ["o0p"], ["nbias", "vcm"])
    with pytest.raises(MeasurementError):
        dco_deck.read_state(log.replace("0.4681", "nan"), (20, 64), ["o0p"], ["nbias"])
    # A scaled state keeps its bias nets
    state = dco_deck.RingState((20, 64), dict.fromkeys(dco_deck.RING_NODES, 0.5), {"nbias": 0.47})
    assert dco_runs.scaled(state, 1.1).bias == {"nbias": 0.47}


def test_loaded_deck_carries_the_lane_loads(tmp_path):
    text = dco_deck.write_deck(real_environment(tmp_path), tmp_path, 16, 128, 3e-9, 2.5e-12, loaded=True).read_text()
    check_operating_point(text)
    assert "Nload" not in text
    assert sum(line.startswith("xs") and line.split()[-1] == "sampler" for line in text.splitlines()) == 8
    assert any(line.split()[-1:] == ["div2"] for line in text.splitlines())
    assert any(line.split()[-1:] == ["demux2"] for line in text.splitlines())
    assert ".ic v(d0)=0.7 v(db0)=0" in text


def test_control_sources_bit_order():
    lines = dco_deck.control_sources(0b10010, 0b00000011, 0.7)
    assert lines[0] == "Vband4 band4 vss 0.7"
    assert lines[1] == "Vband3 band3 vss 0"
    assert lines[-1] == "Vfine0 fine0 vss 0.7"
    assert lines[-3] == "Vfine2 fine2 vss 0"
    with pytest.raises(MeasurementError):
        dco_deck.control_sources(32, 0, 0.7)


def test_budget_counts_transients():
    budget = dco_runs.RunBudget(limit=2)
    assert budget.take() == 1 and budget.take() == 2
    with pytest.raises(MeasurementError, match="more than 2"):
        budget.take()


# Stage gain

CASES = ROOT / "tests" / "cases"


def gain_environment(tmp_path, cells):
    header = tmp_path / "header.spice"
    header.write_text("* stand-in corner\n")
    return {"header": header, "netlist": cells, "vdd": 0.7}


def test_stage_gains_read_a_known_gain_at_each_code(tmp_path):
    codes = [(16, 0), (0, 0)]
    gains = dco.stage_gains(gain_environment(tmp_path, CASES / "stage_gain_cells.sp"), tmp_path, codes)
    print(f"stage gains {gains}")
    assert gains[(16, 0)] == pytest.approx(5.0, rel=1e-3)
    assert gains[(0, 0)] == pytest.approx(2.5, rel=1e-3)
    for order in (codes, codes[::-1]):
        assert dco_measure.worst([gains[code] for code in order], largest=False) == pytest.approx(2.5, rel=1e-3)


def test_stage_gain_deck_loads_the_stage_as_the_ring_does(tmp_path):
    environment = gain_environment(tmp_path, CASES / "stage_gain_cells.sp")
    lines = dco.stage_gain_deck(environment, tmp_path, [(20, 63)]).read_text().splitlines()
    assert lines[0] == "DCO stage gain"
    assert "set num_threads=1" in lines
    assert any(line.startswith("xnext_0 outp_0 outn_0 ") and line.endswith(" dco_stage") for line in lines)
    assert "xbuffer_0 outp_0 outn_0 bufp_0 bufn_0 nclk vdd vss clk_buf" in lines
    assert "xinverse_0 outn_0 outp_0 invp_0 invn_0 nclk vdd vss clk_buf" in lines
    assert "Vband2_0 band2_0 vss 0.7" in lines and "Vband0_0 band0_0 vss 0" in lines
    assert "Vfine5_0 fine5_0 vss 0.7" in lines and "Vfine6_0 fine6_0 vss 0" in lines


def test_stage_gains_refuse_a_missing_cell(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "stage_gain_cells.sp").read_text().split(".subckt clk_buf")[0])
    with pytest.raises((MeasurementError, ngspice.SimulationError)):
        dco.stage_gains(gain_environment(tmp_path, cells), tmp_path, [(0, 0)])


def test_stage_gain_guesses_copy_the_ring_run_at_each_code(tmp_path):
    environment = real_environment(tmp_path)
    nodes = {node: 0.45 + (0.05 if node.endswith("p") else -0.05) for node in dco_deck.RING_NODES}
    nodes.update({"xdco.xstage0.tail": 0.2, "xdco.xstage0.plate_fine7_set_p": 0.01, "xdco.xstage1.tail": 0.3,
                  "xbuf0.tail": 0.155, "buf0p": 0.40, "buf0n": 0.50})
    run = {"code": (20, 63), "state": dco_deck.RingState((20, 63), nodes, {"nbias": 0.468})}
    loaded = {"code": (20, 63), "loaded": True, "state": dco_deck.RingState((20, 63), {}, {"nbias": 0.9})}
    guesses = dco.stage_gain_guesses(environment, [(0, 0), (20, 63)], [run, loaded])
    print(sorted(guesses))
    assert guesses["nbias"] == 0.468
    assert guesses["common_1"] == guesses["outn_1"] == pytest.approx(0.45)
    assert guesses["bufp_1"] == guesses["invn_1"] == pytest.approx(0.45)
    for instance in ("xreference_1", "xstage_1", "xnext_1"):
        assert guesses[f"{instance}.tail"] == 0.2 and guesses[f"{instance}.plate_fine7_set_p"] == 0.01
        assert guesses[f"{instance}.fine6_bar"] == 0.7 and guesses[f"{instance}.fine5_bar"] == 0.0
    assert guesses["xbuffer_1.tail"] == guesses["xinverse_1.tail"] == 0.155
    assert not any(name.endswith("_0") or "_0." in name for name in guesses)
    lines = dco.stage_gain_deck(environment, tmp_path, [(0, 0), (20, 63)], guesses).read_text().splitlines()
    assert any(line.startswith(".nodeset ") and "v(xstage_1.tail)=0.2000" in line for line in lines)
    assert max(index for index, line in enumerate(lines) if line.startswith(".nodeset")) < lines.index(".control")


@pytest.mark.parametrize("case, message", [
    ("stage_gain_log_missing.txt", "no gain"),
    ("stage_gain_log_garbled.txt", "no gain"),
    ("stage_gain_log_unbalanced.txt", "off balance"),
])
def test_read_stage_gains_refuse_a_bad_log(case, message):
    with pytest.raises(MeasurementError, match=message):
        dco.read_stage_gains((CASES / case).read_text(), [(20, 63), (0, 0)])


# Supply sensitivity

def test_supply_sensitivity_known_move_and_sign():
    low, high = 4.0e9, 4.0e9 * (1 + 1620e-6)
    middle = (low + high) / 2
    value = dco.supply_sensitivity((0.695, low), (0.705, high))
    print(f"{value:.3f} ppm/mV")
    assert value == pytest.approx((high - low) / middle * 1e6 / 10, rel=1e-9)
    assert value == pytest.approx(161.9, abs=0.1)
    assert dco.supply_sensitivity((0.695, high), (0.705, low)) == pytest.approx(-value, rel=1e-9)
    assert dco.supply_sensitivity((0.690, low), (0.710, high)) == pytest.approx(value / 2, rel=1e-9)


@pytest.mark.parametrize("low, high", [
    ((0.705, 4.0e9), (0.695, 4.1e9)),
    ((0.7, 4.0e9), (0.7, 4.1e9)),
    ((0.695, float("nan")), (0.705, 4.1e9)),
    ((0.695, 0.0), (0.705, 4.1e9)),
])
def test_supply_sensitivity_refuses_garbled_runs(low, high):
    with pytest.raises(MeasurementError):
        dco.supply_sensitivity(low, high)


def test_supply_runs_move_ring_and_bias_together(tmp_path, monkeypatch):
    seen = []

    def fake_simulate(environment, folder, codes, history=None, budget=None, **options):
        seen.append((environment["vdd"], pathlib.Path(folder).name, list(codes), len(history)))
        assert options == {"residual": dco_runs.RESIDUAL_PPM, "allowance": dco.SUPPLY_CYCLES}
        history.append({"frequency": 0.0})
        return [{"frequency": 4e9 * (1 + (environment["vdd"] - 0.7) * 0.16), "residual_ppm": 1.0}]

    monkeypatch.setattr(dco_runs, "simulate", fake_simulate)
    history = [{"frequency": 4e9}]
    low, high = dco.supply_runs({"vdd": 0.7}, tmp_path, (20, 63), history, dco_runs.RunBudget())
    assert [entry[0] for entry in seen] == pytest.approx([0.695, 0.705])
    assert [entry[1] for entry in seen] == ["supply_695mv", "supply_705mv"]
    assert all(entry[2] == [(20, 63)] and entry[3] == 1 for entry in seen)
    assert len(history) == 1
    assert low[0] < high[0] and low[1] < high[1]


# Settling time

def settling_sequences(sign, stop=8e-9, rate=1e-9):
    time = time_axis(stop=stop, step=0.2 * PS)
    frequency = 4e9 * (1 + sign * 0.02 * np.exp(-time / rate))
    return dco_measure.ring_sequences(time, ring_columns(time, None, 0.2, phase=chirp_phase(time, frequency)))


def test_settling_time_known_answer_either_way():
    # Windows either side of t move by 0.02 T / rate exp(-t / rate), which falls to 100 ppm at
    # rate ln(50), and the later window of that pair ends one to two periods on
    period = 250 * PS
    crossing = 1e-9 * math.log(0.02 * period / 1e-9 / 100e-6)
    for sign in (1, -1):
        value = dco_measure.settling_time(settling_sequences(sign), least=8)
        print(f"sign {sign:+d}: settled after {value * 1e9:.3f} ns, moves reach 100 ppm at {crossing * 1e9:.3f} ns")
        assert crossing + 0.9 * period <= value <= crossing + 2.1 * period


def test_settling_time_refuses_a_ring_still_moving():
    with pytest.raises(MeasurementError, match="still moving"):
        dco_measure.settling_time(settling_sequences(1, stop=3e-9), least=8)


@pytest.mark.parametrize("sequences", [
    [],
    [np.array([0.0, 250e-12])],
    [np.array([0, 250, 500, 450, 1000]) * PS],
])
def test_settling_time_refuses_garbled_edges(sequences):
    with pytest.raises(MeasurementError):
        dco_measure.settling_time(sequences)


def supply_decks(monkeypatch, residuals, frequencies):
    """Fake the runs under supply_runs: each run reads the next of frequencies."""
    monkeypatch.setattr(dco_deck, "ring_layout", lambda environment: LAYOUT)
    frequencies = list(frequencies)
    return fake_runs(monkeypatch, lambda deck: frequencies.pop(0), residuals)


def test_supply_runs_take_only_settled_runs(tmp_path, monkeypatch):
    # The high supply's first run is 9 ppm short and 0.1% fast, its second settled
    low, high = 4e9 * (1 - 0.005 * 0.16), 4e9 * (1 + 0.005 * 0.16)
    decks = supply_decks(monkeypatch, [1.0, 9.0, 1.0], [low, high * 1.001, high])
    pairs = dco.supply_runs({"vdd": 0.7}, tmp_path, (20, 63), [history_entry((20, 63), 4e9)], dco_runs.RunBudget())
    assert [deck["vdd"] for deck in decks] == pytest.approx([0.695, 0.705, 0.705])
    assert decks[2]["state"].code == (20, 63) and decks[2]["state"] is not decks[1]["state"]
    assert pairs == [(pytest.approx(0.695), low), (pytest.approx(0.705), high)]
    assert dco.supply_sensitivity(*pairs) == pytest.approx(160, rel=1e-3)


@pytest.mark.parametrize("unsettled", ["low", "high"])
def test_supply_runs_refuse_a_run_that_never_settles(tmp_path, monkeypatch, unsettled):
    runs = dco_runs.ATTEMPTS + dco_runs.FURTHER_ATTEMPTS
    residuals = [9.0] * runs + [0.0] if unsettled == "low" else [1.0] + [9.0] * runs + [0.0]
    decks = supply_decks(monkeypatch, residuals, [4e9] * (runs + 2))
    with pytest.raises(MeasurementError, match=f"band 20 fine 63 has not settled after {runs} runs.*5 ppm allowed"):
        dco.supply_runs({"vdd": 0.7}, tmp_path, (20, 63), [history_entry((20, 63), 4e9)], dco_runs.RunBudget())
    assert len(decks) == runs + (unsettled == "high")


# Supply step

def stepped_sequences(move_ppm, step_time=2e-9, stop=9.5e-9):
    """Ring sequences of a 4 GHz ring that runs move_ppm faster from step_time on."""
    time = time_axis(stop=stop, step=0.5 * PS)
    frequency = 4e9 * np.where(time >= step_time, 1 + move_ppm * 1e-6, 1.0)
    return dco_measure.ring_sequences(time, ring_columns(time, None, 0.2, phase=chirp_phase(time, frequency)))


def test_step_phase_known_answer_either_way():
    # A ring 1000 ppm fast for 6.5 ns runs 6.5 ns * 1000e-6 / (1 + 1000e-6) ahead of the held one
    for move in (1000, -1000):
        expected = -6.5e-9 * move * 1e-6 / (1 + move * 1e-6)
        value = dco_measure.step_phase(stepped_sequences(move), 2e-9, 4e9, 6.5e-9, least=8)
        print(f"{move:+d} ppm after the step: {value / PS:+.4f} ps, expected {expected / PS:+.4f} ps")
        assert value == pytest.approx(expected, abs=0.05 * PS)


def test_step_phase_is_zero_for_a_held_ring_and_grows_with_the_delay():
    held = dco_measure.step_phase(stepped_sequences(0), 2e-9, 4e9, 6.5e-9, least=8)
    half = dco_measure.step_phase(stepped_sequences(1000), 2e-9, 4e9, 3.25e-9, least=8)
    print(f"held ring {held / PS:+.4f} ps, 1000 ppm over 3.25 ns {half / PS:+.4f} ps")
    assert abs(held) < 0.02 * PS
    assert half == pytest.approx(-3.25e-9 * 1000e-6 / 1.001, abs=0.05 * PS)


@pytest.mark.parametrize("case", ["short", "late", "frequency", "delay", "order", "empty"])
def test_step_phase_refuses_missing_or_garbled_input(case):
    sequences, step_time, frequency, delay = stepped_sequences(1000), 2e-9, 4e9, 6.5e-9
    if case == "short":
        delay = 8e-9
    elif case == "late":
        step_time = 0.1e-9
    elif case == "frequency":
        frequency = float("nan")
    elif case == "delay":
        delay = -1e-9
    elif case == "order":
        sequences = [np.array([0, 250, 500, 450, 1000, 9000]) * PS]
    else:
        sequences = []
    with pytest.raises(MeasurementError):
        dco_measure.step_phase(sequences, step_time, frequency, delay, least=1 if case == "order" else 8)


def test_supply_step_deck_ramps_ring_and_bias_and_feeds_the_reference_from_vdd(tmp_path):
    environment = real_environment(tmp_path)
    deck = dco_deck.write_deck(environment, tmp_path, 16, 128, 12e-9, 2.5e-12, supply_step=(4e-9, 0.01))
    lines = deck.read_text().splitlines()
    print("supply lines:", [line for line in lines if line.startswith(("Vdd", "Vclock", "Iref", "Rref"))])
    assert deck.name == "dco_b16_f128_step.sp"
    assert "Vdd vdd vss pwl(0 0.7 4e-09 0.7 4.05e-09 0.71)" in lines
    assert "Vclock vclock vss pwl(0 0.7 4e-09 0.7 4.05e-09 0.71)" in lines
    assert ["Iref vdd iref 2e-05", "Rref vdd iref 5e+06"] == [line for line in lines if line.startswith(("Iref", "Rref"))]
    with pytest.raises(MeasurementError):
        dco_deck.supply_level(0.7, (0.0, 0.01))
    assert dco_deck.supply_level(0.7) == "0.7"


def test_run_deck_drops_the_bias_guesses_once_when_the_operating_point_fails(tmp_path, monkeypatch):
    written, runs = [], []

    def write_deck(environment, folder, band, fine, stop, step, state=None, loaded=False, largest_step=None,
                   layout=None, levels=None, supply_step=None, change=None):
        written.append(None if state is None else state.bias)
        return pathlib.Path(folder) / f"deck_{len(written)}.sp"

    def failing(message):
        def run(deck, folder, stop=None):
            runs.append(deck.name)
            if written[-1]:
                log = pathlib.Path(folder) / f"{deck.stem}.log"
                log.write_text(message)
                raise ngspice.SimulationError(f"ngspice exited 1 on {deck} (see {log})")
            return "reached = 1e-9"
        return run

    monkeypatch.setattr(dco_deck, "write_deck", write_deck)
    monkeypatch.setattr(ngspice, "run", failing("Warning: source stepping failed\nError: "
                                                 + dco_runs.NO_OPERATING_POINT + ".\n"))
    state = dco_deck.RingState((20, 63), {"o0p": 0.5}, {"nclk": 0.3})
    deck, log = dco_runs.run_deck({"vdd": 0.7}, tmp_path, (20, 63), 1e-9, 1e-12, state)
    print(f"decks written with bias guesses {written}, runs {runs}")
    assert written == [{"nclk": 0.3}, None] and deck.name == "deck_2.sp" and log == "reached = 1e-9"

    # Another failure with guesses stands, so a broken deck does not run twice
    written.clear()
    monkeypatch.setattr(ngspice, "run", failing("Error: no such vector\n"))
    with pytest.raises(ngspice.SimulationError):
        dco_runs.run_deck({"vdd": 0.7}, tmp_path, (20, 63), 1e-9, 1e-12, state)
    assert written == [{"nclk": 0.3}]

    # A cold start has no guesses to drop, so its failure stands
    with pytest.raises(ngspice.SimulationError):
        monkeypatch.setattr(ngspice, "run", lambda deck, folder, stop=None: (_ for _ in ()).throw(
            ngspice.SimulationError("no operating point")))
        dco_runs.run_deck({"vdd": 0.7}, tmp_path, (20, 63), 1e-9, 1e-12, None)



def test_run_deck_halves_the_largest_step_once_when_ngspice_aborts_on_its_step(tmp_path, monkeypatch):
    written = []

    def write_deck(environment, folder, band, fine, stop, step, state=None, loaded=False, largest_step=None,
                   layout=None, levels=None, supply_step=None, change=None):
        written.append(largest_step)
        return pathlib.Path(folder) / f"deck_{len(written)}.sp"

    def aborting(message):
        def run(deck, folder, stop=None):
            log = pathlib.Path(folder) / f"{deck.stem}.log"
            log.write_text(message if len(written) == 1 else "reached = 1e-9\n")
            if len(written) == 1:
                raise ngspice.SimulationError(f"ngspice exited 1 on {deck} (see {log})")
            return "reached = 1e-9"
        return run

    monkeypatch.setattr(dco_deck, "write_deck", write_deck)
    monkeypatch.setattr(ngspice, "run", aborting("doAnalyses: TRAN:  Timestep too small; time = 8.7e-11"))
    deck, log = dco_runs.run_deck({"vdd": 0.7}, tmp_path, (1, 0), 2e-9, 1e-12, None, largest=10e-12)
    print(f"largest steps written {written}")
    assert written == [10e-12, 5e-12] and deck.name == "deck_2.sp" and log == "reached = 1e-9"

    # Without a largest step the tran step is halved
    written.clear()
    dco_runs.run_deck({"vdd": 0.7}, tmp_path, (1, 0), 2e-9, 4e-12, None)
    assert written == [None, 2e-12]

    # Any other failure stands, and so does a second abort
    written.clear()
    monkeypatch.setattr(ngspice, "run", aborting("Error: no such vector"))
    with pytest.raises(ngspice.SimulationError):
        dco_runs.run_deck({"vdd": 0.7}, tmp_path, (1, 0), 2e-9, 1e-12, None)
    assert written == [None]

    def always(deck, folder, stop=None):
        log = pathlib.Path(folder) / f"{deck.stem}.log"
        log.write_text("Timestep too small")
        raise ngspice.SimulationError(f"ngspice exited 1 on {deck} (see {log})")

    written.clear()
    monkeypatch.setattr(ngspice, "run", always)
    with pytest.raises(ngspice.SimulationError):
        dco_runs.run_deck({"vdd": 0.7}, tmp_path, (1, 0), 2e-9, 1e-12, None)
    assert written == [None, 0.5e-12]


# Mid-run fine steps

def ring_edges(frequency_of, stop, sequences=8, points=400001):
    """Edges of a ring's crossing sequences, each a cycle apart, whose frequency follows frequency_of(time)."""
    time = np.linspace(0.0, stop, points)
    phase = chirp_phase(time, frequency_of(time)) / (2 * math.pi)
    return [np.interp(np.arange(index / sequences, phase[-1], 1.0), phase, time) for index in range(sequences)]


def stepped_ring(held=4.0e9, step=400e-6, change=2.1e-9, wrong=None, wrong_for=1e-9):
    """A ring held at held that steps by step at change, running by wrong instead for wrong_for after it if given."""
    def frequency_of(time):
        after = np.where(time < change + wrong_for, 1 + (step if wrong is None else wrong), 1 + step)
        return held * np.where(time < change, 1.0, after)
    return frequency_of


def test_mean_frequency_reads_a_known_ring_and_a_factor_of_two():
    edges = ring_edges(lambda time: np.full_like(time, 4.0e9), 4e-9)
    assert dco_measure.mean_frequency(edges, 0.5e-9, 3.5e-9, least=8) == pytest.approx(4.0e9, rel=1e-6)
    # Every other edge of one sequence is a ring at half the frequency
    assert dco_measure.mean_frequency([edges[0][::2]], 0.5e-9, 3.5e-9) == pytest.approx(2.0e9, rel=1e-6)
    assert dco_measure.mean_frequency(edges[0], 0.5e-9, 3.5e-9) == pytest.approx(4.0e9, rel=1e-6)


@pytest.mark.parametrize("sequences, start, stop, message", [
    ([np.array([1e-9, 0.5e-9, 2e-9])], 0.0, 3e-9, "time order"),
    ([np.array([1e-9, np.nan, 2e-9])], 0.0, 3e-9, "time order"),
    ([np.ones((2, 3))], 0.0, 3e-9, "time order"),
    ([np.array([1e-9, 2e-9])], 3e-9, 1e-9, "empty"),
    ([np.array([1e-9, 2e-9])], 0.0, float("nan"), "empty"),
    ([np.array([1e-9, 4e-9])], 0.0, 3e-9, "need 1"),
    ([], 0.0, 3e-9, "need 1"),
])
def test_mean_frequency_refuses_garbled_or_missing_edges(sequences, start, stop, message):
    with pytest.raises(MeasurementError, match=message):
        dco_measure.mean_frequency(sequences, start, stop)


def test_mean_frequency_needs_enough_sequences():
    edges = ring_edges(lambda time: np.full_like(time, 4.0e9), 4e-9)
    with pytest.raises(MeasurementError, match="3 crossing sequences"):
        dco_measure.mean_frequency(edges[:3], 0.5e-9, 3.5e-9, least=4)


@pytest.mark.parametrize("step", [400e-6, -400e-6, 800e-6])
def test_step_in_time_reads_a_known_step_of_either_sign(step):
    change, stop = 2.1e-9, 8.1e-9
    edges = ring_edges(stepped_ring(step=step, change=change), stop)
    result = dco_measure.step_in_time(edges, 0.1e-9, change, stop)
    print(step, result)
    assert result["held"] == pytest.approx(4.0e9, rel=1e-6)
    assert result["early"] * 1e6 == pytest.approx(step * 1e6, abs=5)
    assert result["late"] * 1e6 == pytest.approx(step * 1e6, abs=5)


def test_step_in_time_sees_a_ring_that_runs_the_wrong_way_at_first():
    # -900 ppm for the first nanosecond, then +400 ppm: the early window averages about -250 ppm
    change, stop = 2.1e-9, 8.1e-9
    edges = ring_edges(stepped_ring(step=400e-6, change=change, wrong=-900e-6, wrong_for=1e-9), stop)
    result = dco_measure.step_in_time(edges, 0.1e-9, change, stop)
    print(result)
    assert result["early"] * 1e6 == pytest.approx(-250, abs=40)
    assert result["late"] * 1e6 == pytest.approx(400, abs=5)
    assert dco_measure.wrong_signs([(400e-6, result["early"])]) == 1


def test_step_in_time_refuses_windows_that_do_not_fit():
    edges = ring_edges(stepped_ring(), 8.1e-9)
    for held_start, change, stop in ((0.1e-9, 2.1e-9, 6.0e-9), (2.2e-9, 2.1e-9, 8.1e-9), (0.1e-9, 2.1e-9, 2.0e-9)):
        with pytest.raises(MeasurementError, match="late window"):
            dco_measure.step_in_time(edges, held_start, change, stop)
    # A run that stops short of its stated end leaves the late window without edges
    short = [sequence[sequence < 5.9e-9] for sequence in edges]
    with pytest.raises(MeasurementError, match="crossing sequences"):
        dco_measure.step_in_time(short, 0.1e-9, 2.1e-9, 8.1e-9)


def test_wrong_signs_count_in_either_order_and_refuse_a_zero_static_step():
    pairs = [(200e-6, 150e-6), (-200e-6, 120e-6), (300e-6, -50e-6), (-250e-6, -260e-6)]
    for order in (pairs, pairs[::-1]):
        assert dco_measure.wrong_signs(order) == 2
    assert dco_measure.wrong_signs([]) == 0
    for bad in ((0.0, 1e-4), (float("nan"), 1e-4), (1e-4, float("inf"))):
        with pytest.raises(MeasurementError, match="static step"):
            dco_measure.wrong_signs([bad])


def test_step_pairs_run_every_pair_upward_and_the_carries_down():
    assert dco.step_pairs() == [(63, 64), (127, 128), (254, 255), (64, 63), (128, 127)]


def test_control_sources_change_the_differing_fine_bits_at_once():
    lines = dco_deck.control_sources(31, 127, 0.7, change=(128, 2.2e-9))
    changed = [line for line in lines if "pwl" in line]
    print(changed)
    assert len(changed) == 8
    assert "Vfine7 fine7 vss pwl(0 0 2.2e-09 0 2.21e-09 0.7)" in changed
    assert "Vfine0 fine0 vss pwl(0 0.7 2.2e-09 0.7 2.21e-09 0)" in changed
    assert lines[:5] == dco_deck.control_sources(31, 127, 0.7)[:5]
    lines = dco_deck.control_sources(31, 95, 0.7, change=(94, 2e-9))
    assert [line.split()[0] for line in lines if "pwl" in line] == ["Vfine0"]
    for change in ((95, 2e-9), (256, 2e-9), (96, 0.0), (-1, 2e-9)):
        with pytest.raises(MeasurementError, match="cannot change"):
            dco_deck.control_sources(31, 95, 0.7, change=change)


def test_deck_changes_the_code_mid_run(tmp_path):
    deck = dco_deck.write_deck(real_environment(tmp_path), tmp_path, 31, 64, 8e-9, 3e-12, change=(63, 2.1e-9))
    assert deck.name == "dco_b31_f064_to_f063.sp"
    text = deck.read_text()
    check_operating_point(text)
    assert "Vfine6 fine6 vss pwl(0 0.7 2.1e-09 0.7 2.11e-09 0)" in text
    assert "Vfine5 fine5 vss pwl(0 0 2.1e-09 0 2.11e-09 0.7)" in text
    assert "Vfine7 fine7 vss 0\n" in text and "tran 3e-12 8e-09 0 3e-12" in text


def test_step_run_holds_the_settled_code_and_changes_it_mid_run(monkeypatch, tmp_path, capsys):
    written = []
    frequency = {}

    def write_deck(environment, folder, band, fine, stop, step, state=None, loaded=False, largest_step=None,
                   layout=None, levels=None, supply_step=None, change=None):
        written.append({"code": (band, fine), "stop": stop, "step": step, "state": state, "change": change})
        frequency["edges"] = ring_edges(stepped_ring(held=4.0e9, step=-300e-6, change=change[1]), stop)
        return pathlib.Path(folder) / "dco_b20_f064_to_f063.sp"

    def read_waveforms(path):
        time = np.linspace(0, written[-1]["stop"], 40001)
        edges = frequency["edges"][0]
        phase = 2 * math.pi * np.interp(time, edges, np.arange(edges.size), left=np.nan)
        phase = np.where(np.isnan(phase), 2 * math.pi * (time - edges[0]) * 4.0e9, phase)
        return time, np.column_stack([np.zeros((time.size, 8)), ring_columns(time, 0.25e-9, 0.3, phase=phase),
                                      np.zeros(time.size)])

    monkeypatch.setattr(dco_deck, "write_deck", write_deck)
    monkeypatch.setattr(dco_deck, "plate_levels", lambda history, plates: {})
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, stop=None: "")
    monkeypatch.setattr(dco_measure, "read_waveforms", read_waveforms)
    first = dict(history_entry((31, 255), 6.2e9), step_period=1 / 6.1e9)
    history = [first, history_entry((20, 64), 4.0e9), history_entry((20, 63), 3.9988e9)]
    budget = dco_runs.RunBudget()
    result = dco.step_run({"vdd": 0.7}, tmp_path, 20, 64, 63, history, budget, LAYOUT)
    print(capsys.readouterr().out, written[0]["change"], result)
    deck = written[0]
    assert budget.used == 1 and len(history) == 3
    assert deck["code"] == (20, 64) and deck["state"] is history[1]["state"] and deck["change"][0] == 63
    assert deck["change"][1] == pytest.approx(dco_runs.SAME_CYCLES / 4.0e9 + dco.HELD_WINDOW)
    assert deck["stop"] == pytest.approx(deck["change"][1] + dco.AFTER_CHANGE)
    assert deck["step"] == pytest.approx(dco_runs.step_period((20, 64), history) / dco_runs.STEPS_PER_CYCLE)
    assert result["held"] == pytest.approx(4.0e9, rel=5e-6)
    assert result["early"] * 1e6 == pytest.approx(-300, abs=10) and result["late"] * 1e6 == pytest.approx(-300, abs=10)
    with pytest.raises(MeasurementError, match="no settled run"):
        dco.step_run({"vdd": 0.7}, tmp_path, 20, 128, 127, history, budget, LAYOUT)


def test_mid_run_steps_refuse_a_band_without_its_table_runs(monkeypatch, tmp_path):
    monkeypatch.setattr(dco_deck, "ring_layout", lambda environment: LAYOUT)
    monkeypatch.setattr(dco, "step_run", lambda *args, **kwargs: pytest.fail("a step ran without its table runs"))
    frequency = {code: synthetic_frequency(*code) for code in dco.step_codes(31) if code != (31, 127)}
    with pytest.raises(MeasurementError, match="band 31 lacks"):
        dco.mid_run_steps({"vdd": 0.7}, tmp_path, frequency, (31,), [], dco_runs.RunBudget())
