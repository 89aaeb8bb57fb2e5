import math
import sys

import numpy as np


class NoFigure(Exception):
    pass


def dbm(watts):
    if watts <= 0:
        raise NoFigure(f"power {watts:.3g} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)


def load_power(voltage_peak, resistance):
    """Fundamental power of a peak phasor across a resistor."""
    return abs(voltage_peak) ** 2 / (2 * resistance)


def available_power(emf_peak, resistance=50.0):
    return emf_peak ** 2 / (8 * resistance)


def pae_pct(pout, pin, pdc):
    if pdc <= 0:
        raise NoFigure(f"supply power {pdc:.3g} W is not positive")
    return 100 * (pout - pin) / pdc


def crossing(x, y, target):
    """Linear x where y first reaches target, walking in order of x; y between samples is straight."""
    for index in range(1, len(y)):
        low, high = y[index - 1], y[index]
        if (low - target) * (high - target) <= 0 and low != high:
            share = (target - low) / (high - low)
            return x[index - 1] + share * (x[index] - x[index - 1])
        if low == target:
            return x[index - 1]
    raise NoFigure(f"{target:.4g} is never reached (range {min(y):.4g} to {max(y):.4g})")


def at_backoff(pout_dbm, figure, backoff_db=6.0):
    """A figure at backoff_db below the last (full-drive) output, interpolated along the drive sweep."""
    if len(pout_dbm) != len(figure) or len(pout_dbm) < 2:
        raise NoFigure("back-off needs two or more drive steps, each with a figure")
    target = pout_dbm[-1] - backoff_db
    for index in range(1, len(pout_dbm)):
        low, high = pout_dbm[index - 1], pout_dbm[index]
        if low <= target <= high and high > low:
            share = (target - low) / (high - low)
            return figure[index - 1] + share * (figure[index] - figure[index - 1])
    raise NoFigure(f"the sweep never passes {target:.2f} dBm on a rising step (output {min(pout_dbm):.2f} to {max(pout_dbm):.2f} dBm)")


def turn_on(drive_dbm, peak_ma, main_ma, share=0.05):
    """Least drive of the sweep at which the peaking cell's DC current reaches share of the main's, interpolated.

    A cell that carries its share already at the lowest drive turns on at or below it, and the lowest
    drive is returned with a note on standard error, so that a window on the figure fails.
    """
    ratio = [peak / main if main > 0 else math.inf for peak, main in zip(peak_ma, main_ma)]
    if not ratio:
        raise NoFigure("no drive steps to take a turn-on from")
    if ratio[0] >= share:
        print(f"note: the peaking cell carries {100 * ratio[0]:.1f}% of the main's current at the lowest drive, "
              f"{drive_dbm[0]:.2f} dBm, so it turns on at or below it", file=sys.stderr)
        return float(drive_dbm[0])
    return crossing(list(drive_dbm), ratio, share)


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor, looking into port 1, at each frequency."""
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def least(values, where):
    """Least value and the place it occurs."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoFigure("no finite values to take the least of")
    index = int(np.argmin(values))
    return float(values[index]), where[index]
