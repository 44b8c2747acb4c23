#!/usr/bin/env python3
"""Block measurements at one corner, written as the model's parameter file."""
import math
import re
import resource
import sys
import time
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from harness import measure as waveform
from harness import ngspice


PS = 1e-12
NS = 1e-9
EDGE = 12 * PS
BIT_EDGE = 15 * PS
SOURCE_OHMS = 100.0
SOURCE_CAP = 2e-15
LOAD = 20e-15
DIVIDE = 64
CODES = 64
DUTY_STEP = 5 * PS
HIGH_STEP = 4 * PS
SKEW_STEP = 2 * PS
SEEDS = range(1, 9)
SIGMA_VT = 0.015
# simulations at once in one bench, each in its own folder or under its own names
WORKERS = 3

# A firing 50 ps into the run still sees the deck's start-up and reads 4 to 5
# codes off; from 0.15 ns to 2 ns the null trims agree.
CMP_FIRE = 0.15 * NS

# last section of each detector ladder, as in cells/dcc_det.sp and cells/qec_det.sp
SECTIONS = {"dcc": (170e3, 3e-15), "qec": (337e3, 1.6e-15)}

# name and count of every entry of model_params.txt, in file order
CONTRACT = [
    ("corner", 1), ("fin_hz", 1), ("vdd_mv", 1),
    ("dcc_rise_ps", CODES), ("dcc_fall_ps", CODES), ("ckt_high_ps", 1), ("duty_gain", 1),
    ("split_skew_ps", 1), ("qec_rise_ps", CODES), ("qec_fall_ps", CODES),
    ("path_rise_ps", 4), ("path_fall_ps", 4),
    ("dcc_det_gain", 1), ("dcc_det_offset_mv", 1), ("dcc_det_ripple_mv", 1), ("dcc_det_tau_ns", 1),
    ("qec_det_gain", 1), ("qec_det_offset_mv", 1), ("qec_det_ripple_mv", 1), ("qec_det_tau_ns", 1),
    ("cmp_offset_mv", 2), ("cmp_trim_step_mv", 2), ("cmp_noise_mv", 1),
    ("cmp_offset_sigma_mv", 1), ("dcc_det_offset_sigma_mv", 1), ("qec_det_offset_sigma_mv", 1),
]

PHASES = ("i", "q", "ib", "qb")
# Gmin stepping fails on the switched MOS loads and costs half a short run, so the
# decks go straight to source stepping. The compiled BSIM-CMG has no gmin on its
# junctions, so the loads are nearly singular when cold without the 1 GOhm shunt.
FAST_OP = ".options gminsteps=0 rshunt=1e9"

SUPPORT = """\
* bench stand-ins
.subckt blk_gate_load in vdd vss nfin=2
Np out in vdd vdd pmos_lvt nfin={nfin} l=20n
Nn out in vss vss nmos_lvt nfin={nfin} l=20n
Cw_out out vss {cwire}
.ends blk_gate_load
.subckt blk_inverter in out vdd vss pfin=1 nfin=1
Np out in vdd vdd pmos_lvt nfin={pfin} l=20n
Nn out in vss vss nmos_lvt nfin={nfin} l=20n
Cw_out out vss {cwire}
.ends blk_inverter
"""


class BlockError(ValueError):
    pass


def _s(value):
    return f"{value:.6e}"


# waveform measurements

def edge_delay(ref_edges, out_edges, start, stop, max_delay):
    """Delay (s) from the one reference edge in [start, stop) to the next output edge."""
    ref = _edge_array("reference", ref_edges)
    out = _edge_array("output", out_edges)
    inside = ref[(ref >= start) & (ref < stop)]
    if inside.size != 1:
        raise BlockError(f"{inside.size} reference edges in {start:.4e} to {stop:.4e} s, expected 1")
    later = out[out > inside[0]]
    if later.size == 0 or later[0] - inside[0] > max_delay:
        raise BlockError(f"no output edge within {max_delay:.3e} s of the edge at {inside[0]:.4e} s")
    return float(later[0] - inside[0])


def launch_delays(clock_rises, flop_edges, out_edges, start, stop, period):
    """Clock rise to output edge (s) for every output edge launched by a clock rise in [start, stop).

    The flop edge ahead of each output edge names the clock rise that launched it, so a
    path longer than a clock period is not read against the wrong clock.
    """
    clock = _edge_array("clock", clock_rises)
    flop = _edge_array("flop", flop_edges)
    out = _edge_array("output", out_edges)
    delays = []
    for edge in out[(out >= start) & (out < stop + 2 * period)]:
        before = flop[flop < edge]
        if before.size == 0 or edge - before[-1] > period:
            raise BlockError(f"no flop edge within a period before the output edge at {edge:.4e} s")
        launch = clock[clock <= before[-1]]
        if launch.size == 0 or before[-1] - launch[-1] > period:
            raise BlockError(f"no clock rise within a period before the flop edge at {before[-1]:.4e} s")
        if start <= launch[-1] < stop:
            delays.append(edge - launch[-1])
    if not delays:
        raise BlockError(f"no output edge launched in {start:.4e} to {stop:.4e} s")
    return np.array(delays)


def nearest_skew(ref_edge, other_edges, max_distance):
    """Other edge minus the reference edge, for the other edge nearest to it."""
    other = _edge_array("other", other_edges)
    if other.size == 0:
        raise BlockError("no edge to compare")
    nearest = other[np.argmin(np.abs(other - ref_edge))]
    if abs(nearest - ref_edge) > max_distance:
        raise BlockError(f"no edge within {max_distance:.3e} s of {ref_edge:.4e} s")
    return float(nearest - ref_edge)


def code_table(delays, name):
    """Extra delay per code against code 0 (ps); fails unless every step is later."""
    values = np.asarray(delays, dtype=float)
    if values.ndim != 1 or values.size != CODES or not np.all(np.isfinite(values)):
        raise BlockError(f"{name}: need {CODES} finite delays")
    table = (values - values[0]) / PS
    steps = np.diff(table)
    if np.any(steps <= 0):
        code = int(np.argmax(steps <= 0)) + 1
        raise BlockError(f"{name} is not monotonic: code {code - 1} to {code} steps {steps[code - 1]:.4f} ps")
    return table


def period_means(t, v, start, period, count):
    """Time-weighted mean of v over each of count periods from start: (middle times, means)."""
    t, v = _samples(t, v)
    if not (period > 0 and count >= 1 and int(count) == count):
        raise BlockError("period must be positive and count a whole number")
    stop = start + count * period
    slack = 1e-6 * period
    if start < t[0] - slack or stop > t[-1] + slack:
        raise BlockError(f"{start:.4e} to {stop:.4e} s is outside the data")
    bounds = start + period * np.arange(count + 1)
    grid = np.union1d(t[(t > start) & (t < stop)], bounds)
    values = np.interp(grid, t, v)
    area = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)))
    at_bounds = np.interp(bounds, grid, area)
    return bounds[:-1] + period / 2, np.diff(at_bounds) / period


def sampled_ripple(t, v, period, start, count):
    """Largest deviation of v from its mean over count periods, with its sign.

    The decision phase against the clock edges is set by the logic's delay, which
    the block decks do not have, so the worst phase stands in for it.
    """
    _, means = period_means(t, v, start, period, count)
    mean = float(np.mean(means))
    t, v = _samples(t, v)
    stop = start + count * period
    inside = np.concatenate((np.interp([start, stop], t, v), v[(t > start) & (t < stop)]))
    high, low = inside.max() - mean, inside.min() - mean
    return float(high if abs(high) >= abs(low) else low)


def fit_settling(times, values, tau=None):
    """Fit v = final + amplitude exp(-(t - t0) / tau) to samples: (tau, final, amplitude).

    With tau given only final and amplitude are fitted. Without it tau is searched,
    and the fit fails unless an exponential explains the samples far better than a
    constant does.
    """
    t, v = _samples(times, values)
    t0 = t[0]
    span = t[-1] - t0

    def solve(trial):
        basis = np.column_stack((np.ones_like(t), np.exp(-(t - t0) / trial)))
        coef = np.linalg.lstsq(basis, v, rcond=None)[0]
        return coef, float(np.sum((basis @ coef - v) ** 2))

    if tau is not None:
        if not (np.isfinite(tau) and tau > 0):
            raise BlockError(f"time constant {tau!r} must be positive")
        coef, _ = solve(tau)
        return float(tau), float(coef[0]), float(coef[1])

    if t.size < 5 or span <= 0:
        raise BlockError("need five samples to fit a time constant")
    grid = np.geomspace(span / 100, span * 10, 241)
    errors = np.array([solve(trial)[1] for trial in grid])
    best = int(np.argmin(errors))
    if best in (0, grid.size - 1):
        raise BlockError("no time constant inside the sampled span")
    low, high = grid[best - 1], grid[best + 1]
    for _ in range(60):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if solve(first)[1] < solve(second)[1]:
            high = second
        else:
            low = first
    tau = (low + high) / 2
    coef, error = solve(tau)
    flat = float(np.sum((v - v.mean()) ** 2))
    if not flat > 0 or error > 1e-3 * flat:
        raise BlockError("samples do not settle exponentially")
    return float(tau), float(coef[0]), float(coef[1])


def seed_count(args):
    """Mismatch seeds asked for on a bench's command line: none for the usual 8, or --seeds N."""
    if not args:
        return len(SEEDS)
    if len(args) != 2 or args[0] != "--seeds" or not args[1].isdigit() or not 2 <= int(args[1]) <= 256:
        raise ValueError(f"expected --seeds N with N from 2 to 256, got {' '.join(args)!r}")
    return int(args[1])


