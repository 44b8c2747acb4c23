#!/usr/bin/env python3
"""Bench jitter: added random jitter of the I clock path, estimated from charge kicks and .noise."""
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from harness import blocks, ngspice
from harness import measure as waveform

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402

PS = blocks.PS
FIN = 6.4e9
BAND_LOW = 1e6
EDGES = ("rise", "fall")
# Two kicked runs. Every run pays for its own start-up, but at ss_hot one run of 41 ns
# left 0.8 fs of reference scatter, where 33 ns left 0.27 fs.
RUNS = 2

# Each kick is a 1 ps triangle carrying 1 % of the node's estimated charge swing, or 2 %
# on a node with few offsets, whose shifts are small against the reference scatter. The
# estimate counts every fin on the node at C_FIN and its explicit capacitors; it only
# sizes the kicks, whose linearity the bench checks.
KICK_WIDTH = 1 * PS
KICK_FRACTION = 0.01
KICK_FRACTION_FEW = 0.02
C_FIN = 0.05e-15
CWIRE = 0.15e-15

# Output cycles: the ladders' start-up leaves the out_i period 0.2 fs long after 1 cycle
# and 0.06 fs after 5 (tt and ss_hot), a drift the reference takes out, so the kicks
# start 3 cycles in. Every 8th cycle stays unkicked as the reference.
SETTLE_CYCLES = 3
REFERENCE_EVERY = 8

# Window around a transition, from its 10 % and 90 % crossings: before the 10 % point
# by twice its lead on mid-swing and 2 ps, after the 90 % point by 1 ps.
LEAD_FACTOR = 2.0
LEAD_EXTRA = 2 * PS
TRAIL = 1 * PS

# Nodes that carry the I edge: (node, stage, anchor node, anchor direction before an
# out_i rise, whether it turns over for an out_i fall, kick offsets). The clock nodes
# carry the same edge into both ckt rises, so their offsets alternate between the two
# edges' cycles and make one ISF for both. Five offsets over a clock node's window
# took 3.5 % off the tt sum, against 0.9 % for a spline through the seven, so they keep
# seven. The others get their offsets at each edge. The divider's output and the flop's master are data, which the
# flop should retime away, so they get few.
NODES = [
    ("xibuf.mid", "ibuf", "xibuf.mid", "fall", False, 7),
    ("ckb", "ibuf", "ckb", "rise", False, 7),
    ("xdcc_rise.mid", "dcc_cell", "xdcc_rise.mid", "fall", False, 7),
    ("xdcc_rise.late", "dcc_cell", "xdcc_rise.late", "rise", False, 7),
    ("xdcc_rise.stack", "dcc_cell", "cka", "fall", False, 7),
    ("cka", "dcc_cell", "cka", "fall", False, 7),
    ("xdcc_fall.mid", "dcc_cell", "xdcc_fall.mid", "rise", False, 2),
    ("xdcc_fall.late", "dcc_cell", "xdcc_fall.late", "fall", False, 2),
    ("ckd", "dcc_cell", "ckd", "rise", False, 7),
    ("xsplit.inb", "split", "xsplit.inb", "fall", False, 7),
    ("xsplit.pass", "split", "xsplit.pass", "rise", False, 7),
    ("ckc", "split", "ckc", "fall", False, 4),
    ("ckt", "split", "ckt", "rise", False, 7),
    ("xrf_i.ck_bar", "rflop", "xrf_i.ck_bar", "fall", False, 4),
    ("d90", "div2", "d90", "rise", True, 2),
    ("xrf_i.master", "rflop", "xrf_i.master", "rise", True, 2),
    ("xrf_i.master_bar", "rflop", "xrf_i.master_bar", "fall", True, 2),
    ("xrf_i.slave", "rflop", "xrf_i.slave", "fall", True, 4),
    ("ri", "rflop", "ri", "rise", True, 4),
    ("xqec_i.mid", "qec_cell", "xqec_i.mid", "fall", True, 4),
    ("dly_i", "qec_cell", "dly_i", "rise", True, 4),
    ("xobuf_i.mid", "obuf", "xobuf_i.mid", "fall", True, 4),
    ("out_i", "obuf", "out_i", "rise", True, 4),
]

