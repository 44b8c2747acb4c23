#!/usr/bin/env python3
"""Output jitter of the whole generator for supply ripple, codes frozen (bench `supply`)."""
import sys
import time
from pathlib import Path

import numpy as np

from harness import blocks, generator, measure, ngspice
from harness.code_range import schedule, settled


PS = 1e-12
NS = 1e-9
RIPPLE_HZ = 100e6
RIPPLE_PP = 0.010
RIPPLES = 2
START = 3 * NS
PROBE = 8
PHASES = ("i", "q", "ib", "qb")
# I and Ib leave on ckt's rise, which follows ck_in's rise; Q and Qb on ckc's
LAUNCH = {"i": ("rise", "ckt"), "ib": ("rise", "ckt"), "q": ("fall", "ckc"), "qb": ("fall", "ckc")}

# The edges repeat with the ripple once the start-up has gone, because a ripple period is
# exactly 32 output periods. So the run covers one ripple period, and the edges of the
# second are those of the first one period later. The run opens its window 6 output
# periods before START with the ripple's phase advanced to match, so that every edge in the
# window sees the ripple as it would from START. The output period before the window must
# repeat one ripple period later within 2 fs, and it does so within 0.5 fs at tt.
EARLIER = 6 * 2 / generator.FIN
CHECK = 2 / generator.FIN
REPEAT_PS = 0.002


def generator_deck(env, title, dcc_changes, qec_changes, stop, columns, data_file, supply="{vdd}"):
    """The whole generator with its codes as given, comparators idle and the chop held."""
    vdd = env["vdd"]
    chop = generator.boundary_nodes()["chop"]
    start = generator.group_loads(dcc_changes[0][1], qec_changes[0][1])
    lines = generator.deck_head(env, title, start, supply=supply)
    lines += generator.boundary_sources(env, dcc_changes, qec_changes)
    lines.append(f"v_chop {chop} 0 {vdd if chop != 'chop' else 0}")
    marker = f"{data_file.split('.')[0]}_done"
    lines += [".control", "save " + " ".join(columns), f"tran 0.5p {stop:.6e} 0 1p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data_file} " + " ".join(columns),
              f"echo {marker}", ".endc", ".end"]
    return "\n".join(lines) + "\n", marker


def lock_codes(env):
    """Codes that null ckt's high-time error and the I-to-Q spacing error, from edges at three
    code pairs in one short run without ripple.

    The loop locks where its detectors read zero, which lies within a code or two of this
    (bench `loop` finds its lock codes from the detectors of open-loop runs, too slow here).
    """
    vdd, period = env["vdd"], 1 / generator.FIN
    pairs = [(0, 0), (PROBE, 0), (PROBE, PROBE)]
    # The code latches take a code up to a period and their load delay after it changes,
    # and the I-to-Q reading pairs each Q rise in the window with the I rise before it.
    starts, windows, stop = schedule(period, len(pairs), settle=4)
    columns = ["v(out_i)", "v(out_q)", "v(xdut.ckt)"]
    deck, marker = generator_deck(
        env, "quadclk codes stepped for the lock search, no ripple",
        [(when, pair[0]) for when, pair in zip(starts, pairs)],
        [(when, pair[1]) for when, pair in zip(starts, pairs)], stop, columns, "search.txt")
    ngspice.run(env["dir"], "search.sp", deck, marker)

    waves = measure.read_wrdata(env["dir"] / "search.txt", columns)
    t = waves["time"]
    i_rise = measure.crossings(t, waves["v(out_i)"], vdd / 2, "rise")
    q_rise = measure.crossings(t, waves["v(out_q)"], vdd / 2, "rise")
    ckt_rise = measure.crossings(t, waves["v(xdut.ckt)"], vdd / 2, "rise")
    ckt_fall = measure.crossings(t, waves["v(xdut.ckt)"], vdd / 2, "fall")

    def high_time(window):
        return float(np.mean(measure.high_time_errors(ckt_rise, ckt_fall, period, window).errors_ps))

    def spacing(window):
        return measure.iq_spacing_error(i_rise, q_rise, 2 * period, window)

    high = [settled(high_time, window, f"high time at {pair}") for pair, window in zip(pairs, windows)]
    iq = [settled(spacing, window, f"I-to-Q at {pair}") for pair, window in zip(pairs, windows)]

    # ckt's high time sets the I-to-Q spacing too, so the DCC code moves both
    high_slope = (high[1] - high[0]) / PROBE
    iq_dcc_slope = (iq[1] - iq[0]) / PROBE
    iq_qec_slope = (iq[2] - iq[1]) / PROBE
    if high_slope <= 0 or iq_qec_slope <= 0:
        raise ngspice.BenchError(f"codes move the edges the wrong way: {high_slope:.4f} ps and "
                              f"{iq_qec_slope:.4f} ps a code")
    dcc = -high[0] / high_slope
    qec = -(iq[0] + iq_dcc_slope * dcc) / iq_qec_slope
    if max(abs(dcc), abs(qec)) > 63:
        raise ngspice.BenchError(f"lock codes {dcc:.1f}, {qec:.1f} lie outside the code range")
    print("search_high_time_error_ps = " + " ".join(f"{v:.3f}" for v in high))
    print("search_iq_error_ps = " + " ".join(f"{v:.3f}" for v in iq))
    print(f"dcc_null_estimate = {dcc:.2f}")
    print(f"qec_null_estimate = {qec:.2f}")
    return int(round(dcc)), int(round(qec))


