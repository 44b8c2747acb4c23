#!/usr/bin/env python3
"""Logic benches in Icarus: `logic` closes both loops around the block models, `reset` tests reset.

Run from the project root as `python3 -m harness.logic logic|reset`; work goes to $SIGNOFF_DIR.
"""
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from harness import model_run

ROOT = Path(__file__).resolve().parent.parent

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
WORKERS = 2

# Every loop of the testbench is bounded by cycles, and a case takes well under
# a second, so this only catches a hung run.
TIMEOUT = 60


def cases():
    """(name, testbench case, plusargs): the conditions of each run."""
    runs = []

    # DR-1: goals at eight points across one LSB, offsets of both signs, at
    # 6.4 GHz and 4.8 GHz
    for k in range(8):
        runs.append((f"dr1_fast{k}", "converge", {
            "dcc_at": 5.0 + k / 8, "qec_at": -7.0 + k / 8,
            "dcc_cmp_mv": 7.5 if k % 2 else -7.5, "qec_cmp_mv": 6.0 if k % 4 < 2 else -6.0,
            "qec_det_mv": 25.0 if k < 4 else -25.0, "seed": 11 + k}))
    for k in range(8):
        runs.append((f"dr1_slow{k}", "converge", {
            "fin_hz": 4.8e9, "dcc_at": -20.0 + k / 8, "qec_at": 12.0 - k / 8,
            "dcc_cmp_mv": -4.0 if k % 2 else 4.0, "qec_cmp_mv": -3.0 if k % 4 < 2 else 3.0,
            "qec_det_mv": -12.0 if k < 4 else 12.0, "seed": 21 + k}))

    # offsets near the ends of the trim range (totals 55, -30 and -28 mV with the file's own)
    runs.append(("offset", "converge", {
        "dcc_at": 30.3, "qec_at": 40.6, "dcc_cmp_mv": 52.0, "qec_cmp_mv": -26.0,
        "qec_det_mv": -26.0, "seed": 31}))

    # DR-7: calibration restarted in either chop state, with +-10 mV of QEC offset
    for sign in (1, -1):
        for chop in (0, 1):
            label = "pos" if sign > 0 else "neg"
            runs.append((f"dr7_{label}{chop}", "restart_chop", {
                "dcc_at": 0.4, "qec_at": 0.7 * sign, "qec_det_mv": 2.0 + 10.0 * sign,
                "qec_cmp_mv": 4.0, "chop_at": chop, "seed": 41 + 2 * chop + (sign > 0)}))

    # calibrations that cannot succeed
    runs.append(("cal_fail_dcc_cmp", "cal_fail", {"dcc_cmp_mv": 80.0, "seed": 51}))
    runs.append(("cal_fail_qec_det", "cal_fail", {"qec_det_mv": -75.0, "seed": 52}))
    runs.append(("cal_fail_dcc_range", "cal_fail", {"dcc_at": 70.0, "expect_dcc": 63,
                                                    "seed": 53}))

    # freeze, force, restart, lol and the register port
    runs.append(("track", "registers", {
        "dcc_at": 0.4, "qec_at": 0.3, "dcc_cmp_mv": -1.0, "qec_cmp_mv": 2.0,
        "qec_det_mv": 7.0, "seed": 61}))

    # C-2: QEC goals across one code step, with offsets both sides
    for k in range(8):
        runs.append((f"step{k}", "step", {
            "dcc_at": 2.0, "qec_at": 3.0 + k / 8, "dcc_cmp_mv": -2.7, "qec_cmp_mv": 4.3,
            "qec_det_mv": 8.2 if k % 2 else -4.2, "seed": 71 + k}))

    # C-1, C-5, refresh timing and L-5
    runs.append(("drift", "drift", {
        "dcc_at": 1.2, "qec_at": -2.6, "dcc_cmp_mv": -4.5, "qec_cmp_mv": 6.3,
        "qec_det_mv": 9.4, "seed": 81}))
    runs.append(("run", "run", {
        "dcc_at": -2.3, "qec_at": 1.4, "dcc_cmp_mv": -2.0, "qec_cmp_mv": 2.0,
        "qec_det_mv": 5.6, "seed": 82}))
    runs.append(("refresh_min", "refresh_min", {
        "dcc_at": 0.6, "qec_at": -1.2, "dcc_cmp_mv": -2.3, "qec_cmp_mv": 5.3,
        "qec_det_mv": -2.2, "seed": 83}))
    runs.append(("dcc_drift", "dcc_drift", {"dcc_at": 1.3, "qec_at": -0.6, "seed": 84}))

    # M-2: both comparators' trim steps halved and doubled, with goals across
    # one code, where each band must still hold a code and stay near its fraction
    for label, scale in (("half", 0.5), ("double", 2.0)):
        for k in range(4):
            runs.append((f"band_{label}{k}", "converge", {
                "dcc_step_scale": scale, "qec_step_scale": scale,
                "dcc_at": -1.4 + k / 4, "qec_at": 2.0 + k / 4,
                "dcc_cmp_mv": 3.1, "qec_cmp_mv": -4.4 if k % 2 else 4.4,
                "qec_det_mv": 6.0 if k < 2 else -6.0, "seed": 101 + k + (10 if scale > 1 else 0)}))

    # T-1: a code's signal grown since calibration, by temperature (trim steps
    # 1.7x and LSBs 0.77x through calibration, then restored), by the rate and
    # by the supply, with goals across one code after the move and offsets of
    # both signs, and a band that widens and narrows again
    for k in range(8):
        runs.append((f"rescale{k}", "rescale", {
            "dcc_at": 1.3, "qec_at": -2.2, "dcc_frac": k / 8, "qec_frac": k / 8,
            "dcc_cmp_mv": 2.0 if k % 2 else -5.0, "qec_cmp_mv": 5.0 if k % 4 < 2 else -1.0,
            "qec_det_mv": 5.0 if k < 4 else 0.0, "seed": 121 + k}))
    runs.append(("narrow", "narrow", {
        "dcc_at": -0.8, "qec_at": 1.7, "dcc_frac": 0.5, "qec_frac": 0.5, "dcc_cmp_mv": 2.5,
        "qec_cmp_mv": -3.0, "qec_det_mv": 4.0, "seed": 129}))
    for k in range(2):
        runs.append((f"rate{k}", "rate", {
            "fin_hz": 4.8e9, "dcc_at": -1.6, "qec_at": 2.3, "dcc_frac": 0.5 - k / 4,
            "qec_frac": 0.5 + k / 4, "dcc_cmp_mv": 1.5, "qec_cmp_mv": -2.5 if k else 2.5,
            "qec_det_mv": 3.0, "seed": 131 + k}))
    for label, ratio in (("up", 1.05), ("down", 0.95)):
        runs.append((f"supply_{label}", "supply", {
            "vdd_ratio": ratio, "dcc_at": 0.7, "qec_at": -1.4, "dcc_frac": 0.5, "qec_frac": 0.5,
            "dcc_cmp_mv": -2.5, "qec_cmp_mv": 3.5, "qec_det_mv": -4.0,
            "seed": 135 + (ratio > 1)}))

    # T-2: bands that cannot hold a code even widened raise lol
    runs.append(("hunt", "hunt", {
        "dcc_at": 0.3, "qec_at": -0.4, "dcc_frac": 0.5, "qec_frac": 0.5, "dcc_cmp_mv": -3.0, "qec_cmp_mv": 4.0,
        "qec_det_mv": 2.0, "seed": 141}))

    # T-3: a loop forced or frozen from reset, or in its weighing pass, goes on
    # from its code once released
    runs.append(("force_dcc", "hold_from_reset", {
        "mode": "force_dcc", "code": 2, "dcc_at": -3.4, "qec_at": 1.6, "seed": 151}))
    runs.append(("force_qec", "hold_from_reset", {
        "mode": "force_qec", "code": -3, "dcc_at": 0.8, "qec_at": 2.6, "seed": 152}))
    runs.append(("freeze_qec", "hold_from_reset", {
        "mode": "freeze_qec", "dcc_at": -0.9, "qec_at": -4.3, "seed": 153}))
    runs.append(("force_dcc_weigh", "hold_in_weighing", {
        "mode": "force_dcc", "code": -2, "dcc_at": 1.4, "qec_at": -0.7, "seed": 154}))
    runs.append(("freeze_qec_weigh", "hold_in_weighing", {
        "mode": "freeze_qec", "dcc_at": 0.6, "qec_at": 2.8, "seed": 155}))

    # Every case above runs with deterministic comparators, as DR-1 states
    # the problem. This one keeps the file's comparator noise.
    for _, _, plusargs in runs:
        plusargs["cmp_noise_mv"] = 0.0
    runs.append(("noise", "converge", {
        "dcc_at": -3.3, "qec_at": 4.4, "qec_cmp_mv": 5.0, "qec_det_mv": -7.0, "seed": 91}))
    return runs


