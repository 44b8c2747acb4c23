"""Tests of the jitter bench's deck, netlist, kick plan and edge reading, without a simulator."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harness import blocks  # noqa: E402
from harness import jitter  # noqa: E402

PS = 1e-12
PERIOD = 1 / 6.4e9
CELLS = ("ibuf", "dcc_cell", "split", "div2", "rflop", "qec_cell", "obuf", "qec_det", "dcc_det")


def library():
    text = "\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS)
    return jitter.subckts(text + "\n" + blocks.SUPPORT)


def test_deck_puts_ibuf_in_front_of_the_dcc_pair():
    lines = jitter.path_lines(0.7, PERIOD)
    assert "xibuf ck_in ckb vdd 0 ibuf" in lines
    assert any(line.startswith("xdcc_rise ckb cka ") for line in lines)
    assert not any(line.startswith("xdcc_rise ck_src ") for line in lines)


def test_every_listed_node_has_devices_in_the_flat_deck():
    devices, caps = jitter.flatten(jitter.path_lines(0.7, PERIOD), library())
    for entry in jitter.NODES:
        assert jitter.drivers(devices, entry[0]), entry[0]
        assert jitter.node_capacitance(devices, caps, entry[0]) > 0
    names = {device["name"] for device in jitter.drivers(devices, "ckb")}
    assert names == {"xibuf.np2", "xibuf.nn2"}
    # the pass gate's channel joins ckd and the split's pass node
    assert {"xsplit.npg", "xsplit.nng"} <= {device["name"] for device in jitter.drivers(devices, "ckd")}
    out = jitter.node_capacitance(devices, caps, "out_i")
    assert out > blocks.LOAD


def test_flatten_takes_instance_parameters_and_fails_on_an_unknown_cell():
    devices, _ = jitter.flatten(["xload ckb vdd 0 blk_gate_load nfin=3"], library())
    assert {device["nfin"] for device in devices} == {3}
    assert all(device["g"] == "ckb" for device in devices)
    with pytest.raises(jitter.JitterError):
        jitter.flatten(["xnone a b nokit_cell"], library())


def test_bias_of_each_device_type():
    volts = {"a": 0.2, "b": 0.5, "g": 0.7, "0": 0.0, "vdd": 0.7}.get
    nmos = {"model": "nmos_lvt", "d": "b", "g": "g", "s": "a"}
    assert jitter.device_bias(nmos, volts) == pytest.approx((0.5, 0.3), rel=1e-9, abs=0)
    pmos = {"model": "pmos_lvt", "d": "a", "g": "0", "s": "b"}
    assert jitter.device_bias(pmos, volts) == pytest.approx((0.5, 0.3), rel=1e-9, abs=0)
    off = {"model": "nmos_lvt", "d": "b", "g": "0", "s": "a"}
    assert jitter.device_bias(off, volts)[0] == 0.0


def test_bilinear_is_exact_on_a_plane_and_clips():
    x = np.linspace(0, 0.7, 8)
    y = np.linspace(0, 0.7, 8)
    table = 2 * x[:, None] + 3 * y[None, :]
    assert jitter.bilinear(x, y, table, 0.33, 0.61) == pytest.approx(2 * 0.33 + 3 * 0.61, rel=1e-9, abs=0)
    assert jitter.bilinear(x, y, table, 0.9, -0.1) == pytest.approx(2 * 0.7, rel=1e-9, abs=0)


def test_transition_and_window_of_a_ramp():
    t = np.linspace(0, 100 * PS, 1001)
    v = np.clip((t - 40 * PS) / (10 * PS), 0, 1) * 0.7
    start, mid, stop = jitter.transition(t, v, 0.7, "rise", 80 * PS)
    assert (start, mid, stop) == pytest.approx((41 * PS, 45 * PS, 49 * PS), abs=1e-15)
    first, last = jitter.kick_window(start, mid, stop, 60 * PS, -100 * PS)
    assert first == pytest.approx(41 * PS - 8 * PS - 2 * PS - 60 * PS, rel=1e-9, abs=0)
    assert last == pytest.approx(49 * PS + 1 * PS - 60 * PS, rel=1e-9, abs=0)
    assert jitter.kick_window(start, mid, stop, 60 * PS, -25 * PS)[0] == pytest.approx(-25 * PS, rel=1e-9, abs=0)
    with pytest.raises(jitter.JitterError):
        jitter.transition(t, v, 0.7, "fall", 80 * PS)


def kicks_for_test():
    found = {(entry[0], edge): {"window": (-40 * PS, -10 * PS), "mid": -20 * PS}
             for entry in jitter.NODES for edge in jitter.EDGES}
    charges = {entry[0]: 1e-17 for entry in jitter.NODES}
    return jitter.plan_kicks(found, charges)


def rows_for_test():
    return jitter.signed_rows(jitter.group_kicks(kicks_for_test()))


def test_schedule_places_every_row_once_with_quiet_cycles():
    rows = rows_for_test()
    plans = jitter.schedule(rows, 3)
    placed = [row for slots in plans for pair in slots for row in pair if row is not None]
    assert sorted(placed) == sorted(rows)
    for slots in plans:
        assert slots[0] == (None, None) and slots[-1] == (None, None)
        assert all(slots[k] == (None, None) for k in range(0, len(slots) - 1, jitter.REFERENCE_EVERY))
        for rise, fall in slots:
            assert rise is None or {kick[1] for kick in rise} == {"rise"}
            assert fall is None or {kick[1] for kick in fall} == {"fall"}
            if rise is not None and rise[0][4] != "grid":
                assert fall is None


def test_kick_sources_carry_the_planned_charge():
    row = (("ckb", "rise", -20 * PS, 3e-17, "grid", (0, 0, 2)), ("ri", "rise", -5 * PS, -2e-17, "grid", (0, 0, 2)))
    edges = {"rise": (1000 * PS, 156 * PS), "fall": (1156 * PS, 156 * PS)}
    lines, reads = jitter.kick_sources([(None, None), (row, None)], edges, PERIOD)
    assert reads == [(1, row)]
    assert len(lines) == 2 and lines[0].startswith("ikick0 0 ckb pwl(") and lines[1].startswith("ikick1 0 ri pwl(")
    values = [blocks.spice_number(word) for word in lines[0].split("(")[1].rstrip(")").split()]
    t, i = np.array(values[0::2]), np.array(values[1::2])
    assert float(np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2)) == pytest.approx(3e-17, rel=1e-6, abs=0)
    lead = jitter.SETTLE_CYCLES - int(edges["rise"][0] // (2 * PERIOD))
    assert t[1] == pytest.approx(1000 * PS + (lead + 1) * 2 * PERIOD - 20 * PS, abs=1e-18)


def test_reference_follows_a_drift_and_reads_a_kick():
    cycles = np.arange(0, 41, 8)
    base = 100 * PS + (2 * PERIOD + 3e-17) * np.arange(41)
    reference = jitter.reference_times(cycles, base[cycles], np.arange(41))
    assert np.max(np.abs(reference - base)) < 1e-20
    assert jitter.reference_scatter(cycles, base[cycles]) < 1e-20
    kicked = base.copy()
    kicked[cycles] += np.array([0, 2, -1, 1, -2, 0]) * 1e-17
    assert jitter.reference_scatter(cycles, kicked[cycles]) == pytest.approx(2.5e-17, rel=0.01, abs=0)
    with pytest.raises(jitter.JitterError):
        jitter.reference_times([3], [1e-9], [4])


def pair(node, edge, offset, charge, tag, gamma, offset_error=0.0, group=0):
    """Shifts of a +q and -q kick whose PWL corners alone move the edge by offset_error."""
    return [(((node, edge, offset, sign * charge, tag, (group, row, 2)),), sign * gamma * charge + offset_error)
            for row, sign in enumerate((1, -1))]


def measured(rows, gammas, corner=0.0, interaction=0.0):
    """Shift of each row: the sum of its kicks' Gamma times charge, a fixed offset from the
    pulse corners and a product term for each two kicks sharing the row."""
    shifts = []
    for row in rows:
        moves = [gammas[kick[0]] * kick[3] for kick in row]
        products = sum(moves[a] * moves[b] for a in range(len(moves)) for b in range(a + 1, len(moves)))
        shifts.append((row, sum(moves) + corner + interaction * products))
    return shifts


def test_pairs_take_out_the_offset_of_the_pulse_corners():
    shifts = pair("ckb", "rise", -66 * PS, 1e-17, "grid", 4e3, offset_error=-17e-15)
    assert jitter.contrasts(shifts, "grid") == {("ckb", "rise", -66 * PS): pytest.approx(4e3, rel=1e-9, abs=0)}
    with pytest.raises(jitter.JitterError):
        jitter.contrasts(shifts[:1], "grid")


def test_groups_hold_different_nodes_far_apart_and_every_kick_once():
    kicks = kicks_for_test()
    groups = jitter.group_kicks(kicks)
    assert sorted(kick for group in groups for kick in group) == sorted(kicks)
    order = [entry[0] for entry in jitter.NODES]
    points = {entry[0]: entry[5] for entry in jitter.NODES}
    for group in groups:
        assert len({kick[0] for kick in group}) == len(group)
        assert len({kick[1] for kick in group}) == 1
        weak = {points[kick[0]] < jitter.FEW_OFFSETS for kick in group}
        assert len(weak) == 1
        assert len(group) <= jitter.GROUP
        if group[0][4] != "grid":
            assert len(group) == 1
        elif weak == {False} and len(group) == jitter.GROUP:
            assert max(order.index(kick[0]) for kick in group) - min(order.index(kick[0]) for kick in group) >= 6
    with pytest.raises(jitter.JitterError):
        jitter.group_kicks([("ckb", "rise", -70 * PS, 1e-17, "grid"), ("ckb", "rise", -60 * PS, 1e-17, "grid")])


def test_designs_have_orthogonal_columns():
    for size in range(1, jitter.GROUP + 1):
        signs = jitter.design(size)
        assert signs.shape == ((2 if size == 1 else 4), size)
        assert np.array_equal(signs.T @ signs, len(signs) * np.eye(size))
        assert np.all(signs.sum(axis=0) == 0)
    assert np.array_equal(jitter.hadamard(4)[:, 2], jitter.hadamard(4)[:, 0] * jitter.hadamard(4)[:, 1])
    with pytest.raises(jitter.JitterError):
        jitter.design(jitter.GROUP + 1)


GROUP_OF_THREE = [("xibuf.mid", "rise", -75 * PS, 1e-17, "grid"), ("ckt", "rise", -30 * PS, 3e-17, "grid"),
                  ("out_i", "rise", -5 * PS, 4e-17, "grid")]


@pytest.mark.parametrize("size", [1, 2, 3])
def test_group_gives_each_gamma_and_drops_the_corners(size):
    group = GROUP_OF_THREE[:size]
    rows = jitter.signed_rows([group])
    assert len(rows) == len(jitter.design(size))
    gammas = {kick[0]: (k + 1) * (-1) ** k * 1e3 for k, kick in enumerate(group)}
    found = jitter.contrasts(measured(rows, gammas, corner=-17e-15), "grid")
    assert found == {(node, "rise", offset): pytest.approx(gammas[node], rel=1e-9, abs=0)
                     for node, _, offset, _, _ in group}
    with pytest.raises(jitter.JitterError):
        jitter.contrasts(measured(rows[1:], gammas), "grid")


def test_product_of_two_kicks_lands_on_the_third():
    group = [("ckb", "rise", -66 * PS, 1e-17, "grid"), ("ckt", "rise", -30 * PS, 1e-17, "grid"),
             ("ri", "rise", -15 * PS, 1e-17, "grid")]
    gammas = {"ckb": 4e3, "ckt": 4e3, "ri": 4e3}
    found = jitter.contrasts(measured(jitter.signed_rows([group]), gammas, interaction=1e12), "grid")
    move = 4e3 * 1e-17
    for node, _, offset, _, _ in group:
        assert found[(node, "rise", offset)] / gammas[node] - 1 == pytest.approx(1e12 * move, rel=1e-6, abs=0)


def test_linearity_needs_every_point():
    shifts = []
    for number, node in enumerate(jitter.LINEARITY_NODES):
        shifts += pair(node, "rise", 0.0, 1e-17, "full", 5e3 + number, 3e-15, group=2 * number)
        shifts += pair(node, "rise", 0.0, 5e-18, "half", 5e3 + number, 3e-15, group=2 * number + 1)
    assert all(ratio == pytest.approx(1, rel=1e-9, abs=0) for ratio in jitter.linearity(shifts).values())
    with pytest.raises(jitter.JitterError):
        jitter.linearity(shifts[4:])


def test_isf_tables_sort_by_offset_and_share_clock_nodes():
    shifts = (pair("ri", "fall", -5 * PS, 2e-17, "grid", 2e3, group=0)
              + pair("ri", "fall", -9 * PS, 2e-17, "grid", 1e3, group=1)
              + pair("ckb", "rise", -70 * PS, 1e-17, "grid", 3e3, group=2)
              + pair("ckb", "fall", -68 * PS, 1e-17, "grid", 6e3, group=3)
              + pair("ri", "rise", -3 * PS, 2e-17, "full", 1e4, group=4))
    tables = jitter.isf_tables(shifts)
    assert set(tables) == {("ri", "fall"), ("ckb", "rise"), ("ckb", "fall")}
    assert tables[("ri", "fall")][:, 0] == pytest.approx([-9 * PS, -5 * PS], rel=1e-9, abs=0)
    assert tables[("ri", "fall")][:, 1] == pytest.approx([1e3, 2e3], rel=1e-9, abs=0)
    assert tables[("ckb", "rise")] == pytest.approx(tables[("ckb", "fall")], rel=1e-9, abs=0)
    assert tables[("ckb", "rise")][:, 1] == pytest.approx([3e3, 6e3], rel=1e-9, abs=0)


def test_clock_nodes_take_turns_so_both_edges_carry_as_many_kicks():
    grid = [kick for kick in kicks_for_test() if kick[4] == "grid"]
    assert sum(kick[1] == "rise" for kick in grid) == sum(kick[1] == "fall" for kick in grid)
    for entry in jitter.NODES:
        if not entry[4]:
            mine = sorted((kick[2], kick[1]) for kick in grid if kick[0] == entry[0])
            assert all(a[1] != b[1] for a, b in zip(mine, mine[1:]))


def test_plan_kicks_every_offset_and_alternates_clock_nodes():
    kicks = kicks_for_test()
    for entry in jitter.NODES:
        mine = [kick for kick in kicks if kick[0] == entry[0] and kick[4] == "grid"]
        assert len(mine) == entry[5] * (2 if entry[4] else 1)
        if not entry[4]:
            assert {kick[1] for kick in mine} == set(jitter.EDGES)
    rows = rows_for_test()
    for entry in jitter.NODES:
        signs = [kick[3] for row in rows for kick in row if kick[0] == entry[0] and kick[4] == "grid"]
        assert sum(signs) == pytest.approx(0, abs=1e-30)
