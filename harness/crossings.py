#!/usr/bin/env python3
"""Block benches at the crossing corners, judged against their budgets, written to doc/crossings.md."""
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("ss_cold", "ff_hot", "ff_cold_slow_rc", "ss_hot_fast_rc")
WORKERS = 3
END_NOTE = "Note: Simulation executed from .control section"
BIT_STEP_RUNS = 166

# Log lines that mean a run did not finish as the deck meant, even with exit code 0.
# "IC on non-existent node" only warns in ngspice, and a wrong start value spoils the run.
# Singular-matrix warnings are not among them: the switched MOS loads give them during
# gmin stepping at every corner, and a run whose operating point then fails says so.
FATAL = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                   r"ic on non-existent node", re.IGNORECASE)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$")


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    blocks: str
    prefixes: tuple


@dataclass(frozen=True)
class Rule:
    bench: str
    figure: str
    kind: str
    limit: float
    unit: str
    source: str
    cite: str
    measurement: bool = False

    def holds(self, value):
        if self.kind == "max":
            return value <= self.limit
        if self.kind == "min":
            return value >= self.limit
        if self.kind == "above":
            return value > self.limit
        if self.kind == "abs_max":
            return abs(value) <= self.limit
        if self.kind == "equal":
            return value == self.limit
        raise CrossingError(f"unknown rule kind {self.kind!r} for {self.figure}")

    def budget(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.kind == "abs_max":
            return f"≤ {self.limit:g}{unit} either way"
        sign = {"max": "≤", "min": "≥", "above": ">", "equal": "="}[self.kind]
        return f"{sign} {self.limit:g}{unit}"


@dataclass
class Run:
    bench: str
    corner: str
    returncode: int
    cpu_s: float
    wall_s: float
    folder: Path
    log: str = ""
    stderr: str = ""
    problems: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    figure_problems: dict = field(default_factory=dict)
    header: dict = field(default_factory=dict)


@dataclass
class Verdict:
    rule: Rule
    corner: str
    value: float
    status: str
    reason: str = ""


# Each block's shortest bench, longest first so that the pool ends together.
BENCHES = (
    Bench("bit_step", "bitdrv", ("dcc_", "qec_", "bit_step_")),
    Bench("high_time", "phase paths", ("high_time_", "qec_step_", "qec_code_")),
    Bench("sacomp", "sacomp", ("sacomp_",)),
    Bench("dcc_cell", "ibuf, dcc_cell, split", ("dcc_", "split_", "ibuf_")),
    Bench("qec_cell", "qec_cell, obuf", ("qec_", "obuf_")),
    Bench("retime", "div2, rflop", ("setup_", "hold_", "retime_", "div2_", "spacing_",
                                     "phase_order_", "rflop_")),
    Bench("qec_det", "qec_det", ("qec_det_",)),
    Bench("dcc_det", "dcc_det", ("dcc_det_",)),
    Bench("tspc_div2", "tspc_div2", ("tspc_",)),
)

BLOCKS = "architecture, Blocks"
BUDGETS = "architecture, Budgets"
ROW = "specification row"
DECK = "the deck"
EXCURSION = "no edge more than one LSB beyond its end positions, bits skewed by up to ±25 ps"

RULES = (
    # clock path
    Rule("dcc_cell", "dcc_lsb_rise_ps", "min", 0.22, "ps", "dcc_cell LSB of 0.22 ps at ff_cold", BLOCKS),
    Rule("dcc_cell", "dcc_lsb_fall_ps", "min", 0.22, "ps", "dcc_cell LSB of 0.22 ps at ff_cold", BLOCKS),
    Rule("dcc_cell", "dcc_monotonic_rise", "equal", 1, "", "dcc_cell monotonic", BLOCKS),
    Rule("dcc_cell", "dcc_monotonic_fall", "equal", 1, "", "dcc_cell monotonic", BLOCKS),
    Rule("dcc_cell", "dcc_range_ps", "min", 11, "ps", "DCC covers ±11 ps", f"{ROW} dcc_range"),
    Rule("dcc_cell", "dcc_range_fall_duty45_ps", "min", 11, "ps", "DCC covers ±11 ps, at 45 % input duty",
         f"{ROW} dcc_range"),
    Rule("dcc_cell", "dcc_range_rise_duty55_ps", "min", 11, "ps", "DCC covers ±11 ps, at 55 % input duty",
         f"{ROW} dcc_range"),
    Rule("dcc_cell", "split_skew_ps", "max", 2, "ps", "split skew", BLOCKS),
    Rule("dcc_cell", "ibuf_cin_ff", "max", 2, "fF", "ibuf input capacitance", BLOCKS),
    Rule("dcc_cell", "dcc_failed_measures", "equal", 0, "", "every measurement found its edges", DECK,
         measurement=True),

    Rule("qec_cell", "qec_lsb_ps", "min", 0.28, "ps", "qec_cell LSB of 0.28 ps at ff_cold", BLOCKS),
    Rule("qec_cell", "qec_lsb_ps", "max", 0.48, "ps", "dead band of 0.6 LSB within 0.29 ps of I-to-Q residue",
         BUDGETS),
    # 2 % of a 15 ps correction is the whole 0.3 ps systematic high-time budget
    Rule("qec_cell", "qec_rise_fall_mismatch_pct", "abs_max", 2, "%", "equal rise and fall shift", BLOCKS),
    Rule("qec_cell", "qec_monotonic_rise", "equal", 1, "", "monotonic, as the QEC search needs", DECK),
    Rule("qec_cell", "qec_monotonic_fall", "equal", 1, "", "monotonic, as the QEC search needs", DECK),
    Rule("qec_cell", "qec_range_rise_ps", "min", 15, "ps", "QEC covers ±15 ps", f"{ROW} qec_range"),
    Rule("qec_cell", "qec_range_fall_ps", "min", 15, "ps", "QEC covers ±15 ps", f"{ROW} qec_range"),
    Rule("qec_cell", "obuf_edge_ps", "max", 15, "ps", "obuf edge, 20 to 80 %", BLOCKS),
    Rule("qec_cell", "qec_failed_measures", "equal", 0, "", "every measurement found its edges", DECK,
         measurement=True),

    Rule("retime", "retime_margin_ps_6g4", "min", 20, "ps", "rflop setup and hold margin at 6.4 GHz", BLOCKS),
    Rule("retime", "retime_margin_ps_4g8", "min", 20, "ps", "rflop setup and hold margin at 4.8 GHz",
         f"{ROW} retime_margin, stretch"),
    Rule("retime", "div2_ckq_ps", "max", 25, "ps", "div2 clock to output, set at ss_hot", BLOCKS),
    Rule("retime", "phase_order_ok", "equal", 1, "", "phases in the order I, Q, Ib, Qb", DECK),
    Rule("retime", "retime_failed_measures", "equal", 0, "", "every measurement found its edges", DECK,
         measurement=True),

    Rule("high_time", "high_time_error_ps", "max", 0.3, "ps", "systematic part of the ±2 ps high-time row",
         BUDGETS),
    Rule("high_time", "high_time_failed_measures", "equal", 0, "", "every measurement found its edges", DECK,
         measurement=True),

    # bit drivers
    Rule("bit_step", "dcc_driver_step_error_lsb", "abs_max", 0.1, "LSB", "step against an ideal driver", BLOCKS),
    Rule("bit_step", "qec_driver_step_error_lsb", "abs_max", 0.1, "LSB", "step against an ideal driver", BLOCKS),
    *(Rule("bit_step", f"{cell}_step{step}_skew{skew}_excursion_lsb", "max", 1, "LSB", EXCURSION, BLOCKS)
      for cell in ("dcc", "qec") for step in (15, 31) for skew in (0, 5, 25)),
    Rule("bit_step", "bit_step_runs", "equal", BIT_STEP_RUNS, "", "every case ran", DECK, measurement=True),
    Rule("bit_step", "bit_step_failed_measures", "equal", 0, "", "every measurement found its edges", DECK,
         measurement=True),

    # dividers
    Rule("tspc_div2", "tspc_divides_6g4", "equal", 1, "", "divides at 6.4 GHz", BLOCKS),
    Rule("tspc_div2", "tspc_divides_4g8", "equal", 1, "", "divides at 4.8 GHz", BLOCKS),
    Rule("tspc_div2", "tspc_failed_measures", "equal", 0, "", "every measurement found its edges", DECK,
         measurement=True),

    # comparator and detectors
    Rule("sacomp", "sacomp_decision_ps", "max", 200, "ps", "decision time, set at ss_hot", BLOCKS),
    Rule("sacomp", "sacomp_trim_range_neg_mv", "min", 60, "mV", "trim range behind the QEC detector", BLOCKS),
    Rule("sacomp", "sacomp_trim_range_pos_mv", "min", 60, "mV", "trim range behind the QEC detector", BLOCKS),
    Rule("sacomp", "sacomp_dcc_trim_range_mv", "min", 60, "mV", "trim range behind the DCC detector", BLOCKS),
    Rule("sacomp", "sacomp_trim_min_step_mv", "above", 0, "mV", "trim monotonic", BLOCKS),
    Rule("sacomp", "sacomp_az_shift_codes", "equal", 0, "", "auto-zero null whatever the detector holds", DECK),
    Rule("sacomp", "sacomp_failed_meas", "equal", 0, "", "every measurement found its edges", DECK,
         measurement=True),

    Rule("dcc_det", "dcc_det_ripple_sampled_mv", "max", 1, "mV", "sampled ripple at 4.8 GHz", BLOCKS),
    Rule("dcc_det", "dcc_det_failed_meas", "equal", 0, "", "every measurement found its edges", DECK,
         measurement=True),

    Rule("qec_det", "qec_det_ripple_sampled_mv", "max", 0.3, "mV", "sampled ripple at 4.8 GHz", BLOCKS),
    Rule("qec_det", "qec_det_chop_left", "max", 0.2, "", "chop reversal left at the decision at 6.4 GHz", BLOCKS),
    Rule("qec_det", "qec_det_failed_meas", "equal", 0, "", "every measurement found its edges", DECK,
         measurement=True),
)


# Sizes the architecture gives without a tolerance. They get no verdict, and the summary
# names any that lies more than NOMINAL_RATIO away from its nominal value either way.
NOMINAL_RATIO = 1.5
NOMINALS = (
    ("sacomp", "sacomp_trim_step_mv", 1.0, "mV", "trim step behind the QEC detector's last section, at mid-rail"),
    ("sacomp", "sacomp_dcc_trim_step_mv", 1.0, "mV", "trim step behind the DCC detector's last section, at mid-rail"),
)


# reading a run

def format_value(value):
    """Three significant figures, without an exponent for the sizes the decks print."""
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    magnitude = abs(value)
    if magnitude < 1e-3 or magnitude >= 1e5:
        return f"{value:.3g}"
    return f"{value:.{max(0, 2 - math.floor(math.log10(magnitude)))}f}"


def read_figures(text, prefixes):
    """Figures a deck printed as `name = value`, for names with one of the bench's prefixes.

    Returns the figures and, by name, what could not be read: a value that is not one
    finite number, or a name printed twice with different values.
    """
    figures = {}
    problems = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or not match.group(1).startswith(prefixes):
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            problems[name] = f"cannot read {raw!r}"
            continue
        if not math.isfinite(value):
            problems[name] = f"printed as {raw}"
        elif name in figures and figures[name] != value:
            problems[name] = f"printed twice, {format_value(figures[name])} and {format_value(value)}"
        else:
            figures[name] = value
    for name in problems:
        figures.pop(name, None)
    return figures, problems


def check_log(text, returncode):
    """Reasons why a run did not finish, the log's own first; empty when it ran to its end."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    fatal = {}
    for line in lines:
        if FATAL.search(line):
            fatal[line] = fatal.get(line, 0) + 1
    problems = [f"log line '{line[:100]}'" + (f", {count} times" if count > 1 else "")
                for line, count in fatal.items()]
    if not lines or lines[-1] != END_NOTE:
        problems.append("the log stops before the end of the control section")
    if returncode != 0:
        problems.append(f"exit code {returncode}")
    return problems


def read_header(path):
    """Process, supply, temperature and passive scales from a run's corner.spice."""
    header = {}
    for line in Path(path).read_text().splitlines():
        model = re.search(r"7nm_([A-Z]+)\.pm", line)
        if model:
            header["process"] = model.group(1).lower()
        if line.startswith(".temp"):
            header["temp"] = float(line.split()[1])
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line):
                header[name] = float(value)
    missing = {"process", "temp", "vdd", "rscale", "cscale"} - header.keys()
    if missing:
        raise CrossingError(f"{path}: no {', '.join(sorted(missing))} in the corner header")
    return header


