"""The whole-generator decks of bench loop: time step and saved vectors."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harness import generator  # noqa: E402

ENV = {"vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"}
LEVELS = {"dcc_avp": 0.33, "dcc_avn": 0.33, "qec_avp": 0.38, "qec_avn": 0.38}


def decks():
    return {"open": generator.open_loop_deck(ENV, -9, -1, generator.OPEN_LOOP_NS),
            "loop": generator.loop_deck(ENV, 220.0, (-9, -1), LEVELS)}


def test_decks_keep_the_kit_step():
    for name, text in decks().items():
        steps = [line for line in text.splitlines() if line.startswith("tran ")]
        assert len(steps) == 1 and re.fullmatch(r"tran 0\.5p [\d.]+n 0 1p", steps[0]), name


def test_decks_save_what_they_write_and_measure():
    for name, text in decks().items():
        lines = text.splitlines()
        saved = next(line for line in lines if line.startswith(".save ")).split()[1:]
        written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
        measured = [line.split()[4] for line in lines if line.startswith("meas tran ")]
        assert set(written) <= set(saved) and set(measured) <= set(saved), name
    measured = [line for line in decks()["open"].splitlines() if line.startswith("meas tran ")]
    assert len(measured) == 8
