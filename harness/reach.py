#!/usr/bin/env python3
"""Whether the DCC reaches its null over the input's duty range with mismatch, from ck_in
on transistors (bench `reach`)."""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from harness import blocks, measure, ngspice, seeded


NS = 1e-9
FIN = 4.8e9
PERIOD = 1 / FIN

# Input duty and the end code toward the DCC's null. A long input high time makes ckt's
# high time long, which the rise cell's loads (negative codes) take back, and a short one
# needs the fall cell's.
ENDS = {0.45: 63, 0.55: -63}

# every instance that ck_in reaches before dcc_det, and every load on ckb, ckt and ckc
INSTANCES = {"ibuf": "ibuf", "ibuf_pre": "ibuf", "dcc_rise": "dcc_cell", "dcc_fall": "dcc_cell",
             "split": "split", "div2": "div2", **{f"rf_{p}": "rflop" for p in blocks.PHASES},
             "gate_t": "loadgate", "gate_c": "loadgate", "dcc_det": "dcc_det"}
LADDER = ("p1", "p2", "n1", "n2")

# The ladder's slowest time constant is about 1.1 ns at tt and 2.05 ns at ss_hot (4.8 GHz).
# The deck without mismatch starts avp - avn KICK_MV away from its end, on the far side
# from the null, runs for TAUS_NOMINAL of this guess and fits the time constant to avp - avn
# from FIT_FROM_NOMINAL on, once the faster sections have died out. Each seed then starts
# at that deck's ladder and runs for TAUS_SEEDED of the fitted time constant. Every level
# is the fit with that time constant to sp - sn, whose mean the ladder passes to avp - avn
# and which settles about three times closer than avp - avn does.
TAU_GUESS = 1.45 * NS
KICK_MV = 80.0
TAUS_NOMINAL = 4.5
FIT_FROM_NOMINAL = 2.0
TAUS_SEEDED = 3.0
FIT_FROM_SEEDED = 1.5


def tau_guess(rscale):
    return TAU_GUESS * rscale ** 2


def crossed_mv(duty, reading_mv):
    """How far past its null the detector reads at the end code toward it: positive once
    the reading has the sign that the code's direction gives, which the search needs to
    stop short of the end."""
    if duty not in ENDS:
        raise blocks.BlockError(f"input duty {duty!r} has no end code")
    if not np.isfinite(reading_mv):
        raise blocks.BlockError(f"reading {reading_mv!r} is not finite")
    return float(np.sign(ENDS[duty]) * reading_mv)


def settled_level(t, v, start, stop, period, tau=None):
    """The level that v settles to, from an exponential fitted to its period means from
    start to stop (the time constant fitted too unless given): (level, time constant, the
    last period's mean)."""
    count = int((stop - start) / period + 1e-6)
    if count < 3:
        raise blocks.BlockError(f"{count} periods from {start:.4e} to {stop:.4e} s, need 3")
    middles, means = blocks.period_means(t, v, stop - count * period, period, count)
    tau, final, _ = blocks.fit_settling(middles, means, tau)
    return final, tau, float(means[-1])


