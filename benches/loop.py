#!/usr/bin/env python3
"""Model and whole-loop benches of the generator (`loop.py model`, `loop.py loop`).

Run by signoff as command benches, once a corner, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR. Both measure the blocks and write the model's
parameters; `model` runs the model from reset, `loop` goes on to the transistor
deck at 6.4 GHz with the logic co-simulated and compares the model with it.
"""
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

FIN = 6.4e9
RATES = (4.8e9, 6.4e9)
DUTIES = (0.45, 0.50, 0.55)
SEEDS = range(1, 9)
RESET_CYCLES_MAX = 4000
DIVIDE = 64
# one whole pair of decisions (four control cycles) must hold the codes
HOLD_CYCLES = 4
LAST_ROW = 16 + HOLD_CYCLES
PRESET_OFFSET = 2
CLOCK_EDGE = 12e-12
SOURCE_OHMS = 100.0
LOAD = 20e-15
BIT_EDGE = 15e-12
OPEN_LOOP_NS = 18.0

CELLS = ["ibuf", "dcc_cell", "split", "div2", "rflop", "qec_cell", "obuf",
         "dcc_det", "qec_det", "sacomp", "tspc_div2", "bitdrv"]

# logic boundary, in the order of the cosim module's vectors
STATUS = ["locked", "lol", "cal_fail", "ctl_clk", "settled"]
COSIM_IN = ["clk_div8", "rst_n", "dcc_dec", "qec_dec"]
COSIM_OUT = (["cmp_clk", "chop", "dcc_az", "qec_az"]
             + [f"dt{b}" for b in range(6, -1, -1)]
             + [f"qt{b}" for b in range(6, -1, -1)]
             + [f"dr{b}" for b in range(5, -1, -1)]
             + [f"df{b}" for b in range(5, -1, -1)]
             + [f"qi{b}" for b in range(5, -1, -1)]
             + [f"qq{b}" for b in range(5, -1, -1)]
             + STATUS)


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
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.exists():
        raise BenchError(f"no BSIM-CMG model at {osdi}")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def run_ngspice(folder, deck_name, text, marker):
    """Run one deck in folder; return (log text, CPU seconds). Fails unless marker was printed."""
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


