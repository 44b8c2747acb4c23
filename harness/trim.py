#!/usr/bin/env python3
"""Detector and trim with mismatch: where the QEC lands on each seed, and the spacings there.

Run by signoff as command bench `trim`, once a corner and rate, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_FIN.
"""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from harness import blocks, measure, ngspice, seeded

ROOT = Path(__file__).resolve().parent.parent

PS = blocks.PS
NS = blocks.NS
SEEDS = blocks.SEEDS
LIMIT = 63
FIRST_CODES = (-8, 8)
MAX_DECKS = 3
PHASES = 8
TRIP_STEPS = 11
TRIM_SHIFT = 8
RULE_CYCLES = 4000

# Decision schedule of the logic in input periods. The exchange flips every two control
# cycles, and the firing that counts comes 1.5 control cycles after each flip.
CONTROL_PERIODS = 64
COUNTED_FIRING = 3 * CONTROL_PERIODS // 2
EXCHANGE_PERIODS = 2 * CONTROL_PERIODS

SETTLING_FRACTIONS = ("chop_left", "qec_step_left", "dcc_step_left", "step_left")
SETTLING_TIMES = ("qec_det_tau_ns", "dcc_det_tau_ns", "decision_delay_s")

# The nominal comparator's trips span 40 mV and a seeded one's 250 mV, four times the
# seeded span of measure_comparators, with two halvings more to keep the resolution.
NOMINAL_SPAN = 0.04
SEEDED_SPAN = 0.25

# The split carries high time one to one (duty_gain 1.003 at tt), so the second deck
# must put ckt within this of the DCC's hold point, or the setting is wrong.
HIGH_TOLERANCE_PS = 0.1


class TrimError(ValueError):
    pass


# detector readings and tables

def _edge_pair(edges, phase):
    try:
        rise, fall = (float(value) for value in edges[phase])
    except (KeyError, TypeError, ValueError):
        raise TrimError(f"no rise and fall of {phase}") from None
    if not (math.isfinite(rise) and math.isfinite(fall)):
        raise TrimError(f"edges of {phase} are not finite")
    return rise, fall


def _lag(late, early, nominal, period_out):
    """late - early - nominal, wrapped into half an output period either side."""
    lag = (late - early - nominal + period_out / 2) % period_out - period_out / 2
    if abs(lag) > period_out / 8:
        raise TrimError(f"an edge lies {lag / PS:.1f} ps from its place, the phases are garbled")
    return lag


def detector_reading_ps(edges, period_out):
    """Mean lateness (ps) of the Q and Qb rises and falls against I's, as qec_det reads them
    (model/qec_det.sv). Positive means Q late."""
    if not 0 < period_out < 1e-6:
        raise TrimError(f"output period {period_out!r} must be in seconds and positive")
    i, q, qb = (_edge_pair(edges, phase) for phase in ("i", "q", "qb"))
    lags = [_lag(q[side], i[side], period_out / 4, period_out) for side in (0, 1)]
    lags += [_lag(qb[side], i[side], 3 * period_out / 4, period_out) for side in (0, 1)]
    return float(np.mean(lags)) / PS


def ckd_high_ps(dcc_zero_mv, dcc_gain, split_error_ps):
    """ckd's high time against half a period that puts ckt where the DCC holds it.

    The DCC nulls its own detector's reading, so ckt's high-time error after the DCC is
    minus that detector's zero over its gain. The split's own error comes off.
    """
    values = (dcc_zero_mv, dcc_gain, split_error_ps)
    if not all(math.isfinite(float(value)) for value in values) or not dcc_gain > 0:
        raise TrimError(f"bad DCC detector zero, gain or split error {values!r}")
    return -dcc_zero_mv / dcc_gain - split_error_ps


