"""The link model's DCO table"""

import math
import pathlib
from typing import NamedTuple

import numpy as np

from benches import dco_measure, dco_runs
from benches.dco_deck import FINE_BITS, FINE_RAILS, TOP_BAND
from benches.dco_runs import (ANCHOR_TIMING, BENCH_TIMING, COARSE_RESIDUAL_PPM, MODEL_RESIDUAL_PPM,
                              MODEL_TIMING)
from benches import ngspice
from benches.measure import MeasurementError

TARGET_FREQUENCY = 4e9


# Operating band

def operating_band(frequency, target=TARGET_FREQUENCY):
    """Return the band that band acquisition settles in, and the band to run next if unknown.

    Acquisition steps band up with fine at its low rail and takes the band below
    the first one that reaches the target, so the operating band is the highest
    band whose fine-0 frequency lies below the target. frequency maps (band, fine)
    to Hz for the codes run so far. The result is (band, None) once decided, or
    (None, band to run). Between two known bands the guess takes the period as
    linear in band; beyond them it follows the rough period law.
    """
    known = sorted(band for band, fine in frequency if fine == FINE_RAILS[0])
    if not known:
        raise MeasurementError("no band has been run at fine 0")
    below = [band for band in known if frequency[(band, FINE_RAILS[0])] < target]
    above = [band for band in known if frequency[(band, FINE_RAILS[0])] >= target]
    if not below:
        if 0 in known:
            return 0, None
        return None, law_guess(frequency, min(above), target)
    if not above:
        if TOP_BAND in below:
            return TOP_BAND, None
        return None, max(law_guess(frequency, max(below), target), max(below) + 1)
    low, high = max(below), min(above)
    if high < low:
        raise MeasurementError(f"band {high} is faster than band {low} at fine 0")
    if high == low + 1:
        return low, None
    low_period, high_period = 1 / frequency[(low, FINE_RAILS[0])], 1 / frequency[(high, FINE_RAILS[0])]
    ratio = (low_period - 1 / target) / (low_period - high_period)
    guess = low + int(math.floor(ratio * (high - low)))
    return None, min(max(guess, low + 1), high - 1)


def law_guess(frequency, band, target):
    """Return the highest band whose fine-0 frequency the rough law puts below target, from a known band."""
    period = 1 / frequency[(band, FINE_RAILS[0])] / dco_runs.relative_period((band, FINE_RAILS[0]))
    slower = [other for other in range(TOP_BAND + 1)
              if period * dco_runs.relative_period((other, FINE_RAILS[0])) > 1 / target]
    return max(slower) if slower else 0


# The link model's table

class ModelTable(NamedTuple):
    """The DCO points of the link model at a corner.

    table maps (band, fine) to Hz; band is the band that the logic trains in
    (trained_band of the band that holds the target); runs counts the
    transients; state is the settled ring state of the run in that band nearest
    the target, for ring_ic.
    """
    table: dict
    band: int
    runs: int
    state: object


MODEL_ANCHORS = (0, 16, TOP_BAND)
# Fine codes outside the middle half of the range: the two top bits of fine
OUTER_FIELDS = {0b00: -1, 0b11: +1}


def trained_band(band, fine):
    """Return the band that frequency acquisition trains in after its fine search ends at fine in band.

    A fine code outside the middle half of its range (fine[7:6] of 00 or 11)
    steps band once toward the middle, band - 1 or band + 1, unless band is at
    that end of its range, and fine is searched again in the new band.
    """
    step = OUTER_FIELDS.get(int(fine) >> (FINE_BITS - 2), 0)
    return min(max(band + step, 0), TOP_BAND)


def trained_code(table, band, target, run, prefix=""):
    """Return the band and fine code that the logic trains the ring to, from the band that holds target.

    table maps (band, fine) to Hz and holds both rails of band; run(codes) adds the codes to it.
    When the target code lies outside the middle half of the fine range, the logic steps band
    toward the middle, so that band's rails run and the code is taken there.
    """
    code = int(round(target_code(table, band, target)))
    trained = trained_band(band, code)
    if trained == band:
        return band, code
    print(f"{prefix}band {band} meets {target / 1e9:g} GHz near fine {code}, so the logic trains in band {trained}",
          flush=True)
    run([(trained, FINE_RAILS[1]), (trained, FINE_RAILS[0])])
    if not table[(trained, FINE_RAILS[0])] <= target <= table[(trained, FINE_RAILS[1])]:
        raise MeasurementError(f"band {trained}, where the logic trains, spans {table[(trained, 0)] / 1e9:.5f} "
                               f"to {table[(trained, 255)] / 1e9:.5f} GHz and misses {target / 1e9:g} GHz")
    return trained, int(round(target_code(table, trained, target)))


