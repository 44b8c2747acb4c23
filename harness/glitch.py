#!/usr/bin/env python3
"""Edge excursions of the delay cells for code updates through the retimers and bitdrv (bench `glitch`)."""
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from harness import blocks, generator, measure, ngspice


PS = 1e-12
FIN = generator.FIN
PERIOD = 1 / FIN
SKEWS_PS = (0, 5, -5, 25, -25)
PHASES = 8
# input periods: start-up, each update, the load pulse, and the settled span read
LEAD = 4
SPACING = 3
LOAD_HIGH = 1.1
READ = 2
# The latches' load delay (about 125 ps at ss_hot) and a pulse gate's own delay. A pulse
# can end this long plus half a period after load falls, and no bit may move before that.
LOAD_LATE = 155 * PS

# Each group starts at 15 or 31 and steps up one code and back at every phase. Then the
# groups swap their codes in one move, which is not judged, and step again at two phases
# half a period apart, so every cell type takes both steps at every phase and every cell
# instance takes both. load stays high for just over a period, which holds one full write
# pulse, and the bits move again only once any later pulse has ended. In the chip load
# stays high for a control cycle, and the later pulses write the same code again.
START = {"dr": 15, "df": 31, "qi": 15, "qq": 31}
SWAP = {15: 31, 31: 15}
HALVES = (range(PHASES), range(0, PHASES, PHASES // 2))

# The detectors, the comparators and the prescaler take no part in the code path, so the
# deck leaves them out, a quarter of its devices. They only load ckb, ckt, ckc and the
# outputs, which the cells' own delays barely feel.
DROPPED = ("xdcc_det", "xqec_det", "xdcc_cmp", "xqec_cmp", "xibuf_pre", "xtspc1", "xtspc2", "xtspc3")

# the cells' own input and output, and the output edge each input edge makes
CELLS = {
    "dcc_rise": ("dcc", "ckb", "cka", True),
    "dcc_fall": ("dcc", "cka", "ckd", True),
    "qec_i": ("qec", "ri", "ei", False),
    "qec_ib": ("qec", "rib", "eib", False),
    "qec_q": ("qec", "rq", "eq", False),
    "qec_qb": ("qec", "rqb", "eqb", False),
}
# dcc_cell moves only the edge after a rising input; the other one is fixed
CONTROLLED = {("dcc", "rise"), ("qec", "rise"), ("qec", "fall")}


def state(codes):
    return tuple(sorted(codes.items()))


def schedule():
    """Updates as (time, judged, codes after), the span of READ periods before the next
    update in which each state's edges are read once settled, and the run's stop."""
    updates, settled = [], {}
    codes = dict(START)
    when = LEAD * PERIOD
    settled[state(codes)] = (when - READ * PERIOD, when)
    for half, phases in enumerate(HALVES):
        if half:
            codes = {group: SWAP[code] for group, code in codes.items()}
            updates.append((when + PERIOD, False, dict(codes)))
            when += (SPACING + READ + 1) * PERIOD
            settled[state(codes)] = (when - READ * PERIOD, when)
        for phase in phases:
            for step in (1, -1):
                codes = {group: code + step for group, code in codes.items()}
                updates.append((when + phase * PERIOD / PHASES, True, dict(codes)))
                when += SPACING * PERIOD
                if state(codes) not in settled:
                    when += READ * PERIOD
                    settled[state(codes)] = (when - READ * PERIOD, when)
    return updates, settled, when + 2 * PERIOD


def bit_pwl(vdd, start, updates, prefix, bit, skew):
    """Active-low PWL of one bus bit, the even bits skew early and the odd ones skew late."""
    shift = -skew if bit % 2 == 0 else skew
    changes = [(0.0, start)] + [(when + shift, codes[prefix]) for when, _, codes in updates]
    return blocks._code_pwl(vdd, changes, bit)


def deck(env, skew, updates, stop):
    vdd = env["vdd"]
    nodes = generator.boundary_nodes()
    lines = generator.deck_head(env, f"quadclk code updates through the retimers, {skew:+d} ps bit skew",
                                START)
    quiet = {"cmp_clk": 0, "chop": 0, "dcc_az": 0, "qec_az": 0}
    quiet.update({f"{loop}t{b}": 0 for loop in "dq" for b in range(7)})
    for name, level in quiet.items():
        node = nodes[name]
        if node != name:
            level = 1 - level
        lines.append(f"v_{node} {node} 0 {vdd * level}")
    for prefix in START:
        for bit in range(6):
            pwl = bit_pwl(vdd, START[prefix], updates, prefix, bit, skew * PS)
            lines.append(f"v_{prefix}{bit}_n {prefix}{bit}_n 0 {pwl}")
    loads = generator.load_pwl(vdd, [when for when, _, _ in updates], LOAD_HIGH)
    lines.append(f"v_load load 0 {loads}")

    columns = sorted({f"v(xdut.{node})" for _, inp, out, _ in CELLS.values() for node in (inp, out)})
    lines += [".control", "save " + " ".join(columns), f"tran 0.5p {stop:.6e} 0 1p",
              "set wr_singlescale", "set wr_vecnames", "wrdata glitch.txt " + " ".join(columns),
              "echo glitch_done", ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


def cell_delays(t, waves, vdd, cell):
    """Each input edge's time and the delay to the output edge it makes, by input direction."""
    _, inp, out, inverting = CELLS[cell]
    found = {}
    for direction in ("rise", "fall"):
        made = {"rise": "fall", "fall": "rise"}[direction] if inverting else direction
        ins = measure.crossings(t, waves[f"v(xdut.{inp})"], vdd / 2, direction)
        outs = measure.crossings(t, waves[f"v(xdut.{out})"], vdd / 2, made)
        pairs = []
        for edge in ins:
            later = outs[outs > edge]
            if later.size and later[0] - edge < PERIOD / 2:
                pairs.append((edge, later[0] - edge))
        found[direction] = np.array(pairs).reshape(-1, 2)
    return found


def excursions(t, waves, vdd, updates, settled):
    """Largest excursion (s) of each cell's edges from one judged update to the next, beyond
    the span of its settled delays at the codes on both sides, with each loop's LSB (s)."""
    worst = {cell: 0.0 for cell in CELLS}
    steps = {"dcc": [], "qec": []}
    times = [when for when, _, _ in updates] + [t[-1]]
    for cell, (loop, *_) in CELLS.items():
        for direction, pairs in cell_delays(t, waves, vdd, cell).items():
            reference = {}
            for key, (start, stop) in settled.items():
                found = pairs[(pairs[:, 0] >= start) & (pairs[:, 0] < stop), 1]
                if not found.size:
                    raise ngspice.BenchError(f"{cell}: no settled {direction} edges at {dict(key)}")
                reference[key] = found
            before = state(START)
            for (when, judged, codes), after in zip(updates, times[1:]):
                now = state(codes)
                if judged:
                    span = np.concatenate([reference[before], reference[now]])
                    moving = pairs[(pairs[:, 0] >= when) & (pairs[:, 0] < after), 1]
                    if not moving.size:
                        raise ngspice.BenchError(f"{cell}: no {direction} edges after the update at "
                                                 f"{when / PS:.1f} ps")
                    beyond = np.maximum(moving - span.max(), span.min() - moving)
                    worst[cell] = max(worst[cell], float(beyond.max()))
                    if (loop, direction) in CONTROLLED:
                        steps[loop].append(abs(float(np.mean(reference[now]) - np.mean(reference[before]))))
                before = now
    lsb = {loop: float(np.mean(values)) for loop, values in steps.items()}
    return worst, lsb


def clock_path(folder):
    """The top netlist without the instances of DROPPED, written into folder, and the cells
    of the instances left out."""
    lines = (generator.ROOT / "cells" / "quadclk.sp").read_text().splitlines()
    dropped = [line for line in lines if line.split()[:1] in ([name] for name in DROPPED)]
    if len(dropped) != len(DROPPED):
        raise ngspice.BenchError(f"{len(dropped)} instance lines left out of cells/quadclk.sp, "
                                 f"not the {len(DROPPED)} named")
    path = folder / "quadclk_path.sp"
    path.write_text("\n".join(line for line in lines if line not in dropped) + "\n")
    return path, tuple(sorted({line.split()[-1] for line in dropped}))


def run_skew(env, skew):
    folder = env["dir"] / f"skew{skew:+d}"
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    updates, settled, stop = schedule()
    text, columns = deck(env, skew, updates, stop)
    ngspice.run(folder, "glitch.sp", text, "glitch_done")
    waves = measure.read_wrdata(folder / "glitch.txt", columns)
    return excursions(waves["time"], waves, env["vdd"], updates, settled)


def main():
    ngspice.yield_to_loop()
    started = ngspice.cpu_seconds()
    wall = time.time()
    try:
        env = ngspice.corner_env()
        env["dir"].mkdir(parents=True, exist_ok=True)
        env["top"], env["dropped"] = clock_path(env["dir"])
        print(f"transistors = {generator.transistor_count([env['netlist'], env['top']])}")
        with ThreadPoolExecutor(max_workers=blocks.WORKERS) as pool:
            results = dict(zip(SKEWS_PS, pool.map(lambda skew: run_skew(env, skew), SKEWS_PS)))
    except (ngspice.BenchError, ValueError, RuntimeError) as error:
        print(f"glitch bench failed: {error}", file=sys.stderr)
        return 1

    worst = 0.0
    for skew, (moves, lsb) in results.items():
        print(f"skew {skew:+d} ps: dcc lsb {lsb['dcc'] / PS:.4f} ps, qec lsb {lsb['qec'] / PS:.4f} ps")
        for cell, move in moves.items():
            in_lsb = move / lsb[CELLS[cell][0]]
            worst = max(worst, in_lsb)
            print(f"  {cell}: {move / PS:.4f} ps, {in_lsb:.3f} LSB")
    print(f"edge_move_lsb = {worst:.3f}")
    ngspice.print_cost(started, wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