def offset_sigma(values):
    """Sample standard deviation of the seeded offsets."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < len(SEEDS) or not np.all(np.isfinite(values)):
        raise BlockError(f"need {len(SEEDS)} finite offsets, got {values.size}")
    return float(np.std(values, ddof=1))


def _samples(t, v):
    try:
        return waveform._samples(t, v)
    except ValueError as error:
        raise BlockError(str(error)) from None


def _edge_array(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise BlockError(f"{name} edges must be a finite 1-D array")
    if np.any(np.diff(edges) <= 0):
        raise BlockError(f"{name} edges are not strictly increasing")
    return edges


# mismatch

def pelgrom_sigma(nfin, length):
    """delvtrand sigma (V) of a device: 15 mV at 3 fins and 20 nm, over the square root of area."""
    if not (nfin > 0 and length > 0):
        raise BlockError(f"bad device size nfin={nfin} l={length}")
    return SIGMA_VT * math.sqrt(3 / (nfin * length / 20e-9))


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise BlockError(f"not a SPICE number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def subckt_text(netlist_text, cell):
    lines, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if inside or lines:
                raise BlockError(f"subckt {cell} defined twice")
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower().startswith(".ends"):
                inside = False
    if not lines or inside:
        raise BlockError(f"no complete subckt {cell} in the netlist")
    return lines


def mismatch_copy(netlist_text, cell, seed, instance=""):
    """A copy of the cell as <cell>_seed<seed>, with delvtrand on every transistor.

    An instance name gives that instance its own draw and its own copy
    (<cell>_seed<seed>_<instance>), so two instances of a cell never share offsets.
    """
    if instance and not re.fullmatch(r"[a-z0-9_]+", instance):
        raise BlockError(f"instance name {instance!r} is not a plain name")
    rng = np.random.default_rng([seed, zlib.crc32(instance.encode())] if instance else seed)
    name = f"{cell}_seed{seed}" + (f"_{instance}" if instance else "")
    out, devices = [], 0
    for line in subckt_text(netlist_text, cell):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace(words[1], name, 1)
        elif words and words[0].lower().startswith(".ends"):
            line = f".ends {name}"
        elif words and words[0][0] in "Nn":
            body, _, note = line.partition("$")
            if "delvtrand" in body.lower():
                raise BlockError(f"{words[0]} already carries delvtrand")
            nfin = re.search(r"\bnfin\s*=\s*(\S+)", body, re.IGNORECASE)
            length = re.search(r"\bl\s*=\s*(\S+)", body, re.IGNORECASE)
            if not nfin or not length:
                raise BlockError(f"{cell}: no nfin or l on {words[0]}")
            sigma = pelgrom_sigma(spice_number(nfin.group(1)), spice_number(length.group(1)))
            line = f"{body.rstrip()} delvtrand={rng.standard_normal() * sigma:.6e}"
            if note:
                line += f" ${note}"
            devices += 1
        out.append(line)
    if devices == 0:
        raise BlockError(f"{cell} has no transistor to mismatch")
    return name, "\n".join(out) + "\n"


# parameter file

def write_params(path, values, notes):
    """Write model_params.txt; fails on a missing, extra or malformed entry."""
    known = dict(CONTRACT)
    extra = sorted(set(values) - set(known))
    if extra:
        raise BlockError("not in the parameter contract: " + ", ".join(extra))
    lines = [f"# rampart-quad block parameters, corner {values.get('corner')}, "
             f"schematic, times in ps and voltages in mV"]
    for name, count in CONTRACT:
        if name not in values:
            raise BlockError(f"parameter {name} was not measured")
        value = values[name]
        if name == "corner":
            if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z0-9_]+", value):
                raise BlockError(f"corner {value!r} is not a plain name")
            text = value
        else:
            numbers = np.atleast_1d(np.asarray(value, dtype=float))
            if numbers.ndim != 1 or numbers.size != count:
                raise BlockError(f"{name} has {numbers.size} values, the contract has {count}")
            if not np.all(np.isfinite(numbers)):
                raise BlockError(f"{name} has a value that is not finite")
            text = " ".join(f"{number:.6g}" for number in numbers)
        for note in notes.get(name, []):
            lines.append(f"# {note}")
        lines.append(f"{name} {text}")
    Path(path).write_text("\n".join(lines) + "\n")


# deck pieces

def _header(env, title, extra=""):
    header, netlist = Path(env["header"]).resolve(), Path(env["netlist"]).resolve()
    return [f"* {title}", f".include {header}", f".include {netlist}", SUPPORT + extra,
            FAST_OP, "vdd vdd 0 {vdd}"]


def bits(value, width):
    return [(value >> b) & 1 for b in range(width - 1, -1, -1)]


def sign_magnitude_loads(code):
    """Loads of the two cells of a loop for a signed code: (negative side, positive side)."""
    magnitude = min(abs(code), 63)
    return (magnitude, 0) if code < 0 else (0, magnitude)


def _bit_levels(code, width=6):
    return [(code >> bit) & 1 for bit in range(width)]


def _code_pwl(vdd, changes, bit):
    """Active-low PWL of one code bit: changes is [(time, code), ...] from time 0."""
    level = vdd * (1 - _bit_levels(changes[0][1])[bit])
    if len(changes) == 1:
        return f"{level:.4g}"
    points = [(0.0, level)]
    for when, code in changes[1:]:
        new = vdd * (1 - _bit_levels(code)[bit])
        if new != level:
            points += [(when, level), (when + BIT_EDGE, new)]
            level = new
    return "pwl(" + " ".join(f"{_s(t)} {v:.4g}" for t, v in points) + ")"


# PMOS fins a load unit on each code line, as in cells/bitdrv.sp
UNIT_FINS = {"dr": 1, "df": 1, "qi": 3, "qq": 3}


def _bit_drivers(prefix, vdd, changes):
    """Bit lines prefix5..prefix0 behind inverters sized as cells/bitdrv.sp sizes them."""
    lines = []
    for bit in range(6):
        pfin = UNIT_FINS[prefix] * 2 ** bit
        nfin = max(1, pfin // 2)
        lines.append(f"v{prefix}{bit}_n {prefix}{bit}_n 0 {_code_pwl(vdd, changes, bit)}")
        lines.append(f"x{prefix}{bit}_drv {prefix}{bit}_n {prefix}{bit} vdd 0 blk_inverter pfin={pfin} nfin={nfin}")
    return lines


def _bits(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(5, -1, -1))


# sacomp devices that reach its inputs while it is held in precharge
IDLE_DEVICES = ("ntail", "ninp", "ninn", "naz", "nrdp", "nrdn", "cw_tail", "cdp", "cdn", "cw_dp", "cw_dn")


def _idle_comparator(netlist_text, inp, inn):
    """sacomp's load on a detector's outputs, held in precharge.

    A decision kicks the detector by a few mV according to its outcome, which
    decays with the ladder before the next decision and would hide the settling
    measured here, so the comparator does not fire in these decks. With its clock
    low only the input pair, its tail, the auto-zero tie and the precharged drains
    reach the inputs, so the deck takes those devices from the netlist and leaves
    out the regeneration, latch and trim, about a third of the deck's transistors.
    """
    body = [line.split("$")[0].rstrip() for line in subckt_text(netlist_text, "sacomp")[1:-1]]
    devices = [line for line in body if line.split() and line.split()[0].lower() in IDLE_DEVICES]
    if len(devices) != len(IDLE_DEVICES):
        raise BlockError("sacomp: input devices for the idle comparator not found")
    return [".subckt blk_sacomp_idle clk inp inn az vdd vss", *devices, ".ends blk_sacomp_idle",
            "vcmp cmp_clk 0 0", "vaz az 0 0", f"xcmp cmp_clk {inp} {inn} az vdd 0 blk_sacomp_idle"]


def _retimers(vdd, cells=None):
    """The divider and the four retiming flops on ckt and ckc, started from a state the
    latches keep, as the whole deck loads the clocks. cells maps an instance (div2,
    rf_i, ...) to the subcircuit it takes, for seeded copies."""
    cells = cells or {}
    div2 = cells.get("div2", "div2")
    flop = {p: cells.get(f"rf_{p}", "rflop") for p in PHASES}
    return [f"xdiv2 ckt ckc d0 d90 d180 d270 vdd 0 {div2}",
            f"xrf_i ckt d90 ri vdd 0 {flop['i']}", f"xrf_ib ckt d270 rib vdd 0 {flop['ib']}",
            f"xrf_q ckc d180 rq vdd 0 {flop['q']}", f"xrf_qb ckc d0 rqb vdd 0 {flop['qb']}",
            f".ic v(d0)=0 v(d90)={vdd} v(d180)={vdd} v(d270)=0",
            f".ic v(xrf_i.slave)=0 v(xrf_ib.slave)={vdd} v(xrf_q.master)=0 v(xrf_qb.master)={vdd}"]


def _ladder_ic(instance, level, outputs):
    nodes = [f"{instance}.{node}" for node in ("p1", "p2", "n1", "n2")] + list(outputs)
    return ".ic " + " ".join(f"v({node})={level:.5g}" for node in nodes)


def _control(save, stop, data_file, columns, marker):
    # The stop time takes ten digits, because a fit window that ends at the stop fails when
    # seven digits round the run a few fs short of it (qec_det at 4.8 GHz and tt).
    return [".control", "save " + " ".join(save), f"tran 0.5p {stop:.9e} 0 1p",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data_file} " + " ".join(columns), f"echo {marker}", ".endc", ".end"]


def _run(env, name, lines, marker):
    """Run a deck, first with the operating point straight to source stepping.

    Gmin stepping fails on the MOS-capacitor loads and costs half of a short run,
    but source stepping alone fails on some decks, which then run again as written.
    """
    try:
        body, _ = ngspice.run(env["dir"], name, "\n".join(lines) + "\n", marker)
    except ngspice.BenchError:
        log = (env["dir"] / (Path(name).stem + ".log")).read_text(errors="replace")
        if "source stepping failed" not in log.lower():
            raise
        plain = [line for line in lines if line != FAST_OP]
        body, _ = ngspice.run(env["dir"], name, "\n".join(plain) + "\n", marker)
    return body


def _waves(env, data_file, columns):
    try:
        return waveform.read_wrdata(env["dir"] / data_file, columns)
    except (ValueError, OSError) as error:
        raise BlockError(str(error)) from None


def _edges(waves, column, vdd, direction):
    return waveform.crossings(waves["time"], waves[column], vdd / 2, direction)


# DCC tables

def _clock_input():
    """ck_src through the PLL wire into ibuf, with the prescaler's buffer as a gate load on ckb."""
    return [
        f"rck ck_src ck_in {SOURCE_OHMS}",
        f"cck ck_in 0 {_s(SOURCE_CAP)}",
        "xibuf ck_in ckb vdd 0 ibuf",
        "xload_tspc ckb vdd 0 blk_gate_load nfin=3",
    ]