def judge(rules, corner, figures, figure_problems, run_problems):
    """One verdict per rule. A run that did not finish, or a missing or garbled figure, fails."""
    verdicts = []
    for rule in rules:
        value = figures.get(rule.figure, math.nan)
        if run_problems:
            verdicts.append(Verdict(rule, corner, value, "failed", "run failed"))
        elif rule.figure in figure_problems:
            verdicts.append(Verdict(rule, corner, value, "failed", figure_problems[rule.figure]))
        elif rule.figure not in figures:
            verdicts.append(Verdict(rule, corner, value, "failed", "not printed"))
        elif rule.holds(value):
            verdicts.append(Verdict(rule, corner, value, "met"))
        elif rule.measurement:
            verdicts.append(Verdict(rule, corner, value, "failed", f"{rule.figure} is {format_value(value)}"))
        else:
            verdicts.append(Verdict(rule, corner, value, "missed"))
    return verdicts


def shortfall(verdict):
    """How far a missed figure lies beyond its limit, relative to the limit."""
    rule, value = verdict.rule, verdict.value
    scale = abs(rule.limit) or 1.0
    if rule.kind == "max":
        return (value - rule.limit) / scale
    if rule.kind in ("min", "above"):
        return (rule.limit - value) / scale
    if rule.kind == "abs_max":
        return (abs(value) - rule.limit) / scale
    return math.inf


