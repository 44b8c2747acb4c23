"""Tests of the wire-load report's reading of signoff's tables."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import wire_loads  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wires"


def test_worst_value_is_the_one_nearest_each_limit():
    values = wire_loads.read_values(CASES)
    assert wire_loads.worst({"max": 3}, values["spacing_loop"]) == ("ss_hot", 0.28, pytest.approx(2.72))
    assert wire_loads.worst({"max": 3}, values["spacing_loop"][::-1])[:2] == ("ss_hot", 0.28)
    low = [("tt", 16.0), ("ff_cold", 15.5), ("ss_hot", 18.0)]
    assert wire_loads.worst({"min": 15}, low) == ("ff_cold", 15.5, pytest.approx(0.5))
    assert wire_loads.worst({"min": 15}, low[::-1])[:2] == ("ff_cold", 15.5)
    assert wire_loads.worst({}, values["offset_before_trim"]) == ("tt fin=4800000000.0", 2.5, None)


def test_garbled_or_missing_values_fail(tmp_path):
    shutil.copy(CASES / "values_garbled.csv", tmp_path / "values.csv")
    with pytest.raises(ValueError):
        wire_loads.read_values(tmp_path)
    with pytest.raises(ValueError):
        wire_loads.read_values(tmp_path / "nothing")


def test_wire_line_is_found_once_and_replaced():
    text = (ROOT / "cells" / "wire.inc").read_text()
    assert wire_loads.WIRE_LINE.sub(".param cwire=0.30f", text).count("cwire=0.30f") == 1
    assert len(wire_loads.WIRE_LINE.findall(text)) == 1
    assert wire_loads.WIRE_LINE.findall("* no wire\n.param other=1\n") == []
