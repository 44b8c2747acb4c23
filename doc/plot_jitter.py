# Writes the jitter-by-source plot (doc/jitter_sources.png) from the jitter.json of a bench jitter run.

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import budget  # noqa: E402

FS = 1e-15


def stage_rms(data):
    """RMS jitter (fs) of every stage at each output edge, and each edge's total."""
    found, worst = budget.budget(data["entries"])
    stages = {edge: [math.sqrt(found[edge][1][stage]) / FS for stage in budget.STAGES] for edge in found}
    totals = {edge: found[edge][0] / FS for edge in found}
    return stages, totals, worst


def plot(data, out, run):
    stages, totals, worst = stage_rms(data)
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    rows = np.arange(len(budget.STAGES))
    height = 0.38
    for k, edge in enumerate(sorted(stages)):
        axis.barh(rows + (k - 0.5) * height, stages[edge], height,
                  label=f"out_i {edge}, total {totals[edge]:.0f} fs")
    axis.set_yticks(rows, budget.STAGES)
    axis.invert_yaxis()
    axis.set_xlabel("added random jitter (fs rms), stages add in power")
    axis.grid(axis="x", alpha=0.3)
    axis.legend(loc="lower right", fontsize="small")
    low, high = data["band_hz"]
    axis.set_title(f"Random jitter by stage, estimate on the schematic\n{data['corner']}, "
                   f"{data['fin_hz'] / 1e9:g} GHz in, {low / 1e6:g} MHz to {high / 1e9:g} GHz, {run}",
                   fontsize="medium")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot random jitter by stage from a bench jitter run.")
    parser.add_argument("data", help="jitter.json in the bench's run folder")
    parser.add_argument("output", nargs="?", default="doc/jitter_sources.png")
    parser.add_argument("--run", required=True, help="name of the run, printed on the plot")
    args = parser.parse_args()
    with open(args.data) as handle:
        plot(json.load(handle), args.output, args.run)


if __name__ == "__main__":
    main()