def worst(misses):
    return max(misses, key=shortfall)


# running

def run_one(bench, corner, build):
    """One deck at one corner in its own run folder; CPU time is this worker's children's."""
    folder = build / f"{bench}_{corner}"
    env = dict(os.environ, RUN_DIR=str(folder))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    result = subprocess.run([str(ROOT / "harness" / "run_block.sh"), f"benches/{bench}.sp", corner],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Run(bench, corner, result.returncode, cpu, wall, folder, stderr=result.stderr)


def read_run(run, prefixes):
    log = run.folder / "run.log"
    run.log = log.read_text(errors="replace") if log.exists() else ""
    run.problems = check_log(run.log, run.returncode)
    if run.returncode != 0 and run.stderr.strip():
        run.problems.append(run.stderr.strip().splitlines()[-1][:120])
    run.figures, run.figure_problems = read_figures(run.log, prefixes)
    header = run.folder / "corner.spice"
    if header.exists():
        run.header = read_header(header)
    else:
        run.problems.append("no corner header written")
    return run


def run_all(build, benches, corners):
    jobs = [(bench, corner) for bench in benches for corner in corners]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_one, bench.name, corner, build) for bench, corner in jobs]
        runs = []
        for (bench, corner), future in zip(jobs, futures):
            run = read_run(future.result(), bench.prefixes)
            state = "ran" if not run.problems else "FAILED"
            print(f"{bench.name:10s} {corner:16s} {state:6s} {run.cpu_s / 60:6.2f} CPU min "
                  f"{run.wall_s / 60:6.2f} min", flush=True)
            runs.append(run)
    return runs