def dcc_path(vdd, rise_changes, fall_changes):
    """ck_src through the PLL wire, ibuf, both dcc_cells and split, with the divider, the
    retiming flops and dcc_det on the clocks; each cell's code changes as _code_pwl takes them."""
    return [
        *_clock_input(),
        f"xdcc_rise ckb cka {_bits('dr')} vdd 0 dcc_cell",
        f"xdcc_fall cka ckd {_bits('df')} vdd 0 dcc_cell",
        "xsplit ckd ckt ckc vdd 0 split",
        *_retimers(vdd),
        "xdcc_det ckt ckc avp avn vdd 0 dcc_det",
        *_bit_drivers("dr", vdd, rise_changes), *_bit_drivers("df", vdd, fall_changes),
        _ladder_ic("xdcc_det", vdd / 2, ("avp", "avn")),
    ]


# Each code changes in its cell's quiet phase, so that a window of one period reads it.
# The rise cell's code changes 60 ps before the window, once the falling input has left
# the cell, and the fall cell's 20 ps into it, once the last falling edge has left. Each
# then has 100 to 130 ps before its loaded edge, and the tables come within 0.01 ps of
# windows of two periods with the codes changed at their start (ss_hot, 6.4 GHz).
RISE_CELL_LEAD = 60 * PS
FALL_CELL_LAG = 20 * PS


def measure_dcc(env, fin):
    vdd, period = env["vdd"], 1 / fin
    lead = 4
    codes = ([(0, 0)] + [(k, 0) for k in range(1, CODES)] + [(0, k) for k in range(1, CODES)]
             + [(0, 0), (0, 0), (0, 0)])
    starts = [(lead + w) * period for w in range(len(codes))]
    duty_start = starts[-1]
    stop = starts[-1] + 3 * period

    rise_changes = [(0.0, 0)] + [(when - RISE_CELL_LEAD, code[0]) for when, code in zip(starts, codes)]
    fall_changes = [(0.0, 0)] + [(when + FALL_CELL_LAG, code[1]) for when, code in zip(starts, codes)]
    high = period / 2 - EDGE
    lines = _header(env, f"blocks: dcc tables, ibuf, dcc_cell pair and split at {fin / 1e9:g} GHz")
    lines += [
        "* input clock through the PLL wire, high time stepped for the last window",
        f"vck_a ck_a 0 pulse(0 {vdd} 20p {_s(EDGE)} {_s(EDGE)} {_s(high)} {_s(period)})",
        f"vck_b ck_b 0 pulse(0 {vdd} 20p {_s(EDGE)} {_s(EDGE)} {_s(high + DUTY_STEP)} {_s(period)})",
        f"bck ck_src 0 v = time < {_s(duty_start)} ? v(ck_a) : v(ck_b)",
        *dcc_path(vdd, rise_changes, fall_changes),
    ]
    columns = ["v(ck_in)", "v(ckt)", "v(ckc)"]
    lines += _control(columns, stop, "dcc_table.txt", columns, "blocks_dcc_done")
    _run(env, "dcc_table.sp", lines, "blocks_dcc_done")

    waves = _waves(env, "dcc_table.txt", columns)
    in_rise, in_fall = _edges(waves, "v(ck_in)", vdd, "rise"), _edges(waves, "v(ck_in)", vdd, "fall")
    ckt_rise, ckt_fall = _edges(waves, "v(ckt)", vdd, "rise"), _edges(waves, "v(ckt)", vdd, "fall")
    ckc_rise = _edges(waves, "v(ckc)", vdd, "rise")

    # ckt's first pulse after the input's high time steps is 0.06 ps shorter than the next
    # (tt), so the last window is read a period late, in the steady state.
    rise, fall, ckt_high, in_high = [], [], [], []
    for start in starts[:-1] + [starts[-1] + period]:
        window = (start, start + period)
        rise.append(edge_delay(in_rise, ckt_rise, *window, period))
        fall.append(edge_delay(in_fall, ckt_fall, *window, period))
        in_edge = in_rise[(in_rise >= window[0]) & (in_rise < window[1])][0]
        up = in_edge + rise[-1]
        ckt_high.append(edge_delay([up], ckt_fall, up - PS, up + PS, period))
        in_high.append(edge_delay([in_edge], in_fall, in_edge - PS, in_edge + PS, period))

    rise, fall = np.array(rise), np.array(fall)
    dcc_rise = code_table(rise[:CODES], "dcc_rise_ps")
    dcc_fall = code_table(np.concatenate(([fall[0]], fall[CODES:2 * CODES - 1])), "dcc_fall_ps")
    # each cell back at code 0 in the window after its code 63
    drift = max(abs(rise[CODES] - rise[0]), abs(fall[2 * CODES - 1] - fall[0])) / PS
    if drift > 0.1:
        raise BlockError(f"dcc: code 0 edges moved {drift:.3f} ps after the sweep")

    duty_gain = (ckt_high[-1] - ckt_high[-2]) / (in_high[-1] - in_high[-2])
    high_error = (ckt_high[0] - period / 2) - duty_gain * (in_high[0] - period / 2)
    fall_edge = (ckt_fall[ckt_fall > starts[0] - period])[0]
    skew = nearest_skew(fall_edge, ckc_rise, period / 4)
    return {
        "dcc_rise_ps": dcc_rise, "dcc_fall_ps": dcc_fall,
        "ckt_high_ps": high_error / PS, "duty_gain": duty_gain, "split_skew_ps": skew / PS,
        "input_high_error_ps": (in_high[0] - period / 2) / PS,
    }


# QEC tables

# The QEC code changes 90 ps into each window of two periods, once the edge launched at
# its start has left the cell, and settles before the next launch. The tables come within
# 0.005 ps of windows of three periods with the code changed at their start.
QEC_CHANGE = 90 * PS


def measure_qec(env, fin):
    vdd, period = env["vdd"], 1 / fin
    lead, span = 2, 2
    starts = [(lead + span * k) * period + QEC_CHANGE for k in range(CODES)]
    stop = starts[-1] + 3 * period
    changes = [(0.0, 0)] + [(when, k) for k, when in enumerate(starts)]
    high = period / 2 - EDGE
    data_delay = 20 * PS + period / 2 + 15 * PS
    lines = _header(env, f"blocks: qec tables, rflop, qec_cell and obuf into 20 fF at {fin / 1e9:g} GHz")
    lines += [
        "* clock from the split's driver, data from the divider's, launched half a period early",
        f"vck_src ck_src 0 pulse({vdd} 0 20p {_s(EDGE)} {_s(EDGE)} {_s(high)} {_s(period)})",
        "xck_drv ck_src ck vdd 0 blk_inverter pfin=6 nfin=6",
        "xload_div ck vdd 0 blk_gate_load nfin=4",
        "xload_ff ck vdd 0 blk_gate_load nfin=12",
        "xload_det ck vdd 0 blk_gate_load nfin=4",
        f"vd_src d_src 0 pulse({vdd} 0 {_s(data_delay)} {_s(EDGE)} {_s(EDGE)} {_s(period - EDGE)} {_s(2 * period)})",
        "xd_drv d_src d vdd 0 blk_inverter pfin=2 nfin=2",
        "xrflop ck d r vdd 0 rflop",
        f"xqec r e {_bits('qq')} vdd 0 qec_cell",
        "xobuf e out vdd 0 obuf",
        f"cload out 0 {_s(LOAD)}",
        "* qec_det gates on out_i: two XOR inputs a side and the I inverter",
        "xload_xor out vdd 0 blk_gate_load nfin=9",
        "* The Qb cell shares the bit lines and switches the other way on the same clock edge.",
        f"vrb_src rb_src 0 pulse(0 {vdd} {_s(period + 35 * PS)} {_s(EDGE)} {_s(EDGE)} {_s(period - EDGE)} "
        f"{_s(2 * period)})",
        "xrb_drv rb_src rb vdd 0 blk_inverter pfin=14 nfin=18",
        f"xqec_twin rb eb {_bits('qq')} vdd 0 qec_cell",
        "xload_twin eb vdd 0 blk_gate_load nfin=9",
        *_bit_drivers("qq", vdd, changes),
        ".ic v(xrflop.slave)=0",
    ]
    columns = ["v(ck)", "v(r)", "v(out)"]
    lines += _control(columns, stop, "qec_table.txt", columns, "blocks_qec_done")
    _run(env, "qec_table.sp", lines, "blocks_qec_done")

    waves = _waves(env, "qec_table.txt", columns)
    ck = _edges(waves, "v(ck)", vdd, "rise")
    delays = {}
    for direction in ("rise", "fall"):
        flop = _edges(waves, "v(r)", vdd, direction)
        out = _edges(waves, "v(out)", vdd, direction)
        values = []
        for start in starts:
            found = launch_delays(ck, flop, out, start, start + 2 * period, period)
            if found.size != 1:
                raise BlockError(f"qec: {found.size} {direction} output edges in the window from {start:.4e} s")
            values.append(found[0])
        delays[direction] = code_table(values, f"qec_{direction}_ps")
    return {"qec_rise_ps": delays["rise"], "qec_fall_ps": delays["fall"]}


# clock to output paths at code 0

