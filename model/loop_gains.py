#!/usr/bin/env python3
"""CDR loop gain study"""

import argparse
import csv
import json
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

import cocotb
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import cpu_seconds  # noqa: E402
from model import bitlink  # noqa: E402
from benches.lane_logic import checks, runner  # noqa: E402
from benches.lane_logic.harness import Lane  # noqa: E402

PROPORTIONAL_GAINS = (1, 2, 4, 8)
INTEGRAL_GAINS = (0, 1, 2, 4)
OFFSETS_PPM = (0, 300, -300)
SETTLE_CYCLES = 2000
MEASURE_CYCLES = 24000
SETTLE_BUDGET = 2048
HELD_DRIFT = 0.1
BAND = 0
BOOST = 12
LAUNCH = 0.1
SEED = 7
STEP_LIMIT = 0.25
SETTLE_SPAN = 256
SETTLE_TOLERANCE = 0.05
EYE_STEPS = 512
DEFAULT_CSV = ROOT / "build" / "loop_gains" / "gains.csv"
MODULE = "model.loop_gains"
COLUMNS = ("kp", "ki", "ppm", "seed", "start_ui", "mean_ui", "pkpk_ui", "rms_ui", "drift_ui", "held",
           "settle_cycles", "fine_min", "fine_max", "words", "word_errors", "unlocked_cycles")


class StudyError(RuntimeError):
    pass


# Phase measurement

def eye_centre(link, levels=bitlink.TOP_LEVELS, steps=EYE_STEPS):
    """Middle of the horizontal eye opening at zero threshold, in UI from the bit centre.

    The opening is searched from one UI before the bit centre to one UI after it, because
    post-cursors can hold the eye open past half a UI.
    """
    offsets = np.arange(-steps, steps) / steps
    bits = np.arange(link.symbols.size, dtype=float)
    heights = np.array([np.min(link.symbols * link.received(bits + offset, levels)) for offset in offsets])
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        raise ValueError("the eye is closed at every phase")
    closed = np.flatnonzero(heights <= 0)
    before, after = closed[closed < best], closed[closed > best]
    if before.size == 0 or after.size == 0:
        raise ValueError("the eye stays open a whole UI from the bit centre, so its edges are not found")
    return float(offsets[before[-1] + 1] + offsets[after[0] - 1]) / 2


def phase_errors(positions, centre=0.0):
    """Sampling phase error in UI against the eye centre, one per cycle, carried across whole bits.

    A position is the instant of a sample on the bit grid, in UI from bit 0's centre. Whole
    bits between cycles are removed, and the whole series is shifted by whole bits so that
    its mean lies within half a UI of the centre.
    """
    positions = np.asarray(positions, dtype=float)
    if positions.ndim != 1 or positions.size < 2:
        raise ValueError("a phase error needs one series of at least two sampling positions")
    if not np.all(np.isfinite(positions)) or not np.isfinite(centre):
        raise ValueError("a sampling position or the eye centre is not finite")
    steps = np.diff(positions)
    whole = np.round(steps)
    if np.max(np.abs(steps - whole)) > STEP_LIMIT:
        raise ValueError(f"the sampling phase moves more than {STEP_LIMIT} UI in one cycle")

    # Remove whole bits without summing fractions, so a constant offset reads back exactly
    reference = np.round(positions[0] - centre) + np.concatenate(([0.0], np.cumsum(whole)))
    errors = positions - centre - reference
    return errors - np.floor(errors.mean() + 0.5)


def dither(errors):
    """Mean, peak-to-peak, rms about the eye centre and least-squares drift per cycle of a phase error series."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("dither needs one finite series of at least two phase errors")
    cycles = np.arange(errors.size, dtype=float)
    drift = np.polyfit(cycles, errors, 1)[0]
    return {"mean_ui": float(errors.mean()), "pkpk_ui": float(np.ptp(errors)),
            "rms_ui": float(np.sqrt(np.mean(errors ** 2))), "drift_ui": float(drift)}


def settle_cycle(errors, window, span=SETTLE_SPAN, tolerance=SETTLE_TOLERANCE):
    """Cycle from which the mean of the last span errors stays within tolerance of the mean from cycle window on.

    The default span of 256 cycles covers several periods of the bang-bang limit cycle,
    so a loop with a large dither does not read as unsettled.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("settling needs one finite series of phase errors")
    if not span <= window < errors.size:
        raise ValueError(f"window start {window} lies outside {span}..{errors.size - 1}")
    sums = np.cumsum(np.concatenate(([0.0], errors)))
    averages = (sums[span:] - sums[:-span]) / span
    outside = np.flatnonzero(np.abs(averages - errors[window:].mean()) > tolerance)
    return int(outside[-1]) + span if outside.size else span - 1