def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout.strip()


# document

def corner_phrase(header):
    return f"{header['process']}, {header['vdd']:g} V, {header['temp']:g} °C, passives x{header['rscale']:g}"


def cell(verdict):
    if verdict.status == "failed":
        shown = "" if math.isnan(verdict.value) else f"{format_value(verdict.value)} "
        reason = "run failed" if verdict.reason == "run failed" else f"failed: {verdict.reason}"
        return f"{shown}({reason})"
    text = format_value(verdict.value)
    return text if verdict.status == "met" else f"**{text} (missed)**"


def bench_phrase(name):
    blocks = next(bench.blocks for bench in BENCHES if bench.name == name)
    return f"`{name}`" if blocks == name else f"`{name}` ({blocks})"


def miss_sentence(bench, misses):
    def one(verdict):
        rule = verdict.rule
        unit = f" {rule.unit}" if rule.unit else ""
        if rule.kind == "equal":
            return f"`{rule.figure}` at {format_value(verdict.value)} where it must be {rule.limit:g} ({rule.source})"
        return f"`{rule.figure}` at {format_value(verdict.value)}{unit} against {rule.budget()} ({rule.source})"
    if len(misses) <= 3:
        return f"{bench_phrase(bench)} missed with " + ", and ".join(one(v) for v in misses) + "."
    return (f"{bench_phrase(bench)} missed {len(misses)} of its judged figures, the worst "
            f"{one(worst(misses))}.")