def state_tables(readings, gains, zeros):
    """Detector output (mV) at each code of readings {code: ps}, direct and exchanged.

    The exchange turns the signal over, each state with its own gain, and each state's
    seeded zero adds to it. Returns (codes, direct, exchanged), the codes ascending.
    """
    codes = sorted(readings)
    if len(codes) < 2 or any(not math.isfinite(readings[code]) for code in codes):
        raise TrimError("need finite readings at two codes or more")
    if not (gains[0] > 0 and gains[1] > 0):
        raise TrimError(f"detector gains {gains!r} must be positive")
    direct = [zeros[0] + gains[0] * readings[code] for code in codes]
    exchanged = [zeros[1] - gains[1] * readings[code] for code in codes]
    return codes, direct, exchanged


def full_table(codes, values):
    """values at every code from -63 to 63: linear between measured codes and along the end
    segments beyond them."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape or codes.size < 2:
        raise TrimError("need two codes or more, each with one value")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise TrimError("a code or value is not finite")
    if np.any(codes != np.round(codes)) or np.any(np.diff(codes) <= 0) or np.any(np.abs(codes) > LIMIT):
        raise TrimError(f"codes {codes.tolist()} must be whole, ascending and within 63")
    every = np.arange(-LIMIT, LIMIT + 1, dtype=float)
    table = np.interp(every, codes, values)
    low, high = every < codes[0], every > codes[-1]
    table[low] = values[0] + (every[low] - codes[0]) * (values[1] - values[0]) / (codes[1] - codes[0])
    table[high] = values[-1] + (every[high] - codes[-1]) * (values[-1] - values[-2]) / (codes[-1] - codes[-2])
    return table


def ripple_phases(trace, period, count=PHASES):
    """Ripple (mV) at count phases over one input period, each the mean over every whole
    input period of the trace, less the mean of the phases. trace times are from an I edge."""
    t, v = blocks._samples(trace["time"], trace["mv"])
    if not (period > 0 and count >= 2):
        raise TrimError("period must be positive and two phases or more")
    first = math.ceil(t[0] / period) * period
    periods = int(math.floor((t[-1] - first) / period + 1e-9))
    if periods < 2:
        raise TrimError(f"the ripple trace holds {periods} whole input periods, need 2")
    times = first + period * (np.arange(periods)[:, None] + np.arange(count)[None, :] / count)
    ripple = np.interp(times, t, v).mean(axis=0)
    return ripple - ripple.mean()


def pair_gain(period, tau, counted=COUNTED_FIRING, exchange=EXCHANGE_PERIODS):
    """Share of a pair's signal that reaches the comparator in tracking.

    The signal turns over at every exchange, exchange input periods apart, and the
    firing that counts comes counted periods after each. A single pole with time
    constant tau, in the steady state of the alternation, is left at that firing with
    (1 - 2s + us) / (1 + us) of the signal, where s and u are what a step leaves after
    counted periods and after the rest of the exchange.
    """
    if not (period > 0 and tau > 0):
        raise TrimError("period and time constant must be positive")
    if not 0 < counted < exchange:
        raise TrimError(f"the counted firing at {counted} periods must fall inside the exchange of {exchange}")
    settle = math.exp(-counted * period / tau)
    rest = math.exp(-(exchange - counted) * period / tau)
    return (1 - 2 * settle + rest * settle) / (1 + rest * settle)


def settling_figures(result):
    """The settling that blocks.measure_settling measured, checked: what is left of a chop
    reversal and of the code steps at the counted firing, and the effective time constants
    that leave as much there."""
    if not isinstance(result, dict):
        raise TrimError(f"settling result {result!r} is not a table")
    figures = {}
    for name in SETTLING_FRACTIONS + SETTLING_TIMES:
        try:
            value = float(result[name])
        except KeyError:
            raise TrimError(f"settling result lacks {name}") from None
        except (TypeError, ValueError):
            raise TrimError(f"settling figure {name} = {result[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise TrimError(f"settling figure {name} is not finite")
        if name in SETTLING_FRACTIONS and not abs(value) < 1:
            raise TrimError(f"settling figure {name} = {value} is not a fraction of a step")
        if name in SETTLING_TIMES and not value > 0:
            raise TrimError(f"settling figure {name} = {value} must be positive")
        figures[name] = value
    return figures


# comparator

def comparator_figures(trips, null):
    """Trim step and offsets (mV) from trip points (V): the nominal comparator at null,
    null - 8 and null + 8 first, then the seeded copies at null.

    An offset is what the comparator adds to its input before it decides, as model/sacomp.sv
    takes it, so a copy trips at -(offset + trim x step).
    """
    trips = np.asarray(trips, dtype=float)
    if trips.ndim != 1 or trips.size < 4 or not np.all(np.isfinite(trips)):
        raise TrimError("need finite trips of the nominal comparator at three trims and of the copies")
    step = (trips[1] - trips[2]) / (2 * TRIM_SHIFT) * 1e3
    if not step > 0:
        raise TrimError(f"trim step {step:.4f} mV is not positive")
    nominal = -trips[0] * 1e3 - null * step
    return step, float(nominal), -trips[3:] * 1e3 - null * step


# figures

def seed_figures(edges_by_code, landings, period_out):
    """offset_before_ps at code 0, and at the worst of the landing codes given: iq_residue_ps
    (I-to-Q rising-edge spacing error, absolute) and spacing_error_ps (worst adjacent), with
    ripple_move_ps, the spread of the signed I-to-Q error over those landings."""
    if 0 not in edges_by_code:
        raise TrimError("no edges at code 0")
    if not landings:
        raise TrimError("no landing code")
    missing = sorted(set(landings) - set(edges_by_code))
    if missing:
        raise TrimError(f"no edges at landing codes {missing}")
    before = float(seeded.spacing_errors_ps(edges_by_code[0], period_out)[0])
    iq, spacing = [], []
    for code in landings:
        errors = seeded.spacing_errors_ps(edges_by_code[code], period_out)
        iq.append(float(errors[0]))
        spacing.append(float(np.max(np.abs(errors))))
    return {"offset_before_ps": before, "iq_residue_ps": max(abs(value) for value in iq),
            "spacing_error_ps": max(spacing), "ripple_move_ps": max(iq) - min(iq), "iq_ps": iq}


# the logic's rule

def write_cases(path, cases):
    """Case file of benches/landing_tb.sv. Each case: name, tau_ns, cmp_offset_mv,
    trim_step_mv, ripple_mv, and direct and exchanged tables over every code."""
    lines = []
    for case in cases:
        if not re.fullmatch(r"[A-Za-z0-9_]+", case["name"]):
            raise TrimError(f"case name {case['name']!r} is not a plain name")
        head = [case["tau_ns"], case["cmp_offset_mv"], case["trim_step_mv"], case["ripple_mv"]]
        if not all(math.isfinite(value) for value in head):
            raise TrimError(f"case {case['name']}: a value is not finite")
        if len(case["direct"]) != 2 * LIMIT + 1 or len(case["exchanged"]) != 2 * LIMIT + 1:
            raise TrimError(f"case {case['name']}: tables must hold every code from -63 to 63")
        lines.append(f"case {case['name']} " + " ".join(f"{value:.6g}" for value in head))
        for code, direct, exchanged in zip(range(-LIMIT, LIMIT + 1), case["direct"], case["exchanged"]):
            lines.append(f"{code} {direct:.6f} {exchanged:.6f}")
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


LANDING = re.compile(r"^landing (\S+) (locked|cal_fail|timeout) cycles (\d+) dcc_code (-?\d+) "
                     r"qec_code (-?\d+) dcc_trim (-?\d+) qec_trim (-?\d+)$")


def read_landings(output, names):
    """Landings of the named cases from the testbench's output: {name: dict}. Fails on a
    missing, repeated or garbled line, or a case that did not lock."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("landing "):
            continue
        match = LANDING.match(line.strip())
        if not match:
            raise TrimError(f"garbled landing line: {line!r}")
        name = match.group(1)
        if name in found:
            raise TrimError(f"case {name} landed twice")
        found[name] = {"status": match.group(2), "cycles": int(match.group(3)),
                       "dcc_code": int(match.group(4)), "qec_code": int(match.group(5)),
                       "dcc_trim": int(match.group(6)), "qec_trim": int(match.group(7))}
    done = re.findall(r"^cases_done = (\d+)$", output, re.M)
    if len(done) != 1 or int(done[0]) != len(names):
        raise TrimError(f"the testbench did not run all {len(names)} cases")
    missing = [name for name in names if name not in found]
    if missing or len(found) != len(names):
        raise TrimError(f"no landing for {', '.join(missing) or 'some case'}")
    failed = [f"{name} ({found[name]['status']})" for name in names if found[name]["status"] != "locked"]
    if failed:
        raise TrimError("the rule did not lock: " + ", ".join(failed))
    return found


