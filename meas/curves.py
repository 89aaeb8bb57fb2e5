import math
import os

import numpy as np

CORNERS = {"tt": (1.8, 27), "ss_hot": (1.7, 85), "ss_cold": (1.7, -20), "ff_cold": (2.0, -20)}

STEP_COLUMNS = ("drive_dbm", "pout_dbm", "idd_ma", "pae_pct", "main_idc_ma", "peak_idc_ma", "main_vdrain_peak_v",
                "main_load_re_ohm", "main_load_im_ohm", "peak_load_re_ohm", "peak_load_im_ohm",
                "main_de_pct", "peak_de_pct", "phase_deg")
MODEL_COLUMNS = ("vdd_v", "drive_dbm", "pout_dbm", "gain_db", "phase_deg", "pae_pct", "idd_ma", "peak_idc_ma")
IMD3_COLUMNS = ("vdd_v", "pout_total_dbm", "imd3_dbc")
TRANSISTOR_COLUMNS = ("drive_dbm", "pout_dbm", "pae_pct", "idd_ma", "phase_deg")

# a cell with no dc input has no drain efficiency, and the sweep writes none there
MAY_BE_NONE = ("main_de_pct", "peak_de_pct")


class BadRun(Exception):
    pass


def corner_file(run, bench, corner, name):
    return os.path.join(run, "spec", bench, corner, name)


def read_table(path, need, may_be_none=()):
    """Columns of a comma-separated table with a header line, as float arrays; none reads as nan where allowed."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise BadRun(f"{path}: {error.strerror}")
    lines = [line for line in lines if line]
    if not lines:
        raise BadRun(f"{path}: empty")
    names = [name.strip() for name in lines[0].split(",")]
    if missing := [name for name in need if name not in names]:
        raise BadRun(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(names):
            raise BadRun(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        row = []
        for name, word in zip(names, words):
            if word == "none" and name in may_be_none:
                row.append(math.nan)
                continue
            try:
                value = float(word)
            except ValueError:
                raise BadRun(f"{path}:{number}: {name} is not a number ({word})")
            if not math.isfinite(value):
                raise BadRun(f"{path}:{number}: {name} is not finite")
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise BadRun(f"{path}: fewer than two rows")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def rising(path, values, name):
    if np.any(np.diff(values) <= 0):
        raise BadRun(f"{path}: {name} does not rise from row to row")


def sweep_steps(run, corner):
    path = corner_file(run, "sweep", corner, "sweep_steps.csv")
    columns = read_table(path, STEP_COLUMNS, MAY_BE_NONE)
    rising(path, columns["drive_dbm"], "drive_dbm")
    return columns


def model_sweep(run, corner):
    path = corner_file(run, "model", corner, "model_sweep.csv")
    return read_table(path, MODEL_COLUMNS)


def model_imd3(run, corner):
    path = corner_file(run, "model", corner, "model_imd3.csv")
    return read_table(path, IMD3_COLUMNS)


def transistor_sweep(run, corner):
    path = corner_file(run, "model", corner, "transistor_sweep.csv")
    columns = read_table(path, TRANSISTOR_COLUMNS)
    rising(path, columns["drive_dbm"], "drive_dbm")
    return columns


def doherty_steps(steps, backoff_db=6.0):
    """Indices of the steps from the last one below back-off up to full drive, so the back-off point is bracketed."""
    pout = steps["pout_dbm"]
    target = pout[-1] - backoff_db
    below = np.nonzero(pout < target)[0]
    if len(below) == 0:
        raise BadRun(f"no step lies {backoff_db:g} dB below the full-drive output of {pout[-1]:.2f} dBm")
    return np.arange(below[-1], len(pout))


def main_load(steps, backoff_db=6.0):
    """Main cell's load over the Doherty region: (output below full drive in dB, R, X) for each step."""
    chosen = doherty_steps(steps, backoff_db)
    below = steps["pout_dbm"][-1] - steps["pout_dbm"][chosen]
    return below, steps["main_load_re_ohm"][chosen], steps["main_load_im_ohm"][chosen]


def supplies(table):
    return sorted(set(float(value) for value in table["vdd_v"]))


def at_supply(table, vdd, order):
    """Rows of one supply, ordered by the named column, which must rise without repeats."""
    chosen = np.isclose(table["vdd_v"], vdd, atol=1e-6)
    if not np.any(chosen):
        raise BadRun(f"no row at {vdd:g} V")
    part = {name: values[chosen] for name, values in table.items()}
    index = np.argsort(part[order], kind="stable")
    part = {name: values[index] for name, values in part.items()}
    if len(part[order]) < 2 or np.any(np.diff(part[order]) == 0):
        raise BadRun(f"{order} at {vdd:g} V needs two or more distinct rows")
    return part


def am_pm(table, vdd):
    """Output power and phase against the phase at full drive, at one supply, by rising drive."""
    part = at_supply(table, vdd, "drive_dbm")
    return part["pout_dbm"], part["phase_deg"] - part["phase_deg"][-1]


# below its lowest block-run level the model is a straight line, and its products are rounding
LINEAR_FLOOR_DBC = -200.0


def imd3(table, vdd):
    """Two-tone levels and IMD3 at one supply, levels where the model is linear left out."""
    part = at_supply(table, vdd, "pout_total_dbm")
    kept = part["imd3_dbc"] > LINEAR_FLOOR_DBC
    if not kept.any():
        raise BadRun(f"IMD3 at {vdd} V is at the linear floor at every level")
    return part["pout_total_dbm"][kept], part["imd3_dbc"][kept]
