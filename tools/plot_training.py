#!/usr/bin/env python3
"""Training trace plot"""

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import training  # noqa: E402

# Rows of the trace summed for each vote balance point
WINDOW = 32


class PlotError(RuntimeError):
    pass


def read_trace(path):
    """Trace rows of the lane case: time (us), band, fine, early, late and state."""
    path = pathlib.Path(path)
    if not path.exists():
        raise PlotError(f"{path} does not exist; run the lane bench first")
    record = json.loads(path.read_text())
    rows = np.array(record.get("trace") or [], dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 6 or rows.shape[0] < 2 * WINDOW:
        raise PlotError(f"{path} holds no training trace of at least {2 * WINDOW} rows")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise PlotError(f"{path} holds a trace whose times do not rise")
    return record, rows


def vote_balance(early, late, window=WINDOW):
    """(early - late) / (early + late) over a sliding window, zero where no transition voted."""
    kernel = np.ones(window)
    early_sum = np.convolve(early, kernel, mode="same")
    late_sum = np.convolve(late, kernel, mode="same")
    total = early_sum + late_sum
    return np.divide(early_sum - late_sum, total, out=np.zeros_like(total), where=total > 0)


def plot(record, rows, output, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, band, fine, early, late, state = rows.T
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), dpi=100)
    axes[0].step(time, band, where="post", color="tab:blue")
    axes[0].set_ylabel("band")
    axes[1].step(time, fine, where="post", color="tab:green")
    axes[1].set_ylabel("fine")
    axes[2].plot(time, vote_balance(early, late), color="tab:red", linewidth=0.8)
    axes[2].set_ylabel("vote balance")
    axes[2].set_ylim(-1.05, 1.05)
    axes[2].set_xlabel("time after reset release (us)")

    # Mark each sequencer state where it starts
    changes = np.flatnonzero(np.diff(state)) + 1
    for index in changes:
        name = training.name_of(training.STATE_NAMES, int(state[index]))
        for axis in axes:
            axis.axvline(time[index], color="0.7", linewidth=0.6)
        axes[0].annotate(name, (time[index], 1.0), xycoords=("data", "axes fraction"), rotation=90, fontsize=6,
                         va="top", ha="right")
    axes[0].set_title(f"RX16 training on the link model at {corner}, lane case "
                      f"(band {record['band']}, fine {record['integer']}, lock {record['lock_us']:.1f} us)",
                      fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the lane bench's run folder, holding training/lane_case.json")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    try:
        record, rows = read_trace(pathlib.Path(args.run) / "training" / "lane_case.json")
        print(f"training plot: {rows.shape[0]} trace rows over {rows[-1, 0]:.1f} us", flush=True)
        plot(record, rows, args.output, args.corner)
    except (PlotError, ValueError, KeyError) as error:
        print(f"training plot failed: {error}", file=sys.stderr)
        return 1
    print(f"training plot: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