def choose(rows, budget=SETTLE_BUDGET, offsets=OFFSETS_PPM):
    """Gain pair with the least worst-case peak-to-peak dither among the pairs that pass every offset.

    A pair passes when its integral gain is at least 1 and each offset has a run that held
    frequency with no word error and settled within the budget. Ties go to the lower rms,
    then to the lower gains.
    """
    pairs = {}
    for row in rows:
        pairs.setdefault((int(row["kp"]), int(row["ki"])), {})[int(row["ppm"])] = row
    ranked = []
    for pair, runs in pairs.items():
        # Skip ki 0, because the loop then holds a frequency offset only with a standing phase offset
        if pair[1] == 0 or sorted(runs) != sorted(offsets):
            continue
        passing = all(int(run["word_errors"]) == 0 and int(run["words"]) > 0 and bool(int(run["held"]))
                      and int(run["unlocked_cycles"]) == 0 and int(run["settle_cycles"]) <= budget
                      for run in runs.values())
        if passing:
            worst = (max(float(run["pkpk_ui"]) for run in runs.values()),
                     max(float(run["rms_ui"]) for run in runs.values()))
            ranked.append((worst, pair))
    return min(ranked)[1] if ranked else None


# Runs on the logic

def presets(link, table, kp, ki):
    """Resume codes at the trained trims and eqos, the integrator at the data rate."""
    code = table.fine_code(BAND, bitlink.BIT_RATE / 4)
    eqos = int(round(-link.chain_offset / bitlink.EQOS_STEP))
    trims = [int(round(-(offset + link.chain_offset + eqos * bitlink.EQOS_STEP) / bitlink.TRIM_STEP))
             for offset in link.sampler_offsets]
    trims_word = sum((trim & 0x1F) << (5 * sampler) for sampler, trim in enumerate(trims))
    return {"band": BAND, "fine": int(round(code * 4096)), "trims": trims_word, "eqos": eqos & 0x3F,
            "boost": BOOST, "kp": kp, "ki": ki}


async def gain_run(dut, kp, ki, ppm, seed):
    """Resume, settle and measure one gain pair at one transmitter offset."""
    table = bitlink.DcoTable.holding(BAND)
    link = bitlink.Link(table, ppm=ppm, seed=seed, launch=LAUNCH * bitlink.UI)

    # Take the eye at the boost code, which equals the eq level sum up to 12
    centre = eye_centre(link, min(BOOST, bitlink.TOP_LEVELS))

    lane = Lane(dut, link)
    positions, fines, unlocked = [], [], []

    def record(seen):
        positions.append(seen.link.sampling_phase())
        fines.append(seen.fine)
        if seen.cycle - seen.release_cycle > 8 and (seen.state != checks.TRACKING or not seen.locked):
            unlocked.append(seen.cycle)

    await lane.start(1, presets(link, table, kp, ki))
    await lane.reset()
    lane.on_cycle = record
    await lane.run_for(SETTLE_CYCLES)
    lane.words = []
    await lane.run_for(MEASURE_CYCLES)
    lane.on_cycle = None

    # Measure the phase over the window and the settling over the run
    errors = phase_errors(positions, centre)
    figures = dither(errors[SETTLE_CYCLES:])
    window = fines[SETTLE_CYCLES:]
    words = len(lane.words)
    word_errors = checks.prbs7_errors(checks.words_to_bits(lane.words)) if words > 1 else -1
    return {"kp": kp, "ki": ki, "ppm": ppm, "seed": seed, "start_ui": float(errors[0]), **figures,
            "held": int(abs(figures["drift_ui"]) * MEASURE_CYCLES <= HELD_DRIFT),
            "settle_cycles": settle_cycle(errors, SETTLE_CYCLES), "fine_min": min(window),
            "fine_max": max(window), "words": words, "word_errors": word_errors,
            "unlocked_cycles": len(unlocked), "centre_ui": centre}


def run_line(row):
    return (f"run kp {row['kp']} ki {row['ki']} {row['ppm']:+4d} ppm  mean {row['mean_ui']:+.3f}  "
            f"pkpk {row['pkpk_ui']:.3f}  rms {row['rms_ui']:.3f} UI  drift {row['drift_ui'] * MEASURE_CYCLES:+.3f} UI  "
            f"settle {row['settle_cycles']}  fine {row['fine_min']}..{row['fine_max']}  "
            f"word errors {row['word_errors']}")


@cocotb.test()
async def gain_grid(dut):
    runs = json.loads(os.environ["LOOP_GAINS_RUNS"])
    results = pathlib.Path(os.environ["LOOP_GAINS_RESULTS"])
    for run in runs:
        row = await gain_run(dut, run["kp"], run["ki"], run["ppm"], run["seed"])
        print(run_line(row), flush=True)
        with open(results, "a") as records:
            records.write(json.dumps(row) + "\n")


# Study

