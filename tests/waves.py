"""Test waveforms shared by the measurement tests."""
import numpy as np

PS = 1e-12


def square(delay, period, high=None, cycles=6, edge=12 * PS, step=0.25 * PS):
    """Trapezoid clock 0 to 0.7 V rising at delay + k * period, with edges of edge."""
    high = period / 2 if high is None else high
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t - delay, period)
    rising = np.clip((phase + edge / 2) / edge, 0, 1)
    falling = np.clip((phase - high + edge / 2) / edge, 0, 1)
    wrapped = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return t, 0.7 * (rising - falling + wrapped)
