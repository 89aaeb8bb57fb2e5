import math

import numpy as np


class BadWave(Exception):
    pass


def read_wrdata(path, need=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise BadWave(f"{path}: {error.strerror}")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise BadWave(f"{path}: no header line starting with time")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BadWave(f"{path}:{number}: not a number")
        if len(row) != len(names):
            raise BadWave(f"{path}:{number}: {len(row)} columns, header has {len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise BadWave(f"{path}: fewer than two samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise BadWave(f"{path}: time runs backwards or a value is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    if missing := [name for name in need if name.lower() not in columns]:
        raise BadWave(f"{path}: no column {', '.join(missing)}")
    return columns


def window(t, y, t_end, duration, points=256):
    """y resampled uniformly over [t_end - duration, t_end)."""
    t_start = t_end - duration
    if t_start < t[0] - 1e-15 or t_end > t[-1] + 1e-15:
        raise BadWave(f"window {t_start:.4g}..{t_end:.4g} s lies outside the wave {t[0]:.4g}..{t[-1]:.4g} s")
    grid = t_start + duration * np.arange(points) / points
    return grid, np.interp(grid, t, y)


def phasor(t, y, frequency, t_end, cycles, harmonic=1):
    """Peak complex amplitude of a harmonic over whole cycles ending at t_end (cosine reference)."""
    if cycles < 1 or frequency <= 0:
        raise BadWave("phasor needs a positive frequency and one cycle or more")
    points = 128 * int(cycles) * harmonic
    grid, values = window(t, y, t_end, cycles / frequency, points)
    return 2 * np.mean(values * np.exp(-2j * math.pi * harmonic * frequency * grid))


def mean(t, y, t_end, duration):
    return float(np.mean(window(t, y, t_end, duration, 1024)[1]))


def steps(t, level, least, tolerance=1e-6):
    """(start, end, level) of every stretch where level holds still for least seconds or more."""
    found, start = [], 0
    for index in range(1, len(t) + 1):
        if index == len(t) or abs(level[index] - level[start]) > tolerance * max(1.0, abs(level[start])):
            if t[index - 1] - t[start] >= least:
                found.append((t[start], t[index - 1], float(level[start])))
            start = index
    return found
