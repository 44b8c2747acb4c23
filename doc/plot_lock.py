# Writes the lock transient plot (doc/lock_transient.png) from a loop run's control log and waveforms.

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import measure  # noqa: E402


def spacing_from_wrdata(path, log, i_name, q_name):
    """I-to-Q spacing error (ps) for every control cycle, NaN where a cycle holds no Q rise."""
    wave = measure.read_wrdata(path, columns=(i_name, q_name))
    time = wave["time"]
    level = (wave[i_name].min() + wave[i_name].max()) / 2
    i_rise = measure.crossings(time, wave[i_name], level, "rise")
    q_rise = measure.crossings(time, wave[q_name], level, "rise")
    if i_rise.size < 3:
        raise ValueError(f"{path}: too few {i_name} rises to find the output period")
    period_out = float(np.median(np.diff(i_rise)))

    # the last cycle ends one typical control period after its edge
    edges = log["time_ps"] * 1e-12
    if edges.size < 2:
        raise ValueError("control log needs at least two cycles")
    ends = np.append(edges[1:], edges[-1] + np.median(np.diff(edges)))

    errors = np.full(edges.size, np.nan)
    for cycle, window in enumerate(zip(edges, ends)):
        if np.any((q_rise >= window[0]) & (q_rise < window[1])):
            errors[cycle] = measure.iq_spacing_error(i_rise, q_rise, period_out, window)
    if np.all(np.isnan(errors)):
        raise ValueError(f"{path}: the waveform covers no control cycle of the log")
    return errors


def read_lock_data(path):
    """Codes and I-to-Q spacing error (ps) per control cycle from the table the loop bench writes."""
    table = measure.read_ctl_log(path, columns=("cycle", "dcc_code", "qec_code", "iq_error_ps"))
    cycles = table["cycle"]
    if np.any(cycles != np.round(cycles)) or np.any(np.diff(cycles) <= 0):
        raise ValueError(f"{path}: cycle numbers must be whole and increasing")
    model = None
    if all(f"model_{name}" in table for name in ("dcc_code", "qec_code", "iq_error_ps")):
        model = (table["model_dcc_code"], table["model_qec_code"], table["model_iq_error_ps"])
    return cycles, table["dcc_code"], table["qec_code"], table["iq_error_ps"], model


def plot(cycles, dcc_code, qec_code, errors, model, out, title):
    figure, (codes, spacing) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)

    codes.step(cycles, dcc_code, where="post", label="DCC code", color="tab:blue")
    codes.step(cycles, qec_code, where="post", label="QEC code", color="tab:orange")
    if model is not None:
        codes.step(cycles, model[0], where="post", linestyle="--", color="tab:blue", label="DCC, model")
        codes.step(cycles, model[1], where="post", linestyle="--", color="tab:orange", label="QEC, model")
    codes.set_ylabel("code")
    codes.legend(loc="best", fontsize="small")
    codes.grid(alpha=0.3)
    codes.set_title(title)

    spacing.plot(cycles, errors, marker=".", color="tab:green", label="transistors")
    if model is not None:
        spacing.plot(cycles, model[2], marker=".", linestyle="--", color="tab:red", label="model")
        spacing.legend(loc="best", fontsize="small")
    spacing.axhline(0, color="grey", linewidth=0.8)
    spacing.set_xlabel("control cycle")
    spacing.set_ylabel("I-to-Q error (ps)")
    spacing.grid(alpha=0.3)
    spacing.xaxis.set_major_locator(MaxNLocator(integer=True))

    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the lock transient of a loop run.")
    parser.add_argument("data", help="lock data table (cycle dcc_code qec_code iq_error_ps), "
                        "or the control log when --wrdata is given")
    parser.add_argument("output", nargs="?", default="doc/lock_transient.png")
    parser.add_argument("--wrdata", help="ngspice wrdata file with the output phases")
    parser.add_argument("--i-name", default="v(out_i)")
    parser.add_argument("--q-name", default="v(out_q)")
    parser.add_argument("--title", default="Lock transient")
    args = parser.parse_args()

    if args.wrdata:
        log = measure.read_ctl_log(args.data, columns=("time_ps", "dcc_code", "qec_code"))
        errors = spacing_from_wrdata(args.wrdata, log, args.i_name, args.q_name)
        series = (np.arange(errors.size), log["dcc_code"], log["qec_code"], errors, None)
    else:
        series = read_lock_data(args.data)
    plot(*series, args.output, args.title)


if __name__ == "__main__":
    main()
