#!/usr/bin/env python3
"""Added random jitter of the clock path from impulse sensitivities and device noise."""
import json
import math
import sys

import numpy as np

STAGES = ("ibuf", "dcc_cell", "split", "div2", "rflop", "qec_cell", "obuf")
PS = 1e-12

# Spectra are one-sided (A^2/Hz over positive frequencies), as .noise gives them, so
# white current noise of density S has the autocorrelation (S / 2) delta(t).


class BudgetError(ValueError):
    pass


def _isf(tau, gamma):
    tau = np.asarray(tau, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if tau.ndim != 1 or tau.shape != gamma.shape or tau.size < 2:
        raise BudgetError("an ISF needs two or more samples, one time for each")
    if not (np.all(np.isfinite(tau)) and np.all(np.isfinite(gamma))):
        raise BudgetError("an ISF sample is not finite")
    if np.any(np.diff(tau) <= 0):
        raise BudgetError("ISF sample times are not strictly increasing")
    return tau, gamma


def _integral(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def split_spectrum(freq, density):
    """(white density, flicker part of the spectrum) from one drain current noise spectrum.

    The white floor is the density at the top frequency, which must lie well above
    the flicker corner; what lies above the floor is taken as flicker.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise BudgetError("a spectrum needs two or more points")
    if np.any(np.diff(freq) <= 0) or not freq[0] > 0:
        raise BudgetError("spectrum frequencies must be positive and increasing")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BudgetError("a noise density is not positive")
    white = float(density[-1])
    return white, np.clip(density - white, 0.0, None)


def band_power(freq, density, low, high):
    """Integral of a one-sided density from low to high (Hz), log-interpolated."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if not (freq[0] <= low < high <= freq[-1]):
        raise BudgetError(f"band {low:.3g} to {high:.3g} Hz is outside the spectrum")
    grid = np.geomspace(low, high, 400)
    floor = np.maximum(density, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(floor)))
    values[np.interp(grid, freq, density) <= 0] = 0.0
    return _integral(grid, values)


def _along(values, tau, name):
    values = np.broadcast_to(np.asarray(values, dtype=float), tau.shape)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BudgetError(f"{name} must be finite and not negative")
    return values


def white_variance(tau, gamma, white):
    """sigma^2 = 1/2 * integral S_white(tau) * Gamma(tau)^2 dtau (s^2).

    S_white follows the devices' bias through the transition; a constant gives the
    stationary form 1/2 * S_white * integral Gamma^2 dtau.
    """
    tau, gamma = _isf(tau, gamma)
    return 0.5 * _integral(tau, _along(white, tau, "white density") * gamma ** 2)


def flicker_variance(tau, gamma, flicker):
    """sigma^2 = (integral Gamma(tau) * sqrt(P_flicker(tau)) dtau)^2 (s^2).

    P_flicker is the flicker current's power in the band (A^2) at the bias of each
    instant. Noise that is slow against the cycle moves the edge through the ISF's
    mean, each instant weighted by how strongly the bias then modulates it.
    """
    tau, gamma = _isf(tau, gamma)
    return _integral(tau, gamma * np.sqrt(_along(flicker, tau, "flicker power"))) ** 2


def node_variance(entry):
    """White and flicker variance (s^2) of one node at one output edge."""
    return (white_variance(entry["tau"], entry["gamma"], entry["white"]),
            flicker_variance(entry["tau"], entry["gamma"], entry["flicker"]))


def edge_budget(entries):
    """Sum the nodes of one output edge: total rms (s), variance by stage and by node."""
    if not entries:
        raise BudgetError("no node to sum")
    by_stage = {stage: 0.0 for stage in STAGES}
    by_node = {}
    for entry in entries:
        if entry["stage"] not in by_stage:
            raise BudgetError(f"unknown stage {entry['stage']!r}")
        white, flicker = node_variance(entry)
        by_node[entry["node"]] = (white, flicker)
        by_stage[entry["stage"]] += white + flicker
    return math.sqrt(sum(by_stage.values())), by_stage, by_node


def budget(entries):
    """Every output edge's budget, and the worst edge."""
    edges = sorted({entry["edge"] for entry in entries})
    found = {edge: edge_budget([e for e in entries if e["edge"] == edge]) for edge in edges}
    worst = max(found, key=lambda edge: found[edge][0])
    return found, worst


def report(data):
    """The budget's lines from a bench's data: total, by stage, by node."""
    low, high = data["band_hz"]
    found, worst = budget(data["entries"])
    lines = [f"random jitter estimate, {data['corner']}, {data['fin_hz'] / 1e9:g} GHz in, "
             f"{low / 1e6:g} MHz to {high / 1e9:g} GHz (schematic ISF, .noise sources)"]
    for edge, (total, by_stage, by_node) in found.items():
        lines.append(f"out_i {edge}: {total / PS * 1e3:.2f} fs rms")
        for stage in STAGES:
            share = by_stage[stage] / total ** 2 if total > 0 else 0.0
            lines.append(f"  {stage:<9} {math.sqrt(by_stage[stage]) / PS * 1e3:7.2f} fs  {100 * share:5.1f} %")
        for node, (white, flicker) in by_node.items():
            lines.append(f"    {node:<18} white {math.sqrt(white) / PS * 1e3:6.2f} fs  "
                         f"flicker {math.sqrt(flicker) / PS * 1e3:6.2f} fs")
    lines.append(f"worst edge: {worst}, {found[worst][0] / PS:.4f} ps rms")
    return lines, found, worst


def main(argv):
    if len(argv) != 2:
        print("usage: budget.py JITTER_JSON (written by benches/jitter.py)", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            data = json.load(handle)
        lines, _, _ = report(data)
    except (OSError, ValueError, KeyError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
