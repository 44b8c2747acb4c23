"""Tests of the path bench's measurements against edges with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harness import blocks  # noqa: E402
from harness import path  # noqa: E402

PS = 1e-12
PERIOD = 156.25 * PS
CLOCK = 20 * PS + PERIOD * np.arange(12)


def test_rate_comes_from_the_environment():
    assert path.fin_from_env({"SIGNOFF_FIN": "4800000000.0"}) == 4.8e9
    for bad in ({}, {"SIGNOFF_FIN": ""}, {"SIGNOFF_FIN": "6.4 GHz"}, {"SIGNOFF_FIN": "6.4"}):
        with pytest.raises(blocks.BlockError):
            path.fin_from_env(bad)


def test_iq_lag_averages_both_edges_and_wraps():
    period_out = 2 * PERIOD
    edges = {"i": (300 * PS, 460 * PS), "q": (380 * PS, 536 * PS)}
    assert path.iq_lag_ps(edges, period_out) == pytest.approx(78.0, abs=1e-6)
    early = {"i": (300 * PS, 460 * PS), "q": (65.5 * PS, 225.5 * PS)}
    assert path.iq_lag_ps(early, period_out) == pytest.approx(78.0, abs=1e-6)


def test_codes_for_skew_have_the_sign_that_corrects_it():
    codes = np.array([0, 40, 56, 63, -40, -56, -63])
    # Q cells step 0.3 ps a code, I cells 0.25, so a swapped sign gives other codes
    lags = 78 + np.where(codes > 0, 0.3 * codes, 0.25 * codes)
    assert path.codes_for_skew(codes, lags, 15.0) == (-60, 50)
    order = np.arange(codes.size)[::-1]
    assert path.codes_for_skew(codes[order], lags[order], 15.0) == (-60, 50)
    assert path.codes_for_skew(codes, lags, 12.3) == (-49, 41)


def test_codes_for_skew_fail_out_of_range_or_not_monotonic():
    codes = np.array([0, 40, 63, -40, -63])
    lags = 78 + 0.2 * codes
    with pytest.raises(blocks.BlockError):
        path.codes_for_skew(codes, lags, 15.0)
    with pytest.raises(blocks.BlockError):
        path.codes_for_skew(codes, 78 + 0.3 * np.abs(codes), 15.0)
    with pytest.raises(blocks.BlockError):
        path.codes_for_skew(codes[1:], lags[1:], 5.0)
    with pytest.raises(blocks.BlockError):
        path.codes_for_skew(codes, lags[:-1], 5.0)


def test_end_codes_get_a_deck_only_where_56_falls_short(monkeypatch):
    for slope, decks, found in ((0.3, ["coarse"], (-50, 50)), (0.25, ["coarse", "coarse_ends"], (-60, 60))):
        names = []

        def lags(env, fin, name, codes):
            names.append(name)
            return [78 + slope * code for code in codes]

        monkeypatch.setattr(path, "coarse_lags", lags)
        skew_codes, codes, _ = path.find_codes({}, 6.4e9)
        assert names == decks and skew_codes == found
        assert sorted(codes) == sorted(path.COARSE_CODES + (path.END_CODES if len(decks) == 2 else ()))


def test_retime_margins_of_known_data_edges():
    data = np.array([CLOCK[3] + 40 * PS, CLOCK[5] + 100 * PS])
    setup, hold = path.retime_margins_ps(CLOCK, data, CLOCK[2], CLOCK[8], PERIOD)
    assert setup == pytest.approx([116.25, 56.25], abs=1e-6)
    assert hold == pytest.approx([40.0, 100.0], abs=1e-6)
    data = np.array([CLOCK[3] + 140 * PS, CLOCK[5] + 10 * PS])
    setup, hold = path.retime_margins_ps(CLOCK, data, CLOCK[2], CLOCK[8], PERIOD)
    assert setup == pytest.approx([16.25, 146.25], abs=1e-6)
    assert hold == pytest.approx([140.0, 10.0], abs=1e-6)


def test_retime_margins_fail_on_a_missing_clock_or_no_data():
    data = np.array([CLOCK[4] + 40 * PS])
    with pytest.raises(blocks.BlockError):
        path.retime_margins_ps(np.delete(CLOCK, 5), data, CLOCK[2], CLOCK[8], PERIOD)
    with pytest.raises(blocks.BlockError):
        path.retime_margins_ps(CLOCK, data, CLOCK[6], CLOCK[8], PERIOD)
    with pytest.raises(blocks.BlockError):
        path.retime_margins_ps(CLOCK, data[::-1].repeat(2), CLOCK[2], CLOCK[8], PERIOD)


def chain(offsets_ps, launches):
    return [np.array([CLOCK[k] + offset * PS for k in launches]) for offset in offsets_ps]


def test_stage_delays_follow_the_launching_clock():
    stages = chain((18, 30, 47), (1, 3, 5, 7))
    delays = path.stage_delays(CLOCK, stages, CLOCK[3] - PS, CLOCK[4] + PS, PERIOD)
    assert delays / PS == pytest.approx([18, 30, 47], abs=1e-6)
    # a path longer than a period still reads against its own clock rise
    long = chain((120, 150, 170), (1, 3, 5, 7))
    delays = path.stage_delays(CLOCK, long, CLOCK[4] - PS, CLOCK[5] + PS, PERIOD)
    assert delays / PS == pytest.approx([120, 150, 170], abs=1e-6)


def test_stage_delays_fail_on_a_missing_stage_or_two_launches():
    stages = chain((18, 30, 47), (1, 3, 5, 7))
    stages[1] = stages[1][[0, 1, 3]]
    with pytest.raises(blocks.BlockError):
        path.stage_delays(CLOCK, stages, CLOCK[4] - PS, CLOCK[6] - PS, PERIOD)
    stages = chain((18, 30, 47), (1, 3, 5, 7))
    with pytest.raises(blocks.BlockError):
        path.stage_delays(CLOCK, stages, CLOCK[3] - PS, CLOCK[6] - PS, PERIOD)
    with pytest.raises(blocks.BlockError):
        path.stage_delays(CLOCK, [], CLOCK[3], CLOCK[4], PERIOD)


def test_worst_is_the_largest_magnitude_of_either_sign():
    assert path.worst_abs([[-2.4, 1.0], [0.5, 0.0]]) == 2.4
    assert path.worst_abs([[2.4, -1.0], [0.5, 0.0]]) == 2.4
    for bad in ([], [1.0, np.nan]):
        with pytest.raises(blocks.BlockError):
            path.worst_abs(bad)


def test_edge_sigmas_over_the_seeds():
    values = np.array([1, -1, 1, -1, 1, -1, 1, -1]) * 0.5 * PS
    sigmas = path.edge_sigmas_ps({("i", "rise"): 40 * PS + values, ("q", "fall"): 40 * PS + 2 * values})
    assert sigmas[("i", "rise")] == pytest.approx(0.5 * np.sqrt(8 / 7))
    assert sigmas[("q", "fall")] == pytest.approx(np.sqrt(8 / 7))
    with pytest.raises(blocks.BlockError):
        path.edge_sigmas_ps({("i", "rise"): values[:5]})
