"""Margin plot tests"""

import math

import pytest

from tools import plot_margins

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_limits_keep_binding_rows_only():
    limits = plot_margins.read_limits(CASES / "margin_limits.toml")
    assert set(limits) == {"eye_height", "energy"}
    assert limits["eye_height"][:2] == (40.0, "min")
    assert limits["energy"][:2] == (2.0, "max")


def test_margins_have_the_sign_of_the_side():
    limits = plot_margins.read_limits(CASES / "margin_limits.toml")
    values = plot_margins.read_values(CASES / "margin_values.csv")
    table = plot_margins.margins(limits, values)
    assert table["eye_height"] == [("ss_hot", 216.0), ("ss_cold", 341.0)]
    assert table["energy"] == [("tt", pytest.approx(-0.5))]


def test_margins_follow_corner_order_in_both_input_orders():
    limits = {"eye_height": (40.0, "min", "mV", "")}
    forward = {("eye_height", "ss_hot"): 50.0, ("eye_height", "ss_cold"): 90.0}
    backward = dict(reversed(list(forward.items())))
    assert plot_margins.margins(limits, forward) == plot_margins.margins(limits, backward) == {
        "eye_height": [("ss_hot", 10.0), ("ss_cold", 50.0)]}


def test_a_value_that_is_not_finite_gives_nan():
    table = plot_margins.margins({"energy": (2.0, "max", "", "")}, {("energy", "tt"): math.nan})
    assert math.isnan(table["energy"][0][1])


def test_a_row_with_no_value_fails():
    with pytest.raises(plot_margins.PlotError, match="no value"):
        plot_margins.margins({"energy": (2.0, "max", "", "")}, {("eye_height", "tt"): 1.0})


def test_a_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(plot_margins.PlotError, match="not a number"):
        plot_margins.read_values(CASES / "margin_values_garbled.csv")
    with pytest.raises(plot_margins.PlotError, match="missing"):
        plot_margins.read_values(tmp_path / "values.csv")
    with pytest.raises(plot_margins.PlotError, match="missing"):
        plot_margins.read_limits(tmp_path / "limits.toml")


def test_plot_writes_a_png(tmp_path):
    limits = plot_margins.read_limits(CASES / "margin_limits.toml")
    table = plot_margins.margins(limits, plot_margins.read_values(CASES / "margin_values.csv"))
    output = tmp_path / "margins.png"
    plot_margins.plot(output, limits, table, "test")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