def joined_lines(path):
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def transistor_count(files, top="quadclk"):
    """Count MOS devices below the top subckt, through every instance."""
    subckts = {}
    current = None
    for path in files:
        for line in joined_lines(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                current = words[1].lower()
                if current in subckts:
                    current = None
                    continue
                subckts[current] = {"mos": 0, "inst": []}
            elif key.startswith(".ends"):
                current = None
            elif current and key.startswith("n"):
                subckts[current]["mos"] += 1
            elif current and key.startswith("x"):
                cell = [w for w in words[1:] if "=" not in w][-1].lower()
                subckts[current]["inst"].append(cell)

    def count(name, depth=0):
        if name not in subckts or depth > 20:
            raise BenchError(f"subckt {name} not found for the transistor count")
        cell = subckts[name]
        return cell["mos"] + sum(count(child, depth + 1) for child in cell["inst"])

    return count(top)


def top_ports():
    """Port list of the top subckt, as cells/quadclk.sp writes it."""
    for line in joined_lines(ROOT / "cells" / "quadclk.sp"):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "quadclk":
            return words[2:]
    raise BenchError("no .subckt quadclk in cells/quadclk.sp")


def boundary_nodes():
    """Top-level node of each logic output: its own name, or NAME_n where bitdrv takes it active low."""
    ports = set(top_ports())
    nodes = {}
    for name in COSIM_OUT:
        if name in STATUS:
            nodes[name] = name
        elif name in ports:
            nodes[name] = name
        elif name + "_n" in ports:
            nodes[name] = name + "_n"
        else:
            raise BenchError(f"logic output {name} reaches no port of quadclk")
    return nodes


def bits(value, width):
    return [(value >> b) & 1 for b in range(width - 1, -1, -1)]


def sign_magnitude_loads(code):
    """Loads of the two cells of a loop for a signed code: (negative side, positive side)."""
    magnitude = min(abs(code), 63)
    return (magnitude, 0) if code < 0 else (0, magnitude)


def header_lines(env):
    lines = [f".include {env['header']}"]
    if env.get("behavioural"):
        lines.append(f".include {env['behavioural']}")
    lines += [f".include {env['netlist']}", f".include {ROOT / 'cells' / 'quadclk.sp'}"]
    return lines


def split_subckts(path, names, keep_named):
    """Lines of a SPICE file with the named subckts kept (keep_named) or dropped."""
    kept, name, block = [], None, []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, block = words[1], [line]
        elif name is not None:
            block.append(line)
            if words and words[0].lower().startswith(".ends"):
                if (name in names) == keep_named:
                    kept += block
                name = None
        else:
            kept.append(line)
    return "\n".join(kept) + "\n"


def behavioural_swap(env, names):
    """Bring-up only: the named blocks come from the behavioural models instead of the cells."""
    folder = env["dir"]
    models = folder / "behavioural_subset.sp"
    models.write_text(split_subckts(ROOT / "benches" / "behavioural.sp", names, True))
    netlist = folder / "cells_rest.spice"
    netlist.write_text(split_subckts(env["netlist"], names, False))
    env["behavioural"] = str(models)
    env["behavioural_names"] = tuple(names)
    env["netlist"] = str(netlist)


def start_state(env, detector_levels=None):
    """Start values: the divider's and flops' dynamic nodes, which no DC path sets when cold,
    and the detectors' RC nodes, at mid-rail or at the levels given (volts by node side)."""
    vdd = env["vdd"]
    swapped = env.get("behavioural_names", ())
    levels = detector_levels or {}
    ladder = {}
    for det in ("dcc", "qec"):
        p_level = levels.get(f"{det}_avp", vdd / 2)
        n_level = levels.get(f"{det}_avn", vdd / 2)
        # port nets are reached by their top-level names
        ladder[f"{det}_det"] = {f"xdut.x{det}_det.p1": p_level, f"xdut.x{det}_det.p2": p_level,
                                f"xdut.{det}_avp": p_level, f"xdut.x{det}_det.n1": n_level,
                                f"xdut.x{det}_det.n2": n_level, f"xdut.{det}_avn": n_level}
    nodes = {
        # ck_in starts low, so ckt is low and the divider's slave is open: d90 and d270
        # follow not d180 and not d0. xtspc3's clock p2 starts high, which leaves p3b
        # and its precharge node to these values.
        "div2": {"xdut.d0": 0, "xdut.d90": 0, "xdut.d180": vdd, "xdut.d270": vdd},
        "rflop": {"xdut.xrf_i.slave": 0, "xdut.xrf_ib.slave": vdd,
                  "xdut.xrf_q.master": 0, "xdut.xrf_qb.master": vdd},
        "tspc_div2": {"xdut.p1": 0, "xdut.p2": vdd, "clk_div8": 0,
                      "xdut.p3b": 0, "xdut.xtspc3.precharge": vdd},
        **ladder,
    }
    values = {}
    for block, start in nodes.items():
        if block not in swapped:
            values.update(start)
    if not values:
        return []
    return [".ic " + " ".join(f"v({node})={level:.5g}" for node, level in values.items())]


def deck_head(env, title, detector_levels=None, supply="{vdd}"):
    """Title, models and cells, supplies, the input clock through the PLL's wire, the
    generator, its output loads and its start values: the same for every whole-generator deck.
    The input clock's source is its own, whatever the generator's supply does."""
    vdd = env["vdd"]
    period = 1.0 / FIN
    high = period / 2 - CLOCK_EDGE
    lines = [f"* {title}"] + header_lines(env)
    lines += [
        f"vdd vdd 0 {supply}",
        "vss vss 0 0",
        "* input clock through the PLL wire",
        f"vck ck_src 0 pulse(0 {vdd} 20p {CLOCK_EDGE} {CLOCK_EDGE} {high} {period})",
        f"rck ck_src ck_in {SOURCE_OHMS}",
        "cck ck_in 0 2f",
        f"xdut {' '.join(top_ports())} quadclk",
    ]
    lines += [f"cl_{p} out_{p} 0 {LOAD}" for p in ("i", "q", "ib", "qb")]
    lines += start_state(env, detector_levels)

    # The compiled BSIM-CMG keeps 1 mOhm to each device's internal source and drain and
    # puts no gmin on its junctions, so the switched loads, with source and drain on the
    # bit line, are nearly singular when cold. 1 GOhm on every node moves no edge by
    # more than 0.005 ps at tt.
    lines.append(".option rshunt=1e9")
    return lines


def boundary_sources(env, dcc_changes, qec_changes):
    """Sources on the logic boundary, the chop line aside: both signed codes, as lists of
    (time, code) from time 0, with comparators in precharge, auto-zero off and trims at 0."""
    import blocks
    vdd = env["vdd"]
    nodes = boundary_nodes()
    levels = {"cmp_clk": 0, "dcc_az": 0, "qec_az": 0}
    for b in range(7):
        levels[f"dt{b}"] = 0
        levels[f"qt{b}"] = 0
    lines = []
    for name, level in levels.items():
        node = nodes[name]
        if node != name:
            level = 1 - level
        lines.append(f"v_{node} {node} 0 {vdd * level}")

    # bitdrv takes the code bits active low, as the loads' PWL gives them
    for changes, cells in ((dcc_changes, ("dr", "df")), (qec_changes, ("qi", "qq"))):
        for side, prefix in enumerate(cells):
            loads = [(when, sign_magnitude_loads(code)[side]) for when, code in changes]
            for bit in range(6):
                node = nodes[f"{prefix}{bit}"]
                if node != f"{prefix}{bit}_n":
                    raise BenchError(f"bit {prefix}{bit} does not reach quadclk active low")
                lines.append(f"v_{node} {node} 0 {blocks._code_pwl(vdd, loads, bit)}")
    return lines


def open_loop_deck(env, dcc_code, qec_code, stop_ns):
    """Path with fixed codes and idle comparators, for the lock point and the trims.

    Each exchange state lasts half the run, so the detectors settle for about six
    time constants before they are read, as they do before a decision in the loop."""
    vdd = env["vdd"]
    nodes = boundary_nodes()
    lines = deck_head(env, f"quadclk open loop, dcc {dcc_code}, qec {qec_code}")
    lines += boundary_sources(env, [(0.0, dcc_code)], [(0.0, qec_code)])

    # chop low for the first half, then high
    exchange = stop_ns / 2
    low, high = (vdd, 0) if nodes["chop"] != "chop" else (0, vdd)
    lines.append(f"v_chop {nodes['chop']} 0 pwl(0 {low} {exchange}n {low} {exchange + 0.02}n {high})")

    average = {"dcc_p": "v(xdut.dcc_avp)", "dcc_n": "v(xdut.dcc_avn)",
               "qec_p": "v(xdut.qec_avp)", "qec_n": "v(xdut.qec_avn)"}
    lines += [".control", f"tran 0.5p {stop_ns}n 0 1p",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata open.txt v(out_i) v(out_q) v(out_ib) v(out_qb) v(xdut.ckt) v(ck_in) "
              "v(xdut.dcc_avp) v(xdut.dcc_avn) v(xdut.qec_avp) v(xdut.qec_avn)"]
    for key, vector in average.items():
        lines.append(f"meas tran {key}_direct avg {vector} from={exchange - 1}n to={exchange}n")
        lines.append(f"meas tran {key}_exchanged avg {vector} from={stop_ns - 1}n to={stop_ns}n")
    lines += ["echo open_loop_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def open_loop(folder, env, dcc_code, qec_code):
    """Detector levels (mV) in both exchange states and edge errors (ps) at fixed codes."""
    deck = open_loop_deck(env, dcc_code, qec_code, OPEN_LOOP_NS)
    body, _ = run_ngspice(folder, f"open_{dcc_code}_{qec_code}.sp", deck, "open_loop_done")
    values = meas_values(body)
    levels = {}
    for det in ("dcc", "qec"):
        for side in ("p", "n"):
            for state in ("direct", "exchanged"):
                key = f"{det}_{side}_{state}"
                if key not in values:
                    raise BenchError(f"open loop: {key} not measured")
                levels[key] = values[key] * 1e3

    waves = measure.read_wrdata(folder / "open.txt")
    vdd = env["vdd"]
    t = waves["time"]
    period_out = 2.0 / FIN
    window = (OPEN_LOOP_NS * 1e-9 - 6 * period_out, OPEN_LOOP_NS * 1e-9)
    i_rise = measure.crossings(t, waves["v(out_i)"], vdd / 2, "rise")
    q_rise = measure.crossings(t, waves["v(out_q)"], vdd / 2, "rise")
    ckt_rise = measure.crossings(t, waves["v(xdut.ckt)"], vdd / 2, "rise")
    ckt_fall = measure.crossings(t, waves["v(xdut.ckt)"], vdd / 2, "fall")
    high = measure.high_time_errors(ckt_rise, ckt_fall, 1.0 / FIN, window)

    def difference(det, state):
        return levels[f"{det}_p_{state}"] - levels[f"{det}_n_{state}"]

    return {
        "levels": levels,
        "waves": {"time": t, "ck_in": waves["v(ck_in)"], "vdd": vdd,
                  "dcc": waves["v(xdut.dcc_avp)"] - waves["v(xdut.dcc_avn)"],
                  "qec": waves["v(xdut.qec_avp)"] - waves["v(xdut.qec_avn)"],
                  "direct": ((OPEN_LOOP_NS / 2 - 1) * 1e-9, OPEN_LOOP_NS / 2 * 1e-9),
                  "exchanged": ((OPEN_LOOP_NS - 1) * 1e-9, OPEN_LOOP_NS * 1e-9)},
        "dcc_mv": (difference("dcc", "direct") + difference("dcc", "exchanged")) / 2,
        # the exchange cancels the detector's own offset, as the loop's pairs do
        "qec_mv": (difference("qec", "direct") - difference("qec", "exchanged")) / 2,
        "qec_offset_mv": (difference("qec", "direct") + difference("qec", "exchanged")) / 2,
        "high_ps": float(np.mean(high.errors_ps)),
        "iq_ps": measure.iq_spacing_error(i_rise, q_rise, period_out, window),
    }


def direct_levels(run):
    """Detector output levels (V) of an open-loop run in the direct state, to start a deck."""
    levels = run["levels"]
    return {f"{det}_av{side}": levels[f"{det}_{side}_direct"] / 1e3
            for det in ("dcc", "qec") for side in ("p", "n")}


def code_slopes(params):
    """Detector mV per code near code 0, from the block measurements: DCC on its own
    detector, QEC on its own, and the DCC's pull on the QEC detector through ckt's high time."""
    span = 8
    dcc_ps = (params["dcc_fall_ps"][span] + params["dcc_rise_ps"][span]) / (2 * span)
    qec_ps = (params["qec_rise_ps"][span] + params["qec_fall_ps"][span]) / (2 * span)
    return {
        "dcc": params["dcc_det_gain"] * dcc_ps,
        "qec": params["qec_det_gain"] * qec_ps,
        "dcc_on_qec": params["qec_det_gain"] * dcc_ps,
    }


def decision_phase(t, ck_in, cmp_clk, vdd):
    """Delay (s) from a rising input edge to the comparator clock's rise that follows it,
    the median over the run."""
    inputs = measure.crossings(t, ck_in, vdd / 2, "rise")
    fires = measure.crossings(t, cmp_clk, vdd / 2, "rise")
    delays = [fire - inputs[inputs <= fire][-1] for fire in fires if np.any(inputs <= fire)]
    if not delays:
        raise BenchError("no comparator clock edge after an input edge in the run")
    return float(np.median(delays))


def sampled_signals(waves, phase, integration):
    """Detector signals (mV) of an open-loop run as the comparators take them: the
    difference averaged over the integration from the decision phase of every input
    period in the last nanosecond of each exchange state. dcc_mv averages the two
    states, and qec_mv is half their difference, as the loop's pairs take them."""
    t = waves["time"]
    edges = measure.crossings(t, waves["ck_in"], waves["vdd"] / 2, "rise")

    def state(name, window):
        starts = [edge + phase for edge in edges
                  if edge >= window[0] and edge + phase + integration <= window[1]]
        if not starts:
            raise BenchError(f"open loop: no decision phase inside the {name} window")
        return 1e3 * float(np.mean([np.mean(np.interp(np.linspace(s, s + integration, 41), t, waves[name]))
                                    for s in starts]))

    levels = {(name, key): state(name, waves[key]) for name in ("dcc", "qec") for key in ("direct", "exchanged")}
    return {"dcc_mv": (levels["dcc", "direct"] + levels["dcc", "exchanged"]) / 2,
            "qec_mv": (levels["qec", "direct"] - levels["qec", "exchanged"]) / 2}


def model_lock_estimate(folder, params_path, slopes):
    """Lock codes of the model at the block figures, one linear step from codes (0, 0)."""
    import model_run
    model_folder = Path(folder) / "model"
    model_run.compile_model(model_folder)
    codes = {"dcc_code": 0, "qec_code": 0, "dcc_trim": 0, "qec_trim": 0}
    dcc_mv, qec_mv = model_run.static_signals(model_folder, params_path, FIN, codes)
    return lock_point({"dcc_mv": dcc_mv, "qec_mv": qec_mv}, slopes, 0, 0)


def lock_point(run, slopes, dcc_code, qec_code):
    """Codes where both detectors read zero, one linear step from a run at (dcc_code, qec_code)."""
    dcc = dcc_code - run["dcc_mv"] / slopes["dcc"]
    qec = qec_code - (run["qec_mv"] + slopes["dcc_on_qec"] * (dcc - dcc_code)) / slopes["qec"]
    return dcc, qec


def code_weight(slope_mv, step_mv, weigh_codes=4):
    """A loop's code weight as the logic's weighing leaves it: one code's signal in
    eighths of a trim step, from a probe's move over weigh_codes codes."""
    if not (step_mv > 0 and np.isfinite(slope_mv)):
        raise BenchError(f"code slope {slope_mv!r} mV or trim step {step_mv!r} mV is not usable")
    return min(255, int(round(2 * weigh_codes * abs(slope_mv) / step_mv)))


def probe_midpoint(reversal_direct, reversal_exchanged):
    """Stored QEC trim as the logic's offset measurement leaves it: each probe keeps the
    lower trim of its bracket, and the midpoint rounds as quadclk_search does."""
    probe_direct = reversal_direct - 1
    probe_exchanged = reversal_exchanged - 1
    return (probe_direct + probe_exchanged + 2) // 2


def loop_deck(env, stop_ns, detector_levels):
    vdd = env["vdd"]
    half = vdd / 2
    nodes = boundary_nodes()
    lines = deck_head(env, "quadclk whole loop at 6.4 GHz, logic co-simulated", detector_levels)
    lines.append("vrst rst_n 0 {vdd}")

    # logic boundary: the logic's own output inverters where bitdrv takes a line active low
    digital_out, inverters = [], []
    for name in COSIM_OUT:
        if nodes[name] != name:
            inverters.append(f"ainv_{name} d_{name} d_{nodes[name]} boundary_inverter")
        digital_out.append("d_" + nodes[name])
    lines += [
        "* logic boundary",
        f"abr_in [{' '.join(COSIM_IN)}] [{' '.join('d_' + n for n in COSIM_IN)}] to_logic",
        f".model to_logic adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p",
        f"actl [{' '.join('d_' + n for n in COSIM_IN)}] [{' '.join('d_' + n for n in COSIM_OUT)}] ctl",
        '.model ctl d_cosim simulation="ivlng" sim_args=["ctl"] delay=1p',
        *inverters,
        ".model boundary_inverter d_inverter rise_delay=1p fall_delay=1p",
        f"abr_out [{' '.join(digital_out)}] [{' '.join(nodes[n] for n in COSIM_OUT)}] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={half} "
        f"t_rise={BIT_EDGE} t_fall={BIT_EDGE}",
    ]
    lines += [f"r{name} {name} 0 1meg" for name in STATUS]
    lines += [
        ".save v(out_i) v(out_q) v(out_ib) v(out_qb) v(xdut.ckt) i(vdd) v(settled) v(ck_in) v(xdut.cmp_clk_buf)",
        ".control",
        f"stop when v(settled) > {half}",
        f"tran 0.5p {stop_ns}n 0 1p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt v(out_i) v(out_q) v(out_ib) v(out_qb) v(xdut.ckt) i(vdd) v(ck_in) v(xdut.cmp_clk_buf)",
        "echo loop_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def compile_logic(folder):
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches" / "loop_cosim.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-s", "loop_cosim", "-o", str(folder / "ctl")] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stderr)


def measure_blocks(env, fin):
    import blocks
    folder = env["dir"] / f"blocks_{fin / 1e9:.1f}g"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = Path(blocks.measure(dict(env, dir=folder), fin))
    return path, read_params(path)


def run_model(env):
    """Reset convergence of the model over input duty, rate and mismatch seeds."""
    import model_run
    folder = env["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    model_run.compile_model(folder)
    worst = 0
    failures = 0
    # Delays do not depend on the rate, and the model scales the detectors' gain with
    # it, so one measurement at 6.4 GHz serves both rates.
    path, params = measure_blocks(env, FIN)
    for fin in RATES:
        for seed in SEEDS:
            rng = np.random.default_rng(seed)
            offsets = {
                "dcc_cmp": rng.normal(0, params["cmp_offset_sigma_mv"]),
                "qec_cmp": rng.normal(0, params["cmp_offset_sigma_mv"]),
                "dcc_det": rng.normal(0, params["dcc_det_offset_sigma_mv"]),
                "qec_det": rng.normal(0, params["qec_det_offset_sigma_mv"]),
            }
            for duty in DUTIES:
                result = model_run.reset_run(folder, path, fin, duty, offsets, seed, RESET_CYCLES_MAX)
                name = f"{fin / 1e9:.1f}g_duty{round(duty * 100)}_seed{seed}"
                cycles = result["reset_cycles"]
                bad = result["cal_fail"] or result["lol"] or result["assert_failures"] or cycles is None
                print(f"case {name}: reset_cycles {cycles}, cal_fail {int(result['cal_fail'])}, "
                      f"lol {int(result['lol'])}, assertion failures {result['assert_failures']}, "
                      + ", ".join(f"{k} {v:+.2f} mV" for k, v in offsets.items()))
                if bad:
                    failures += 1
                    cycles = RESET_CYCLES_MAX if cycles is None else max(cycles, RESET_CYCLES_MAX)
                worst = max(worst, cycles)
    print(f"model_cases_failed = {failures}")
    print(f"reset_cycles = {worst}")


def run_loop(env):
    folder = env["dir"]
    compile_logic(folder)

    sources = [env["netlist"], ROOT / "cells" / "quadclk.sp"]
    if env.get("behavioural"):
        sources.insert(0, env["behavioural"])
    print(f"transistors = {transistor_count(sources)}")

    # blocks, lock point and trims on the transistor detector and comparator
    # The model at the block figures gives a first lock estimate, half a code or so
    # from the whole deck's, and one open-loop run of the whole deck near it gives
    # the lock point. Its ladders start at mid-rail, which 9 ns an exchange state
    # settles to well under a tenth of a code.
    params_path, params = measure_blocks(env, FIN)
    slopes = code_slopes(params)
    estimate = model_lock_estimate(folder, params_path, slopes)
    near = (int(round(estimate[0])), int(round(estimate[1])))
    second = open_loop(folder, env, *near)
    lock = lock_point(second, slopes, *near)
    print(f"model_dcc_lock_estimate = {estimate[0]:.2f}")
    print(f"model_qec_lock_estimate = {estimate[1]:.2f}")
    print(f"open_loop_high_time_error_ps = {second['high_ps']:.3f}")
    print(f"open_loop_iq_error_ps = {second['iq_ps']:.3f}")
    print(f"open_loop_qec_offset_mv = {second['qec_offset_mv']:.3f}")
    for name, value in slopes.items():
        print(f"slope_{name}_mv_per_code = {value:.4f}")
    print(f"dcc_lock_estimate = {lock[0]:.2f}")
    print(f"qec_lock_estimate = {lock[1]:.2f}")

    import blocks
    levels = second["levels"]
    dcc_common = (levels["dcc_p_direct"] + levels["dcc_n_direct"]) / 2
    dcc_trim = blocks.comparator_reversal(env, folder, dcc_common, dcc_common, "dcc")
    direct = blocks.comparator_reversal(env, folder, levels["qec_p_direct"],
                                        levels["qec_n_direct"], "qec")
    exchanged = blocks.comparator_reversal(env, folder, levels["qec_p_exchanged"],
                                           levels["qec_n_exchanged"], "qec")
    qec_trim = probe_midpoint(direct, exchanged)
    print(f"dcc_autozero_trim = {dcc_trim}")
    print(f"qec_reversal_direct = {direct}")
    print(f"qec_reversal_exchanged = {exchanged}")
    print(f"qec_calibrated_trim = {qec_trim}")
    weights = {"dcc_weight": code_weight(slopes["dcc"], params["cmp_trim_step_mv"][0]),
               "qec_weight": code_weight(slopes["qec"], params["cmp_trim_step_mv"][1])}
    for name, value in weights.items():
        print(f"{name.split('_')[0]}_code_weight = {value}")

    dcc_start = int(round(lock[0])) + PRESET_OFFSET
    qec_start = int(round(lock[1])) + PRESET_OFFSET
    preset = {"dcc_code": dcc_start, "qec_code": qec_start, "dcc_trim": dcc_trim, "qec_trim": qec_trim,
              **weights}
    (folder / "preset.txt").write_text("".join(f"{k} {v}\n" for k, v in preset.items()))
    detector_levels = direct_levels(second)

    # whole loop, ended by the wrapper once the codes have held
    control = DIVIDE / FIN
    stop_ns = (LAST_ROW + 2) * control * 1e9
    started = time.time()
    body, loop_cpu = run_ngspice(folder, "loop.sp", loop_deck(env, stop_ns, detector_levels), "loop_done")

    bands = re.findall(r"loop_cosim: preset .* dcc_band (\d+) qec_band (\d+)", body)
    if len(bands) != 1:
        raise BenchError("the wrapper did not report the dead bands it took")
    bands = (int(bands[0][0]), int(bands[0][1]))
    print(f"dcc_band_trims = {bands[0]}")
    print(f"qec_band_trims = {bands[1]}")

    log = measure.read_ctl_log(folder / "ctl_log.txt")
    settle = measure.settle_cycles(log, step_cycle=0, hold=HOLD_CYCLES)
    final_dcc = int(log["dcc_code"][-1])
    final_qec = int(log["qec_code"][-1])
    print(f"control_cycles_run = {len(log['dcc_code'])}")
    print(f"dcc_start_offset_codes = {dcc_start - final_dcc}")
    print(f"qec_start_offset_codes = {qec_start - final_qec}")

    waves = measure.read_wrdata(folder / "loop.txt")
    t = waves["time"]
    vdd = env["vdd"]
    period_out = 2.0 / FIN
    end = float(t[-1])
    window = (end - HOLD_CYCLES * control, end)
    phases = ("i", "q", "ib", "qb")
    rises = {p: measure.crossings(t, waves[f"v(out_{p})"], vdd / 2, "rise") for p in phases}
    falls = {p: measure.crossings(t, waves[f"v(out_{p})"], vdd / 2, "fall") for p in phases}
    spacing = measure.worst_spacing_error_ps(rises["i"], rises["q"], rises["ib"], rises["qb"],
                                             period_out, window)
    residue = measure.iq_residue(rises["i"], rises["q"], period_out, window)
    high_worst = 0.0
    for p in phases:
        high = measure.high_time_errors(rises[p], falls[p], period_out, window)
        mean = float(np.mean(high.errors_ps))
        print(f"high_time_error_ps_{p} = {mean:.3f}")
        high_worst = max(high_worst, abs(mean))
    power = None
    if not env.get("behavioural"):
        power = measure.power_mw(t, waves["i(vdd)"], vdd, window)

    # the model from the same preset, cycle by cycle, with its static terms set where
    # the open-loop run's detectors stand at the comparators' decision phase
    phase = decision_phase(t, waves["v(ck_in)"], waves["v(xdut.cmp_clk_buf)"], vdd)
    _, integration = blocks.comparator_decisions(
        env, "integration.sp", [{"cell": "sacomp", "source": "dcc", "vp": dcc_common / 1e3,
                                 "vn": dcc_common / 1e3, "trim": dcc_trim}])
    sampled = sampled_signals(second["waves"], phase, integration)
    print(f"decision_phase_ps = {phase / 1e-12:.1f}")
    print(f"integration_ps = {integration / 1e-12:.1f}")
    for name in ("dcc", "qec"):
        print(f"open_loop_average_{name}_mv = {second[name + '_mv']:.3f}")
        print(f"open_loop_sampled_{name}_mv = {sampled[name + '_mv']:.3f}")
    transistor_rows = lock_rows(log, rises, period_out)
    agreement = model_agreement(folder, params_path, params, preset, near, dict(second, **sampled),
                                transistor_rows)

    print(f"settle_cycles = {settle}")
    print(f"spacing_error_ps = {spacing:.3f}")
    print(f"iq_residue_ps = {residue:.3f}")
    print(f"high_time_error_ps = {high_worst:.3f}")
    if power is not None:
        print(f"power_mw = {power:.3f}")
    print(f"model_error_codes_pct = {agreement.codes_pct:.1f}")
    print(f"model_error_iq_pct = {agreement.iq_pct:.1f}")
    print(f"model_error_pct = {agreement.worst_pct:.1f}")
    print(f"cpu_minutes = {loop_cpu / 60:.2f}")
    print(f"loop_wall_minutes = {(time.time() - started) / 60:.2f}")


def model_agreement(folder, params_path, params, preset, near, run, transistor_rows):
    """The model from the transistor run's preset, codes, trims and detector levels,
    against that run's rows; writes lock_data.txt for the plot."""
    import model_run
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    model_run.compile_model(model_folder)
    levels = run["levels"]
    model_preset = dict(preset, dcc_det_mv=(levels["dcc_p_direct"] - levels["dcc_n_direct"]),
                        qec_det_mv=(levels["qec_p_direct"] - levels["qec_n_direct"]))
    cycles = len(transistor_rows) + 1
    # the block decks' static terms alone, printed beside the figure
    uncalibrated = model_run.preset_run(model_folder, params_path, FIN, model_preset, cycles, noiseless=True)
    print(f"model_error_uncalibrated_pct = {measure.model_error_pct(transistor_rows, uncalibrated).worst_pct:.1f}")
    duty, q_skew = model_static_terms(model_folder, params_path, params, preset, near, run)
    model_rows = model_run.preset_run(model_folder, params_path, FIN, model_preset, cycles,
                                      duty=duty, q_skew_ps=q_skew, noiseless=True)
    write_lock_data(folder, transistor_rows, model_rows)
    return measure.model_error_pct(transistor_rows, model_rows)


def model_static_terms(folder, params_path, params, preset, near, run):
    """Input duty and Q-path skew that put the model's detectors where the open-loop
    run of the whole deck read them at the same codes.

    The block decks give each path's delay alone, and in the whole deck the path
    sits a few tenths of a picosecond away from their sum, which moves the lock
    point by about half a code. The agreement row is about the settling of the
    step, so the model takes its static terms from the whole deck at this corner,
    and the bench prints how far apart the two were.
    """
    import model_run
    probe = dict(preset, dcc_code=near[0], qec_code=near[1])
    period_ps = 1e12 / FIN
    dcc_mv, _ = model_run.static_signals(folder, params_path, FIN, probe)
    high_ps = (run["dcc_mv"] - dcc_mv) / params["dcc_det_gain"]
    duty = 0.5 + high_ps / (params["duty_gain"] * period_ps)
    _, qec_mv = model_run.static_signals(folder, params_path, FIN, probe, duty=duty)
    q_skew = (run["qec_mv"] - qec_mv) / params["qec_det_gain"]
    dcc_check, qec_check = model_run.static_signals(folder, params_path, FIN, probe, duty=duty, q_skew_ps=q_skew)
    print(f"model_high_time_offset_ps = {high_ps:.3f}")
    print(f"model_q_skew_ps = {q_skew:.3f}")
    print(f"model_static_residue_mv = {max(abs(dcc_check - run['dcc_mv']), abs(qec_check - run['qec_mv'])):.3f}")
    return duty, q_skew


def lock_rows(log, rises, period_out):
    """Codes and I-to-Q spacing error (ps) for every control cycle of the log but the last."""
    times = log["time_ps"] * 1e-12
    rows = []
    for k in range(len(times) - 1):
        error = measure.iq_spacing_error(rises["i"], rises["q"], period_out, (times[k], times[k + 1]))
        rows.append((k, int(log["dcc_code"][k]), int(log["qec_code"][k]), error))
    return np.array(rows, dtype=float)


def write_lock_data(folder, transistor_rows, model_rows):
    """Codes and I-to-Q spacing error per control cycle of both runs, for the lock plot."""
    rows = ["cycle dcc_code qec_code iq_error_ps model_dcc_code model_qec_code model_iq_error_ps"]
    for (cycle, dcc, qec, error), (_, model_dcc, model_qec, model_error) in zip(transistor_rows, model_rows):
        rows.append(f"{int(cycle)} {int(dcc)} {int(qec)} {error:.4f} "
                    f"{int(model_dcc)} {int(model_qec)} {model_error:.4f}")
    (folder / "lock_data.txt").write_text("\n".join(rows) + "\n")


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("loop", "model"):
        print("usage: loop.py loop|model [--behavioural=BLOCK,BLOCK,...]", file=sys.stderr)
        return 2
    started = cpu_seconds()
    try:
        env = corner_env()
        env["dir"].mkdir(parents=True, exist_ok=True)
        spiceinit(env["dir"])
        if len(argv) == 3:
            if argv[1] != "loop" or not argv[2].startswith("--behavioural="):
                raise BenchError(f"unknown option {argv[2]}")
            names = argv[2].split("=", 1)[1].split(",")
            unknown = sorted(set(names) - set(CELLS))
            if unknown:
                raise BenchError("no such blocks: " + ", ".join(unknown))
            behavioural_swap(env, names)
            print("bring-up run: behavioural " + ", ".join(names) + "; not a sign-off figure")
        if argv[1] == "model":
            yield_to_loop()
            run_model(env)
        else:
            run_loop(env)
        # the whole bench: blocks, open-loop runs, trims, the loop and the model
        print(f"bench_cpu_minutes = {(cpu_seconds() - started) / 60:.2f}")
    except (BenchError, ValueError, RuntimeError) as error:
        print(f"{argv[1]} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
