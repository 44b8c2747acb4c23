"""Tests of the range bench's code schedule and its settling check."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harness import code_range  # noqa: E402
from harness import ngspice  # noqa: E402

PERIOD = 156.25e-12


def test_schedule_reads_each_code_after_it_settles():
    starts, windows, stop = code_range.schedule(PERIOD)
    assert len(starts) == len(windows) == len(code_range.CODES)
    assert starts[0] == 0
    for start, (first, last) in zip(starts[1:], windows[1:]):
        assert first == pytest.approx(start + code_range.SETTLE * PERIOD)
    for (first, last), following in zip(windows, starts[1:] + [stop]):
        assert last <= following
        assert last - first == pytest.approx((code_range.SEGMENT - code_range.SETTLE) * PERIOD)
    assert windows[0][0] >= 6 * PERIOD
    assert len(code_range.schedule(PERIOD, 5)[1]) == 5


def test_a_shorter_reading_keeps_the_start_up_and_the_settling():
    starts, windows, stop = code_range.schedule(PERIOD, read=2)
    assert windows[0][0] == pytest.approx(code_range.schedule(PERIOD)[1][0][0])
    assert windows[0][0] >= 6 * PERIOD
    for start, (first, last) in zip(starts[1:], windows[1:]):
        assert first == pytest.approx(start + code_range.SETTLE * PERIOD)
    for (first, last), following in zip(windows, starts[1:] + [stop]):
        assert last - first == pytest.approx(2 * PERIOD)
        assert last <= following


def test_loads_are_sign_magnitude():
    starts = [0.0, 1e-9, 2e-9]
    assert code_range.loads(starts, 0) == [(0.0, 0), (1e-9, 0), (2e-9, 63)]
    assert code_range.loads(starts, 1) == [(0.0, 0), (1e-9, 63), (2e-9, 0)]


def test_settled_reads_the_whole_window_once_the_halves_agree():
    def figure(window):
        return 1.0 + 0.01 * (window[0] > 0.5) + 0.001 * (window[1] - window[0])

    assert code_range.settled(figure, (0.0, 1.0), "test") == pytest.approx(1.001)

    def drifting(window):
        return 2.0 * window[0]

    with pytest.raises(ngspice.BenchError, match="two halves"):
        code_range.settled(drifting, (0.0, 1.0), "test")
    with pytest.raises(ngspice.BenchError, match="two halves"):
        code_range.settled(lambda window: -drifting(window), (0.0, 1.0), "test")
