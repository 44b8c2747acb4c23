"""Tests of bench reach's settled level, its crossing sign and its deck, without a simulator."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harness import blocks, reach  # noqa: E402

NS = 1e-9
PERIOD = reach.PERIOD
VDD = 0.7


def ladder(final, start, tau, stop, ripple=0.0):
    """A ladder settling from start to final with one time constant, sampled finely, with a
    ripple at the input period whose period mean is zero."""
    t = np.linspace(0.0, stop, int(stop / PERIOD) * 64 + 1)
    v = final + (start - final) * np.exp(-t / tau) + ripple * np.sin(2 * np.pi * t / PERIOD)
    return t, v


def test_level_of_a_known_settling_with_its_time_constant():
    t, v = ladder(-8.3e-3, 80e-3, 2.0 * NS, 9 * NS, ripple=5e-3)
    level, tau, last = reach.settled_level(t, v, 4 * NS, 9 * NS, PERIOD)
    assert level == pytest.approx(-8.3e-3, abs=2e-6)
    assert tau == pytest.approx(2.0 * NS, rel=0.01)
    assert last > level
    # a time constant twice too long leaves a clear error
    wrong, _, _ = reach.settled_level(t, v, 4 * NS, 9 * NS, PERIOD, tau=4.0 * NS)
    assert abs(wrong - level) > 0.5e-3


def test_level_with_the_time_constant_given_reaches_past_the_last_period():
    t, v = ladder(41.2e-3, 38e-3, 1.8 * NS, 5.4 * NS)
    level, tau, last = reach.settled_level(t, v, 2.7 * NS, 5.4 * NS, PERIOD, tau=1.8 * NS)
    assert tau == 1.8 * NS
    assert level == pytest.approx(41.2e-3, abs=1e-6)
    assert last == pytest.approx(41.2e-3 - 3.2e-3 * np.exp(-5.3 / 1.8), rel=0.01)


def test_short_or_garbled_readings_fail():
    t, v = ladder(0.01, 0.0, 1.0 * NS, 3 * NS)
    with pytest.raises(blocks.BlockError):
        reach.settled_level(t, v, 2.7 * NS, 3 * NS, PERIOD)
    with pytest.raises(blocks.BlockError):
        reach.settled_level(t, v, 1 * NS, 4 * NS, PERIOD)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(blocks.BlockError):
        reach.settled_level(t, bad, 1 * NS, 3 * NS, PERIOD)
    with pytest.raises(blocks.BlockError):
        reach.settled_level(t, v, 1 * NS, 3 * NS, PERIOD, tau=-1.0)


def test_crossing_takes_the_sign_of_the_end_code():
    # a long input high needs negative codes, where a crossed null reads below zero
    assert reach.crossed_mv(0.55, -3.0) == 3.0
    assert reach.crossed_mv(0.55, 7.5) == -7.5
    assert reach.crossed_mv(0.45, 7.5) == 7.5
    assert reach.crossed_mv(0.45, -3.0) == -3.0
    with pytest.raises(blocks.BlockError):
        reach.crossed_mv(0.5, 1.0)
    with pytest.raises(blocks.BlockError):
        reach.crossed_mv(0.55, float("nan"))


def test_kick_starts_each_ladder_on_the_far_side_from_the_null():
    env = {"vdd": VDD}
    for duty, end in reach.ENDS.items():
        start = reach.preset(env, duty)
        kick = (start["avp"] - start["avn"]) * 1e3
        assert kick == pytest.approx(-np.sign(end) * reach.KICK_MV)
        assert start["xdcc_det.p1"] == start["avp"] and start["xdcc_det.n2"] == start["avn"]
    ends = {"p1": 0.30, "p2": 0.31, "avp": 0.32, "n1": 0.33, "n2": 0.34, "avn": 0.35}
    assert reach.preset(env, 0.45, ends) == {"xdcc_det.p1": 0.30, "xdcc_det.p2": 0.31, "xdcc_det.n1": 0.33,
                                            "xdcc_det.n2": 0.34, "avp": 0.32, "avn": 0.35}


def test_deck_loads_the_cell_of_the_input_edge_that_is_long(tmp_path):
    netlist = tmp_path / "cells.spice"
    sacomp = ROOT / "cells" / "sacomp.sp"
    netlist.write_text(sacomp.read_text())
    env = {"vdd": VDD, "header": str(tmp_path / "header.spice"), "netlist": str(netlist)}
    cells = dict(reach.INSTANCES)
    for duty, rise_bits, fall_bits in ((0.55, 1, 0), (0.45, 0, 1)):
        lines, _, _ = reach.deck_lines(env, duty, cells, "", reach.preset(env, duty), 5 * NS, "reach test: deck")
        sources = {line.split()[0]: line.split()[3] for line in lines if line.startswith("vd")}
        for bit in range(6):
            # bit lines are active low ahead of their drivers
            assert float(sources[f"vdr{bit}_n"]) == pytest.approx(VDD * (1 - rise_bits))
            assert float(sources[f"vdf{bit}_n"]) == pytest.approx(VDD * (1 - fall_bits))
        pulse = next(line for line in lines if line.startswith("vck"))
        words = pulse.split("(")[1].rstrip(")").split()
        high = float(words[5]) + float(words[3])
        assert high == pytest.approx(duty * PERIOD, rel=1e-5)
        assert float(words[6]) == pytest.approx(PERIOD, rel=1e-5)
