"""Tests of the seeded path measurements against edges with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harness import blocks  # noqa: E402
from harness import seeded  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
PERIOD_OUT = 312.5 * PS


def quadrature(late_ps, high_ps, start=100 * PS, cycles=4):
    """Rises and falls of the four phases, each phase late and long by its own ps."""
    rises, falls = {}, {}
    for k, p in enumerate(seeded.PHASES):
        first = start + k * PERIOD_OUT / 4 + late_ps[p] * PS
        rise = first + PERIOD_OUT * np.arange(cycles)
        rises[p], falls[p] = rise, rise + PERIOD_OUT / 2 + high_ps[p] * PS
    return rises, falls


def test_spacings_and_high_times_of_known_edges():
    late = {"i": 0.0, "q": 1.5, "ib": -0.5, "qb": 0.25}
    high = {"i": 0.3, "q": -0.7, "ib": 0.0, "qb": 1.1}
    rises, falls = quadrature(late, high)
    edges = seeded.window_edges(rises, falls, (100 * PS + 1.5 * PERIOD_OUT, 100 * PS + 2.5 * PERIOD_OUT))
    assert seeded.spacing_errors_ps(edges, PERIOD_OUT) == pytest.approx([1.5, -2.0, 0.75, -0.25], abs=1e-6)
    assert seeded.high_time_errors_ps(edges, PERIOD_OUT) == pytest.approx([0.3, -0.7, 0.0, 1.1], abs=1e-6)


def test_window_starting_between_phases_wraps_to_the_same_spacings():
    late = {"i": 0.0, "q": -2.0, "ib": 0.0, "qb": 3.0}
    rises, falls = quadrature(late, dict.fromkeys(seeded.PHASES, 0.0))
    edges = seeded.window_edges(rises, falls, (100 * PS + 2.1 * PERIOD_OUT, 100 * PS + 3.1 * PERIOD_OUT))
    assert edges["q"][0] < edges["i"][0]
    assert seeded.spacing_errors_ps(edges, PERIOD_OUT) == pytest.approx([-2.0, 2.0, 3.0, -3.0], abs=1e-6)


def test_phases_out_of_order_or_missing_edges_fail():
    zero = dict.fromkeys(seeded.PHASES, 0.0)
    rises, falls = quadrature(dict(zero, q=100.0), zero)
    edges = seeded.window_edges(rises, falls, (100 * PS + PERIOD_OUT, 100 * PS + 2 * PERIOD_OUT))
    with pytest.raises(blocks.BlockError):
        seeded.spacing_errors_ps(edges, PERIOD_OUT)
    rises, falls = quadrature(zero, zero, cycles=1)
    with pytest.raises(blocks.BlockError):
        seeded.window_edges(rises, falls, (100 * PS + 2 * PERIOD_OUT, 100 * PS + 3 * PERIOD_OUT))
    rises, falls = quadrature(zero, zero)
    falls["qb"] = falls["qb"][:1]
    with pytest.raises(blocks.BlockError):
        seeded.window_edges(rises, falls, (100 * PS + 2 * PERIOD_OUT, 100 * PS + 3 * PERIOD_OUT))


def test_code_windows_hold_each_load_for_its_edges():
    starts, span, windows = seeded.code_windows(6.4e9, 3)
    period = 1 / 6.4e9
    assert span == pytest.approx(3.2 * period)
    assert np.diff(starts) == pytest.approx([span, span])
    assert windows[0][0] == pytest.approx(2.5 * period)
    for start, (first, last) in zip(starts, windows):
        assert first - start == pytest.approx(1.1 * period)
        assert last - first == pytest.approx(2 * period)
        assert start + span - last == pytest.approx(0.1 * period)


def test_a_fall_ahead_of_the_rise_stands_for_the_next():
    late = dict.fromkeys(seeded.PHASES, 0.0)
    high = {"i": 0.3, "q": -0.7, "ib": 0.0, "qb": 1.1}
    rises, falls = quadrature(late, high)
    # I and Q fall before they rise in this window, Ib and Qb after
    start = 100 * PS + 1.4 * PERIOD_OUT
    edges = seeded.window_edges(rises, falls, (start, start + PERIOD_OUT))
    assert [edges[p][1] < edges[p][0] for p in seeded.PHASES] == [True, True, False, False]
    assert seeded.high_time_errors_ps(edges, PERIOD_OUT) == pytest.approx([0.3, -0.7, 0.0, 1.1], abs=1e-6)
    with pytest.raises(blocks.BlockError):
        seeded.window_edges(rises, falls, (start, start + 1.5 * PERIOD_OUT))


def test_pairs_step_side_by_side():
    states, places = seeded.pair_windows([0, -49, 47], pairs=True)
    assert states == [(0, 0), (49, 47)]
    assert places == [(0, 0), (1, 0), (0, 1)]
    states, places = seeded.pair_windows([0, 40, 56, -40, -56], pairs=True)
    assert states == [(0, 0), (40, 40), (56, 56)]
    assert [states[low][0] for low, _ in places] == [0, 0, 0, 40, 56]
    assert [states[high][1] for _, high in places] == [0, 40, 56, 0, 0]
    states, places = seeded.pair_windows([0, 2], pairs=True)
    assert states == [(0, 0), (0, 2)] and places == [(0, 0), (0, 1)]
    states, places = seeded.pair_windows([-8, 8])
    assert states == [(8, 0), (0, 8)] and places == [(0, 0), (1, 1)]
    for codes in ([], [0, -64], [70]):
        with pytest.raises(blocks.BlockError):
            seeded.pair_windows(codes, pairs=True)


def test_each_code_reads_its_pairs_from_their_windows(monkeypatch, tmp_path):
    fin, vdd = 6.4e9, 0.7
    period_out = 2 / fin
    codes = [0, -49, 47]
    states, _ = seeded.pair_windows(codes, pairs=True)
    _, _, windows = seeded.code_windows(fin, len(states))
    # each pair's edges move 0.3 ps a load, as its window holds them
    times = {}
    for p in seeded.PHASES:
        side = 0 if p in ("i", "ib") else 1
        rises, falls = [], []
        for (start, stop), state in zip(windows, states):
            rise = start + 10 * PS + seeded.PHASES.index(p) * period_out / 4 + 0.3 * PS * state[side]
            fall = rise + period_out / 2
            rises.append(rise)
            falls.append(fall if fall < stop else fall - period_out)
        times[p] = (np.array(rises), np.sort(falls))

    def run(env, name, lines, marker):
        pass

    def waves(env, data_file, columns):
        return {"time": np.array([0.0, 1.0])}

    def edges(table, column, level, direction):
        p = column[len("v(out_"):-1]
        return times[p][0 if direction == "rise" else 1]

    monkeypatch.setattr(blocks, "_run", run)
    monkeypatch.setattr(blocks, "_waves", waves)
    monkeypatch.setattr(blocks, "_edges", edges)
    env = {"header": "h", "netlist": "n", "vdd": vdd, "dir": tmp_path}
    found = seeded.run_paths(env, "paths.sp", fin, codes, pairs=True)
    def lateness(k, p):
        return found.edges[k][p][0] - found.windows[k][p][0]

    shifts = [{p: (lateness(k, p) - lateness(0, p)) / PS for p in seeded.PHASES} for k in range(len(codes))]
    assert shifts[1] == pytest.approx({"i": 14.7, "ib": 14.7, "q": 0.0, "qb": 0.0})
    assert shifts[2] == pytest.approx({"i": 0.0, "ib": 0.0, "q": 14.1, "qb": 14.1})
    assert found.windows[1]["i"] == windows[1] and found.windows[1]["q"] == windows[0]
    assert found.stop == pytest.approx(windows[-1][1] + 0.1 / fin)


def test_every_instance_gets_its_own_draw():
    text = (CASES / "blocks_cell.sp").read_text()
    first = blocks.mismatch_copy(text, "pair", 3, "rf_i")
    second = blocks.mismatch_copy(text, "pair", 3, "rf_q")
    plain = blocks.mismatch_copy(text, "pair", 3)
    assert first[0] == "pair_seed3_rf_i" and second[0] == "pair_seed3_rf_q"
    values = [[line.split("delvtrand=")[1].split()[0] for line in copy.splitlines() if "delvtrand" in line]
              for copy in (first[1], second[1], plain[1])]
    assert values[0] != values[1] and values[0] != values[2]
    assert blocks.mismatch_copy(text, "pair", 3, "rf_i") == first
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_copy(text, "pair", 3, "rf i")


def test_codes_out_of_range_fail():
    env = {"header": "h", "netlist": "n", "vdd": 0.7}
    with pytest.raises(blocks.BlockError):
        seeded.path_lines(env, 6.4e9, [0, 64], dict(seeded.INSTANCES))
    with pytest.raises(blocks.BlockError):
        seeded.path_lines(env, 6.4e9, [], dict(seeded.INSTANCES))


def test_path_deck_ckd_high_time_follows_the_setting():
    env = {"header": "h", "netlist": "n", "vdd": 0.7}
    period = 1 / 6.4e9
    for setting in (0.0, 0.8, -1.3):
        lines, _, _ = seeded.path_lines(env, 6.4e9, [0], dict(seeded.INSTANCES), ckd_high_ps=setting)
        source = next(line for line in lines if line.startswith("vck_src"))
        words = source.split("(")[1].rstrip(")").split()
        assert float(words[0]) == 0 and float(words[1]) == pytest.approx(0.7)
        rise, fall, high = (float(word) for word in words[3:6])
        # two inverting dcc_cells, so ckd is high while the source is
        assert (high + (rise + fall) / 2) / PS == pytest.approx(period / 2 / PS + setting, abs=1e-6)
        assert sum(line.endswith(" dcc_cell") for line in lines) == 2
