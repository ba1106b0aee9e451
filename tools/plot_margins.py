#!/usr/bin/env python3
"""Margin plot of the binding rows"""

import argparse
import csv
import math
import pathlib
import sys
import tomllib

CORNER_ORDER = ("tt", "ss_hot", "ss_hot_rclow", "ss_cold", "ff_cold")


class PlotError(RuntimeError):
    pass


def read_limits(path):
    """Return the binding rows of a limits file as {name: (bound, side, unit, about)}.

    side is "min" or "max". Stretch rows and rows with both bounds or none are
    left out, because they bind nothing or have no single margin.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path} does not parse: {error}") from error
    rows = {}
    for spec in data.get("spec", []):
        if spec.get("stretch"):
            continue
        sides = [side for side in ("min", "max") if side in spec]
        if len(sides) != 1:
            continue
        rows[spec["name"]] = (float(spec[sides[0]]), sides[0], spec.get("unit", ""), spec.get("about", ""))
    if not rows:
        raise PlotError(f"{path} holds no binding row")
    return rows


def read_values(path):
    """Return {(row, corner): value} from the sign-off's values table; a garbled line fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing; run the sign-off first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path} has no row, where and value columns")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path} line {number}: value {line['value']!r} is not a number") from None
            values[(line["row"], line["where"])] = value
    if not values:
        raise PlotError(f"{path} holds no value")
    return values


def margins(limits, values):
    """Return {row: [(corner, margin)]} for every binding row, in corner order.

    The margin is in the row's own unit and positive when the row is met: the
    value less the bound for a least value, the bound less the value for a
    greatest. A value that is not finite gives a nan margin. A binding row with
    no value at any corner fails.
    """
    result = {}
    for row, (bound, side, _, _) in limits.items():
        found = [(corner, value) for (name, corner), value in values.items() if name == row]
        if not found:
            raise PlotError(f"row {row} has no value")
        found.sort(key=lambda item: CORNER_ORDER.index(item[0]) if item[0] in CORNER_ORDER else len(CORNER_ORDER))
        result[row] = [(corner, (value - bound if side == "min" else bound - value) if math.isfinite(value)
                        else math.nan) for corner, value in found]
    return result


def plot(path, limits, table, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = list(table)
    columns = 4
    lines = math.ceil(len(rows) / columns)
    figure, axes = plt.subplots(lines, columns, figsize=(11, 2.0 * lines), dpi=80, squeeze=False)
    for axis, row in zip(axes.flat, rows):
        corners = [corner for corner, _ in table[row]]
        values = [margin for _, margin in table[row]]
        colours = ["tab:green" if margin >= 0 else "tab:red" for margin in values]
        axis.bar(range(len(corners)), [0 if math.isnan(margin) else margin for margin in values], color=colours)
        axis.axhline(0, color="black", linewidth=0.6)

        # Mark each figure, so a row met exactly at its bound still shows
        for index, margin in enumerate(values):
            axis.plot(index, 0 if math.isnan(margin) else margin, marker="o" if margin >= 0 else "x",
                      color="tab:green" if margin >= 0 else "tab:red", markersize=3)
            axis.annotate("nan" if math.isnan(margin) else f"{margin:+.3g}", (index, 0 if math.isnan(margin) else margin),
                          fontsize=5, ha="center", va="bottom", xytext=(0, 2), textcoords="offset points")
        finite = [abs(margin) for margin in values if not math.isnan(margin)]
        if not finite or max(finite) == 0:
            axis.set_ylim(-1, 1)
        axis.set_xticks(range(len(corners)))
        axis.set_xticklabels(corners, fontsize=6, rotation=20)
        bound, side, unit, _ = limits[row]
        axis.set_title(f"{row} ({'at least' if side == 'min' else 'at most'} {bound:g} {unit})".replace(" )", ")"),
                       fontsize=7)
        axis.tick_params(axis="y", labelsize=6)
    for axis in list(axes.flat)[len(rows):]:
        axis.axis("off")
    figure.suptitle(title + " (margin in the row's unit, positive where met)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a whole sign-off run")
    parser.add_argument("limits", help="the limits file that holds the rows")
    parser.add_argument("output", help="the PNG to write")
    parser.add_argument("--title", default="margin of every binding row, schematic")
    args = parser.parse_args()
    try:
        limits = read_limits(args.limits)
        values = read_values(args.values)
        table = margins({row: limit for row, limit in limits.items()
                         if any(name == row for name, _ in values)}, values)
    except PlotError as error:
        print(f"plot_margins: failed: {error}", file=sys.stderr)
        return 1
    unmeasured = sorted(set(limits) - set(table))
    for row, entries in table.items():
        print(f"plot_margins: {row}: " + ", ".join(f"{corner} {margin:+.4g}" for corner, margin in entries))
    if unmeasured:
        print(f"plot_margins: rows with no value in this run, not plotted: {', '.join(unmeasured)}")
    plot(args.output, limits, table, args.title)
    print(f"plot_margins: {len(table)} rows written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
