import numpy as np

from .wave import BadWave


def rising(t, y, threshold):
    """Times at which y crosses threshold going up, interpolated."""
    t, y = np.asarray(t), np.asarray(y)
    below = y[:-1] < threshold
    index = np.nonzero(below & (y[1:] >= threshold))[0]
    return t[index] + (threshold - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])


def first_rise(t, y, threshold, after=-np.inf):
    times = rising(t, y, threshold)
    times = times[times > after]
    if times.size == 0:
        raise BadWave(f"no rising edge through {threshold:.3g} after {after:.4g} s")
    return float(times[0])


def cycles_to(t, clock, start, done, threshold):
    """Clock rising edges after the rising edge of start, up to and including the one that raises done."""
    t_start = first_rise(t, start, threshold)
    t_done = first_rise(t, done, threshold, after=t_start)
    edges = rising(t, clock, threshold)
    return int(np.count_nonzero((edges > t_start) & (edges <= t_done)))
