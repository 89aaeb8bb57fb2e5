"""Figures of the sweep bench: a drive staircase after start-up calibration."""
import math
import os
import sys

import numpy as np

from . import rf, wave

CARRIER = 915e6
LOAD = 50.0
CELLS = ("main", "peak")
NEED = ["v(rf_out)", "v(rf_in)", "v(rf_source)", "v(amplitude)", "i(vsupply)", "v(vdd)"] + [
    f"{cell}_{name}" for cell in CELLS for name in
    ("idc", "iout", "vdrain", "vds_lower", "vds_upper", "vgs_upper", "pwell")]


def drive_steps(columns, least_cycles=10):
    """(start, end, available dBm) of each drive step, rf-off stretches left out."""
    t = columns["time"]
    found = [(start, end, level) for start, end, level in wave.steps(t, columns["v(amplitude)"], least_cycles / CARRIER) if level > 0]
    if len(found) < 2:
        raise wave.BadWave(f"{len(found)} drive steps found, a sweep needs two or more")
    return [(start, end, rf.dbm(rf.available_power(level, LOAD))) for start, end, level in found]


def step_row(columns, end, cycles):
    """Figures of one drive step over its last whole cycles."""
    t = columns["time"]
    duration = cycles / CARRIER

    def phasor(name):
        return wave.phasor(t, columns[name], CARRIER, end, cycles)

    def mean(name):
        return wave.mean(t, columns[name], end, duration)

    output = phasor("v(rf_out)")
    drive = phasor("v(rf_in)")
    current = (phasor("v(rf_source)") - drive) / LOAD
    pout = rf.load_power(output, LOAD)
    pin = 0.5 * (drive * current.conjugate()).real
    idd = -mean("i(vsupply)")
    vdd = mean("v(vdd)")
    row = {
        "pout_dbm": rf.dbm(pout),
        "pin_w": pin,
        "idd_ma": 1e3 * idd,
        "pae_pct": rf.pae_pct(pout, pin, idd * vdd),
    }
    for cell in CELLS:
        idc = mean(f"{cell}_idc")
        iout = phasor(f"{cell}_iout")
        vdrain = phasor(f"{cell}_vdrain")
        row[f"{cell}_idc_ma"] = 1e3 * idc
        row[f"{cell}_iout"] = iout
        row[f"{cell}_vdrain_peak"] = abs(vdrain)
        row[f"{cell}_vdrain_dc"] = mean(f"{cell}_vdrain")
        row[f"{cell}_load"] = cell_load(vdrain, iout)
        row[f"{cell}_de_pct"] = cell_efficiency_pct(vdrain, iout, idc, vdd)
    return row


def window_values(columns, name, end, cycles):
    t = columns["time"]
    return wave.window(t, columns[name], end, cycles / CARRIER, 128 * cycles)[1]


def on_phase_least(vgs, vdrain, share=0.2):
    """Least gate-source voltage over the samples with the lowest drain voltage (the conducting phase)."""
    count = max(1, int(share * len(vdrain)))
    lowest = np.argsort(vdrain)[:count]
    return float(np.min(vgs[lowest]))


def cell_load(vdrain, iout):
    """Load a cell sees: its fundamental drain voltage over its branch current, complex ohms."""
    if abs(iout) == 0:
        raise rf.NoFigure("no fundamental branch current to take a load from")
    return complex(vdrain / iout)


def cell_efficiency_pct(vdrain, iout, idc, vdd):
    """Fundamental power a cell delivers into its branch over its own DC input, or None with no DC input."""
    pdc = idc * vdd
    if pdc <= 0:
        return None
    return 100 * 0.5 * (vdrain * iout.conjugate()).real / pdc


def phase_deg(lagging, leading):
    """Phase of lagging against leading, -180 to 180 degrees."""
    if abs(lagging) == 0 or abs(leading) == 0:
        raise rf.NoFigure("no fundamental current to take a phase from")
    return math.degrees(np.angle(lagging / leading))


