#!/usr/bin/env python3
"""Bench flow: the logic through the kit's stock OpenROAD flow (flow/run.sh), then the routed
design timed at the slow and fast corners, one corner a session.

Run from the project root as `python3 -m harness.flow`; work goes to $SIGNOFF_DIR.
"""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

# The flow took about 6 CPU minutes and as many wall minutes on one thread, and
# each timing session a few seconds, so these only catch a hung tool.
FLOW_TIMEOUT = 3600
STA_TIMEOUT = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# report parsing

def route_violations(log, drc_report):
    """Violations left by detailed routing: the last count in its log, which must
    match the entries of its DRC report."""
    counts = re.findall(r"Number of violations = (.*)$", log, re.MULTILINE)
    if not counts:
        raise FlowError("detailed routing log has no violation count")
    match = re.fullmatch(r"(\d+)\.", counts[-1].strip())
    if not match:
        raise FlowError(f"unreadable violation count: {counts[-1]!r}")
    count = int(match.group(1))
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"routing log counts {count} violations and its DRC report lists {listed}")
    return count


def section(report, name):
    """The lines of one '== name' section of flow/sta.tcl's output."""
    match = re.search(rf"^== {re.escape(name)}\n(.*?)(?=^== |\Z)", report, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"timing report has no section '{name}'")
    return match.group(1)


def worst_slack(report, kind):
    """Worst setup (kind 'max') or hold ('min') slack in ps from report_worst_slack."""
    lines = [line for line in section(report, "slack").splitlines() if line.startswith(f"worst slack {kind}")]
    if len(lines) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(lines)}")
    match = re.fullmatch(rf"worst slack {kind} ({NUMBER})", lines[0].strip())
    if not match:
        raise FlowError(f"unreadable slack line: {lines[0]!r}")
    slack = float(match.group(1))
    if abs(slack) >= 1e29:
        raise FlowError(f"no constrained {kind} path (slack {slack:g})")
    return slack


def clock_periods(report):
    """Period in ps of each clock in report_clock_properties."""
    periods = {}
    for line in section(report, "clocks").splitlines():
        fields = line.split()
        if not fields or fields[0] == "Clock" or set(line.strip()) <= {"-"}:
            continue
        if len(fields) < 4 or not all(re.fullmatch(NUMBER, field) for field in fields[1:4]):
            raise FlowError(f"unreadable clock line: {line!r}")
        periods[fields[0]] = float(fields[1])
    if not periods:
        raise FlowError("clock report lists no clock")
    return periods


def derate_pct(sdc):
    """Smallest early and late derate in % from write_sdc's set_timing_derate lines.

    A delay kind (cell or net) or a side (early or late) that has no derate
    counts as 0 %.
    """
    derates = {}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        value = words[-1]
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"unreadable derate line: {line!r}")
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words]
        if len(sides) != 1:
            raise FlowError(f"derate line names no single side: {line!r}")
        if "-cell_check" in words or "-data" in words or "-clock" in words:
            raise FlowError(f"derate line covers part of the paths only: {line!r}")
        factor = float(value)
        for kind in kinds or ("cell_delay", "net_delay"):
            margin = 1.0 - factor if sides[0] == "early" else factor - 1.0
            key = (sides[0], kind)
            derates[key] = min(derates.get(key, margin), margin)
    needed = [(side, kind) for side in ("early", "late") for kind in ("cell_delay", "net_delay")]
    return 100.0 * min(derates.get(key, 0.0) for key in needed)


def check_setup_clean(report):
    """check_setup may list only the two clock outputs, which nothing inside captures."""
    lines = section(report, "check_setup").strip().splitlines()
    allowed = {"ctl_clk", "cmp_clk"}
    index = 0
    while index < len(lines):
        match = re.fullmatch(r"Warning: There (?:is|are) (\d+) unconstrained endpoints?\.", lines[index].strip())
        if not match:
            raise FlowError("check_setup reports: " + lines[index].strip())
        count = int(match.group(1))
        names = [line.strip() for line in lines[index + 1:index + 1 + count]]
        if len(names) != count or not set(names) <= allowed:
            raise FlowError("unconstrained endpoints: " + " ".join(names))
        index += 1 + count


