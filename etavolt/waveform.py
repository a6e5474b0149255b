# Waveform arithmetic on non-uniform time points

import numpy as np


def first_reach(time, values, level):
    """First time a rising waveform reaches level, interpolated between samples, or None."""
    reached = np.nonzero(values >= level)[0]
    if len(reached) == 0:
        return None
    index = reached[0]
    if index == 0:
        return float(time[0])
    return crossing(time, values, index - 1, level)


def crossing(time, values, index, level):
    """Time where the segment from sample index to index + 1 passes level."""
    t0, t1 = time[index], time[index + 1]
    y0, y1 = values[index], values[index + 1]
    if y1 == y0:
        return float(t1)
    return float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))


def tail(time, values, start):
    """Samples from start to the end, with an interpolated sample placed exactly at start."""
    later = time > start
    head_value = np.interp(start, time, values)
    return (np.concatenate(([start], time[later])),
            np.concatenate(([head_value], values[later])))


def time_mean(time, values):
    if time[-1] == time[0]:
        return float(np.mean(values))
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def fundamental(time, values, frequency):
    """Complex amplitude at frequency of a uniformly sampled record of whole cycles."""
    ac = values - np.mean(values)
    return complex(2 * np.mean(ac * np.exp(-2j * np.pi * frequency * time)))