def figures(columns, cycles=8):
    steps = drive_steps(columns)
    rows = [step_row(columns, end, cycles) for _, end, _ in steps]
    drive = [dbm for _, _, dbm in steps]
    pout = [row["pout_dbm"] for row in rows]
    full, end = rows[-1], steps[-1][1]
    found = {
        "psat_dbm": full["pout_dbm"],
        "pae_peak_pct": max(row["pae_pct"] for row in rows),
        "pae_backoff_pct": rf.at_backoff(pout, [row["pae_pct"] for row in rows]),
        "idd_sat_ma": full["idd_ma"],
        "drive_sat_dbm": drive[-1],
    }

    vds = {}
    for cell in CELLS:
        for device in ("lower", "upper"):
            vds[f"{cell}_{device}"] = float(np.max(window_values(columns, f"{cell}_vds_{device}", end, cycles)))
            found[f"{cell}_{device}_vds_peak_v"] = vds[f"{cell}_{device}"]
        vgs = window_values(columns, f"{cell}_vgs_upper", end, cycles)
        vdrain = window_values(columns, f"{cell}_vdrain", end, cycles)
        found[f"{cell}_upper_vgs_on_min_v"] = on_phase_least(vgs, vdrain)
        found[f"{cell}_drain_dc_v"] = full[f"{cell}_vdrain_dc"]
    found["vds_peak_v"] = max(vds.values())
    found["pwell_forward_v"] = max(float(np.max(window_values(columns, f"{cell}_pwell", end, cycles))) for cell in CELLS)
    capacitors = sorted(name for name in columns if name.startswith("mim_"))
    if not capacitors:
        raise wave.BadWave("no mim_ column in the sweep data")
    found["mim_peak_v"] = max(float(np.max(np.abs(window_values(columns, name, end, cycles)))) for name in capacitors)

    share = [100 * row["peak_idc_ma"] / row["main_idc_ma"] for row in rows]
    found["peak_share_backoff_pct"] = rf.at_backoff(pout, share)
    phases = [phase_deg(row["peak_iout"], row["main_iout"]) for row in rows]
    found["phase_backoff_deg"] = rf.at_backoff(pout, phases)
    found["phase_sat_deg"] = phases[-1]
    found["phase_doherty_min_deg"], found["phase_doherty_max_deg"] = doherty_phase_range(phases, share)
    top = [20 * math.log10(row["main_vdrain_peak"]) for row, level in zip(rows, pout) if level >= pout[-1] - 6]
    found["main_flatness_db"] = max(top) - min(top)
    found["peak_on_dbm"] = rf.turn_on(drive, [row["peak_idc_ma"] for row in rows], [row["main_idc_ma"] for row in rows])
    return found, drive, rows


STEP_COLUMNS = ("drive_dbm,pout_dbm,idd_ma,pae_pct,main_idc_ma,peak_idc_ma,main_vdrain_peak_v,"
                "main_load_re_ohm,main_load_im_ohm,peak_load_re_ohm,peak_load_im_ohm,main_de_pct,peak_de_pct,phase_deg")


def efficiency_text(value):
    return "none" if value is None else f"{value:.2f}"


def step_lines(drive, rows):
    """The per-step table, one line a drive step; a cell with no DC input has no efficiency (none)."""
    lines = [STEP_COLUMNS]
    for level, row in zip(drive, rows):
        main, peak = row["main_load"], row["peak_load"]
        lines.append(f"{level:.3f},{row['pout_dbm']:.3f},{row['idd_ma']:.3f},{row['pae_pct']:.3f},"
                     f"{row['main_idc_ma']:.4f},{row['peak_idc_ma']:.4f},{row['main_vdrain_peak']:.4f},"
                     f"{main.real:.2f},{main.imag:.2f},{peak.real:.2f},{peak.imag:.2f},"
                     f"{efficiency_text(row['main_de_pct'])},{efficiency_text(row['peak_de_pct'])},"
                     f"{phase_deg(row['peak_iout'], row['main_iout']):.2f}")
    return lines


def doherty_phase_range(phases, share_pct, least_share=5.0):
    """Least and greatest current phase over the steps where the peaking cell draws least_share % of the main's DC current or more."""
    conducting = [phase for phase, part in zip(phases, share_pct) if part >= least_share]
    if not conducting:
        raise rf.NoFigure(f"the peaking cell never draws {least_share:.0f}% of the main's current")
    return min(conducting), max(conducting)


def write_steps(path, drive, rows):
    lines = step_lines(drive, rows)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return lines


def main():
    folder = os.environ["SIGNOFF_DIR"]
    columns = wave.read_wrdata(os.path.join(folder, "sweep.txt"), NEED)
    found, drive, rows = figures(columns)
    for line in write_steps(os.path.join(folder, "sweep_steps.csv"), drive, rows):
        print("step " + line.replace(",", " "))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