def corner_summary(corner, runs, verdicts):
    header = next((run.header for run in runs if run.header), None)
    where = f"At {corner} ({corner_phrase(header)})" if header else f"At {corner}"
    broken = [run for run in runs if run.problems or run.figure_problems]
    sentences = []
    if broken:
        names = ", ".join(f"`{run.bench}` ({(run.problems or list(run.figure_problems.values()))[0]})"
                          for run in broken)
        sentences.append(f"{where}, these runs failed: {names}.")
    else:
        sentences.append(f"{where}, every bench ran to its end.")
    judged = [v for v in verdicts if v.status != "failed"]
    failed = [v for v in verdicts if v.status == "failed"]
    met = sum(v.status == "met" for v in judged)
    sentences.append(f"{met} of {len(verdicts)} judged figures met their budgets"
                     + (f" and {len(failed)} could not be judged." if failed else "."))
    for bench in BENCHES:
        misses = [v for v in judged if v.rule.bench == bench.name and v.status == "missed"]
        if misses:
            sentences.append(miss_sentence(bench.name, misses))
    for bench, figure, nominal, unit, what in NOMINALS:
        run = next((r for r in runs if r.bench == bench and not r.problems), None)
        value = run.figures.get(figure) if run else None
        if value is not None and not 1 / NOMINAL_RATIO <= value / nominal <= NOMINAL_RATIO:
            sentences.append(f"Without a verdict, `{figure}` was {format_value(value)} {unit}, "
                             f"{value / nominal:.2g} times its nominal {nominal:g} {unit} ({what}).")
    for bench in BENCHES:
        lost = [v for v in failed if v.rule.bench == bench.name and v.rule.measurement
                and not any(run.problems for run in runs if run.bench == bench.name)]
        for verdict in lost:
            sentences.append(f"`{bench.name}` counted failed measurements ({verdict.reason}), "
                             "so its figures at this corner are not to be trusted.")
    return " ".join(sentences)


