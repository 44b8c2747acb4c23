"""Running ngspice for the benches: corner environment, run folders, CPU time."""
import os
import resource
import subprocess
import tempfile
import time
from pathlib import Path


class BenchError(RuntimeError):
    pass


def corner_env():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def spiceinit(folder):
    """Write the folder's .spiceinit once, before any run starts there.

    ngspice reads .spiceinit as it starts, and a file rewritten in place while
    another run starts in the same folder can be read empty, which loads no
    BSIM-CMG. So the file goes in by rename, and a folder that has it keeps it.
    """
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.exists():
        raise BenchError(f"no BSIM-CMG model at {osdi}")
    # KLU solves the whole generator's matrix in about 13 % less CPU than Sparse 1.3 and
    # the small decks in 2 to 6 % less, with the same time points. It breaks .noise, so
    # noise decks set .options sparse, which overrides this.
    text = f"set num_threads=1\nosdi {osdi}\noption klu\n"
    path = Path(folder) / ".spiceinit"
    if path.exists():
        if path.read_text() != text:
            raise BenchError(f"{path} holds other settings than this bench's")
        return
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".spiceinit.")
    with os.fdopen(handle, "w") as out:
        out.write(text)
    os.replace(temporary, path)


def run(folder, deck_name, text, marker):
    """Run one deck in folder; return (log text, CPU seconds). Fails unless marker was printed."""
    spiceinit(folder)
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    body = log.read_text(errors="replace")
    if result.returncode != 0 or marker not in body:
        tail = "\n".join(body.splitlines()[-15:])
        raise BenchError(f"ngspice did not finish {deck_name} (exit {result.returncode}):\n{tail}")
    for line in body.splitlines():
        low = line.lower()
        # a control-block error can follow other output on its line (PPerror: ...)
        if (low.startswith("error") or "syntax error" in low or "fatal" in low
                or "timestep too small" in low or "non-existent node" in low):
            raise BenchError(f"ngspice error in {deck_name}: {line}")
    return body, cpu


def yield_to_loop():
    """Lower this bench's priority. The whole-loop runs are the longest benches in CI, so
    the others give way to them while the host is full."""
    os.nice(10)


def cpu_seconds():
    """CPU time of this process and every simulation it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cost(cpu_start, wall_start):
    """The bench's CPU and wall minutes since the readings given, as every bench prints them."""
    print(f"cpu_minutes = {(cpu_seconds() - cpu_start) / 60:.2f}")
    print(f"wall_minutes = {(time.time() - wall_start) / 60:.2f}")


def read_params(path):
    """The model's parameter file as a dict: one float, or a list where a line holds several."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] in params:
            raise BenchError(f"{path}:{number}: {words[0]} given twice")
        if words[0] == "corner":
            params["corner"] = words[1]
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{path}:{number}: value of {words[0]} does not parse") from None
        if not values:
            raise BenchError(f"{path}:{number}: {words[0]} has no value")
        params[words[0]] = values[0] if len(values) == 1 else values
    return params


def meas_values(body):
    values = {}
    for line in body.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=":
            try:
                values[parts[0].lower()] = float(parts[2])
            except ValueError:
                continue
    return values
