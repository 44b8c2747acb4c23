"""Tests of the trim bench's readings, tables and figures, and of the logic's rule on known tables."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import seeded  # noqa: E402
import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
PERIOD_OUT = 312.5 * PS
START = 100 * PS


def phase_edges(rise_ps, fall_ps, start=START):
    """One rise and the fall after it for each phase, each late by its own ps."""
    edges = {}
    for k, p in enumerate(seeded.PHASES):
        rise = start + k * PERIOD_OUT / 4 + rise_ps.get(p, 0.0) * PS
        edges[p] = (rise, rise + PERIOD_OUT / 2 + (fall_ps.get(p, 0.0) - rise_ps.get(p, 0.0)) * PS)
    return edges


# detector reading

def test_reading_is_the_mean_lateness_of_q_and_qb_edges():
    edges = phase_edges({"q": 1.0, "qb": -0.2}, {"q": 0.5, "qb": 0.3})
    assert trim.detector_reading_ps(edges, PERIOD_OUT) == pytest.approx(0.4, abs=1e-6)

    # I late by 0.8 ps on both edges reads as Q early by as much
    edges = phase_edges({"i": 0.8}, {"i": 0.8})
    assert trim.detector_reading_ps(edges, PERIOD_OUT) == pytest.approx(-0.8, abs=1e-6)

    # Ib takes no part
    edges = phase_edges({"ib": 2.0}, {"ib": -1.0})
    assert trim.detector_reading_ps(edges, PERIOD_OUT) == pytest.approx(0.0, abs=1e-6)


def test_reading_wraps_over_the_output_period():
    edges = phase_edges({"q": 0.6, "qb": 0.2}, {"q": 0.6, "qb": 0.2})
    edges["q"] = tuple(value + PERIOD_OUT for value in edges["q"])
    edges["i"] = tuple(value + 2 * PERIOD_OUT for value in edges["i"])
    assert trim.detector_reading_ps(edges, PERIOD_OUT) == pytest.approx(0.4, abs=1e-6)


def test_reading_fails_on_garbled_edges():
    edges = phase_edges({}, {})
    with pytest.raises(trim.TrimError):
        trim.detector_reading_ps({p: v for p, v in edges.items() if p != "qb"}, PERIOD_OUT)
    with pytest.raises(trim.TrimError):
        trim.detector_reading_ps(dict(edges, q=(math.nan, edges["q"][1])), PERIOD_OUT)
    with pytest.raises(trim.TrimError):
        trim.detector_reading_ps(dict(edges, q=edges["qb"]), PERIOD_OUT)
    with pytest.raises(trim.TrimError):
        trim.detector_reading_ps(edges, PERIOD_OUT / PS)


# DCC setting

def test_ckd_setting_puts_ckt_where_the_dcc_holds_it():
    assert trim.ckd_high_ps(4.86, 9.72, 0.2) == pytest.approx(-0.7, abs=1e-9)
    assert trim.ckd_high_ps(-2.43, 9.72, -0.1) == pytest.approx(0.35, abs=1e-9)
    for gain in (0.0, -9.72, math.nan):
        with pytest.raises(trim.TrimError):
            trim.ckd_high_ps(4.86, gain, 0.2)
    with pytest.raises(trim.TrimError):
        trim.ckd_high_ps(math.nan, 9.72, 0.2)


# tables

def test_state_tables_turn_the_signal_over_with_the_exchange():
    codes, direct, exchanged = trim.state_tables({4: 0.7, 0: -0.5}, (9.0, 10.0), (2.0, -1.0))
    assert codes == [0, 4]
    assert direct == pytest.approx([2.0 - 4.5, 2.0 + 6.3])
    assert exchanged == pytest.approx([-1.0 + 5.0, -1.0 - 7.0])
    with pytest.raises(trim.TrimError):
        trim.state_tables({0: 0.1}, (9.0, 10.0), (0.0, 0.0))
    with pytest.raises(trim.TrimError):
        trim.state_tables({0: 0.1, 1: 0.4}, (9.0, -10.0), (0.0, 0.0))
    with pytest.raises(trim.TrimError):
        trim.state_tables({0: 0.1, 1: math.nan}, (9.0, 10.0), (0.0, 0.0))


def test_full_table_interpolates_and_extends_the_end_segments():
    table = trim.full_table([-8, 8], [-16.0, 16.0])
    assert table.size == 127
    assert table == pytest.approx(2.0 * np.arange(-63, 64))

    table = trim.full_table([0, 2, 3], [0.0, 4.0, 5.0])
    at = {code: table[code + 63] for code in (-2, -1, 0, 1, 2, 3, 4, 10)}
    assert at == pytest.approx({-2: -4.0, -1: -2.0, 0: 0.0, 1: 2.0, 2: 4.0, 3: 5.0, 4: 6.0, 10: 12.0})


def test_full_table_fails_on_garbled_codes():
    for codes, values in (([0], [1.0]), ([2, 0], [1.0, 2.0]), ([0, 0], [1.0, 2.0]),
                          ([0, 1.5], [1.0, 2.0]), ([0, 64], [1.0, 2.0]), ([0, 1], [1.0, math.nan]),
                          ([0, 1, 2], [1.0, 2.0])):
        with pytest.raises(trim.TrimError):
            trim.full_table(codes, values)


# ripple and pair gain

def test_ripple_phases_of_a_sine_at_the_input_rate():
    period = PERIOD_OUT / 2
    t = np.linspace(-20 * PS, 4 * PERIOD_OUT - 20 * PS, 4001)
    trace = {"time": t, "mv": 0.3 + 0.5 * np.sin(2 * np.pi * t / period + 0.4)}
    ripple = trim.ripple_phases(trace, period)
    expected = 0.5 * np.sin(2 * np.pi * np.arange(8) / 8 + 0.4)
    assert ripple == pytest.approx(expected, abs=1e-3)


def test_ripple_phases_fail_on_a_short_or_garbled_trace():
    period = PERIOD_OUT / 2
    t = np.linspace(0, 1.5 * period, 200)
    with pytest.raises(trim.TrimError):
        trim.ripple_phases({"time": t, "mv": np.sin(t)}, period)
    t = np.linspace(0, 4 * period, 200)
    with pytest.raises(blocks.BlockError):
        trim.ripple_phases({"time": t, "mv": np.where(t > period, np.nan, 0.0)}, period)


def test_pair_gain_of_a_half_settled_reversal():
    period = 156.25 * PS
    assert trim.pair_gain(period, 32 * period / math.log(2)) == pytest.approx(0.25 / 1.25)
    assert trim.pair_gain(period, period / 10) == pytest.approx(1.0)
    with pytest.raises(trim.TrimError):
        trim.pair_gain(period, 0.0)


# comparator

def test_comparator_offsets_and_step_from_trips():
    null, step = 3, 1.33

    def trip(offset, trim_code):
        return -(offset + trim_code * step) / 1e3

    trips = [trip(-3.5, null), trip(-3.5, null - 8), trip(-3.5, null + 8), trip(5.0, null), trip(-7.25, null)]
    found_step, nominal, offsets = trim.comparator_figures(trips, null)
    assert found_step == pytest.approx(step)
    assert nominal == pytest.approx(-3.5)
    assert offsets == pytest.approx([5.0, -7.25])

    # the trims either side swapped give a negative step
    swapped = [trips[0], trips[2], trips[1]] + trips[3:]
    with pytest.raises(trim.TrimError):
        trim.comparator_figures(swapped, null)
    with pytest.raises(trim.TrimError):
        trim.comparator_figures(trips[:3], null)
    with pytest.raises(trim.TrimError):
        trim.comparator_figures(trips[:4] + [math.nan], null)


# figures

def test_seed_figures_take_the_worst_landing_in_either_order():
    edges = {0: phase_edges({"q": -1.2}, {}), 3: phase_edges({"q": 0.4, "qb": 1.0}, {}),
             4: phase_edges({"q": -0.7}, {})}
    for landings in ([3, 4], [4, 3]):
        figures = trim.seed_figures(edges, landings, PERIOD_OUT)
        assert figures["offset_before_ps"] == pytest.approx(-1.2, abs=1e-6)
        assert figures["iq_residue_ps"] == pytest.approx(0.7, abs=1e-6)
        assert figures["spacing_error_ps"] == pytest.approx(1.0, abs=1e-6)
        assert figures["ripple_move_ps"] == pytest.approx(1.1, abs=1e-6)
    with pytest.raises(trim.TrimError):
        trim.seed_figures(edges, [3, 5], PERIOD_OUT)
    with pytest.raises(trim.TrimError):
        trim.seed_figures({3: edges[3]}, [3], PERIOD_OUT)
    with pytest.raises(trim.TrimError):
        trim.seed_figures(edges, [], PERIOD_OUT)


# the logic's rule

def test_landings_are_read_and_garbled_output_fails():
    output = (CASES / "landing_output.txt").read_text()
    found = trim.read_landings(output, ["s1_none", "s1_p0"])
    assert found["s1_p0"] == {"status": "locked", "cycles": 61, "dcc_code": 0, "qec_code": -3,
                              "dcc_trim": 1, "qec_trim": 4}
    with pytest.raises(trim.TrimError):
        trim.read_landings(output, ["s1_none", "s1_p0", "s1_p1"])
    with pytest.raises(trim.TrimError):
        trim.read_landings((CASES / "landing_output_garbled.txt").read_text(), ["s1_none", "s1_p0"])
    with pytest.raises(trim.TrimError):
        trim.read_landings(output.replace("s1_p0 locked", "s1_p0 timeout"), ["s1_none", "s1_p0"])
    with pytest.raises(trim.TrimError):
        trim.read_landings(output + output.splitlines()[0] + "\n", ["s1_none", "s1_p0"])


def linear_case(name, centre, slope=5.0, offset=0.0, static=0.0, cmp_offset=-0.65, ripple=0.0, tau=0.1):
    """Tables whose signal crosses zero at code centre, with a common offset and a static term."""
    codes = np.arange(-63, 64)
    signal = slope * (codes - centre)
    return {"name": name, "tau_ns": tau, "cmp_offset_mv": cmp_offset, "trim_step_mv": 1.3, "ripple_mv": ripple,
            "direct": signal + offset + static, "exchanged": -signal + offset - static}


def test_rule_lands_on_codes_known_by_hand(tmp_path):
    # With 5 mV a code and a band of two 1.3 mV trim steps, only the code nearest the
    # zero lies inside the band. A static term of 6 mV moves the zero by 1.2 codes, and
    # so does a ripple of 6 mV, which the exchange turns over with the signal. With a
    # 3 ns detector only 0.635 of the signal reaches the comparator (pair gain), and the
    # ripple does not settle, so at 8 mV a code it moves the zero by 1.181 codes.
    cases = [linear_case("plain", 5.0),
             linear_case("offsets", -7.2, offset=8.0, cmp_offset=-12.3),
             linear_case("static", 3.0, static=6.0, offset=2.0),
             linear_case("ripple", 3.0, ripple=6.0, cmp_offset=-3.0, offset=2.0),
             linear_case("slow", 3.181, slope=8.0, ripple=6.0, cmp_offset=-3.0, offset=2.0, tau=3.0)]
    assert trim.pair_gain(1 / 6.4e9, 3e-9) == pytest.approx(0.635, abs=1e-3)
    found = trim.run_rule(tmp_path, "known", cases, 6.4e9)
    assert {name: land["qec_code"] for name, land in found.items()} == {
        "plain": 5, "offsets": -7, "static": 2, "ripple": 2, "slow": 2}
    assert all(land["dcc_code"] == 0 for land in found.values())

    # the stored trim cancels the common offset within -0.5 to +1 steps
    error = found["offsets"]["qec_trim"] + (8.0 - 12.3) / 1.3
    assert -0.5 <= error <= 1.0


def test_rule_fails_when_the_trim_cannot_cover_the_offset(tmp_path):
    with pytest.raises(trim.TrimError, match="did not lock"):
        trim.run_rule(tmp_path, "beyond", [linear_case("beyond", 2.0, offset=120.0)], 6.4e9)
    broken = linear_case("short", 2.0)
    broken["direct"] = broken["direct"][:100]
    with pytest.raises(trim.TrimError):
        trim.run_rule(tmp_path, "short", [broken], 6.4e9)