def write_document(path, runs, corners, commit, dirty, seconds):
    verdicts = {}
    for run in runs:
        rules = [rule for rule in RULES if rule.bench == run.bench]
        verdicts[run.bench, run.corner] = judge(rules, run.corner, run.figures,
                                                run.figure_problems, run.problems)
    cpu_minutes = sum(run.cpu_s for run in runs) / 60
    tree = "with uncommitted changes under cells/ or benches/" if dirty else "with a clean tree"
    lines = [
        "# Crossing corners",
        "",
        "*Generated by `harness/crossings.py` (`make crossings`). Edit the generator, not this file.*",
        "",
        "The generator is signed off at tt, ss_hot and ff_cold. Before the corners count as closed, "
        "each block's shortest bench also runs once at the crossings that the specification's ranges "
        "allow: slow process cold, fast process hot at low supply, and passives against transistors. "
        "Every figure below is from the schematic (the hand-written cells on the kit's predictive "
        "models), each from one run of `harness/run_block.sh` outside CI. The benches draw no mismatch, "
        "so every figure is systematic.",
        "",
        "| Corner | Process | Supply | Temperature | rscale, cscale |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        header = next((run.header for run in runs if run.corner == corner and run.header), None)
        if header:
            lines.append(f"| {corner} | {header['process']} | {header['vdd']:g} V | {header['temp']:g} °C | "
                         f"{header['rscale']:g}, {header['cscale']:g} |")
        else:
            lines.append(f"| {corner} | no header written | | | |")

    lines += [
        "",
        "## Runs",
        "",
        f"The {len(runs)} runs were made on commit {commit} {tree}, {WORKERS} at a time with one "
        f"thread each, and took {cpu_minutes:.1f} CPU minutes in all ({seconds / 60:.1f} minutes "
        "of wall time). Each entry gives the run's CPU minutes, and each run folder is "
        "`build/crossings/BENCH_CORNER`.",
        "",
        "| Bench | Blocks | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    for bench in BENCHES:
        row = [f"`{bench.name}`", bench.blocks]
        for corner in corners:
            run = next((r for r in runs if r.bench == bench.name and r.corner == corner), None)
            if run is None:
                row.append("not run")
            elif run.problems or run.figure_problems:
                row.append(f"{run.cpu_s / 60:.2f} (failed)")
            else:
                row.append(f"{run.cpu_s / 60:.2f}")
        lines.append("| " + " | ".join(row) + " |")

    lines += ["", "## What each crossing showed", ""]
    for corner in corners:
        corner_runs = [run for run in runs if run.corner == corner]
        corner_verdicts = [v for (bench, c), vs in verdicts.items() if c == corner for v in vs]
        lines += [corner_summary(corner, corner_runs, corner_verdicts), ""]

    lines += [
        "## Judged figures",
        "",
        "Each judged figure is held to its block's budget in the architecture or to the specification "
        "row that its bench speaks to. A missed figure is in bold. A figure that was not printed, could "
        "not be read, or comes from a run that did not finish is failed.",
        "",
        "| Bench | Figure | Budget | From | " + " | ".join(corners) + " |",
        "|---|---|---|---|" + "---|" * len(corners),
    ]
    for rule in RULES:
        row = [f"`{rule.bench}`", f"`{rule.figure}`", rule.budget(), f"{rule.source} ({rule.cite})"]
        for corner in corners:
            verdict = next((v for v in verdicts.get((rule.bench, corner), []) if v.rule is rule), None)
            row.append(cell(verdict) if verdict else "not run")
        lines.append("| " + " | ".join(row) + " |")

    lines += [
        "",
        "## Figures without a budget",
        "",
        "These are printed without a verdict: per-code delays and steps, figures whose budget is set at "
        "tt alone (the ibuf delay), a nominal size with no tolerance (the comparator's 1 mV trim step), "
        "and the comparator's offset without mismatch. A figure that could not be read is marked failed.",
        "",
    ]
    judged = {(rule.bench, rule.figure) for rule in RULES}
    for bench in BENCHES:
        names = []
        for run in runs:
            if run.bench == bench.name:
                names += [n for n in list(run.figures) + list(run.figure_problems) if n not in names]
        names = [n for n in names if (bench.name, n) not in judged]
        if not names:
            continue
        lines += [f"`{bench.name}` ({bench.blocks}):", "",
                  "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for name in names:
            row = [f"`{name}`"]
            for corner in corners:
                run = next((r for r in runs if r.bench == bench.name and r.corner == corner), None)
                if run is None:
                    row.append("not run")
                elif name in run.figure_problems:
                    row.append(f"failed: {run.figure_problems[name]}")
                elif name in run.figures:
                    row.append(format_value(run.figures[name]))
                else:
                    row.append("not printed")
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")

    lines += [
        "## Not run here",
        "",
        "`benches/chop.sp`, the QEC detector's trip points in both exchange states behind the comparator, "
        "is a longer bench of the same blocks as `benches/qec_det.sp` and was not run. Neither were the "
        "three signed-off corners, whose block figures are in the README.",
        "",
    ]
    path.write_text("\n".join(lines))
    return [v for vs in verdicts.values() for v in vs]


def save_runs(build, runs, commit, dirty, seconds):
    record = {"commit": commit, "dirty": dirty, "seconds": seconds,
              "runs": [{"bench": run.bench, "corner": run.corner, "returncode": run.returncode,
                        "cpu_s": run.cpu_s, "wall_s": run.wall_s, "stderr": run.stderr} for run in runs]}
    (build / "runs.json").write_text(json.dumps(record, indent=1))


def load_runs(build, benches):
    path = build / "runs.json"
    if not path.exists():
        raise CrossingError(f"{path}: no record of a crossing run to write the document from")
    record = json.loads(path.read_text())
    prefixes = {bench.name: bench.prefixes for bench in benches}
    runs = [read_run(Run(item["bench"], item["corner"], item["returncode"], item["cpu_s"], item["wall_s"],
                         build / f"{item['bench']}_{item['corner']}", stderr=item["stderr"]),
                     prefixes[item["bench"]])
            for item in record["runs"] if item["bench"] in prefixes]
    return runs, record["commit"], record["dirty"], record["seconds"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "crossings.md")
    parser.add_argument("--bench", action="append", choices=[bench.name for bench in BENCHES],
                        help="run only this bench (repeatable), while debugging a deck")
    parser.add_argument("--from-runs", action="store_true",
                        help="write the document again from the last run's folders, without simulating")
    args = parser.parse_args(argv)
    benches = [bench for bench in BENCHES if not args.bench or bench.name in args.bench]

    if args.from_runs:
        runs, commit, dirty, seconds = load_runs(args.build, benches)
    else:
        commit = git("rev-parse", "--short=12", "HEAD")
        dirty = bool(git("status", "--porcelain", "--", "cells", "benches"))
        shutil.rmtree(args.build, ignore_errors=True)
        args.build.mkdir(parents=True)
        started = time.monotonic()
        runs = run_all(args.build, benches, CORNERS)
        seconds = time.monotonic() - started
        save_runs(args.build, runs, commit, dirty, seconds)
    verdicts = write_document(args.doc, runs, CORNERS, commit, dirty, seconds)

    cpu_minutes = sum(run.cpu_s for run in runs) / 60
    counts = {status: sum(v.status == status for v in verdicts) for status in ("met", "missed", "failed")}
    broken = [run for run in runs if run.problems or run.figure_problems]
    print(f"crossings: {counts['met']} met, {counts['missed']} missed, {counts['failed']} failed, "
          f"{len(broken)} runs failed, {cpu_minutes:.1f} CPU minutes, written to {args.doc}")
    return 1 if broken or counts["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
