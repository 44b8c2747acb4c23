"""Tests of the block measurement functions against signals with known answers."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harness import blocks  # noqa: E402
from harness import measure  # noqa: E402
import waves  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
NS = 1e-9
PERIOD = 156.25 * PS


def square(delay, high=PERIOD / 2, cycles=8, **kwargs):
    """Trapezoid clock 0 to 0.7 V rising at delay + k * PERIOD."""
    return waves.square(delay, PERIOD, high, cycles, **kwargs)


def edges(delay, direction, **kwargs):
    return measure.crossings(*square(delay, **kwargs), 0.35, direction)


# edge shifts

def test_edge_delay_reads_each_edge_of_a_stretched_clock():
    ref_rise, ref_fall = edges(20 * PS, "rise"), edges(20 * PS, "fall")
    out_rise = edges(57 * PS, "rise", high=PERIOD / 2 + 3 * PS)
    out_fall = edges(57 * PS, "fall", high=PERIOD / 2 + 3 * PS)
    window = (2 * PERIOD, 3 * PERIOD)
    assert blocks.edge_delay(ref_rise, out_rise, *window, PERIOD) == pytest.approx(37 * PS, abs=0.01 * PS)
    assert blocks.edge_delay(ref_fall, out_fall, *window, PERIOD) == pytest.approx(40 * PS, abs=0.01 * PS)

    # swapped roles read the wrong way round and land far from 37 ps
    swapped = blocks.edge_delay(out_rise, ref_rise, *window, PERIOD)
    assert swapped == pytest.approx(PERIOD - 37 * PS, abs=0.01 * PS)
    with pytest.raises(blocks.BlockError):
        blocks.edge_delay(out_rise, ref_rise, *window, PERIOD / 2)


def test_edge_delay_fails_on_missing_or_garbled_edges():
    ref, out = edges(20 * PS, "rise"), edges(57 * PS, "rise")
    with pytest.raises(blocks.BlockError):
        blocks.edge_delay(ref, out, 2 * PERIOD, 4 * PERIOD, PERIOD)
    with pytest.raises(blocks.BlockError):
        blocks.edge_delay(ref, out[:2], 6 * PERIOD, 7 * PERIOD, PERIOD)
    with pytest.raises(blocks.BlockError):
        blocks.edge_delay(ref, np.where(out > 3 * PERIOD, np.nan, out), 2 * PERIOD, 3 * PERIOD, PERIOD)
    with pytest.raises(blocks.BlockError):
        blocks.edge_delay(ref[::-1], out, 2 * PERIOD, 3 * PERIOD, PERIOD)


def test_code_table_against_code_zero():
    delays = (40 + 0.25 * np.arange(64) + 0.01 * np.sin(np.arange(64))) * PS
    table = blocks.code_table(delays, "test")
    assert table[0] == 0
    assert table[63] == pytest.approx(0.25 * 63 + 0.01 * np.sin(63), abs=1e-9)
    assert table[1] == pytest.approx(0.25 + 0.01 * np.sin(1), abs=1e-9)


def test_code_table_fails_where_a_step_goes_back():
    delays = (40 + 0.25 * np.arange(64)) * PS
    for bad in (32, 63):
        wrong = delays.copy()
        wrong[bad] = wrong[bad - 1] - 0.1 * PS
        with pytest.raises(blocks.BlockError, match=f"code {bad - 1} to {bad}"):
            blocks.code_table(wrong, "test")
    with pytest.raises(blocks.BlockError):
        blocks.code_table(delays[::-1], "test")
    with pytest.raises(blocks.BlockError):
        blocks.code_table(delays[:63], "test")
    with pytest.raises(blocks.BlockError):
        blocks.code_table(np.where(np.arange(64) == 5, np.nan, delays), "test")


def test_launch_delay_follows_the_flop_past_a_clock_period():
    clock = np.arange(1, 12) * PERIOD
    flop = clock[::2] + 0.3 * PERIOD
    out = flop + 0.9 * PERIOD
    delays = blocks.launch_delays(clock, flop, out, 2 * PERIOD, 8 * PERIOD, PERIOD)
    assert delays == pytest.approx(np.full(3, 1.2 * PERIOD))

    # reading the last clock before the output would give 0.2 periods
    near = blocks.launch_delays(clock, flop, flop + 20 * PS, 2 * PERIOD, 8 * PERIOD, PERIOD)
    assert near == pytest.approx(np.full(3, 0.3 * PERIOD + 20 * PS))


def test_launch_delay_fails_without_a_flop_edge():
    clock = np.arange(1, 12) * PERIOD
    flop = clock[::2] + 0.3 * PERIOD
    out = flop + 0.2 * PERIOD
    with pytest.raises(blocks.BlockError):
        blocks.launch_delays(clock, flop[:1], out, 2 * PERIOD, 8 * PERIOD, PERIOD)
    with pytest.raises(blocks.BlockError):
        blocks.launch_delays(clock, flop, out, 20 * PERIOD, 30 * PERIOD, PERIOD)


def test_nearest_skew_sign_in_both_orders():
    assert blocks.nearest_skew(100 * PS, [40 * PS, 101.5 * PS, 190 * PS], 20 * PS) == pytest.approx(1.5 * PS)
    assert blocks.nearest_skew(100 * PS, [40 * PS, 98.5 * PS, 190 * PS], 20 * PS) == pytest.approx(-1.5 * PS)
    with pytest.raises(blocks.BlockError):
        blocks.nearest_skew(100 * PS, [40 * PS, 190 * PS], 20 * PS)
    with pytest.raises(blocks.BlockError):
        blocks.nearest_skew(100 * PS, [], 20 * PS)


# averages and ripple

def pulse_train(amplitude, duty=0.25, offset=0.1, cycles=6, step=0.1 * PS):
    t = np.arange(0, cycles * PERIOD + step / 2, step)
    high = np.mod(t, PERIOD) < duty * PERIOD
    return t, offset + amplitude * high


def test_period_means_of_a_pulse_train():
    t, v = pulse_train(2.0)
    middles, means = blocks.period_means(t, v, PERIOD, PERIOD, 4)
    assert middles == pytest.approx((np.arange(4) + 1.5) * PERIOD)
    assert means == pytest.approx(np.full(4, 0.6), abs=2e-3)

    ramp = 3.0 * t / t[-1]
    _, ramp_means = blocks.period_means(t, ramp, 0.0, PERIOD, 6)
    assert ramp_means == pytest.approx(3.0 * (np.arange(6) + 0.5) * PERIOD / t[-1], rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.period_means(t, v, 4 * PERIOD, PERIOD, 4)


def test_sampled_ripple_takes_the_larger_side_with_its_sign():
    t, v = pulse_train(2.0)
    assert blocks.sampled_ripple(t, v, PERIOD, PERIOD, 4) == pytest.approx(1.5, abs=5e-3)
    t, v = pulse_train(-2.0)
    assert blocks.sampled_ripple(t, v, PERIOD, PERIOD, 4) == pytest.approx(-1.5, abs=5e-3)
    t, v = pulse_train(2.0, duty=0.75)
    assert blocks.sampled_ripple(t, v, PERIOD, PERIOD, 4) == pytest.approx(-1.5, abs=5e-3)


def test_sampled_ripple_fails_on_garbled_samples():
    t, v = pulse_train(2.0)
    with pytest.raises(blocks.BlockError):
        blocks.sampled_ripple(t, np.where(t > 2 * PERIOD, np.nan, v), PERIOD, PERIOD, 4)
    with pytest.raises(blocks.BlockError):
        blocks.sampled_ripple(t[::-1], v, PERIOD, PERIOD, 4)
    with pytest.raises(blocks.BlockError):
        blocks.sampled_ripple(t, v, PERIOD, 5 * PERIOD, 4)


# settling

def test_time_constant_of_a_rise_and_a_fall():
    t = np.linspace(0, 6 * NS, 40)
    for amplitude in (2.0, -2.0):
        tau, final, found = blocks.fit_settling(t, 3.0 + amplitude * np.exp(-t / (1.5 * NS)))
        assert tau == pytest.approx(1.5 * NS, rel=1e-3)
        assert final == pytest.approx(3.0, abs=1e-6)
        assert found == pytest.approx(amplitude, rel=1e-3)


def test_fixed_time_constant_extrapolates_the_final_value():
    t = np.linspace(2 * NS, 4 * NS, 12)
    v = 0.02 - 0.05 * np.exp(-t / (1.5 * NS))
    tau, final, _ = blocks.fit_settling(t, v, 1.5 * NS)
    assert tau == 1.5 * NS
    assert final == pytest.approx(0.02, abs=1e-9)
    assert v[-1] < 0.02 - 1e-3


def test_time_constant_fails_without_settling():
    t = np.linspace(0, 6 * NS, 40)
    with pytest.raises(blocks.BlockError):
        blocks.fit_settling(t, np.full(t.size, 0.3))
    with pytest.raises(blocks.BlockError):
        blocks.fit_settling(t, np.sin(t / NS * 7))
    with pytest.raises(blocks.BlockError):
        blocks.fit_settling(t[:3], np.exp(-t[:3] / NS))
    with pytest.raises(blocks.BlockError):
        blocks.fit_settling(t, np.where(t > NS, np.nan, np.exp(-t / NS)))
    with pytest.raises(blocks.BlockError):
        blocks.fit_settling(t, np.exp(-t / NS), -1.0)


# mismatch

def test_pelgrom_sigma_scales_with_area():
    assert blocks.pelgrom_sigma(3, 20e-9) == pytest.approx(0.015)
    assert blocks.pelgrom_sigma(12, 20e-9) == pytest.approx(0.0075)
    assert blocks.pelgrom_sigma(1, 120e-9) == pytest.approx(0.015 * np.sqrt(0.5))
    with pytest.raises(blocks.BlockError):
        blocks.pelgrom_sigma(0, 20e-9)


def test_spice_numbers():
    assert blocks.spice_number("20n") == pytest.approx(20e-9)
    assert blocks.spice_number("1.5k") == pytest.approx(1500)
    assert blocks.spice_number("3meg") == pytest.approx(3e6)
    assert blocks.spice_number("120") == 120
    with pytest.raises(blocks.BlockError):
        blocks.spice_number("twenty")


def test_mismatch_copy_draws_one_value_a_device():
    text = (CASES / "blocks_cell.sp").read_text()
    name, copy = blocks.mismatch_copy(text, "pair", 3)
    assert name == "pair_seed3"
    lines = copy.splitlines()
    assert lines[0].split()[:2] == [".subckt", "pair_seed3"]
    assert lines[-1] == ".ends pair_seed3"
    found = [float(line.split("delvtrand=")[1].split()[0]) for line in lines if "delvtrand=" in line]
    rng = np.random.default_rng(3)
    expected = [rng.standard_normal() * sigma for sigma in (0.015, 0.0075, 0.015 * np.sqrt(0.5))]
    assert found == pytest.approx(expected, rel=1e-5)
    assert "$ reference size" in lines[1] and lines[1].index("delvtrand") < lines[1].index("$")
    assert "Cw_out out vss {cwire}" in lines

    other = blocks.mismatch_copy(text, "pair", 4)[1]
    assert other != copy.replace("seed3", "seed4")


def test_mismatch_copy_fails_on_a_missing_cell_or_size():
    text = (CASES / "blocks_cell.sp").read_text()
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_copy(text, "nokit_cell", 1)
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_copy(text, "nosize", 1)
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_copy(blocks.mismatch_copy(text, "other", 1)[1].replace("other_seed1", "other"), "other", 2)


def test_offset_sigma_of_eight_seeds():
    assert blocks.offset_sigma(np.arange(1, 9)) == pytest.approx(np.sqrt(6.0))
    assert blocks.offset_sigma(10 + 2 * np.arange(1, 9)) == pytest.approx(2 * np.sqrt(6.0))
    with pytest.raises(blocks.BlockError):
        blocks.offset_sigma(np.arange(1, 8))
    with pytest.raises(blocks.BlockError):
        blocks.offset_sigma([1, 2, 3, np.nan, 5, 6, 7, 8])


# stimulus and parameter file

def test_code_bits_are_active_low_and_weighted():
    changes = [(0.0, 0), (1 * NS, 5), (2 * NS, 4)]
    assert blocks._code_pwl(0.7, changes, 0) == "pwl(0.000000e+00 0.7 1.000000e-09 0.7 1.015000e-09 0 " \
                                                  "2.000000e-09 0 2.015000e-09 0.7)"
    assert blocks._code_pwl(0.7, changes, 2) == "pwl(0.000000e+00 0.7 1.000000e-09 0.7 1.015000e-09 0)"
    assert blocks._code_pwl(0.7, changes, 1) == "pwl(0.000000e+00 0.7)"
    assert blocks._code_pwl(0.7, [(0.0, 32)], 5) == "0"
    assert blocks._trim_levels(-1) == [1] * 7
    assert blocks._trim_levels(5) == [0, 0, 0, 0, 1, 0, 1]
    with pytest.raises(blocks.BlockError):
        blocks._trim_levels(64)


def contract_values():
    values = {name: np.arange(count, dtype=float) + 0.5 for name, count in blocks.CONTRACT}
    values["corner"] = "tt"
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_params.txt"
    blocks.write_params(path, contract_values(), {"cmp_noise_mv": ["estimate from the pair"]})
    lines = path.read_text().splitlines()
    entries = [line.split() for line in lines if not line.startswith("#")]
    assert [words[0] for words in entries] == [name for name, _ in blocks.CONTRACT]
    for words, (name, count) in zip(entries, blocks.CONTRACT):
        assert len(words) == count + 1
    assert entries[0] == ["corner", "tt"]
    noise = [number for number, line in enumerate(lines) if line.startswith("cmp_noise_mv")][0]
    assert lines[noise - 1] == "# estimate from the pair"


def test_parameter_file_fails_on_a_bad_entry(tmp_path):
    path = tmp_path / "model_params.txt"
    missing = contract_values()
    del missing["cmp_noise_mv"]
    short = contract_values()
    short["dcc_rise_ps"] = short["dcc_rise_ps"][:63]
    garbled = contract_values()
    garbled["qec_det_gain"] = np.nan
    extra = contract_values()
    extra["qec_det_zero_ps"] = 1.0
    corner = contract_values()
    corner["corner"] = "tt hot"
    for values in (missing, short, garbled, extra, corner):
        with pytest.raises(blocks.BlockError):
            blocks.write_params(path, values, {})


def test_idle_comparator_is_held_in_precharge():
    netlist = (ROOT / "cells" / "sacomp.sp").read_text()
    lines = blocks._idle_comparator(netlist, "avp", "avn")
    # cmp_clk tied low, so the tail and the regeneration stay off
    assert "vcmp cmp_clk 0 0" in lines
    assert any(line.startswith("xcmp cmp_clk avp avn az vdd 0 ") for line in lines)
    body = lines[lines.index(".subckt blk_sacomp_idle clk inp inn az vdd vss") + 1:lines.index(".ends blk_sacomp_idle")]
    names = sorted(line.split()[0].lower() for line in body)
    assert names == sorted(blocks.IDLE_DEVICES)
    # each device exactly as the cell has it, without its comment
    cell = [line.split("$")[0].rstrip() for line in blocks.subckt_text(netlist, "sacomp")]
    assert all(line in cell for line in body)
    with pytest.raises(blocks.BlockError):
        blocks._idle_comparator(netlist.replace("Naz ", "Nazz "), "avp", "avn")


def test_deck_stop_time_keeps_ten_digits():
    stop = 4 * 29 / 2.4e9
    tran = next(line for line in blocks._control(["v(a)"], stop, "a.txt", ["v(a)"], "done")
                if line.startswith("tran"))
    assert float(tran.split()[2]) == pytest.approx(stop, rel=1e-9, abs=0)


def test_every_block_deck_keeps_the_kit_step():
    def step(lines):
        return next(line for line in lines if line.startswith("tran")).split()[4]

    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}
    lines, _ = blocks.settling_deck(env, 6.4e9, {"dcc": 3, "qec": 3}, blocks._settle_presets(0.7, 6.4e9))
    assert step(lines) == "1p"
    assert step(blocks._control(["v(a)"], 1e-9, "a.txt", ["v(a)"], "done")) == "1p"


def test_comparator_nulls_search_each_source_at_its_common_mode(monkeypatch):
    searched = []

    def reversal(env, folder, vp_mv, vn_mv, source):
        searched.append((source, vp_mv, vn_mv))
        return {"dcc": 3, "qec": -2}[source]

    monkeypatch.setattr(blocks, "comparator_reversal", reversal)
    with ThreadPoolExecutor(max_workers=2) as pool:
        nulls = blocks.comparator_nulls({"dir": Path("run")}, {"dcc": 332.2, "qec": 379.4}, pool)
    assert nulls == {"dcc": 3, "qec": -2}
    assert sorted(searched) == [("dcc", 332.2, 332.2), ("qec", 379.4, 379.4)]


def test_seed_count_from_the_command_line():
    assert blocks.seed_count([]) == 8
    assert blocks.seed_count(["--seeds", "64"]) == 64
    for bad in (["--seeds"], ["--seeds", "0"], ["--seeds", "x"], ["--seed", "8"], ["--seeds", "8", "9"]):
        with pytest.raises(ValueError):
            blocks.seed_count(bad)


# settling on the loop's schedule

CONTROL = 64 / 6.4e9


def exponential_readings(before, final, tau, period=CONTROL):
    """The detector just before the firings half a cycle before, and half, one and a half and
    two and a half cycles after a step from before to final with one time constant."""
    after = np.array([0.5, 1.5, 2.5]) * period
    return np.concatenate(([before], final + (before - final) * np.exp(-after / tau)))


def test_fraction_left_of_a_known_exponential():
    for before, final in ((45.0, -47.0), (-30.0, 12.0)):
        for tau in (2 * NS, 4 * NS):
            left, settled = blocks.fraction_left(exponential_readings(before, final, tau), 5.0)
            assert left == pytest.approx(np.exp(-1.5 * CONTROL / tau), rel=1e-6)
            assert settled == pytest.approx(final, abs=1e-9)

    # twice the time constant leaves far more, and readings out of order fail
    slow = blocks.fraction_left(exponential_readings(45.0, -47.0, 4 * NS), 5.0)[0]
    fast = blocks.fraction_left(exponential_readings(45.0, -47.0, 2 * NS), 5.0)[0]
    assert slow > 10 * fast
    swapped = exponential_readings(45.0, -47.0, 4 * NS)[[0, 2, 1, 3]]
    with pytest.raises(blocks.BlockError):
        blocks.fraction_left(swapped, 5.0)


def test_fraction_left_fails_on_garbled_readings():
    good = exponential_readings(45.0, -47.0, 3 * NS)
    with pytest.raises(blocks.BlockError):
        blocks.fraction_left(good[:3], 5.0)
    with pytest.raises(blocks.BlockError):
        blocks.fraction_left(np.where(np.arange(4) == 2, np.nan, good), 5.0)
    # a step far smaller than asked for was not applied
    with pytest.raises(blocks.BlockError):
        blocks.fraction_left(exponential_readings(1.0, -1.0, 3 * NS), 5.0)
    # a level that grows after the change does not settle
    with pytest.raises(blocks.BlockError):
        blocks.fraction_left([45.0, -20.0, -30.0, -45.0], 5.0)


def test_settling_tau_and_its_floor():
    delay = 1.5 * CONTROL
    assert blocks.settling_tau(np.exp(-delay / (2 * NS)), delay, 1e-5) == pytest.approx(2 * NS, rel=1e-9)
    assert blocks.settling_tau(0.05, delay, 1e-5) == pytest.approx(delay / np.log(20), rel=1e-9)
    # at or below the floor, and an overshoot, give the floor's time constant, never zero or infinity
    at_floor = delay / np.log(1e5)
    for left in (1e-5, 1e-7, 0.0, -0.002):
        assert blocks.settling_tau(left, delay, 1e-5) == pytest.approx(at_floor, rel=1e-9)
    for left in (1.0, 1.5, np.nan):
        with pytest.raises(blocks.BlockError):
            blocks.settling_tau(left, delay, 1e-5)
    with pytest.raises(blocks.BlockError):
        blocks.settling_tau(0.01, delay, 0.0)


def test_worse_takes_the_larger_part_left_in_either_order():
    assert blocks.worse(0.01, 0.03) == blocks.worse(0.03, 0.01) == 0.03
    assert blocks.worse(-0.04, 0.002) == blocks.worse(0.002, -0.04) == 0.002
    with pytest.raises(blocks.BlockError):
        blocks.worse(0.01, np.nan)


def test_settling_schedule_follows_the_loop():
    plan = blocks.settling_schedule(6.4e9)
    assert plan["control"] == pytest.approx(10 * NS)
    assert np.diff(plan["read"]) == pytest.approx(np.full(3, 10 * NS))
    before, half, counted, _ = plan["read"]
    assert plan["change"] - before == pytest.approx(5 * NS)
    assert counted - plan["change"] == pytest.approx(15 * NS)
    assert half - plan["change"] == pytest.approx(5 * NS)
    # the change falls on an output period, where the stepped sources agree
    periods = plan["change"] * 3.2e9
    assert periods == pytest.approx(round(periods), abs=1e-6)


def settling_waves(path, taus, columns=None, stop=None):
    """wrdata file of the settling deck's detectors, each stepping at the change with its own tau."""
    plan = blocks.settling_schedule(6.4e9)
    t = np.linspace(0, stop or plan["stop"], 4001)
    after = np.clip(t - plan["change"], 0, None)
    steps = {"chop": (47.0, -47.0), "skew": (57.0, 9.5), "dcc": (48.0, 9.9)}
    data = {"time": t}
    for cell, (before, final) in steps.items():
        difference = (final + (before - final) * np.exp(-after / taus[cell])) / 1e3
        data[f"v(avp_{cell})"] = 0.38 + difference / 2
        data[f"v(avn_{cell})"] = 0.38 - difference / 2
    names = columns or list(data)
    lines = [" ".join(names)] + [" ".join(f"{data[name][k]:.12e}" for name in names) for k in range(t.size)]
    path.write_text("\n".join(lines) + "\n")


