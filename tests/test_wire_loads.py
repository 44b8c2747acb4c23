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


def test_report_puts_both_loads_side_by_side(tmp_path):
    rows = [{"name": "spacing_loop", "about": "worst adjacent spacing of the four phases from a quarter period "
             "after trim, whole loop at 6.4 GHz (schematic)", "max": 3, "unit": "ps"},
            {"name": "qec_range", "about": "I-to-Q skew that the quadrature trim covers in each direction "
             "(schematic)", "min": 15, "unit": "ps"},
            {"name": "power", "about": "supply power", "max": 4, "unit": "mW"}]
    nominal = (wire_loads.read_values(CASES), wire_loads.read_status(CASES))
    doubled = ({"spacing_loop": [("tt", 0.5), ("ff_cold", 3.2)], "qec_range": [("ff_cold", 15.4)]},
               nominal[1])
    path = tmp_path / "wire_loads.md"
    wire_loads.write(rows, {0.15: nominal, 0.30: doubled}, "abc1234", {0.15: "run A", 0.30: "run B"}, path)
    text = path.read_text()
    assert "| spacing_loop | at most 3 | ps | 0.28 (ss_hot) | +2.72 | 3.2 (ff_cold) | -0.2 |" in text
    assert "| qec_range | at least 15 | ps | 17.2 (ff_cold) | +2.2 | 15.4 (ff_cold) | +0.4 |" in text
    assert "| power | at most 4 | mW | not measured |" in text
    assert "commit abc1234" in text and "- 0.30 fF: run B." in text
