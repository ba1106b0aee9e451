#!/usr/bin/env python3
"""RX16 calibration bench"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, sampler  # noqa: E402
from benches.lane import SAMPLER_NOISE, lane_case, lock_cases, lock_figures, run_bench, rx_digital  # noqa: E402
from benches.launch import GAINS  # noqa: E402
from model import bitlink, training  # noqa: E402

# Train the lane case and the lock cases of these bands at the bit rate, on the stated DCO table
BANDS = (0, 10, 21, 31)
TABLE_BAND = 16


def calibration_steps(env):
    """Sampler runs at the corner, and the stated DCO table and eq pulse of the logic bench."""
    samplers = sampler.calibration_figures(env, env["dir"] / "sampler")
    print(f"calibration: trim step {samplers['trim_step'] * 1e3:+.3f} mV a code, nominal offset "
          f"{samplers['nominal_offset'] * 1e3:+.2f} mV, seed offsets "
          f"{' '.join(f'{value * 1e3:+.2f}' for value in samplers['seed_offsets'])} mV, {samplers['runs']} runs",
          flush=True)
    table = bitlink.DcoTable.holding(TABLE_BAND)
    points = [[band, fine, table.frequency(band, fine)] for band in (0, bitlink.BANDS - 1) for fine in (0, 255)]
    figures = {"points": points, "trim_step": samplers["trim_step"], "eqos_step": bitlink.EQOS_STEP,
               "noise": SAMPLER_NOISE, "nominal_offset": samplers["nominal_offset"],
               "seed_offsets": [float(value) for value in samplers["seed_offsets"]]}
    cases = [case for case in lock_cases(figures) if case["band"] in BANDS and case["ppm"] == 0]
    return figures, [lane_case(figures)] + cases


def calibrate(env):
    """Train the logic on the calibration run's model; the lock time is nan when a case does not lock."""
    figures, cases = calibration_steps(env)
    folder = env["dir"] / "training"
    simulator, build = rx_digital(folder)
    plan = {"boost": blocks.SEARCH_START, **GAINS, "figures": figures, "cases": cases}
    print(f"training: {len(cases)} cases at boost {blocks.SEARCH_START}", flush=True)
    locks = lock_figures(training.run(simulator, folder, plan, build_dir=build), len(cases))
    return {"lock_time_us": locks["lock_time_us"], "cases": locks["lock_cases"],
            "trim_step_mv": figures["trim_step"] * 1e3}


def main():
    return run_bench("calibration", calibrate)


if __name__ == "__main__":
    sys.exit(main())
