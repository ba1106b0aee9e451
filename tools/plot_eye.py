#!/usr/bin/env python3
"""Eye plot of a lane run."""

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane_deck, lane_measure, measure  # noqa: E402

UI = lane_measure.UI


def load(folder):
    """Waveforms and record of one lane run folder."""
    folder = pathlib.Path(folder)
    for name in ("lane.txt", "record.json"):
        if not (folder / name).is_file():
            raise FileNotFoundError(f"{folder / name} is missing; run the lane bench first")
    record = json.loads((folder / "record.json").read_text())
    waves = measure.read_wrdata(folder / "lane.txt", list(lane_deck.PROBES))
    return waves, record


def traces(waves, record):
    """Differential at the sampler inputs over +-1 UI around each compared data clock."""
    bits = record["bits"]
    found = {"data_delay": record["data_delay"], "input_delay": record["input_delay"],
             "pulse": {"height": record["model_height"]}}
    window = lane_measure.lane_window(waves, bits, record["centres"], found, record["vdd"])
    # Centre the traces on the samplers' decision instants
    decisions = window["sampled"] + record["decision_delay"]
    offsets = np.linspace(-UI, UI, 201)
    levels = np.interp(decisions[:, None] + offsets[None, :], waves["time"], window["differential"])
    labels = np.asarray(bits[window["sent"]])
    eye = measure.eye(waves["time"], window["differential"], decisions, labels)
    return offsets, levels, labels, eye


def plot(path, offsets, levels, labels, eye, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for level, label in zip(levels, labels):
        axes.plot(offsets / UI, level * 1e3, color="tab:blue" if label else "tab:red", linewidth=0.4, alpha=0.5)
    axes.axvline(0, color="gray", linestyle="--", linewidth=0.8)
    axes.axvline(eye.centre_offset / UI, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time from the decision instant (UI)")
    axes.set_ylabel("differential at the sampler inputs (mV)")
    axes.set_title(f"lane at {corner}, schematic: {eye.height * 1e3:.0f} mV, {eye.width:.2f} UI, "
                   f"{labels.size} bits", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the lane folder of a lane bench run")
    parser.add_argument("output", help="the PNG to write")
    args = parser.parse_args()
    try:
        waves, record = load(args.folder)
        offsets, levels, labels, eye = traces(waves, record)
    except (OSError, ValueError, KeyError, lane_measure.BenchError) as error:
        print(f"plot_eye: failed: {error}", file=sys.stderr)
        return 1
    plot(args.output, offsets, levels, labels, eye, record["corner"])
    print(f"plot_eye: {labels.size} bits, eye {eye.height * 1e3:.1f} mV and {eye.width:.3f} UI, "
          f"centre {eye.centre_offset * 1e12:+.1f} ps from the decision instant, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