# Kicks of one edge go in groups of up to three on nodes far apart along the path, and a
# group fills the four rows of a Hadamard design, each kick with the signs of its own
# column. A kick's Gamma is its column's contrast over 4q, which takes out the other kicks
# of the group and what the PWL corners alone do to the solver's steps (at ckb an empty
# pulse moved out_i by 17 fs against 49 fs for a 1 % kick, tt). Two kicks in one edge move
# it by a little more than their sum, and that product lands on the third kick's column,
# so the kicks are kept small and the nodes with few offsets, whose Gamma is small, share
# groups only with each other. Groups of seven in eight rows cost more than they save,
# because each kick's corners add about 0.2 CPU s of short steps. A group of one is a
# +q and -q pair, as are the linearity points, which compare Gamma at q and q / 2.
GROUP = 3
FEW_OFFSETS = 4
PAIR = np.array([[1], [-1]])

LINEARITY_NODES = ("ckb", "ri", "out_i")
LINEARITY_TOLERANCE = 0.1

# Kicks whose shift is below this many times the reference edges' scatter are not
# resolved. Every node listed with FEW_OFFSETS offsets or more must reach it somewhere.
RESOLVED = 20

# Every device whose channel touches a node adds its drain current noise there, at its
# bias of each instant of the transition, from one fin's .noise over a bias grid.
NOISE_OHMS = 10.0
NOISE_POINTS = 3
NOISE_BAND = (1e5, 1e11)
GRID = 8


class JitterError(ValueError):
    pass


def opposite(direction):
    return "fall" if direction == "rise" else "rise"


def node_direction(entry, edge):
    _, _, _, direction, flips, _ = entry
    return opposite(direction) if flips and edge == "fall" else direction


# deck

def path_lines(vdd, period):
    """output_paths at code 0 with ibuf and its wire in front of the dcc pair."""
    return blocks.output_paths(vdd, period, [(0.0, 0)], [(0.0, 0)], ibuf=True)


def max_step(period):
    """About 200 steps an output cycle, and never over the kit's 1 ps."""
    return min(2 * period / 200, 1 * PS)