def target_code(table, band, target):
    """Return the fine code of band that meets target, interpolated between its nearest runs."""
    points = sorted((fine, frequency) for (code_band, fine), frequency in table.items() if code_band == band)
    if len(points) < 2:
        raise MeasurementError(f"band {band} has {len(points)} runs, need two")
    fines = np.array([fine for fine, _ in points], dtype=float)
    frequencies = np.array([frequency for _, frequency in points])
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"band {band} does not rise with fine: {points}")
    return float(np.interp(target, frequencies, fines))


def model_table(environment, folder, target=TARGET_FREQUENCY):
    """Measure the DCO points that the link model builds its 32 x 256 table from.

    The runs take the real bias block and the lane's gates on every clock and start
    from settled states. The points are bands 0, 16 and 31 at fine 0 and 255, and the
    band that holds target at fine 0, 255 and its interpolated target code. Where
    that code lies outside the middle half of the fine range, the band that the
    logic steps to (trained_band) runs at fine 0, 255 and its own target code as
    well, and is the returned band. The anchor bands 0, 16 and 31 only shape the
    table away from the target, so they run on ANCHOR_TIMING within
    COARSE_RESIDUAL_PPM, and an anchor that does not settle there, or whose
    transient stops on too small a time step, runs again on the bench's own step.
    Every point of the target's band and of the band search takes the lane's
    largest time step, so that the table is the ring that the lane runs, and an
    anchor runs again on it when it turns out to be one of those points. Returns a
    ModelTable.
    """
    folder = pathlib.Path(folder)
    history, budget, table, coarse_codes = [], dco_runs.RunBudget(), {}, set()

    def run(codes, timing=MODEL_TIMING, residual=MODEL_RESIDUAL_PPM):
        wanted = [code for code in dict.fromkeys(codes)
                  if code not in table or (timing is MODEL_TIMING and code in coarse_codes)]
        for result in dco_runs.simulate(environment, folder, wanted, history, budget, timing=timing, residual=residual):
            code = (result["band"], result["fine"])
            table[code] = result["frequency"]
            if timing is MODEL_TIMING:
                coarse_codes.discard(code)
            else:
                coarse_codes.add(code)
            print(f"model: dco band {result['band']} fine {result['fine']} at "
                  f"{result['frequency'] / 1e9:.5f} GHz", flush=True)

    # Run the anchor bands coarsely, on the bench's step where the coarse step cannot settle them
    for code in [(band, fine) for band in MODEL_ANCHORS[::-1] for fine in FINE_RAILS[::-1]]:
        try:
            run([code], ANCHOR_TIMING, COARSE_RESIDUAL_PPM)
        except dco_measure.RingStopped:
            raise
        except (MeasurementError, ngspice.SimulationError) as error:
            print(f"model: {error}; band {code[0]} fine {code[1]} runs again on the bench's step", flush=True)
            run([code], BENCH_TIMING, COARSE_RESIDUAL_PPM)

    # Find the band that holds the target on the lane's step
    while True:
        band, next_band = operating_band(table, target)
        if band is None:
            run([(next_band, FINE_RAILS[0])])
            continue
        deciding = [(band, FINE_RAILS[0])] + ([(band + 1, FINE_RAILS[0])] if band < TOP_BAND else [])
        if not coarse_codes.intersection(deciding):
            break
        run(deciding)
    if band < TOP_BAND:
        run([(band + 1, FINE_RAILS[0])])
    run([(band, FINE_RAILS[1])])
    if not table[(band, FINE_RAILS[0])] <= target <= table[(band, FINE_RAILS[1])]:
        raise MeasurementError(f"no band holds {target / 1e9:g} GHz: band {band} spans "
                               f"{table[(band, 0)] / 1e9:.5f} to {table[(band, 255)] / 1e9:.5f} GHz")
    band, code = trained_code(table, band, target, run, "model: ")
    run([(band, code)])
    nearest = min((result for result in history if result["band"] == band),
                  key=lambda result: abs(result["frequency"] - target))
    print(f"model: band {band} holds {target / 1e9:g} GHz near fine {code}, {budget.used} transients",
          flush=True)
    return ModelTable(table, band, budget.used, nearest["state"])