def _dcc_pair(source, out):
    """Both dcc_cells at code 0 between a source and ckd. Their edges set the split's skew:
    an inverter in their place put the I-to-Q spacing 0.14 ps from the whole deck's at the
    same ckt high time (tt, 6.4 GHz), and cell A's code moves it by 0.01 ps."""
    return ["* ckd through both dcc_cells at code 0",
            f"xdcc_rise {source} cka 0 0 0 0 0 0 vdd 0 dcc_cell",
            f"xdcc_fall cka {out} 0 0 0 0 0 0 vdd 0 dcc_cell"]


def output_paths(vdd, period, qi_changes, qq_changes, cells=None, ckd_high_ps=0.0, ibuf=False):
    """Clock through both dcc_cells at code 0 into split, the divider and flops, the four
    qec_cells and obufs into 20 fF with both detectors on them; the I and Q codes change as
    _code_pwl takes them. With ibuf, the source reaches the dcc_cells through the PLL wire
    and ibuf, as in the whole generator.

    cells maps an instance (split, div2, rf_i, qec_i, obuf_i, qec_det, ...) to the subcircuit
    it takes, for seeded copies. The source's high time is half the period plus ckd_high_ps,
    and ckd follows it with the cells' own offset, which the benches read at ckt.
    """
    cells = cells or {}
    name = {"split": cells.get("split", "split"), "qec_det": cells.get("qec_det", "qec_det"),
            "dcc_det": cells.get("dcc_det", "dcc_det"),
            **{f"qec_{p}": cells.get(f"qec_{p}", "qec_cell") for p in PHASES},
            **{f"obuf_{p}": cells.get(f"obuf_{p}", "obuf") for p in PHASES}}
    high = period / 2 - EDGE + ckd_high_ps * PS
    if not 0 < high < period - 2 * EDGE:
        raise BlockError(f"ckd high time error {ckd_high_ps} ps leaves no pulse")
    bits = {"i": _bits("qi"), "ib": _bits("qi"), "q": _bits("qq"), "qb": _bits("qq")}
    return [
        f"vck_src ck_src 0 pulse(0 {vdd} 20p {_s(EDGE)} {_s(EDGE)} {_s(high)} {_s(period)})",
        *_dcc_pair("ckb" if ibuf else "ck_src", "ckd"),
        f"xsplit ckd ckt ckc vdd 0 {name['split']}",
        *_retimers(vdd, cells),
        # not e{p} as in the whole deck: ngspice reads eq in a vector list as its operator
        *[f"xqec_{p} r{p} dly_{p} {bits[p]} vdd 0 {name['qec_' + p]}" for p in ("i", "ib", "q", "qb")],
        *[f"xobuf_{p} dly_{p} out_{p} vdd 0 {name['obuf_' + p]}" for p in PHASES],
        *[f"cl_{p} out_{p} 0 {_s(LOAD)}" for p in PHASES],
        f"vchop_n chop_n 0 {vdd}",
        "xchop chop_n chop vdd 0 blk_inverter pfin=2 nfin=2",
        f"xqec_det out_i out_q out_qb chop qec_avp qec_avn vdd 0 {name['qec_det']}",
        f"xdcc_det ckt ckc dcc_avp dcc_avn vdd 0 {name['dcc_det']}",
        *_bit_drivers("qi", vdd, qi_changes), *_bit_drivers("qq", vdd, qq_changes),
        _ladder_ic("xqec_det", vdd / 2, ("qec_avp", "qec_avn")),
        _ladder_ic("xdcc_det", vdd / 2, ("dcc_avp", "dcc_avn")),
        *(_clock_input() if ibuf else []),
    ]


def measure_paths(env, fin):
    vdd, period = env["vdd"], 1 / fin
    # The paths read the same within 0.001 ps from the second period on (tt), so the
    # window starts at the third. The run ends 100 ps or half a period after the window,
    # whichever is longer, past the last output edge launched in it (37 ps at ss_hot).
    stop = 7 * period + max(period / 2, 100 * PS)
    lines = _header(env, f"blocks: clock to output paths at code 0, {fin / 1e9:g} GHz")
    lines += output_paths(vdd, period, [(0.0, 0)], [(0.0, 0)])
    columns = (["v(ckt)", "v(ckc)"] + [f"v(r{p})" for p in PHASES] + [f"v(out_{p})" for p in PHASES])
    lines += _control(columns, stop, "paths.txt", columns, "blocks_paths_done")
    _run(env, "paths.sp", lines, "blocks_paths_done")

    waves = _waves(env, "paths.txt", columns)
    window = (3 * period, 7 * period)
    clocks = {"i": "v(ckt)", "ib": "v(ckt)", "q": "v(ckc)", "qb": "v(ckc)"}
    result = {"path_rise_ps": [], "path_fall_ps": []}
    for p in PHASES:
        clock = _edges(waves, clocks[p], vdd, "rise")
        for direction in ("rise", "fall"):
            found = launch_delays(clock, _edges(waves, f"v(r{p})", vdd, direction),
                                  _edges(waves, f"v(out_{p})", vdd, direction), *window, 2 * period)
            if found.size < 2:
                raise BlockError(f"paths: {found.size} {direction} edges of out_{p} in the window")
            result[f"path_{direction}_ps"].append(float(np.mean(found)) / PS)
    return result


# detectors

def _settling(t, v, step_time, stop, sample_period, skip, tau=None):
    """Fit the settling after step_time on period means, from skip after the step.

    Returns the time constant, the final value and the fitted curve over t, which the
    ripple is read against so that what is left of the settling does not count as ripple.
    """
    count = int((stop - step_time - skip) / sample_period)
    middles, means = period_means(t, v, stop - count * sample_period, sample_period, count)
    tau, final, amplitude = fit_settling(middles, means, tau)
    return tau, final, final + amplitude * np.exp(-(np.asarray(t) - middles[0]) / tau)


def _segment(env, sample, tau_tt, length, skip):
    """Segment length and fit skip in time constants of the corner, the length in whole samples.

    The fit starts once the faster sections have died out. dcc_det's second pole
    is half its first, so it needs a later start than qec_det.
    """
    tau = tau_tt * env["rscale"] ** 2
    return math.ceil(length * tau / sample) * sample, skip * tau


def measure_dcc_det(env, fin):
    vdd, period = env["vdd"], 1 / fin
    segment, skip = _segment(env, period, 1.4 * NS, 5, 3)
    stop = 2 * segment

    def clock(name, high):
        return (f"{name} {name}_node 0 pulse(0 {vdd} 20p {_s(EDGE)} {_s(EDGE)} "
                f"{_s(high - EDGE)} {_s(period)})")

    lines = _header(env, f"blocks: dcc_det gain, offset, ripple and settling at {fin / 1e9:g} GHz")
    lines += [
        "* high time 4 ps long until the step",
        clock("vsa", period / 2 + HIGH_STEP), clock("vsb", period / 2),
        f"bck ck_src 0 v = time < {_s(segment)} ? v(vsa_node) : v(vsb_node)",
        *_dcc_pair("ck_src", "ckd"),
        "xsplit ckd ckt ckc vdd 0 split",
        # the divider and flops themselves, since gate loads in their place put the zero
        # 0.4 ps of ckt's high time from the whole deck's (tt, 6.4 GHz)
        *_retimers(vdd),
        "xdcc_det ckt ckc avp avn vdd 0 dcc_det",
        *_idle_comparator(Path(env["netlist"]).read_text(), "avp", "avn"),
        _ladder_ic("xdcc_det", vdd / 2, ("avp", "avn")),
    ]
    columns = ["v(ckt)", "v(ckc)", "v(avp)", "v(avn)"]
    lines += _control(columns, stop, "dcc_det.txt", columns, "blocks_dcc_det_done")
    _run(env, "dcc_det.sp", lines, "blocks_dcc_det_done")

    waves = _waves(env, "dcc_det.txt", columns)
    t = waves["time"]
    diff = waves["v(avp)"] - waves["v(avn)"]
    common = (waves["v(avp)"] + waves["v(avn)"]) / 2
    rise, fall = _edges(waves, "v(ckt)", vdd, "rise"), _edges(waves, "v(ckt)", vdd, "fall")
    errors = [float(np.mean(waveform.high_time_errors(rise, fall, period, (a - 4 * period, a - period)).errors_ps))
              for a in (segment, stop)]

    tau, level, trend = _settling(t, diff, segment, stop, period, skip)
    long_level = _settling(t, diff, 0.0, segment, period, skip, tau)[1]
    gain = (long_level - level) / (errors[0] - errors[1]) * 1e3
    offset = level * 1e3 - gain * errors[1]
    ripple = sampled_ripple(t, diff - trend, period, stop - 4 * period, 4) * 1e3
    cm = float(np.mean(period_means(t, common, stop - 4 * period, period, 4)[1]))
    return {"dcc_det_gain": gain, "dcc_det_offset_mv": offset, "dcc_det_ripple_mv": ripple,
            "dcc_det_tau_ns": tau / NS, "dcc_cm_mv": cm * 1e3,
            "dcc_high_errors_ps": errors}


# A long guess for the QEC detector's time constant, which sizes its fit segments. The
# ladder settles with 1.0 to 2.1 ns with the comparator idle, but a 1.5 ns guess, scaled
# by rscale squared, left ff_cold six output periods to fit, and the fit read the gain
# 14 % low (8.41 against 9.76 mV/ps), which put the model's QEC a code from the whole
# deck's at the edge of its band.
QEC_DET_TAU_GUESS = 3.0 * NS


