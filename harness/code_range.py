#!/usr/bin/env python3
"""Trim range of the QEC and the DCC at both ends of their codes, on transistors (bench `range`)."""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from harness import blocks, generator, measure, ngspice


NS = 1e-9
CODES = (0, 63, -63)
# Input periods: start-up ahead of the first code's reading, then each code's segment,
# of which the first part is left for the bit lines and cells to settle. A code step
# reads within 0.003 ps of its end value two periods after the change (tt, both decks
# and the whole generator). The QEC reads two output periods, and the DCC, which reads
# each input period's high time, only two input periods.
LEAD = 10
SEGMENT = 6
SETTLE = 2
DCC_READ = 2
SETTLED_PS = 0.05
SIGMAS = 3


def schedule(period, count=len(CODES), read=SEGMENT - SETTLE, settle=SETTLE):
    """Time each of count codes is set (the first from time 0), each reading window of read
    periods after settle periods, and the stop."""
    first = LEAD - SEGMENT + settle
    segment = settle + read
    windows = [((first + segment * k) * period, (first + read + segment * k) * period)
               for k in range(count)]
    starts = [0.0] + [window[1] for window in windows[:-1]]
    return starts, windows, windows[-1][1] + period


def loads(starts, side):
    """Code changes of one cell of a sign-magnitude pair (side 0 negative, 1 positive)."""
    return [(when, blocks.sign_magnitude_loads(code)[side]) for when, code in zip(starts, CODES)]


def settled(figure, window, name):
    """The figure over the whole window, once its two halves agree."""
    start, stop = window
    middle = (start + stop) / 2
    first, second = figure((start, middle)), figure((middle, stop))
    if abs(first - second) > SETTLED_PS:
        raise ngspice.BenchError(f"{name}: {first:.3f} ps and {second:.3f} ps in the two halves of its window")
    return figure(window)


def qec_spacings(env, fin, tag):
    """I-to-Q spacing error (ps) at each code, from the clock driver to the 20 fF loads."""
    vdd, period = env["vdd"], 1 / fin
    starts, windows, stop = schedule(period)
    lines = blocks._header(env, f"range: qec codes {CODES} on the output paths at {fin / 1e9:g} GHz")
    lines += blocks.output_paths(vdd, period, loads(starts, 0), loads(starts, 1))
    columns = ["v(out_i)", "v(out_q)"]
    marker = f"range_qec_{tag}_done"
    lines += blocks._control(columns, stop, f"qec_{tag}.txt", columns, marker)
    blocks._run(env, f"qec_{tag}.sp", lines, marker)

    waves = blocks._waves(env, f"qec_{tag}.txt", columns)
    i_rise = blocks._edges(waves, "v(out_i)", vdd, "rise")
    q_rise = blocks._edges(waves, "v(out_q)", vdd, "rise")

    def spacing(window):
        return measure.iq_spacing_error(i_rise, q_rise, 2 * period, window)

    return [settled(spacing, window, f"qec code {code}") for code, window in zip(CODES, windows)]


def dcc_high_times(env, fin, tag):
    """High-time error of ckt (ps) at each code, from ck_in through its source impedance."""
    vdd, period = env["vdd"], 1 / fin
    starts, windows, stop = schedule(period, read=DCC_READ)
    high = period / 2 - blocks.EDGE
    lines = blocks._header(env, f"range: dcc codes {CODES} from ck_in to split at {fin / 1e9:g} GHz")
    lines += [f"vck ck_src 0 pulse(0 {vdd} 20p {blocks._s(blocks.EDGE)} {blocks._s(blocks.EDGE)} "
              f"{blocks._s(high)} {blocks._s(period)})",
              *blocks.dcc_path(vdd, loads(starts, 0), loads(starts, 1))]
    columns = ["v(ckt)"]
    marker = f"range_dcc_{tag}_done"
    lines += blocks._control(columns, stop, f"dcc_{tag}.txt", columns, marker)
    blocks._run(env, f"dcc_{tag}.sp", lines, marker)

    waves = blocks._waves(env, f"dcc_{tag}.txt", columns)
    rise = blocks._edges(waves, "v(ckt)", vdd, "rise")
    fall = blocks._edges(waves, "v(ckt)", vdd, "fall")

    def high_time(window):
        return float(measure.high_time_errors(rise, fall, period, window).errors_ps.mean())

    return [settled(high_time, window, f"dcc code {code}") for code, window in zip(CODES, windows)]


