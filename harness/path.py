#!/usr/bin/env python3
"""Bench path: untrimmed high time, retiming margin and edge spread of the output paths over mismatch seeds."""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from harness import blocks, ngspice, seeded


PHASES = seeded.PHASES
PS = blocks.PS
SKEW_PS = 15.0
STAGES = ("rflop", "qec_cell", "obuf")

# 15 ps of skew takes 42 to 55 codes over the corners, so it lies between 40 and 56.
# The end codes get a deck of their own only where 56 falls short.
COARSE_CODES = (0, 40, 56, -40, -56)
END_CODES = (63, -63)


def fin_from_env(environ):
    text = environ.get("SIGNOFF_FIN")
    if not text:
        raise blocks.BlockError("no SIGNOFF_FIN: the rows' rate reaches the bench through the environment")
    try:
        fin = float(text)
    except ValueError:
        raise blocks.BlockError(f"SIGNOFF_FIN {text!r} is not a number") from None
    if not 1e9 < fin < 2e10:
        raise blocks.BlockError(f"SIGNOFF_FIN {text!r} is not an input rate in Hz")
    return fin


# measurements

def iq_lag_ps(edges, period_out):
    """Q edge less I edge (ps), rising and falling averaged, as the QEC detector weighs both."""
    if not period_out > 0:
        raise blocks.BlockError(f"output period {period_out!r} must be positive")
    lags = [(edges["q"][k] - edges["i"][k]) % period_out for k in (0, 1)]
    return float(np.mean(lags)) / PS


def codes_for_skew(codes, lags_ps, skew_ps):
    """Signed codes that correct +skew_ps and -skew_ps of I-to-Q skew (Q late is positive).

    lags_ps is the I-to-Q lag at each coarse code, code 0 among them. The code that
    corrects +skew_ps moves the lag by -skew_ps. Each code is interpolated between
    the coarse codes around it and rounded.
    """
    codes = np.asarray(codes, dtype=float)
    lags = np.asarray(lags_ps, dtype=float)
    if codes.ndim != 1 or codes.shape != lags.shape or not np.all(np.isfinite(lags)):
        raise blocks.BlockError("need one finite lag for every coarse code")
    if np.count_nonzero(codes == 0) != 1:
        raise blocks.BlockError("the coarse codes must hold code 0 once")
    order = np.argsort(codes)
    codes, lags = codes[order], lags[order]
    shifts = lags - lags[codes == 0][0]
    if np.any(np.diff(shifts) <= 0):
        raise blocks.BlockError("the I-to-Q lag does not grow with the code: "
                                + " ".join(f"{int(c)}:{s:.2f}" for c, s in zip(codes, shifts)))
    found = []
    for target in (-skew_ps, skew_ps):
        if not shifts[0] <= target <= shifts[-1]:
            raise blocks.BlockError(f"the QEC moves the lag {shifts[0]:.2f} to {shifts[-1]:.2f} ps, "
                                    f"short of {target:+.1f} ps")
        found.append(int(np.rint(np.interp(target, shifts, codes))))
    return tuple(found)


def retime_margins_ps(clock_rises, data_edges, start, stop, period):
    """Setup and hold (ps) of every data edge in [start, stop).

    Setup runs from the data edge to the flop's next clock rise and hold from its
    last clock rise to the data edge, as benches/retime.sp measures them. Nothing
    is taken off for the flop's own setup and hold times.
    """
    clock = blocks._edge_array("clock", clock_rises)
    data = blocks._edge_array("data", data_edges)
    inside = data[(data >= start) & (data < stop)]
    if inside.size == 0:
        raise blocks.BlockError(f"no data edge in {start:.4e} to {stop:.4e} s")
    setups, holds = [], []
    for edge in inside:
        before, after = clock[clock <= edge], clock[clock > edge]
        if before.size == 0 or after.size == 0 or after[0] - before[-1] > 1.5 * period:
            raise blocks.BlockError(f"no clock rise a period either side of the data edge at {edge:.4e} s")
        setups.append(after[0] - edge)
        holds.append(edge - before[-1])
    return np.array(setups) / PS, np.array(holds) / PS