def run_case(folder, name, test, plusargs):
    args = {"params": PARAMS, "case": test, "name": name, **plusargs}
    command = ["vvp", "-n", "logic_tb.vvp"] + [f"+{k}={v}" for k, v in args.items()]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        partial = error.stdout or b""
        if isinstance(partial, bytes):
            partial = partial.decode(errors="replace")
        return None, f"{partial}\ntimed out after {TIMEOUT} s"
    return result.returncode, result.stdout + result.stderr


def logic_bench(folder):
    model_run.compile_model(folder, top="logic_tb", top_files=[ROOT / "benches" / "logic_tb.sv"],
                            name="logic_tb.vvp")
    runs = cases()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda run: run_case(folder, *run), runs))

    failures = 0
    totals = {"pair_errors": 0, "bus_errors": 0, "assert_failures": 0}
    for (name, _, _), (code, output) in zip(runs, results):
        (folder / f"{name}.log").write_text(output)
        for line in output.splitlines():
            if line.startswith("check ") or line.startswith("result "):
                print(line)
        failures += len(re.findall(r"^check \S+ FAIL", output, re.M))
        done = re.search(rf"^case_done {name} failures = (\d+)$", output, re.M)
        counts = {key: re.findall(rf"^{key} = (\d+)$", output, re.M) for key in totals}
        if code != 0 or not done or any(len(found) != 1 for found in counts.values()):
            tail = " | ".join(output.strip().splitlines()[-3:])
            print(f"check {name}_run FAIL exit {code}, the run did not finish: {tail}")
            failures += 1
            continue
        for key, found in counts.items():
            totals[key] += int(found[0])

    # steps inside a pair, steering against the code, and the model's own assertions
    for check, key, what in (("pair_alignment", "pair_errors", "steps inside a pair"),
                             ("steering_buses", "bus_errors", "bus errors"),
                             ("model_assertions", "assert_failures", "assertion failures")):
        ok = totals[key] == 0
        print(f"check {check} {'PASS' if ok else 'FAIL'} {totals[key]} {what} in {len(runs)} runs")
        failures += not ok
    print(f"failures = {failures}")
    return 0


