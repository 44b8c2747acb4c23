#!/usr/bin/env python3
"""The generator's clock-to-output paths with one mismatch seed, stepped over QEC codes."""
from pathlib import Path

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
# all 63 loads, a rise 0.8 periods on is within 0.01 ps and its fall a period later is
# settled. An output edge 0.05 periods before a change keeps its time, so 0.1 is spare.
FIRST_WINDOW = 2.5
SETTLE = 0.8
SPARE = 0.1


def seeded_cells(netlist_text, seed):
    """Subcircuit of every instance and the text of the copies: the cells themselves
    without a seed, else one mismatch copy an instance."""
    if seed is None:
        return dict(INSTANCES), ""
    names, text = {}, ""
    for instance, cell in INSTANCES.items():
        names[instance], copy = blocks.mismatch_copy(netlist_text, cell, seed, instance)
        text += copy
    return names, text


def code_windows(fin, count):
    """Start of each code's window, the span from the code change to the next, and the
    part of it whose edges are measured: SETTLE for the bit lines, then the rises of one
    output period, the falls up to an input period after them and SPARE. The first code
    holds from time 0, and the last span ends the run."""
    period = 1 / fin
    span = (SETTLE + 3 + SPARE) * period
    starts = [(FIRST_WINDOW - SETTLE) * period + k * span for k in range(count)]
    return starts, span, [(start + SETTLE * period, start + (SETTLE + 2) * period) for start in starts]


def path_lines(env, fin, codes, cells, extra="", ckd_high_ps=0.0, title="paths"):
    """Deck from ckd to the four outputs, each signed QEC code held for one window.

    ckd comes from an inverter like the NAND that ends dcc_cell B, with its high time
    half the period plus ckd_high_ps. The chop stays in the direct state and both
    detectors load their clocks and outputs as in the whole deck.
    """
    if not codes or any(not -63 <= code <= 63 for code in codes):
        raise blocks.BlockError(f"codes {codes} must be 1 or more signed codes within 63")
    vdd, period = env["vdd"], 1 / fin
    starts, span, _ = code_windows(fin, len(codes))
    stop = starts[-1] + span
    changes = [(0.0 if k == 0 else when, code) for k, (when, code) in enumerate(zip(starts, codes))]
    sides = [[(when, blocks.sign_magnitude_loads(code)[side]) for when, code in changes] for side in (0, 1)]
    lines = blocks._header(env, f"{title}: ckd to outputs at {fin / 1e9:g} GHz, codes {codes}", extra)
    lines += blocks.output_paths(vdd, period, *sides, cells, ckd_high_ps)
    columns = (["v(ckt)", "v(ckc)"] + [f"v({node})" for node in ("d0", "d90", "d180", "d270")]
               + [f"v(r{p})" for p in PHASES] + [f"v(dly_{p})" for p in PHASES]
               + [f"v(out_{p})" for p in PHASES])
    return lines, columns, stop


def run_paths(env, name, fin, codes, seed=None, netlist_text=None, ckd_high_ps=0.0):
    """Run the path deck in env['dir'] and return its waves and the edges of every code."""
    if seed is not None and netlist_text is None:
        raise blocks.BlockError("a seeded run needs the netlist text")
    cells, extra = seeded_cells(netlist_text, seed)
    lines, columns, stop = path_lines(env, fin, codes, cells, extra, ckd_high_ps,
                                      title="paths" if seed is None else f"paths, seed {seed}")
    marker = f"{Path(name).stem}_done"
    lines += blocks._control(columns, stop, f"{Path(name).stem}.txt", columns, marker)
    blocks._run(env, name, lines, marker)
    waves = blocks._waves(env, f"{Path(name).stem}.txt", columns)
    _, _, windows = code_windows(fin, len(codes))
    vdd = env["vdd"]
    rises = {p: blocks._edges(waves, f"v(out_{p})", vdd, "rise") for p in PHASES}
    falls = {p: blocks._edges(waves, f"v(out_{p})", vdd, "fall") for p in PHASES}
    return waves, [window_edges(rises, falls, window) for window in windows]


def window_edges(rises, falls, window):
    """Each phase's one rise in the window's first output period and the fall after it (s)."""
    start, stop = window
    period_out = (stop - start)
    edges = {}
    for p in PHASES:
        rise = blocks._edge_array(f"{p} rise", rises[p])
        fall = blocks._edge_array(f"{p} fall", falls[p])
        inside = rise[(rise >= start) & (rise < stop)]
        if inside.size != 1:
            raise blocks.BlockError(f"{inside.size} rises of {p} in {start:.4e} to {stop:.4e} s, expected 1")
        after = fall[fall > inside[0]]
        if after.size == 0 or after[0] - inside[0] >= period_out:
            raise blocks.BlockError(f"no fall of {p} within an output period of its rise at {inside[0]:.4e} s")
        edges[p] = (float(inside[0]), float(after[0]))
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
    """Each phase's high time less half the output period (ps), in PHASES order."""
    if not period_out > 0:
        raise blocks.BlockError(f"output period {period_out!r} must be positive")
    return np.array([(edges[p][1] - edges[p][0] - period_out / 2) / blocks.PS for p in PHASES])