def repeat_ripple(edges, start, count, span=CHECK, tolerance=REPEAT_PS * PS):
    """Edges of a run over one ripple period from start, stretched to count periods.

    The edges from start to one period later are repeated, and the run's edges after
    that period follow the last copy. Each edge within span ahead of start must have its
    counterpart one period later within tolerance (s), or ValueError is raised.
    """
    edges = np.asarray(edges, dtype=float)
    ripple = 1 / RIPPLE_HZ
    head = edges[(edges >= start - span) & (edges < start)]
    again = edges[(edges >= start - span + ripple) & (edges < start + ripple)]
    if head.size == 0 or head.size != again.size:
        raise ValueError(f"{head.size} edges in the check span ahead of the window and "
                         f"{again.size} one ripple period later")
    worst = float(np.max(np.abs(again - head - ripple)))
    if worst > tolerance:
        raise ValueError(f"the edges do not repeat with the ripple: {worst / PS:.4f} ps apart "
                         f"one period on, against {tolerance / PS:.4f} ps")
    first = edges[(edges >= start) & (edges < start + ripple)]
    return np.concatenate([edges[edges < start + ripple]]
                          + [first + k * ripple for k in range(1, count)]
                          + [edges[edges >= start + ripple] + (count - 1) * ripple])


def ripple_run(env, dcc, qec):
    """Edges of the outputs, the input and the clocks over RIPPLES ripple periods, with the
    supply rippled at the given codes, and the window they fill."""
    vdd = env["vdd"]
    start = START - EARLIER
    stop = start + 1 / RIPPLE_HZ + 0.2 * NS
    phase = 360 * RIPPLE_HZ * EARLIER
    supply = f"sin({vdd} {RIPPLE_PP / 2:g} {RIPPLE_HZ:g} 0 0 {phase:g})"
    columns = [f"v(out_{p})" for p in PHASES] + ["v(ck_in)", "v(xdut.ckt)", "v(xdut.ckc)"]
    deck, marker = generator_deck(
        env, f"quadclk, {RIPPLE_PP * 1e3:g} mV peak-to-peak at {RIPPLE_HZ / 1e6:g} MHz on vdd, "
             f"dcc {dcc}, qec {qec}",
        [(0.0, dcc)], [(0.0, qec)], stop, columns, "ripple.txt", supply)
    ngspice.run(env["dir"], "ripple.sp", deck, marker)
    waves = measure.read_wrdata(env["dir"] / "ripple.txt", columns)
    t = waves["time"]
    edges = {name[2:-1]: {direction: repeat_ripple(measure.crossings(t, waves[name], vdd / 2, direction),
                                                   start, RIPPLES)
                          for direction in ("rise", "fall")} for name in columns}
    return edges, (start, start + RIPPLES / RIPPLE_HZ)


def main():
    ngspice.yield_to_loop()
    started = ngspice.cpu_seconds()
    wall = time.time()
    try:
        env = ngspice.corner_env()
        env["dir"].mkdir(parents=True, exist_ok=True)
        ngspice.spiceinit(env["dir"])
        dcc, qec = lock_codes(env)
        edges, window = ripple_run(env, dcc, qec)
        worst, jitter, figures = measure.worst_tie_pp_ps(
            {p: edges[f"out_{p}"]["rise"] for p in PHASES}, window)
        input_jitter = measure.tie_pp_ps(edges["ck_in"]["rise"], window)
        delays = {}
        for p in PHASES:
            direction, clock = LAUNCH[p]
            found = blocks.launch_delays(edges["ck_in"][direction], edges[f"xdut.{clock}"]["rise"],
                                         edges[f"out_{p}"]["rise"], *window, 1 / generator.FIN)
            delays[p] = float(np.mean(found)) / PS
    except (ngspice.BenchError, ValueError, RuntimeError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        return 1

    print(f"dcc_code = {dcc}")
    print(f"qec_code = {qec}")
    for p in PHASES:
        print(f"jitter_pp_ps_{p} = {figures[p]:.3f}")
        print(f"delay_ps_{p} = {delays[p]:.2f}")
    print(f"input_jitter_pp_ps = {input_jitter:.4f}")
    print(f"worst output: out_{worst}")
    print(f"delay_ps = {max(delays.values()):.2f}")
    print(f"jitter_pp_ps = {jitter:.3f}")
    ngspice.print_cost(started, wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
