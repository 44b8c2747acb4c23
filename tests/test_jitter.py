"""Tests of the jitter bench's deck, netlist, kick plan and edge reading, without a simulator."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import jitter  # noqa: E402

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


def test_schedule_places_every_kick_once_with_quiet_cycles():
    kicks = kicks_for_test()
    plans = jitter.schedule(kicks, 3)
    placed = [kick for slots in plans for pair in slots for kick in pair if kick is not None]
    assert sorted(placed) == sorted(kicks)
    for slots in plans:
        assert slots[0] == (None, None) and slots[-1] == (None, None)
        assert all(slots[k] == (None, None) for k in range(0, len(slots) - 1, jitter.REFERENCE_EVERY))
        for rise, fall in slots:
            assert rise is None or rise[1] == "rise"
            assert fall is None or fall[1] == "fall"
            if rise is not None and rise[4] != "grid":
                assert fall is None


def test_kick_sources_carry_the_planned_charge():
    kick = ("ckb", "rise", -20 * PS, 3e-17, "grid")
    edges = {"rise": (1000 * PS, 156 * PS), "fall": (1156 * PS, 156 * PS)}
    lines, reads = jitter.kick_sources([(None, None), (kick, None)], edges, PERIOD)
    assert reads == [(1, kick)]
    assert len(lines) == 1 and lines[0].startswith("ikick0 0 ckb pwl(")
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


def pair(node, edge, offset, charge, tag, gamma, offset_error=0.0):
    """Shifts of a +q and -q kick whose PWL corners alone move the edge by offset_error."""
    return [((node, edge, offset, sign * charge, tag), sign * gamma * charge + offset_error) for sign in (1, -1)]


def test_pairs_take_out_the_offset_of_the_pulse_corners():
    shifts = pair("ckb", "rise", -66 * PS, 1e-17, "grid", 4e3, offset_error=-17e-15)
    assert jitter.paired(shifts, "grid") == {("ckb", "rise", -66 * PS): pytest.approx(4e3, rel=1e-9, abs=0)}
    with pytest.raises(jitter.JitterError):
        jitter.paired(shifts[:1], "grid")


def test_linearity_needs_every_point():
    shifts = []
    for node in jitter.LINEARITY_NODES:
        shifts += pair(node, "rise", 0.0, 1e-17, "full", 5e3, 3e-15)
        shifts += pair(node, "rise", 0.0, 5e-18, "half", 5e3, 3e-15)
    assert all(ratio == pytest.approx(1, rel=1e-9, abs=0) for ratio in jitter.linearity(shifts).values())
    with pytest.raises(jitter.JitterError):
        jitter.linearity(shifts[4:])


def test_isf_tables_sort_by_offset_and_share_clock_nodes():
    shifts = (pair("ri", "fall", -5 * PS, 2e-17, "grid", 2e3) + pair("ri", "fall", -9 * PS, 2e-17, "grid", 1e3)
              + pair("ckb", "rise", -70 * PS, 1e-17, "grid", 3e3) + pair("ckb", "fall", -68 * PS, 1e-17, "grid", 6e3)
              + pair("ri", "rise", -3 * PS, 2e-17, "full", 1e4))
    tables = jitter.isf_tables(shifts)
    assert set(tables) == {("ri", "fall"), ("ckb", "rise"), ("ckb", "fall")}
    assert tables[("ri", "fall")][:, 0] == pytest.approx([-9 * PS, -5 * PS], rel=1e-9, abs=0)
    assert tables[("ri", "fall")][:, 1] == pytest.approx([1e3, 2e3], rel=1e-9, abs=0)
    assert tables[("ckb", "rise")] == pytest.approx(tables[("ckb", "fall")], rel=1e-9, abs=0)
    assert tables[("ckb", "rise")][:, 1] == pytest.approx([3e3, 6e3], rel=1e-9, abs=0)


def test_plan_pairs_every_offset_and_alternates_clock_nodes():
    kicks = kicks_for_test()
    for entry in jitter.NODES:
        mine = [kick for kick in kicks if kick[0] == entry[0] and kick[4] == "grid"]
        assert len(mine) == 2 * entry[5] * (2 if entry[4] else 1)
        assert sum(kick[3] for kick in mine) == pytest.approx(0, abs=1e-30)
        if not entry[4]:
            assert {kick[1] for kick in mine} == set(jitter.EDGES)
