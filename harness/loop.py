#!/usr/bin/env python3
"""Model and whole-loop benches of the generator (`python3 -m harness.loop model|loop`).

Run by signoff as command benches, once a corner, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR. Both measure the blocks and write the model's
parameters; `model` runs the model from reset, `loop` goes on to the transistor
deck at 6.4 GHz with the logic co-simulated and compares the model with it.
"""
import re
import sys
import time
from pathlib import Path

import numpy as np

from harness import blocks, generator, measure, model_run, ngspice
from harness.generator import FIN, RATES
from harness.ngspice import BenchError, corner_env, cpu_seconds, read_params, spiceinit, yield_to_loop

ROOT = Path(__file__).resolve().parent.parent

DUTIES = (0.45, 0.50, 0.55)
SEEDS = range(1, 9)
RESET_CYCLES_MAX = 4000
DIVIDE = 64
# one whole pair of decisions (four control cycles) must hold the codes
HOLD_CYCLES = 4
LAST_ROW = 16 + HOLD_CYCLES
PRESET_OFFSET = 2
# comparator trip points for the model: span (V) and halvings, 0.02 mV resolution
TRIP_SPAN_V = 0.02
TRIP_STEPS = 11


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


def measure_blocks(env, fin):
    folder = env["dir"] / f"blocks_{fin / 1e9:.1f}g"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = Path(blocks.measure(dict(env, dir=folder), fin))
    return path, read_params(path)


def run_model(env):
    """Reset convergence of the model over input duty, rate and mismatch seeds."""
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
    generator.compile_logic(folder)

    sources = [env["netlist"], ROOT / "cells" / "quadclk.sp"]
    if env.get("behavioural"):
        sources.insert(0, env["behavioural"])
    print(f"transistors = {generator.transistor_count(sources)}")

    # blocks, lock point and trims on the transistor detector and comparator
    # The model at the block figures gives a first lock estimate, half a code or so
    # from the whole deck's, and one open-loop run of the whole deck near it gives
    # the lock point. Its ladders start at mid-rail, which 9 ns an exchange state
    # settles to well under a tenth of a code.
    params_path, params = measure_blocks(env, FIN)
    slopes = code_slopes(params)
    estimate = model_lock_estimate(folder, params_path, slopes)
    near = (int(round(estimate[0])), int(round(estimate[1])))
    second = generator.open_loop(folder, env, *near)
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
    detector_levels = generator.direct_levels(second)

    # whole loop, ended by the wrapper once the codes have held
    control = DIVIDE / FIN
    stop_ns = (LAST_ROW + 2) * control * 1e9
    started = time.time()
    deck = generator.loop_deck(env, stop_ns, (dcc_start, qec_start), detector_levels)
    body, loop_cpu = ngspice.run(folder, "loop.sp", deck, "loop_done")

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
    comparators = comparator_terms(env, folder, log, levels, params)
    agreement = model_agreement(folder, params_path, params, preset, near, dict(second, **sampled),
                                transistor_rows, comparators)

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


def comparator_terms(env, folder, log, levels, params):
    """Offset and trim step (mV) of each comparator for the model, from the transistor
    comparator's trip points at the trims the loop run used, at its detector's level.

    The block bench fits one offset and step over the trim range at mid-rail, and a
    decision at the edge of a dead band turns on a fraction of a trim step, so the
    model takes the transistor comparator's own thresholds where the run read it. Where
    a comparator used one trim, the step stays the block figure.
    """
    commons = {"dcc": (levels["dcc_p_direct"] + levels["dcc_n_direct"]) / 2e3,
               "qec": (levels["qec_p_direct"] + levels["qec_n_direct"]) / 2e3}
    used = {side: sorted({int(t) for t in log[f"{side}_trim"]}) for side in commons}
    ends = [(side, trim) for side in commons for trim in sorted({used[side][0], used[side][-1]})]
    instances = [{"cell": "sacomp", "source": side, "cm": commons[side], "span": TRIP_SPAN_V, "trim": trim}
                 for side, trim in ends]
    found, _ = blocks.trip_points(dict(env, dir=Path(folder)), "loop_trips.sp", instances, TRIP_STEPS)
    trips = {end: value * 1e3 for end, value in zip(ends, found)}
    offsets, steps = [], []
    for k, side in enumerate(commons):
        first, last = used[side][0], used[side][-1]
        low, high = trips[(side, first)], trips[(side, last)]
        # the model decides 1 where input + offset + trim * step > 0
        step = (low - high) / (last - first) if last > first else params["cmp_trim_step_mv"][k]
        offsets.append(-low - first * step)
        steps.append(step)
        print(f"{side}_trims_used = {' '.join(str(t) for t in used[side])}")
        print(f"{side}_trip_mv = {low:.3f} {high:.3f}")
    print(f"model_cmp_offset_mv = {offsets[0]:.3f} {offsets[1]:.3f}")
    print(f"model_cmp_trim_step_mv = {steps[0]:.4f} {steps[1]:.4f}")
    return {"cmp_offset_mv": offsets, "cmp_trim_step_mv": steps}


def with_terms(params_path, terms, path):
    """A copy of the parameter file with the named entries given anew."""
    lines = []
    for line in Path(params_path).read_text().splitlines():
        words = line.split()
        if words and words[0] in terms:
            line = words[0] + " " + " ".join(f"{v:.6g}" for v in terms[words[0]])
        lines.append(line)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def model_agreement(folder, params_path, params, preset, near, run, transistor_rows, comparators):
    """The model from the transistor run's preset, codes, trims and detector levels,
    with the transistor comparators' thresholds, against that run's rows; writes
    lock_data.txt for the plot."""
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
    calibrated = with_terms(params_path, comparators, model_folder / "model_params_loop.txt")
    model_rows = model_run.preset_run(model_folder, calibrated, FIN, model_preset, cycles,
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
        print("usage: python3 -m harness.loop loop|model [--behavioural=BLOCK,BLOCK,...]", file=sys.stderr)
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
            unknown = sorted(set(names) - set(generator.CELLS))
            if unknown:
                raise BenchError("no such blocks: " + ", ".join(unknown))
            generator.behavioural_swap(env, names)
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
