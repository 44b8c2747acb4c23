"""Tests of the trim bench's readings, tables and figures, and of the logic's rule on known tables."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harness import blocks  # noqa: E402
from harness import seeded  # noqa: E402
from harness import trim  # noqa: E402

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


def alternating_level(period, tau, counted, exchange, pairs=40):
    """Level at the counted firing of a single pole whose target turns over at every exchange."""
    level, target, sampled = 0.0, 1.0, 0.0
    for _ in range(2 * pairs):
        target = -target
        at_firing = target + (level - target) * math.exp(-counted * period / tau)
        level = target + (level - target) * math.exp(-exchange * period / tau)
        sampled = at_firing * target
    return sampled


def test_pair_gain_at_the_firing_that_counts():
    period = 156.25 * PS
    tau = 32 * period / math.log(2)

    # a step leaves 1/8 at the counted firing and 1/16 over the exchange: 0.8125 / 1.0625
    assert trim.pair_gain(period, tau) == pytest.approx(0.8125 / 1.0625)
    assert trim.pair_gain(period, tau) == pytest.approx(alternating_level(period, tau, 96, 128))
    assert trim.pair_gain(period, 3 * tau) == pytest.approx(alternating_level(period, 3 * tau, 96, 128))

    # the ignored firing half a cycle after the exchange sees much less
    assert trim.pair_gain(period, tau, counted=32) == pytest.approx(0.0625 / 1.0625)
    assert trim.pair_gain(period, period / 10) == pytest.approx(1.0)
    with pytest.raises(trim.TrimError):
        trim.pair_gain(period, 0.0)
    with pytest.raises(trim.TrimError):
        trim.pair_gain(period, tau, counted=128)


SETTLING = {"chop_left": 0.031, "qec_step_left": 0.024, "dcc_step_left": 0.012, "step_left": 0.031,
            "qec_det_tau_ns": 4.31, "dcc_det_tau_ns": 2.05, "decision_delay_s": 15.2e-9}


def test_settling_figures_come_through_from_the_block_measurement(monkeypatch, tmp_path):
    calls = []

    def stand_in(env, fin):
        calls.append((env, fin))
        return dict(SETTLING, extra=1.0)

    monkeypatch.setattr(blocks, "measure_settling", stand_in, raising=False)
    figures = trim.measure_settling({"dir": tmp_path}, 6.4e9)
    assert calls == [({"dir": tmp_path}, 6.4e9)]
    assert figures == SETTLING

    # the rule's cases carry the settled time constant, not the idle fit
    cases = trim.cases_of(3, [0, 4], [1.0, 5.0], [-1.0, -5.0], [0.2, -0.2], figures["qec_det_tau_ns"], -1.5, 1.3)
    trim.write_cases(tmp_path / "cases.txt", cases)
    heads = [line.split() for line in (tmp_path / "cases.txt").read_text().splitlines() if line.startswith("case ")]
    assert [head[1] for head in heads] == ["s3_none", "s3_p0", "s3_p1"]
    assert all(float(head[2]) == pytest.approx(4.31) for head in heads)


def test_settling_figures_fail_when_missing_or_garbled(monkeypatch):
    monkeypatch.delattr(blocks, "measure_settling", raising=False)
    with pytest.raises(trim.TrimError):
        trim.measure_settling({}, 6.4e9)
    for name in SETTLING:
        with pytest.raises(trim.TrimError):
            trim.settling_figures({key: value for key, value in SETTLING.items() if key != name})
    for name, value in (("chop_left", math.nan), ("chop_left", "0.03x"), ("chop_left", None), ("step_left", 1.4),
                        ("qec_det_tau_ns", 0.0), ("dcc_det_tau_ns", -2.0), ("decision_delay_s", math.inf)):
        with pytest.raises(trim.TrimError):
            trim.settling_figures(dict(SETTLING, **{name: value}))
    with pytest.raises(trim.TrimError):
        trim.settling_figures([SETTLING])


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


def nominal_output(codes=(2, 2, 3, 2, 1, 2, 2, 2, 2)):
    lines = ["landing s1_none locked cycles 64 dcc_code 0 qec_code -2 dcc_trim 1 qec_trim 4"]
    for name, code in zip(["none"] + [f"p{k}" for k in range(8)], codes):
        lines.append(f"landing nominal_{name} locked cycles 70 dcc_code 0 qec_code {code} dcc_trim 0 qec_trim -3")
    return "\n".join(lines + [f"cases_done = {len(lines)}"]) + "\n"


NOMINAL_NAMES = ["s1_none", "nominal_none"] + [f"nominal_p{k}" for k in range(8)]


def test_nominal_landing_is_read_with_its_ripple_phases():
    edges = {1: phase_edges({"q": 0.9}, {}), 2: phase_edges({"q": -0.3, "ib": 0.5}, {}),
             3: phase_edges({"q": -1.4}, {})}
    found = trim.read_landings(nominal_output(), NOMINAL_NAMES)
    nominal = trim.nominal_landing(found, edges, PERIOD_OUT)
    assert nominal["qec_code"] == 2
    assert nominal["phase_codes"] == [2, 3, 2, 1, 2, 2, 2, 2]
    assert nominal["iq_ps"] == pytest.approx(-0.3, abs=1e-6)
    assert nominal["spacing_ps"] == pytest.approx(0.8, abs=1e-6)
    assert nominal["move_ps"] == pytest.approx(2.3, abs=1e-6)

    # the spread does not depend on which phase lands where
    found = trim.read_landings(nominal_output((2, 1, 2, 2, 2, 2, 2, 3, 2)), NOMINAL_NAMES)
    assert trim.nominal_landing(found, edges, PERIOD_OUT)["move_ps"] == pytest.approx(2.3, abs=1e-6)

    # the nominal cases and the seeds' keep their own codes
    assert trim._landing_codes(found, None) == [1, 2, 3]
    assert trim._landing_codes(found, 1) == [-2]
    assert trim.label(None) == "nominal" and trim.label(12) == "s12"


def test_nominal_landing_fails_when_missing_or_garbled():
    edges = {code: phase_edges({}, {}) for code in (1, 2, 3)}
    output = nominal_output()
    with pytest.raises(trim.TrimError):
        trim.read_landings(output.replace("nominal_p3 locked", "nominal_p3 timeout"), NOMINAL_NAMES)
    with pytest.raises(trim.TrimError):
        trim.read_landings(output.replace("qec_code 3 ", "qec_code three "), NOMINAL_NAMES)
    without = "".join(line + "\n" for line in output.splitlines() if not line.startswith("landing nominal_none"))
    with pytest.raises(trim.TrimError):
        trim.read_landings(without, NOMINAL_NAMES)

    found = trim.read_landings(output, NOMINAL_NAMES)
    with pytest.raises(trim.TrimError):
        trim.nominal_landing({name: value for name, value in found.items() if name != "nominal_p7"}, edges, PERIOD_OUT)
    with pytest.raises(trim.TrimError):
        trim.nominal_landing(found, {2: edges[2], 3: edges[3]}, PERIOD_OUT)


def linear_case(name, centre, slope=5.0, offset=0.0, static=0.0, cmp_offset=-0.65, ripple=0.0, tau=0.1):
    """Tables whose signal crosses zero at code centre, with a common offset and a static term."""
    codes = np.arange(-63, 64)
    signal = slope * (codes - centre)
    return {"name": name, "tau_ns": tau, "cmp_offset_mv": cmp_offset, "trim_step_mv": 1.3, "ripple_mv": ripple,
            "direct": signal + offset + static, "exchanged": -signal + offset - static}


def test_rule_lands_on_codes_known_by_hand(tmp_path):
    # Each zero lies on a code and its neighbours lie a code's signal away, beyond the band of
    # half a code plus up to 2.5 trim steps, so only that code is inside. A static term or
    # a ripple of one code's signal moves the zero by a code, since the exchange turns both
    # over with the signal. The ripple is taken at the firing and does not settle, while the
    # signal of a 12.47 ns detector reaches the comparator with a pair gain of 0.5, so there
    # a ripple of one code moves the zero by two.
    slow_tau = 12.468
    assert trim.pair_gain(1 / 6.4e9, slow_tau * 1e-9) == pytest.approx(0.5, abs=1e-3)
    cases = [linear_case("plain", 5.0, slope=8.0),
             linear_case("offsets", -7.0, slope=8.0, offset=8.0, cmp_offset=-12.3),
             linear_case("static", 3.0, slope=8.0, static=8.0, offset=2.0),
             linear_case("ripple", 3.0, slope=8.0, ripple=8.0, cmp_offset=-3.0, offset=2.0),
             linear_case("fast", 5.0, slope=16.0, ripple=16.0, cmp_offset=-3.0, offset=2.0),
             linear_case("slow", 5.0, slope=16.0, ripple=16.0, cmp_offset=-3.0, offset=2.0, tau=slow_tau),
             linear_case("slow_down", -5.0, slope=16.0, ripple=-16.0, cmp_offset=-3.0, offset=2.0, tau=slow_tau)]
    found = trim.run_rule(tmp_path, "known", cases, 6.4e9)
    assert {name: land["qec_code"] for name, land in found.items()} == {
        "plain": 5, "offsets": -7, "static": 2, "ripple": 2, "fast": 4, "slow": 3, "slow_down": -3}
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