def measure_qec_det(env, fin, tau_tt=QEC_DET_TAU_GUESS):
    vdd, period = env["vdd"], 1 / fin
    out_period = 2 * period
    segment, skip = _segment(env, out_period, tau_tt, 4, 2)
    starts = [k * segment for k in range(4)]
    stop = 4 * segment

    def phase(name, delay):
        return (f"{name} {name}_node 0 pulse(0 {vdd} {_s(delay)} {_s(EDGE)} {_s(EDGE)} "
                f"{_s(out_period / 2 - EDGE)} {_s(out_period)})")

    chop = (f"pwl(0 {vdd} {_s(starts[1])} {vdd} {_s(starts[1] + BIT_EDGE)} 0 "
            f"{_s(starts[3])} 0 {_s(starts[3] + BIT_EDGE)} {vdd})")
    lines = _header(env, f"blocks: qec_det gain, offset, ripple and chop settling at {fin / 1e9:g} GHz")
    lines += [
        "* Q and Qb 2 ps late in the first two segments, chop exchanged in the middle two",
        phase("vsi", 20 * PS),
        phase("vsq0", 20 * PS + out_period / 4), phase("vsq1", 20 * PS + out_period / 4 + SKEW_STEP),
        phase("vsqb0", 20 * PS + 3 * out_period / 4), phase("vsqb1", 20 * PS + 3 * out_period / 4 + SKEW_STEP),
        f"bsq sq 0 v = time < {_s(starts[2])} ? v(vsq1_node) : v(vsq0_node)",
        f"bsqb sqb 0 v = time < {_s(starts[2])} ? v(vsqb1_node) : v(vsqb0_node)",
        "xobuf_i vsi_node out_i vdd 0 obuf",
        "xobuf_q sq out_q vdd 0 obuf",
        "xobuf_qb sqb out_qb vdd 0 obuf",
        *[f"cl_{p} out_{p} 0 {_s(LOAD)}" for p in ("i", "q", "qb")],
        f"vchop_n chop_n 0 {chop}",
        "xchop chop_n chop vdd 0 blk_inverter pfin=2 nfin=2",
        "xqec_det out_i out_q out_qb chop avp avn vdd 0 qec_det",
        *_idle_comparator(Path(env["netlist"]).read_text(), "avp", "avn"),
        _ladder_ic("xqec_det", vdd / 2, ("avp", "avn")),
    ]
    columns = ["v(out_i)", "v(out_q)", "v(avp)", "v(avn)"]
    lines += _control(columns, stop, "qec_det.txt", columns, "blocks_qec_det_done")
    _run(env, "qec_det.sp", lines, "blocks_qec_det_done")

    waves = _waves(env, "qec_det.txt", columns)
    t = waves["time"]
    diff = waves["v(avp)"] - waves["v(avn)"]
    common = (waves["v(avp)"] + waves["v(avn)"]) / 2
    i_rise, q_rise = _edges(waves, "v(out_i)", vdd, "rise"), _edges(waves, "v(out_q)", vdd, "rise")

    # the first chop reversal sets the time constant, every segment is fitted with it
    tau = _settling(t, diff, starts[1], starts[2], out_period, skip)[0]
    fits = [_settling(t, diff, start, start + segment, out_period, skip, tau) for start in starts]
    finals = [fit[1] * 1e3 for fit in fits]
    spacing = [waveform.iq_spacing_error(i_rise, q_rise, out_period, (start + segment - 8 * out_period,
                                                                       start + segment))
               for start in starts]
    direct1, exchanged1, exchanged0, direct0 = finals
    gain = (direct1 - direct0) / (spacing[0] - spacing[3])
    gain_exchanged = (exchanged0 - exchanged1) / (spacing[1] - spacing[2])
    direct_zero = direct0 - gain * spacing[3]
    exchanged_zero = exchanged0 + gain_exchanged * spacing[2]
    ripple = sampled_ripple(t, diff - fits[3][2], out_period, stop - 4 * out_period, 4) * 1e3
    cm = float(np.mean(period_means(t, common, stop - 4 * out_period, out_period, 4)[1]))

    # ripple of the direct state over the last four output periods, timed from an I edge at the source
    last = t >= stop - 4 * out_period
    trace = {"time": t[last] - 20 * PS, "mv": (diff - fits[3][2])[last] * 1e3}
    return {"qec_det_gain": gain, "qec_det_offset_mv": (direct_zero + exchanged_zero) / 2,
            "qec_det_static_mv": (direct_zero - exchanged_zero) / 2, "qec_det_sampled_ripple_mv": ripple,
            "qec_det_tau_ns": tau / NS, "qec_det_gain_exchanged": gain_exchanged,
            "qec_cm_mv": cm * 1e3, "qec_spacing_ps": spacing, "qec_det_ripple_trace": trace}


# comparator

def _trim_levels(trim):
    if not -64 <= trim <= 63:
        raise BlockError(f"trim {trim} outside -64..63")
    return bits(trim & 0x7F, 7)


def comparator_deck(env, instances, title, extra=""):
    """One firing of every instance: dicts of cell, source, vp, vn (V) and trim."""
    vdd = env["vdd"]
    lines = _header(env, title, extra)
    lines += ["vaz az 0 0",
              f"vclk_n clk_n 0 pulse(0 {vdd} {_s(CMP_FIRE)} {_s(BIT_EDGE)} {_s(BIT_EDGE)} 1n 2n)",
              f"xclk_b clk_n clk_b vdd 0 blk_inverter pfin={2 * len(instances)} nfin={2 * len(instances)}"]
    for k, inst in enumerate(instances):
        ohms, farads = SECTIONS[inst["source"]]
        lines += [f"xclk_{k} clk_b clk_{k} vdd 0 blk_inverter pfin=5 nfin=4",
                  f"vp_{k} ps_{k} 0 {inst['vp']:.7f}", f"vn_{k} ns_{k} 0 {inst['vn']:.7f}",
                  f"rp_{k} ps_{k} inp_{k} {{{ohms:.6g}*rscale}}", f"rn_{k} ns_{k} inn_{k} {{{ohms:.6g}*rscale}}",
                  f"cp_{k} inp_{k} 0 {{{farads:.6g}*cscale+cwire}}", f"cn_{k} inn_{k} 0 {{{farads:.6g}*cscale+cwire}}"]
        levels = _trim_levels(inst["trim"])
        for position, level in enumerate(levels):
            lines.append(f"vt{6 - position}_{k} t{6 - position}_{k} 0 {vdd * level}")
        trims = " ".join(f"t{b}_{k}" for b in range(6, -1, -1))
        lines.append(f"xc_{k} clk_{k} inp_{k} inn_{k} az {trims} dec_{k} vdd 0 {inst['cell']}")
    # The SR latch holds either state through precharge, and at ff_cold the
    # operating point of a deck of many comparators does not converge unless
    # each latch is given one.
    lines.append(".nodeset " + " ".join(f"v(dec_{k})=0 v(xc_{k}.decb)={vdd}" for k in range(len(instances))))
    lines += [".control", f"tran 0.5p {_s(CMP_FIRE + 0.35 * NS)} 0 1p"]
    lines += [f"meas tran dec_{k} find v(dec_{k}) at={_s(CMP_FIRE + 0.33 * NS)}" for k in range(len(instances))]
    lines += [f"let half = {vdd / 2}", f"let latch = {0.75 * vdd}", "let cross = (v(xc_0.xp) + v(xc_0.xn))/2",
              "meas tran clk_up when v(clk_0)=$&half rise=1", "meas tran cross_down when cross=$&latch fall=1",
              "echo blocks_cmp_done", ".endc", ".end"]
    return lines


def comparator_decisions(env, name, instances, extra=""):
    """Decisions of the instances and the first one's integration time (s).

    At ff_cold the operating point of several comparators in one deck sometimes
    gives nan although each of them converges alone, so a deck that fails there
    runs again as two halves.
    """
    lines = comparator_deck(env, instances, "blocks: sacomp decisions", extra)
    try:
        values = ngspice.meas_values(_run(env, name, lines, "blocks_cmp_done"))
    except ngspice.BenchError:
        log = (env["dir"] / (Path(name).stem + ".log")).read_text(errors="replace").lower()
        if len(instances) == 1 or "operating point" not in log and "initial timepoint" not in log:
            raise
        half = len(instances) // 2
        stem = Path(name).stem
        first, integration = comparator_decisions(env, f"{stem}_a.sp", instances[:half], extra)
        second, _ = comparator_decisions(env, f"{stem}_b.sp", instances[half:], extra)
        return first + second, integration
    missing = [k for k in range(len(instances)) if f"dec_{k}" not in values]
    if missing or "clk_up" not in values or "cross_down" not in values:
        raise BlockError(f"{name}: decision not measured")
    decisions = [values[f"dec_{k}"] > env["vdd"] / 2 for k in range(len(instances))]
    return decisions, values["cross_down"] - values["clk_up"]


def comparator_reversal(env, folder, vp_mv, vn_mv, source):
    """Lowest trim at which sacomp decides 1 with its inputs at vp, vn behind the detector's section."""
    if source not in SECTIONS:
        raise BlockError(f"source {source!r} is not dcc or qec")
    env = dict(env, dir=Path(folder))
    env["dir"].mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(env["dir"])
    name = f"reversal_{source}_{round(vp_mv * 1000)}_{round(vn_mv * 1000)}.sp"

    def decide(trim):
        inst = {"cell": "sacomp", "source": source, "vp": vp_mv / 1e3, "vn": vn_mv / 1e3, "trim": trim}
        return comparator_decisions(env, name, [inst])[0][0]

    low, high = -64, 63
    if decide(low) or not decide(high):
        raise BlockError(f"{source} comparator does not reverse over the trim range at {vp_mv}/{vn_mv} mV")
    for _ in range(8):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if decide(middle):
            high = middle
        else:
            low = middle
    if high - low != 1:
        raise BlockError("trim search did not close")
    return high


def trip_points(env, name, instances, steps, extra=""):
    """Differential input (V) at which each instance starts to decide 1, all bisected together
    within each instance's span."""
    span = np.array([inst["span"] for inst in instances])
    low, high = -span.copy(), span.copy()
    integrations = []
    for _ in range(steps):
        middle = (low + high) / 2
        runs = [dict(inst, vp=inst["cm"] + v / 2, vn=inst["cm"] - v / 2) for inst, v in zip(instances, middle)]
        decisions, integration = comparator_decisions(env, name, runs, extra)
        integrations.append(integration)
        for k, one in enumerate(decisions):
            if one:
                high[k] = middle[k]
            else:
                low[k] = middle[k]
    trips = (low + high) / 2
    if np.any(np.abs(trips) > span * (1 - 2.0 ** (1 - steps))):
        raise BlockError(f"{name}: a trip point lies at the end of its span")
    return trips, float(np.median(integrations))


