"""Tests of the loop testbench measurements against signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harness import measure  # noqa: E402
import waves  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 312.5e-12
PS = 1e-12


def square(delay, high=PERIOD / 2, cycles=6, **kwargs):
    """Trapezoid clock 0 to 0.7 V, rising at delay + k * PERIOD with 12 ps edges."""
    return waves.square(delay, PERIOD, high, cycles, **kwargs)


def rises(delay, **kwargs):
    return measure.crossings(*square(delay, **kwargs), 0.35, "rise")


def four_phase(q_skew):
    offset = 20 * PS
    return (rises(offset), rises(offset + PERIOD / 4 + q_skew),
            rises(offset + PERIOD / 2), rises(offset + 3 * PERIOD / 4))


WINDOW = (PERIOD, 5 * PERIOD)


# edges

def test_crossings_interpolate_and_split_direction():
    t = np.array([0, 10, 20, 30, 40]) * PS
    v = np.array([0.0, 0.28, 0.56, 0.1, 0.0])
    assert measure.crossings(t, v, 0.35, "rise") == pytest.approx([12.5 * PS])
    assert measure.crossings(t, v, 0.35, "fall") == pytest.approx([20 * PS + 10 * PS * 0.21 / 0.46])
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.35, "up")
    with pytest.raises(ValueError):
        measure.crossings(t[:1], v[:1], 0.35, "rise")


# spacing

def test_spacing_q_late():
    result = measure.spacing_errors(*four_phase(1.5 * PS), PERIOD, WINDOW)
    assert result.errors_ps.shape == (4, 4)
    assert result.errors_ps == pytest.approx(np.tile([1.5, -1.5, 0, 0], (4, 1)), abs=1e-6)
    assert result.worst_ps == pytest.approx(1.5, abs=1e-6)


def test_spacing_worst_in_either_order():
    i = np.arange(4) * 100 * PS
    q, ib, qb = i + 25 * PS, i + 50 * PS, i + 75 * PS
    for sign in (1, -1):
        for q_late, ib_late in (([2, 0.5, 0, 0], [1, 0, 0, 0]), ([0.5, 2, 0, 0], [0, 1, 0, 0])):
            edges = (i, q + sign * np.array(q_late) * PS, ib + sign * np.array(ib_late) * PS, qb)
            result = measure.spacing_errors(*edges, 100 * PS, (0, 300 * PS))
            assert result.errors_ps[:, 0] == pytest.approx(sign * np.array(q_late[:3]))
            assert result.worst_ps == pytest.approx(2.0)
            assert measure.worst_spacing_error_ps(*edges, 100 * PS, (0, 300 * PS)) == pytest.approx(2.0)


def test_spacing_rejects_swapped_or_missing_edges():
    i, q, ib, qb = four_phase(0)
    with pytest.raises(ValueError):
        measure.spacing_errors(q, i, ib, qb, PERIOD, WINDOW)
    with pytest.raises(ValueError):
        measure.spacing_errors(i, np.delete(q, 2), ib, qb, PERIOD, WINDOW)
    with pytest.raises(ValueError):
        measure.spacing_errors(i[:1], q, ib, qb, PERIOD, WINDOW)
    with pytest.raises(ValueError):
        measure.spacing_errors(i, q, ib, qb, PERIOD * 1e12, WINDOW)


def test_iq_residue_sign_and_swap():
    i, q, _, _ = four_phase(1.5 * PS)
    assert measure.iq_spacing_error(i, q, PERIOD, WINDOW) == pytest.approx(1.5, abs=1e-6)
    assert measure.iq_residue(i, q, PERIOD, WINDOW) == pytest.approx(1.5, abs=1e-6)

    i, q, _, _ = four_phase(-1.5 * PS)
    assert measure.iq_spacing_error(i, q, PERIOD, WINDOW) == pytest.approx(-1.5, abs=1e-6)
    assert measure.iq_residue(i, q, PERIOD, WINDOW) == pytest.approx(1.5, abs=1e-6)
    assert measure.iq_residue(q, i, PERIOD, WINDOW) == pytest.approx(156.25 + 1.5, abs=1e-6)
    assert measure.iq_residue(q, i, PERIOD, (0, 5 * PERIOD)) == pytest.approx(156.25 + 1.5, abs=1e-6)

    with pytest.raises(ValueError):
        measure.iq_residue(i, q, PERIOD, (0, 10 * PS))
    with pytest.raises(ValueError):
        measure.iq_residue(np.delete(i, 2), q, PERIOD, WINDOW)


# duty cycle

def test_high_time_and_swapped_edges():
    t, v = square(20 * PS, high=0.55 * PERIOD)
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, "fall")
    high = measure.high_time_errors(rise, fall, PERIOD, WINDOW)
    assert high.errors_ps == pytest.approx(np.full(4, 15.625), abs=1e-6)
    low = measure.high_time_errors(fall, rise, PERIOD, WINDOW)
    assert low.errors_ps == pytest.approx(np.full(4, -15.625), abs=1e-6)


def test_high_time_worst_in_either_order():
    rise = np.arange(3) * 100 * PS
    for highs in ([47, 51, 50], [51, 47, 50], [49, 53, 50], [53, 49, 50]):
        fall = rise + np.array(highs) * PS
        result = measure.high_time_errors(rise, fall, 100 * PS, (0, 300 * PS))
        assert result.errors_ps == pytest.approx(np.array(highs) - 50.0)
        assert result.worst_ps == pytest.approx(3.0)
    with pytest.raises(ValueError):
        measure.high_time_errors(rise, rise[:1] + 50 * PS, 100 * PS, (0, 300 * PS))
    with pytest.raises(ValueError):
        measure.high_time_errors(rise, np.array([]), 100 * PS, (0, 300 * PS))


# power

def test_power_is_time_weighted_and_signed():
    t = np.array([0, 1, 2, 3, 10]) * PS
    current = -2e-3 * t / (10 * PS)
    assert measure.power_mw(t, current, 0.7, (0, 10 * PS)) == pytest.approx(0.7)
    assert measure.power_mw(t, current, 0.7, (0, 5 * PS)) == pytest.approx(0.35)
    with pytest.raises(ValueError):
        measure.power_mw(t, -current, 0.7, (0, 10 * PS))
    with pytest.raises(ValueError):
        measure.power_mw(t, current, 0.7, (0, 20 * PS))


# readers

def test_read_wrdata_case():
    wave = measure.read_wrdata(CASES / "measure_wrdata.txt", columns=("v(out_i)", "i(vvdd)"))
    assert measure.crossings(wave["time"], wave["v(out_i)"], 0.35, "rise") == pytest.approx([10 * PS])
    assert measure.crossings(wave["time"], wave["v(out_q)"], 0.35, "rise") == pytest.approx([92.5 * PS])
    assert measure.power_mw(wave["time"], wave["i(vvdd)"], 0.7, (0, 120 * PS)) == pytest.approx(1.4)
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "measure_wrdata.txt", columns=("v(out_qb)",))


@pytest.mark.parametrize("text", [
    "",
    " 0.0 0.0\n 1e-12 0.7\n",
    " time v(a) time v(b)\n 0 0 0 0\n 1e-12 1 1e-12 1\n",
    " time v(a)\n 0 0\n 1e-12 0.7 0.1\n",
    " time v(a)\n 0 0\n 1e-12 nan\n",
    " time v(a)\n 0 0\n",
    " v(a) time\n 0 0\n 1 1e-12\n",
])
def test_read_wrdata_rejects(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_ctl_log_and_settle():
    log = measure.read_ctl_log(CASES / "measure_ctl_log.txt", columns=("dcc_code", "qec_code"))
    assert log["qec_code"][0] == -2
    assert measure.settle_cycles(log, 0) == 4
    assert measure.settle_cycles(log, 1) == 3
    assert measure.settle_cycles(log, 4) == 0
    with pytest.raises(ValueError):
        measure.settle_cycles(log, 0, hold=4)
    with pytest.raises(ValueError):
        measure.read_ctl_log(CASES / "measure_ctl_log.txt", columns=("dcc_state",))


def test_settle_docstring_example():
    log = {"dcc_code": np.array([2, 1, 0, 0, 0, 0]), "qec_code": np.array([0, 0, 0, -1, -1, -1])}
    with pytest.raises(ValueError):
        measure.settle_cycles(log, 0)
    log = {name: np.append(codes, codes[-1]) for name, codes in log.items()}
    assert measure.settle_cycles(log, 0) == 3
    assert measure.settle_cycles({"dcc_code": log["qec_code"], "qec_code": log["dcc_code"]}, 0) == 3
    assert measure.settle_cycles({"dcc_code": np.zeros(4), "qec_code": np.ones(4)}, 0) == 0
    assert measure.settle_cycles({"dcc_code": np.array([1, 0, 0, 0, 0, 0]), "qec_code": np.zeros(6)}, 2) == 0
    with pytest.raises(ValueError):
        measure.settle_cycles({"dcc_code": np.zeros(3), "qec_code": np.ones(3)}, 0)
    with pytest.raises(ValueError):
        measure.settle_cycles({"dcc_code": np.zeros(9)}, 0)


def test_read_ctl_log_rejects(tmp_path):
    with pytest.raises(ValueError):
        measure.read_ctl_log(CASES / "measure_ctl_log_garbled.txt")
    for text in ["", "time_ps dcc_code\n", "10000 2 -2\n20000 1 -2\n", "time_ps dcc_code\n10000\n"]:
        path = tmp_path / "ctl_log.txt"
        path.write_text(text)
        with pytest.raises(ValueError):
            measure.read_ctl_log(path)


# model against transistors

def settling_run(step_ps=0.3, late=0, cycles=12):
    """Rows of a run that starts two codes above lock on both loops and steps one code a
    cycle from cycle 2, DCC then QEC, with `late` cycles of extra latency."""
    rows = []
    dcc, qec = 7, -3
    for cycle in range(cycles):
        step = cycle - 2 - late
        if 0 <= step < 4:
            if step % 2 == 0:
                dcc -= 1
            else:
                qec -= 1
        rows.append((cycle, dcc, qec, step_ps * ((dcc - 5) + (qec + 5)) + 0.2))
    return np.array(rows, dtype=float)


def test_model_error_zero_for_the_same_run():
    run = settling_run()
    result = measure.model_error_pct(run, run)
    assert result == (0.0, 0.0, 0.0)


def test_model_error_catches_step_size_and_latency():
    reference = settling_run()
    double = measure.model_error_pct(reference, settling_run(step_ps=0.6))
    half = measure.model_error_pct(reference, settling_run(step_ps=0.15))
    late = measure.model_error_pct(reference, settling_run(late=1))
    assert double.iq_pct == pytest.approx(100) and double.codes_pct == 0
    assert half.iq_pct == pytest.approx(50)
    # the run is 4, 4, 3, 2, 1 codes from its end in cycles 0 to 4: 14 code-cycles
    assert late.codes_pct == pytest.approx(100 * 4 / 14) and late.iq_pct == pytest.approx(100 * 4 / 14)
    assert min(double.worst_pct, half.worst_pct, late.worst_pct) > 20


def test_model_error_one_step_late_at_a_band_edge():
    """A single decision that falls the other way moves one DCC step by one cycle."""
    reference = settling_run()
    model = reference.copy()
    model[2, 1], model[2, 3] = 7, model[2, 3] + 0.3
    result = measure.model_error_pct(reference, model)
    assert result.codes_pct == pytest.approx(100 / 14)
    assert result.iq_pct == pytest.approx(100 * 0.3 / (0.3 * 14))


def test_model_error_ignores_a_constant_offset_and_is_not_symmetric_in_scale():
    reference = settling_run()
    shifted = reference.copy()
    shifted[:, 3] += 0.4
    assert measure.model_error_pct(reference, shifted).worst_pct == pytest.approx(0)
    # scaled by the transistor run's own settling, so the order of the runs matters
    forward = measure.model_error_pct(reference, settling_run(step_ps=0.6)).iq_pct
    backward = measure.model_error_pct(settling_run(step_ps=0.6), reference).iq_pct
    assert forward == pytest.approx(100) and backward == pytest.approx(50)


def test_model_error_aligns_cycles_and_rejects_bad_rows():
    reference = settling_run()
    longer = settling_run(cycles=15)
    assert measure.model_error_pct(reference, longer).worst_pct == 0
    with pytest.raises(ValueError):
        measure.model_error_pct(reference, settling_run(cycles=8))
    with pytest.raises(ValueError):
        measure.model_error_pct(reference, longer[1:])
    held = reference.copy()
    held[:, 1:3] = held[0, 1:3]
    with pytest.raises(ValueError):
        measure.model_error_pct(held, reference)
    garbled = reference.copy()
    garbled[4, 3] = np.nan
    with pytest.raises(ValueError):
        measure.model_error_pct(reference, garbled)
    with pytest.raises(ValueError):
        measure.model_error_pct(reference[:, :3], reference)


# decision phase and sampled detector signals of the loop bench

from harness import loop, ngspice  # noqa: E402


def test_decision_phase_is_the_delay_after_the_input_edge():
    t, ck = waves.square(10 * PS, PERIOD / 2, cycles=12)
    _, fire = waves.square(10 * PS + 37 * PS, PERIOD / 2, cycles=12)
    assert loop.decision_phase(t, ck, fire, 0.7) == pytest.approx(37 * PS, abs=0.5 * PS)


def test_sampled_signals_take_the_ripple_at_the_decision_phase():
    """A 1 mV ripple at the input period on a 2 mV level: sampled over 10 ps at the
    ripple's crest it reads about 3 mV, at its trough about 1 mV; the QEC signal is
    half the difference of its two states."""
    period = PERIOD / 2
    t, ck = waves.square(0.0, period, cycles=40)
    ripple = 1e-3 * np.sin(2 * np.pi * t / period)
    wave = {"time": t, "ck_in": ck, "vdd": 0.7, "dcc": 2e-3 + ripple,
            "qec": np.where(t < t[-1] / 2, 5e-3, -3e-3) + ripple,
            "direct": (0.2 * t[-1], 0.45 * t[-1]), "exchanged": (0.7 * t[-1], 0.95 * t[-1])}
    crest = loop.sampled_signals(wave, period / 4 - 5 * PS, 10 * PS)
    trough = loop.sampled_signals(wave, 3 * period / 4 - 5 * PS, 10 * PS)
    assert crest["dcc_mv"] == pytest.approx(3.0, abs=0.05)
    assert trough["dcc_mv"] == pytest.approx(1.0, abs=0.05)
    assert crest["qec_mv"] == pytest.approx(4.0, abs=0.05)


def test_sampled_signals_fail_without_a_decision_inside_a_window():
    t, ck = waves.square(0.0, PERIOD, cycles=4)
    wave = {"time": t, "ck_in": ck, "vdd": 0.7, "dcc": 0 * t, "qec": 0 * t,
            "direct": (0.0, 10 * PS), "exchanged": (0.5 * t[-1], t[-1])}
    with pytest.raises(ngspice.BenchError):
        loop.sampled_signals(wave, 20 * PS, 10 * PS)


# trim range

def test_code_cover_each_direction_and_worst_in_either_order():
    cover = measure.code_cover(-18.9, -0.6, 17.7)
    assert cover.plus_ps == pytest.approx(17.7)
    assert cover.minus_ps == pytest.approx(18.9)
    # an offset at code 0 counts against one side
    assert measure.code_cover(-11.5, 3.0, 17.2) == pytest.approx((17.2, 11.5, 11.5))
    assert measure.code_cover(-17.2, -3.0, 11.5) == pytest.approx((11.5, 17.2, 11.5))
    assert measure.code_cover(2.0, 9.0, 20.0).worst_ps == pytest.approx(-2.0)


def test_code_cover_rejects_a_reversed_trim_or_garbled_figures():
    with pytest.raises(ValueError, match="wrong way"):
        measure.code_cover(17.7, -0.6, -18.9)
    with pytest.raises(ValueError, match="wrong way"):
        measure.code_cover(-18.9, -0.6, -0.7)
    with pytest.raises(ValueError):
        measure.code_cover(-18.9, np.nan, 17.7)
    with pytest.raises(ValueError):
        measure.code_cover([-18.9, 1.0], -0.6, 17.7)


# supply-induced jitter

def ripple_edges(amplitude, period=PERIOD, edges_per_ripple=64, ripples=2):
    """Edges whose delay follows a cosine of the ripple, symmetric about the middle edge."""
    k = np.arange(edges_per_ripple * ripples + 1)
    phase = 2 * np.pi * (k - k[-1] / 2) / edges_per_ripple
    return 50 * PS + k * period + amplitude * np.cos(phase)


def test_tie_pp_of_a_cosine_delay():
    edges = ripple_edges(1.1 * PS)
    window = (0, edges[-1] + PS)
    assert measure.tie_pp_ps(edges, window) == pytest.approx(2.2, abs=1e-6)

    # a period off the nominal one is a straight line and no error
    slow = ripple_edges(1.1 * PS, period=PERIOD + 0.3 * PS)
    assert measure.tie_pp_ps(slow, (0, slow[-1] + PS)) == pytest.approx(2.2, abs=1e-6)
    assert measure.tie_pp_ps(ripple_edges(0.0), window) == pytest.approx(0.0, abs=1e-6)

    # only the edges inside the window count
    half = (edges[64] - PS, edges[-1] + PS)
    assert measure.tie_pp_ps(edges, half) < 2.2


def test_tie_pp_rejects_missing_or_garbled_edges():
    edges = ripple_edges(1.1 * PS)
    window = (0, edges[-1] + PS)
    with pytest.raises(ValueError, match="missing or extra"):
        measure.tie_pp_ps(np.delete(edges, 40), window)
    with pytest.raises(ValueError):
        measure.tie_pp_ps(edges[::-1], window)
    with pytest.raises(ValueError):
        measure.tie_pp_ps(np.where(np.arange(edges.size) == 7, np.nan, edges), window)
    with pytest.raises(ValueError, match="need at least 4"):
        measure.tie_pp_ps(edges[:3], window)
    with pytest.raises(ValueError, match="need at least 4"):
        measure.tie_pp_ps(edges * 1e12, window)
    with pytest.raises(ValueError):
        measure.tie_pp_ps(edges, (edges[-1], 0))


def test_worst_tie_in_either_order():
    small, large = ripple_edges(0.5 * PS), ripple_edges(1.5 * PS)
    window = (0, large[-1] + PS)
    for order in (("i", "q"), ("q", "i")):
        edges = dict(zip(order, (small, large)))
        name, worst, figures = measure.worst_tie_pp_ps(edges, window)
        assert name == order[1]
        assert worst == pytest.approx(3.0, abs=1e-6)
        assert figures[order[0]] == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(ValueError):
        measure.worst_tie_pp_ps({}, window)
    with pytest.raises(ValueError):
        measure.worst_tie_pp_ps({"i": small, "q": large[:2]}, window)
