"""Tests of the crossing-corner generator's reading and judging of deck print-outs."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harness import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"
PREFIXES = ("qec_det_",)


def qec_det_rules():
    return [rule for rule in crossings.RULES if rule.bench == "qec_det"]


def read(name):
    text = (CASES / name).read_text()
    return text, *crossings.read_figures(text, PREFIXES)


def by_figure(verdicts):
    return {verdict.rule.figure: verdict for verdict in verdicts}


def rule(kind, limit, measurement=False):
    return crossings.Rule("sacomp", "sacomp_x", kind, limit, "mV", "test", "test", measurement)


def verdict_for(kind, limit, value, measurement=False):
    return crossings.judge([rule(kind, limit, measurement)], "ff_hot", {"sacomp_x": value}, {}, [])[0]


# reading

def test_known_print_out_reads_every_figure_and_nothing_else():
    text, figures, problems = read("crossings_qec_det.log")
    assert problems == {}
    assert crossings.check_log(text, 0) == []
    assert figures["qec_det_ripple_sampled_mv"] == pytest.approx(0.453842)
    assert figures["qec_det_chop_left"] == pytest.approx(0.0259235)
    assert figures["qec_det_gain_exchanged_mv_per_ps"] == pytest.approx(-9.19449)
    assert figures["qec_det_failed_meas"] == 0
    assert len(figures) == 9
    assert "vmax" not in figures and "vavg" not in figures


def test_known_print_out_judged_with_a_pass_and_a_miss():
    _, figures, problems = read("crossings_qec_det.log")
    verdicts = by_figure(crossings.judge(qec_det_rules(), "ff_hot", figures, problems, []))
    assert verdicts["qec_det_ripple_sampled_mv"].status == "missed"
    assert verdicts["qec_det_chop_left"].status == "met"
    assert verdicts["qec_det_failed_meas"].status == "met"


def test_garbled_figures_fail():
    text, figures, problems = read("crossings_qec_det_garbled.log")
    assert set(problems) == {"qec_det_chop_left", "qec_det_ripple_sampled_mv", "qec_det_cm_mv"}
    assert "qec_det_cm_mv" not in figures
    verdicts = by_figure(crossings.judge(qec_det_rules(), "ff_hot", figures, problems, []))
    assert verdicts["qec_det_ripple_sampled_mv"].status == "failed"
    assert verdicts["qec_det_chop_left"].status == "failed"
    assert math.isnan(verdicts["qec_det_chop_left"].value)


def test_stopped_run_fails_every_rule_and_names_why():
    text, figures, problems = read("crossings_qec_det_stopped.log")
    run_problems = crossings.check_log(text, 0)
    assert any("end of the control section" in problem for problem in run_problems)
    assert any("Timestep too small" in problem for problem in run_problems)
    assert "qec_det_ripple_sampled_mv" not in figures
    verdicts = crossings.judge(qec_det_rules(), "ff_hot", figures, problems, run_problems)
    assert {(verdict.status, verdict.reason) for verdict in verdicts} == {("failed", "run failed")}

    # the same figures from a clean end still miss nothing they did not print
    verdicts = by_figure(crossings.judge(qec_det_rules(), "ff_hot", figures, problems, []))
    assert verdicts["qec_det_ripple_sampled_mv"].reason == "not printed"
    assert verdicts["qec_det_chop_left"].status == "met"


def test_exit_code_alone_fails_a_run():
    text, _, _ = read("crossings_qec_det.log")
    assert crossings.check_log(text, 1) == ["exit code 1"]
    assert crossings.check_log("", 0) != []


def test_corner_header():
    header = crossings.read_header(CASES / "crossings_corner.spice")
    assert header == {"process": "ff", "temp": 125, "vdd": 0.665, "rscale": 0.8, "cscale": 0.8}
    with pytest.raises(crossings.CrossingError):
        crossings.read_header(CASES / "crossings_qec_det.log")


# judging

def test_limits_catch_a_factor_of_two_and_a_sign():
    assert verdict_for("max", 0.3, 0.15).status == "met"
    assert verdict_for("max", 0.3, 0.3).status == "met"
    assert verdict_for("max", 0.3, 0.6).status == "missed"
    assert verdict_for("min", 20, 40).status == "met"
    assert verdict_for("min", 20, 10).status == "missed"
    assert verdict_for("abs_max", 0.1, -0.05).status == "met"
    assert verdict_for("abs_max", 0.1, -0.2).status == "missed"
    assert verdict_for("above", 0, 0.5).status == "met"
    assert verdict_for("above", 0, -0.5).status == "missed"
    assert verdict_for("above", 0, 0).status == "missed"
    assert verdict_for("equal", 1, 0).status == "missed"


def test_failed_measurements_are_a_failure_not_a_miss():
    assert verdict_for("equal", 0, 0, measurement=True).status == "met"
    assert verdict_for("equal", 0, 2, measurement=True).status == "failed"


def test_worst_miss_in_either_order():
    twice = verdict_for("max", 0.3, 0.6)
    four_times = verdict_for("max", 0.3, 1.2)
    quarter_short = verdict_for("min", 20, 15)
    nothing = verdict_for("min", 20, 0)
    assert crossings.worst([twice, four_times, quarter_short]) is four_times
    assert crossings.worst([four_times, quarter_short, twice]) is four_times
    assert crossings.worst([quarter_short, twice]) is twice
    assert crossings.worst([twice, quarter_short]) is twice
    assert crossings.worst([nothing, verdict_for("max", 0.3, 0.45)]) is nothing
    assert crossings.worst([verdict_for("max", 0.3, 0.45), nothing]) is nothing


def test_every_rule_names_a_figure_its_bench_reads():
    benches = {bench.name: bench for bench in crossings.BENCHES}
    for each in crossings.RULES:
        assert each.figure.startswith(benches[each.bench].prefixes), each.figure


def test_values_print_without_exponents():
    assert crossings.format_value(1666.67) == "1667"
    assert crossings.format_value(66.8) == "66.8"
    assert crossings.format_value(0.0259235) == "0.0259"
    assert crossings.format_value(1.0) == "1"
    assert crossings.format_value(-9.19449) == "-9.19"


# summary

def sacomp_run(step, problems=()):
    run = crossings.Run("sacomp", "ss_cold", 0, 60.0, 60.0, Path("."))
    run.figures = {"sacomp_trim_step_mv": step, "sacomp_decision_ps": 239.0}
    run.problems = list(problems)
    run.header = crossings.read_header(CASES / "crossings_corner.spice")
    return run


def test_summary_names_misses_failures_and_far_nominals():
    rules = [each for each in crossings.RULES if each.bench == "sacomp"]
    run = sacomp_run(3.05)
    verdicts = crossings.judge(rules, "ss_cold", run.figures, {}, [])
    text = crossings.corner_summary("ss_cold", [run], verdicts)
    assert "every bench ran to its end" in text
    assert "`sacomp_decision_ps` at 239 ps against ≤ 200 ps" in text
    assert "`sacomp_trim_step_mv` was 3.05 mV, 3 times its nominal 1 mV" in text

    run = sacomp_run(1.2, problems=["exit code 1"])
    verdicts = crossings.judge(rules, "ss_cold", run.figures, {}, run.problems)
    text = crossings.corner_summary("ss_cold", [run], verdicts)
    assert "these runs failed: `sacomp` (exit code 1)" in text
    assert "nominal" not in text and "missed" not in text
