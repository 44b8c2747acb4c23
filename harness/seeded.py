#!/usr/bin/env python3
"""The generator's clock-to-output paths with one mismatch seed, stepped over QEC codes."""
from pathlib import Path
from typing import NamedTuple

import numpy as np

from harness import blocks


PHASES = blocks.PHASES
CLOCK = {"i": "ckt", "ib": "ckt", "q": "ckc", "qb": "ckc"}
DATA = {"i": "d90", "ib": "d270", "q": "d180", "qb": "d0"}

# every instance on the paths and their loads, with its cell
INSTANCES = {"split": "split", "div2": "div2",
             **{f"rf_{p}": "rflop" for p in PHASES},
             **{f"qec_{p}": "qec_cell" for p in PHASES},
             **{f"obuf_{p}": "obuf" for p in PHASES},
             "qec_det": "qec_det", "dcc_det": "dcc_det"}

# Window timing in input periods, set by ss_hot at 6.4 GHz, the slowest to settle. The
# outputs start within 0.005 ps of their settled edges by 2.5 periods. After a change of
# all 63 loads a rise settles within 0.005 ps by 0.8 periods but a fall takes 1.1 periods
# for 0.003 ps (0.04 ps off at 0.8), so every edge is read from 1.1 periods on. An output
# edge before a change keeps its time within 0.001 ps, and 0.1 is spare.
FIRST_WINDOW = 2.5
SETTLE = 1.1
SPARE = 0.1


class PathRun(NamedTuple):
    waves: dict
    edges: list
    windows: list
    stop: float


def seeded_cells(netlist_text, seed, instances=None):
    """Subcircuit of every instance (INSTANCES unless others are given) and the text of the
    copies: the cells themselves without a seed, else one mismatch copy an instance."""
    instances = INSTANCES if instances is None else instances
    if seed is None:
        return dict(instances), ""
    names, text = {}, ""
    for instance, cell in instances.items():
        names[instance], copy = blocks.mismatch_copy(netlist_text, cell, seed, instance)
        text += copy
    return names, text


def code_windows(fin, count):
    """Start of each window, the span from one load change to the next, and the part of
    it whose edges are read: one output period from SETTLE on, then SPARE. The first
    window holds from time 0, and the last span ends the run."""
    period = 1 / fin
    span = (SETTLE + 2 + SPARE) * period
    starts = [(FIRST_WINDOW - SETTLE) * period + k * span for k in range(count)]
    return starts, span, [(start + SETTLE * period, start + (SETTLE + 2) * period) for start in starts]


def pair_windows(codes, pairs=False):
    """Loads (I pair, Q pair) of each window, and for each code the windows that hold
    its I-pair and its Q-pair edges.

    Without pairs every code has a window of its own. With pairs both pairs step side
    by side, so that a window holds one load of each and a code reads each pair where
    that pair carries the code's loads. The pairs have bit lines of their own, and a
    change of 63 loads on one moves the other's edges by 0.003 ps at most (ss_hot).
    """
    if not codes or any(not -63 <= code <= 63 for code in codes):
        raise blocks.BlockError(f"codes {codes} must be 1 or more signed codes within 63")
    loads = [blocks.sign_magnitude_loads(code) for code in codes]
    if not pairs:
        return loads, [(k, k) for k in range(len(codes))]
    levels = [sorted({load[side] for load in loads}) for side in (0, 1)]
    count = max(len(level) for level in levels)
    levels = [level + [level[-1]] * (count - len(level)) for level in levels]
    places = [(levels[0].index(low), levels[1].index(high)) for low, high in loads]
    return list(zip(*levels)), places


