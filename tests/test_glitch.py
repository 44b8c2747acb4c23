"""Tests of bench glitch's schedule and edge reading, without a simulator."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harness import generator, glitch, ngspice  # noqa: E402

PS = 1e-12
VDD = 0.7
ENV = {"vdd": VDD, "header": "header.spice", "netlist": "cells.spice"}
RAMP = 2 * PS


def pwl_points(text):
    words = re.fullmatch(r"pwl\((.*)\)", text).group(1).split()
    return [(float(a.replace("p", "e-12").replace("n", "e-9")), float(b)) for a, b in zip(words[::2], words[1::2])]


def sources(deck):
    found = {}
    for line in deck.splitlines():
        words = line.split(maxsplit=3)
        if len(words) == 4 and words[0].startswith("v_"):
            found[words[1]] = words[3]
    return found


def test_bits_move_only_once_every_write_pulse_has_ended():
    updates, _, stop = glitch.schedule()
    period = glitch.PERIOD
    for skew in glitch.SKEWS_PS:
        deck, _ = glitch.deck(ENV, skew, updates, stop)
        found = sources(deck)
        load = pwl_points(found["load"])
        rises = [t for (t, v), (_, before) in zip(load[1:], load) if v > VDD / 2 >= before]
        falls = [t for (t, v), (_, before) in zip(load[1:], load) if v < VDD / 2 <= before]
        assert len(rises) == len(falls) == len(updates)
        bit_moves = sorted({t for node, text in found.items() if re.fullmatch(r"(dr|df|qi|qq)\d_n", node)
                            and text.startswith("pwl") for t, _ in pwl_points(text)[1::2]})
        for rise, fall in zip(rises, falls):
            # a whole clock period lies inside load, and a pulse ends half a period after
            # the delayed load falls
            assert fall - rise >= period
            assert not [t for t in bit_moves if rise + 30 * PS < t <= fall + glitch.LOAD_LATE + period / 2]


def edges_wave(t, rises, falls):
    points = sorted([(e, 0.0) for e in rises] + [(e + RAMP, VDD) for e in rises]
                    + [(e, VDD) for e in falls] + [(e + RAMP, 0.0) for e in falls])
    times = np.array([p[0] for p in points])
    return np.interp(t, times, np.array([p[1] for p in points]))


def synthetic_run(monkeypatch, extra=0.0):
    """Waves of every cell for the schedule, each delay following its group's code at the
    update, and one QEC Q edge moved by extra (s) just after the fourth update, whose code
    is returned too. Each cell gets an input of its own here."""
    cells = dict(glitch.CELLS)
    cells["dcc_fall"] = ("dcc", "cka_own", "ckd", True)
    monkeypatch.setattr(glitch, "CELLS", cells)
    updates, settled, stop = glitch.schedule()
    period = glitch.PERIOD
    t = np.arange(0, stop, 0.25 * PS)
    groups = {"dcc_rise": "dr", "dcc_fall": "df", "qec_i": "qi", "qec_ib": "qi", "qec_q": "qq", "qec_qb": "qq"}
    waves = {"time": t}
    moved_code = None
    for cell, (loop, inp, out, inverting) in cells.items():
        half = cell in ("qec_ib", "qec_qb")
        step = 2 * period if loop == "qec" else period
        starts = np.arange(20 * PS + (period if half else 0), stop - step, step)
        ins_rise, ins_fall = starts, starts + step / 2
        outs = {"rise": [], "fall": []}
        for direction, ins in (("rise", ins_rise), ("fall", ins_fall)):
            for edge in ins:
                code = glitch.START[groups[cell]]
                for when, _, codes in updates:
                    if when + period < edge:
                        code = codes[groups[cell]]
                controlled = (loop, direction) in glitch.CONTROLLED
                delay = 10 * PS + (0.3 * PS * code if controlled else 0)
                if cell == "qec_q" and direction == "rise" and updates[3][0] < edge < updates[3][0] + 2 * period:
                    delay += extra
                    moved_code = code
                outs[direction].append(edge + delay)
        made = {"rise": "fall", "fall": "rise"} if inverting else {"rise": "rise", "fall": "fall"}
        waves[f"v(xdut.{inp})"] = edges_wave(t, ins_rise, ins_fall)
        out_rises = outs["fall"] if made["fall"] == "rise" else outs["rise"]
        out_falls = outs["rise"] if made["rise"] == "fall" else outs["fall"]
        waves[f"v(xdut.{out})"] = edges_wave(t, out_rises, out_falls)
    return t, waves, updates, settled, moved_code


def test_clean_updates_read_no_excursion_and_the_step_as_the_lsb(monkeypatch):
    t, waves, updates, settled, _ = synthetic_run(monkeypatch)
    worst, lsb = glitch.excursions(t, waves, VDD, updates, settled)
    assert max(worst.values()) < 0.01 * PS
    assert lsb["qec"] == pytest.approx(0.3 * PS, rel=0.02)


def test_an_edge_beyond_both_codes_is_read_as_its_excursion(monkeypatch):
    t, waves, updates, settled, code = synthetic_run(monkeypatch, extra=1.0 * PS)
    worst, _ = glitch.excursions(t, waves, VDD, updates, settled)
    # the fourth update steps Q from 32 to 31, so the span's top is code 32
    assert worst["qec_q"] == pytest.approx(1.0 * PS - 0.3 * PS * (32 - code), abs=0.02 * PS)
    assert max(v for k, v in worst.items() if k != "qec_q") < 0.01 * PS


def test_a_cell_with_no_edges_fails(monkeypatch):
    t, waves, updates, settled, _ = synthetic_run(monkeypatch)
    waves["v(xdut.eq)"] = np.zeros_like(t)
    with pytest.raises(ngspice.BenchError):
        glitch.excursions(t, waves, VDD, updates, settled)