def compile_rule(folder):
    sources = ([ROOT / "model" / "params.sv", ROOT / "model" / "rc_settle.sv"]
               + sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "landing_tb.sv"])
    result = subprocess.run(["iverilog", "-g2012", "-s", "landing_tb", "-o", "landing_tb.vvp"]
                            + [str(path) for path in sources], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (Path(folder) / "landing_tb.vvp").exists():
        raise TrimError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def run_rule(folder, name, cases, fin):
    """Every case through quadclk_ctl in one Icarus run: {case name: landing}."""
    folder = Path(folder)
    if not (folder / "landing_tb.vvp").exists():
        compile_rule(folder)
    write_cases(folder / f"{name}.txt", cases)
    result = subprocess.run(["vvp", "-n", "landing_tb.vvp", f"+cases={name}.txt", f"+fin_hz={fin:.6g}",
                             f"+max_cycles={RULE_CYCLES}"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output.upper():
        tail = "\n".join(output.splitlines()[-6:])
        raise TrimError(f"landing testbench failed (exit {result.returncode}):\n{tail}")
    return read_landings(output, [case["name"] for case in cases])


# simulations

def _folder(env, name):
    folder = Path(env["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    return dict(env, dir=folder)


def label(seed):
    """Prefix of a seed's cases and folders, nominal for the cells as drawn."""
    return "nominal" if seed is None else f"s{seed}"


def path_deck(env, fin, seed, deck, codes, high_ps, netlist_text):
    """A path deck, seeded or as drawn: the edges at each code and ckt's high-time error (ps)."""
    run_env = _folder(env, label(seed))
    run = seeded.run_paths(run_env, f"deck{deck}.sp", fin, list(codes), seed, netlist_text, high_ps)
    period = 1 / fin
    vdd = env["vdd"]
    rise = blocks._edges(run.waves, "v(ckt)", vdd, "rise")
    fall = blocks._edges(run.waves, "v(ckt)", vdd, "fall")
    try:
        high = measure.high_time_errors(rise, fall, period, (seeded.FIRST_WINDOW * period, run.stop - period))
    except ValueError as error:
        raise TrimError(f"{label(seed)} deck {deck}: {error}") from None
    return {"edges": dict(zip(codes, run.edges)), "ckt_high_ps": float(np.mean(high.errors_ps))}


def comparators(env, cm_mv, netlist_text):
    """Trim step and the seeded QEC comparators' offsets (mV) behind the detector's last
    section at its common mode. The DCC comparator is auto-zeroed, and what it leaves
    moves the DCC only inside its band, which the QEC takes up, so it is not seeded here."""
    run_env = _folder(env, "comparator")
    null = blocks.comparator_reversal(run_env, run_env["dir"], cm_mv, cm_mv, "qec")
    instances = [{"cell": "sacomp", "source": "qec", "cm": cm_mv / 1e3, "trim": null + shift,
                  "span": NOMINAL_SPAN} for shift in (0, -TRIM_SHIFT, TRIM_SHIFT)]
    extra = ""
    for seed in SEEDS:
        name, text = blocks.mismatch_copy(netlist_text, "sacomp", seed, "qec_cmp")
        extra += text
        instances.append({"cell": name, "source": "qec", "cm": cm_mv / 1e3, "trim": null, "span": SEEDED_SPAN})
    trips, _ = blocks.trip_points(run_env, "qec_cmp_trips.sp", instances, TRIP_STEPS, extra)
    step, nominal, offsets = comparator_figures(trips, null)
    return {"null": null, "step_mv": step, "nominal_mv": nominal, "offsets_mv": dict(zip(SEEDS, offsets))}


def measure_settling(env, fin):
    """The detectors' settling with the comparators firing on the loop's schedule, checked."""
    run = getattr(blocks, "measure_settling", None)
    if run is None:
        raise TrimError("harness/blocks.py has no measure_settling")
    return settling_figures(run(env, fin))


# one corner and rate

def cases_of(seed, codes, direct, exchanged, ripples, tau_ns, cmp_offset_mv, step_mv):
    cases, prefix = [], label(seed)
    direct, exchanged = full_table(codes, direct), full_table(codes, exchanged)
    for name, ripple in [("none", 0.0)] + [(f"p{k}", value) for k, value in enumerate(ripples)]:
        cases.append({"name": f"{prefix}_{name}", "tau_ns": tau_ns, "cmp_offset_mv": cmp_offset_mv,
                      "trim_step_mv": step_mv, "ripple_mv": float(ripple), "direct": direct,
                      "exchanged": exchanged})
    return cases


def trim_point(env, fin):
    netlist_text = Path(env["netlist"]).read_text()
    period, period_out = 1 / fin, 2 / fin
    runs = [None, *SEEDS]

    with ThreadPoolExecutor(max_workers=blocks.WORKERS) as pool:
        # nominal detectors and their settling, then the first deck of every seed and of the cells as drawn
        qec_job = pool.submit(blocks.measure_qec_det, _folder(env, "qec_det"), fin)
        dcc_job = pool.submit(blocks.measure_dcc_det, _folder(env, "dcc_det"), fin)
        settling_job = pool.submit(measure_settling, _folder(env, "settling"), fin)
        first_jobs = {seed: pool.submit(path_deck, env, fin, seed, 1, FIRST_CODES, 0.0, netlist_text)
                      for seed in runs}
        qec, dcc = qec_job.result(), dcc_job.result()

        # Seeded detector zeros and comparators at the detectors' own common mode. The seeded
        # ladders run with no comparator, so their fit takes the idle time constant.
        idle_tau = qec["qec_det_tau_ns"] * NS
        qec_levels_job = pool.submit(blocks.det_levels, _folder(env, "qec_levels"), fin, "qec_det",
                                     qec["qec_cm_mv"], idle_tau, netlist_text, "qec_det")
        dcc_levels_job = pool.submit(blocks.det_levels, _folder(env, "dcc_levels"), fin, "dcc_det",
                                     dcc["dcc_cm_mv"], dcc["dcc_det_tau_ns"] * NS, netlist_text, "dcc_det",
                                     reference=True)
        comparator_job = pool.submit(comparators, env, qec["qec_cm_mv"], netlist_text)
        first = {seed: job.result() for seed, job in first_jobs.items()}
        nominal_zeros = (qec["qec_det_offset_mv"] + qec["qec_det_static_mv"],
                         qec["qec_det_offset_mv"] - qec["qec_det_static_mv"])
        qec_zeros = {None: np.array(nominal_zeros),
                     **dict(zip(SEEDS, (np.array(levels) * 1e3 for levels in qec_levels_job.result())))}
        # The seeded dcc_det copies run on ideal clocks, so each zero is its move from the
        # cell as drawn on the same clocks, added to the zero on the split's own clocks.
        *dcc_seeded, (dcc_reference,) = dcc_levels_job.result()
        dcc_zeros = {None: dcc["dcc_det_offset_mv"],
                     **dict(zip(SEEDS, (dcc["dcc_det_offset_mv"] + (levels[0] - dcc_reference) * 1e3
                                        for levels in dcc_seeded)))}
        cmp = comparator_job.result()
        cmp_offsets = {None: cmp["nominal_mv"], **cmp["offsets_mv"]}
        settling = settling_job.result()

        # The rule reads the detector at the counted firing, so it takes the effective
        # time constant of the settling run and not the idle fit.
        gains = (qec["qec_det_gain"], qec["qec_det_gain_exchanged"])
        ripples = ripple_phases(qec["qec_det_ripple_trace"], period)
        rule_tau_ns = settling["qec_det_tau_ns"]
        gain_of_pair = pair_gain(period, rule_tau_ns * NS)
        settings = {seed: ckd_high_ps(dcc_zeros[seed], dcc["dcc_det_gain"], first[seed]["ckt_high_ps"])
                    for seed in runs}

        def cases(seed, edges, shift_ps=0.0):
            readings = {code: detector_reading_ps(value, period_out) + shift_ps for code, value in edges.items()}
            codes, direct, exchanged = state_tables(readings, gains, qec_zeros[seed])
            return cases_of(seed, codes, direct, exchanged, ripples, rule_tau_ns,
                            cmp_offsets[seed], cmp["step_mv"]), readings

        # First estimate: the first deck's readings moved by the change of ckt's high time,
        # which moves Q and Qb against I one to one.
        rule = env["dir"] / "rule"
        rule.mkdir(exist_ok=True)
        estimate = []
        for seed in runs:
            estimate += cases(seed, first[seed]["edges"], settings[seed])[0]
        landings = run_rule(rule, "rule1", estimate, fin)

        # Then decks at code 0 and the landings, with ckt where the DCC holds it. A landing
        # that moves off the measured codes gets a third deck around it.
        measured = {seed: {} for seed in runs}
        highs, decks = {seed: [] for seed in runs}, dict.fromkeys(runs, 1)
        wanted = {seed: _landing_codes(landings, seed, with_zero=True) for seed in runs}
        for deck in range(2, MAX_DECKS + 1):
            jobs = {seed: pool.submit(path_deck, env, fin, seed, deck, codes, settings[seed], netlist_text)
                    for seed, codes in wanted.items()}
            for seed, job in jobs.items():
                result = job.result()
                target = -dcc_zeros[seed] / dcc["dcc_det_gain"]
                if abs(result["ckt_high_ps"] - target) > HIGH_TOLERANCE_PS:
                    raise TrimError(f"{label(seed)} deck {deck}: ckt's high-time error is "
                                    f"{result['ckt_high_ps']:+.3f} ps, the DCC holds it at {target:+.3f} ps")
                measured[seed].update(result["edges"])
                highs[seed].append(result["ckt_high_ps"])
                decks[seed] = deck

            final, readings = [], {}
            for seed in runs:
                seed_cases, readings[seed] = cases(seed, measured[seed])
                final += seed_cases
            landings = run_rule(rule, f"rule{deck}", final, fin)
            wanted = {seed: _around(landings, seed, measured[seed]) for seed in runs
                      if not set(_landing_codes(landings, seed)) <= set(measured[seed])}
            if not wanted:
                break
        else:
            raise TrimError(f"{', '.join(label(seed) for seed in wanted)}: the landing lies outside the "
                            f"measured codes after {MAX_DECKS} decks")

    # figures
    print(f"corner {env['corner']}, {fin / 1e9:g} GHz, schematic, {len(SEEDS)} seeds and the cells as drawn")
    print(f"qec_det gain {gains[0]:.3f} direct, {gains[1]:.3f} exchanged mV/ps, tau {qec['qec_det_tau_ns']:.3f} ns "
          f"with the comparator idle, common mode {qec['qec_cm_mv']:.1f} mV, static term "
          f"{qec['qec_det_static_mv']:.3f} mV (nominal)")
    print(f"dcc_det gain {dcc['dcc_det_gain']:.3f} mV/ps, common mode {dcc['dcc_cm_mv']:.1f} mV (nominal)")
    print(f"qec comparator null trim {cmp['null']}, step {cmp['step_mv']:.4f} mV, nominal offset "
          f"{cmp['nominal_mv']:.3f} mV")
    print("sampled ripple at 8 phases of the input period (mV): " + " ".join(f"{value:+.4f}" for value in ripples))
    print(f"settling with the comparators firing on the loop's schedule, left at the firing "
          f"{COUNTED_FIRING} input periods after a change (nominal):")
    for name in SETTLING_FRACTIONS:
        print(f"{name} = {settling[name]:.3g}")
    print(f"qec_det_tau_ns = {settling['qec_det_tau_ns']:.3f}")
    print(f"dcc_det_tau_ns = {settling['dcc_det_tau_ns']:.3f}")
    print(f"decision_delay_ns = {settling['decision_delay_s'] / NS:.3f}")
    print(f"pair_gain = {gain_of_pair:.3f}")
    print("Each seed's iq_residue_ps and spacing_error_ps take the worst of the 8 ripple phases; "
          "offset_before_ps is at code 0 and takes no phase.")
    def table(seed, move_ps):
        info = {"decks": decks[seed], "split_ps": first[seed]["ckt_high_ps"], "ckd_ps": settings[seed],
                "highs": highs[seed], "dcc_zero": dcc_zeros[seed], "qec_zeros": qec_zeros[seed],
                "cmp_offset": cmp_offsets[seed], "move_ps": move_ps}
        _seed_table(seed, info, measured[seed], readings[seed], gains, landings, period_out)

    worst = {}
    for seed in SEEDS:
        phase_names = [f"{label(seed)}_p{k}" for k in range(PHASES)]
        figures = seed_figures(measured[seed], [landings[name]["qec_code"] for name in phase_names], period_out)
        worst[seed] = figures
        table(seed, figures["ripple_move_ps"])
        print(f"offset_before_ps = {figures['offset_before_ps']:.3f}")
        print(f"iq_residue_ps = {figures['iq_residue_ps']:.3f}")
        print(f"spacing_error_ps = {figures['spacing_error_ps']:.3f}")
    print(f"ripple_move_ps = {max(figures['ripple_move_ps'] for figures in worst.values()):.3f}")

    # The cells as drawn land where the whole loop should, to within a code. These
    # figures are not rows, so they take names of their own.
    nominal = nominal_landing(landings, measured[None], period_out)
    table(None, nominal["move_ps"])
    print(f"nominal_qec_code = {nominal['qec_code']}")
    print(f"nominal_iq_error_ps = {nominal['iq_ps']:.3f}")
    print(f"nominal_spacing_ps = {nominal['spacing_ps']:.3f}")
    return worst


def nominal_landing(landings, edges, period_out):
    """Where the rule lands the cells as drawn: the code with no ripple, the I-to-Q error and
    worst spacing there (ps), the codes at the ripple phases and the I-to-Q error's spread
    over them."""
    try:
        code = landings["nominal_none"]["qec_code"]
        phase_codes = [landings[f"nominal_p{k}"]["qec_code"] for k in range(PHASES)]
    except (KeyError, TypeError):
        raise TrimError("no landing of the cells as drawn") from None
    missing = sorted({code, *phase_codes} - set(edges))
    if missing:
        raise TrimError(f"no edges of the cells as drawn at landing codes {missing}")
    errors = seeded.spacing_errors_ps(edges[code], period_out)
    iq = [float(seeded.spacing_errors_ps(edges[value], period_out)[0]) for value in phase_codes]
    return {"qec_code": code, "iq_ps": float(errors[0]), "spacing_ps": float(np.max(np.abs(errors))),
            "phase_codes": phase_codes, "move_ps": max(iq) - min(iq)}


def _landing_codes(landings, seed, with_zero=False):
    """The seed's landing codes, with code 0 if asked; a lone code 0 takes both neighbours,
    so that its table has a slope."""
    codes = {value["qec_code"] for name, value in landings.items() if name.startswith(f"{label(seed)}_")}
    if with_zero:
        codes |= {0}
        if codes == {0}:
            codes = {-1, 0, 1}
    return sorted(codes)


def _around(landings, seed, measured):
    """Codes from one below the lowest landing to one above the highest, not yet measured."""
    codes = _landing_codes(landings, seed)
    low, high = max(min(codes) - 1, -LIMIT), min(max(codes) + 1, LIMIT)
    return sorted(set(range(low, high + 1)) - set(measured))


def _seed_table(seed, info, edges, readings, gains, landings, period_out):
    zero = info["qec_zeros"]
    title = "cells as drawn" if seed is None else f"seed {seed}"
    print(f"{title}: {info['decks']} path decks, ckt high-time error {info['split_ps']:+.3f} ps from the split, "
          f"ckd set to {info['ckd_ps']:+.3f} ps, ckt then " + ", ".join(f"{value:+.3f}" for value in info["highs"])
          + f" ps; dcc_det zero {info['dcc_zero']:+.3f} mV, qec_det zeros {zero[0]:+.3f} direct "
          f"{zero[1]:+.3f} exchanged mV, comparator offset {info['cmp_offset']:+.3f} mV")
    print("   code  reading_ps  direct_mv  exchanged_mv  iq_ps  worst_spacing_ps")
    for code in sorted(edges):
        errors = seeded.spacing_errors_ps(edges[code], period_out)
        print(f"  {code:5d}  {readings[code]:+10.3f}  {zero[0] + gains[0] * readings[code]:+9.3f}  "
              f"{zero[1] - gains[1] * readings[code]:+12.3f}  {errors[0]:+6.3f}  {np.max(np.abs(errors)):16.3f}")
    print("   ripple  qec_code  qec_trim  dcc_code  dcc_trim  cycles  iq_ps  worst_spacing_ps")
    for name in [f"{label(seed)}_none"] + [f"{label(seed)}_p{k}" for k in range(PHASES)]:
        land = landings[name]
        errors = seeded.spacing_errors_ps(edges[land["qec_code"]], period_out)
        print(f"  {name.rsplit('_', 1)[1]:>6}  {land['qec_code']:8d}  {land['qec_trim']:8d}  {land['dcc_code']:8d}  "
              f"{land['dcc_trim']:8d}  {land['cycles']:6d}  {errors[0]:+6.3f}  {np.max(np.abs(errors)):16.3f}")
    print(f"  residue move over the 8 phases {info['move_ps']:.3f} ps")


def main(argv):
    global SEEDS
    ngspice.yield_to_loop()
    try:
        count = blocks.seed_count(argv[1:])
    except ValueError as error:
        print(f"usage: python3 -m harness.trim [--seeds N] (corner from $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, "
              f"rate from $SIGNOFF_FIN): {error}", file=sys.stderr)
        return 2
    SEEDS = blocks.SEEDS = range(1, count + 1)
    started = ngspice.cpu_seconds()
    try:
        env = ngspice.corner_env()
        text = os.environ.get("SIGNOFF_FIN")
        if not text:
            raise TrimError("missing environment: SIGNOFF_FIN")
        fin = float(text)
        if not 1e9 < fin < 2e10:
            raise TrimError(f"SIGNOFF_FIN {text!r} is not an input rate in Hz")
        env["dir"].mkdir(parents=True, exist_ok=True)
        env["rscale"] = blocks._header_scale(env["header"])
        ngspice.spiceinit(env["dir"])
        trim_point(env, fin)
    except (ngspice.BenchError, ValueError, RuntimeError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_minutes = {(ngspice.cpu_seconds() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