def detector_offset(env, fin, netlist_text):
    """dcc_det's gain (mV/ps of ckt high time) and offset sigma (mV) over the mismatch seeds."""
    found = blocks.measure_dcc_det(env, fin)
    sigma, _ = blocks.measure_det_sigma(env, fin, "dcc_det", found["dcc_cm_mv"],
                                        found["dcc_det_tau_ns"] * NS, netlist_text)
    return found["dcc_det_gain"], sigma


def one_rate(env, fin, netlist_text):
    tag = f"{fin / 1e9:.1f}".replace(".", "g")
    env = dict(env, dir=env["dir"] / tag)
    env["dir"].mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(env["dir"])
    spacing = qec_spacings(env, fin, tag)
    high = dcc_high_times(env, fin, tag)
    gain, sigma = detector_offset(env, fin, netlist_text)

    # codes run 0, +63, -63
    qec = measure.code_cover(spacing[2], spacing[0], spacing[1])
    dcc = measure.code_cover(high[2], high[0], high[1])
    return {"tag": tag, "qec": qec, "dcc": dcc, "spacing": spacing, "high": high,
            "gain": gain, "sigma": sigma, "offset_ps": SIGMAS * sigma / gain}


def main():
    ngspice.yield_to_loop()
    started = ngspice.cpu_seconds()
    wall = time.time()
    try:
        env = ngspice.corner_env()
        env["dir"].mkdir(parents=True, exist_ok=True)
        env["rscale"] = blocks._header_scale(env["header"])
        netlist_text = Path(env["netlist"]).read_text()
        with ThreadPoolExecutor(max_workers=blocks.WORKERS) as pool:
            rates = list(pool.map(lambda fin: one_rate(env, fin, netlist_text), generator.RATES))
    except (ngspice.BenchError, ValueError, RuntimeError) as error:
        print(f"range bench failed: {error}", file=sys.stderr)
        return 1

    for rate in rates:
        tag = rate["tag"]
        print(f"qec_spacing_error_ps_{tag} = " + " ".join(f"{v:.3f}" for v in rate["spacing"]))
        print(f"ckt_high_time_error_ps_{tag} = " + " ".join(f"{v:.3f}" for v in rate["high"]))
        print(f"qec_plus_ps_{tag} = {rate['qec'].plus_ps:.3f}")
        print(f"qec_minus_ps_{tag} = {rate['qec'].minus_ps:.3f}")
        print(f"dcc_plus_ps_{tag} = {rate['dcc'].plus_ps:.3f}")
        print(f"dcc_minus_ps_{tag} = {rate['dcc'].minus_ps:.3f}")
        print(f"dcc_det_gain_mv_per_ps_{tag} = {rate['gain']:.4f}")
        print(f"dcc_det_offset_sigma_mv_{tag} = {rate['sigma']:.4f}")
        print(f"dcc_det_offset_3sigma_ps_{tag} = {rate['offset_ps']:.3f}")

    print(f"qec_cover_ps = {min(rate['qec'].worst_ps for rate in rates):.3f}")
    print(f"dcc_cover_ps = {min(rate['dcc'].worst_ps for rate in rates):.3f}")

    # DR-3: the DCC range left once the detector's offset at 3 sigma is trimmed out.
    # Auto-zero ties the comparator's inputs, so it takes out the comparator's own
    # offset to within a trim step but not the detector's.
    print(f"dcc_cover_less_3sigma_ps = {min(rate['dcc'].worst_ps - rate['offset_ps'] for rate in rates):.3f}")
    ngspice.print_cost(started, wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