# Nine halvings leave a nominal trip within 0.08 mV and a seeded one within 0.12 mV, under the
# comparator's 0.4 mV rms of noise, and the trim step over 16 codes within 1 %. The seeded
# trips lie within 16 mV of the null at every corner.
NOMINAL_SPAN = 0.04
SEEDED_SPAN = 0.0625
TRIP_STEPS = 9


def comparator_nulls(env, cms, pool):
    """Null trim of each source's comparator at its detector's common mode."""
    return dict(zip(("dcc", "qec"), pool.map(
        lambda source: comparator_reversal(env, env["dir"], cms[source], cms[source], source), ("dcc", "qec"))))


def measure_comparators(env, cms, nulls, netlist_text):
    seeded, instances = "", []
    for source in ("dcc", "qec"):
        for shift in (0, -8, 8):
            instances.append({"cell": "sacomp", "source": source, "cm": cms[source] / 1e3,
                              "trim": nulls[source] + shift, "span": NOMINAL_SPAN})
    for seed in SEEDS:
        name, text = mismatch_copy(netlist_text, "sacomp", seed)
        seeded += text
        instances.append({"cell": name, "source": "qec", "cm": cms["qec"] / 1e3, "trim": nulls["qec"],
                          "span": SEEDED_SPAN})
    trips, integration = trip_points(env, "cmp_trips.sp", instances, TRIP_STEPS, seeded)

    offsets, steps = {}, {}
    for k, source in enumerate(("dcc", "qec")):
        centre, lower, upper = trips[3 * k:3 * k + 3]
        steps[source] = (lower - upper) / 16 * 1e3
        offsets[source] = -centre * 1e3 - nulls[source] * steps[source]
        predicted = math.floor(-offsets[source] / steps[source]) + 1
        if abs(predicted - nulls[source]) > 1:
            raise BlockError(f"{source} comparator: trim search gives {nulls[source]}, trip points {predicted}")
    seeded_offsets = -(trips[6:] - trips[3]) * 1e3
    return {"cmp_offset_mv": [offsets["dcc"], offsets["qec"]],
            "cmp_trim_step_mv": [steps["dcc"], steps["qec"]],
            "cmp_steps_mv": steps, "cmp_nulls": nulls, "integration_s": integration,
            "cmp_offset_sigma_mv": offset_sigma(seeded_offsets), "cmp_seeded_mv": seeded_offsets}


def measure_noise(env, cm_mv, integration, netlist_text):
    """Input-referred noise of sacomp's input pair at its bias point, over the integration bandwidth.

    The integration ends when the cross-coupled nodes have fallen by a quarter of
    the supply, about a PMOS threshold, and the latch takes over. ngspice's own
    total comes out as nan beyond about 20 GHz, so the spectrum is integrated here.
    """
    wanted = {"ntail", "ninp", "ninn"}
    devices = [line.split("$")[0] for line in subckt_text(netlist_text, "sacomp")
               if line.split() and line.split()[0].lower() in wanted]
    if len(devices) != 3:
        raise BlockError("sacomp: tail and input pair not found for the noise estimate")
    if not 1 * PS < integration < 1 * NS:
        raise BlockError(f"integration time {integration!r} s is not plausible")
    bandwidth = 1 / (2 * integration)
    lines = [f"* blocks: sacomp input pair noise at {cm_mv:.1f} mV", f".include {Path(env['header']).resolve()}",
             ".options sparse", "vdd vdd 0 {vdd}", "vclk clk 0 {vdd}", "vss vss 0 0",
             f"vinp inp 0 dc {cm_mv / 1e3:.6f} ac 1", f"vinn inn 0 dc {cm_mv / 1e3:.6f}",
             *devices,
             "* noiseless loads, the pair alone",
             "rdp vdd dp 2k noisy=0", "rdn vdd dn 2k noisy=0",
             ".control", f"noise v(dp,dn) vinp lin 400 1e6 {_s(bandwidth)}", "setplot noise1",
             "set wr_singlescale", "set wr_vecnames", "wrdata noise.txt inoise_spectrum",
             "echo blocks_noise_done", ".endc", ".end"]
    _run(env, "noise.sp", lines, "blocks_noise_done")
    table = _waves_named(env, "noise.txt", "frequency", "inoise_spectrum")
    frequency, density = table["frequency"], table["inoise_spectrum"]
    if frequency[-1] < 0.99 * bandwidth or np.any(density <= 0):
        raise BlockError("noise spectrum is short or not positive")
    noise = math.sqrt(float(np.sum(np.diff(frequency) * (density[1:] ** 2 + density[:-1] ** 2) / 2)))
    return noise * 1e3, bandwidth


def _waves_named(env, data_file, scale, column):
    path = env["dir"] / data_file
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0] != [scale, column]:
        raise BlockError(f"{path}: expected columns {scale} {column}")
    try:
        data = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError:
        raise BlockError(f"{path}: a row does not parse") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: garbled data")
    return {scale: data[:, 0], column: data[:, 1]}


def det_levels(env, fin, cell, cm_mv, tau, netlist_text, instance="", settle=3.0, reference=False):
    """Settled outputs (V) of seeded copies, each preset at the common mode and fitted with the
    nominal time constant: dcc_det at 50 % duty gives one level a copy, qec_det in exact
    quadrature its direct and exchanged levels. An instance name gives the copies of that
    instance, as mismatch_copy draws them. Each state lasts settle time constants, and the
    fit takes its second half. With reference, the cell as drawn runs beside the copies and
    its levels come last."""
    vdd, period = env["vdd"], 1 / fin
    copies, extra = [], ""
    for seed in SEEDS:
        name, text = mismatch_copy(netlist_text, cell, seed, instance)
        copies.append(name)
        extra += text
    if reference:
        copies.append(cell)
    sample = period if cell == "dcc_det" else 2 * period
    skip = settle / 2 * tau
    length = math.ceil(settle * tau / sample) * sample
    lines = _header(env, f"blocks: {cell} offsets over {len(copies)} seeds", extra)
    if cell == "dcc_det":
        stop = length
        lines += [f"vts ts 0 pulse(0 {vdd} 20p {_s(EDGE)} {_s(EDGE)} {_s(period / 2 - EDGE)} {_s(period)})",
                  f"vcs cs 0 pulse({vdd} 0 20p {_s(EDGE)} {_s(EDGE)} {_s(period / 2 - EDGE)} {_s(period)})"]
        for k, name in enumerate(copies):
            lines += [f"rt_{k} ts ckt_{k} 1k", f"rc_{k} cs ckc_{k} 1k",
                      f"xdet_{k} ckt_{k} ckc_{k} avp_{k} avn_{k} vdd 0 {name}"]
    else:
        stop = 2 * length
        for p, delay in (("i", 0), ("q", 0.25), ("qb", 0.75)):
            lines.append(f"vs{p} s{p} 0 pulse(0 {vdd} {_s(20 * PS + delay * sample)} {_s(EDGE)} {_s(EDGE)} "
                         f"{_s(sample / 2 - EDGE)} {_s(sample)})")
        lines.append(f"vchop chop 0 pwl(0 0 {_s(length)} 0 {_s(length + BIT_EDGE)} {vdd})")
        for k, name in enumerate(copies):
            for p in ("i", "q", "qb"):
                lines += [f"r{p}_{k} s{p} {p}_{k} 200", f"c{p}_{k} {p}_{k} 0 {_s(LOAD)}"]
            lines.append(f"xdet_{k} i_{k} q_{k} qb_{k} chop avp_{k} avn_{k} vdd 0 {name}")
    lines += [_ladder_ic(f"xdet_{k}", cm_mv / 1e3, (f"avp_{k}", f"avn_{k}")) for k in range(len(copies))]
    columns = [f"v(avp_{k})" for k in range(len(copies))] + [f"v(avn_{k})" for k in range(len(copies))]
    tag = cell.split("_")[0] + (f"_{instance}" if instance else "")
    lines += _control(columns, stop, f"{tag}_sigma.txt", columns, f"blocks_{tag}_sigma_done")
    _run(env, f"{tag}_sigma.sp", lines, f"blocks_{tag}_sigma_done")

    waves = _waves(env, f"{tag}_sigma.txt", columns)
    levels = []
    for k in range(len(copies)):
        diff = waves[f"v(avp_{k})"] - waves[f"v(avn_{k})"]
        levels.append([_settling(waves["time"], diff, start, start + length, sample, skip, tau)[1]
                       for start in ((0.0,) if cell == "dcc_det" else (0.0, length))])
    return levels


def measure_det_sigma(env, fin, cell, cm_mv, tau, netlist_text):
    """Offsets of seeded copies, the mean of both exchange states for qec_det."""
    offsets = [float(np.mean(finals)) * 1e3 for finals in det_levels(env, fin, cell, cm_mv, tau, netlist_text)]
    return offset_sigma(offsets), offsets


# settling on the loop's schedule

# Control cycles from a change at a rising ctl_clk to the firing whose decision counts
COUNTED = 1.5
# Steps, each many mV so that kickback and the sampled ripple are small against them.
# The ladders are linear, so a code step is scaled up to 5 ps (QEC) and 4 ps (DCC).
CHOP_SKEW = 5 * PS
SKEW_FROM, SKEW_TO = 6 * PS, 1 * PS
HIGH_FROM, HIGH_TO = 5 * PS, 1 * PS
# Ladder presets and the level the null trim is searched at, as fractions of vdd. The
# common modes lie at 0.54 to 0.55 and 0.46 to 0.48 of vdd over the corners.
COMMON = {"qec": 0.545, "dcc": 0.47}
# Readings at the same phase agree to far better than 1 uV once a ladder has settled, so
# 1 uV over the step is the smallest part left that the deck resolves. A part at or below
# that floor, or an overshoot, is taken at the floor, which gives a short finite tau.
READ_MV = 1e-3
SETTLE_CELLS = ("chop", "skew", "dcc")


