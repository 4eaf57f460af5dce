"""Edges and sampled values of simulated waveforms."""
import numpy as np


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    return np.interp(instants, time, value)


def first_time_above(time, value, level, start, stop):
    """First time in [start, stop] at which value exceeds level, or None."""
    window = (time >= start) & (time <= stop)
    index = np.nonzero(window & (value > level))[0]
    if index.size == 0:
        return None
    i = index[0]
    if i == 0 or not window[i - 1]:
        return float(time[i])
    t0, t1, v0, v1 = time[i - 1], time[i], value[i - 1], value[i]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def first_time_below(time, value, level, start, stop):
    """First time in [start, stop] at which value falls below level, or None."""
    return first_time_above(time, -value, -level, start, stop)


def sampling_edges(data):
    """Supply voltage and the rising 50% crossings of v(clk)."""
    vdd = float(np.median(data["v(vdd)"]))
    return vdd, crossings(data["time"], data["v(clk)"], vdd / 2, +1)
