"""Lane deck tests."""

import re

import pytest

from model import lane, tx
from rtl import cosim_ports

CODES = {"band": 20, "fine": 19, "fraction": 2048, "boost": 10, "kp": 2, "ki": 1, "trims": [0, 1, -1, 15, -16, 3, 0, 7]}


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "rx16_cosim.so"
    path.write_bytes(b"")
    return path


def make_deck(library, bits):
    text, centres = lane.deck("header.spice", "cells.spice", CODES, 1e-9, bits, 20e-9, [".ic v(a)=0"], 0.7,
                              library=library)
    return text, centres


def test_bits_of_twos_complement_and_range():
    assert lane.bits_of(5, 5) == [0, 0, 1, 0, 1]
    assert lane.bits_of(-1, 5) == [1, 1, 1, 1, 1]
    assert lane.bits_of(-16, 5) == [1, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        lane.bits_of(16, 4)
    with pytest.raises(ValueError):
        lane.bits_of(-17, 5)


def test_straps_carry_the_trained_codes(library):
    print("decoding the resume straps of the logic instance")
    text, _ = make_deck(library, tx.prbs7(10))
    inputs = re.search(r"^Alogic \[([^\]]*)\]", text, re.MULTILINE).group(1).split()
    assert len(inputs) == cosim_ports.DIN_FIELDS[0][1] + 1
    position = 0
    values = {}
    for name, msb, lsb in cosim_ports.DIN_FIELDS:
        nodes = inputs[position:position + msb - lsb + 1]
        position += len(nodes)
        if all(node in ("dhigh", "dlow") for node in nodes):
            values[name] = int("".join("1" if node == "dhigh" else "0" for node in nodes), 2)
    assert values["band_preset"] == 20
    assert values["fine_preset"] == 19
    assert values["fraction_preset"] == 2048
    assert values["boost_preset"] == 10
    assert values["trim2_preset"] == 31
    assert values["trim4_preset"] == 16
    assert values["trim3_preset"] == 15


def test_deck_has_no_behavioural_element_but_the_logic(library):
    text, _ = make_deck(library, tx.prbs7(20))
    netlist = text.split(".control")[0]
    for line in netlist.splitlines()[1:]:
        word = line.split()[0] if line.split() else ""
        assert not word[:1].lower() in ("b", "e", "g", "f", "h", "s", "w"), line
        if word[:1].lower() == "a":
            assert word in ("Abridge_in", "Alogic", "Abridge_out"), line


def test_deck_keeps_ring_start_without_uic_and_transmitter_idle(library):
    text, centres = make_deck(library, tx.prbs7(20))
    assert " uic" not in text
    assert ".ic v(a)=0" in text
    assert centres[0] > 1e-9
    idle, _ = make_deck(library, None)
    sources = [line for line in idle.splitlines() if line.lower().startswith("vtx")]
    assert len(sources) == 2
    assert all("pwl" not in line.lower() and line.endswith(str(tx.COMMON_MODE)) for line in sources)


def test_deck_refuses_a_missing_logic_library(tmp_path):
    with pytest.raises(FileNotFoundError):
        make_deck(tmp_path / "absent.so", tx.prbs7(10))


def test_presets_need_eight_trims():
    with pytest.raises(ValueError):
        lane.presets({**CODES, "trims": [0] * 7})