def deck_lines(env, duty, cells, extra, ladder, stop, title):
    """ck_in at the duty given, through its source, to dcc_det, every code at the end code
    toward the null, the comparator idle and the ladder started at the levels given (V)."""
    vdd = env["vdd"]
    high = PERIOD * duty - blocks.EDGE
    rise_loads, fall_loads = blocks.sign_magnitude_loads(ENDS[duty])
    lines = blocks._header(env, title, extra)
    lines += [
        f"vck ck_src 0 pulse(0 {vdd} 20p {blocks._s(blocks.EDGE)} {blocks._s(blocks.EDGE)} "
        f"{blocks._s(high)} {blocks._s(PERIOD)})",
        f"rck ck_src ck_in {blocks.SOURCE_OHMS}",
        f"cck ck_in 0 {blocks._s(blocks.SOURCE_CAP)}",
        f"xibuf ck_in ckb vdd 0 {cells['ibuf']}",
        f"xibuf_pre ckb ckp vdd 0 {cells['ibuf_pre']}",
        f"xdcc_rise ckb cka {blocks._bits('dr')} vdd 0 {cells['dcc_rise']}",
        f"xdcc_fall cka ckd {blocks._bits('df')} vdd 0 {cells['dcc_fall']}",
        f"xsplit ckd ckt ckc vdd 0 {cells['split']}",
        *blocks._retimers(vdd, cells),
        # the code latches' write gates, load low
        f"xgate_t ckt 0 pulse_t pulse_t_n vdd 0 {cells['gate_t']}",
        f"xgate_c ckc 0 pulse_c pulse_c_n vdd 0 {cells['gate_c']}",
        f"xdcc_det ckt ckc avp avn vdd 0 {cells['dcc_det']}",
        *blocks._idle_comparator(Path(env["netlist"]).read_text(), "avp", "avn"),
        *blocks._bit_drivers("dr", vdd, [(0.0, rise_loads)]),
        *blocks._bit_drivers("df", vdd, [(0.0, fall_loads)]),
        ".ic " + " ".join(f"v({node})={level:.6g}" for node, level in ladder.items()),
    ]
    columns = ["v(ckt)", "v(avp)", "v(avn)", "v(xdcc_det.sp)", "v(xdcc_det.sn)"]
    columns += [f"v(xdcc_det.{node})" for node in LADDER]
    marker = f"{title.split(':')[0].replace(' ', '_')}_done"
    return lines + blocks._control(columns, stop, "reach.txt", columns, marker), columns, marker


def simulate(env, lines, marker):
    """Run the deck, and again under Sparse 1.3 if KLU loses its operating point, which
    a few seeds do at ff_cold; True when Sparse 1.3 ran it."""
    try:
        blocks._run(env, "reach.sp", lines, marker)
        return False
    except ngspice.BenchError:
        log = (env["dir"] / "reach.log").read_text(errors="replace")
        if "operating point could not be simulated" not in log:
            raise
    blocks._run(env, "reach.sp", [line.replace(blocks.FAST_OP, blocks.FAST_OP + " sparse") for line in lines],
                marker)
    return True


def run_one(env, duty, seed, netlist_text, ladder, stop, fit_from, tau):
    """One deck: the ladder's settled level (V) from sp - sn, the end of each ladder node,
    ckt's high-time error (ps) at the end, and the time constant used."""
    tag = f"{'nominal' if seed is None else f'seed{seed}'}_{round(duty * 100)}"
    folder = env["dir"] / tag
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    cells, extra = seeded.seeded_cells(netlist_text, seed, INSTANCES)
    lines, columns, marker = deck_lines(env, duty, cells, extra, ladder, stop,
                                        f"reach {tag}: dcc code {ENDS[duty]} at {round(duty * 100)} % input duty")
    sparse = simulate(dict(env, dir=folder), lines, marker)
    waves = blocks._waves(dict(env, dir=folder), "reach.txt", columns)
    t = waves["time"]

    if tau is None:
        _, tau, _ = settled_level(t, waves["v(avp)"] - waves["v(avn)"], fit_from, stop, PERIOD)
    level, _, last = settled_level(t, waves["v(xdcc_det.sp)"] - waves["v(xdcc_det.sn)"],
                                   fit_from, stop, PERIOD, tau)
    ends = {}
    for node in ("avp", "avn", *LADDER):
        column = f"v({node})" if node.startswith("av") else f"v(xdcc_det.{node})"
        ends[node] = float(blocks.period_means(t, waves[column], stop - PERIOD, PERIOD, 1)[1][0])
    rise = blocks._edges(waves, "v(ckt)", env["vdd"], "rise")
    fall = blocks._edges(waves, "v(ckt)", env["vdd"], "fall")
    high = measure.high_time_errors(rise, fall, PERIOD, (stop - 6 * PERIOD, stop))
    return {"level": level, "last": last, "tau": tau, "ends": ends,
            "high_ps": float(np.mean(high.errors_ps)), "sparse": sparse}