def stage_delays(clock_rises, stage_edges, start, stop, period):
    """Delay (s) from the launching clock rise to each stage's edge, for the one last-stage
    edge in [start, stop). stage_edges holds each stage's edges of one direction, first
    stage first; no stage inverts."""
    clock = blocks._edge_array("clock", clock_rises)
    stages = [blocks._edge_array(f"stage {k}", edges) for k, edges in enumerate(stage_edges)]
    if not stages:
        raise blocks.BlockError("no stage edges")
    inside = stages[-1][(stages[-1] >= start) & (stages[-1] < stop)]
    if inside.size != 1:
        raise blocks.BlockError(f"{inside.size} last-stage edges in {start:.4e} to {stop:.4e} s, expected 1")
    chain = [inside[0]]
    for edges in reversed(stages[:-1]):
        before = edges[edges < chain[0]]
        if before.size == 0 or chain[0] - before[-1] > period:
            raise blocks.BlockError(f"no stage edge within a period before {chain[0]:.4e} s")
        chain.insert(0, before[-1])
    launch = clock[clock <= chain[0]]
    if launch.size == 0 or chain[0] - launch[-1] > period:
        raise blocks.BlockError(f"no clock rise within a period before {chain[0]:.4e} s")
    return np.array(chain) - launch[-1]


