"""Loop gain study measurements"""

import numpy as np
import pytest

from model import bitlink
from model.loop_gains import choose, dither, eye_centre, phase_errors, settle_cycle

UI = bitlink.UI
QUIET = {"chain_offset": 0.0, "sampler_offsets": (0.0,) * 8, "noise": 0.0}
BAND, CODE = 0, 100


def open_loop(ppm, launch, cycles):
    """Sampling positions of a DCO held at a quarter of the nominal rate, one per clk2g cycle."""
    link = bitlink.Link(bitlink.DcoTable.exact(BAND, CODE), ppm=ppm, launch=launch * UI, **QUIET)
    positions = []
    for _ in range(cycles):
        link.advance(BAND, CODE)
        positions.append(link.sampling_phase())
    return positions


# Constant phase offset

def test_constant_offset_reads_back_exactly():
    positions = 8.0 * np.arange(5000) + 3 + 0.1 + 0.2
    errors = phase_errors(positions, centre=0.1)
    print(f"offset 0.2 UI read as {errors.min():.12f} to {errors.max():.12f} UI")
    # Positions near 40000 UI carry about 1e-11 UI of rounding
    np.testing.assert_allclose(errors, 0.2, rtol=0, atol=1e-10)
    figures = dither(errors)
    assert figures["mean_ui"] == pytest.approx(0.2, abs=1e-10)
    assert figures["pkpk_ui"] == pytest.approx(0.0, abs=1e-10)
    assert figures["rms_ui"] == pytest.approx(0.2, abs=1e-10)
    assert figures["drift_ui"] == pytest.approx(0.0, abs=1e-12)


def test_model_at_the_rate_holds_its_launch_phase():
    # Launch 0.3 UI after bit 0's edge puts the samples 0.9 UI early of a centre 0.1 UI late
    errors = phase_errors(open_loop(0, 0.3, 2000), centre=0.1)
    print(f"model at the rate: {errors.min():+.12f} to {errors.max():+.12f} UI")
    np.testing.assert_allclose(errors, 0.1, rtol=0, atol=1e-9)


# Drift with the loop open

@pytest.mark.parametrize("ppm", [300, -300])
def test_open_loop_drift_per_cycle(ppm):
    errors = phase_errors(open_loop(ppm, 0.37, 2000))
    drift = dither(errors)["drift_ui"]
    expected = 8 * ppm * 1e-6
    print(f"{ppm:+} ppm: drift {drift:+.9f} UI a cycle, expected {expected:+.9f}")
    assert drift == pytest.approx(expected, abs=1e-9)
    assert abs(errors[-1] - errors[0]) > 4


# Garbled or empty input

@pytest.mark.parametrize("positions", [[], [8.0], [[0.0, 8.0], [16.0, 24.0]], [0.0, np.nan, 16.0],
                                       [0.0, 8.0, np.inf], [0.0, 8.0, 16.4, 24.4]])
def test_phase_errors_refuse_garbled_input(positions):
    with pytest.raises(ValueError):
        phase_errors(positions)


@pytest.mark.parametrize("errors", [[], [0.1], [0.1, np.nan, 0.0]])
def test_dither_refuses_garbled_input(errors):
    with pytest.raises(ValueError):
        dither(errors)


@pytest.mark.parametrize("window", [0, 63, 1000])
def test_settle_refuses_a_window_outside_the_run(window):
    with pytest.raises(ValueError):
        settle_cycle(np.zeros(1000), window, span=64)


# Settling

def test_settle_after_a_step():
    # The mean of the last 64 errors holds 7 cycles of 0.5 UI up to cycle 156
    errors = np.concatenate((np.full(100, 0.5), np.zeros(900)))
    assert settle_cycle(errors, 500, span=64, tolerance=0.05) == 157
    assert settle_cycle(np.zeros(1000), 500, span=64, tolerance=0.05) == 63


# Eye centre

def test_symmetric_pulse_centres_on_the_bit():
    link = bitlink.Link(bitlink.DcoTable.holding(BAND), **QUIET)
    link.shapes[bitlink.TOP_LEVELS] = np.array([0.0, 0.0, 0.0, 0.05, 0.2, 0.05, 0.0, 0.0, 0.0, 0.0, 0.0])
    centre = eye_centre(link)
    print(f"symmetric pulse: eye centre {centre:+.6f} UI")
    assert abs(centre) <= 1 / 512


def test_closed_eye_fails():
    link = bitlink.Link(bitlink.DcoTable.holding(BAND), **QUIET)
    link.shapes[bitlink.TOP_LEVELS] = np.array([0.0, 0.0, 0.0, 0.0, 0.1, 0.0, 0.3, 0.0, 0.0, 0.0, 0.0])
    with pytest.raises(ValueError):
        eye_centre(link)


# Gain choice

def row(kp, ki, ppm, pkpk, rms=0.02, held=1, settle=300, errors=0):
    return {"kp": kp, "ki": ki, "ppm": ppm, "pkpk_ui": pkpk, "rms_ui": rms, "held": held,
            "settle_cycles": settle, "word_errors": errors, "words": 1000, "unlocked_cycles": 0}


def pair(kp, ki, pkpk, **faults):
    return [row(kp, ki, 0, pkpk), row(kp, ki, 300, pkpk, **faults), row(kp, ki, -300, pkpk)]


def test_choice_takes_the_least_dither_that_passes():
    rows = (pair(1, 0, 0.01) + pair(1, 1, 0.02, errors=3) + pair(1, 2, 0.03, held=0)
            + pair(2, 1, 0.04, settle=3000) + pair(4, 2, 0.06) + pair(2, 2, 0.05))
    assert choose(rows) == (2, 2)
    assert choose(rows[:12]) is None
    assert choose(pair(2, 1, 0.04)[:2]) is None