# runs

def flow_variables(names, work):
    """Variables of the flow's configuration, as its Makefile expands them, from one make run."""
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", *(f"print-{name}" for name in names)]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=120)
    values = {}
    for name in names:
        match = re.search(rf"^{name}: (.*)$", done.stdout, re.MULTILINE)
        if done.returncode or not match or not match.group(1).split():
            raise FlowError(f"flow variable {name} not found:\n{done.stdout}{done.stderr}")
        values[name] = match.group(1).split()
    return values


def time_corner(corner, work, results, libs):
    out = work / f"sta_{corner}"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir()
    env = dict(os.environ, STA_LIBS=" ".join(libs), STA_RESULTS=str(results), STA_OUT=str(out))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], cwd=out, env=env,
                          capture_output=True, text=True, timeout=STA_TIMEOUT)
    log = done.stdout + done.stderr
    (out / "sta.log").write_text(log)
    if done.returncode or "== end" not in log:
        raise FlowError(f"timing at {corner} failed (exit {done.returncode}), see {out / 'sta.log'}")
    sdc = out / "constraints.sdc"
    if not sdc.is_file():
        raise FlowError(f"timer wrote no constraints at {corner}")
    return log, sdc.read_text()


def measure(work):
    flow_dir = work / "flow"
    results = flow_dir / "results" / "asap7" / "quadclk_ctl" / "base"
    logs = flow_dir / "logs" / "asap7" / "quadclk_ctl" / "base"

    # the final report and constraints, without the GDS
    targets = [str(logs / "6_report.log"), str(results / "6_final.sdc")]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run([str(FLOW / "run.sh"), str(flow_dir), *targets], stdout=log,
                              stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT)
    if done.returncode:
        raise FlowError(f"flow/run.sh failed (exit {done.returncode}), see {work / 'flow.log'}")

    route_log = logs / "5_2_route.log"
    drc_report = flow_dir / "reports" / "asap7" / "quadclk_ctl" / "base" / "5_route_drc.rpt"
    for path in (route_log, drc_report):
        if not path.is_file():
            raise FlowError(f"no {path.name} from the flow")
    figures = {"route_violations": route_violations(route_log.read_text(), drc_report.read_text())}

    libs = flow_variables(list(CORNERS.values()), work)
    setup, hold, periods, derates = [], [], [], []
    for corner, variable in CORNERS.items():
        report, sdc = time_corner(corner, work, results, libs[variable])
        check_setup_clean(report)
        setup.append(worst_slack(report, "max"))
        hold.append(worst_slack(report, "min"))
        periods.append(clock_periods(report))
        derates.append(derate_pct(sdc))
        print(f"{corner}: setup {setup[-1]:.2f} ps, hold {hold[-1]:.2f} ps")
        print(section(report, "setup paths").strip())
        print(section(report, "hold paths").strip())

    for name in ("clk_div8", "ctl_clk"):
        values = {clocks.get(name) for clocks in periods}
        if None in values or len(values) != 1:
            raise FlowError(f"clock {name} is missing or differs between corners: {values}")
    figures["setup_slack_ps"] = min(setup)
    figures["hold_slack_ps"] = min(hold)
    figures["ctl_period_ps"] = periods[0]["ctl_clk"]
    figures["div8_period_ps"] = periods[0]["clk_div8"]
    figures["derate_pct"] = min(derates)
    return figures


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if not os.environ.get("FLOW_HOME"):
        print("FLOW_HOME is not set", file=sys.stderr)
        return 2
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures = measure(work)
        code = 0
    except (FlowError, subprocess.TimeoutExpired, OSError) as error:
        print(f"bench flow failed: {error}", file=sys.stderr)
        figures, code = {}, 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"cpu_seconds = {cpu:.2f}")
    return code


if __name__ == "__main__":
    sys.exit(main())