def path_lines(env, fin, codes, cells, extra="", ckd_high_ps=0.0, title="paths", pairs=False):
    """Deck from ckd to the four outputs, the QEC loads held for one window each as
    pair_windows sets them.

    ckd comes from an inverter like the NAND that ends dcc_cell B, with its high time
    half the period plus ckd_high_ps. The chop stays in the direct state and both
    detectors load their clocks and outputs as in the whole deck.
    """
    states, _ = pair_windows(codes, pairs)
    vdd, period = env["vdd"], 1 / fin
    starts, span, _ = code_windows(fin, len(states))
    stop = starts[-1] + span
    changes = [(0.0 if k == 0 else when, state) for k, (when, state) in enumerate(zip(starts, states))]
    sides = [[(when, state[side]) for when, state in changes] for side in (0, 1)]
    loads = ", ".join(f"{low}/{high}" for low, high in states)
    lines = blocks._header(env, f"{title}: ckd to outputs at {fin / 1e9:g} GHz, codes {codes}, "
                                f"I/Q loads {loads}", extra)
    lines += blocks.output_paths(vdd, period, *sides, cells, ckd_high_ps)
    columns = (["v(ckt)", "v(ckc)"] + [f"v({node})" for node in ("d0", "d90", "d180", "d270")]
               + [f"v(r{p})" for p in PHASES] + [f"v(dly_{p})" for p in PHASES]
               + [f"v(out_{p})" for p in PHASES])
    return lines, columns, stop


def run_paths(env, name, fin, codes, seed=None, netlist_text=None, ckd_high_ps=0.0, pairs=False):
    """Run the path deck in env['dir']: its waves, the edges of every code, the window
    each code's edges come from, by phase, and the end of the run."""
    if seed is not None and netlist_text is None:
        raise blocks.BlockError("a seeded run needs the netlist text")
    cells, extra = seeded_cells(netlist_text, seed)
    lines, columns, stop = path_lines(env, fin, codes, cells, extra, ckd_high_ps,
                                      title="paths" if seed is None else f"paths, seed {seed}", pairs=pairs)
    marker = f"{Path(name).stem}_done"
    lines += blocks._control(columns, stop, f"{Path(name).stem}.txt", columns, marker)
    blocks._run(env, name, lines, marker)
    waves = blocks._waves(env, f"{Path(name).stem}.txt", columns)
    states, places = pair_windows(codes, pairs)
    _, _, windows = code_windows(fin, len(states))
    vdd = env["vdd"]
    rises = {p: blocks._edges(waves, f"v(out_{p})", vdd, "rise") for p in PHASES}
    falls = {p: blocks._edges(waves, f"v(out_{p})", vdd, "fall") for p in PHASES}
    found = [window_edges(rises, falls, window) for window in windows]
    edges, spans = [], []
    for low, high in places:
        source = {p: low if p in ("i", "ib") else high for p in PHASES}
        edges.append({p: found[source[p]][p] for p in PHASES})
        spans.append({p: windows[source[p]] for p in PHASES})
    return PathRun(waves, edges, spans, stop)


def window_edges(rises, falls, window):
    """Each phase's one rise and one fall in the window, an output period long (s).

    Once settled, every phase repeats each output period, so a fall ahead of the rise
    stands for the one an output period after it.
    """
    start, stop = window
    edges = {}
    for p in PHASES:
        found = []
        for direction, times in (("rise", rises[p]), ("fall", falls[p])):
            times = blocks._edge_array(f"{p} {direction}", times)
            inside = times[(times >= start) & (times < stop)]
            if inside.size != 1:
                raise blocks.BlockError(f"{inside.size} {direction}s of {p} in {start:.4e} to {stop:.4e} s, "
                                        f"expected 1")
            found.append(float(inside[0]))
        edges[p] = tuple(found)
    return edges


def spacing_errors_ps(edges, period_out):
    """I->Q, Q->Ib, Ib->Qb and Qb->I rising-edge spacings less a quarter period (ps).

    The input clock is periodic, so each phase's rise is taken modulo the output
    period from I's; the phases must follow in the order I, Q, Ib, Qb.
    """
    if not period_out > 0:
        raise blocks.BlockError(f"output period {period_out!r} must be positive")
    base = edges["i"][0]
    lags = [(edges[p][0] - base) % period_out for p in ("q", "ib", "qb")]
    if not 0 < lags[0] < lags[1] < lags[2] < period_out:
        raise blocks.BlockError("phases out of order: " + ", ".join(f"{lag * 1e12:.2f}" for lag in lags))
    spacings = np.diff([0.0, *lags, period_out])
    return (spacings - period_out / 4) / blocks.PS


def high_time_errors_ps(edges, period_out):
    """Each phase's high time less half the output period (ps), in PHASES order, the fall
    taken modulo the output period after the rise."""
    if not period_out > 0:
        raise blocks.BlockError(f"output period {period_out!r} must be positive")
    return np.array([((edges[p][1] - edges[p][0]) % period_out - period_out / 2) / blocks.PS for p in PHASES])