def fraction_left(readings, least_step):
    """Part of a step left at the counted firing, and the level (mV) the detector settles to.

    readings (mV) are the detector just before four firings a control cycle apart: before the
    change, half a cycle after it, at the counted firing and one cycle later. From half a
    cycle on the faster poles have gone, so each cycle leaves the same ratio of what is
    left, and the settled level is the last reading plus the rest of that geometric series.
    Fails unless the readings are finite and the step is at least least_step, and where
    the step is still moving after the half-cycle firing, unless that ratio lies between
    -0.2 and 0.9.
    """
    values = np.asarray(readings, dtype=float)
    if values.shape != (4,) or not np.all(np.isfinite(values)):
        raise BlockError(f"settling readings {readings!r} are not four numbers")
    before, half, counted, later = values
    first, second = counted - half, later - counted
    final = later
    # a step that has settled by the half-cycle firing leaves nothing but rounding to extrapolate
    if abs(first) > 10 * READ_MV:
        ratio = second / first
        if not -0.2 < ratio < 0.9:
            raise BlockError(f"settling readings {readings!r} do not settle geometrically (ratio {ratio:.3f})")
        ratio = max(ratio, 0.0)
        final = later + second * ratio / (1 - ratio)
    if not abs(before - final) >= least_step:
        raise BlockError(f"a step of {abs(before - final):.4g} is below {least_step:.4g}, so it was not applied")
    return float((counted - final) / (before - final)), float(final)


def settling_tau(left, delay, floor):
    """Single-pole time constant that leaves the part left after delay, the part taken at least at floor."""
    if not (np.isfinite(left) and np.isfinite(delay) and delay > 0 and 0 < floor < 1):
        raise BlockError(f"settling: bad part left {left!r}, delay {delay!r} or floor {floor!r}")
    if left >= 1:
        raise BlockError(f"{left:.3f} of the step is left, so the detector does not settle")
    return float(delay / math.log(1 / max(left, floor)))


def worse(first, second):
    """The larger part left of two steps; a negative part is an overshoot, not a lag."""
    values = np.array([first, second], dtype=float)
    if values.shape != (2,) or not np.all(np.isfinite(values)):
        raise BlockError(f"parts left {first!r}, {second!r} are not two numbers")
    return float(values.max())


def settling_schedule(fin):
    """Firing times (s) of the settling deck and the time of the change.

    The ladders start from the ideal averages of their first state. A firing shifts the
    level just before the next one by about 6 % against the comparator held idle, so the
    reading before the change is taken one cycle after a first firing. That firing comes
    one output period in, so every rising ctl_clk falls on the same phase of the output
    clock as time zero, where the stepped sources agree.
    """
    control = DIVIDE / fin
    firings = 2 / fin + control * np.arange(5)
    return {"control": control, "firings": firings, "read": firings[1:], "change": firings[1] + control / 2,
            "stop": firings[-1] + 20 * PS}


def settling_deck(env, fin, trims, presets):
    """qec_det twice (a chop reversal, a skew step) and dcc_det once (a high-time step), each
    with sacomp on its outputs, all clocked through one bitdrv clock buffer."""
    vdd = env["vdd"]
    period, out_period = 1 / fin, 2 / fin
    plan = settling_schedule(fin)
    change, control = plan["change"], plan["control"]

    def phase(name, delay, period_of, high):
        return (f"{name} {name}_node 0 pulse(0 {vdd} {_s(delay)} {_s(EDGE)} {_s(EDGE)} "
                f"{_s(high - EDGE)} {_s(period_of)})")

    def stepped(name, first, second):
        return f"b{name} {name} 0 v = time < {_s(change)} ? v({first}_node) : v({second}_node)"

    quarter = out_period / 4
    lines = _header(env, f"blocks: detector settling, sacomp firing every {DIVIDE} input periods "
                         f"at {fin / 1e9:g} GHz")
    lines += [
        "* cmp_clk from the logic through the bitdrv clock buffer, 3/2 of its fins for three comparators",
        f"vcmp cmp_clk 0 pulse(0 {vdd} {_s(plan['firings'][0])} {_s(BIT_EDGE)} {_s(BIT_EDGE)} "
        f"{_s(control / 2 - BIT_EDGE)} {_s(control)})",
        "xcmp_b cmp_clk cmp_b vdd 0 blk_inverter pfin=3 nfin=3",
        "xcmp_buf cmp_b cmp_buf vdd 0 blk_inverter pfin=15 nfin=12",
        "vaz az 0 0",
        "* output phases into 20 fF, Q and Qb late by the skew",
        phase("vsi", 20 * PS, out_period, out_period / 2),
        phase("vsq_c", 20 * PS + quarter + CHOP_SKEW, out_period, out_period / 2),
        phase("vsqb_c", 20 * PS + 3 * quarter + CHOP_SKEW, out_period, out_period / 2),
        phase("vsq_a", 20 * PS + quarter + SKEW_FROM, out_period, out_period / 2),
        phase("vsq_b", 20 * PS + quarter + SKEW_TO, out_period, out_period / 2),
        phase("vsqb_a", 20 * PS + 3 * quarter + SKEW_FROM, out_period, out_period / 2),
        phase("vsqb_b", 20 * PS + 3 * quarter + SKEW_TO, out_period, out_period / 2),
        stepped("sq_s", "vsq_a", "vsq_b"), stepped("sqb_s", "vsqb_a", "vsqb_b"),
        "* ckt and its complement, ckt high for half a period plus the step",
        phase("vst_a", 20 * PS, period, period / 2 + HIGH_FROM),
        phase("vst_b", 20 * PS, period, period / 2 + HIGH_TO),
        stepped("st", "vst_a", "vst_b"),
        f"bsc sc 0 v = {vdd} - v(st)",
    ]
    sources = {"chop": {"i": "vsi_node", "q": "vsq_c_node", "qb": "vsqb_c_node"},
               "skew": {"i": "vsi_node", "q": "sq_s", "qb": "sqb_s"}}
    for cell in ("chop", "skew"):
        for p, node in sources[cell].items():
            lines += [f"r{p}_{cell} {node} {p}_{cell} 200", f"c{p}_{cell} {p}_{cell} 0 {_s(LOAD)}"]
    lines += [
        "* chop exchanged at the change on the first qec_det, held direct on the second",
        f"vchop_n chop_n 0 pwl(0 {vdd} {_s(change)} {vdd} {_s(change + BIT_EDGE)} 0)",
        "xchop chop_n chop vdd 0 blk_inverter pfin=2 nfin=2",
        "vdirect direct 0 0",
        "xdet_chop i_chop q_chop qb_chop chop avp_chop avn_chop vdd 0 qec_det",
        "xdet_skew i_skew q_skew qb_skew direct avp_skew avn_skew vdd 0 qec_det",
        "rt st ckt 1k", "rc sc ckc 1k",
        "xdet_dcc ckt ckc avp_dcc avn_dcc vdd 0 dcc_det",
    ]
    for cell in SETTLE_CELLS:
        source = "dcc" if cell == "dcc" else "qec"
        for position, level in enumerate(_trim_levels(trims[source])):
            lines.append(f"vt{6 - position}_{cell} t{6 - position}_{cell} 0 {vdd * level}")
        bits = " ".join(f"t{b}_{cell}" for b in range(6, -1, -1))
        lines.append(f"xcmp_{cell} cmp_buf avp_{cell} avn_{cell} az {bits} dec_{cell} vdd 0 sacomp")
        common, difference = presets[cell]
        for side, sign in (("p", 1), ("n", -1)):
            level = common + sign * difference / 2
            nodes = [f"xdet_{cell}.{side}1", f"xdet_{cell}.{side}2", f"av{side}_{cell}"]
            lines.append(".ic " + " ".join(f"v({node})={level:.5g}" for node in nodes))
    lines.append(".nodeset " + " ".join(f"v(dec_{cell})=0 v(xcmp_{cell}.decb)={vdd}" for cell in SETTLE_CELLS))
    columns = [f"v(av{side}_{cell})" for cell in SETTLE_CELLS for side in "pn"]
    lines += _control(columns, plan["stop"], "settling.txt", columns, "blocks_settling_done")
    return lines, plan


def _settle_presets(vdd, fin):
    """Ladder presets (common mode, difference in V): the ideal averages of each state before the change."""
    out_period = 2 / fin
    return {"chop": (COMMON["qec"] * vdd, vdd * 4 * CHOP_SKEW / out_period),
            "skew": (COMMON["qec"] * vdd, vdd * 4 * SKEW_FROM / out_period),
            "dcc": (COMMON["dcc"] * vdd, vdd * 2 * HIGH_FROM * fin)}


