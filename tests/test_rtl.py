"""Checks of the control logic: the logic and reset benches, lint, synthesis and co-simulation."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "cases"
WRAPPER = ROOT / "benches" / "loop_cosim.sv"

# Checks printed by the logic bench, in its order
CONVERGE = ("lock", "hold", "dcc_code", "qec_code", "band", "band_width", "measure_held")
CHECKS = [f"dr1_{group}{k}_{item}" for group in ("fast", "slow") for k in range(8)
          for item in CONVERGE]
CHECKS += [f"offset_{item}" for item in CONVERGE]
CHECKS += [f"dr7_{sign}{chop}_{item}" for sign in ("pos", "neg") for chop in (0, 1)
           for item in CONVERGE + ("restart", "relock", "band_after", "measure_held_after")]
CHECKS += ["cal_fail_dcc_cmp_cal_fail", "cal_fail_dcc_cmp_hold", "cal_fail_qec_det_cal_fail",
           "cal_fail_qec_det_hold", "cal_fail_dcc_range_cal_fail", "cal_fail_dcc_range_hold",
           "cal_fail_dcc_range_dcc_code"]
CHECKS += [f"track_{item}" for item in CONVERGE + (
    "lol_on_run", "status_read", "lol_clear", "relock", "freeze", "unfreeze", "force",
    "force_release", "restart", "restart_relock", "delta_register")]
CHECKS += [f"step{k}_{item}" for k in range(8) for item in CONVERGE]
CHECKS += [f"drift_{item}" for item in CONVERGE + (
    "refresh_first", "unseen", "refresh", "refreshed_band", "refresh_frozen", "refresh_thawed",
    "refresh_limit_lol")]
CHECKS += [f"run_{item}" for item in CONVERGE + ("qec_slow", "dcc_slow", "qec_run7",
                                                  "qec_run8_lol")]
CHECKS += ["refresh_min"]
CHECKS += [f"dcc_drift_{item}" for item in CONVERGE + ("dcc_moved", "no_lol", "residue")]
CHECKS += [f"band_{label}{k}_{item}" for label in ("half", "double") for k in range(4)
           for item in CONVERGE]
TRACKED = ("settled", "no_lol", "codes")
CHECKS += [f"rescale{k}_{item}" for k in range(8) for item in CONVERGE + TRACKED]
CHECKS += [f"narrow_{item}" for item in CONVERGE + TRACKED + ("widened",) + tuple(
    f"back_{item}" for item in TRACKED + ("narrowed",))]
CHECKS += [f"{name}_{item}" for name in ("rate0", "rate1", "supply_up", "supply_down")
           for item in CONVERGE + TRACKED]
CHECKS += [f"hunt_{item}" for item in CONVERGE + ("lol",)]
CHECKS += [f"{name}_{item}" for name in ("force_dcc", "force_qec", "freeze_qec",
                                         "force_dcc_weigh", "freeze_qec_weigh")
           for item in ("held", "release") + CONVERGE]
CHECKS += [f"noise_{item}" for item in CONVERGE]
CHECKS += ["pair_alignment", "steering_buses", "model_assertions"]
CONVERGE_RUNS = 61
KNOWN_FAILURES = {}


def run(command, cwd, timeout=120, env=None):
    # abc inside yosys stalls when TMPDIR is long
    env = {**os.environ, "TMPDIR": "/tmp", **(env or {})}
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                            env=env)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def logic_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    code, log = run([sys.executable, "-m", "harness.logic", "logic"], ROOT,
                    timeout=300, env={"SIGNOFF_DIR": str(folder)})
    assert code == 0, log
    return log


def test_compiles_clean(tmp_path):
    code, log = run(["iverilog", "-g2012", "-o", "ctl.vvp", *map(str, RTL)], tmp_path)
    assert code == 0, log
    assert "sorry" not in log.lower() and "warning" not in log.lower(), log


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(reason=KNOWN_FAILURES[name], strict=True))
    if name in KNOWN_FAILURES else name for name in CHECKS])
def test_logic_check(logic_bench, name):
    found = re.findall(rf"^check {name} (PASS|FAIL)(.*)$", logic_bench, re.M)
    assert len(found) == 1, f"check {name} missing from the bench output"
    assert found[0][0] == "PASS", found[0][1]


def test_logic_lists_every_check(logic_bench):
    printed = re.findall(r"^check (\S+) ", logic_bench, re.M)
    assert printed == CHECKS
    failures = int(re.search(r"^failures = (\d+)$", logic_bench, re.M).group(1))
    assert failures == len(KNOWN_FAILURES)


def test_convergence_within_2000_cycles(logic_bench):
    results = re.findall(r"^result (\S+) cycles_to_lock = (\d+)", logic_bench, re.M)
    assert len(results) == CONVERGE_RUNS
    converged = [int(n) for name, n in results if f"{name}_lock" not in KNOWN_FAILURES]
    assert max(converged) < 2000


def test_logic_cpu_time(logic_bench):
    cpu = float(re.search(r"^cpu_seconds = ([\d.]+)$", logic_bench, re.M).group(1))
    assert 0 < cpu < 60


def test_reset_bench(tmp_path):
    code, log = run([sys.executable, "-m", "harness.logic", "reset"], ROOT,
                    env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, log
    assert re.search(r"^unknown_outputs = 0$", log, re.M), log
    for name in ("at_assert", "in_reset", "after_release", "at_reassert"):
        assert re.search(rf"^unknown_{name} = 0$", log, re.M), log
    assert int(re.search(r"^samples = (\d+)$", log, re.M).group(1)) > 100
    assert re.search(r"^cpu_seconds = [\d.]+$", log, re.M)


def test_reset_bench_fails_on_compile_error(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT))
    from harness import logic
    (tmp_path / "rtl").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "rtl" / "broken.sv").write_text("module broken (\n")
    shutil.copy(ROOT / "benches" / "reset_test.sv", tmp_path / "benches")
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    folder = tmp_path / "run"
    folder.mkdir()
    assert logic.reset_bench(folder) != 0


def test_refresh_leaves_locked_low(tmp_path):
    """A DCC whose code weighs 2.5 times what calibration found hunts even with its band
    widened, which raises lol, and locked stays low through the refreshes that hold its code."""
    code, log = run(["iverilog", "-g2012", "-s", "refresh_lock_tb", "-o", "tb.vvp", *map(str, RTL),
                     str(CASES / "refresh_lock_tb.sv")], tmp_path)
    assert code == 0, log
    code, log = run(["vvp", "-n", "tb.vvp"], tmp_path)
    assert code == 0 and re.search(r"^done$", log, re.M), log
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", log, re.M)}
    assert figures["locked_at"] < 2000, log
    assert figures["lol"] == 1 and figures["dcc_widened"] == 1, log
    # three refreshes, each longer than the 16 cycles that raise locked
    assert figures["refresh_cycles"] >= 3 * 17, log
    assert figures["dcc_changes"] > 20, log
    assert figures["refresh_rises"] == 0 and figures["locked_cycles"] == 0, log


def test_verilator_lint(tmp_path):
    code, log = run(["verilator", "--lint-only", "-Wall", "--top-module", "quadclk_ctl",
                     *map(str, RTL)], tmp_path)
    assert code == 0, log


def test_yosys_synthesis(tmp_path):
    script = f"read_slang {' '.join(map(str, RTL))}; synth -top quadclk_ctl; stat"
    code, log = run(["yosys", "-q", "-p", script, "-l", "yosys.log"], tmp_path)
    assert code == 0, log
    text = (tmp_path / "yosys.log").read_text()
    assert "$_DFF" in text and "quadclk_ctl" in text


def compile_wrapper(folder):
    code, log = run(["iverilog", "-g2012", "-s", "loop_cosim", "-o", "loop_cosim.vvp",
                     *map(str, RTL), str(WRAPPER)], folder)
    assert code == 0, log
    assert "sorry" not in log.lower(), log


def read_log(folder):
    lines = (folder / "ctl_log.txt").read_text().splitlines()
    assert lines[0].split() == ["time_ps", "dcc_code", "qec_code", "dcc_trim", "qec_trim", "chop",
                                "dcc_dec", "qec_dec", "locked", "lol", "cal_fail", "state"]
    return np.array([[int(x) for x in line.split()] for line in lines[1:]])


@pytest.mark.parametrize("reset", ["pulse", "tied_high"])
def test_cosim_preset_and_port_order(tmp_path, reset):
    """ngspice runs the wrapper in d_cosim; its output nodes must match the log bit for bit."""
    assert shutil.which("ngspice"), "ngspice is needed for the co-simulation check"
    compile_wrapper(tmp_path)
    deck = (CASES / "rtl_cosim.cir").read_text()
    if reset == "tied_high":
        deck, count = re.subn(r"^vrst rst_n 0 .*$", "vrst rst_n 0 0.7", deck, flags=re.M)
        assert count == 1
    (tmp_path / "rtl_cosim.cir").write_text(deck)
    (tmp_path / "preset.txt").write_text("# preset of the probe\ndcc_code 5\nqec_code -3\n"
                                         "dcc_trim 2\nqec_trim -7\n")
    code, log = run(["ngspice", "-b", "rtl_cosim.cir"], tmp_path, timeout=300)
    assert code == 0 and "error" not in log.lower(), log
    assert "preset dcc_code 5 qec_code -3 dcc_trim 2 qec_trim -7" in log

    rows = read_log(tmp_path)
    assert len(rows) == 40
    assert np.all(np.diff(rows[:, 0]) > 9990) and np.all(np.diff(rows[:, 0]) < 10010)
    # preset held through reset, in tracking, trims at their preset plus delta
    assert list(rows[0, 1:5]) == [5, -3, 4, -5] and rows[0, 11] == 5
    # dcc_dec high steps the DCC down, the QEC pairs agree down, a step every four
    # rows, lol after 8 steps
    assert rows[-1, 1] == -4 and rows[-1, 2] == -12 and rows[-1, 9] == 1
    assert list(rows[:, 1]) == [5] * 5 + [k for k in range(4, -4, -1) for _ in range(4)] + [-4] * 3

    deck = (tmp_path / "rtl_cosim.cir").read_text().replace("\n+", " ")
    names = re.search(r"^adac \[[^\]]*\] \[([^\]]*)\]", deck, re.M).group(1).split()
    assert len(names) == 48
    raw = np.loadtxt(tmp_path / "outputs.txt")
    time = raw[:, 0]
    level = {name[2:]: raw[:, 2 * i + 1] > 0.35 for i, name in enumerate(names)}

    def bus(prefix, width, index, signed=False):
        value = sum(int(level[f"{prefix}{bit}"][index]) << bit for bit in range(width))
        return value - (1 << width) if signed and value >> (width - 1) else value

    for number, row in enumerate(rows):
        index = np.searchsorted(time, row[0] * 1e-12 + 200e-12)
        seen = [bus("dcc_fall_b", 6, index) - bus("dcc_rise_b", 6, index),
                bus("qec_q_b", 6, index) - bus("qec_i_b", 6, index),
                bus("dcc_trim", 7, index, True), bus("qec_trim", 7, index, True),
                int(level["chop"][index]), int(level["locked"][index]),
                int(level["lol"][index]), int(level["cal_fail"][index]),
                int(level["ctl_clk"][index]), int(level["cmp_clk"][index]),
                int(level["settled"][index]), int(level["load"][index])]
        # the codes move in every pair here, so settled rises only after row 20, and
        # load is high in the row of each change
        moved = number >= 1 and bool(np.any(rows[number, 1:3] != rows[number - 1, 1:3]))
        assert seen == [*row[1:6], *row[8:11], 1, 0, int(number > 20), int(moved)], \
            f"at {row[0]} ps"


def test_settled_after_a_held_pair(tmp_path):
    """DCC pairs that disagree and a constant QEC decision hold both codes from the preset,
    so settled rises at the falling ctl_clk after row 5, where the first pair after the
    release at row 1 has been read, with the log written up to row 5."""
    compile_wrapper(tmp_path)
    deck = (CASES / "rtl_cosim.cir").read_text()
    edits = [(r"^vdcc dcc_dec 0 0\.7$", "vqec qec_low 0 0"),
             (r"^aadc \[clk_div8 rst_n dcc_dec\] \[d_clk_div8 d_rst_n d_dcc_dec\] adc1$",
              "aadc [clk_div8 rst_n qec_low] [d_clk_div8 d_rst_n d_qec_dec] adc1"),
             (r"^aqdec d_chop d_qec_dec inv1$", "adcc d_chop d_dcc_dec inv1"),
             (r"^tran 10p 400n$", "tran 10p 80n")]
    for pattern, text in edits:
        deck, count = re.subn(pattern, text, deck, flags=re.M)
        assert count == 1, pattern
    (tmp_path / "rtl_cosim.cir").write_text(deck)
    (tmp_path / "preset.txt").write_text("dcc_code 5\nqec_code -3\ndcc_trim 2\nqec_trim -7\n")
    code, log = run(["ngspice", "-b", "rtl_cosim.cir"], tmp_path, timeout=300)
    assert code == 0 and "error" not in log.lower(), log

    rows = read_log(tmp_path)
    assert len(rows) >= 6
    assert np.all(rows[:, 1] == 5) and np.all(rows[:, 2] == -3)
    raw = np.loadtxt(tmp_path / "outputs.txt")
    settled = raw[:, -1] > 0.35
    rise = raw[np.argmax(settled), 0]
    assert settled.any() and not settled[0]
    assert rows[5, 0] * 1e-12 < rise < rows[5, 0] * 1e-12 + 6e-9


def test_wrapper_without_preset_starts_from_reset(tmp_path):
    compile_wrapper(tmp_path)
    shutil.copy(CASES / "rtl_cosim.cir", tmp_path)
    code, log = run(["ngspice", "-b", "rtl_cosim.cir"], tmp_path, timeout=300)
    assert code == 0, log
    assert "loop_cosim: preset" not in log
    rows = read_log(tmp_path)
    # wait, then auto-zero with both trims walking against fixed decisions
    assert list(rows[0, 1:5]) == [0, 0, 0, 0] and rows[0, 11] == 0
    assert rows[-1, 11] == 1 and rows[-1, 3] < -5