def transient(env, name, period, stop, extra, columns, marker):
    lines = blocks._header(env, f"jitter: {name}, I clock path at {1 / period / 1e9:g} GHz")
    lines += path_lines(env["vdd"], period) + extra
    lines += [".options method=trap", ".control", "save " + " ".join(columns),
              f"tran 0.5p {stop:.9e} 0 {max_step(period):.4e}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(columns), f"echo {marker}", ".endc", ".end"]
    blocks._run(env, f"{name}.sp", lines, marker)
    return blocks._waves(env, f"{name}.txt", columns)


# netlist

def _statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def _params(words):
    return {key.lower(): value for key, value in
            (word.split("=", 1) for word in words if "=" in word)}


def subckts(text):
    """Subcircuits of a netlist: name -> (ports, default parameters, statements)."""
    found, current = {}, None
    for line in _statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, _params(words[2:]), [])
        elif head.startswith(".ends"):
            if current is None:
                raise JitterError(".ends without .subckt")
            found[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[3].append(words)
    if current is not None:
        raise JitterError(f"subckt {current[0]} has no .ends")
    return found


def _value(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        key = text[1:-1].strip().lower()
        if key == "cwire":
            return CWIRE
        if key in params:
            return _value(params[key], {})
        return None
    try:
        return blocks.spice_number(text)
    except blocks.BlockError:
        return None


def flatten(deck_lines, library):
    """Transistors and capacitors of a deck, one subcircuit level deep, with flat node names."""
    devices, caps = [], []

    def place(words, nodes, params, prefix):
        name = prefix + words[0].lower()
        kind = words[0][0].lower()
        if kind == "n":
            if len(words) < 6:
                raise JitterError(f"short device line {' '.join(words)}")
            settings = _params(words[6:])
            nfin = _value(settings.get("nfin", "1"), params)
            length = _value(settings.get("l", "20n"), params)
            if nfin is None or length is None:
                raise JitterError(f"{name}: nfin or l does not resolve")
            d, g, s = (nodes(word) for word in words[1:4])
            devices.append({"name": name, "model": words[5].lower(), "d": d, "g": g, "s": s,
                            "nfin": int(round(nfin)), "l": length})
        elif kind == "c" and len(words) >= 4:
            caps.append((nodes(words[1]), nodes(words[2]), _value(words[3], params)))

    for line in deck_lines:
        for statement in _statements(line):
            words = statement.split()
            if words[0].startswith((".", "*")):
                continue
            if words[0][0].lower() != "x":
                place(words, lambda node: node.lower(), {}, "")
                continue
            inst = words[0].lower()
            plain = [word for word in words[1:] if "=" not in word]
            cell = plain[-1].lower()
            if cell not in library:
                raise JitterError(f"{inst}: no subckt {cell}")
            ports, defaults, body = library[cell]
            actual = [node.lower() for node in plain[:-1]]
            if len(actual) != len(ports):
                raise JitterError(f"{inst}: {len(actual)} nodes for {len(ports)} ports of {cell}")
            mapping = dict(zip((port.lower() for port in ports), actual))
            params = {**defaults, **_params(words[1:])}

            def nodes(node, mapping=mapping, inst=inst):
                node = node.lower()
                return mapping.get(node, "0" if node == "0" else f"{inst}.{node}")
            for inner in body:
                place(inner, nodes, params, inst + ".")
    return devices, caps


def drivers(devices, node):
    """Devices whose channel touches the node."""
    return [device for device in devices if node in (device["d"], device["s"])]


def node_capacitance(devices, caps, node):
    """Rough capacitance of a node, for sizing its kicks."""
    fins = sum(device["nfin"] for device in devices if device["g"] == node)
    fins += sum(device["nfin"] for device in drivers(devices, node))
    explicit = sum(value for a, b, value in caps if value is not None and node in (a, b))
    return fins * C_FIN + explicit


# windows

def transition(t, v, vdd, direction, before):
    """Latest mid-swing crossing in direction before a time, with its 10 % and 90 % crossings."""
    low, high = (0.1 * vdd, 0.9 * vdd) if direction == "rise" else (0.9 * vdd, 0.1 * vdd)
    middle = waveform.crossings(t, v, vdd / 2, direction)
    middle = middle[middle < before]
    if middle.size == 0:
        raise JitterError(f"no {direction} crossing before {before:.4e} s")
    mid = middle[-1]
    start = waveform.crossings(t, v, low, direction)
    stop = waveform.crossings(t, v, high, direction)
    start, stop = start[start <= mid], stop[stop >= mid]
    if start.size == 0 or stop.size == 0:
        raise JitterError(f"the {direction} crossing at {mid:.4e} s does not swing 10 % to 90 %")
    return start[-1], mid, stop[0]


def kick_window(start, mid, stop, edge_time, earliest):
    """Kick span (s, against the output edge) around one transition."""
    first = start - LEAD_FACTOR * (mid - start) - LEAD_EXTRA - edge_time
    last = stop + TRAIL - edge_time
    first = max(first, earliest)
    if not first < last:
        raise JitterError("kick window is empty")
    return first, last


def edge_times(t, v, vdd, period):
    """The last full out_i rise and the fall after it, and the times back to the edge before each."""
    rises = waveform.crossings(t, v, vdd / 2, "rise")
    falls = waveform.crossings(t, v, vdd / 2, "fall")
    if rises.size < 2:
        raise JitterError("fewer than two out_i rises in the window run")
    rise = rises[-2]
    after, before = falls[falls > rise], falls[falls < rise]
    if after.size == 0 or before.size == 0 or after[0] - rise > 1.5 * period:
        raise JitterError("no out_i fall a period either side of the rise")
    return {"rise": (rise, rise - before[-1]), "fall": (after[0], after[0] - rise)}


def windows(waves, vdd, period):
    """Kick windows (against the out_i edge) of every node and edge, and the anchors' transitions."""
    t = waves["time"]
    edges = edge_times(t, waves["v(out_i)"], vdd, period)
    found = {}
    for entry in NODES:
        node, _, anchor = entry[:3]
        for edge in EDGES:
            edge_time, gap = edges[edge]
            start, mid, stop = transition(t, waves[f"v({anchor})"], vdd, node_direction(entry, edge),
                                          edge_time + 1 * PS)
            found[(node, edge)] = {"window": kick_window(start, mid, stop, edge_time, -gap + 2 * PS),
                                   "mid": mid - edge_time, "slew": stop - start}
    return edges, found


# kick plan

def hadamard(order):
    """Sylvester's Hadamard matrix without its all-ones column: order rows, order - 1 columns."""
    rows = np.arange(order)[:, None] & np.arange(1, order)[None, :]
    return np.array([[1 - 2 * (bin(value).count("1") % 2) for value in row] for row in rows])


def design(size):
    if size == 1:
        return PAIR
    if not 1 < size <= GROUP:
        raise JitterError(f"no design for a group of {size}")
    return hadamard(GROUP + 1)[:, :size]


def plan_kicks(found, charges):
    """Kicks as (node, edge, offset from the out_i edge, charge, tag), before their signs.

    The clock nodes with an odd count of offsets take turns to start on the fall, so that
    both edges carry as many kicks and no fall is left idle beside a rise row."""
    kicks = []
    turn = 0
    for node, _, _, _, flips, points in NODES:
        if flips:
            spots = [(edge, offset) for edge in EDGES
                     for offset in np.linspace(*found[(node, edge)]["window"], points)]
        else:
            first = turn if points % 2 else 0
            spots = [(EDGES[(first + k) % 2], offset)
                     for k, offset in enumerate(np.linspace(*found[(node, "rise")]["window"], points))]
            turn ^= points % 2
        kicks += [(node, edge, float(offset), charges[node], "grid") for edge, offset in spots]
    for node in LINEARITY_NODES:
        offset = found[(node, "rise")]["mid"] - 3 * PS
        kicks += [(node, "rise", offset, charges[node], "full"), (node, "rise", offset, charges[node] / 2, "half")]
    return kicks


def group_kicks(kicks):
    """Kicks of one edge in groups on different nodes, spread along the path, the nodes with
    fewer than FEW_OFFSETS offsets apart from the others. A linearity kick is a group of its own."""
    points = {entry[0]: entry[5] for entry in NODES}
    groups = []
    for edge in EDGES:
        for weak in (False, True):
            mine = [kick for kick in kicks if kick[1] == edge and kick[4] == "grid"
                    and (points[kick[0]] < FEW_OFFSETS) == weak]
            count = -(-len(mine) // GROUP)
            groups += [mine[k::count] for k in range(count)]
    groups += [[kick] for kick in kicks if kick[4] != "grid"]
    for group in groups:
        if len({kick[0] for kick in group}) != len(group):
            raise JitterError(f"a kick group has two kicks on {group[0][0]}")
    return groups


def signed_rows(groups):
    """Rows of kicks that go into one output edge together: (node, edge, offset, signed charge,
    tag, (group, row, rows)), the signs from the group's design, a column for each kick."""
    rows = []
    for number, group in enumerate(groups):
        signs = design(len(group))
        for row, line in enumerate(signs):
            rows.append(tuple((node, edge, offset, float(sign) * charge, tag, (number, row, len(signs)))
                              for (node, edge, offset, charge, tag), sign in zip(group, line)))
    return rows


def schedule(rows, runs):
    """Output cycle of every row in each run. Rows of the two edges share cycles, except that
    a linearity row leaves its cycle's fall alone to show any leak."""
    shares = [rows[k::runs] for k in range(runs)]
    plans = []
    for share in shares:
        rises = [row for row in share if row[0][1] == "rise" and row[0][4] == "grid"]
        falls = [row for row in share if row[0][1] == "fall"]
        alone = [row for row in share if row[0][4] != "grid"]
        slots = []
        while rises or falls or alone:
            if len(slots) % REFERENCE_EVERY == 0:
                slots.append((None, None))
            elif rises or falls:
                slots.append((rises.pop(0) if rises else None, falls.pop(0) if falls else None))
            else:
                slots.append((alone.pop(0), None))
        slots.append((None, None))
        plans.append(slots)
    return plans


def plan_edge(edges, edge, cycle, period):
    """Time of an out_i edge in a cycle of the plan, whose first cycle follows SETTLE_CYCLES."""
    lead = max(0, SETTLE_CYCLES - int(edges["rise"][0] // (2 * period)))
    return edges[edge][0] + (lead + cycle) * 2 * period


def kick_sources(slots, edges, period):
    """One PWL current source a node, pushing charge into it, and where each row is read."""
    pulses, reads = {}, []
    for cycle, pair in enumerate(slots):
        for row in pair:
            if row is None:
                continue
            for node, edge, offset, charge, *_ in row:
                at = plan_edge(edges, edge, cycle, period) + offset
                pulses.setdefault(node, []).append((at, 2 * charge / KICK_WIDTH))
            reads.append((cycle, row))
    lines = []
    for k, (node, pulse) in enumerate(sorted(pulses.items())):
        pulse.sort()
        if np.any(np.diff([at for at, _ in pulse]) <= KICK_WIDTH):
            raise JitterError(f"kicks on {node} overlap")
        points = ["0 0"]
        for at, peak in pulse:
            points.append(f"{blocks._s(at)} 0 {blocks._s(at + KICK_WIDTH / 2)} {blocks._s(peak)} "
                          f"{blocks._s(at + KICK_WIDTH)} 0")
        lines.append(f"ikick{k} 0 {node} pwl(" + " ".join(points) + ")")
    return lines, reads


def reference_times(cycles, times, wanted):
    """Unkicked edge times carried to other cycles: interpolated on the offset from a fixed period."""
    cycles = np.asarray(cycles, dtype=float)
    times = np.asarray(times, dtype=float)
    if cycles.size < 2:
        raise JitterError("fewer than two unkicked cycles")
    slope = (times[-1] - times[0]) / (cycles[-1] - cycles[0])
    return np.interp(wanted, cycles, times - slope * cycles) + slope * np.asarray(wanted, dtype=float)


def reference_scatter(cycles, times):
    """RMS of each inner unkicked edge against its neighbours' interpolation (s)."""
    cycles = np.asarray(cycles, dtype=float)
    times = np.asarray(times, dtype=float)
    if cycles.size < 3:
        raise JitterError("fewer than three unkicked cycles to judge the reference")
    misses = [times[k] - reference_times(np.delete(cycles, k), np.delete(times, k), cycles[k])
              for k in range(1, cycles.size - 1)]
    return float(np.sqrt(np.mean(np.square(misses))))


def cycle_edges(t, v, vdd, edges, period, count):
    """out_i edge of each output cycle of the plan, by edge."""
    found = {}
    for edge in EDGES:
        crossings = waveform.crossings(t, v, vdd / 2, edge)
        nominal = np.array([plan_edge(edges, edge, cycle, period) for cycle in range(count)])
        picked = []
        for when in nominal:
            near = crossings[np.abs(crossings - when) < period / 2]
            if near.size != 1:
                raise JitterError(f"{near.size} out_i {edge} edges near {when:.4e} s, expected 1")
            picked.append(near[0])
        found[edge] = np.array(picked)
    return found


def run_kicks(env, index, slots, edges, period):
    """One kicked transient: each row with its output edge shift (s), the reference scatter
    (s) and, for the linearity rows, the shift of the fall they leave alone."""
    folder = Path(env["dir"]) / f"kicks{index}"
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    run_env = dict(env, dir=folder)
    vdd = env["vdd"]
    sources, reads = kick_sources(slots, edges, period)
    stop = plan_edge(edges, "fall", len(slots) - 1, period) + 5 * PS
    waves = transient(run_env, "kicks", period, stop, sources, ["v(out_i)"], "jitter_kicks_done")
    found = cycle_edges(waves["time"], waves["v(out_i)"], vdd, edges, period, len(slots))

    quiet = [cycle for cycle, pair in enumerate(slots) if pair == (None, None)]
    reference, scatter = {}, {}
    for edge in EDGES:
        scatter[edge] = reference_scatter(quiet, found[edge][quiet])
        reference[edge] = reference_times(quiet, found[edge][quiet], np.arange(len(slots)))
    shifts = [(row, float(found[row[0][1]][cycle] - reference[row[0][1]][cycle])) for cycle, row in reads]
    leaks = [(row, float(found["fall"][cycle] - reference["fall"][cycle]))
             for cycle, row in reads if row[0][4] != "grid"]
    return shifts, scatter, leaks


# sensitivities

def contrasts(shifts, tag):
    """Gamma (s/C) of every kick with a tag, from its group's rows: (node, edge, offset) -> Gamma.
    Each kick's sign column takes out what its row mates and the pulse corners add."""
    rows, members = {}, {}
    for row, shift in shifts:
        for node, edge, offset, charge, kind, (group, index, count) in row:
            if kind != tag:
                continue
            rows.setdefault(group, {})[index] = (shift, count)
            members.setdefault((group, node, edge, offset), {})[index] = charge
    found = {}
    for (group, node, edge, offset), charges in members.items():
        count = next(iter(rows[group].values()))[1]
        if set(rows[group]) != set(range(count)) or set(charges) != set(range(count)):
            raise JitterError(f"{tag} kick on {node} is missing from a row of its group")
        size = abs(charges[0])
        found[(node, edge, offset)] = sum(np.sign(charges[index]) * rows[group][index][0]
                                          for index in range(count)) / (count * size)
    return found


def isf_tables(shifts):
    """Gamma (s/C) against the offset from the out_i edge, by node and edge. A clock node's
    kicks at both edges make one table, which both edges take."""
    rows = {}
    flips = {entry[0]: entry[4] for entry in NODES}
    for (node, edge, offset), gamma in contrasts(shifts, "grid").items():
        edges = (edge,) if flips.get(node, True) else EDGES
        for each in edges:
            rows.setdefault((node, each), []).append((offset, gamma))
    return {key: np.array(sorted(values)) for key, values in rows.items()}


def linearity(shifts):
    """Gamma from the pair at half charge over that at full charge, at each linearity point."""
    full = {key[0]: gamma for key, gamma in contrasts(shifts, "full").items()}
    half = {key[0]: gamma for key, gamma in contrasts(shifts, "half").items()}
    if set(full) != set(LINEARITY_NODES) or set(half) != set(LINEARITY_NODES):
        raise JitterError("a linearity kick was not read")
    return {node: half[node] / full[node] for node in LINEARITY_NODES}


# noise sources

def noise_deck(env, combo, gates, drains, name):
    """One fin of one device type and length at every gate and drain bias of the grid, each
    held through a noiseless resistor and driven by a 1 A AC current for its impedance."""
    vdd = env["vdd"]
    model, length = combo
    side, rail = ("n", "0") if model.startswith("nmos") else ("p", "vdd")
    lines = [f"* jitter: drain current noise of {model} l={length}n over a bias grid",
             f".include {Path(env['header']).resolve()}", ".options sparse",
             "vdd vdd 0 {vdd}", "vin nin 0 dc 0 ac 1", "rin nin 0 1k noisy=0"]
    for i, gate in enumerate(gates):
        lines.append(f"vg{i} g{i} 0 {gate if side == 'n' else vdd - gate:.6f}")
    for j, drain in enumerate(drains):
        lines.append(f"vd{j} e{j} 0 {drain if side == 'n' else vdd - drain:.6f}")
    k = 0
    for i in range(len(gates)):
        for j in range(len(drains)):
            lines += [f"N{k} d{k} g{i} {rail} {rail} {model} nfin=1 l={length}n",
                      f"rd{k} e{j} d{k} {NOISE_OHMS:g} noisy=0", f"iac{k} 0 d{k} dc 0 ac 1"]
            k += 1
    low, high = NOISE_BAND
    sweep = f"dec {NOISE_POINTS} {low:.3g} {high:.3g}"
    lines += [".control", f"ac {sweep}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}_impedance.txt " + " ".join(f"vm(d{n})" for n in range(k))]
    for n in range(k):
        lines += [f"noise v(d{n}) vin {sweep}", f"setplot noise{2 * n + 1}",
                  f"wrdata {name}_{n}.txt onoise_spectrum"]
    lines += [f"echo jitter_{name}_done", ".endc", ".end"]
    return lines


def noise_grid(env, combos, band):
    """Drain current noise of one fin over the bias grid: for each device type and length,
    the white density (A^2/Hz) and the flicker power in the band (A^2), indexed [gate, drain].
    Each device type gets its own deck, because every .noise sums the noise of every device
    in the deck and one deck for all four cost eight times as much."""
    vdd = env["vdd"]
    gates = np.linspace(0, vdd, GRID)
    drains = np.linspace(0, vdd, GRID)
    folder = Path(env["dir"]) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    tables = {}
    for number, combo in enumerate(combos):
        name = f"noise{number}"
        ngspice.run(folder, f"{name}.sp", "\n".join(noise_deck(env, combo, gates, drains, name)) + "\n",
                         f"jitter_{name}_done")
        try:
            impedance = waveform._read_table(folder / f"{name}_impedance.txt", "impedance table")
        except (OSError, ValueError) as error:
            raise JitterError(str(error)) from None
        freq = impedance.get("frequency")
        if freq is None:
            raise JitterError(f"{name}_impedance.txt has no frequency column")
        white, flicker = np.zeros((GRID, GRID)), np.zeros((GRID, GRID))
        n = 0
        for i in range(GRID):
            for j in range(GRID):
                try:
                    table = waveform._read_table(folder / f"{name}_{n}.txt", "noise spectrum")
                except (OSError, ValueError) as error:
                    raise JitterError(str(error)) from None
                magnitude = impedance.get(f"vm(d{n})")
                if ("onoise_spectrum" not in table or magnitude is None
                        or not np.allclose(table["frequency"], freq, rtol=1e-9) or np.any(magnitude <= 0)):
                    raise JitterError(f"{name}_{n}.txt: no spectrum or impedance on the sweep")
                density = table["onoise_spectrum"] ** 2 / magnitude ** 2
                white[i, j], excess = budget.split_spectrum(freq, density)
                flicker[i, j] = budget.band_power(freq, excess, *band)
                n += 1
        tables[combo] = (white, flicker)
    return gates, drains, tables


def bilinear(x_grid, y_grid, table, x, y):
    x = float(np.clip(x, x_grid[0], x_grid[-1]))
    y = float(np.clip(y, y_grid[0], y_grid[-1]))
    i = min(int(np.searchsorted(x_grid, x, side="right")) - 1, x_grid.size - 2)
    j = min(int(np.searchsorted(y_grid, y, side="right")) - 1, y_grid.size - 2)
    u = (x - x_grid[i]) / (x_grid[i + 1] - x_grid[i])
    w = (y - y_grid[j]) / (y_grid[j + 1] - y_grid[j])
    return float((1 - u) * (1 - w) * table[i, j] + u * (1 - w) * table[i + 1, j]
                 + (1 - u) * w * table[i, j + 1] + u * w * table[i + 1, j + 1])


def device_bias(device, voltage):
    """Gate drive and drain-source voltage (both >= 0) of a device, its source being the
    channel end nearer its rail."""
    d, g, s = (voltage(device[name]) for name in ("d", "g", "s"))
    if device["model"].startswith("nmos"):
        return max(0.0, g - min(d, s)), abs(d - s)
    return max(0.0, max(d, s) - g), abs(d - s)


def node_noise(devices, grid, voltage):
    """White density and flicker band power of every device on a node at one instant."""
    gates, drains, tables = grid
    white = flicker = 0.0
    for device in devices:
        drive, span = device_bias(device, voltage)
        table_white, table_flicker = tables[(device["model"], round(device["l"] * 1e9))]
        white += device["nfin"] * bilinear(gates, drains, table_white, drive, span)
        flicker += device["nfin"] * bilinear(gates, drains, table_flicker, drive, span)
    return white, flicker


# bench

def stage_lines(found, worst):
    total = found[worst][0]
    lines = []
    for stage in budget.STAGES:
        variance = found[worst][1][stage]
        lines.append(f"jitter_{stage}_fs = {math.sqrt(variance) / PS * 1e3:.2f}")
        lines.append(f"jitter_{stage}_share = {variance / total ** 2:.3f}")
    return lines


def run(env, fin):
    cpu_before = ngspice.cpu_seconds()
    started = time.time()
    vdd, period = env["vdd"], 1 / fin
    env = dict(env, dir=Path(env["dir"]))
    env["dir"].mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(env["dir"])

    library = subckts(Path(env["netlist"]).read_text() + "\n" + blocks.SUPPORT)
    devices, caps = flatten(path_lines(vdd, period), library)
    charges = {}
    for entry in NODES:
        capacitance = node_capacitance(devices, caps, entry[0])
        if not capacitance > 0:
            raise JitterError(f"node {entry[0]} has no device or capacitor")
        fraction = KICK_FRACTION_FEW if entry[5] < FEW_OFFSETS else KICK_FRACTION
        charges[entry[0]] = fraction * capacitance * vdd

    # unkicked run for the transitions and the devices' bias through them
    terminals = {device[name] for entry in NODES for device in drivers(devices, entry[0])
                 for name in ("d", "g", "s")} - {"0", "vdd"}
    columns = sorted({f"v({entry[2]})" for entry in NODES} | {f"v({node})" for node in terminals} | {"v(out_i)"})
    base = transient(dict(env), "windows", period, 9 * period, [], columns, "jitter_windows_done")
    edges, found = windows(base, vdd, period)

    kicks = plan_kicks(found, charges)
    rows = signed_rows(group_kicks(kicks))
    plans = schedule(rows, RUNS)
    band = (BAND_LOW, fin / 4)
    combos = sorted({(device["model"], round(device["l"] * 1e9))
                     for entry in NODES for device in drivers(devices, entry[0])})
    with ThreadPoolExecutor(max_workers=RUNS + 1) as pool:
        jobs = [pool.submit(run_kicks, env, k, plan, edges, period) for k, plan in enumerate(plans)]
        noise_job = pool.submit(noise_grid, env, combos, band)
        results = [job.result() for job in jobs]
        grid = noise_job.result()

    shifts = [item for result in results for item in result[0]]
    scatter = max(value for result in results for value in result[1].values())
    leaks = [item for result in results for item in result[2]]
    ratios = linearity(shifts)
    tables = isf_tables(shifts)

    entries = []
    for entry in NODES:
        node, stage, points = entry[0], entry[1], entry[5]
        on_node = drivers(devices, node)
        peak = max(float(np.max(np.abs(tables[(node, edge)][:, 1]))) * charges[node] for edge in EDGES)
        if points >= FEW_OFFSETS and peak < RESOLVED * scatter:
            raise JitterError(f"kicks on {node} move out_i by at most {peak / PS * 1e3:.2f} fs, "
                              f"under {RESOLVED} times the reference scatter")
        for edge in EDGES:
            table = tables[(node, edge)]
            white, flicker = [], []
            for offset in table[:, 0]:
                when = edges[edge][0] + offset

                def voltage(name, when=when):
                    if name == "0":
                        return 0.0
                    if name == "vdd":
                        return vdd
                    return float(np.interp(when, base["time"], base[f"v({name})"]))
                noise = node_noise(on_node, grid, voltage)
                white.append(noise[0])
                flicker.append(noise[1])
            entries.append({"node": node, "stage": stage, "edge": edge,
                            "tau": table[:, 0].tolist(), "gamma": table[:, 1].tolist(),
                            "white": white, "flicker": flicker,
                            "charge": charges[node], "peak_shift": peak,
                            "drivers": [device["name"] for device in on_node]})

    gates, drains, noise_tables = grid
    data = {"corner": env["corner"], "fin_hz": fin, "band_hz": list(band), "entries": entries,
            "reference_scatter_s": scatter, "linearity": ratios,
            "leaks": [[row[0][0], shift] for row, shift in leaks],
            "noise_grid": {"gate_v": gates.tolist(), "drain_v": drains.tolist(),
                           **{f"{model} l={length}n": {"white": white.tolist(), "flicker": flicker.tolist()}
                              for (model, length), (white, flicker) in noise_tables.items()}}}
    lines, found_budget, worst = budget.report(data)
    data["budget"] = {edge: {"rms_s": value[0], "by_stage": value[1]} for edge, value in found_budget.items()}
    (env["dir"] / "jitter.json").write_text(json.dumps(data, indent=1) + "\n")
    (env["dir"] / "budget.txt").write_text("\n".join(lines) + "\n")

    print("random jitter is an estimate: ngspice devices are silent in transient, so the "
          "sensitivities come from charge kicks and the sources from .noise at each device's bias "
          "through the transition")
    print("\n".join(lines))
    worst_leak = max(abs(shift) for _, shift in leaks)
    print(f"reference_scatter_fs = {scatter / PS * 1e3:.3f}")
    print("linearity (Gamma at half charge over Gamma at full charge): "
          + " ".join(f"{node} {ratio:.3f}" for node, ratio in ratios.items()))
    print(f"kick_leak_fs = {worst_leak / PS * 1e3:.3f}")
    print(f"kicks = {len(kicks)} in {len(rows)} output edges")
    bad = {node: ratio for node, ratio in ratios.items() if abs(ratio - 1) > LINEARITY_TOLERANCE}
    if bad:
        raise JitterError("kicks are not linear: " + " ".join(f"{n} {r:.3f}" for n, r in bad.items()))
    print(f"random_rms_ps = {found_budget[worst][0] / PS:.4f}")
    print("\n".join(stage_lines(found_budget, worst)))
    print(f"cpu_seconds = {ngspice.cpu_seconds() - cpu_before:.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m harness.jitter (corner from $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    ngspice.yield_to_loop()
    try:
        run(ngspice.corner_env(), FIN)
    except (ngspice.BenchError, budget.BudgetError, ValueError, OSError, KeyError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
