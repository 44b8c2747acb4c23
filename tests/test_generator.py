"""The whole-generator decks: time step, saved vectors, the code latches' start state and load."""

import re
import sys
from pathlib import Path

import pytest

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


def test_latches_start_at_each_groups_code():
    loads = generator.group_loads(-9, 40)
    assert loads == {"dr": 9, "df": 0, "qi": 0, "qq": 40}
    values = generator.latch_state(0.7, loads)
    # active-low latch nodes, active-high bit lines
    assert values["xdut.ldr0_n"] == 0 and values["xdut.dr0"] == 0.7
    assert values["xdut.ldr1_n"] == 0.7 and values["xdut.dr1"] == 0
    assert values["xdut.lqq5_n"] == 0 and values["xdut.lqq3_n"] == 0 and values["xdut.lqq4_n"] == 0.7
    ics = next(line for line in decks()["loop"].splitlines() if line.startswith(".ic "))
    assert "v(xdut.ldr0_n)=0 " in ics and "v(xdut.ldf0_n)=0.7 " in ics


def test_load_follows_each_change_and_refuses_one_inside_it():
    period = 1 / generator.FIN
    text = generator.load_pwl(0.7, [1e-9, 2e-9])
    assert text.startswith("pwl(") and text.count(" 0.7") == 4
    assert generator.load_pwl(0.7, []) == "0"
    with pytest.raises(generator.BenchError, match="while load is still high"):
        generator.load_pwl(0.7, [1e-9, 1e-9 + period])