def measure_settling(env, fin, nulls=None):
    """What is left of a chop reversal, a QEC skew step and a DCC high-time step at the firing
    1.5 control cycles after the change, with each detector's comparator firing on the loop's
    schedule, and the single-pole time constants that leave as much.

    Without nulls (the comparators' null trims by source) the trims are searched at the
    detectors' usual common mode.
    """
    env = dict(env)
    env["dir"] = Path(env["dir"])
    env["dir"].mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(env["dir"])
    vdd, fin = env["vdd"], float(fin)
    if nulls is None:
        nulls = {source: comparator_reversal(env, env["dir"], COMMON[source] * vdd * 1e3,
                                             COMMON[source] * vdd * 1e3, source)
                 for source in ("dcc", "qec")}
    lines, plan = settling_deck(env, fin, nulls, _settle_presets(vdd, fin))
    _run(env, "settling.sp", lines, "blocks_settling_done")

    columns = [f"v(av{side}_{cell})" for cell in SETTLE_CELLS for side in "pn"]
    waves = _waves(env, "settling.txt", columns)
    if not waves["time"][-1] >= plan["firings"][-1]:
        raise BlockError("settling run ended before its last firing")

    # Each step must come to at least half its ideal size, or it was not applied.
    ideal = {"chop": 8 * CHOP_SKEW * fin / 2, "skew": 4 * (SKEW_FROM - SKEW_TO) * fin / 2,
             "dcc": 2 * (HIGH_FROM - HIGH_TO) * fin}
    readings, left, floors = {}, {}, {}
    for cell in SETTLE_CELLS:
        difference = waves[f"v(avp_{cell})"] - waves[f"v(avn_{cell})"]
        readings[cell] = np.interp(plan["read"], waves["time"], difference) * 1e3
        left[cell], final = fraction_left(readings[cell], ideal[cell] * vdd * 1e3 / 2)
        floors[cell] = READ_MV / abs(readings[cell][0] - final)
    delay = COUNTED * plan["control"]
    qec_left = worse(left["chop"], left["skew"])
    qec_floor = floors["chop"] if qec_left == left["chop"] else floors["skew"]
    return {"chop_left": left["chop"], "qec_step_left": left["skew"], "dcc_step_left": left["dcc"],
            "step_left": worse(left["skew"], left["dcc"]),
            "qec_det_tau_ns": settling_tau(qec_left, delay, qec_floor) / NS,
            "dcc_det_tau_ns": settling_tau(left["dcc"], delay, floors["dcc"]) / NS,
            "decision_delay_s": delay, "floors": floors, "readings_mv": readings, "nulls": nulls}


# whole measurement

def measure_blocks(env, fin_hz):
    """Run every block deck at this corner and write model_params.txt in env['dir']."""
    started = time.time()
    cpu_before = _cpu()
    env = dict(env)
    env["dir"] = Path(env["dir"])
    env["dir"].mkdir(parents=True, exist_ok=True)
    env["rscale"] = _header_scale(env["header"])
    ngspice.spiceinit(env["dir"])
    netlist_text = Path(env["netlist"]).read_text()
    fin = float(fin_hz)
    if not 1e9 < fin < 2e10:
        raise BlockError(f"fin_hz {fin_hz!r} is not an input rate in Hz")

    # The detectors' common modes set the comparators' null trims, and the settling deck,
    # the longest, waits only on those, so it starts before the QEC tables and the paths.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(function, env, fin) for name, function in (
            ("dcc_det", measure_dcc_det), ("qec_det", measure_qec_det), ("dcc", measure_dcc))}
        found = {}
        for name in ("dcc_det", "qec_det"):
            found.update(jobs[name].result())

        cms = {"dcc": found["dcc_cm_mv"], "qec": found["qec_cm_mv"]}
        nulls = comparator_nulls(env, cms, pool)
        settling_job = pool.submit(measure_settling, env, fin, nulls)
        comparator_job = pool.submit(measure_comparators, env, cms, nulls, netlist_text)
        jobs.update({name: pool.submit(function, env, fin) for name, function in (
            ("qec", measure_qec), ("paths", measure_paths))})
        sigma_jobs = {
            "dcc": pool.submit(measure_det_sigma, env, fin, "dcc_det", cms["dcc"],
                               found["dcc_det_tau_ns"] * NS, netlist_text),
            "qec": pool.submit(measure_det_sigma, env, fin, "qec_det", cms["qec"],
                               found["qec_det_tau_ns"] * NS, netlist_text)}
        found.update(comparator_job.result())
        noise, bandwidth = measure_noise(env, cms["qec"], found["integration_s"], netlist_text)
        for name in ("dcc", "qec", "paths"):
            found.update(jobs[name].result())
        dcc_sigma, dcc_seeded = sigma_jobs["dcc"].result()
        qec_sigma, qec_seeded = sigma_jobs["qec"].result()
        settling = settling_job.result()

    values = {name: found[name] for name, _ in CONTRACT if name in found}
    values.update({
        "corner": env["corner"], "fin_hz": fin, "vdd_mv": env["vdd"] * 1e3,
        "qec_det_ripple_mv": found["qec_det_sampled_ripple_mv"] + found["qec_det_static_mv"],
        "dcc_det_tau_ns": settling["dcc_det_tau_ns"], "qec_det_tau_ns": settling["qec_det_tau_ns"],
        "cmp_noise_mv": noise, "dcc_det_offset_sigma_mv": dcc_sigma, "qec_det_offset_sigma_mv": qec_sigma,
    })
    steps, nulls = found["cmp_steps_mv"], found["cmp_nulls"]
    delay_ns = settling["decision_delay_s"] / NS
    floors = settling["floors"]
    notes = {
        "dcc_det_tau_ns": [f"single pole that leaves {settling['dcc_step_left']:.6f} of a high-time step at the "
                           f"firing {delay_ns:.2f} ns after it, sacomp firing every {DIVIDE} input periods "
                           f"(floor {floors['dcc']:.1e}), idle fit {found['dcc_det_tau_ns']:.4f} ns"],
        "qec_det_tau_ns": [f"single pole that leaves the worse of {settling['chop_left']:.6f} of a chop reversal and "
                           f"{settling['qec_step_left']:.6f} of a skew step at the firing {delay_ns:.2f} ns after it, "
                           f"sacomp firing every {DIVIDE} input periods (floors {floors['chop']:.1e}, "
                           f"{floors['skew']:.1e}), idle fit {found['qec_det_tau_ns']:.4f} ns"],
        "ckt_high_ps": [f"input high time error at ck_in {found['input_high_error_ps']:.3f} ps, "
                        "taken out with duty_gain"],
        "dcc_det_ripple_mv": ["worst phase over an input period, the decision phase is set by the logic"],
        "qec_det_ripple_mv": [
            f"sampled ripple {found['qec_det_sampled_ripple_mv']:.4f} mV (worst phase over an output period)"
            f" plus the static part that changes sign with the exchange {found['qec_det_static_mv']:.4f} mV",
            f"exchanged-state gain {found['qec_det_gain_exchanged']:.4f} mV/ps"],
        "cmp_offset_mv": [f"inputs tied at the detector common mode ({cms['dcc']:.1f}, {cms['qec']:.1f} mV) "
                          f"behind each detector's last section, trim search nulls {nulls['dcc']}, {nulls['qec']}"],
        "cmp_trim_step_mv": ["dcc and qec comparator, each behind its detector's last section, "
                             "trips at the null trim and 8 codes either side"],
        "cmp_noise_mv": [f"estimate: .noise of the input pair at its bias point over 1 MHz to "
                         f"{bandwidth / 1e9:.1f} GHz, 1 / (2 x the {found['integration_s'] / PS:.0f} ps integration)",
                         "ngspice devices are silent in transient"],
        "cmp_offset_sigma_mv": ["delvtrand, 8 seeds, qec section: " +
                                " ".join(f"{v:.2f}" for v in found["cmp_seeded_mv"])],
        "dcc_det_offset_sigma_mv": ["delvtrand, 8 seeds: " + " ".join(f"{v:.3f}" for v in dcc_seeded)],
        "qec_det_offset_sigma_mv": ["delvtrand, 8 seeds: " + " ".join(f"{v:.3f}" for v in qec_seeded)],
    }
    path = env["dir"] / "model_params.txt"
    write_params(path, values, notes)

    cpu = (_cpu() - cpu_before) / 60
    for name in ("ckt_high_ps", "duty_gain", "split_skew_ps", "dcc_det_gain", "dcc_det_offset_mv",
                 "dcc_det_ripple_mv", "dcc_det_tau_ns", "qec_det_gain", "qec_det_offset_mv",
                 "qec_det_ripple_mv", "qec_det_tau_ns", "cmp_noise_mv", "cmp_offset_sigma_mv",
                 "dcc_det_offset_sigma_mv", "qec_det_offset_sigma_mv"):
        print(f"{name} = {float(values[name]):.4f}")
    print(f"dcc_range_ps = {values['dcc_rise_ps'][-1]:.3f} {values['dcc_fall_ps'][-1]:.3f}")
    print(f"qec_range_ps = {values['qec_rise_ps'][-1]:.3f} {values['qec_fall_ps'][-1]:.3f}")
    print("path_rise_ps = " + " ".join(f"{v:.3f}" for v in values["path_rise_ps"]))
    print("path_fall_ps = " + " ".join(f"{v:.3f}" for v in values["path_fall_ps"]))
    print("cmp_offset_mv = " + " ".join(f"{v:.3f}" for v in values["cmp_offset_mv"]))
    print("cmp_trim_step_mv = " + " ".join(f"{v:.4f}" for v in values["cmp_trim_step_mv"]))
    for name in ("chop_left", "step_left", "qec_step_left", "dcc_step_left"):
        print(f"{name} = {settling[name]:.6f}")
    print(f"settling_floor = {floors['chop']:.2e} {floors['skew']:.2e} {floors['dcc']:.2e}")
    print(f"decision_delay_ns = {delay_ns:.3f}")
    print(f"idle_tau_ns = {found['dcc_det_tau_ns']:.4f} {found['qec_det_tau_ns']:.4f}")
    print(f"blocks_cpu_minutes = {cpu:.2f}")
    print(f"blocks_wall_minutes = {(time.time() - started) / 60:.2f}")
    return path, values


def measure(env, fin_hz):
    """Block measurements for benches model and loop: the path of the parameter file."""
    return measure_blocks(env, fin_hz)[0]


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def _header_scale(header):
    for line in Path(header).read_text().splitlines():
        match = re.search(r"\brscale\s*=\s*([0-9.eE+-]+)", line)
        if line.strip().lower().startswith(".param") and match:
            return float(match.group(1))
    raise BlockError(f"no rscale in {header}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m harness.blocks FIN_HZ (corner from $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    try:
        measure_blocks(ngspice.corner_env(), float(argv[1]))
    except (ngspice.BenchError, ValueError) as error:
        print(f"block measurements failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
