"""Runs of the real-number model around the logic in Icarus."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OFFSET_NAMES = ("dcc_cmp", "qec_cmp", "dcc_det", "qec_det")
PRESET_CODES = ("dcc_code", "qec_code", "dcc_trim", "qec_trim")
# written only when given, since the logic has reset values of its own
PRESET_WEIGHTS = ("dcc_weight", "qec_weight")
PRESET_NAMES = PRESET_CODES + PRESET_WEIGHTS + ("dcc_det_mv", "qec_det_mv")


class ModelError(RuntimeError):
    pass


def sources(top_files=()):
    """Model, logic and wrapper sources in compile order (the packages first)."""
    model = ROOT / "model"
    files = [model / "params.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    files += sorted(p for p in model.glob("*.sv") if p.name != "params.sv")
    files += [ROOT / "benches" / "loop_cosim.sv"]
    return [str(p) for p in files] + [str(p) for p in top_files]


def compile_model(folder, top="quadclk_model", top_files=(), name="model.vvp"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", name] + sources(top_files),
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / name).exists():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return folder / name


def run_vvp(folder, plusargs, name="model.vvp", timeout=600):
    """Run a compiled image in folder; return its output. $fatal or a crash raises ModelError."""
    folder = Path(folder)
    if not (folder / name).exists():
        raise ModelError(f"no compiled model {folder / name}")
    command = ["vvp", "-n", name] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "parameter file error" in output:
        tail = "\n".join(output.splitlines()[-12:])
        raise ModelError(f"model run failed (exit {result.returncode}):\n{tail}")
    return output


def figure(output, name):
    found = re.findall(rf"^{name} = (-?\d+)$", output, re.M)
    if len(found) != 1:
        raise ModelError(f"model output has {len(found)} lines '{name} = N'")
    return int(found[0])


def read_table(path):
    """A log with a header row of names: list of dicts, one a row, values as floats."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"no log {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path}: no rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ModelError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append({n: float(v) for n, v in zip(names, fields)})
        except ValueError:
            raise ModelError(f"{path}:{number}: non-numeric field") from None
    return rows


def run_plusargs(params, fin_hz, duty, offsets_mv, seed, q_skew_ps=0.0):
    unknown = set(offsets_mv) - set(OFFSET_NAMES)
    if unknown:
        raise ModelError("unknown offsets: " + ", ".join(sorted(unknown)))
    plusargs = {"params": Path(params).resolve(), "fin_hz": f"{fin_hz:.6e}",
                "duty": f"{duty:.6f}", "seed": int(seed), "q_skew_ps": f"{q_skew_ps:.5f}"}
    for name in OFFSET_NAMES:
        plusargs[f"{name}_mv"] = f"{float(offsets_mv.get(name, 0.0)):.4f}"
    return plusargs


def logs(folder):
    """The wrapper's control log and the model's log, checked to share their rows."""
    control = read_table(Path(folder) / "ctl_log.txt")
    model = read_table(Path(folder) / "model_log.txt")
    if len(control) != len(model):
        raise ModelError(f"ctl_log.txt has {len(control)} rows, model_log.txt {len(model)}")
    for row, (a, b) in enumerate(zip(control, model)):
        if a["time_ps"] != b["time_ps"]:
            raise ModelError(f"row {row}: ctl_log.txt at {a['time_ps']} ps, "
                             f"model_log.txt at {b['time_ps']} ps")
    return control, model


def reset_run(folder, params, fin_hz, duty, offsets_mv, seed, max_cycles):
    """From reset to lock, cal_fail or max_cycles control cycles.

    Returns reset_cycles (the control cycle, counted from the first ctl_clk edge
    after reset, in which locked rises, or None), cal_fail, lol, assert_failures
    and rows.
    """
    folder = Path(folder)
    (folder / "preset.txt").unlink(missing_ok=True)
    plusargs = run_plusargs(params, fin_hz, duty, offsets_mv, seed)
    plusargs.update(max_cycles=int(max_cycles), until_lock=1)
    output = run_vvp(folder, plusargs)
    control, _ = logs(folder)
    locked = [k for k, row in enumerate(control) if row["locked"]]
    return {
        "reset_cycles": locked[0] if locked else None,
        "cal_fail": any(row["cal_fail"] for row in control),
        "lol": any(row["lol"] for row in control),
        "assert_failures": figure(output, "assert_failures"),
        "rows": len(control),
    }


def preset_run(folder, params, fin_hz, preset, cycles, duty=0.5, seed=1, offsets_mv=None,
               q_skew_ps=0.0, noiseless=False):
    """From the wrapper's preset in tracking, one row a control cycle.

    preset holds dcc_code, qec_code, dcc_trim, qec_trim, and dcc_weight and
    qec_weight where the code weights are to be preset (as in preset.txt), and the
    detectors' start voltages dcc_det_mv and qec_det_mv (avp - avn).
    noiseless runs the comparators without the file's input noise, as a
    transient run of the transistors has none.
    Rows are (cycle, dcc_code, qec_code, iq_error_ps); row k is row k of ctl_log.txt.
    """
    return [(k, int(a["dcc_code"]), int(a["qec_code"]), b["iq_error_ps"])
            for k, (a, b) in enumerate(zip(*_preset_logs(folder, params, fin_hz, preset, cycles,
                                                         duty, seed, offsets_mv, q_skew_ps,
                                                         noiseless)))]


def static_signals(folder, params, fin_hz, preset, duty=0.5, q_skew_ps=0.0):
    """What each comparator would read once its detector settles at the preset codes
    (dcc_signal_mv, qec_signal_mv of the model's log), from a run of one control cycle."""
    control, model = _preset_logs(folder, params, fin_hz, preset, 1, duty, 1, None, q_skew_ps, True)
    if (int(control[0]["dcc_code"]), int(control[0]["qec_code"])) != (preset["dcc_code"], preset["qec_code"]):
        raise ModelError("the first row does not hold the preset codes")
    return model[0]["dcc_signal_mv"], model[0]["qec_signal_mv"]


def _preset_logs(folder, params, fin_hz, preset, cycles, duty, seed, offsets_mv, q_skew_ps, noiseless):
    folder = Path(folder)
    unknown = set(preset) - set(PRESET_NAMES)
    if unknown:
        raise ModelError("unknown preset names: " + ", ".join(sorted(unknown)))
    names = PRESET_CODES + tuple(name for name in PRESET_WEIGHTS if name in preset)
    (folder / "preset.txt").write_text(
        "".join(f"{name} {int(preset.get(name, 0))}\n" for name in names))
    plusargs = run_plusargs(params, fin_hz, duty, offsets_mv or {}, seed, q_skew_ps)
    plusargs.update(max_cycles=int(cycles), until_lock=0,
                    dcc_det_start_mv=f"{float(preset.get('dcc_det_mv', 0.0)):.4f}",
                    qec_det_start_mv=f"{float(preset.get('qec_det_mv', 0.0)):.4f}")
    if noiseless:
        plusargs["cmp_noise_mv"] = "0"
    output = run_vvp(folder, plusargs)
    if "loop_cosim: preset" not in output:
        raise ModelError("the wrapper did not take the preset")
    failures = figure(output, "assert_failures")
    if failures:
        raise ModelError(f"{failures} assertion failures in the preset run")
    return logs(folder)