def worst_abs(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise blocks.BlockError("no finite value to take the worst of")
    return float(np.max(np.abs(values)))


def edge_sigmas_ps(delays):
    """Sample sigma (ps) over the seeds of each key's delays (s)."""
    return {key: blocks.offset_sigma(np.asarray(values, dtype=float) / PS) for key, values in delays.items()}


# runs

def measure_run(env, fin, codes, seed, netlist_text):
    """One deck, nominal (seed None) or seeded, in its own folder: high-time errors by
    code and phase, retiming setup and hold, and the stage delays at code 0."""
    folder = Path(env["dir"]) / ("nominal" if seed is None else f"seed{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    run_env = dict(env, dir=folder)
    vdd, period = env["vdd"], 1 / fin
    run = seeded.run_paths(run_env, "paths.sp", fin, list(codes), seed, netlist_text, pairs=True)
    high = np.array([seeded.high_time_errors_ps(edges, 2 * period) for edges in run.edges])

    first, last = seeded.FIRST_WINDOW * period, run.stop - period
    setup, hold = [], []
    for p in PHASES:
        clock = blocks._edges(run.waves, f"v({seeded.CLOCK[p]})", vdd, "rise")
        for direction in ("rise", "fall"):
            data = blocks._edges(run.waves, f"v({seeded.DATA[p]})", vdd, direction)
            found = retime_margins_ps(clock, data, first, last, period)
            setup.append(found[0].min())
            hold.append(found[1].min())

    # code 0 comes first
    delays = {}
    for p in PHASES:
        clock = blocks._edges(run.waves, f"v({seeded.CLOCK[p]})", vdd, "rise")
        for direction in ("rise", "fall"):
            chain = [blocks._edges(run.waves, f"v({node})", vdd, direction)
                     for node in (f"r{p}", f"dly_{p}", f"out_{p}")]
            delays[(p, direction)] = stage_delays(clock, chain, *run.windows[0][p], period)
    return {"high": high, "setup": min(setup), "hold": min(hold), "delays": delays}


def coarse_lags(env, fin, name, codes):
    folder = Path(env["dir"]) / "coarse"
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    run = seeded.run_paths(dict(env, dir=folder), f"{name}.sp", fin, list(codes), pairs=True)
    return [iq_lag_ps(edges, 2 / fin) for edges in run.edges]


def find_codes(env, fin):
    """The codes that correct +-15 ps from nominal decks stepped over coarse codes, and
    the codes and lags measured."""
    codes, lags = list(COARSE_CODES), coarse_lags(env, fin, "coarse", COARSE_CODES)
    zero = lags[codes.index(0)]
    if max(lags) - zero < SKEW_PS or zero - min(lags) < SKEW_PS:
        codes += END_CODES
        lags += coarse_lags(env, fin, "coarse_ends", END_CODES)
    return codes_for_skew(codes, lags, SKEW_PS), codes, lags


def run(env, fin):
    cpu_before = ngspice.cpu_seconds()
    started = time.time()
    netlist_text = Path(env["netlist"]).read_text()

    (plus, minus), coarse, lags = find_codes(env, fin)
    codes = (0, plus, minus)
    tags = ("code 0", f"code {plus:+d}", f"code {minus:+d}")
    print("coarse I-to-Q lag (ps): " + ", ".join(f"{c:+d}: {lag:.3f}" for c, lag in zip(coarse, lags)))
    print(f"qec_code_skew_plus15 = {plus}")
    print(f"qec_code_skew_minus15 = {minus}")

    runs = [None, *blocks.SEEDS]
    with ThreadPoolExecutor(max_workers=blocks.WORKERS) as pool:
        results = dict(zip(runs, pool.map(lambda seed: measure_run(env, fin, codes, seed, netlist_text), runs)))

    # nominal deck, the systematic part
    nominal = results[None]
    for tag, row in zip(tags, nominal["high"]):
        print(f"nominal high time error (ps), {tag}: "
              + " ".join(f"{p} {value:+.3f}" for p, value in zip(PHASES, row)))
    print(f"high_time_nominal_ps = {worst_abs(nominal['high']):.3f}")
    print(f"retime_margin_nominal_ps = {min(nominal['setup'], nominal['hold']):.2f}")

    # every seed is judged
    for seed in blocks.SEEDS:
        result = results[seed]
        high = result["high"]
        code_index, phase_index = np.unravel_index(np.argmax(np.abs(high)), high.shape)
        print(f"seed {seed}: worst phase {PHASES[phase_index]} at {tags[code_index]} "
              f"({high[code_index, phase_index]:+.3f} ps), least setup {result['setup']:.2f} ps, "
              f"least hold {result['hold']:.2f} ps")
        print(f"high_time_error_ps = {worst_abs(high):.3f}")
        print(f"retime_margin_ps = {min(result['setup'], result['hold']):.2f}")

    # spread of each edge after ckt or ckc at code 0, by stage
    keys = [(p, direction) for p in PHASES for direction in ("rise", "fall")]
    delays = {stage: {} for stage in (*STAGES, "path")}
    for key in keys:
        chains = np.array([results[seed]["delays"][key] for seed in blocks.SEEDS])
        parts = np.diff(chains, axis=1, prepend=0.0)
        for k, stage in enumerate(STAGES):
            delays[stage][key] = parts[:, k]
        delays["path"][key] = chains[:, -1]
    columns = {stage: edge_sigmas_ps(values) for stage, values in delays.items()}
    print(f"edge sigma over {len(blocks.SEEDS)} seeds at code 0 (ps), from the clock rise")
    print("phase edge " + " ".join(f"{stage:>9}" for stage in columns))
    for key in keys:
        print(f"{key[0]:<5} {key[1]:<4} " + " ".join(f"{columns[stage][key]:9.3f}" for stage in columns))
    print(f"edge_sigma_ps = {max(columns['path'].values()):.3f}")
    print(f"edge_sigma_rise_ps = {max(columns['path'][(p, 'rise')] for p in PHASES):.3f}")

    ngspice.print_cost(cpu_before, started)


def main(argv):
    ngspice.yield_to_loop()
    try:
        count = blocks.seed_count(argv[1:])
    except ValueError as error:
        print(f"usage: python3 -m harness.path [--seeds N]: {error}", file=sys.stderr)
        return 2
    blocks.SEEDS = range(1, count + 1)
    try:
        env = ngspice.corner_env()
        run(env, fin_from_env(os.environ))
    except (ngspice.BenchError, ValueError, OSError) as error:
        print(f"path bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
