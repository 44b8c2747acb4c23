"""The whole generator as one deck: models and cells, input clock, loads, start state,
the logic's boundary, and the open-loop and whole-loop decks built on it."""
import subprocess
from pathlib import Path

import numpy as np

from harness import blocks, measure, ngspice
from harness.ngspice import BenchError

ROOT = Path(__file__).resolve().parent.parent

FIN = 6.4e9
RATES = (4.8e9, 6.4e9)
CLOCK_EDGE = 12e-12
SOURCE_OHMS = 100.0
LOAD = 20e-15
BIT_EDGE = 15e-12
OPEN_LOOP_NS = 18.0

CELLS = ["ibuf", "dcc_cell", "split", "div2", "rflop", "qec_cell", "obuf",
         "dcc_det", "qec_det", "sacomp", "tspc_div2", "bitdrv", "loadgate", "bitlatch", "coderet"]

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
             + ["load"] + STATUS)
# code groups of the retimers: bus prefix, signed code they take, and side of the pair
GROUPS = (("dr", "dcc", 0), ("df", "dcc", 1), ("qi", "qec", 0), ("qq", "qec", 1))
# In source decks load rises with the bits, as the logic gives it, and stays high for just
# over an input period, so every group sees one full write pulse.
LOAD_PERIODS = 1.25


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


def header_lines(env):
    lines = [f".include {env['header']}"]
    if env.get("behavioural"):
        lines.append(f".include {env['behavioural']}")
    lines += [f".include {env['netlist']}", f".include {env.get('top', ROOT / 'cells' / 'quadclk.sp')}"]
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


def group_loads(dcc, qec):
    """Load count of each retimed code group for the signed codes dcc and qec."""
    codes = {"dcc": dcc, "qec": qec}
    return {prefix: blocks.sign_magnitude_loads(codes[loop])[side] for prefix, loop, side in GROUPS}


def latch_state(vdd, loads):
    """Start values of the code latches, their bit lines and their write gates, for the load
    count of each group. ckc starts high, so its gate's latch is closed and holds whatever
    it is given."""
    values = {"xdut.xcoderet.xgate_t.en_n": vdd, "xdut.xcoderet.xgate_c.en_n": vdd}
    for prefix, count in loads.items():
        for bit in range(6):
            level = (count >> bit) & 1
            values[f"xdut.l{prefix}{bit}_n"] = vdd * (1 - level)
            values[f"xdut.{prefix}{bit}"] = vdd * level
    return values


def start_state(env, loads, detector_levels=None):
    """Start values: the divider's and flops' dynamic nodes, which no DC path sets when cold,
    the code latches at each group's load count, and the detectors' RC nodes, at
    mid-rail or at the levels given (volts by node side)."""
    vdd = env["vdd"]
    swapped = env.get("behavioural_names", ()) + env.get("dropped", ())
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
    values.update(latch_state(vdd, loads))
    if not values:
        return []
    return [".ic " + " ".join(f"v({node})={level:.5g}" for node, level in values.items())]


