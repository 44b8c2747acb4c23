"""Tests of the random jitter budget against nodes with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import budget  # noqa: E402

PS = 1e-12
FF = 1e-15


def ramp_isf(capacitance, slew, duration, points=201):
    """A node charged at a constant rate: charge q put on it during the ramp moves its
    crossing by -q / (C * slew), so Gamma is flat over the ramp."""
    tau = np.linspace(-duration, 0.0, points)
    return tau, np.full_like(tau, -1 / (capacitance * slew))


def test_white_noise_on_a_linear_ramp():
    capacitance, slew, duration = 2 * FF, 0.7 / (10 * PS), 10 * PS
    white = 4e-24
    tau, gamma = ramp_isf(capacitance, slew, duration)
    # charge variance (S / 2) T, seen as a voltage on C and read through the slew
    expected = white / 2 * duration / capacitance ** 2 / slew ** 2
    assert budget.white_variance(tau, gamma, white) == pytest.approx(expected, rel=1e-9, abs=0)
    assert math.sqrt(expected) / PS == pytest.approx(0.0319, rel=1e-2, abs=0)


def test_white_density_that_follows_the_bias():
    tau = np.linspace(0.0, 10 * PS, 101)
    gamma = np.full_like(tau, 1e4)
    rising = 1e-23 * tau / tau[-1]
    assert budget.white_variance(tau, gamma, rising) == pytest.approx(0.5 * 1e8 * 0.5e-23 * 10 * PS, rel=1e-9, abs=0)


def test_flicker_through_the_isf_mean():
    tau, gamma = ramp_isf(2 * FF, 0.7 / (10 * PS), 10 * PS)
    power = 1e-14
    expected = (gamma[0] * 10 * PS) ** 2 * power
    assert budget.flicker_variance(tau, gamma, power) == pytest.approx(expected, rel=1e-9, abs=0)
    # a sign change inside the window cancels
    odd = 1e4 * np.sin(2 * np.pi * tau / (10 * PS))
    assert budget.flicker_variance(tau, odd, power) < 1e-9 * budget.flicker_variance(tau, np.abs(odd), power)


def test_spectrum_split_and_band_power():
    freq = np.geomspace(1e5, 1e11, 61)
    white, corner = 3e-24, 3e7
    excess = white * corner / freq
    found_white, flicker = budget.split_spectrum(freq, white + excess)
    assert found_white == pytest.approx(white * (1 + corner / 1e11), rel=1e-12, abs=0)
    expected = white * corner * math.log(1.6e9 / 1e6)
    assert budget.band_power(freq, flicker, 1e6, 1.6e9) == pytest.approx(expected, rel=0.01, abs=0)
    with pytest.raises(budget.BudgetError):
        budget.band_power(freq, flicker, 1e4, 1e9)


def test_bad_inputs_fail():
    tau = np.array([0.0, 2 * PS, 1 * PS])
    with pytest.raises(budget.BudgetError):
        budget.white_variance(tau, np.ones(3), 1e-24)
    with pytest.raises(budget.BudgetError):
        budget.white_variance(np.array([0.0, 1 * PS]), np.ones(2), -1e-24)
    with pytest.raises(budget.BudgetError):
        budget.split_spectrum([1e6, 1e7], [1e-24, 0.0])
    with pytest.raises(budget.BudgetError):
        budget.white_variance(np.array([0.0]), np.ones(1), 1e-24)


def entry(node, stage, edge, white, flicker=0.0):
    tau, gamma = ramp_isf(2 * FF, 0.7 / (10 * PS), 10 * PS)
    return {"node": node, "stage": stage, "edge": edge, "tau": tau.tolist(), "gamma": gamma.tolist(),
            "white": white, "flicker": flicker}


def test_nodes_add_in_power_by_stage_and_the_worst_edge_is_named():
    one = budget.white_variance(*ramp_isf(2 * FF, 0.7 / (10 * PS), 10 * PS), 4e-24)
    entries = [entry("ckb", "ibuf", "rise", 4e-24), entry("cka", "dcc_cell", "rise", 8e-24),
               entry("ckb", "ibuf", "fall", 4e-24)]
    found, worst = budget.budget(entries)
    assert worst == "rise"
    total, by_stage, by_node = found["rise"]
    assert total == pytest.approx(math.sqrt(3 * one), rel=1e-9, abs=0)
    assert by_stage["dcc_cell"] == pytest.approx(2 * one, rel=1e-9, abs=0)
    assert by_stage["obuf"] == 0.0
    assert set(by_node) == {"ckb", "cka"}
    with pytest.raises(budget.BudgetError):
        budget.edge_budget([entry("ckb", "pll", "rise", 4e-24)])


def test_report_states_the_band_and_the_worst_edge():
    data = {"corner": "tt", "fin_hz": 6.4e9, "band_hz": [1e6, 1.6e9],
            "entries": [entry("ckb", "ibuf", "rise", 4e-24, 1e-14)]}
    lines, found, worst = budget.report(data)
    assert "1 MHz to 1.6 GHz" in lines[0]
    assert lines[-1].startswith("worst edge: rise")
    assert any(line.strip().startswith("ibuf") and "100.0 %" in line for line in lines)