def reset_bench(folder):
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    sources.append(str(ROOT / "benches" / "reset_test.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", "reset_test.vvp"]
                            + sources, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        print(f"reset bench: iverilog failed\n{result.stdout}{result.stderr}", file=sys.stderr)
        return 1
    result = subprocess.run(["vvp", "-n", "reset_test.vvp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    (folder / "reset_test.log").write_text(output)
    found = re.findall(r"^unknown_outputs = (\d+)$", output, re.M)
    edges = re.findall(r"^ctl_clk_edges = (\d+)$", output, re.M)
    if result.returncode != 0 or len(found) != 1 or len(edges) != 1:
        print(f"reset bench: the run did not finish (exit {result.returncode})\n{output}",
              file=sys.stderr)
        return 1
    if int(edges[0]) < 8:
        print(f"reset bench: ctl_clk ran {edges[0]} cycles after release", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if re.match(r"^(unknown_\w+|samples|ctl_clk_edges) = ", line):
            print(line)
    return 0


def main(argv):
    benches = {"logic": logic_bench, "reset": reset_bench}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: python3 -m harness.logic logic|reset", file=sys.stderr)
        return 2
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / "bench")
    folder = base / argv[1] if not os.environ.get("SIGNOFF_DIR") else base
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        code = benches[argv[1]](folder)
    except (model_run.ModelError, subprocess.TimeoutExpired, OSError) as error:
        print(f"{argv[1]} bench failed: {error}", file=sys.stderr)
        code = 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"cpu_seconds = {cpu:.2f}")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv))
