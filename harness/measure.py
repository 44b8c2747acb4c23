"""Edge, spacing, settling and power measurements for the loop testbench (times in s, results in ps)."""

from pathlib import Path
from typing import NamedTuple

import numpy as np


class EdgeErrors(NamedTuple):
    errors_ps: np.ndarray
    worst_ps: float


# readers

def _read_table(path, what):
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty {what}")

    names = lines[0]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path}: {what} has no header row of names (found {name!r})")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names in {what} header: {' '.join(names)}")
    if len(lines) < 2:
        raise ValueError(f"{path}: {what} has a header but no data")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {' '.join(fields)!r}") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: non-finite field in {' '.join(fields)!r}")
        rows.append(values)

    data = np.array(rows, dtype=float)
    return {name: data[:, column] for column, name in enumerate(names)}


def _require(table, columns, source):
    missing = [name for name in columns if name not in table]
    if missing:
        raise ValueError(f"{source}: missing column(s) {', '.join(missing)}")


def read_wrdata(path, columns=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of vector name (as ngspice writes it, e.g. 'v(out_i)') to
    array, with the scale under 'time' in seconds. Raises ValueError for any
    other layout, a garbled row, fewer than two time points, a time column
    that goes backwards, or a missing name from `columns`.
    """
    table = _read_table(path, "wrdata file")
    names = list(table)
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]!r}, not 'time'; "
                         "write it with 'set wr_singlescale' and 'set wr_vecnames'")
    if len(names) < 2:
        raise ValueError(f"{path}: wrdata file has no vectors")
    _require(table, columns, path)

    time = table["time"]
    if time.size < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time goes backwards")
    return table


def read_ctl_log(path, columns=()):
    """Read the logic's control log: a header row of names, then one row per control cycle.

    Returns a dict of column name to array (row k is control cycle k).
    Raises ValueError on an empty or garbled log or a name missing from `columns`.
    """
    table = _read_table(path, "control log")
    _require(table, columns, path)
    return table


# argument checks

def _samples(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if t.size < 2:
        raise ValueError("need at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    return t, v


def _edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} edges must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"non-finite {name} edge")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges are not strictly increasing")
    return edges


def _period(period_out):
    period_out = float(period_out)
    # A period given in ps would pass every later check, so bound it here.
    if not 0 < period_out < 1e-6:
        raise ValueError(f"period_out {period_out!r} must be in seconds and positive")
    return period_out


def _window(window):
    try:
        start, stop = (float(value) for value in window)
    except (TypeError, ValueError):
        raise ValueError(f"window {window!r} must be (start, stop) in seconds") from None
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise ValueError(f"window {window!r} must have start < stop")
    return start, stop


def _one_between(name, edges, after, before):
    inside = edges[(edges > after) & (edges <= before)]
    if inside.size != 1:
        raise ValueError(f"{inside.size} {name} edges between {after:.4e} s and {before:.4e} s, expected 1")
    return inside[0]


# edges

def crossings(t, v, level, direction):
    """Times (s) where v crosses `level`, by linear interpolation between samples.

    direction is 'rise' or 'fall'. A rising crossing is counted where one
    sample is below the level and the next is at or above it (mirrored for
    falling). Returns an empty array when there is none.
    """
    t, v = _samples(t, v)
    level = float(level)
    if direction == "rise":
        index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif direction == "fall":
        index = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise ValueError(f"direction {direction!r} must be 'rise' or 'fall'")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# spacing and duty cycle

def spacing_errors(i_rise, q_rise, ib_rise, qb_rise, period_out, window):
    """Rising-edge spacing errors of the four phases, per output cycle, in ps.

    Every I rise inside window = (start, stop) in s that has a next I rise
    starts one cycle. Exactly one Q, Ib and Qb rise must lie in that cycle,
    in that order, or ValueError is raised. Row k holds the spacings
    I->Q, Q->Ib, Ib->Qb and Qb->(next I) minus period_out / 4. worst_ps is
    the largest absolute error.
    """
    i_rise = _edges("I", i_rise)
    q_rise = _edges("Q", q_rise)
    ib_rise = _edges("Ib", ib_rise)
    qb_rise = _edges("Qb", qb_rise)
    period_out = _period(period_out)
    start, stop = _window(window)

    rows = []
    for k in np.flatnonzero((i_rise[:-1] >= start) & (i_rise[:-1] < stop)):
        first, last = i_rise[k], i_rise[k + 1]
        q = _one_between("Q", q_rise, first, last)
        ib = _one_between("Ib", ib_rise, first, last)
        qb = _one_between("Qb", qb_rise, first, last)
        if not first < q < ib < qb < last:
            raise ValueError(f"phases out of order in the cycle from {first:.4e} s")
        rows.append([q - first, ib - q, qb - ib, last - qb])
    if not rows:
        raise ValueError("no complete output cycle in the window")

    errors = (np.array(rows) - period_out / 4) * 1e12
    return EdgeErrors(errors, float(np.max(np.abs(errors))))


def worst_spacing_error_ps(i_rise, q_rise, ib_rise, qb_rise, period_out, window):
    """Largest absolute rising-edge spacing error (ps) in the window (see spacing_errors)."""
    return spacing_errors(i_rise, q_rise, ib_rise, qb_rise, period_out, window).worst_ps


def iq_spacing_error(i_rise, q_rise, period_out, window):
    """Signed mean of (Q rise - preceding I rise) - period_out / 4, in ps.

    Averages over every Q rise inside window = (start, stop) in s. Q rises
    ahead of the first I rise are skipped. The preceding I rise must be
    less than one period earlier, or ValueError is raised. Positive means Q late.
    """
    i_rise = _edges("I", i_rise)
    q_rise = _edges("Q", q_rise)
    period_out = _period(period_out)
    start, stop = _window(window)

    q_in = q_rise[(q_rise >= start) & (q_rise < stop)]
    before = np.searchsorted(i_rise, q_in, side="left") - 1
    q_in, before = q_in[before >= 0], before[before >= 0]
    if q_in.size == 0:
        raise ValueError("no Q rise with a preceding I rise in the window")

    delay = q_in - i_rise[before]
    if np.any(delay >= period_out):
        late = q_in[np.argmax(delay >= period_out)]
        raise ValueError(f"no I rise within one period before the Q rise at {late:.4e} s")
    return float((np.mean(delay) - period_out / 4) * 1e12)


def iq_residue(i_rise, q_rise, period_out, window):
    """|mean(Q rise - preceding I rise) - period_out / 4| in ps (see iq_spacing_error)."""
    return abs(iq_spacing_error(i_rise, q_rise, period_out, window))


def high_time_errors(rise, fall, period_out, window):
    """High time minus period_out / 2 per cycle, in ps, and the worst absolute value.

    Every rise inside window = (start, stop) in s with a later fall gives one
    cycle. If a next rise exists, exactly one fall must come before it.
    """
    rise = _edges("rise", rise)
    fall = _edges("fall", fall)
    period_out = _period(period_out)
    start, stop = _window(window)

    high = []
    for k in np.flatnonzero((rise >= start) & (rise < stop)):
        if k + 1 < rise.size:
            high.append(_one_between("fall", fall, rise[k], rise[k + 1]) - rise[k])
        elif np.any(fall > rise[k]):
            high.append(fall[fall > rise[k]][0] - rise[k])
    if not high:
        raise ValueError("no complete high phase in the window")

    errors = (np.array(high) - period_out / 2) * 1e12
    return EdgeErrors(errors, float(np.max(np.abs(errors))))


# loop settling

def settle_cycles(log, step_cycle, hold=3):
    """Control cycles from the skew step to the last code change of either loop.

    Row k of the log is control cycle k and the step is applied at row
    step_cycle. A change at row k means dcc_code or qec_code differs from
    row k - 1. Only changes after step_cycle count, and the result is
    (row of the last change) - step_cycle, so the cycle of the last change
    is counted. The codes must then stay unchanged for at least `hold`
    further rows to the end of the log, or ValueError is raised.

    Example with step_cycle = 0 and hold = 3: dcc_code 2 1 0 0 0 0 and
    qec_code 0 0 0 -1 -1 -1. The last change is at row 3, so the result is 3
    and rows 4 and 5 give only two held cycles, which raises. With one more
    row of 0 and -1 the log settles in 3 cycles. With no change at all the
    result is 0, provided `hold` rows follow the step.
    """
    _require(log, ("dcc_code", "qec_code"), "control log")
    dcc = np.asarray(log["dcc_code"], dtype=float)
    qec = np.asarray(log["qec_code"], dtype=float)
    if dcc.ndim != 1 or dcc.shape != qec.shape or dcc.size == 0:
        raise ValueError("dcc_code and qec_code must be 1-D, equal and not empty")
    if int(step_cycle) != step_cycle or not 0 <= step_cycle < dcc.size:
        raise ValueError(f"step_cycle {step_cycle!r} is not a row of the log")
    if int(hold) != hold or hold < 1:
        raise ValueError(f"hold {hold!r} must be a positive whole number")
    step_cycle = int(step_cycle)

    changed = (np.diff(dcc) != 0) | (np.diff(qec) != 0)
    rows = np.flatnonzero(changed) + 1
    rows = rows[rows > step_cycle]
    last = int(rows[-1]) if rows.size else step_cycle

    held = dcc.size - 1 - last
    if held < hold:
        raise ValueError(f"not settled: codes held {held} cycle(s) after row {last}, need {hold}")
    return last - step_cycle


# power

def power_mw(t, i_supply, vdd, window):
    """Mean power in mW drawn from a supply over window = (start, stop) in s.

    i_supply is the supply source's current as ngspice writes it, negative
    while the source delivers power. The mean is time-weighted (trapezoids,
    interpolated at the window ends) because the simulator's step varies.
    A source that absorbs power on average raises ValueError, since that
    means the wrong current or sign was passed.
    """
    t, current = _samples(t, i_supply)
    vdd = float(vdd)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd!r} must be positive")
    start, stop = _window(window)
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {window!r} is outside the data ({t[0]:.4e} to {t[-1]:.4e} s)")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    mean_current = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start)

    if mean_current > 0:
        raise ValueError(f"supply current averages {mean_current:.3e} A, positive: "
                         "the source absorbs power, so check the vector and its sign")
    return float(-mean_current * vdd * 1e3)


# model against transistors

class Agreement(NamedTuple):
    codes_pct: float
    iq_pct: float
    worst_pct: float


def _lock_rows(name, rows):
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] < 2:
        raise ValueError(f"{name} rows must be (cycle, dcc_code, qec_code, iq_error_ps), two or more")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"non-finite value in the {name} rows")
    if np.any(np.diff(rows[:, 0]) != 1):
        raise ValueError(f"{name} cycles are not consecutive")
    return rows


def model_error_pct(transistor, model):
    """How far the model's settling of a skew step lies from the transistors', in %.

    Each row is (cycle, dcc_code, qec_code, iq_error_ps), one a control cycle, both
    runs started from the same preset. Each run is taken against its own last row,
    so that only the settling is compared and not a constant offset of the model. Codes: the sum over the cycles of
    |dcc difference| + |qec difference| between the runs, over the same sum of the
    transistor run's own distance from its final codes. I-to-Q error: the sum over
    the cycles of the difference of the settling errors, over the sum of the
    transistor run's. A model with twice the code step doubles the settling error
    (100 %), half the step gives 50 %, and one that steps a cycle late on every step
    of two codes on each loop gives 29 %, while a single decision that falls the
    other way at the edge of a dead band moves one step by one cycle.
    """
    transistor = _lock_rows("transistor", transistor)
    model = _lock_rows("model", model)
    start = np.searchsorted(model[:, 0], transistor[0, 0])
    if start >= model.shape[0] or model[start, 0] != transistor[0, 0]:
        raise ValueError(f"the model has no cycle {int(transistor[0, 0])}")
    model = model[start:start + transistor.shape[0]]
    if model.shape[0] < transistor.shape[0]:
        raise ValueError("the model run is shorter than the transistor run")

    distance = np.abs(transistor[:, 1] - transistor[-1, 1]) + np.abs(transistor[:, 2] - transistor[-1, 2])
    if np.sum(distance) == 0:
        raise ValueError("the transistor run moved no code, so there is no step to compare")
    code_gap = np.abs(model[:, 1] - transistor[:, 1]) + np.abs(model[:, 2] - transistor[:, 2])
    codes_pct = float(100 * np.sum(code_gap) / np.sum(distance))

    def settling(rows):
        return rows[:, 3] - rows[-1, 3]

    reference = settling(transistor)
    scale = np.sum(np.abs(reference))
    if scale == 0:
        raise ValueError("the transistor run's I-to-Q error never moved")
    iq_pct = float(100 * np.sum(np.abs(settling(model) - reference)) / scale)
    return Agreement(codes_pct, iq_pct, max(codes_pct, iq_pct))


# trim range

class Cover(NamedTuple):
    plus_ps: float
    minus_ps: float
    worst_ps: float


def code_cover(minus, zero, plus):
    """How large an error of each sign a trim can null, in ps.

    minus, zero and plus are the figure (ps) at the negative end, at code 0 and at the
    positive end of the code, with a clean input, and the trim's target is a figure of 0.
    plus_ps = plus is the largest error below the target that the positive codes take
    back, and minus_ps = -minus the largest above it for the negative codes, so the
    figure's own offset at code 0 counts against one side. worst_ps is the smaller, and
    comes out negative when one side cannot reach the target even with a clean input. A
    trim that does not move the figure up with its code through code 0 raises ValueError.
    """
    values = np.array([minus, zero, plus], dtype=float)
    if values.shape != (3,) or not np.all(np.isfinite(values)):
        raise ValueError("need three finite figures: negative end, code 0, positive end")
    if not values[0] < values[1] < values[2]:
        raise ValueError(f"trim moves the wrong way: {minus:+.3f}, {zero:+.3f}, {plus:+.3f} ps")
    plus_ps, minus_ps = float(values[2]), float(-values[0])
    return Cover(plus_ps, minus_ps, min(plus_ps, minus_ps))


# supply-induced jitter

def tie_pp_ps(edges, window):
    """Peak-to-peak time interval error (ps) of the edges inside window = (start, stop) in s.

    Each edge is taken against the least-squares straight line through the edges' times
    against their count, so a constant period offset gives no error. A missing or extra
    edge, or fewer than four edges, raises ValueError.
    """
    edges = _edges("clock", edges)
    start, stop = _window(window)
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 4:
        raise ValueError(f"{inside.size} edges in the window, need at least 4")
    count = np.arange(inside.size, dtype=float)
    slope, offset = np.polyfit(count, inside, 1)
    error = inside - (offset + slope * count)
    if np.max(np.abs(error)) > slope / 4:
        raise ValueError("edges do not follow one period: an edge is missing or extra")
    return float((error.max() - error.min()) * 1e12)


def worst_tie_pp_ps(edges_by_output, window):
    """tie_pp_ps of each output (a dict of name to edges): (worst name, its figure, all figures)."""
    if not edges_by_output:
        raise ValueError("no output to measure")
    figures = {name: tie_pp_ps(edges, window) for name, edges in edges_by_output.items()}
    worst = max(figures, key=figures.get)
    return worst, figures[worst], figures
