"""Eq replica bias"""

import os
import pathlib
import tomllib

import pytest

from benches import OPERATING_POINT_CONTROL, OPERATING_POINT_OPTIONS, ctle
from benches import ngspice
from model import boost
from tests.deck_checks import check_operating_point

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL_CARD = "$PDK_ROOT/asap7/models/ngspice/7nm_{}.pm"
CODES = (12, 0)
TOLERANCE = 10e-3


def corners():
    """Corners of the specification, by name."""
    limits = tomllib.loads((ROOT / "signoff" / "rx16.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def ctle_cells():
    """Cells that the ctle bench's netlist holds."""
    config = tomllib.loads((ROOT / "signoff" / "rx16.toml").read_text())
    return next(bench["cell"] for bench in config["bench"] if bench["name"] == "ctle")


def write_inputs(corner, folder):
    """Header and netlist of one corner, as signoff hands them to the ctle bench."""
    card = pathlib.Path(os.path.expandvars(MODEL_CARD.format(corner["process"].upper())))
    if not card.exists():
        raise ngspice.SimulationError(f"{card} not found; is PDK_ROOT set?")

    # Write the corner's header
    header = folder / "header.spice"
    params = "".join(f".param {name}={value}\n" for name, value in corner["params"].items())
    header.write_text(f"* {corner['name']}\n.include {card}\n.temp {corner['temp']}\n"
                      f".param vdd={corner['vdd']}\n{params}")

    # Include the bench's cells
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {ROOT / 'circuits' / cell}.sp\n" for cell in ctle_cells()))
    return {"header": header, "netlist": netlist, "vdd": corner["vdd"]}


def operating_point_deck(env):
    """Deck of the chain's operating point at each code, eqos 0, samplers precharged."""
    stimulus = ["vtx vtx 0 {vdd/2}", f"rsource_p vtx padp {ctle.SOURCE_OHMS}",
                f"rsource_n vtx padn {ctle.SOURCE_OHMS}"]
    lines = ["Eq replica bias operating point", *ctle.deck_body(env, CODES[0], stimulus), "",
             *OPERATING_POINT_OPTIONS, "", ".control", *OPERATING_POINT_CONTROL]
    for code in CODES:
        for position, bit in enumerate(boost.lvl_bits(code)):
            lines.append(f"alter vlvl{7 - position} dc = {bit * env['vdd']}")
        lines += ["op", f'echo "vref.{code} = $&v(xbias.vref)"']
        for cell in range(ctle.CELLS):
            positive, negative = ctle.cell_nodes(cell)[1]
            lines += [f"let middle = (v({positive}) + v({negative})) / 2", f'echo "cm.{code}.{cell} = $&middle"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def common_mode_offsets(text):
    """Each cell's output common mode less vref at each code, in volts, from the deck's log."""
    found = ngspice.figures(text)
    offsets = {}
    for code in CODES:
        names = [f"vref.{code}", *(f"cm.{code}.{cell}" for cell in range(ctle.CELLS))]
        missing = [name for name in names if name not in found]
        if missing:
            raise ngspice.SimulationError("no value for " + ", ".join(missing))
        offsets[code] = [found[f"cm.{code}.{cell}"] - found[f"vref.{code}"] for cell in range(ctle.CELLS)]
    return offsets


def worst_offset(offsets):
    """Code, cell and value of the offset of largest magnitude."""
    return max(((code, cell, value) for code, values in offsets.items() for cell, value in enumerate(values)),
               key=lambda item: abs(item[2]))


# Log reading

def test_offsets_of_a_known_log():
    print("offsets of a log with cells 2 mV above and 12 mV below vref")
    offsets = common_mode_offsets((CASES / "bias_op_log.txt").read_text())
    assert offsets[12] == pytest.approx([2e-3, -1e-3, 0.0, -12e-3], abs=1e-9)
    assert offsets[0] == pytest.approx([1e-3, -1e-3, 0.5e-3, -4e-3], abs=1e-9)
    assert worst_offset(offsets) == (12, 3, pytest.approx(-12e-3, abs=1e-9))


def test_worst_offset_in_either_order():
    print("the largest magnitude wins, above or below vref, first or last")
    assert worst_offset({12: [9e-3, -1e-3], 0: [0.0, -11e-3]}) == (0, 1, -11e-3)
    assert worst_offset({12: [-11e-3, 1e-3], 0: [0.0, 9e-3]}) == (12, 0, -11e-3)
    assert worst_offset({12: [1e-3, 6e-3], 0: [-5e-3, 0.0]}) == (12, 1, 6e-3)


@pytest.mark.parametrize("case", ["bias_op_log_missing.txt", "bias_op_log_garbled.txt"])
def test_a_missing_or_garbled_value_fails(case):
    print(f"{case} is refused")
    with pytest.raises(ngspice.SimulationError, match="no value for"):
        common_mode_offsets((CASES / case).read_text())


def test_an_empty_log_fails():
    print("a log without values is refused")
    with pytest.raises(ngspice.SimulationError):
        common_mode_offsets("Circuit: Eq replica bias operating point\n")


# Operating points

def test_deck_settings():
    print("deck: 10 Gohm shunt, no transient fallback, one op a code, every cell read")
    text = operating_point_deck({"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7})
    check_operating_point(text)
    control = text.split(".control")[1].splitlines()
    assert control.count("op") == len(CODES)
    last = control.index("op", control.index("op") + 1)
    assert [line for line in control[:last] if line.startswith("alter")][-8:] == [
        f"alter vlvl{bit} dc = 0.0" for bit in range(7, -1, -1)]
    assert "vcal cal 0 {0*vdd}" in text
    assert all(f"veqos{bit} eqos{bit} 0 {{0*vdd}}" in text for bit in range(6))
    lines = text.splitlines()
    assert all(f"vclk{index} clk{index} 0 0" in lines for index in range(ctle.SAMPLERS))
    assert not any(line.startswith("alter vclk") for line in control)
    assert 'echo "cm.0.3 = $&middle"' in control


@pytest.mark.parametrize("name", list(corners()))
def test_cell_common_modes_follow_vref(name, tmp_path):
    print(f"{name}: operating point at codes {CODES}")
    env = write_inputs(corners()[name], tmp_path)
    deck = tmp_path / "bias_op.sp"
    deck.write_text(operating_point_deck(env))
    offsets = common_mode_offsets(ngspice.run(deck, tmp_path))

    # Report every cell, then judge the worst
    for code, values in offsets.items():
        millivolts = " ".join(f"{1e3 * value:+.1f}" for value in values)
        print(f"{name}: code {code:2d} cell common mode less vref {millivolts} mV")
    code, cell, value = worst_offset(offsets)
    assert abs(value) <= TOLERANCE, f"cell {cell} sits {1e3 * value:+.1f} mV from vref at code {code}"