def deck_head(env, title, loads, detector_levels=None, supply="{vdd}"):
    """Title, models and cells, supplies, the input clock through the PLL's wire, the
    generator, its output loads and its start values, with the code latches at each group's
    load count (group_loads): the same for every whole-generator deck.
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
    lines += start_state(env, loads, detector_levels)

    # The compiled BSIM-CMG keeps 1 mOhm to each device's internal source and drain and
    # puts no gmin on its junctions, so the switched loads, with source and drain on the
    # bit line, are nearly singular when cold. 1 GOhm on every node moves no edge by
    # more than 0.005 ps at tt.
    lines.append(".option rshunt=1e9")
    return lines


def boundary_sources(env, dcc_changes, qec_changes):
    """Sources on the logic boundary, the chop line aside: both signed codes, as lists of
    (time, code) from time 0, with comparators in precharge, auto-zero off and trims at 0."""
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

    # the code latches take the bits active low, as the loads' PWL gives them
    for changes, cells in ((dcc_changes, ("dr", "df")), (qec_changes, ("qi", "qq"))):
        for side, prefix in enumerate(cells):
            loads = [(when, blocks.sign_magnitude_loads(code)[side]) for when, code in changes]
            for bit in range(6):
                node = nodes[f"{prefix}{bit}"]
                if node != f"{prefix}{bit}_n":
                    raise BenchError(f"bit {prefix}{bit} does not reach quadclk active low")
                lines.append(f"v_{node} {node} 0 {blocks._code_pwl(vdd, loads, bit)}")

    # load after every change but the start, whose codes the latches start from
    times = sorted({when for when, _ in dcc_changes[1:] + qec_changes[1:]})
    lines.append(f"v_load load 0 {load_pwl(vdd, times)}")
    return lines


def load_pwl(vdd, times, periods=LOAD_PERIODS):
    """load rising at each time given and high for the input periods given."""
    if not times:
        return "0"
    points = [(0.0, 0.0)]
    high = periods / FIN
    for when in times:
        if when <= points[-1][0]:
            raise BenchError(f"a code change at {when * 1e12:.1f} ps comes while load is still high")
        points += [(when, 0.0), (when + BIT_EDGE, vdd), (when + BIT_EDGE + high, vdd),
                   (when + 2 * BIT_EDGE + high, 0.0)]
    return "pwl(" + " ".join(f"{blocks._s(t)} {v:.4g}" for t, v in points) + ")"


def open_loop_deck(env, dcc_code, qec_code, stop_ns):
    """Path with fixed codes and idle comparators, for the lock point and the trims.

    Each exchange state lasts half the run, so the detectors settle for about six
    time constants before they are read, as they do before a decision in the loop."""
    vdd = env["vdd"]
    nodes = boundary_nodes()
    lines = deck_head(env, f"quadclk open loop, dcc {dcc_code}, qec {qec_code}",
                      group_loads(dcc_code, qec_code))
    lines += boundary_sources(env, [(0.0, dcc_code)], [(0.0, qec_code)])

    # chop low for the first half, then high
    exchange = stop_ns / 2
    low, high = (vdd, 0) if nodes["chop"] != "chop" else (0, vdd)
    lines.append(f"v_chop {nodes['chop']} 0 pwl(0 {low} {exchange}n {low} {exchange + 0.02}n {high})")

    average = {"dcc_p": "v(xdut.dcc_avp)", "dcc_n": "v(xdut.dcc_avn)",
               "qec_p": "v(xdut.qec_avp)", "qec_n": "v(xdut.qec_avn)"}
    vectors = "v(out_i) v(out_q) v(out_ib) v(out_qb) v(xdut.ckt) v(ck_in) " + " ".join(average.values())
    lines += [f".save {vectors}", ".control", f"tran 0.5p {stop_ns}n 0 1p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata open.txt {vectors}"]
    for key, vector in average.items():
        lines.append(f"meas tran {key}_direct avg {vector} from={exchange - 1}n to={exchange}n")
        lines.append(f"meas tran {key}_exchanged avg {vector} from={stop_ns - 1}n to={stop_ns}n")
    lines += ["echo open_loop_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def open_loop(folder, env, dcc_code, qec_code):
    """Detector levels (mV) in both exchange states and edge errors (ps) at fixed codes."""
    deck = open_loop_deck(env, dcc_code, qec_code, OPEN_LOOP_NS)
    body, _ = ngspice.run(folder, f"open_{dcc_code}_{qec_code}.sp", deck, "open_loop_done")
    values = ngspice.meas_values(body)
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


def loop_deck(env, stop_ns, codes, detector_levels):
    """The whole loop from the signed codes (dcc, qec) that the logic is preset to."""
    vdd = env["vdd"]
    half = vdd / 2
    nodes = boundary_nodes()
    lines = deck_head(env, "quadclk whole loop at 6.4 GHz, logic co-simulated", group_loads(*codes),
                      detector_levels)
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
