"""Tests of the supply bench's edges over the ripple periods, without a simulator."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harness import measure, supply  # noqa: E402

PS = 1e-12
RIPPLE = 1 / supply.RIPPLE_HZ
OUT_PERIOD = 2 / 6.4e9


def rippled_edges(stop, drift=0.0):
    """Output rises moved by 0.6 ps at the ripple's frequency, and by a drift that dies
    with 1 ns if given (s)."""
    count = np.arange(int(stop / OUT_PERIOD))
    nominal = 40 * PS + count * OUT_PERIOD
    return nominal + 0.6 * PS * np.sin(2 * np.pi * supply.RIPPLE_HZ * nominal) + drift * np.exp(-nominal / 1e-9)


def test_one_period_and_its_copy_give_the_two_period_figure():
    start = 1.125e-9
    whole = rippled_edges(start + 2 * RIPPLE + 1e-9)
    window = (start, start + 2 * RIPPLE)
    short = whole[whole < start + RIPPLE + 0.2e-9]
    repeated = supply.repeat_ripple(short, start, 2)
    assert repeated == pytest.approx(whole[whole < start + 2 * RIPPLE + 0.2e-9], rel=0, abs=1e-18)
    assert measure.tie_pp_ps(repeated, window) == pytest.approx(measure.tie_pp_ps(whole, window), abs=1e-6)


def test_edges_that_have_not_settled_or_miss_one_fail():
    start = 1.125e-9
    stop = start + RIPPLE + 0.2e-9
    with pytest.raises(ValueError, match="do not repeat"):
        supply.repeat_ripple(rippled_edges(stop, drift=2 * PS), start, 2)
    edges = rippled_edges(stop)
    late = np.flatnonzero(edges > start + RIPPLE - supply.CHECK)[0]
    with pytest.raises(ValueError, match="one ripple period later"):
        supply.repeat_ripple(np.delete(edges, late), start, 2)
    with pytest.raises(ValueError, match="one ripple period later"):
        supply.repeat_ripple(edges[edges < start + RIPPLE - supply.CHECK], start, 2)