def grid():
    return [{"kp": kp, "ki": ki, "ppm": ppm, "seed": SEED}
            for kp in PROPORTIONAL_GAINS for ki in INTEGRAL_GAINS for ppm in OFFSETS_PPM]


def simulate(folder, runs):
    """Build rx_digital and run the grid in one simulator; return one record a run."""
    # Open the strap clamp, which holds the shipped logic to the range that this study sets
    simulator = runner.build(folder / "verilator", {"KP_HIGH": max(PROPORTIONAL_GAINS), "KI_HIGH": max(INTEGRAL_GAINS)})
    results = folder / "runs.jsonl"
    results.unlink(missing_ok=True)
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)

    # The runner hands its own sys.path to the simulator as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {"LOOP_GAINS_RUNS": json.dumps(runs), "LOOP_GAINS_RESULTS": str(results)}
    try:
        simulator.test(test_module=MODULE, hdl_toplevel=runner.TOP, build_dir=folder / "verilator",
                       test_dir=folder, seed=SEED, extra_env=environment, results_xml=str(xml))
    except (Exception, SystemExit) as error:
        raise StudyError(f"cocotb run of {MODULE} failed to complete: {error!r}") from None
    if not xml.exists():
        raise StudyError(f"cocotb wrote no {xml}")
    for test in ElementTree.parse(xml).getroot().iter("testcase"):
        if test.find("failure") is not None or test.find("error") is not None:
            raise StudyError(f"cocotb reports {test.get('name')} failed")
    rows = [json.loads(line) for line in results.read_text().splitlines() if line.strip()] if results.exists() else []
    done = [(row["kp"], row["ki"], row["ppm"]) for row in rows]
    wanted = [(run["kp"], run["ki"], run["ppm"]) for run in runs]
    if done != wanted:
        raise StudyError(f"{len(done)} of {len(wanted)} runs left a record")
    return rows


def write_table(rows, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=COLUMNS, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def print_table(rows):
    print(f"{'kp':>3} {'ki':>3} {'ppm':>5} {'mean UI':>8} {'pkpk UI':>8} {'rms UI':>7} {'drift UI':>9} "
          f"{'held':>5} {'settle':>7} {'fine':>8} {'errors':>7}")
    for row in rows:
        print(f"{row['kp']:>3} {row['ki']:>3} {row['ppm']:>+5d} {row['mean_ui']:>+8.3f} {row['pkpk_ui']:>8.3f} "
              f"{row['rms_ui']:>7.3f} {row['drift_ui'] * MEASURE_CYCLES:>+9.3f} {'yes' if row['held'] else 'no':>5} "
              f"{row['settle_cycles']:>7} {str(row['fine_min']) + '..' + str(row['fine_max']):>8} "
              f"{row['word_errors']:>7}")


def print_pairs(rows):
    """Worst case of each gain pair over the offsets."""
    pairs = {}
    for row in rows:
        pairs.setdefault((row["kp"], row["ki"]), []).append(row)
    print(f"{'kp':>3} {'ki':>3} {'pkpk UI':>8} {'rms UI':>7} {'|mean| UI':>9} {'settle':>7} {'held':>5} {'errors':>7}")
    for (kp, ki), runs in pairs.items():
        print(f"{kp:>3} {ki:>3} {max(run['pkpk_ui'] for run in runs):>8.3f} {max(run['rms_ui'] for run in runs):>7.3f} "
              f"{max(abs(run['mean_ui']) for run in runs):>9.3f} {max(run['settle_cycles'] for run in runs):>7} "
              f"{'yes' if all(run['held'] for run in runs) else 'no':>5} {sum(run['word_errors'] for run in runs):>7}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", nargs="?", default=str(DEFAULT_CSV), help="table to write")
    arguments = parser.parse_args()
    folder = ROOT / "build" / "loop_gains"
    folder.mkdir(parents=True, exist_ok=True)
    runs = grid()
    print(f"loop gains: {len(runs)} runs of {SETTLE_CYCLES} + {MEASURE_CYCLES} clk2g cycles in resume mode, "
          f"band {BAND}, boost {BOOST}, seed {SEED}", flush=True)
    rows = simulate(folder, runs)
    print(f"eye centre {rows[0]['centre_ui']:+.4f} UI from the bit centre")
    print_table(rows)
    print_pairs(rows)
    write_table(rows, arguments.csv)
    print(f"table written to {arguments.csv}")
    chosen = choose(rows)
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)
    if chosen is None:
        raise StudyError(f"no gain pair held every offset with no word error within {SETTLE_BUDGET} cycles")
    print(f"chosen kp {chosen[0]} ki {chosen[1]}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (StudyError, runner.BenchError, OSError, ValueError, KeyError) as error:
        print(f"loop gain study failed: {error}", file=sys.stderr)
        sys.exit(1)
