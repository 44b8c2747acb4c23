# Writes the delay-against-code plot (doc/delay_codes.png) from the block parameter files of bench model.

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TABLES = {"dcc_cell": ("dcc_rise_ps", "dcc_fall_ps"), "qec_cell": ("qec_rise_ps", "qec_fall_ps")}
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:blue", "ss_cold": "tab:purple"}


def read_tables(path):
    """Delay shift (ps) against code magnitude for both cells, from one model_params.txt."""
    corner, tables = None, {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "corner":
            corner = fields[1]
        elif any(fields[0] in names for names in TABLES.values()):
            try:
                tables[fields[0]] = np.array([float(value) for value in fields[1:]])
            except ValueError as error:
                raise ValueError(f"{path}: {fields[0]} holds a value that is not a number") from error
    missing = [name for names in TABLES.values() for name in names if name not in tables]
    if corner is None or missing:
        raise ValueError(f"{path}: no corner line or no table {', '.join(missing)}")
    if any(table.size != 64 for table in tables.values()):
        raise ValueError(f"{path}: every table must hold 64 codes")
    return corner, tables


def plot(runs, out, title):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    codes = np.arange(64)
    for panel, (cell, (rise, fall)) in zip(axes, TABLES.items()):
        for corner, tables in runs:
            colour = COLOURS.get(corner, "black")
            panel.plot(codes, tables[rise], color=colour, label=f"{corner} rise")
            panel.plot(codes, tables[fall], color=colour, linestyle="--", label=f"{corner} fall")
        panel.set_title(cell, fontsize="medium")
        panel.set_xlabel("code magnitude")
        panel.grid(alpha=0.3)
    axes[0].set_ylabel("delay added (ps)")
    axes[1].legend(loc="upper left", fontsize="x-small")
    figure.suptitle(title, fontsize="small")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot both cells' delay against code at several corners.")
    parser.add_argument("params", nargs="+", help="model_params.txt of bench model, one a corner")
    parser.add_argument("--output", default="doc/delay_codes.png")
    parser.add_argument("--title", default="Delay against code (schematic)")
    args = parser.parse_args()
    plot([read_tables(path) for path in args.params], args.output, args.title)


if __name__ == "__main__":
    main()