def fake_settling(monkeypatch, tmp_path, write):
    monkeypatch.setattr(blocks.ngspice, "spiceinit", lambda folder: None)
    monkeypatch.setattr(blocks, "_run", lambda env, name, lines, marker: write(tmp_path / "settling.txt"))
    env = {"dir": tmp_path, "vdd": 0.7, "header": tmp_path / "h", "netlist": tmp_path / "n", "corner": "tt"}
    return blocks.measure_settling(env, 6.4e9, {"dcc": 3, "qec": 3})


def test_measure_settling_reads_each_detector(monkeypatch, tmp_path):
    taus = {"chop": 2.5 * NS, "skew": 3.0 * NS, "dcc": 2.0 * NS}
    result = fake_settling(monkeypatch, tmp_path, lambda path: settling_waves(path, taus))
    delay = 15 * NS
    for name, cell in (("chop_left", "chop"), ("qec_step_left", "skew"), ("dcc_step_left", "dcc")):
        assert result[name] == pytest.approx(np.exp(-delay / taus[cell]), rel=1e-3)
    assert result["step_left"] == pytest.approx(result["qec_step_left"])
    assert result["qec_det_tau_ns"] == pytest.approx(3.0, rel=1e-3)
    assert result["dcc_det_tau_ns"] == pytest.approx(2.0, rel=1e-3)
    assert result["decision_delay_s"] == pytest.approx(delay)

    # the other way round the chop reversal is the worse, and the dcc step the worse step
    taus = {"chop": 3.0 * NS, "skew": 2.5 * NS, "dcc": 2.8 * NS}
    result = fake_settling(monkeypatch, tmp_path, lambda path: settling_waves(path, taus))
    assert result["qec_det_tau_ns"] == pytest.approx(3.0, rel=1e-3)
    assert result["step_left"] == pytest.approx(result["dcc_step_left"])


def test_measure_settling_fails_on_missing_or_short_waves(monkeypatch, tmp_path):
    taus = {"chop": 2.5 * NS, "skew": 3.0 * NS, "dcc": 2.0 * NS}
    with pytest.raises(blocks.BlockError):
        fake_settling(monkeypatch, tmp_path, lambda path: None)
    with pytest.raises(blocks.BlockError):
        fake_settling(monkeypatch, tmp_path, lambda path: settling_waves(
            path, taus, ["time", "v(avp_chop)", "v(avn_chop)", "v(avp_skew)", "v(avn_skew)", "v(avp_dcc)"]))
    with pytest.raises(blocks.BlockError):
        fake_settling(monkeypatch, tmp_path, lambda path: settling_waves(path, taus, stop=30 * NS))