def solver_note(found):
    return ", Sparse 1.3 after KLU lost the operating point" if found["sparse"] else ""


def preset(env, duty, ends=None):
    """Ladder start values: the ends of a deck without mismatch, or mid-rail with the two
    sides KICK_MV apart, on the far side from the null."""
    if ends is None:
        half = np.sign(ENDS[duty]) * KICK_MV / 2e3
        middle = env["vdd"] / 2
        ends = {"p1": middle - half, "p2": middle - half, "avp": middle - half,
                "n1": middle + half, "n2": middle + half, "avn": middle + half}
    return {**{f"xdcc_det.{node}": ends[node] for node in LADDER}, "avp": ends["avp"], "avn": ends["avn"]}


def main(argv):
    ngspice.yield_to_loop()
    started = ngspice.cpu_seconds()
    wall = time.time()
    try:
        count = blocks.seed_count(argv[1:])
    except ValueError as error:
        print(f"usage: python3 -m harness.reach [--seeds N]: {error}", file=sys.stderr)
        return 2
    seeds = range(1, count + 1)
    try:
        env = ngspice.corner_env()
        env["dir"].mkdir(parents=True, exist_ok=True)
        env["rscale"] = blocks._header_scale(env["header"])
        netlist_text = Path(env["netlist"]).read_text()
        guess = tau_guess(env["rscale"])
        with ThreadPoolExecutor(max_workers=blocks.WORKERS) as pool:
            nominal = dict(zip(ENDS, pool.map(
                lambda duty: run_one(env, duty, None, netlist_text, preset(env, duty), TAUS_NOMINAL * guess,
                                     FIT_FROM_NOMINAL * guess, None), ENDS)))
            jobs = [(duty, seed) for duty in ENDS for seed in seeds]

            def seeded_run(job):
                duty, seed = job
                tau = nominal[duty]["tau"]
                return run_one(env, duty, seed, netlist_text, preset(env, duty, nominal[duty]["ends"]),
                               TAUS_SEEDED * tau, FIT_FROM_SEEDED * tau, tau)

            results = dict(zip(jobs, pool.map(seeded_run, jobs)))
    except (ngspice.BenchError, ValueError, RuntimeError) as error:
        print(f"reach bench failed: {error}", file=sys.stderr)
        return 1

    print(f"corner {env['corner']}, {FIN / 1e9:g} GHz, schematic, {count} seeds, every transistor from ck_in "
          f"to dcc_det its own draw")
    for duty, end in ENDS.items():
        found = nominal[duty]
        print(f"no mismatch, {round(duty * 100)} % input: dcc_det reads {found['level'] * 1e3:+.3f} mV at code "
              f"{end:+d}, ckt high time {found['high_ps']:+.3f} ps, ladder time constant {found['tau'] / NS:.3f} ns"
              + solver_note(found))
        print(f"dcc_crossed_nominal_mv_{round(duty * 100)} = {crossed_mv(duty, found['level'] * 1e3):.3f}")
    for duty, end in ENDS.items():
        readings = []
        for seed in seeds:
            found = results[(duty, seed)]
            reading = found["level"] * 1e3
            readings.append(reading)
            print(f"seed {seed}, {round(duty * 100)} % input: dcc_det reads {reading:+.3f} mV at code {end:+d} "
                  f"(last period {found['last'] * 1e3:+.3f} mV), ckt high time {found['high_ps']:+.3f} ps"
                  + solver_note(found))
            print(f"dcc_crossed_mv = {crossed_mv(duty, reading):.3f}")
        print(f"reading_sigma_mv_{round(duty * 100)} = {np.std(readings, ddof=1):.3f}")
    ngspice.print_cost(started, wall)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
